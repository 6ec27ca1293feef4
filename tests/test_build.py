import copy
import math
import os
import re
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from viefold import build, kit as kits
from viefold.primitives import BuildError, MosFingers
from viefold.tiler import tile

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "placement"
BLOCKS = build.load(ROOT / "designs/uwb_emitter/cells.py")


def views(folder):
    return sorted(path.name for path in Path(folder).rglob("*") if path.is_file())


# refused descriptions: every one holds a good block too, and nothing may be written
REFUSED = {
    "duplicate_entry": ["bad", "entry 'mos' is listed twice"],
    "unnamed_entry": ["bad, row 0, entry None", "entry name None is not a name"],
    "entry_name_space": ["'my mos' is not a name"],
    "port_equals": ["port 'G=1' is not a name"],
    "net_space": ["net 'bulk tie' is not a name"],
    "port_twice": ["net 'D' is listed twice"],
    "net_case": ["net 's' is listed twice"],
    "empty_row": ["bad, row 0", "at least one entry"],
    "no_entries": ["bad: no rows"],
    "width_string": ["w must be a number", "'1.0'"],
    "width_nan": ["l must be a positive size", "nan"],
    "width_negative": ["w must be a positive size", "-1.0"],
    "fingers_true": ["fingers must be a whole number", "True"],
    "block_path": ["'../x' is not a name"],
    "block_is_cell": ["mosn_f2_w1_l0p13", "cell name of one of its primitives"],
    "unknown_key": ["unknown keys finger"],
    "length_below_min": ["l = 0.125 um is below the kit's minimum of 0.13 um"],
    "width_no_contact": ["w = 0.295 um has no room for a source/drain contact"],
    "no_blocks": ["BLOCKS must be a dict"],
}


@pytest.mark.parametrize("case", sorted(REFUSED))
def test_refused_description_writes_nothing(case, tmp_path, capsys):
    out = tmp_path / "out"
    assert build.main([str(CASES / f"{case}.py"), "--out", str(out)]) == 1
    error = capsys.readouterr().err
    for words in REFUSED[case]:
        assert words in error
    assert "nothing written" in error
    assert views(tmp_path) == []


def test_every_refused_case_file_is_listed():
    files = {path.stem for path in CASES.glob("*.py")} - {"good"}
    assert files == set(REFUSED)


def test_limits_just_met_build(tmp_path):
    assert build.main([str(CASES / "good.py"), "--out", str(tmp_path)]) == 0
    assert views(tmp_path) == ["good.gds", "good.lef", "good.spice", "narrow.gds", "narrow.lef", "narrow.spice"]
    assert "w=0.6u l=0.13u ng=2" in (tmp_path / "netlist" / "narrow.spice").read_text()


def test_missing_description_fails(tmp_path, capsys):
    assert build.main([str(tmp_path / "absent.py"), "--out", str(tmp_path)]) == 1
    assert "no such placement description" in capsys.readouterr().err


def test_description_that_raises_fails(tmp_path, capsys):
    description = tmp_path / "broken.py"
    description.write_text("BLOCKS = {'a': 1 / 0}\n")
    assert build.main([str(description), "--out", str(tmp_path / "out")]) == 1
    assert "ZeroDivisionError" in capsys.readouterr().err


def test_unknown_cell_on_command_line_fails(tmp_path, capsys):
    assert build.main([str(CASES / "good.py"), "--out", str(tmp_path), "--cell", "absent"]) == 1
    assert "no block 'absent'" in capsys.readouterr().err
    assert views(tmp_path) == []


# entry-level faults on a copy of inv_x1
def broken(change):
    block = copy.deepcopy(BLOCKS["inv_x1"])
    change(block, block["rows"][0][0])
    return block


@pytest.mark.parametrize("change, words", [
    (lambda block, entry: entry.update(primitive="Nand3"), ["'inv'", "unknown primitive 'Nand3'"]),
    (lambda block, entry: entry["nets"].update(Y="YY"), ["'inv'", "unknown net 'YY'"]),
    (lambda block, entry: entry["nmos"].update(fingers=0), ["'inv'", "nmos: fingers"]),
    (lambda block, entry: entry["pmos"].update(w=0.1), ["'inv'", "below the kit's minimum", "sg13_lv_pmos"]),
    (lambda block, entry: entry["pmos"].update(nf=2), ["'inv'", "pmos must give exactly fingers, w and l"]),
    (lambda block, entry: entry.update(orientation="R45"), ["'inv'", "unknown orientation 'R45'"]),
    (lambda block, entry: entry.update(orientation=["R0"]), ["'inv'", "unknown orientation ['R0']"]),
    (lambda block, entry: entry.update(primitive=["Inverter"]), ["'inv'", "unknown primitive ['Inverter']"]),
    (lambda block, entry: block.update(kit="nokit"), ["inv_x1", "'nokit'"]),
    (lambda block, entry: block.update(kit=["ihp-sg13g2"]), ["inv_x1", "kit ['ihp-sg13g2'] is not supported"]),
    (lambda block, entry: block.update(colour="red"), ["inv_x1", "unknown keys colour"]),
], ids=["primitive", "net", "fingers", "width", "size_key", "orientation", "orientation_list", "primitive_list",
        "kit", "kit_list", "block_key"])
