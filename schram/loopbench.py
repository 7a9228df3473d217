"""The whole transistor loop at 800 MHz (/8) from preset codes, for the loop bench.

The deck holds the corner's model header and the cells' netlist; the phase error of each
reference cycle is the phase of clk0 against the crystal.
"""

import csv
import re
from pathlib import Path

import numpy as np

from schram import measure
from schram.spice import simulate

ROOT = Path(__file__).resolve().parent.parent
PRESETS = ROOT / "benches" / "loop_presets.csv"
PARENTS = [ROOT / "circuits" / "divider.spice", ROOT / "circuits" / "duty_sensor.spice", ROOT / "circuits" / "schram_core.spice"]

REFERENCE_PERIOD = 10e-9
RATIO = 8
TARGET_START_ERROR = 330e-12
RING_RELEASE = 2e-9
PRESET_HOLD = 1e-9
PRE_RUN = 110e-9
SETTLE_EDGES = 2
PRE_REFERENCE = 80e-9
COUNT_FROM = 45e-9
TARGET_FREQUENCY = RATIO / REFERENCE_PERIOD
FREQUENCY_TOLERANCE = 1e-3
PRESET_PASSES = 3
# the loop settles within about 1 us at tt and ss_hot, so the last 20 cycles lie past it
RUN = 1.2e-6
MAX_STEP = 40e-12
POWER_WINDOW = 200e-9
DTRIM_RESET = 0b100000
PTRIM_MID = 0b10000
ITRIM_RESET = 0b10000
# ngspice's default tolerances; reltol 2e-3 with trtol 10 saved a fifth of the time points
# but left 16 ps of time-step wander at ff_cold, against 5.4 ps at the defaults
EXTRA_OPTIONS = ""
# the wander and the settled vctrl are read over the last 20 reference cycles
SETTLED_CYCLES = 20
PROBES = ["v(sine)", "v(xcore.vx)", "v(xcore.xdet.gate1)", "v(xcore.ck)", "v(xcore.vctrl)", "v(xcore.xlf.vz)", "v(xcore.v3)", "v(xcore.v4)", "v(clk0)", "i(vsupply)"]


START = re.compile(r"presets at (\w+):.*\n(?:.*\n)*?vctrl preset ([0-9.]+) V, crystal delayed by ([0-9.]+) ns")
SUPPLY = re.compile(r"^vsupply vdd 0 ([0-9.]+)$", re.MULTILINE)


class BenchError(RuntimeError):
    pass


def bench_start(folder):
    """Corner, vctrl preset, crystal delay and supply of a finished loop bench run."""
    folder = Path(folder)
    start = START.search((folder / "command.log").read_text())
    supply = SUPPLY.search((folder / "loop.sp").read_text())
    if not start or not supply:
        raise BenchError(f"no preset, crystal delay or supply in {folder}")
    return start.group(1), float(start.group(2)), float(start.group(3)) * 1e-9, float(supply.group(1))


def load_presets(corner, path=PRESETS):
    with open(path, newline="") as handle:
        rows = [line for line in handle if not line.startswith("#")]
    for row in csv.DictReader(rows):
        if row["corner"] == corner:
            return {"band": int(row["band"]), "vctrl": float(row["vctrl"]), "gtrim": int(row["gtrim"]),
                    "kvco": float(row["kvco_mhz_v"]) * 1e6}
    raise BenchError(f"no loop preset for corner {corner} in {path}")


def bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def deck(header, netlist, vdd, presets, vctrl, reference_delay, stop, raw):
    band = bits(presets["band"], 5)
    gtrim = bits(presets["gtrim"], 5)
    dtrim = bits(DTRIM_RESET, 6)
    codes = {f"band{4 - i}": b for i, b in enumerate(band)}
    codes.update({f"gtrim{4 - i}": b for i, b in enumerate(gtrim)})
    codes.update({f"dtrim{5 - i}": b for i, b in enumerate(dtrim)})
    codes.update({f"ptrim{4 - i}": b for i, b in enumerate(bits(PTRIM_MID, 5))})
    codes.update({f"itrim{4 - i}": b for i, b in enumerate(bits(ITRIM_RESET, 5))})
    codes.update({"ratio1": 1, "ratio0": 0, "park": 0, "en": 1})
    code_lines = "\n".join(f"r{name} {name} {'vcode' if level else '0'} 1k" for name, level in codes.items())
    parents = "\n".join(f".include {path}" for path in PARENTS)
    probes = " ".join(PROBES)
    return f"""schram closed loop, /8, {stop * 1e6:.3f} us
.include {header}
.include {netlist}
{parents}

* supplies: the ip on vsupply alone, codes and stimuli apart
vsupply vdd 0 {vdd}
vcodes vcode 0 {vdd}

* crystal: 100 MHz sine clipped to 0.8 Vpp, through 50 ohm
vsine sine 0 sin(0 0.6 100meg {reference_delay:.6e} 0)
bclip clip 0 v = 0.4*tanh(v(sine)/0.4)
rsource clip xin 50

* codes from the logic through its output resistance
{code_lines}
vringen ring_en_src 0 pulse(0 {vdd} {RING_RELEASE:.3e} 100p 100p 1 2)
rringen ring_en_src ring_en 1k

xcore xin en ring_en park ratio1 ratio0 band4 band3 band2 band1 band0
+ gtrim4 gtrim3 gtrim2 gtrim1 gtrim0 dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 ptrim4 ptrim3 ptrim2 ptrim1 ptrim0
+ itrim4 itrim3 itrim2 itrim1 itrim0 clk0 clk90 refclk divclk dcmp whi wlo vdd 0 schram_core

* clock-tree loads and logic inputs
cload0 clk0 0 150f
cload90 clk90 0 150f
crefclk refclk 0 20f
cdivclk divclk 0 10f

* vctrl and the zero held at the preset through the first nanosecond, before the ring's release,
* in place of .ic, which ngspice drops where it finds the operating point only by its transient op
bpreset_vctrl xcore.vctrl 0 i = (v(xcore.vctrl) - {vctrl:.5f})*0.1*u({PRESET_HOLD:.1e} - time)
bpreset_vz xcore.xlf.vz 0 i = (v(xcore.xlf.vz) - {vctrl:.5f})*0.1*u({PRESET_HOLD:.1e} - time)

.control
set num_threads=1
option method=trap {EXTRA_OPTIONS}
save {probes}
tran 5p {stop:.6e} 0 {MAX_STEP:.3e}
write {raw} {probes}
rusage totiter traniter tranpoints trancuriters time
.endc
.end
"""


def edges(run, vdd):
    """Rising reference edges and the first sampler's hold instants of a run.

    The reference edges are the crystal's zero crossings moved by the buffer's settled
    delay. vx itself is not timed at mid-supply, because in lock the samplers switch at that
    very instant and their kick moves its crossing by several picoseconds.
    """
    time = run["time"]
    level = vdd / 2
    return {
        "ref_rise": measure.crossings(time, run["v(sine)"], 0.0, "rise") + buffer_lag(run, vdd),
        "hold_rise": measure.crossings(time, run["v(xcore.xdet.gate1)"], level, "fall"),
    }


def buffer_lag(run, vdd):
    """Delay from the crystal's rising zero crossing to vx's at mid-supply, on edge SETTLE_EDGES.

    The buffer's first edges come early while its input coupling settles.
    """
    time = run["time"]
    crystal = measure.crossings(time, run["v(sine)"], 0.0, "rise")
    buffered = measure.crossings(time, run["v(xcore.vx)"], vdd / 2, "rise")
    if crystal.size <= SETTLE_EDGES:
        raise BenchError(f"the run holds {crystal.size} crystal edges, too few to time the buffer")
    anchor = crystal[SETTLE_EDGES]
    near = buffered[(buffered > anchor - REFERENCE_PERIOD / 4) & (buffered < anchor + REFERENCE_PERIOD / 4)]
    if near.size != 1:
        raise BenchError(f"vx shows {near.size} rising edges within a quarter period of the crystal's")
    return near[0] - anchor


def ring_frequency(run, vdd, start, stop):
    """Mean ring frequency from the rising edges of ck between start and stop."""
    rise = measure.crossings(run["time"], run["v(xcore.ck)"], vdd / 2, "rise")
    rise = rise[(rise > start) & (rise < stop)]
    if rise.size < 4:
        raise BenchError(f"the ring gave {rise.size} edges between {start * 1e9:.0f} and {stop * 1e9:.0f} ns")
    return (rise.size - 1) / (rise[-1] - rise[0])


