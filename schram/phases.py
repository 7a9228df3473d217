"""Output phases bench: skew and duty of clk0 and clk90 from the free-running ring."""

import argparse
import csv
import os
import re
import sys
from pathlib import Path

import numpy as np

from schram.measure import MeasureError, crossings
from schram.modelbench import BenchError, bit_names, subckt_ports
from schram.spice import SpiceError, simulate

ROOT = Path(__file__).resolve().parent.parent
PRESETS = ROOT / "benches" / "loop_presets.csv"
PARENTS = [ROOT / "circuits" / "divider.spice"]

# ratio bits of the divider as the loop runs it at each frequency
TARGETS = {600e6: {"ratio1": 0, "ratio0": 0, "columns": ("band600", "vctrl600")},
           800e6: {"ratio1": 1, "ratio0": 0, "columns": ("band", "vctrl")}}
RELEASE = 1e-9
SETTLE = 20e-9
WINDOW = 30e-9
TAIL = 3e-9
MAX_STEP = 10e-12
FREQUENCY_TOLERANCE = 0.02
TUNE_RUNS = 6
SETTLED_PERIOD_DRIFT = 0.002
PROBES = ["v(clk0)", "v(clk90)", "v(vlo)", "v(vhi)"]
BIAS_NETS = {"en": "bias_en", "vss": "0"}
BIAS_OUTPUTS = {"ib_ref", "ib_gm", "ib_ring", "ib_cmp", "vmid", "vhi", "vlo", "vpark", "vdd"}


# measurement

def window(edges, start, stop):
    edges = np.asarray(edges, dtype=float)
    return edges[(edges >= start) & (edges <= stop)]


def mean_period(rises):
    rises = np.asarray(rises, dtype=float)
    if rises.size < 3:
        raise MeasureError(f"{rises.size} rising edges, at least 3 needed for a period")
    if np.any(np.diff(rises) <= 0):
        raise MeasureError("edges must be in increasing time order")
    return float((rises[-1] - rises[0]) / (rises.size - 1))


