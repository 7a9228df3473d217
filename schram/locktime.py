"""Lock time from reset: the logic's RTL in Icarus, closed by cocotb around the plant, with the plant
built from the corner's own block measurements."""

import json
import math
from pathlib import Path

import numpy as np

from schram import gain, logicbench, modelbench, plant

RATIOS = (6, 7, 8)
CODES = 32
BITS = 5
# one band for each bit on its own, none and all, so that the law has a spare equation
BANDS = (0, 1, 2, 4, 8, 16, 31)
SHAPE_BAND = 8
SHAPE_VCTRL = (0.7, 0.9, 1.1)
# the law holds the tuning runs to within their own scatter, about 1% at ss_hot
LAW_TOLERANCE = 0.02
# bias_ready 2 us after reset, the lock budget's figure, because the bias bench's start time is another bench's result
BIAS_READY = 2e-6


class LockTimeError(modelbench.BenchError):
    pass


# band law

def band_bits(band):
    if isinstance(band, bool) or not isinstance(band, (int, np.integer)) or not 0 <= band < CODES:
        raise LockTimeError(f"band must be a code from 0 to {CODES - 1}, not {band!r}")
    return [(int(band) >> bit) & 1 for bit in range(BITS)]


def fit_band_law(frequencies):
    """Period law of the binary bank, T = T0 + sum of w_k over the set bits, from {band: Hz}.

    Each unit capacitor adds its own delay to every stage, so the period is linear in the bits
    of the band code with a weight of its own for each bit. Returns T0 and the five weights.
    """
    if len(frequencies) < BITS + 1:
        raise LockTimeError(f"the band law needs {BITS + 1} bands or more, not {sorted(frequencies)}")
    bands = sorted(frequencies)
    for band in bands:
        value = frequencies[band]
        if not isinstance(value, (int, float, np.floating)) or not math.isfinite(value) or value <= 0:
            raise LockTimeError(f"band {band} has no usable frequency: {value!r}")
    matrix = np.array([[1.0] + band_bits(band) for band in bands])
    if np.linalg.matrix_rank(matrix) < BITS + 1:
        raise LockTimeError(f"bands {bands} do not set every bit on its own")
    periods = np.array([1 / frequencies[band] for band in bands])
    solution, *_ = np.linalg.lstsq(matrix, periods, rcond=None)
    fitted = 1 / (matrix @ solution)
    worst = max(abs(fitted[index] / frequencies[band] - 1) for index, band in enumerate(bands))
    if worst > LAW_TOLERANCE:
        raise LockTimeError(f"the band law misses a measured band by {worst:.1%}")
    return float(solution[0]), [float(weight) for weight in solution[1:]]


def law_frequency(law, band):
    offset, weights = law
    period = offset + sum(weight * bit for weight, bit in zip(weights, band_bits(band)))
    if period <= 0:
        raise LockTimeError(f"the band law gives band {band} no period")
    return 1 / period


def window_shape(points, window):
    """Normalised shape [(u, s)] of one band from its (vctrl, Hz) points, ends included."""
    vlo, vhi = window
    if not vhi > vlo:
        raise LockTimeError(f"the vctrl window {window} is empty")
    points = sorted(points)
    low, high = points[0], points[-1]
    if abs(low[0] - vlo) > 0.01 or abs(high[0] - vhi) > 0.01:
        raise LockTimeError(f"the shape's points {points} do not reach both window ends {window}")
    span = high[1] - low[1]
    if span <= 0:
        raise LockTimeError("the ring does not speed up across the window")
    shape = [((v - low[0]) / (high[0] - low[0]), (f - low[1]) / span) for v, f in points]
    if any(b[0] <= a[0] or b[1] <= a[1] for a, b in zip(shape, shape[1:])):
        raise LockTimeError(f"the window shape does not rise: {shape}")
    return [(0.0, 0.0)] + shape[1:-1] + [(1.0, 1.0)]


