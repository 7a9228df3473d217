"""Model and loop benches: the loop's blocks measured at the corner, the phase-domain model on them,
and the transistor loop beside the model started from the same state."""

import os
import pickle
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from schram import gain, loopbench, measure, model
from schram.rawfile import read_raw
from schram.spice import SpiceError, run as run_deck

ROOT = Path(__file__).resolve().parent.parent
GTRIM_TABLE = ROOT / "rtl" / "gtrim_table.svh"
DIVIDER = ROOT / "circuits" / "divider.spice"
SENSOR = ROOT / "circuits" / "duty_sensor.spice"

REFERENCE = 100e6
PERIOD = 1 / REFERENCE
RATIOS = (6, 7, 8)
WORKERS = 3
TEMPERATURE_OFFSET = 273.15

# ring runs
TUNE_STEP = 0.05
ISF_KICKS = 32
ISF_CHARGE = 10e-15
ISF_SPACING = 8
ISF_SETTLE = 2
ISF_START = 30e-9
# the ring's period still creeps by a few tenths of a picosecond over the run while
# the bias settles, so the fit carries a smooth drift up to this power of the cycle count
DRIFT_ORDER = 5
ISF_CLEAN = 12
ISF_POINTS = 16
ISF_STEPS = 200

# detector runs: the crystal's phase steps through these plateaus, and the ripple is read on the last
PHASES = (-240e-12, 240e-12, -120e-12, 120e-12, 0.0)
FIRST_CYCLES = 8
PLATEAU_CYCLES = 6
DETECTOR_CYCLES = FIRST_CYCLES + PLATEAU_CYCLES * (len(PHASES) - 1)
CLOCK_EDGE = 40e-12
CLOCK_SOURCE = 200
CURVE_SPAN = 1.0
CURVE_STEP = 0.025


class BenchError(RuntimeError):
    pass


class NoBalance(BenchError):
    """The held difference does not cross zero on the plateaus; estimate is where a line through them does."""

    def __init__(self, message, estimate):
        super().__init__(message)
        self.estimate = estimate


# netlist and files

