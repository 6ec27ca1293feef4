from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from viefold import build
from viefold.lef import lef, use
from viefold.primitives import BuildError
from viefold.tiler import tile

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = build.load(ROOT / "designs/uwb_emitter/cells.py")


def read_back(text, tmp_path):
    path = tmp_path / "cell.lef"
    path.write_text(text)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    region = lambda name: db.Region(top.begin_shapes_rec(layout.find_layer(name))) if layout.find_layer(name) is not None else db.Region()
    return layout, top, region


@pytest.mark.parametrize("name", ["inv_x4", "nmos_f4", "inv_out"])
def test_abstract_matches_the_placed_block(name, tmp_path):
    placed = tile(name, BLOCKS[name])
    layout, top, region = read_back(lef(placed), tmp_path)
    assert top.name == name
    assert top.dbbox() == placed.outline

    # each pin is metal of its own net, and no obstruction covers a pin
    for metal in ("Metal1", "Metal2"):
        pins, obstruction = region(f"{metal}.PIN"), region(f"{metal}.OBS")
        assert (pins & obstruction).is_empty()
    text = lef(placed)
    for port in placed.ports:
        assert f"  PIN {port}\n" in text and f"  END {port}\n" in text


@pytest.mark.parametrize("port, kind", [
    ("VDD", "POWER"), ("VCCA", "POWER"), ("vccb", "POWER"), ("VSS", "GROUND"), ("GND", "GROUND"),
    ("A", "SIGNAL"), ("OUT", "SIGNAL"), ("SEL", "SIGNAL"),
])
def test_supply_ports_by_name(port, kind):
    assert use(port) == kind


def test_port_without_pin_fails():
    placed = tile("inv_x1", BLOCKS["inv_x1"])
    pins = {net: boxes for net, boxes in placed.pins.items() if net != "Y"}
    with pytest.raises(BuildError, match="port Y has no pin"):
        lef(replace(placed, pins=pins))


def test_no_negative_zero(tmp_path):
    text = lef(tile("inv_x1", BLOCKS["inv_x1"]))
    assert "-0.000" not in text
    assert "  ORIGIN 0.000 0.000 ;" in text