def fit_bands(ends, shape_points, window):
    """Window ends of all 32 bands and the window shape from the measured bands.

    ends maps (band, "low" or "high") to Hz, shape_points is [(vctrl, Hz)] of one band.
    """
    laws = {}
    for end in ("low", "high"):
        laws[end] = fit_band_law({band: value for (band, side), value in ends.items() if side == end})
    f_low = [law_frequency(laws["low"], band) for band in range(CODES)]
    f_high = [law_frequency(laws["high"], band) for band in range(CODES)]
    if any(high <= low for low, high in zip(f_low, f_high)):
        raise LockTimeError("a fitted band is no faster at vhi than at vlo")
    return {"f_low": f_low, "f_high": f_high, "shape": window_shape(shape_points, window), "window": tuple(window)}


# tuning runs

def guess_mhz(band):
    # under the slowest corner's band, so that the run always holds its seven cycles
    return 0.85e3 / (1.35 + 0.057 * band)


def measure_bands(deck, directory):
    """A tuning run of its own at the corner: the bands of BANDS at both window ends and one band
    through the window, fitted to every band's window ends."""
    runs = []
    for band in BANDS:
        runs += [(2 * band, band, "$vlo_v", guess_mhz(band)), (2 * band + 1, band, "$vhi_v", guess_mhz(band))]
    for index, vctrl in enumerate(SHAPE_VCTRL):
        runs.append((100 + index, SHAPE_BAND, f"{vctrl:.4f}", guess_mhz(SHAPE_BAND)))
    window, found = modelbench.tuning_runs(deck, Path(directory), "bands", runs)
    ends = {}
    for band in BANDS:
        ends[(band, "low")] = found[(2 * band, band)][1]
        ends[(band, "high")] = found[(2 * band + 1, band)][1]
    shape_points = [found[(2 * SHAPE_BAND, SHAPE_BAND)], found[(2 * SHAPE_BAND + 1, SHAPE_BAND)]]
    shape_points += [found[(100 + index, SHAPE_BAND)] for index in range(len(SHAPE_VCTRL))]
    bands = fit_bands(ends, shape_points, window)
    bands["measured"] = {f"{band} {side}": value for (band, side), value in ends.items()}
    return bands


# plant from the corner's blocks

def gm_law(measured, nominal=None):
    """Gm (A/V) at every gain code: the nominal law scaled to the codes measured at the corner."""
    nominal = gain.GM_LAW_UA_V if nominal is None else nominal
    if not measured:
        raise LockTimeError("no Gm was measured at the corner")
    ratios = []
    for code, value in measured.items():
        if not 0 <= code < len(nominal) or not math.isfinite(value) or value <= 0:
            raise LockTimeError(f"Gm {value!r} at code {code!r} is unusable")
        ratios.append(value / (nominal[code] * 1e-6))
    scale = math.exp(sum(math.log(ratio) for ratio in ratios) / len(ratios))
    return [value * 1e-6 * scale for value in nominal]


def plant_parameters(blocks, bands):
    """Plant parameters from measure_blocks' dict and measure_bands' fit."""
    try:
        detector = blocks["detector"]
        filter_values = blocks["gm"]
        loop = {"kpd": float(detector["kpd"]), "transfer": float(detector["transfer"]),
                "share": float(detector["share"]), "r": float(filter_values["r"]), "cz": float(filter_values["cz"]),
                "cp": float(filter_values["cp"]), "gm_law": gm_law(filter_values["gm"]),
                "limit": float(blocks["vdd"]) / 2}
    except (KeyError, TypeError) as missing:
        raise LockTimeError(f"the block measurements lack {missing}") from None
    if blocks.get("gm_width") != 5:
        raise LockTimeError(f"the Gm stage has {blocks.get('gm_width')} gain bits, and the logic drives 5")
    return {"f_low": list(bands["f_low"]), "f_high": list(bands["f_high"]),
            "shape": [tuple(point) for point in bands["shape"]], "loop": loop}


