"""Stress bench: the detector with its real neighbours over locked cycles at 6, 7 and 8.

Run by the sign-off tool as a command bench. It prints max_terminal_v, the largest voltage
between two terminals of any 1.8 V device in the detector, and held_scatter_mv, the
cycle-to-cycle scatter of the held difference v3 - v4 read just before each transfer.
"""

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from schram import measure
from schram.spice import SpiceError, simulate

ROOT = Path(__file__).resolve().parent.parent
PARENTS = [ROOT / "circuits" / "divider.spice", ROOT / "circuits" / "duty_sensor.spice"]

REFERENCE_PERIOD = 10e-9
RATIOS = (6, 7, 8)
RATIO_CODES = {6: (0, 0), 7: (0, 1), 8: (1, 0)}
CLOCK_EDGE = 200e-12
CLOCK_START = 0.8e-9
PRE_RUN = 30e-9
# the first transfers carry samples taken while the buffer starts, and v3 and v4 take
# about ten cycles to forget them
SETTLE = 90e-9
NULL_STEPS = 2
NULL_TOLERANCE = 3e-3
# c1 - c2 against the crystal delay, -3.15 mV/ps in runs at tt /8
NULL_SLOPE = -3.1e9
NULL_LARGEST_STEP = 1e-9
SETTLED_CYCLES = 12
POINTS_PER_CYCLE = 200
OPTIONS = "reltol=1e-4"
THIN_OXIDE = re.compile(r"sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?$")
DETECTOR = "detector"
INSTANCE = "xdet"
DETECTOR_PORTS = {"vx": "vx", "div": "div", "ck": "ck", "ckb": "ckb", "odd": "odd", "phi2": "phi2",
                  "phi2b": "phi2b", "phi1": "phi1", "early_out": "early_out", "v3": "v3", "v4": "v4",
                  "vdd": "vdd", "vss": "0"}
TERMINAL_PAIRS = (("g", "s"), ("g", "d"), ("d", "s"))


class StressError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    model: str


# netlist

def subcircuit_lines(text, cell):
    """Logical lines of one subcircuit, continuations joined and comments dropped."""
    joined = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise StressError(f"continuation line with nothing before it: {raw.strip()!r}")
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())

    body, inside = [], False
    for line in joined:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside:
                raise StressError(f"subcircuit {words[1] if len(words) > 1 else '?'} nested in {cell}")
            inside = len(words) > 1 and words[1].lower() == cell
            ports = [word.lower() for word in words[2:] if "=" not in word]
            continue
        if keyword == ".ends" and inside:
            return ports, body
        if inside:
            body.append(line)
    raise StressError(f"no complete subcircuit {cell} in the netlist")


def thin_oxide_devices(text, cell=DETECTOR):
    """The 1.8 V MOSFETs of a subcircuit, read from a schematic or extracted netlist."""
    _, body = subcircuit_lines(text, cell)
    devices = []
    for line in body:
        line = re.sub(r"\s*=\s*", "=", line)
        words = line.split()
        kind = words[0][0].lower()
        if kind == ".":
            continue
        positional = []
        for word in words[1:]:
            if "=" in word:
                break
            positional.append(word.lower())
        if kind in "xm":
            if not positional:
                raise StressError(f"device line without nodes or model: {line!r}")
            model = positional[-1]
            if THIN_OXIDE.match(model):
                if len(positional) != 5:
                    raise StressError(f"1.8 V device with {len(positional) - 1} nodes, 4 expected: {line!r}")
                drain, gate, source, _ = positional[:4]
                devices.append(Device(words[0].lower(), drain, gate, source, model))
        elif kind not in "crlvidbeg":
            raise StressError(f"unread line in {cell}: {line!r}")
    if not devices:
        raise StressError(f"no 1.8 V device in {cell}")
    return devices


def node_vector(node, instance=INSTANCE, ports=DETECTOR_PORTS):
    """Name of the saved vector of a subcircuit node, or None for ground."""
    if node in ports:
        net = ports[node]
        return None if net == "0" else f"v({net})"
    return f"v({instance}.{node})"


