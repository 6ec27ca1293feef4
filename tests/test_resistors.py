import math
import re
from pathlib import Path

import klayout.db as db
import pytest

from viefold import build, kit as kits
from viefold.kit import Kit
from viefold.primitives import BuildError, Resistor
from viefold.tiler import tile

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "resistors"
FIXTURE = ROOT / "tests" / "fixtures" / "rppd_dc" / "rppd_dc_tt.txt"
BLOCKS = build.load(ROOT / "designs/uwb_emitter/cells.py")
SG13G2 = kits.load("ihp-sg13g2")

# The record and the kit's rppd model share the sheet, width delta and head
# values, and the extracted cells read 1.1 % below nominal() through the model's
# bias terms. 10 % leaves room for the meander's Metal1 once a cell is extracted
# with resistance, while half or double the value lies far outside.
TOLERANCE = 0.10


def views(folder):
    return sorted(path.name for path in Path(folder).rglob("*") if path.is_file())


def bench_figures(path):
    """Name and value of every figure on one line that `signoff sim` printed."""
    match = re.fullmatch(r"\w+ \w+: (.+)", Path(path).read_text().strip())
    if not match:
        raise ValueError(f"{path}: not a line of figures")
    figures = {}
    for item in match.group(1).split(", "):
        name, equals, value = item.partition("=")
        figure = float(value) if equals else math.nan
        if not math.isfinite(figure):
            raise ValueError(f"{path}: no value in {item!r}")
        figures[name] = figure
    return figures


def record(cell):
    return tile(cell, BLOCKS[cell]).placements[0].record


def within(nominal, measured):
    return abs(nominal / measured - 1) <= TOLERANCE


# refused descriptions: each holds a good block too, and nothing may be written
REFUSED = {
    "zero_segments": ["bad, row 0, entry 'res'", "segments must be a whole number of at least 1, not 0"],
    "segments_true": ["bad, row 0, entry 'res'", "segments must be a whole number of at least 1, not True"],
    "width_below_min": ["bad, row 0, entry 'res'", "w = 0.495 um is below the kit's minimum of 0.5 um for rppd (Rppd.a)"],
    "length_below_min": ["bad, row 0, entry 'res'", "l = 0.495 um is below the kit's minimum of 0.5 um for rppd (Rppd.e)"],
    "width_string": ["bad, row 0, entry 'res'", "w must be a number in um, not '0.5'"],
    "length_off_grid": ["bad, row 0, entry 'res'", "l = 2.001 um is off the 0.005 um grid"],
}


@pytest.mark.parametrize("case", sorted(REFUSED))
def test_refused_resistor_writes_nothing(case, tmp_path, capsys):
    assert build.main([str(CASES / f"{case}.py"), "--out", str(tmp_path / "out")]) == 1
    error = capsys.readouterr().err
    for words in REFUSED[case]:
        assert words in error
    assert "nothing written" in error
    assert views(tmp_path) == []


def test_every_refused_case_file_is_listed():
    assert {path.stem for path in CASES.glob("*.py")} - {"good"} == set(REFUSED)


def test_smallest_width_and_length_build(tmp_path):
    assert build.main([str(CASES / "good.py"), "--out", str(tmp_path)]) == 0
    smallest = (tmp_path / "netlist" / "smallest.spice").read_text()
    assert "XR1 PLUS MINUS B rppd w=0.5u l=0.5u" in smallest
    eight = (tmp_path / "netlist" / "eight.spice").read_text()
    assert len(re.findall(r" rppd w=2u l=3u$", eight, re.MULTILINE)) == 8


def test_kit_without_rppd_is_refused():
    plain = Kit(name="nokit", layers=SG13G2.layers, rules=SG13G2.rules, mos=SG13G2.mos, grid=SG13G2.grid,
                dbu=SG13G2.dbu, metals=SG13G2.metals)
    with pytest.raises(BuildError, match="kit nokit gives no rppd resistor"):
        Resistor(plain, 1, 0.5, 5.0)


