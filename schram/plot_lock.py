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
    parser.add_argument("--standalone", action="store_true", help="nodes at the top level, as in the behavioural deck")
    parser.add_argument("--title", default="closed loop at tt, /8, transistors")
    arguments = parser.parse_args()

    run = read_raw(arguments.raw)
    if arguments.standalone:
        for name, node in (("vx", "vx"), ("xdet.gate1", "gate1"), ("xdet.gate2", "gate2"), ("vctrl", "vctrl")):
            run[f"v(xcore.{name})"] = run[f"v({node})"]
        run["v(clk0)"] = run["v(ck)"]
    holds, errors = loopbench.output_errors(run, arguments.vdd)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    top.plot(run["time"] * 1e6, run["v(xcore.vctrl)"], linewidth=0.8)
    top.set_ylabel("vctrl (V)")
    top.set_title(arguments.title)
    top.grid(True, alpha=0.3)
    settled = errors[-20:].mean()
    bottom.plot(holds[: errors.size] * 1e6, (errors - settled) * 1e12, marker=".", linewidth=0.8)
    bottom.set_ylabel("clk0 phase from settled (ps)")
    bottom.set_xlabel("time (us)")
    bottom.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(arguments.png, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