def test_bad_entry_removes_stale_views(change, words, tmp_path):
    build.build({"inv_x1": BLOCKS["inv_x1"]}, tmp_path)
    assert all(path.exists() for path in build.outputs(tmp_path, "inv_x1"))

    with pytest.raises(BuildError) as caught:
        build.build({"inv_x1": broken(change)}, tmp_path)
    for word in words:
        assert word in str(caught.value)
    assert views(tmp_path) == []


def test_kind_that_is_no_name():
    with pytest.raises(BuildError, match="unknown MOS kind"):
        MosFingers(kits.load("ihp-sg13g2"), ["nmos"], 1, 1.0, 0.13)


def test_entries_are_read_once(monkeypatch, tmp_path):
    calls = []
    original = MosFingers.from_entry.__func__
    monkeypatch.setattr(MosFingers, "from_entry",
                        classmethod(lambda cls, *args: calls.append(1) or original(cls, *args)))
    build.build(build.load(CASES / "good.py"), tmp_path)
    assert len(calls) == 2


# the placed block that every view reads
def test_pins_lie_on_drawn_metal(tmp_path):
    placed = tile("inv_x4", BLOCKS["inv_x4"])
    gds, _, _ = build.write(placed, tmp_path)
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    for net, pins in placed.pins.items():
        for layer, drawn in pins:
            metal = db.Region(top.begin_shapes_rec(layout.layer(*placed.kit.layer(layer))))
            pin = db.Region(drawn.to_itype(layout.dbu))
            assert (pin - metal).is_empty(), f"{net} pin on {layer} is not all metal"
    assert placed.outline == top.dbbox()


def test_rows_stack_and_entries_line_up(tmp_path):
    block = build.load(CASES / "good.py")["good"]
    second = dict(block["rows"][0][0], name="other", nets={"D": "D2", "G": "G2", "S": "S2", "B": "B2"})
    block = dict(block, ports=["D", "G", "S", "B", "D2", "G2", "S2", "B2", "D3", "G3", "S3", "B3"],
                 rows=[[block["rows"][0][0], second],
                       [dict(second, name="above", nets={"D": "D3", "G": "G3", "S": "S3", "B": "B3"})]])
    placed = tile("three", block)
    first, beside, above = (placement.record.bbox().transformed(placement.trans) for placement in placed.placements)
    assert beside.left > first.right
    assert above.bottom >= max(first.top, beside.top) + placed.kit.rule("NW.b1") - 1e-9
    assert placed.nets["G2"] == (("other", "G"),)
    assert placed.pins["G2"][0][1].left >= beside.left


def test_pin_without_router_access_is_refused():
    block = build.load(CASES / "good.py")["good"]
    lone = dict(block["rows"][0][0], fingers=1)
    block = dict(block, rows=[[lone, dict(lone, name="twin")]])
    with pytest.raises(BuildError, match="pair: entry mos has no router access on S \\(net 'S'\\)"):
        tile("pair", block)


# kits
def test_unknown_kit_name():
    with pytest.raises(kits.KitError, match="'nokit'"):
        kits.load("nokit")


def test_records_follow_the_kit_they_are_given():
    sg13g2 = kits.load("ihp-sg13g2")
    rules = dict(sg13g2.rules, **{"Cnt.b": sg13g2.rules["Cnt.b"] + 0.1})
    other = replace(sg13g2, name="nokit", rules=rules)
    contacts = {}
    for kit in (sg13g2, other):
        shapes, _ = MosFingers(kit, "nmos", 1, 2.0, 0.13).plan
        rows = sorted({box.bottom for layer, box in shapes if layer == "Cont" and box.bottom >= 0 and box.top <= 2.0})
        contacts[kit.name] = rows[1] - rows[0]
    assert contacts["ihp-sg13g2"] == pytest.approx(0.34)
    assert contacts["nokit"] == pytest.approx(0.44)


def rule_deck_values():
    decks = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks")
    import json
    values = json.loads((decks / "sg13g2_tech_default.json").read_text())["drc_rules"]
    maximal = (decks / "sg13g2_maximal.drc").read_text()
    return values, maximal


def test_rule_values_match_the_kit_deck():
    values, maximal = rule_deck_values()
    sg13g2 = kits.load("ihp-sg13g2")
    for name, value in sg13g2.rules.items():
        key = re.sub(r"^M[2-5]\.", "Mn.", re.sub(r"^V[2-4]\.", "Vn.", name)).replace(".", "_")
        if key in values:
            assert values[key] == pytest.approx(value), name
        else:
            stated = re.search(rf'output\("{re.escape(name)}", "[^"]*= ([\d.]+)"', maximal)
            assert stated, f"{name} is in neither of the kit's rule files"
            assert float(stated.group(1)) == pytest.approx(value), name
    assert values["grid"] == pytest.approx(sg13g2.grid)