def subckt_ports(netlist_text, name):
    """Port names of a subcircuit in a netlist, continuation lines included."""
    lines = netlist_text.splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == name:
            ports = fields[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [port.lower() for port in ports if "=" not in port]
    raise BenchError(f"the netlist holds no subcircuit {name}")


def bit_names(ports, stem):
    """Code bits of a port list, most significant first (gtrim4 ... gtrim0)."""
    found = sorted((int(port[len(stem):]), port) for port in ports if re.fullmatch(stem + r"\d+", port))
    if not found or [index for index, _ in found] != list(range(len(found))):
        raise BenchError(f"code {stem} has no bits or a gap in them: {ports}")
    return [port for _, port in reversed(found)]


def code_levels(ports, stem, value):
    names = bit_names(ports, stem)
    if not 0 <= value < 2 ** len(names):
        raise BenchError(f"code {value} does not fit {len(names)} bits of {stem}")
    return {name: (value >> (len(names) - 1 - index)) & 1 for index, name in enumerate(names)}


def gtrim_edges(path=GTRIM_TABLE):
    text = Path(path).read_text()
    match = re.search(r"GTRIM_EDGE\s*\[\s*0\s*:\s*30\s*\]\s*=\s*'\{([^}]*)\}", text)
    if not match:
        raise BenchError(f"{path} holds no GTRIM_EDGE [0:30] table")
    values = [int(value) for value in re.findall(r"\d+", match.group(1))]
    if len(values) != 31 or any(b > a for a, b in zip(values, values[1:])):
        raise BenchError(f"{path}: GTRIM_EDGE must hold 31 falling values, not {values}")
    return values


def d128(f_low, f_high, ratio):
    """Window-end count difference over 128 reference cycles, in 1/16 divider cycle."""
    return int(round(16 * (f_high - f_low) * 128 * PERIOD / ratio))


def echoed(output, key):
    """Values of lines 'key a b c' that a deck echoes, as float lists."""
    rows = []
    for line in output.splitlines():
        fields = line.split()
        if fields and fields[0] == key:
            try:
                rows.append([float(field) for field in fields[1:]])
            except ValueError:
                raise BenchError(f"garbled '{key}' line: {line.strip()}") from None
    return rows


def read_table(path, columns):
    """A wrdata file: pairs of (scale, value) columns."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as failure:
        raise BenchError(f"cannot read {path}: {failure}") from None
    if data.shape[1] != 2 * columns or data.shape[0] < 2:
        raise BenchError(f"{path} holds {data.shape} values, {columns} column pairs expected")
    return data[:, 0], data[:, 1::2]


# deck pieces

class Deck:
    def __init__(self, header, netlist, vdd):
        self.header = header
        self.netlist = netlist
        self.netlist_text = Path(netlist).read_text(errors="replace")
        self.vdd = vdd

    def start(self, title, parents=()):
        lines = [title, f".include {self.header}", f".include {self.netlist}"]
        lines += [f".include {path}" for path in parents]
        lines += ["", "vsupply vdd 0 {:.4f}".format(self.vdd), "vcode vcode 0 {:.4f}".format(self.vdd)]
        return lines

    def instance(self, name, cell, nets, codes=None):
        """A cell instance whose ports take nets[port] or their own name, codes from the logic."""
        ports = subckt_ports(self.netlist_text, cell)
        codes = codes or {}
        lines = []
        wired = []
        for port in ports:
            if port in codes:
                net = f"{name}_{port}"
                lines.append(f"r{net} {net} {'vcode' if codes[port] else '0'} 1k")
                wired.append(net)
            else:
                wired.append(nets.get(port, port))
        return lines + [f"{name} {' '.join(wired)} {cell}"]

    def bias(self, name="xbias", nets=None, driver=True):
        ports = subckt_ports(self.netlist_text, "bias")
        codes = {}
        for stem in ("ptrim", "itrim"):
            if any(re.fullmatch(stem + r"\d+", port) for port in ports):
                width = len(bit_names(ports, stem))
                codes.update(code_levels(ports, stem, 2 ** (width - 1)))
        lines = ["ren en_src en 100", "ven en_src 0 {:.4f}".format(self.vdd)] if driver else []
        return lines + self.instance(name, "bias", dict({"vss": "0"}, **(nets or {})), codes)


def ring_lines(deck, band):
    lines = deck.instance("xring", "ring", {"vss": "0", "en": "ring_en"},
                          code_levels(subckt_ports(deck.netlist_text, "ring"), "band", band))
    lines += [
        "vringen ring_en_src 0 pwl(0 0 0.2n 0 0.25n {:.4f})".format(deck.vdd),
        "rringen ring_en_src ring_en 1k",
        "xdrv0 p0 clk0 vdd 0 clock_driver",
        "xdrv90 p90 clk90 vdd 0 clock_driver",
        "cload0 clk0 0 150f",
        "cload90 clk90 0 150f",
    ]
    return lines


def sink_lines(*names):
    """Diode loads for bias outputs whose block is not in the deck."""
    return [f"xsink_{name} {name} {name} 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58"
            for name in names]


# ring: tuning and gain

def tuning_deck(deck, runs):
    """Ring, bias, drivers and divider at /8; each run is (label, band, vctrl expression, guess MHz)."""
    lines = deck.start("schram model bench, ring tuning", [DIVIDER])
    lines += deck.bias() + sink_lines("ib_ref", "ib_gm", "ib_cmp")
    lines += ["vtune tune 0 0.9", "rtune tune vctrl 20k"]
    lines += ring_lines(deck, 0)
    band_ports = bit_names(subckt_ports(deck.netlist_text, "ring"), "band")
    lines += ["rratio1 vcode ratio1 1k", "rratio0 0 ratio0 1k",
              "xdiv ck ckb ratio1 ratio0 div early odd divclk vdd 0 divider"]
    control = [".control", "set num_threads=1", "option method=trap rshunt=1e9",
               "op", "let vhigh = v(vhi)", "let vlow = v(vlo)", "let vmiddle = (v(vhi) + v(vlo))/2",
               'set vhi_v = "$&vhigh"', 'set vlo_v = "$&vlow"', 'set vmid_v = "$&vmiddle"',
               'echo "window $vlo_v $vhi_v"', "destroy all"]
    for label, band, vctrl, guess in runs:
        bits = code_levels(subckt_ports(deck.netlist_text, "ring"), "band", band)
        for port in band_ports:
            control.append(f"alter vring_{port}_code dc = {deck.vdd * bits[port]:.4f}")
        tstop = 0.25e-9 + 7 / (guess * 1e6)
        step = 1 / (guess * 1e6 * 1.3) / 100
        control += [f"alter vtune dc = {vctrl}", f"tran {step:.3e} {tstop:.4e} 0 {step:.3e}",
                    "meas tran t1 when v(p0)=v(vmid) rise=2", "meas tran t2 when v(p0)=v(vmid) rise=6",
                    "let fr = 4/(t2 - t1)", "let vt = v(vctrl)[length(v(vctrl)) - 1]",
                    f'echo "freq {label} {band} $&vt $&fr"', "destroy all"]
    control += [".endc", ".end"]
    # band codes come from sources here, so the loop can alter them
    text = "\n".join(lines)
    for port in band_ports:
        text = text.replace(f"rxring_{port} xring_{port} vcode 1k", f"rxring_{port} xring_{port} vring_{port}_src 1k")
        text = text.replace(f"rxring_{port} xring_{port} 0 1k", f"rxring_{port} xring_{port} vring_{port}_src 1k")
        text += f"\nvring_{port}_code vring_{port}_src 0 0"
    return text + "\n" + "\n".join(control) + "\n"


def tuning_runs(deck, directory, name, runs):
    output = run_deck(directory, name, tuning_deck(deck, runs))
    window = echoed(output, "window")
    rows = echoed(output, "freq")
    if len(window) != 1 or len(rows) != len(runs):
        raise BenchError(f"{name}: {len(rows)} of {len(runs)} ring frequencies and {len(window)} window lines")
    return window[0], {(int(label), int(band)): (vctrl, frequency) for label, band, vctrl, frequency in rows}


def measure_tuning(deck, directory, presets):
    """Bands, window-end counts and local K_VCO for 600, 700 and 800 MHz."""
    band8 = presets["band"]
    v8 = presets["vctrl"]
    runs = [(0, band8, "$vlo_v", 700), (1, band8, "$vhi_v", 700), (2, band8, "$vmid_v", 700),
            (3, band8, f"{v8 - TUNE_STEP:.4f}", 750), (4, band8, f"{v8 + TUNE_STEP:.4f}", 750),
            (5, 31, "$vmid_v", 300)]
    (vlo, vhi), found = tuning_runs(deck, directory, "tune1", runs)
    ring = {8: {"band": band8, "f_low": found[(0, band8)][1], "f_high": found[(1, band8)][1]}}
    ring[8]["kvco"] = (found[(4, band8)][1] - found[(3, band8)][1]) / (found[(4, band8)][0] - found[(3, band8)][0])
    ring[8]["vctrl"] = v8

    # bands of the slower targets from 1/f linear in the band code
    inverse8 = 1 / found[(2, band8)][1]
    inverse31 = 1 / found[(5, 31)][1]
    choice = {}
    for ratio in (7, 6):
        target = ratio * REFERENCE
        if band8 == 31:
            choice[ratio] = 31
            continue
        guess = band8 + (1 / target - inverse8) * (31 - band8) / (inverse31 - inverse8)
        choice[ratio] = int(min(31, max(0, round(guess))))

    for attempt in range(3):
        runs = []
        for index, ratio in enumerate((7, 6)):
            guess = ratio * 100 * 0.85
            runs += [(10 * index + 0, choice[ratio], "$vlo_v", guess), (10 * index + 1, choice[ratio], "$vmid_v", guess),
                     (10 * index + 2, choice[ratio], "$vhi_v", guess)]
        _, found = tuning_runs(deck, directory, f"tune2_{attempt}", runs)
        moved = False
        for index, ratio in enumerate((7, 6)):
            band = choice[ratio]
            points = [found[(10 * index + k, band)] for k in range(3)]
            target = ratio * REFERENCE
            if target > points[2][1] and band > 0:
                choice[ratio] = band - 1
                moved = True
            elif target < points[0][1] and band < 31:
                choice[ratio] = band + 1
                moved = True
            else:
                ring[ratio] = {"band": band, "f_low": points[0][1], "f_high": points[2][1],
                               "vctrl": solve_quadratic(points, target)}
        if not moved:
            break
    else:
        raise BenchError(f"no band holds the /6 and /7 targets after three tries: {choice}")

    runs = []
    for index, ratio in enumerate((7, 6)):
        v = ring[ratio]["vctrl"]
        runs += [(2 * index, ring[ratio]["band"], f"{v - TUNE_STEP:.4f}", ratio * 100 * 0.9),
                 (2 * index + 1, ring[ratio]["band"], f"{v + TUNE_STEP:.4f}", ratio * 100 * 0.9)]
    _, found = tuning_runs(deck, directory, "tune3", runs)
    for index, ratio in enumerate((7, 6)):
        band = ring[ratio]["band"]
        low, high = found[(2 * index, band)], found[(2 * index + 1, band)]
        ring[ratio]["kvco"] = (high[1] - low[1]) / (high[0] - low[0])
    for ratio in RATIOS:
        if ring[ratio]["kvco"] <= 0:
            raise BenchError(f"the ring does not speed up with vctrl in band {ring[ratio]['band']}")
        ring[ratio]["d128"] = d128(ring[ratio]["f_low"], ring[ratio]["f_high"], ratio)
    return {"window": (vlo, vhi), "ratios": ring}


def solve_quadratic(points, target):
    """vctrl at which a quadratic through three (vctrl, f) points reaches target."""
    v = np.array([p[0] for p in points])
    f = np.array([p[1] for p in points])
    coefficients = np.polyfit(v, f, 2)
    roots = np.roots(coefficients - np.array([0, 0, target]))
    roots = [root.real for root in roots if abs(root.imag) < 1e-9 and v[0] - 0.05 <= root.real <= v[2] + 0.05]
    if not roots:
        raise BenchError(f"no vctrl in the window reaches {target / 1e6:.0f} MHz: {list(zip(v, f))}")
    return float(min(roots, key=lambda root: abs(root - v[1])))


# ring: impulse sensitivity and noise

def kick_times(period):
    # golden-ratio steps place the kicks evenly over the cycle whatever the exact period
    fraction = (np.sqrt(5) - 1) / 2
    return [ISF_START + (k * ISF_SPACING + (k * fraction) % 1) * period for k in range(ISF_KICKS)]


def isf_deck(deck, presets, times, stop=None, raw="isf.raw"):
    width = 40e-12
    current = ISF_CHARGE / (width + 10e-12)
    lines = deck.start("schram model bench, ring impulse sensitivity")
    lines += deck.bias() + sink_lines("ib_ref", "ib_gm", "ib_cmp")
    lines += [f"vtune vctrl 0 {presets['vctrl']:.5f}"]
    lines += ring_lines(deck, presets["band"])
    for node, parity in (("a1", 0), ("a2", 1)):
        points = ["0 0"]
        for k, start in enumerate(times):
            if k % 2 != parity:
                continue
            points += [f"{start:.5e} 0", f"{start + 10e-12:.5e} {current:.5e}",
                       f"{start + 10e-12 + width:.5e} {current:.5e}", f"{start + 20e-12 + width:.5e} 0"]
        if len(points) > 1:
            lines.append(f"ikick_{node} 0 xring.{node} pwl({' '.join(points)})")
    nodes = [f"v(xring.{side}{stage})" for side in "ab" for stage in range(1, 5)]
    stop = stop or times[-1] + (ISF_SPACING + ISF_CLEAN) / 800e6
    step = 1 / 800e6 / ISF_STEPS
    lines += [".control", "set num_threads=1", "option method=trap rshunt=1e9",
              f"save {' '.join(nodes)} v(xring.pbias) v(xring.nbias) v(xring.vp1) v(xring.vn1) v(xring.vp2) v(xring.vn2)",
              f"tran {step:.3e} {stop:.4e} 0 {step:.3e}", f"write {raw}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def free_period(run, vdd):
    """The free-running ring's period from a1's rising edges after its start."""
    edges = measure.crossings(run["time"], run["v(xring.a1)"], vdd / 2, "rise")
    edges = edges[edges > 15e-9]
    if edges.size < 8:
        raise BenchError(f"the free-running ring gave {edges.size} edges after 15 ns")
    return float(np.median(np.diff(edges)))


def analyse_isf(run, times, vdd, charge=ISF_CHARGE):
    """Phase sensitivity h (rad/C) of nodes a1 and a2 against the kick's place in the cycle.

    Every rising crossing of a1 is fitted to t = t0 + n T0, a slow drift in powers of n
    and the sum of the shifts of the kicks before it, leaving out the ISF_SETTLE cycles
    that follow each kick while the ring's amplitude settles. A kick that makes later
    edges early is a phase advance (h > 0).
    """
    time = run["time"]
    edges = measure.crossings(time, run["v(xring.a1)"], vdd / 2, "rise")
    if edges.size < ISF_CLEAN + ISF_KICKS * ISF_SPACING:
        raise BenchError(f"the kicked ring gave {edges.size} edges")
    edges = edges[edges > 15e-9]
    period = np.median(np.diff(edges[edges < times[0]]))
    index = np.round((edges - edges[0]) / period).astype(int)
    keep = np.ones(edges.size, dtype=bool)
    rows = []
    for position, edge in enumerate(edges):
        after = [k for k, start in enumerate(times) if start < edge]
        if after and edge - times[after[-1]] < ISF_SETTLE * period:
            keep[position] = False
        scaled_index = index[position] / index[-1]
        rows.append([1.0, index[position]] + [scaled_index ** power for power in range(2, DRIFT_ORDER + 1)]
                    + [1.0 if start < edge else 0.0 for start in times])
    matrix = np.array(rows)[keep]
    solution, *_ = np.linalg.lstsq(matrix, edges[keep], rcond=None)
    period = solution[1]
    shifts = solution[DRIFT_ORDER + 1:]
    for k, start in enumerate(times):
        segment = np.nonzero((edges > start + ISF_SETTLE * period)
                             & (edges < (times[k + 1] if k + 1 < len(times) else np.inf)))[0]
        if segment.size == 0:
            raise BenchError(f"kick {k} has no settled edge after it")

    places = []
    for start in times:
        before = edges[edges <= start + 25e-12]
        if before.size == 0:
            raise BenchError("a kick lands before the first edge")
        places.append(((start + 25e-12 - before[-1]) / period) % 1)
    places = np.array(places)
    sensitivity = -2 * np.pi * shifts / period / charge
    result = {}
    for node, parity in (("a1", 0), ("a2", 1)):
        chosen = np.arange(len(times)) % 2 == parity
        order = np.argsort(places[chosen])
        result[node] = (places[chosen][order], sensitivity[chosen][order])
    gaps = [np.diff(np.concatenate((x, [x[0] + 1]))).max() for x, _ in result.values()]
    if max(gaps) > 0.25:
        raise BenchError(f"the kicks leave a gap of {max(gaps):.2f} cycle in the sensitivity")
    return period, result


def periodic(x, y, grid):
    return np.interp(grid, np.concatenate((x - 1, x, x + 1)), np.tile(y, 3))


def bias_points(run, vdd, period):
    """Node voltages of the last clean cycle at ISF_POINTS places after a1 rises."""
    time = run["time"]
    edges = measure.crossings(time, run["v(xring.a1)"], vdd / 2, "rise")
    start = edges[-2] - period
    places = np.arange(ISF_POINTS) / ISF_POINTS
    nodes = [f"{side}{stage}" for side in "ab" for stage in range(1, 5)]
    return places, {node: np.interp(start + places * period, time, run[f"v(xring.{node})"]) for node in nodes}


def ring_noise_deck(deck, presets, voltages):
    lines = deck.start("schram model bench, ring noise at the cycle's bias points")
    lines += deck.bias() + sink_lines("ib_ref", "ib_gm", "ib_cmp")
    # vctrl from a noiseless source, because the filter's own noise is a separate source of the model
    lines += [f"vtune tune 0 dc {presets['vctrl']:.5f} ac 1", "rtune tune vctrl 1 noisy=0"]
    lines += ring_lines(deck, presets["band"])
    lines[lines.index("vringen ring_en_src 0 pwl(0 0 0.2n 0 0.25n {:.4f})".format(deck.vdd))] = \
        "vringen ring_en_src 0 {:.4f}".format(deck.vdd)
    for node, values in voltages.items():
        lines += [f"vforce_{node} force_{node} 0 {values[0]:.5f}", f"rforce_{node} force_{node} xring.{node} 1 noisy=0"]
    control = [".control", "set num_threads=1", "option sparse rshunt=1e9"]
    for point in range(ISF_POINTS):
        for node, values in voltages.items():
            control.append(f"alter vforce_{node} dc = {values[point]:.5f}")
        for node in ("a1", "a2"):
            control += [f"noise v(force_{node}, xring.{node}) vtune dec 5 1e3 1e10", "setplot previous",
                        f"wrdata noise_{node}_{point}.txt onoise_spectrum", "destroy all"]
    control += ["noise v(xring.pbias) vtune dec 5 1e3 1e10", "setplot previous", "wrdata bias_line.txt inoise_spectrum", "destroy all",
                ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def ring_noise(directory):
    """Free-running ring phase spectrum per node type, without the common bias line."""
    frequency = None
    spectra = {}
    for node in ("a1", "a2"):
        rows = []
        for point in range(ISF_POINTS):
            scale, values = read_table(directory / f"noise_{node}_{point}.txt", 1)
            frequency = scale if frequency is None else frequency
            rows.append(values[:, 0] ** 2)
        spectra[node] = np.array(rows)
    scale, values = read_table(directory / "bias_line.txt", 1)
    bias_line = np.interp(frequency, scale, values[:, 0] ** 2)
    return frequency, spectra, bias_line


def ring_phase(frequency, spectra, sensitivity, places, bias_line, kvco):
    """Free-running ring phase spectrum S_phi (rad^2/Hz) from the node noise and sensitivity.

    As in "A General Theory of Phase Noise in Electrical Oscillators" (Hajimiri and Lee),
    white noise (the spectrum near 1 GHz) folds through the cycle mean of h squared times
    its level, and the excess below it through the squared cycle mean of h times its
    amplitude. Each of the a nodes has a b twin, and stages 3 and 4 repeat 1 and 2. The
    bias line is common to every stage, so it adds through K_VCO as frequency noise; it is
    also inside the node currents, which counts it once more at an eighth of its weight.
    """
    white_index = np.argmin(np.abs(frequency - 1e9))
    total = np.zeros(frequency.size)
    for node in ("a1", "a2"):
        x, h = sensitivity[node]
        h_points = periodic(x, h, places)
        white = spectra[node][:, white_index]
        excess = np.sqrt(np.maximum(spectra[node] - white[:, None], 0))
        coherent = (h_points[:, None] * excess).mean(axis=0) ** 2
        folded = (h_points ** 2 * white).mean()
        total += 4 * (coherent + folded)
    return total / (2 * np.pi * frequency) ** 2 + bias_line * (kvco / frequency) ** 2


# detector and reference path

def detector_deck(deck, presets, dtrim, gtrim, delay, stop, steps, raw):
    lines = deck.start("schram model bench, detector with its neighbours", [DIVIDER, SENSOR])
    lines += deck.bias() + sink_lines("ib_ring", "ib_cmp")
    # crystal: 100 MHz sine clipped to 0.8 Vpp through 50 ohm, stepped in phase (positive: late)
    terms = [f"{PHASES[0]:.4e}"] + [f"{later - earlier:.4e}*u(time - {at:.5e})"
                                    for at, earlier, later in zip(step_times(delay), PHASES, PHASES[1:])]
    shift = "(" + " + ".join(terms) + ")"
    lines += [f"bsine sine 0 v = u(time - {delay:.5e}) * 0.6*sin(2*pi*100e6*(time - {delay:.5e} - {shift}))",
              "bclip clip 0 v = 0.4*tanh(v(sine)/0.4)", "rsource clip xin 50"]
    lines += deck.instance("xref", "refbuf", {"vss": "0"}, dtrim)
    # ring-shaped clocks at 800 MHz through the ring's buffer impedance
    half = 1 / 800e6 / 2
    lines += [f"vck ck_src 0 pulse(0 {deck.vdd:.4f} 0.3n {CLOCK_EDGE:.2e} {CLOCK_EDGE:.2e} {half - CLOCK_EDGE:.4e} {2 * half:.4e})",
              f"vckb ckb_src 0 pulse({deck.vdd:.4f} 0 0.3n {CLOCK_EDGE:.2e} {CLOCK_EDGE:.2e} {half - CLOCK_EDGE:.4e} {2 * half:.4e})",
              f"rck ck_src ck {CLOCK_SOURCE}", f"rckb ckb_src ckb {CLOCK_SOURCE}", "cw_ck ck 0 20f", "cw_ckb ckb 0 20f",
              "rratio1 vcode ratio1 1k", "rratio0 0 ratio0 1k",
              "xdiv ck ckb ratio1 ratio0 div early odd divclk vdd 0 divider", "cdivclk divclk 0 10f"]
    lines += deck.instance("xdet", "detector", {"vss": "0"})
    lines += deck.instance("xnov", "nonoverlap", {"phi1": "phi1", "early": "early_out", "vss": "0"})
    lines += deck.instance("xgm", "gm_stage", {"vss": "0", "iout": "iout"}, gtrim)
    lines += [f"vout iout 0 {presets['vctrl']:.4f}"]
    # duty sensor, as in the core
    lines += ["xsense v3 v4 vmid phi2 dcmp vdd 0 duty_sensor"]
    lines += ["cw_vx vx 0 15f", "cw_v3 v3 0 5f", "cw_v4 v4 0 5f", "cw_phi1 phi1 0 10f", "cw_early early_out 0 8f",
              "cdcmp dcmp 0 10f", "crefclk refclk 0 20f"]
    probes = "v(sine) v(vx) v(v3) v(v4) v(phi2) v(xdet.gate1) v(xdet.gate2) i(vout)"
    step = 1 / 800e6 / steps
    lines += [".control", "set num_threads=1", "option method=trap rshunt=1e9", f"save {probes}",
              f"tran {step:.3e} {stop:.5e} 0 {step:.3e}", f"write {raw} {probes}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def refbuf_noise_deck(deck, dtrim):
    lines = deck.start("schram model bench, reference buffer noise at its crossing")
    lines += deck.bias() + sink_lines("ib_gm", "ib_ring", "ib_cmp")
    lines += ["vxin xsrc 0 dc 0 ac 1", "rsource xsrc xin 50"]
    lines += deck.instance("xref", "refbuf", {"vss": "0"}, dtrim)
    lines += ["cw_vx vx 0 15f", "crefclk refclk 0 20f"]
    lines += [".control", "set num_threads=1", "option sparse",
              "op", "let vn1 = v(xref.n1)", "let vnin = v(xref.nin)", 'echo "bias $&vnin $&vn1"',
              "noise v(xref.n1) vxin dec 10 1e3 2e10", "setplot previous", "wrdata refbuf_noise.txt onoise_spectrum inoise_spectrum",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def step_times(delay):
    """The crystal's phase steps, each a quarter period before a rising-edge hold, where the sine is clipped flat."""
    return [delay + (FIRST_CYCLES + PLATEAU_CYCLES * index) * PERIOD - PERIOD / 4 for index in range(len(PHASES) - 1)]


def analyse_detector(run, vdd, delay):
    """Held difference at each phase plateau, the detector's gain at balance and its share.

    v3 - v4 is read just before each rising-edge hold. The gain is the slope of the
    plateaus' settled values against the crystal's phase where they cross zero, which is
    where the locked loop holds them (the Gm offset aside).
    """
    time = run["time"]
    holds = measure.crossings(time, run["v(xdet.gate1)"], vdd / 2, "fall")
    holds = holds[holds > delay + 2 * PERIOD]
    held = np.array([np.interp(hold - 0.3e-9, time, run["v(v3)"]) - np.interp(hold - 0.3e-9, time, run["v(v4)"])
                     for hold in holds])
    edges = [delay] + step_times(delay) + [np.inf]
    # each transfer closes the fraction share of the gap, so the steps along a plateau
    # shrink by 1 - share, and the part still to come is added from the last step
    plateaus, ratios = [], []
    for index in range(len(PHASES)):
        inside = np.nonzero((holds > edges[index]) & (holds < edges[index + 1]))[0]
        if inside.size < 4:
            raise BenchError(f"phase plateau {index} holds {inside.size} samples; the run is too short")
        plateaus.append(inside)
        if index:
            steps = np.diff(held[inside])
            ratios.append(steps[1] / steps[0])
    remaining = float(np.median(ratios))
    if not 0 <= remaining < 0.9:
        raise BenchError(f"the held difference settles by {1 - remaining:.2f} a cycle, outside the expected range")
    settled = np.array([held[inside[-1]] + (held[inside[-1]] - held[inside[-2]]) * remaining / (1 - remaining)
                        for inside in plateaus])
    last = plateaus
    phases = np.array(PHASES)
    order = np.argsort(phases)
    phases, values = phases[order], settled[order]
    if np.any(np.diff(values) >= 0):
        raise BenchError(f"the held difference does not fall as the reference comes later: {values}")
    crossing = np.nonzero(values[:-1] * values[1:] <= 0)[0]
    if crossing.size == 0:
        # a line through the two plateaus nearest zero, because the curve flattens further out
        near = np.argsort(np.abs(values))[:2]
        line = np.polyfit(phases[near], values[near], 1)
        raise NoBalance(f"the held difference does not cross zero between {phases[0] * 1e12:.0f} and "
                        f"{phases[-1] * 1e12:.0f} ps: {values}", float(-line[1] / line[0]))
    index = int(crossing[0])
    balance = phases[index] - values[index] * (phases[index + 1] - phases[index]) / (values[index + 1] - values[index])
    near = np.argsort(np.abs(phases - balance))[:3]
    fit = np.polyfit(phases[near], values[near], 2)
    slope = abs(np.polyval(np.polyder(fit), balance))
    kpd = slope * PERIOD / (2 * np.pi)

    # slope of vx at the first sampler's holds on the plateau nearest balance
    nearest = last[int(order[near[0]])]
    slopes = []
    for hold in holds[nearest[-2:]]:
        window = (time > hold - 30e-12) & (time < hold + 30e-12)
        slopes.append(np.polyfit(time[window], run["v(vx)"][window], 1)[0])
    transfers = []
    phi2 = measure.crossings(time, run["v(phi2)"], vdd / 2, "rise")
    for hold in holds:
        later = phi2[phi2 > hold]
        if later.size:
            transfers.append(later[0] - hold)
    return {"kpd": float(kpd), "share": 1 - remaining, "slope": float(np.mean(np.abs(slopes))),
            "transfer": float(np.median(transfers)), "balance": float(balance), "held": held, "holds": holds,
            "plateaus": settled}


def ripple_current(run, start, stop):
    """Amplitude of the Gm output current's component at f_ref over whole cycles."""
    time = run["time"]
    current = -run["i(vout)"]
    cycles = int((stop - start) / PERIOD)
    if cycles < 2:
        raise BenchError("fewer than two cycles for the ripple")
    grid = np.linspace(start, start + cycles * PERIOD, cycles * 2000, endpoint=False)
    values = np.interp(grid, time, current)
    phasor = 2 * np.mean(values * np.exp(-2j * np.pi * REFERENCE * grid))
    return float(abs(phasor)), float(values.mean())


def measure_detector(deck, directory, presets, dtrim, gtrim):
    pre_stop = 6 * PERIOD
    run_deck(directory, "detector_pre", detector_deck(deck, presets, dtrim, gtrim, 5e-9, pre_stop, 60, "detector_pre.raw"))
    pre = read_raw(directory / "detector_pre.raw")
    holds = measure.crossings(pre["time"], pre["v(xdet.gate1)"], deck.vdd / 2, "fall")
    crystal = measure.crossings(pre["time"], pre["v(sine)"], 0.0, "rise")
    buffered = measure.crossings(pre["time"], pre["v(vx)"], deck.vdd / 2, "rise")
    if holds.size < 2 or crystal.size < 3 or buffered.size < 3:
        raise BenchError("the detector pre-run shows too few holds or reference edges")
    lag = buffered[buffered > crystal[-2] - PERIOD / 4][0] - crystal[-2]
    # the crystal crossing, moved by the buffer, lands on a hold instant
    delay = (holds[-1] - lag - 5e-9) % PERIOD + 5e-9
    first_delay = delay
    # a duty error of vx moves the balance off the crossing, so one more run is centred on
    # the balance that a line through the first run's plateaus gives
    for attempt in range(2):
        stop = delay + DETECTOR_CYCLES * PERIOD
        run_deck(directory, "detector", detector_deck(deck, presets, dtrim, gtrim, delay, stop, 100, "detector.raw"))
        run = read_raw(directory / "detector.raw")
        try:
            result = analyse_detector(run, deck.vdd, delay)
            break
        except NoBalance as missed:
            if attempt or abs(missed.estimate) > PERIOD / 4:
                raise
            delay += missed.estimate
    result["balance"] += delay - first_delay
    ripple, mean = ripple_current(run, stop - 3 * PERIOD, stop)
    result.update({"ripple_current": ripple, "mean_current": mean})

    output = run_deck(directory, "refbuf_noise", refbuf_noise_deck(deck, dtrim))
    scale, values = read_table(directory / "refbuf_noise.txt", 2)
    out_density, in_density = values[:, 0], values[:, 1]
    gain = out_density[np.argmin(np.abs(scale - REFERENCE))] / in_density[np.argmin(np.abs(scale - REFERENCE))]
    total = np.trapezoid(out_density ** 2, scale)
    crystal_slope = 0.6 * 2 * np.pi * REFERENCE
    result["edge_jitter"] = float(np.sqrt(total) / (gain * crystal_slope))
    result["refbuf_bias"] = echoed(output, "bias")[0]
    return result


# gm stage and filter

def gm_deck(deck, codes, vctrl):
    lines = deck.start("schram model bench, gm stage at the picked codes")
    lines += ["ren en_src en 100", "ven en_src 0 {:.4f}".format(deck.vdd)]
    lines += ["vdm dm 0 dc 0 ac 1", "evp v3 vmid dm 0 0.5", "evn vmid v4n dm 0 0.5", "rv4 v4n v4 1 noisy=0"]
    ports = subckt_ports(deck.netlist_text, "gm_stage")
    for index, code in enumerate(codes):
        # each stage gets its own bias block, as the core does
        nets = {name: f"{name}_{index}" for name in ("ib_ref", "ib_gm", "ib_ring", "ib_cmp", "vmid", "vhi", "vlo", "vpark")}
        nets["vmid"] = "vmid" if index == 0 else nets["vmid"]
        lines += deck.bias(f"xbias{index}", nets, driver=False)
        lines += sink_lines(f"ib_ref_{index}", f"ib_ring_{index}", f"ib_cmp_{index}")
        lines += deck.instance(f"xgm{index}", "gm_stage", {"vss": "0", "iout": f"out{index}", "ib_gm": f"ib_gm_{index}"},
                               code_levels(ports, "gtrim", code))
        lines += [f"vout{index} hold{index} 0 {vctrl:.4f}", f"rout{index} hold{index} out{index} 1 noisy=0"]
    control = [".control", "set num_threads=1", "option sparse", "dc vdm -0.01 0.01 0.02"]
    for index in range(len(codes)):
        control += [f"let g{index} = (i(vout{index})[1] - i(vout{index})[0])/0.02", f'echo "gm {index} $&g{index}"']
    control.append("destroy all")
    # large-signal transfer, out to the clip of the held samples at half the supply
    control.append(f"dc vdm {-CURVE_SPAN:.3f} {CURVE_SPAN:.3f} {CURVE_STEP:.3f}")
    control += [f"wrdata gm_curve_{index}.txt i(vout{index})" for index in range(len(codes))]
    control.append("destroy all")
    for index in range(len(codes)):
        control += [f"noise v(hold{index}, out{index}) vdm dec 5 1e3 1e9", "setplot previous", f"wrdata gm_noise_{index}.txt onoise_spectrum",
                    "destroy all"]
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


def filter_deck(deck, vctrl):
    lines = deck.start("schram model bench, loop filter alone")
    lines += [f"vdrive vctrl 0 dc {vctrl:.4f} ac 1", f"vpark vpark 0 {vctrl:.4f}", "vparkcode park 0 0"]
    lines += deck.instance("xlf", "loop_filter", {"vss": "0"})
    lines += [".control", "set num_threads=1", "option sparse", "ac dec 10 1 1e11",
              "let y = -i(vdrive)", "wrdata filter.txt real(y) imag(y)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def fit_filter(frequency, admittance, high=2e8):
    """R, Cz and Cp of the loop filter from its admittance Y = s Cp + s Cz / (1 + s R Cz).

    The total capacitance comes from the lowest frequency and R and the split from the
    point nearest `high`. Far above it the kit's MIM and resistor models add their own
    series loss, so the fit is held to 1 kHz to 300 MHz.
    """
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    omega = 2 * np.pi * frequency
    total = admittance[0].imag / omega[0]
    index = int(np.argmin(np.abs(frequency - high)))
    s = 1j * omega[index]
    cp = admittance[index].imag / omega[index]
    for _ in range(20):
        cz = total - cp
        r = (1 / (admittance[index] - s * cp)).real
        cp = (admittance[index] - s * cz / (1 + s * r * cz)).imag / omega[index]
    if not (np.isfinite(r) and r > 0 and cz > 0 and cp > 0):
        raise BenchError(f"the filter fit gave R {r:.3g}, Cz {cz:.3g}, Cp {cp:.3g}")
    s = 1j * omega
    fitted = s * cp + s * cz / (1 + s * r * cz)
    middle = (frequency >= 1e3) & (frequency <= 3e8)
    error = np.abs(fitted[middle] / admittance[middle] - 1).max()
    if error > 0.03:
        raise BenchError(f"the loop filter departs {error:.1%} from R in series with Cz, Cp in shunt")
    return float(r), float(cz), float(cp)


def centred_curve(inputs, values):
    """The Gm stage's transfer less its current at zero input.

    The loop settles where the offset current is nulled, and the agreement compares both runs
    from their settled phases, so the model's stage carries the curve's shape without its offset.
    """
    inputs = np.asarray(inputs, dtype=float)
    currents = np.asarray(values, dtype=float).reshape(-1)
    if inputs.size < 3 or inputs.size != currents.size or not inputs[0] < 0 < inputs[-1]:
        raise BenchError(f"the Gm curve holds {inputs.size} points that do not span zero input")
    return inputs, currents - float(np.interp(0.0, inputs, currents))


def measure_gm_and_filter(deck, directory, codes, vctrl):
    distinct = sorted(set(codes.values()))
    output = run_deck(directory, "gm", gm_deck(deck, distinct, vctrl))
    rows = echoed(output, "gm")
    if len(rows) != len(distinct):
        raise BenchError(f"the gm deck gave {len(rows)} of {len(distinct)} values")
    gm = {}
    noise = {}
    curve = {}
    for index, code in enumerate(distinct):
        # a positive v3 - v4 sources current into the filter
        gm[code] = rows[index][1]
        if gm[code] <= 0:
            raise BenchError(f"Gm at code {code} has the wrong sign ({gm[code]:.3g} A/V)")
        scale, values = read_table(directory / f"gm_noise_{index}.txt", 1)
        noise[code] = (scale, values[:, 0] ** 2)
        curve[code] = centred_curve(*read_table(directory / f"gm_curve_{index}.txt", 1))
    run_deck(directory, "filter", filter_deck(deck, vctrl))
    scale, values = read_table(directory / "filter.txt", 2)
    r, cz, cp = fit_filter(scale, values[:, 0] + 1j * values[:, 1])
    return {"gm": gm, "noise": noise, "curve": curve, "r": r, "cz": cz, "cp": cp}


# the bench

def measure_blocks(header, netlist, directory, corner, vdd, log=print, noise=True, loop_gtrim=None):
    """Every block measurement of the model at one corner, as a dict.

    With noise False the ring's impulse sensitivity and noise runs are left out, which
    leaves the loop's gains (what the closed-loop comparison needs); loop_gtrim adds the
    transistor loop's own gain trim code to the Gm runs.
    """
    directory = Path(directory)
    deck = Deck(header, netlist, vdd)
    presets = loopbench.load_presets(corner)
    refbuf_ports = subckt_ports(deck.netlist_text, "refbuf")
    width = len(bit_names(refbuf_ports, "dtrim"))
    dtrim = code_levels(refbuf_ports, "dtrim", 2 ** (width - 1))
    gm_ports = subckt_ports(deck.netlist_text, "gm_stage")
    gm_width = len(bit_names(gm_ports, "gtrim"))
    started = time.time()

    def timed(name, function, *arguments):
        begin = time.time()
        result = function(*arguments)
        log(f"{name} done in {time.time() - begin:.0f} s")
        return result

    def isf_worker():
        folder = directory / "isf"
        # the kicks are spread over the cycle of the ring's own period, which lies up to about
        # 1% off 800 MHz at the preset; at 804 MHz a schedule on 800 MHz put them in three bunches
        run_deck(folder, "isf_free", isf_deck(deck, presets, [], stop=ISF_START, raw="isf_free.raw"))
        times = kick_times(free_period(read_raw(folder / "isf_free.raw"), vdd))
        run_deck(folder, "isf", isf_deck(deck, presets, times))
        run = read_raw(folder / "isf.raw")
        period, sensitivity = analyse_isf(run, times, vdd)
        places, voltages = bias_points(run, vdd, period)
        run_deck(folder, "ring_noise", ring_noise_deck(deck, presets, voltages))
        frequency, spectra, bias_line = ring_noise(folder)
        return {"period": period, "sensitivity": sensitivity, "places": places, "frequency": frequency,
                "spectra": spectra, "bias_line": bias_line}

    def detector_worker(gtrim):
        return measure_detector(deck, directory / "detector", presets, dtrim, code_levels(gm_ports, "gtrim", gtrim))

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        isf_job = pool.submit(timed, "ring impulse sensitivity and noise", isf_worker) if noise else None
        tuning_job = pool.submit(timed, "ring tuning", measure_tuning, deck, directory / "tuning", presets)
        tuning = tuning_job.result()
        codes = {}
        for ratio in RATIOS:
            if gm_width == 5:
                # scaled to the slope at the park code nearest the vctrl of the ratio's target
                vlo, vhi = tuning["window"]
                share = (tuning["ratios"][ratio]["vctrl"] - vlo) / (vhi - vlo)
                park_code = min(max(round(share * (gain.CODES - 1)), 0), gain.CODES - 1)
                codes[ratio] = gain.gtrim_at_park(tuning["ratios"][ratio]["d128"], park_code, gtrim_edges())
            else:
                codes[ratio] = presets["gtrim"]
        detector_job = pool.submit(timed, "detector and reference path", detector_worker, codes[8])
        measured = dict(codes) if loop_gtrim is None else {**codes, "loop": loop_gtrim}
        gm_job = pool.submit(timed, "gm stage and filter", measure_gm_and_filter, deck, directory / "gm", measured,
                             presets["vctrl"])
        gm = gm_job.result()
        detector = detector_job.result()
        isf = isf_job.result() if noise else None
    log(f"block measurements took {time.time() - started:.0f} s")
    return {"corner": corner, "vdd": vdd, "presets": presets, "tuning": tuning, "codes": codes, "gm": gm,
            "detector": detector, "isf": isf, "gm_width": gm_width}


def figures_of(blocks):
    """The flat figures the model takes, in the bench's printed names and units."""
    figures = {"kpd_v_rad": blocks["detector"]["kpd"], "rise_slope_mv_ps": blocks["detector"]["slope"] * 1e-9,
               "balance_ps": blocks["detector"]["balance"] * 1e12,
               "share": blocks["detector"]["share"], "transfer_ns": blocks["detector"]["transfer"] * 1e9,
               "r_kohm": blocks["gm"]["r"] / 1e3, "cz_pf": blocks["gm"]["cz"] * 1e12, "cp_pf": blocks["gm"]["cp"] * 1e12,
               "edge_jitter_fs": blocks["detector"]["edge_jitter"] * 1e15,
               "ripple_current_na": blocks["detector"]["ripple_current"] * 1e9}
    for ratio in RATIOS:
        ring = blocks["tuning"]["ratios"][ratio]
        figures[f"band{ratio}"] = ring["band"]
        figures[f"vctrl{ratio}"] = ring["vctrl"]
        figures[f"kvco{ratio}_mhz_v"] = ring["kvco"] / 1e6
        figures[f"d128_{ratio}"] = ring["d128"]
        figures[f"gtrim{ratio}"] = blocks["codes"][ratio]
        figures[f"gm{ratio}_ua_v"] = blocks["gm"]["gm"][blocks["codes"][ratio]] * 1e6
    return figures


def evaluate(blocks):
    """The model's figures from the block measurements."""
    figures = figures_of(blocks)
    loops = {ratio: model.loop_from(figures, ratio) for ratio in RATIOS}
    for ratio, loop in loops.items():
        figures[f"bw{ratio}_mhz"] = model.bandwidth(loop) / 1e6
        figures[f"pm{ratio}_deg"] = model.phase_margin(loop)
        figures[f"fc{ratio}_mhz"] = model.crossover(loop) / 1e6
        figures[f"peaking{ratio}_db"] = model.peaking_db(loop)
    figures["bw_low_mhz"] = min(figures[f"bw{ratio}_mhz"] for ratio in RATIOS)
    figures["bw_high_mhz"] = max(figures[f"bw{ratio}_mhz"] for ratio in RATIOS)
    figures["pm_deg"] = min(figures[f"pm{ratio}_deg"] for ratio in RATIOS)

    impedance = abs(model.filter_impedance(loops[8], REFERENCE))
    ripple = blocks["detector"]["ripple_current"] * impedance
    figures["ripple_mv"] = ripple * 1e3
    figures["spur_dbc"] = model.spur_dbc(loops[8].kvco, ripple, REFERENCE)
    if blocks.get("isf") is None:
        return figures, loops, None

    loop = loops[8]
    noise = noise_of(blocks, loop)
    by_source = model.jitter_by_source(loop, noise)
    figures["jitter_ps"] = by_source["total"] * 1e12
    for name, value in by_source.items():
        figures[f"jitter_{name.replace(' ', '_').replace('/', '')}_ps"] = value * 1e12
    figures["ring_dbc_1mhz"] = float(10 * np.log10(np.interp(1e6, noise.frequency, noise.ring_phase) / 2))
    try:
        figures["optimum_mhz"] = model.noise_meeting(loop, noise) / 1e6
    except model.ModelError:
        # the ring dominates up to f_ref / 2, so the widest bandwidth the row allows is best
        figures["optimum_mhz"] = None
    edge = np.array([REFERENCE / 2])
    ring_edge = np.interp(edge, noise.frequency, noise.ring_phase)[0]
    figures["ring_over_reference_db"] = float(10 * np.log10(ring_edge / model.reference_path(loop, noise, edge)[0]))
    return figures, loops, noise


def noise_of(blocks, loop):
    isf = blocks["isf"]
    kvco = blocks["tuning"]["ratios"][8]["kvco"]
    frequency = isf["frequency"]
    phase = ring_phase(frequency, isf["spectra"], isf["sensitivity"], isf["places"], isf["bias_line"], kvco)
    scale, current = blocks["gm"]["noise"][blocks["codes"][8]]
    kt = model.BOLTZMANN * (float(os.environ.get("SIGNOFF_TEMP", "27")) + TEMPERATURE_OFFSET)
    share = blocks["detector"]["share"]
    # c1 is the detector's 7.07 um square of mim, and the transfer shares it with c3 and its load
    c1 = 100e-15
    sampled = 2 * (kt / c1 + kt / (c1 / share) / share ** 2)
    return model.Noise(frequency=frequency, ring_phase=phase, edge_jitter=blocks["detector"]["edge_jitter"],
                       sample_noise=float(np.sqrt(sampled)), gm_current=np.interp(frequency, scale, current),
                       temperature=kt / model.BOLTZMANN)


def agreement(errors, states, vctrl_lock, figures, vdd, gm=None, curve=None):
    """agree_pct of a transistor run at /8 against the model built from this corner's figures.

    gm (A/V) replaces the figures' Gm at /8 when the transistor run holds another code, and
    curve is that code's large-signal transfer.
    The held samples are clipped at half the supply, the swing of vx about its crossing.
    Returns the figure and the model's own phase error per cycle.
    """
    loop = model.loop_from(figures, 8) if gm is None else model.loop_from(figures, 8, gm=gm)
    return model.agree_pct(errors, states, vctrl_lock, loop, limit=vdd / 2, curve=curve)


PRINTED = ["kpd_v_rad", "rise_slope_mv_ps", "balance_ps", "share", "transfer_ns", "r_kohm", "cz_pf", "cp_pf", "edge_jitter_fs",
           "ripple_current_na", "ripple_mv", "ring_dbc_1mhz", "ring_over_reference_db"]


def environment(bench):
    try:
        return {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
                "directory": Path(os.environ["SIGNOFF_DIR"]), "corner": os.environ["SIGNOFF_CORNER"],
                "vdd": float(os.environ["SIGNOFF_VDD"])}
    except KeyError as missing:
        print(f"{bench} bench: {missing} is not set; it runs under the sign-off tool", file=sys.stderr)
        return None


def model_main(place):
    from schram import locktime

    started = time.time()
    try:
        deck = Deck(place["header"], place["netlist"], place["vdd"])
        with ThreadPoolExecutor(max_workers=2) as pool:
            bands_job = pool.submit(locktime.measure_bands, deck, place["directory"] / "bands")
            blocks = measure_blocks(place["header"], place["netlist"], place["directory"], place["corner"], place["vdd"])
            bands = bands_job.result()
        figures, _, _ = evaluate(blocks)
        lock = locktime.lock_times(locktime.plant_parameters(blocks, bands), place["directory"] / "lock")
    except (BenchError, SpiceError, model.ModelError, measure.MeasureError, OSError, ValueError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        return 1

    with open(place["directory"] / "model_blocks.pkl", "wb") as handle:
        pickle.dump(blocks, handle)

    print("model figures (phase-domain model on block simulations at this corner; noise and jitter are estimates)")
    for name in PRINTED:
        print(f"{name} = {figures[name]:.4g}")
    if figures["optimum_mhz"] is None:
        print("the free-running ring stays above the reference path up to 50 MHz, so no optimum lies below it")
    else:
        print(f"optimum_mhz = {figures['optimum_mhz']:.4g}")
    for ratio in RATIOS:
        for stem in ("band", "gtrim", "d128_"):
            print(f"{stem}{ratio} = {figures[f'{stem}{ratio}']:.0f}")
        print(f"vctrl{ratio} = {figures[f'vctrl{ratio}']:.4f}")
        for suffix in ("kvco{}_mhz_v", "gm{}_ua_v", "fc{}_mhz", "bw{}_mhz", "pm{}_deg", "peaking{}_db"):
            key = suffix.format(ratio)
            print(f"{key} = {figures[key]:.4g}")
    for name in sorted(key for key in figures if key.startswith("jitter_") and key != "jitter_ps"):
        print(f"{name} = {figures[name]:.4g}")
    print(f"bw_mhz = {figures['bw_low_mhz']:.4f}")
    print(f"bw_mhz = {figures['bw_high_mhz']:.4f}")
    print(f"pm_deg = {figures['pm_deg']:.3f}")
    print(f"jitter_ps = {figures['jitter_ps']:.4f}")
    print(f"spur_dbc = {figures['spur_dbc']:.3f}")
    print("lock time from reset: the logic's RTL in Icarus around the model of this corner's blocks")
    for ratio in RATIOS:
        print(f"lock{ratio}_us = {lock[ratio]:.3f}")
    print(f"lock_us = {locktime.worst_lock(lock)[1]:.3f}")
    print(f"bench time {time.time() - started:.0f} s")
    return 0


def loop_main(place):
    """The transistor loop, and the model from its starting state beside it."""
    started = time.time()
    try:
        presets = loopbench.load_presets(place["corner"])
        with ThreadPoolExecutor(max_workers=2) as pool:
            # the block runs take three workers of their own and finish well inside the loop's run
            blocks_job = pool.submit(measure_blocks, place["header"], place["netlist"], place["directory"] / "model",
                                     place["corner"], place["vdd"], noise=False, loop_gtrim=presets["gtrim"])
            loop_job = pool.submit(loopbench.run_loop, place["directory"], place["header"], place["netlist"],
                                   place["corner"], place["vdd"])
            run = loop_job.result()
            blocks = blocks_job.result()
        figures = figures_of(blocks)
        gm = blocks["gm"]["gm"][presets["gtrim"]]
        figure, _ = agreement(run["errors"], run["states"], run["vctrl_settled"], figures, place["vdd"], gm=gm,
                              curve=blocks["gm"]["curve"][presets["gtrim"]])
    except (BenchError, loopbench.BenchError, SpiceError, model.ModelError, measure.MeasureError, OSError,
            ValueError) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        return 1

    errors = run["errors"]
    print(f"cycles measured: {errors.size}")
    print(f"model at gtrim {presets['gtrim']}: Gm {gm * 1e6:.4g} uA/V, K_VCO {figures['kvco8_mhz_v']:.4g} MHz/V, "
          f"vctrl from {run['states'][0, 0]:.4f} to {run['vctrl_settled']:.4f} V")
    print(f"wander_ps = {measure.wander(errors) * 1e12:.3f}")
    print(f"start_error_ps = {measure.start_error(errors) * 1e12:.3f}")
    print(f"power_mw = {run['power'] * 1e3:.4f}")
    print(f"agree_pct = {figure:.2f}")
    print(f"bench time {time.time() - started:.0f} s")
    return 0


def main(argv):
    if len(argv) != 1 or argv[0] not in ("model", "loop"):
        print("usage: python3 -m schram.modelbench model|loop", file=sys.stderr)
        return 2
    place = environment(argv[0])
    if place is None:
        return 2
    return model_main(place) if argv[0] == "model" else loop_main(place)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