# measurement

def terminal_stress(devices, waves, start=None, stop=None):
    """Largest |Vgs|, |Vgd| and |Vds| of each device between start and stop.

    Returns {device name: {(a, b): volts}} with the pairs of TERMINAL_PAIRS.
    """
    time = np.asarray(waves["time"], dtype=float)
    window = np.ones(time.shape, dtype=bool)
    if start is not None:
        window &= time >= start
    if stop is not None:
        window &= time <= stop
    if window.sum() < 2:
        raise StressError("the stress window holds fewer than two time points")

    missing = sorted({vector for device in devices for vector in map(node_vector, (device.drain, device.gate, device.source))
                      if vector is not None and vector not in waves})
    if missing:
        raise StressError(f"the run lacks {len(missing)} node(s) of the detector: {', '.join(missing[:6])}")

    def level(node):
        vector = node_vector(node)
        return np.zeros(window.sum()) if vector is None else np.asarray(waves[vector], dtype=float)[window]

    found = {}
    for device in devices:
        terminal = {"d": level(device.drain), "g": level(device.gate), "s": level(device.source)}
        if not all(np.all(np.isfinite(values)) for values in terminal.values()):
            raise StressError(f"{device.name}: a terminal voltage is not finite")
        found[device.name] = {(a, b): float(np.max(np.abs(terminal[a] - terminal[b]))) for a, b in TERMINAL_PAIRS}
    return found


def worst_terminal(per_ratio):
    """Largest terminal voltage over runs: (volts, device, pair, ratio).

    per_ratio maps a ratio to the result of terminal_stress.
    """
    worst = None
    for ratio, found in per_ratio.items():
        for name, pairs in found.items():
            for pair, volts in pairs.items():
                if worst is None or volts > worst[0]:
                    worst = (volts, name, pair, ratio)
    if worst is None:
        raise StressError("no device stress was measured")
    return worst


def held_differences(waves, vdd, start, cycles=SETTLED_CYCLES, lead=0.1):
    """v3 - v4 just before each transfer, as two series (before phi2 and before phi2b).

    Each value is read where the transfer phase's rising edge passes lead times vdd, so
    the switch is still off. Only the last cycles transfers after start are kept.
    """
    time = waves["time"]
    difference = np.asarray(waves["v(v3)"], dtype=float) - np.asarray(waves["v(v4)"], dtype=float)
    series = []
    for phase in ("v(phi2)", "v(phi2b)"):
        edges = measure.crossings(time, waves[phase], lead * vdd, "rise")
        edges = edges[edges > start]
        if edges.size < cycles:
            raise StressError(f"{edges.size} transfers on {phase} after {start * 1e9:.1f} ns, {cycles} needed")
        series.append(np.interp(edges[-cycles:], time, difference))
    return series


def scatter(series):
    """Largest peak-to-peak of several series, each with its steady drift taken out.

    The open-loop bench still drifts by about 0.15 mV a cycle after its start (the duty
    sensor's RC and the buffer's input coupling), which is not cycle-to-cycle scatter. The
    drift is the step between the means of the two halves, so over 12 values a pattern of
    period 2, 3, 4 or 6 leaves it untouched.
    """
    spreads = []
    for values in series:
        values = np.asarray(values, dtype=float)
        if values.size < 4 or not np.all(np.isfinite(values)):
            raise StressError("a held-sample series has fewer than four finite values")
        half = values.size // 2
        drift = (values[-half:].mean() - values[:half].mean()) / (values.size - half)
        spreads.append(float(np.ptp(values - drift * np.arange(values.size))))
    if not spreads:
        raise StressError("no held-sample series")
    return max(spreads)


# deck

def ring_period(ratio):
    return REFERENCE_PERIOD / ratio


