import copy
import math
import re
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from viefold import build, kit as kits
from viefold.primitives import BuildError, TransmissionGatePair
from viefold.primitives.mos import body_shift
from viefold.tiler import tile

ROOT = Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "tests" / "fixtures" / "tgpair_ron" / "tgpair_ron_tt.txt"
BLOCKS = build.load(ROOT / "designs/uwb_emitter/cells.py")
SG13G2 = kits.load("ihp-sg13g2")

# The square law reads 18 % low against the extracted cells at mid-supply, where
# both switches run only 0.07 V above their thresholds. We accept a ratio within
# a factor of sqrt(2) either way, the middle between agreement and a factor of 2
# in log terms, so a halved or doubled estimate still lands outside.
LIMIT = math.sqrt(2)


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
    return 1 / LIMIT <= nominal / measured <= LIMIT


# bad entries on a copy of tgpair_f1
def broken(change):
    block = copy.deepcopy(BLOCKS["tgpair_f1"])
    change(block["rows"][0][0])
    return block


@pytest.mark.parametrize("change, words", [
    (lambda entry: entry["nmos"].update(fingers=0), "nmos: fingers must be a whole number of at least 1, not 0"),
    (lambda entry: entry["pmos"].update(fingers=0), "pmos: fingers must be a whole number of at least 1, not 0"),
    (lambda entry: entry["pmos"].update(w="2.0"), "pmos: w must be a number in um, not '2.0'"),
    (lambda entry: entry.update(nmos="1x1.0x0.13"), "nmos must give exactly fingers, w and l"),
    (lambda entry: entry["nmos"].update(l=0.125), "nmos: l = 0.125 um is below the kit's minimum of 0.13 um"),
    (lambda entry: entry["inverter"]["nmos"].update(fingers=0), "inverter nmos: fingers must be a whole number"),
    (lambda entry: entry["inverter"].pop("pmos"), "inverter must give exactly nmos and pmos"),
    (lambda entry: entry.update(inverter=[1, 2]), "inverter must give exactly nmos and pmos"),
    (lambda entry: entry["inverter"]["pmos"].update(w=2.005), "inverter pmos w = 2.005 um is wider than the switch pmos"),
    (lambda entry: entry["inverter"]["nmos"].update(w=1.005), "inverter nmos w = 1.005 um is wider than the switch nmos"),
    (lambda entry: entry.pop("inverter"), "missing inverter"),
], ids=["zero_fingers", "zero_fingers_pmos", "size_string", "size_garbled", "length_below_min",
        "inverter_zero_fingers", "inverter_no_pmos", "inverter_list", "inverter_pmos_wider", "inverter_nmos_wider",
        "inverter_missing"])
def test_bad_entry_stops_the_build(change, words, tmp_path):
    with pytest.raises(BuildError) as caught:
        build.build({"tgpair_f1": broken(change)}, tmp_path)
    assert "tgpair_f1, row 0, entry 'tg'" in str(caught.value)
    assert words in str(caught.value)
    assert views(tmp_path) == []


def test_inverter_as_wide_as_the_switches_builds(tmp_path):
    block = broken(lambda entry: entry["inverter"].update(nmos={"fingers": 2, "w": 1.0, "l": 0.13}))
    build.build({"tgpair_f1": block}, tmp_path)
    assert views(tmp_path) == ["tgpair_f1.gds", "tgpair_f1.lef", "tgpair_f1.spice"]


# circuit
def devices(cell):
    lines = [line.split() for line in record(cell).subckt()[1:-1]]
    children = {child.cell_name: child.model for child in record(cell).children()}
    return {(children[line[5]], line[3]): line[1:5] for line in lines}


@pytest.mark.parametrize("cell", ["tgpair_f1", "tgpair_f4"])
def test_in0_passes_with_sel_low_and_in1_with_sel_high(cell):
    found = devices(cell)
    # drain, gate, source, body
    assert found[("sg13_lv_nmos", "IN0")] == ["OUT", "SELB", "IN0", "VSS"]
    assert found[("sg13_lv_pmos", "IN0")] == ["OUT", "SEL", "IN0", "VDD"]
    assert found[("sg13_lv_nmos", "IN1")] == ["OUT", "SEL", "IN1", "VSS"]
    assert found[("sg13_lv_pmos", "IN1")] == ["OUT", "SELB", "IN1", "VDD"]
    assert found[("sg13_lv_nmos", "VSS")] == ["SELB", "SEL", "VSS", "VSS"]
    assert found[("sg13_lv_pmos", "VDD")] == ["SELB", "SEL", "VDD", "VDD"]