def duty_cycles(rises, falls):
    """High time over period of each cycle from one rising edge to the next."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    if rises.size < 2:
        raise MeasureError(f"{rises.size} rising edges, a whole cycle needs 2")
    values = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} falling edges in the cycle from {start:.4e} s, 1 expected")
        values.append((inside[0] - start) / (stop - start))
    return np.array(values)


def skews(leading, lagging, period):
    """Time from each leading edge to the next lagging edge, less a quarter period.

    Leading edges with no lagging edge after them in the run are dropped. A gap longer than
    a period means the lagging clock skipped an edge, and fails.
    """
    leading = np.asarray(leading, dtype=float)
    lagging = np.asarray(lagging, dtype=float)
    if not period > 0:
        raise MeasureError(f"period must be positive, not {period}")
    values = []
    for edge in leading:
        later = lagging[lagging > edge]
        if later.size == 0:
            break
        delay = later[0] - edge
        if delay > period:
            raise MeasureError(f"no lagging edge within a period of the leading edge at {edge:.4e} s")
        values.append(delay - period / 4)
    if len(values) < 2:
        raise MeasureError(f"{len(values)} edge pairs found, at least 2 needed")
    return np.array(values)


def phase_figures(time, clk0, clk90, level, start, stop):
    """Period, rising and falling skew of clk90 against clk0, and the duty of each, in the window."""
    edges = {}
    for name, signal in (("clk0", clk0), ("clk90", clk90)):
        for edge in ("rise", "fall"):
            edges[name, edge] = crossings(time, signal, level, edge)
    rises0 = window(edges["clk0", "rise"], start, stop)
    period = mean_period(rises0)

    # both halves of the window must run at one frequency
    half = rises0.size // 2
    early, late = mean_period(rises0[: half + 1]), mean_period(rises0[half:])
    if abs(late / early - 1) > SETTLED_PERIOD_DRIFT:
        raise MeasureError(f"the period moves from {early:.4e} to {late:.4e} s within the window: not settled")
    other = mean_period(window(edges["clk90", "rise"], start, stop))
    if abs(other / period - 1) > SETTLED_PERIOD_DRIFT:
        raise MeasureError(f"clk0 and clk90 run at different periods ({period:.4e} and {other:.4e} s)")

    falls0 = window(edges["clk0", "fall"], start, stop)
    rises90 = window(edges["clk90", "rise"], start, stop)
    return {
        "period": period,
        "skew_rise": float(np.mean(skews(rises0, edges["clk90", "rise"], period))),
        "skew_fall": float(np.mean(skews(falls0, edges["clk90", "fall"], period))),
        "duty0": float(np.mean(duty_cycles(rises0, edges["clk0", "fall"]))),
        "duty90": float(np.mean(duty_cycles(rises90, edges["clk90", "fall"]))),
    }


# bias codes

def code_bits(ports, stem):
    """Bits of a code among the ports, most significant first; none if the cell has no such code."""
    if not any(re.fullmatch(stem + r"\d+", port) for port in ports):
        return []
    return bit_names(ports, stem)


def bias_lines(ports, itrim):
    """The bias instance with ptrim at mid-window and itrim at the given code, as the logic drives them."""
    ptrim = code_bits(ports, "ptrim")
    itrim_bits = code_bits(ports, "itrim")
    if not ptrim:
        raise BenchError(f"the bias cell has no ptrim code: {ports}")
    if not 0 <= itrim < 2 ** len(itrim_bits):
        raise BenchError(f"itrim {itrim} does not fit the bias cell's {len(itrim_bits)} itrim bits")
    levels = {bit: (2 ** (len(ptrim) - 1) >> (len(ptrim) - 1 - index)) & 1 for index, bit in enumerate(ptrim)}
    levels.update({bit: (itrim >> (len(itrim_bits) - 1 - index)) & 1 for index, bit in enumerate(itrim_bits)})
    lines, nets = [], []
    for port in ports:
        if port in levels:
            lines.append(f"r{port} {port} {'vcode' if levels[port] else '0'} 1k")
            nets.append(port)
        elif port in BIAS_NETS or port in BIAS_OUTPUTS:
            nets.append(BIAS_NETS.get(port, port))
        else:
            raise BenchError(f"the bench does not know the bias port {port}")
    return lines + [f"xbias {' '.join(nets)} bias"]


def itrim_codes(ports):
    return 2 ** len(code_bits(ports, "itrim"))


def next_itrim(code, codes, faster):
    """One itrim step towards a faster or slower ring, as the logic takes it in lock.

    The logic counts a step onto either end of the range as a loss of lock, so that fails.
    """
    if codes < 2:
        raise BenchError("the ring needs vctrl outside the window, and the bias cell has no itrim to step")
    step = code + (1 if faster else -1)
    if not 0 < step < codes - 1:
        raise BenchError(f"itrim would step from {code} onto {step}, the end of its range")
    return step


# bench

def load_presets(corner, path=PRESETS):
    """Band, vctrl and the ring's gain (Hz/V) for each target frequency at the corner.

    The table gives the gain at 800 MHz only. The first vctrl step at 600 MHz scales it by
    frequency, and later steps use the measured slope, because at ff_cold the 600 MHz band
    sits low in the window where its gain is about 1.8 times the scaled value.
    """
    with open(path, newline="") as handle:
        rows = [line for line in handle if not line.startswith("#")]
    for row in csv.DictReader(rows):
        if row.get("corner") != corner:
            continue
        found = {}
        for frequency, target in TARGETS.items():
            band_column, vctrl_column = target["columns"]
            try:
                found[frequency] = {"band": int(row[band_column]), "vctrl": float(row[vctrl_column]),
                                    "slope": float(row["kvco_mhz_v"]) * 1e6 * frequency / 800e6}
            except (KeyError, TypeError, ValueError):
                raise BenchError(f"{path} gives no {band_column}, {vctrl_column} and kvco_mhz_v for {corner}") from None
        return found
    raise BenchError(f"no preset for corner {corner} in {path}")


def deck(header, netlist, vdd, frequency, band, vctrl, stop, raw, bias):
    target = TARGETS[frequency]
    codes = {f"band{bit}": (band >> bit) & 1 for bit in reversed(range(5))}
    codes.update({"ratio1": target["ratio1"], "ratio0": target["ratio0"]})
    code_lines = "\n".join(f"r{name} {name} {'vcode' if level else '0'} 1k" for name, level in codes.items())
    parents = "\n".join(f".include {path}" for path in PARENTS)
    bias_text = "\n".join(bias)
    probes = " ".join(PROBES)
    return f"""schram output phases, free-running ring at {frequency / 1e6:.0f} MHz
