"""Lock transient: vctrl and phase error against time, from a closed-loop raw file."""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from schram import loopbench  # noqa: E402
from schram.rawfile import read_raw  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("raw")
    parser.add_argument("png")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--probe-prefix", default="xcore.")
    parser.add_argument("--title", default="closed loop at tt, /8, transistors")
    arguments = parser.parse_args()

    run = read_raw(arguments.raw)
    prefix = arguments.probe_prefix
    if prefix != "xcore.":
        for name in ("vx", "phi1", "vctrl"):
            run[f"v(xcore.{name})"] = run[f"v({prefix}{name})"]
    start = loopbench.first_reference_start(run, arguments.vdd)
    holds, errors = loopbench.cycle_errors(run, arguments.vdd, start)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    top.plot(run["time"] * 1e6, run["v(xcore.vctrl)"], linewidth=0.8)
    top.set_ylabel("vctrl (V)")
    top.set_title(arguments.title)
    top.grid(True, alpha=0.3)
    bottom.plot(holds[: errors.size] * 1e6, errors * 1e12, marker=".", linewidth=0.8)
    bottom.set_ylabel("phase error (ps)")
    bottom.set_xlabel("time (us)")
    bottom.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(arguments.png, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
