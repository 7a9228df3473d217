"""The loop bench's closed loop again at reltol 1e-4 and 50 or more time points a ring cycle.

    python3 dev/tight_loop.py build/signoff/schram.sim.loop/spec/loop/tt --folder build/dev/tight_tt

It reads the corner's header, netlist, vctrl preset and crystal delay from a loop bench folder
(make loop), so both runs start alike, and prints the same figures as the bench.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from schram import loopbench, measure  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", type=Path, help="a loop bench folder with command.log, loop.sp, header.spice and cells.spice")
    parser.add_argument("--folder", type=Path, required=True)
    parser.add_argument("--reltol", type=float, default=1e-4)
    parser.add_argument("--max-step", type=float, default=25e-12, help="s; 25 ps is 50 points of an 800 MHz cycle")
    parser.add_argument("--run", type=float, default=loopbench.RUN, help="s of closed loop after the crystal starts")
    arguments = parser.parse_args()

    try:
        corner, vctrl, delay, vdd = loopbench.bench_start(arguments.bench)
    except loopbench.BenchError as error:
        print(error, file=sys.stderr)
        return 1

    loopbench.EXTRA_OPTIONS = f"reltol={arguments.reltol:g}"
    loopbench.MAX_STEP = arguments.max_step
    presets = loopbench.load_presets(corner)
    text = loopbench.deck(str((arguments.bench / "header.spice").resolve()), str((arguments.bench / "cells.spice").resolve()),
                          vdd, presets, vctrl, delay, arguments.run + delay, "loop.raw")
    run = loopbench.simulate(arguments.folder, "loop", text)
    _, errors = loopbench.output_errors(run, vdd)
    np.savetxt(arguments.folder / "errors.txt", errors)
    print(f"{corner}, reltol {arguments.reltol:g}, max step {arguments.max_step * 1e12:.0f} ps, "
          f"{arguments.run * 1e6:g} us, {run['time'].size} time points")
    for cycle, error in enumerate(errors):
        print(f"cycle {cycle:3d} error_ps {error * 1e12:9.3f}")
    print(f"wander_ps = {measure.wander(errors) * 1e12:.3f}")
    print(f"start_error_ps = {measure.start_error(errors) * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
