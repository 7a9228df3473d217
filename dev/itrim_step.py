"""The loop bench's closed loop with one itrim step once it has settled.

    python3 dev/itrim_step.py build/signoff/schram.sim.loop/spec/loop/ff_cold --folder build/dev/itrim_ff_cold --code 15

It reads the corner's header, netlist, vctrl preset and crystal delay from a loop bench folder
(make loop), runs the loop as the bench does, steps itrim from the reset code to --code at the end
of the bench's run and goes on for --after seconds, through the ring filter's ramp.
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from schram import loopbench, measure  # noqa: E402

ITRIM_LINE = re.compile(r"^ritrim(\d) itrim\d (vcode|0) 1k$", re.MULTILINE)
EDGE = 100e-12


def stepped(text, vdd, code, step_at):
    """The deck with each itrim bit driven from its reset level to its level in code at step_at."""
    def source(match):
        bit = int(match.group(1))
        before = vdd if match.group(2) == "vcode" else 0.0
        after = vdd if (code >> bit) & 1 else 0.0
        return (f"vitrim{bit} itrim{bit}_src 0 pwl(0 {before:.4f} {step_at:.6e} {before:.4f} {step_at + EDGE:.6e} {after:.4f})\n"
                f"ritrim{bit} itrim{bit}_src itrim{bit} 1k")

    text, count = ITRIM_LINE.subn(source, text)
    if count != 5:
        raise loopbench.BenchError(f"{count} itrim code lines in the loop deck, 5 expected")
    return text


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", type=Path, help="a loop bench folder with command.log, loop.sp, header.spice and cells.spice")
    parser.add_argument("--folder", type=Path, required=True)
    parser.add_argument("--code", type=int, default=15, help="itrim after the step; the loop bench runs at 16")
    parser.add_argument("--after", type=float, default=4e-6, help="s of run after the step")
    arguments = parser.parse_args()
    if not 0 <= arguments.code <= 31 or arguments.code == loopbench.ITRIM_RESET:
        print(f"itrim code {arguments.code} is no step from {loopbench.ITRIM_RESET}", file=sys.stderr)
        return 1

    try:
        corner, vctrl, delay, vdd = loopbench.bench_start(arguments.bench)
    except loopbench.BenchError as error:
        print(error, file=sys.stderr)
        return 1

    presets = loopbench.load_presets(corner)
    step_at = loopbench.RUN + delay
    text = loopbench.deck(str((arguments.bench / "header.spice").resolve()), str((arguments.bench / "cells.spice").resolve()),
                          vdd, presets, vctrl, delay, step_at + arguments.after, "loop.raw")
    run = loopbench.simulate(arguments.folder, "loop", stepped(text, vdd, arguments.code, step_at))
    starts, errors = loopbench.output_errors(run, vdd)
    np.savetxt(arguments.folder / "errors.txt", np.column_stack([starts, errors]))
    time, window = run["time"], loopbench.SETTLED_CYCLES * loopbench.REFERENCE_PERIOD
    before = (time >= step_at - window) & (time < step_at)
    late = time >= time[-1] - window
    print(f"{corner}, itrim {loopbench.ITRIM_RESET} to {arguments.code} at {step_at * 1e6:.3f} us, {run['time'].size} time points")
    print(f"step_excursion_ps = {measure.step_excursion(starts, errors, step_at) * 1e12:.3f}")
    print(f"wander_ps = {measure.wander(errors) * 1e12:.3f}")
    print(f"vctrl_before_v = {float(run['v(xcore.vctrl)'][before].mean()):.4f}")
    print(f"vctrl_after_v = {float(run['v(xcore.vctrl)'][late].mean()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