def deck(header, netlist, vdd, ratio, crystal_delay, stop, raw, options, probes, codes=None, points=POINTS_PER_CYCLE,
         preset=None):
    period = ring_period(ratio)
    ratio1, ratio0 = RATIO_CODES[ratio]
    high = lambda bit: "vcode" if bit else "0"
    width = period / 2 - CLOCK_EDGE
    max_step = period / points
    parents = "\n".join(f".include {path}" for path in PARENTS)
    clock_start = CLOCK_START + np.mod(-crystal_delay, REFERENCE_PERIOD)
    codes = codes or {}
    v3, v4 = (vdd / 2, vdd / 2) if preset is None else preset
    code_lines = "\n".join(f"r{name} {name} {high(level)} 1k" for name, level in sorted(codes.items()))
    bus = lambda prefix: " ".join(sorted((name for name in codes if name.startswith(prefix)),
                                         key=lambda name: -int(name[len(prefix):])))
    dtrim, gtrim = bus("dtrim"), bus("gtrim")
    return f"""detector stress, /{ratio}
.include {header}
.include {netlist}
{parents}

.subckt bench_inverter in out vdd vss
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends bench_inverter

* supplies, codes from the logic through its output resistance
vsupply vdd 0 {vdd}
vcodes vcode 0 {vdd}
ren en vcode 1k
rpark park vcode 1k
rratio1 ratio1 {high(ratio1)} 1k
rratio0 ratio0 {high(ratio0)} 1k
{code_lines}

* crystal, 100 MHz sine clipped to 0.8 Vpp through 50 ohm
* the crystal starts at 0 in every run and the ring clocks move instead, because the
* buffer's delay depended on when the crystal started after the operating point
vsine sine 0 sin(0 0.6 100meg 0 0)
bclip clip 0 v = 0.4*tanh(v(sine)/0.4)
rsource clip xin 50

* ring clocks at exactly {ratio} times the reference, with edges near the ring's (about 240 ps
* from 10 to 90% at tt): the divider bench's sharper edges overshoot the rails by 70 mV at ff_cold
vckp ckp 0 pulse(0 {vdd} {clock_start:.6e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} {width:.9e} {period:.9e})
vckn ckn 0 pulse({vdd} 0 {clock_start:.6e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} {width:.9e} {period:.9e})
rckp ckp ckpin 50
rckn ckn cknin 50
xckp ckpin ckb vdd 0 bench_inverter
xckn cknin ck vdd 0 bench_inverter

* blocks
xbias en ptrim4 ptrim3 ptrim2 ptrim1 ptrim0 itrim4 itrim3 itrim2 itrim1 itrim0 ib_ref ib_gm ib_ring ib_cmp vmid vhi vlo vpark vdd 0 bias
xref xin en {dtrim} vx refclk ib_ref vdd 0 refbuf
xdiv ck ckb ratio1 ratio0 div early odd divclk vdd 0 divider
{INSTANCE} vx div ck ckb odd phi2 phi2b phi1 early_out v3 v4 vdd 0 {DETECTOR}
xnov phi1 early_out phi2 phi2b vdd 0 nonoverlap
xgm v3 v4 {gtrim} vctrl ib_gm vdd 0 gm_stage
xlf vctrl park vpark vdd 0 loop_filter

* duty sensor
xsense v3 v4 vmid phi2 dcmp vdd 0 duty_sensor

* ring, window comparators and logic as loads
rring ib_ring 0 50k
cdcmp dcmp 0 5f
crefclk refclk 0 20f
cdivclk divclk 0 10f

* wires between blocks
cw_vx vx 0 15f
cw_ck ck 0 20f
cw_ckb ckb 0 20f
cw_div div 0 10f
cw_phi1 phi1 0 10f
cw_early early_out 0 8f
cw_v3 v3 0 5f
cw_v4 v4 0 5f

* held samples start where the last placement run held them
.ic v(v3)={v3:.4f} v(v4)={v4:.4f}

.control
set num_threads=1
option method=trap {options}
save {" ".join(probes)}
tran 5p {stop:.6e} 0 {max_step:.4e}
write {raw}
.endc
.end
"""