# one record, both views
def test_segments_are_drawn_and_netlisted_once_each(tmp_path):
    placed = tile("rppd_8seg", BLOCKS["rppd_8seg"])
    gds, spice, _ = build.write(placed, tmp_path)
    layout = db.Layout()
    layout.read(str(gds))
    bodies = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*SG13G2.layer("PolyRes")))).merged()
    assert bodies.count() == 8
    for body in bodies.each():
        box = body.bbox().to_dtype(layout.dbu)
        assert (box.width(), box.height()) == pytest.approx((0.5, 5.0))
    lines = [line.split() for line in spice.read_text().splitlines() if " rppd " in line]
    assert len(lines) == 8


def test_segments_run_head_to_tail():
    lines = [line.split() for line in record("rppd_8seg").subckt() if line.startswith("XR")]
    chain = [lines[0][1]] + [line[2] for line in lines]
    assert chain == ["PLUS", "N1", "N2", "N3", "N4", "N5", "N6", "N7", "MINUS"]
    assert all(line[1] == previous for line, previous in zip(lines[1:], chain[1:]))
    assert {line[3] for line in lines} == {"B"}


@pytest.mark.parametrize("cell", ["rppd_1seg", "rppd_8seg"])
def test_pins_lie_on_drawn_metal(cell, tmp_path):
    placed = tile(cell, BLOCKS[cell])
    gds, _, _ = build.write(placed, tmp_path)
    layout = db.Layout()
    layout.read(str(gds))
    metal = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*SG13G2.layer("Metal1"))))
    for net, pins in placed.pins.items():
        for layer, drawn in pins:
            assert layer == "Metal1"
            assert (db.Region(drawn.to_itype(layout.dbu)) - metal).is_empty(), net


# nominal value
def test_nominal_is_the_kit_pcell_value():
    # the kit's rppd PCell labels a 0.5 x 5 um resistor "rppd r=2709.170"
    assert Resistor(SG13G2, 1, 0.5, 5.0).nominal() == pytest.approx(2709.170, abs=1e-3)


def test_segments_add_in_series():
    one = Resistor(SG13G2, 1, 0.5, 5.0).nominal()
    assert Resistor(SG13G2, 8, 0.5, 5.0).nominal() == pytest.approx(8 * one)
    assert Resistor(SG13G2, 1, 1.0, 5.0).nominal() < one < Resistor(SG13G2, 1, 0.5, 10.0).nominal()


@pytest.mark.parametrize("cell", ["rppd_1seg", "rppd_8seg"])
def test_nominal_matches_the_extracted_cell(cell):
    measured = bench_figures(FIXTURE)[f"r_{cell}_ohm"]
    assert within(record(cell).nominal(), measured)


@pytest.mark.parametrize("factor", [0.5, 2.0])
@pytest.mark.parametrize("cell", ["rppd_1seg", "rppd_8seg"])
def test_half_or_double_falls_outside(cell, factor):
    measured = bench_figures(FIXTURE)[f"r_{cell}_ohm"]
    assert not within(factor * record(cell).nominal(), measured)


def test_tolerance_edge_both_sides():
    assert within(109.9, 100.0) and within(90.1, 100.0)
    assert not within(110.1, 100.0) and not within(89.9, 100.0)


def test_missing_fixture_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        bench_figures(tmp_path / "rppd_dc_tt.txt")


@pytest.mark.parametrize("text", [
    "",
    "rppd_dc tt r_rppd_1seg_ohm=2679.1",
    "rppd_dc tt: r_rppd_1seg_ohm=nan",
    "rppd_dc tt: r_rppd_1seg_ohm",
    "rppd_dc tt: r_rppd_1seg_ohm=2.6k",
], ids=["empty", "no_colon", "nan", "no_value", "suffix"])
def test_garbled_fixture_fails(tmp_path, text):
    path = tmp_path / "rppd_dc_tt.txt"
    path.write_text(text + "\n")
    with pytest.raises(ValueError):
        bench_figures(path)