.include {header}
.include {netlist}
{parents}

vsupply vdd 0 {vdd}
vcodes vcode 0 {vdd}

* bias, with its other outputs ended in their own mirrors
rbiasen vcode bias_en 100
{bias_text}
xlref ib_ref ib_ref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlgm ib_gm ib_gm 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlcmp ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* codes and enable from the logic, vctrl through the loop filter's resistance
{code_lines}
vringen ring_en_src 0 pulse(0 {vdd} {RELEASE:.3e} 50p 50p 1 2)
rringen ring_en_src ring_en 1k
vtune tune 0 {vctrl:.5f}
rtune tune vctrl 20k

* ring with its loads as in the core
* the detector's retimer on ck and ckb is left out, because it reaches the ring nodes only through the ck buffers and taps
xring vctrl band4 band3 band2 band1 band0 ring_en ib_ring ck ckb p0 p90 vdd 0 ring
xdiv ck ckb ratio1 ratio0 div early odd divclk vdd 0 divider
xdrv0 p0 clk0 vdd 0 clock_driver
xdrv90 p90 clk90 vdd 0 clock_driver
cw_ck ck 0 20f
cw_ckb ckb 0 20f
cw_div div 0 10f
cdivclk divclk 0 10f
cload0 clk0 0 150f
cload90 clk90 0 150f

