"""Development loop: the closed-loop bench with any set of blocks as behavioural stand-ins.

    python3 dev/swap.py --transistor ring,clock_driver --stop 1e-6 --folder build/dev/ring

Blocks not named as transistors come from dev/behavioural/blocks.spice. Nothing here is
signed off; the signed-off loop is schram/loopbench.py with every block as transistors.
"""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from schram import loopbench, measure  # noqa: E402

BLOCKS = ["bias", "refbuf", "ring", "divider", "detector", "nonoverlap", "gm_stage", "loop_filter", "comparator", "clock_driver"]
CORNERS = {
    "tt": ("tt", "nom", "nom", "typical__cap_typical", 27, 1.8),
    "ss_hot": ("ss", "high", "high", "high__cap_high", 105, 1.71),
    "ff_cold": ("ff", "low", "low", "low__cap_low", -40, 1.89),
}


def header(corner):
    process, res, cap, rescap, temp, vdd = CORNERS[corner]
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice"]
    files += [f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/res_{rescap}.spice", f"rescap/res_{rescap}__lin.spice"]
    lines += [f".include {kit / name}" for name in files]
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n", vdd


def behavioural(name):
    text = (ROOT / "dev" / "behavioural" / "blocks.spice").read_text()
    match = re.search(rf"^\.subckt {name} .*?^\.ends {name}\n", text, re.S | re.M)
    return match.group(0)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--transistor", default="", help="comma-separated blocks taken from circuits/")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--stop", type=float, default=1e-6)
    parser.add_argument("--folder", default="build/dev/swap")
    parser.add_argument("--band", type=int, default=0)
    parser.add_argument("--gtrim", type=int, default=16)
    parser.add_argument("--vctrl", type=float, default=0.9)
    parser.add_argument("--override", action="append", default=[], help="BLOCK=PATH: a scratch netlist for a transistor block")
    parser.add_argument("--options", default="", help="extra ngspice options for the runs")
    parser.add_argument("--kvco", type=float, default=160.0, help="MHz/V, for the first preset step")
    arguments = parser.parse_args()

    chosen = [name for name in arguments.transistor.split(",") if name]
    unknown = set(chosen) - set(BLOCKS)
    if unknown:
        parser.error(f"unknown blocks {sorted(unknown)}")
    folder = (ROOT / arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    overrides = dict(item.split("=", 1) for item in arguments.override)
    text, vdd = header(arguments.corner)
    (folder / "header.spice").write_text(text)
    parts = []
    for name in BLOCKS:
        if name in chosen and name == "divider":
            parts.append((ROOT / "circuits" / "div23.spice").read_text())
        elif name in chosen:
            parts.append(Path(overrides.get(name, ROOT / "circuits" / f"{name}.spice")).read_text())
        else:
            parts.append(behavioural(name))
    (folder / "cells.spice").write_text("\n".join(parts))

    loopbench.PARENTS[:] = [ROOT / "circuits" / "duty_sensor.spice",
                            Path(overrides.get("schram_core", ROOT / "circuits" / "schram_core.spice"))]
    if "divider" in chosen:
        loopbench.PARENTS.insert(0, ROOT / "circuits" / "divider.spice")
    if arguments.options:
        loopbench.EXTRA_OPTIONS = arguments.options
    presets = {"band": arguments.band, "gtrim": arguments.gtrim, "vctrl": arguments.vctrl, "kvco": arguments.kvco * 1e6}
    h, n = str(folder / "header.spice"), str(folder / "cells.spice")
    vctrl, pre = loopbench.preset_vctrl(folder, h, n, vdd, presets)
    delay = loopbench.reference_delay(pre, vdd)
    stop = arguments.stop + delay
    run = loopbench.simulate(folder, "loop", loopbench.deck(h, n, vdd, presets, vctrl, delay, stop, "loop.raw"))
    _, errors = loopbench.output_errors(run, vdd)
    power = measure.mean_power(run["time"], run["i(vsupply)"], vdd, run["time"][-1] - loopbench.POWER_WINDOW, run["time"][-1])
    print(f"transistor blocks: {', '.join(chosen) or 'none'}")
    print(f"start error {measure.start_error(errors) * 1e12:.1f} ps, wander {measure.wander(errors) * 1e12:.2f} ps, "
          f"final error {errors[-1] * 1e12:.1f} ps, power {power * 1e3:.3f} mW")
    return 0


if __name__ == "__main__":
    sys.exit(main())