def trim_codes(text):
    """Codes the logic holds on the trims, each at mid-code (the reset code of dtrim and itrim).

    The trim widths are read from the bias, refbuf and gm_stage ports in the netlist.
    """
    codes = {}
    for cell, prefix in (("bias", "ptrim"), ("bias", "itrim"), ("refbuf", "dtrim"), ("gm_stage", "gtrim")):
        ports, _ = subcircuit_lines(text, cell)
        bits = sorted((int(port[len(prefix):]) for port in ports if re.fullmatch(prefix + r"\d+", port)), reverse=True)
        if not bits or bits != list(range(bits[0], -1, -1)):
            raise StressError(f"{cell} has no whole {prefix} bus among its ports {ports}")
        codes.update({f"{prefix}{bit}": int(bit == bits[0]) for bit in bits})
    return codes


def probe_list(devices):
    vectors = {node_vector(node) for device in devices for node in (device.drain, device.gate, device.source)}
    vectors |= {"v(sine)", "v(vx)", "v(v3)", "v(v4)", "v(phi2)", "v(phi2b)", f"v({INSTANCE}.gate1)", f"v({INSTANCE}.gate2)"}
    vectors.discard(None)
    return sorted(vectors)


# runs

def crystal_placement(run, vdd, delay):
    """Crystal delay that centres both hold instants on vx's mid-supply crossings.

    The first sampler holds on vx's rising edge and the second on its falling edge, so the
    delay moves by the mean of the two distances, read in the pre-run's last two cycles.
    """
    time = run["time"]
    late = time[-1] - 2 * REFERENCE_PERIOD
    level = vdd / 2
    wrap = lambda value: np.mod(value + REFERENCE_PERIOD / 2, REFERENCE_PERIOD) - REFERENCE_PERIOD / 2
    distances = []
    for gate, edge in ((f"v({INSTANCE}.gate1)", "rise"), (f"v({INSTANCE}.gate2)", "fall")):
        holds = measure.crossings(time, run[gate], level, "fall")
        crossings = measure.crossings(time, run["v(vx)"], level, edge)
        holds = holds[holds > late]
        if holds.size == 0 or crossings.size == 0:
            raise StressError(f"the pre-run shows no hold on {gate} or no {edge} of vx in its last two cycles")
        distance = wrap(holds[0] - crossings[-1])
        distances.append(distance if not distances else distances[0] + wrap(distance - distances[0]))
    return float(np.mod(delay + np.mean(distances), REFERENCE_PERIOD))


def held_samples(run, vdd):
    """c1 just before the run's last transfer onto c3, and c2 just before its last onto c4.

    These are the samples that v3 and v4 settle to. The held v3 and v4 of a short run are
    still moving towards them by about half the remaining step a cycle.
    """
    time = run["time"]
    late = time[-1] - 2 * REFERENCE_PERIOD
    samples = []
    for phase, node in (("v(phi2)", "c1"), ("v(phi2b)", "c2")):
        edges = measure.crossings(time, run[phase], 0.1 * vdd, "rise")
        edges = edges[edges > late]
        if edges.size == 0:
            raise StressError(f"the run shows no transfer on {phase} in its last two cycles")
        vector = f"v({INSTANCE}.{node})"
        if vector not in run:
            raise StressError(f"the run lacks {vector}")
        samples.append(float(np.interp(edges[-1], time, run[vector])))
    return tuple(samples)


def next_delay(points, slope=NULL_SLOPE, largest=NULL_LARGEST_STEP):
    """Crystal delay that brings c1 - c2 to zero, from (delay, c1 - c2) pairs of earlier runs.

    The first step uses the nominal slope and later ones the secant of the last two runs. A
    secant that is flatter than a quarter of the nominal slope, or of the wrong sign, means a
    clipped sample, and the nominal slope is used again.
    """
    if not points:
        raise StressError("no placement run to step from")
    delay, difference = points[-1]
    if not np.isfinite(difference):
        raise StressError("the held difference of the last placement run is not finite")
    if len(points) > 1:
        earlier, before = points[-2]
        span = np.mod(delay - earlier + REFERENCE_PERIOD / 2, REFERENCE_PERIOD) - REFERENCE_PERIOD / 2
        if span != 0 and (difference - before) / span * np.sign(slope) > abs(slope) / 4:
            slope = (difference - before) / span
    step = float(np.clip(-difference / slope, -largest, largest))
    return float(np.mod(delay + step, REFERENCE_PERIOD))