def preset_vctrl(directory, header, netlist, vdd, presets):
    """vctrl that puts the free-running ring within FREQUENCY_TOLERANCE of N times the reference.

    Each pass is a pre-run whose crystal starts at PRE_REFERENCE, so the ring runs free
    before that (the detector's samples are equal and the loop does not act) and settles
    from its release. The first step uses the tuning bench's K_VCO, later ones the
    measured slope. Returns the vctrl and the pre-run made with it.
    """
    vctrl, slope = presets["vctrl"], presets["kvco"]
    history = []
    for attempt in range(PRESET_PASSES):
        name = f"loop_pre{attempt}"
        run = simulate(directory, name, deck(header, netlist, vdd, presets, vctrl, PRE_REFERENCE, PRE_RUN, f"{name}.raw"))
        frequency = ring_frequency(run, vdd, COUNT_FROM, PRE_REFERENCE - 1e-9)
        print(f"free-running at vctrl {vctrl:.4f} V: {frequency / 1e6:.2f} MHz")
        if history and vctrl != history[-1][0]:
            slope = (frequency - history[-1][1]) / (vctrl - history[-1][0])
        history.append((vctrl, frequency))
        if abs(frequency / TARGET_FREQUENCY - 1) < FREQUENCY_TOLERANCE:
            return vctrl, run
        if slope <= 0:
            raise BenchError("the ring does not speed up with vctrl")
        vctrl += (TARGET_FREQUENCY - frequency) / slope
    raise BenchError(f"the free-running ring stayed {frequency / TARGET_FREQUENCY - 1:+.2%} off after {PRESET_PASSES} presets")


def reference_delay(pre, vdd):
    """Delay of the crystal that puts its first rising edge TARGET_START_ERROR late.

    The pre-run starts the crystal at PRE_REFERENCE, after the sampling instant that is
    aimed at, so the loop has not acted before it and the main run repeats the pre-run
    exactly up to its own, earlier, crystal start.
    """
    found = edges(pre, vdd)
    holds = found["hold_rise"][(found["hold_rise"] > PRE_REFERENCE - 20e-9) & (found["hold_rise"] < PRE_REFERENCE - 2e-9)]
    if holds.size == 0:
        raise BenchError("the pre-run shows no sampling instant before the crystal starts")
    lag_rise = found["ref_rise"][0] - PRE_REFERENCE
    return holds[0] + TARGET_START_ERROR - lag_rise


def first_reference_start(run):
    """Time just before the crystal's first rising edge."""
    rise = measure.crossings(run["time"], run["v(sine)"], 0.0, "rise")
    if rise.size == 0:
        raise BenchError("the run shows no crystal edge")
    return rise[0] - REFERENCE_PERIOD / 4


def output_errors(run, vdd):
    """Phase error of the 0 degree output against the crystal, one value a reference cycle."""
    found = edges(run, vdd)
    start = first_reference_start(run)
    reference = found["ref_rise"][found["ref_rise"] > start]
    output = measure.crossings(run["time"], run["v(clk0)"], vdd / 2, "rise")
    return reference[:-1], measure.output_phase_errors(reference, output, REFERENCE_PERIOD, RATIO)


def settled_vctrl(run):
    """Mean of vctrl over the last SETTLED_CYCLES reference cycles."""
    time = run["time"]
    late = time >= time[-1] - SETTLED_CYCLES * REFERENCE_PERIOD
    if np.count_nonzero(late) < 2:
        raise BenchError("the run holds too few time points in its settled part")
    return float(np.trapezoid(run["v(xcore.vctrl)"][late], time[late]) / (time[late][-1] - time[late][0]))


def cycle_states(run, starts):
    """vctrl, vz, v3 and v4 at the start of each reference cycle, as rows."""
    names = ["v(xcore.vctrl)", "v(xcore.xlf.vz)", "v(xcore.v3)", "v(xcore.v4)"]
    missing = [name for name in names if name not in run]
    if missing:
        raise BenchError(f"the run holds no {', '.join(missing)}")
    return np.column_stack([np.interp(starts, run["time"], run[name]) for name in names])


def run_loop(directory, header, netlist, corner, vdd, log=print):
    """The closed loop from its presets: phase errors, power and the start and settled states."""
    presets = load_presets(corner)
    log(f"presets at {corner}: band {presets['band']}, gtrim {presets['gtrim']}, vctrl {presets['vctrl']} V")
    vctrl, pre = preset_vctrl(directory, header, netlist, vdd, presets)
    delay = reference_delay(pre, vdd)
    log(f"vctrl preset {vctrl:.4f} V, crystal delayed by {delay * 1e9:.3f} ns")
    stop = RUN + delay
    run = simulate(directory, "loop", deck(header, netlist, vdd, presets, vctrl, delay, stop, "loop.raw"))
    starts, errors = output_errors(run, vdd)
    power = measure.mean_power(run["time"], run["i(vsupply)"], vdd, run["time"][-1] - POWER_WINDOW, run["time"][-1])
    return {"presets": presets, "errors": errors, "power": power, "states": cycle_states(run, starts),
            "vctrl_settled": settled_vctrl(run)}