.control
set num_threads=1
* the divider's dynamic latches leave nodes without a dc path, and gmin stepping stalls on them at ff_cold
option rshunt=1e9
save {probes}
tran 1p {stop:.6e} 0 {MAX_STEP:.3e}
write {raw} {probes}
rusage time
.endc
.end
"""


def run_frequency(run, vdd):
    rises = window(crossings(run["time"], run["v(clk0)"], vdd / 2, "rise"), RELEASE + SETTLE, RELEASE + SETTLE + WINDOW)
    return 1 / mean_period(rises)


def next_vctrl(history, slope, frequency):
    """vctrl for the next run from the (vctrl, measured frequency) pairs so far.

    The first step uses the preset gain, later ones the slope between the last two runs.
    """
    if len(history) > 1 and history[-1][0] != history[-2][0]:
        slope = (history[-1][1] - history[-2][1]) / (history[-1][0] - history[-2][0])
    if not slope > 0:
        raise BenchError(f"the ring does not speed up with vctrl (slope {slope:.3e} Hz/V)")
    vctrl, measured = history[-1]
    return vctrl + (frequency - measured) / slope


def window_levels(run):
    """vlo and vhi of the bias, the window that the logic holds vctrl in."""
    levels = []
    for name in ("v(vlo)", "v(vhi)"):
        if name not in run:
            raise BenchError(f"the run holds no {name}")
        value = float(np.mean(run[name]))
        if not np.isfinite(value):
            raise BenchError(f"{name} is not a number")
        levels.append(value)
    if not 0 < levels[0] < levels[1]:
        raise BenchError(f"vlo {levels[0]:.3f} V and vhi {levels[1]:.3f} V do not make a window")
    return tuple(levels)


def measure_run(run, vdd, frequency):
    missing = [name for name in ["time"] + PROBES if name not in run]
    if missing:
        raise BenchError(f"the run holds no {', '.join(missing)}")
    start = RELEASE + SETTLE
    figures = phase_figures(run["time"], run["v(clk0)"], run["v(clk90)"], vdd / 2, start, start + WINDOW)
    measured = 1 / figures["period"]
    if abs(measured / frequency - 1) > FREQUENCY_TOLERANCE:
        raise BenchError(f"the ring runs at {measured / 1e6:.1f} MHz against {frequency / 1e6:.0f} MHz")
    return figures


def tuned_run(directory, header, netlist, vdd, frequency, preset, ports):
    """A run whose ring is within FREQUENCY_TOLERANCE of the target, with vctrl and the target inside the window.

    Mismatch moves the free-running ring by a few percent (up to 9% at ff_cold near the
    bottom of the window), which the loop would take up in vctrl, so vctrl is stepped here
    as well. Where vctrl would leave the bias's window, itrim is stepped by a code instead,
    as the logic does in lock, and vctrl starts again from the window's edge. Most samples
    need the one run.
    """
    stop = RELEASE + SETTLE + WINDOW + TAIL
    codes = itrim_codes(ports)
    itrim = codes // 2
    vctrl = preset["vctrl"]
    history = []
    for attempt in range(TUNE_RUNS):
        name = f"phases{frequency / 1e6:.0f}_{attempt}"
        bias = bias_lines(ports, itrim)
        text = deck(header, netlist, vdd, frequency, preset["band"], vctrl, stop, f"{name}.raw", bias)
        run = simulate(directory, name, text)
        measured = run_frequency(run, vdd)
        low, high = window_levels(run)
        print(f"{frequency / 1e6:.0f} MHz: band {preset['band']}, itrim {itrim}, vctrl {vctrl:.4f} V, "
              f"ring at {measured / 1e6:.2f} MHz")
        history.append((vctrl, measured))
        wanted = next_vctrl(history, preset["slope"], frequency)
        inside = low <= wanted <= high
        # the loop would settle where the ring meets the target, so that point must lie in the window as well
        if abs(measured / frequency - 1) <= FREQUENCY_TOLERANCE and low <= vctrl <= high and inside:
            return dict(measure_run(run, vdd, frequency), itrim=itrim, vctrl=vctrl)
        if inside:
            vctrl = wanted
            continue
        itrim = next_itrim(itrim, codes, faster=wanted > high)
        vctrl = min(max(wanted, low), high)
        history = []
    raise BenchError(f"the ring stayed {measured / frequency - 1:+.2%} off {frequency / 1e6:.0f} MHz after {TUNE_RUNS} runs")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--presets", type=Path, default=PRESETS, help="band and vctrl table (default %(default)s)")
    args = parser.parse_args(argv)
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        directory = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"phases bench: {missing} is not set; it runs under the sign-off tool", file=sys.stderr)
        return 2

    try:
        presets = load_presets(corner, args.presets)
        ports = subckt_ports(Path(netlist).read_text(), "bias")
        results = {frequency: tuned_run(directory, header, netlist, vdd, frequency, preset, ports)
                   for frequency, preset in sorted(presets.items())}
    except (BenchError, SpiceError, MeasureError, OSError) as failure:
        print(f"phases bench failed: {failure}", file=sys.stderr)
        return 1

    for frequency, found in results.items():
        print(f"{frequency / 1e6:.0f} MHz: clk0 and clk90")
        print(f"freq_mhz = {1e-6 / found['period']:.3f}")
        print(f"itrim_code = {found['itrim']}")
        print(f"vctrl_v = {found['vctrl']:.4f}")
        print(f"skew_ps = {found['skew_rise'] * 1e12:.3f}")
        print(f"fall_skew_ps = {found['skew_fall'] * 1e12:.3f}")
        print(f"duty_pct = {found['duty0'] * 100:.3f}")
        print(f"duty_pct = {found['duty90'] * 100:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