def kvco_agreement(parameters, blocks):
    """K_VCO of the plant over the model bench's own, at each ratio's band and vctrl."""
    model_plant = plant.Plant(parameters)
    vlo, vhi = blocks["tuning"]["window"]
    result = {}
    for ratio in RATIOS:
        ring = blocks["tuning"]["ratios"][ratio]
        vctrl = plant.VLO + (plant.VHI - plant.VLO) * (ring["vctrl"] - vlo) / (vhi - vlo)
        result[ratio] = model_plant.slope(ring["band"], vctrl) / ring["kvco"]
    return result


# the RTL around the plant

def read_lock_records(path, ratios=RATIOS):
    """Lock time in us from reset of each ratio from the lock run's records."""
    if not Path(path).is_file():
        raise LockTimeError(f"the lock run left no records in {path}")
    records = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            continue
        try:
            record = json.loads(line)
            records[int(record["ratio"])] = record
        except (ValueError, KeyError, TypeError) as error:
            raise LockTimeError(f"garbled lock record: {line[:120]}") from error
    times = {}
    for ratio in ratios:
        if ratio not in records:
            raise LockTimeError(f"the lock run left no record at /{ratio}")
        locks = records[ratio].get("lock_us") or []
        if not locks:
            raise LockTimeError(f"the logic never locks at /{ratio}: {records[ratio]}")
        value = locks[0]
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise LockTimeError(f"lock time {value!r} at /{ratio} is unusable")
        times[ratio] = float(value)
    return times, records


def lock_codes(path, ratios=RATIOS):
    """Band, gain, park and duty codes that the logic held at lock, by ratio, from the lock run's records."""
    _, records = read_lock_records(path, ratios)
    return {ratio: {name: int(records[ratio][name]) for name in ("band", "gtrim", "ptrim", "dtrim")} for ratio in ratios}


def worst_lock(times):
    """The ratio with the longest lock time, and that time."""
    if not times:
        raise LockTimeError("no lock time to pick from")
    ratio = max(times, key=lambda key: times[key])
    return ratio, times[ratio]


def lock_times(parameters, directory, bias_ready=BIAS_READY):
    """Lock time in us from reset at /6, /7 and /8: the RTL in Icarus around the plant."""
    from cocotb_tools.runner import get_results

    work = Path(directory).resolve()
    work.mkdir(parents=True, exist_ok=True)
    plant.Plant(parameters)
    settings = work / "plant.json"
    settings.write_text(json.dumps({"plant": parameters, "bias_ready": bias_ready}))
    records = work / "lock.jsonl"
    records.unlink(missing_ok=True)
    xml = work / "lock.xml"
    xml.unlink(missing_ok=True)
    try:
        runner, folder = logicbench.build(work)
    except logicbench.BenchError as error:
        raise LockTimeError(str(error)) from error
    environment = logicbench.cocotb_environment(LOCKTIME_PARAMETERS=str(settings), LOGIC_RESULTS=str(records))
    try:
        runner.test(test_module="logic_lock", hdl_toplevel=logicbench.TOP, build_dir=folder, test_dir=logicbench.TESTS,
                    extra_env=environment, results_xml=str(xml), timescale=("1ns", "1ps"), log_file=work / "lock.log")
    except SystemExit as stop:
        # the runner exits on a simulator error, and under pytest on a failed case too
        raise LockTimeError(f"the lock run stopped ({stop.code}); see {work / 'lock.log'}") from None
    if not xml.is_file():
        raise LockTimeError(f"the lock run left no results; see {work / 'lock.log'}")
    tests, _ = get_results(xml)
    if tests != len(RATIOS):
        raise LockTimeError(f"the lock run ran {tests} cases, not {len(RATIOS)}")
    times, _ = read_lock_records(records)
    return times