@pytest.mark.parametrize("cell", ["tgpair_f1", "tgpair_f4"])
def test_pins_lie_on_drawn_metal(cell, tmp_path):
    placed = tile(cell, BLOCKS[cell])
    gds, _, _ = build.write(placed, tmp_path)
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    assert set(placed.pins) == set(TransmissionGatePair.ROLES)
    for net, pins in placed.pins.items():
        for layer, drawn in pins:
            metal = db.Region(top.begin_shapes_rec(layout.layer(*SG13G2.layer(layer))))
            assert (db.Region(drawn.to_itype(layout.dbu)) - metal).is_empty(), net


# nominal value
def test_body_factor_from_the_model_cards():
    nmos, pmos = (SG13G2.mos[kind]["square_law"] for kind in ("nmos", "pmos"))
    assert body_shift(nmos, 0.0) == 0.0
    # gamma 0.121 and 0.223 V^0.5, 2 phi_F 0.836 and 0.912 V, from nsubo and toxo
    assert body_shift(nmos, 0.6) == pytest.approx(0.0344, abs=5e-4)
    assert body_shift(pmos, 0.6) == pytest.approx(0.0613, abs=5e-4)


def test_fingers_divide_the_resistance():
    assert record("tgpair_f4").nominal() == pytest.approx(record("tgpair_f1").nominal() / 4)


def square_law(kind, **change):
    law = dict(SG13G2.mos[kind]["square_law"], **change)
    return replace(SG13G2, mos=dict(SG13G2.mos, **{kind: dict(SG13G2.mos[kind], square_law=law)}))


def test_gates_add_in_parallel_either_way_round():
    both = record("tgpair_f1")
    pmos_only = replace(both, kit=square_law("nmos", idsat=0.0)).nominal()
    nmos_only = replace(both, kit=square_law("pmos", idsat=0.0)).nominal()
    assert nmos_only != pytest.approx(pmos_only, rel=0.05)
    assert 1 / both.nominal() == pytest.approx(1 / nmos_only + 1 / pmos_only)


def test_supply_just_past_both_thresholds():
    pmos = SG13G2.mos["pmos"]["square_law"]
    gate = record("tgpair_f1")
    # the PMOS turns on first, as its drive and its body bias are both half the supply
    drive = abs(pmos["vth"])
    for _ in range(50):
        drive = abs(pmos["vth"]) + body_shift(pmos, drive)
    assert gate.nominal(vdd=1.2) < gate.nominal(vdd=2 * drive + 0.002) < math.inf
    with pytest.raises(BuildError, match="both switches are off"):
        gate.nominal(vdd=2 * drive - 0.002)


def test_kit_without_square_law_numbers():
    mos = {kind: {key: value for key, value in limits.items() if key != "square_law"}
           for kind, limits in SG13G2.mos.items()}
    with pytest.raises(BuildError, match="no square-law numbers for nmos"):
        replace(record("tgpair_f1"), kit=replace(SG13G2, name="nokit", mos=mos)).nominal()
    with pytest.raises(BuildError, match="no square-law numbers for pmos"):
        replace(record("tgpair_f1"), kit=square_law("pmos", vth=-1.2)).nominal()


@pytest.mark.parametrize("cell", ["tgpair_f1", "tgpair_f4"])
@pytest.mark.parametrize("side", ["in0", "in1"])
def test_nominal_matches_the_extracted_cell(cell, side):
    measured = bench_figures(FIXTURE)[f"ron_{cell}_{side}_ohm"]
    assert within(record(cell).nominal(), measured)


@pytest.mark.parametrize("factor", [0.5, 2.0])
@pytest.mark.parametrize("cell", ["tgpair_f1", "tgpair_f4"])
def test_half_or_double_falls_outside(cell, factor):
    measured = bench_figures(FIXTURE)[f"ron_{cell}_in0_ohm"]
    assert not within(factor * record(cell).nominal(), measured)


def test_tolerance_edge_both_sides():
    assert within(141.4, 100.0) and within(70.72, 100.0)
    assert not within(141.5, 100.0) and not within(70.70, 100.0)


def test_missing_fixture_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        bench_figures(tmp_path / "tgpair_ron_tt.txt")


@pytest.mark.parametrize("text", [
    "",
    "tgpair_ron tt ron_tgpair_f1_in0_ohm=5101.9",
    "tgpair_ron tt: ron_tgpair_f1_in0_ohm=inf",
    "tgpair_ron tt: ron_tgpair_f1_in0_ohm=",
], ids=["empty", "no_colon", "inf", "no_value"])
def test_garbled_fixture_fails(tmp_path, text):
    path = tmp_path / "tgpair_ron_tt.txt"
    path.write_text(text + "\n")
    with pytest.raises(ValueError):
        bench_figures(path)
