"""The detector's drawing against the kit's select-implant rules nsd.5a and psd.5a: nsdm and psdm
enclose every diffusion and tap under them by 0.125 um. The kit's exception for butting edges is
not taken, as the drawing butts no tap against a diffusion."""
import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "detector.py"
IMPLANT_ENCLOSURE_UM = 0.125


def drawing_layers():
    spec = importlib.util.spec_from_file_location("detector_layout", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.LAYERS


LAYERS = drawing_layers()


def region(layout, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(layout.top_cell().begin_shapes_rec(index))


def enclosure_misses(layout, implant):
    """Edge pairs where the implant encloses its diffusion or tap by less than the kit's least."""
    cover = region(layout, implant)
    active = (region(layout, "diff") + region(layout, "tap")) & cover
    least = round(IMPLANT_ENCLOSURE_UM / layout.dbu)
    return cover.enclosing_check(active, least)


def places(misses, dbu):
    return [(round(pair.bbox().center().x * dbu, 3), round(pair.bbox().center().y * dbu, 3))
            for pair in misses.each()]


@pytest.fixture(scope="module")
def drawing(tmp_path_factory):
    gds = tmp_path_factory.mktemp("layout") / "detector.gds"
    subprocess.run([sys.executable, str(SCRIPT), str(ROOT / "circuits" / "detector.spice"), str(gds)],
                   check=True, capture_output=True, text=True)
    layout = db.Layout()
    layout.read(str(gds))
    return layout


@pytest.mark.parametrize("implant", ["nsdm", "psdm"])
def test_drawing_keeps_implant_enclosure(drawing, implant):
    misses = enclosure_misses(drawing, implant)
    assert misses.is_empty(), f"{implant} encloses by under 0.125 um at {places(misses, drawing.dbu)[:5]}"


def one_tap(implant_margin_um):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    um = lambda value: round(value / layout.dbu)
    top.shapes(layout.layer(*LAYERS["tap"])).insert(db.Box(0, um(0.02), um(2.0), um(0.46)))
    top.shapes(layout.layer(*LAYERS["psdm"])).insert(
        db.Box(um(-0.125), um(0.02 - implant_margin_um), um(2.125), um(0.46 + implant_margin_um)))
    return layout


def test_rule_finds_a_rail_tap_with_short_implant():
    # a 2 um rail tap whose psdm reaches 0.085 um past its long sides misses on both of them
    assert enclosure_misses(one_tap(0.085), "psdm").count() == 2
    assert enclosure_misses(one_tap(0.125), "psdm").is_empty()
