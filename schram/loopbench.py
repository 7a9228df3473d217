"""Closed-loop bench: the whole transistor loop at 800 MHz (/8) from preset codes.

Run by the sign-off tool as a command bench. It reads the corner's model header and the
cells' netlist from $SIGNOFF_HEADER and $SIGNOFF_NETLIST, works in $SIGNOFF_DIR and prints
wander_ps, start_error_ps and power_mw.
"""

import csv
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from schram import measure
from schram.rawfile import read_raw

ROOT = Path(__file__).resolve().parent.parent
PRESETS = ROOT / "benches" / "loop_presets.csv"
PARENTS = [ROOT / "circuits" / "divider.spice", ROOT / "circuits" / "schram_core.spice"]

REFERENCE_PERIOD = 10e-9
RATIO = 8
TARGET_START_ERROR = 420e-12
RING_RELEASE = 2e-9
PRE_RUN = 60e-9
PRE_REFERENCE = 40e-9
RUN = 2.0e-6
MAX_STEP = 25e-12
POWER_WINDOW = 200e-9
PROBES = ["v(xcore.vx)", "v(xcore.phi1)", "v(xcore.vctrl)", "v(xcore.v3)", "v(xcore.v4)", "i(vsupply)"]


class BenchError(RuntimeError):
    pass


def load_presets(corner, path=PRESETS):
    with open(path, newline="") as handle:
        rows = [line for line in handle if not line.startswith("#")]
    for row in csv.DictReader(rows):
        if row["corner"] == corner:
            return {"band": int(row["band"]), "vctrl": float(row["vctrl"]), "gtrim": int(row["gtrim"])}
    raise BenchError(f"no loop preset for corner {corner} in {path}")


def bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def deck(header, netlist, vdd, presets, reference_delay, stop, raw):
    band = bits(presets["band"], 5)
    gtrim = bits(presets["gtrim"], 3)
    dtrim = bits(0b10000, 5)
    codes = {f"band{4 - i}": b for i, b in enumerate(band)}
    codes.update({f"gtrim{2 - i}": b for i, b in enumerate(gtrim)})
    codes.update({f"dtrim{4 - i}": b for i, b in enumerate(dtrim)})
    codes.update({"ptrim3": 1, "ptrim2": 0, "ptrim1": 0, "ptrim0": 0, "ratio1": 1, "ratio0": 0, "park": 0, "en": 1})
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
+ gtrim2 gtrim1 gtrim0 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 ptrim3 ptrim2 ptrim1 ptrim0
+ clk0 clk90 refclk divclk dcmp whi wlo vdd 0 schram_core

* clock-tree loads and logic inputs
cload0 clk0 0 150f
cload90 clk90 0 150f
crefclk refclk 0 20f
cdivclk divclk 0 10f

.ic v(xcore.vctrl)={presets['vctrl']} v(xcore.xlf.z)={presets['vctrl']}

.control
set num_threads=1
option method=trap
save {probes}
tran 5p {stop:.6e} 0 {MAX_STEP:.3e}
write {raw} {probes}
.endc
.end
"""


def simulate(directory, name, text):
    path = directory / f"{name}.sp"
    path.write_text(text)
    log = directory / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=directory, stdout=handle, stderr=subprocess.STDOUT)
    raw = directory / f"{name}.raw"
    if result.returncode != 0 or not raw.exists():
        raise BenchError(f"ngspice failed on {path} (exit {result.returncode}); see {log}")
    for line in log.read_text(errors="replace").splitlines():
        if "error" in line.lower() and "reltol" not in line.lower():
            raise BenchError(f"ngspice reported '{line.strip()}' in {log}")
    return read_raw(raw)


def edges(run, vdd):
    time = run["time"]
    level = vdd / 2
    return {
        "ref_rise": measure.crossings(time, run["v(xcore.vx)"], level, "rise"),
        "ref_fall": measure.crossings(time, run["v(xcore.vx)"], level, "fall"),
        "hold_rise": measure.crossings(time, run["v(xcore.phi1)"], level, "fall"),
        "hold_fall": measure.crossings(time, run["v(xcore.phi1)"], level, "rise"),
    }


def reference_delay(pre, vdd):
    """Delay of the crystal that puts the first rising reference edge TARGET_START_ERROR late.

    The pre-run starts the crystal at PRE_REFERENCE, after the sampling instant that is
    aimed at, so the loop has not acted before it and the main run repeats the pre-run
    exactly up to its own, earlier, crystal start.
    """
    found = edges(pre, vdd)
    holds = found["hold_rise"][(found["hold_rise"] > 20e-9) & (found["hold_rise"] < PRE_REFERENCE - 2e-9)]
    references = found["ref_rise"][found["ref_rise"] > PRE_REFERENCE]
    if holds.size == 0 or references.size == 0:
        raise BenchError("the pre-run shows no sampling instant or no reference edge")
    lag = references[0] - PRE_REFERENCE
    return holds[0] + TARGET_START_ERROR - lag


def first_reference_start(run, vdd):
    """Time just before the first rising reference edge of a run."""
    rise = measure.crossings(run["time"], run["v(xcore.vx)"], vdd / 2, "rise")
    if rise.size == 0:
        raise BenchError("the run shows no reference edge")
    return rise[0] - REFERENCE_PERIOD / 4


def cycle_errors(run, vdd, start):
    found = edges(run, vdd)
    ref_rise = found["ref_rise"][found["ref_rise"] > start]
    ref_fall = found["ref_fall"][found["ref_fall"] > start]
    hold_rise = found["hold_rise"][found["hold_rise"] > ref_rise[0] - REFERENCE_PERIOD / 2]
    hold_fall = found["hold_fall"][found["hold_fall"] > hold_rise[0]]
    rise = measure.phase_errors(ref_rise, hold_rise, REFERENCE_PERIOD)
    fall = measure.phase_errors(ref_fall, hold_fall, REFERENCE_PERIOD)
    return hold_rise, measure.cycle_errors(rise, fall)


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        directory = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"loop bench: {missing} is not set; it runs under the sign-off tool", file=sys.stderr)
        return 2

    try:
        presets = load_presets(corner)
        print(f"presets at {corner}: band {presets['band']}, gtrim {presets['gtrim']}, vctrl {presets['vctrl']} V")
        pre = simulate(directory, "loop_pre", deck(header, netlist, vdd, presets, PRE_REFERENCE, PRE_RUN, "loop_pre.raw"))
        delay = reference_delay(pre, vdd)
        print(f"crystal delayed by {delay * 1e9:.3f} ns")
        stop = RUN + delay
        run = simulate(directory, "loop", deck(header, netlist, vdd, presets, delay, stop, "loop.raw"))
        _, errors = cycle_errors(run, vdd, delay)
        power = measure.mean_power(run["time"], run["i(vsupply)"], vdd, run["time"][-1] - POWER_WINDOW, run["time"][-1])
    except (BenchError, measure.MeasureError, OSError) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        return 1

    print(f"cycles measured: {errors.size}")
    print(f"wander_ps = {measure.wander(errors) * 1e12:.3f}")
    print(f"start_error_ps = {measure.start_error(errors) * 1e12:.3f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"final_error_ps = {errors[-1] * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
