import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_COLOURS = "sky130A/libs.tech/klayout/tech/sky130A.lyp"
LARGEST_BYTES = 300_000


def top_cell(layout, name):
    if name:
        cell = layout.cell(name)
        if cell is None:
            raise SystemExit(f"plot: the layout has no cell {name}")
        return cell
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"plot: the layout has {len(tops)} top cells; name one with --cell")
    return tops[0]


def plot(gds, png, width, cell_name=None):
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LAYER_COLOURS
    for path in (gds, properties):
        if not path.is_file():
            raise SystemExit(f"plot: {path} is missing")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("grid-show-ruler", "false")
    try:
        index = view.load_layout(str(gds), True)
    except RuntimeError as error:
        raise SystemExit(f"plot: {gds} could not be read: {error}") from None
    cellview = view.cellview(index)
    cell = top_cell(cellview.layout(), cell_name)
    cellview.cell = cell
    box = cell.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise SystemExit(f"plot: cell {cell.name} in {gds} has no shapes")

    # read the colours after the layout, because loading a layout into the view resets its layer list
    view.load_layer_props(str(properties))
    view.max_hier()

    # a margin of 2% keeps the outline of the boundary layer inside the picture
    margin = 0.02 * max(box.width(), box.height())
    shown = box.enlarged(margin, margin)
    height = max(1, round(width * shown.height() / shown.width()))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.timer()
    view.save_image_with_options(str(png), width, height, 0, 1, 0, shown, False)

    size = png.stat().st_size if png.is_file() else 0
    if size == 0:
        raise SystemExit(f"plot: no picture was written to {png}")
    if size > LARGEST_BYTES:
        raise SystemExit(f"plot: {png} is {size} bytes, over {LARGEST_BYTES}; give a smaller --width")
    print(f"{png}: {width} x {height} px, {size} bytes, cell {cell.name}, {box.width():.2f} x {box.height():.2f} um")


def main(argv=None):
    parser = argparse.ArgumentParser(description="picture of a drawn cell in the kit's layer colours")
    parser.add_argument("gds", nargs="?", type=Path, default=Path("build/layout/detector.gds"))
    parser.add_argument("png", nargs="?", type=Path, default=Path("doc/plots/detector_layout.png"))
    parser.add_argument("--width", type=int, default=1000, help="picture width in pixels")
    parser.add_argument("--cell", help="cell to show, when the file has more than one top cell")
    args = parser.parse_args(argv)
    if args.width < 100:
        parser.error("--width must be at least 100 pixels")
    plot(args.gds, args.png, args.width, args.cell)


if __name__ == "__main__":
    sys.exit(main())