def run_ratio(directory, header, netlist, vdd, ratio, devices, codes, options, points=POINTS_PER_CYCLE):
    probes = probe_list(devices)
    folder = directory / f"ratio{ratio}"
    simulation = lambda name, delay, stop, preset=(vdd / 2, vdd / 2): simulate(
        folder, name, deck(header, netlist, vdd, ratio, delay, stop, f"{name}.raw", options, probes, codes, points, preset))

    # holds on the crossings, then secant steps on c1 - c2 to the null that the loop holds; the
    # last step is taken by the measured run itself, which prints where it landed
    delay = crystal_placement(simulation("place", 0.0, PRE_RUN), vdd, 0.0)
    lead = lambda delay: float(np.mod(-delay, REFERENCE_PERIOD))
    placements = []
    for step in range(NULL_STEPS):
        held = held_samples(simulation(f"null{step}", delay, lead(delay) + PRE_RUN), vdd)
        placements.append((delay, held[0] - held[1]))
        if abs(placements[-1][1]) < NULL_TOLERANCE:
            break
        delay = next_delay(placements)
    start = lead(delay) + SETTLE
    run = simulation("stress", delay, start + (SETTLED_CYCLES + 0.6) * REFERENCE_PERIOD, held)

    stress = terminal_stress(devices, run, start)
    return {"ratio": ratio, "delay": delay, "null": placements, "stress": stress, "held": held_differences(run, vdd, start),
            "points": run["time"].size, "run": run}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m schram.stress")
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--options", default=OPTIONS)
    parser.add_argument("--points", type=int, default=POINTS_PER_CYCLE)
    arguments = parser.parse_args(argv)
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        directory = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"stress bench: {missing} is not set; it runs under the sign-off tool", file=sys.stderr)
        return 2

    try:
        text = Path(netlist).read_text()
        devices = thin_oxide_devices(text)
        codes = trim_codes(text)
        print(f"1.8 V devices in the detector: {len(devices)}")
        with ThreadPoolExecutor(max_workers=max(1, min(arguments.workers, len(RATIOS)))) as pool:
            jobs = [pool.submit(run_ratio, directory, header, netlist, vdd, ratio, devices, codes, arguments.options, arguments.points)
                    for ratio in RATIOS]
            results = [job.result() for job in jobs]
    except (StressError, SpiceError, measure.MeasureError, OSError) as failure:
        print(f"stress bench failed: {failure}", file=sys.stderr)
        return 1

    for result in results:
        rising, falling = result["held"]
        volts, name, pair, _ = worst_terminal({result["ratio"]: result["stress"]})
        steps = ", ".join(f"{1e3 * difference:+.1f}" for _, difference in result["null"])
        print(f"/{result['ratio']}: crystal delay {result['delay'] * 1e9:.3f} ns (c1 - c2 in the placement runs {steps} mV), "
              f"{result['points']} points, "
              f"worst {name} v{''.join(pair)} {volts:.3f} V, held v3 - v4 before phi2 "
              f"{1e3 * rising.mean():+.2f} mV p-p {1e3 * np.ptp(rising):.2f}, before phi2b "
              f"{1e3 * falling.mean():+.2f} mV p-p {1e3 * np.ptp(falling):.2f}")
    volts, name, pair, ratio = worst_terminal({result["ratio"]: result["stress"] for result in results})
    held = max(scatter(result["held"]) for result in results)
    print(f"worst terminal pair: {INSTANCE}.{name} v{''.join(pair)} at /{ratio}")
    print(f"max_terminal_v = {volts:.4f}")
    print(f"held_scatter_mv = {held * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
