import copy
import math
import os
import re
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from viefold import build, kit as kits, tiler
from viefold.primitives import (BuildError, DiodeArray, GuardRing, Inverter, MimCapArray, MosCapArray, MosFingers,
                                Resistor, common)
from viefold.tiler import tile

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "placement"
BLOCKS = build.load(ROOT / "designs/uwb_emitter/cells.py")
SG13G2 = kits.load("ihp-sg13g2")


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
    "width_nan": ["l must be a positive, finite size", "nan"],
    "width_negative": ["w must be a positive, finite size", "-1.0"],
    "fingers_true": ["fingers must be a whole number", "True"],
    "block_path": ["'../x' is not a name"],
    "block_is_cell": ["mosn_f2_w1_l0p13", "cell name of one of its primitives"],
    "block_is_cell_case": ["MOSN_F2_W1_L0P13", "cell name of one of its primitives"],
    "block_is_other_cell": ["Mosn_f2_w1_l0p13: the block name is also the cell name of a primitive in block good"],
    "unknown_key": ["unknown keys finger"],
    "length_below_min": ["l = 0.125 um is below the kit's minimum of 0.13 um"],
    "width_no_contact": ["w = 0.295 um has no room for a source/drain contact"],
    "no_blocks": ["BLOCKS must be a dict"],
    "label_unused": ["bad: label 'X' names net 'X', which reaches no entry"],
    "net_unused": ["bad: net 'X' reaches no entry"],
    "block_case": ["blocks 'good' and 'Good' differ only in case"],
    "description_exit": ["description_exit.py: the description called sys.exit(None)"],
    "description_interrupt": ["description_interrupt.py: KeyboardInterrupt"],
    # an infinite or huge value of every size kind, and each upper bound just past
    "fingers_infinite": ["bad, row 0, entry 'mos'", "fingers must be a whole number of at least 1, not inf"],
    "fingers_past_max": ["bad, row 0, entry 'mos'", "fingers = 1001 is above the largest of 1000"],
    "w_infinite": ["bad, row 0, entry 'mos'", "w must be a positive, finite size in um, not inf"],
    "w_past_max": ["bad, row 0, entry 'mos'", "w = 50.005 um is above the largest of 50 um"],
    "w_huge": ["bad, row 0, entry 'mos'", "w = 10000000.0 um is above the largest of 50 um"],
    "l_infinite": ["bad, row 0, entry 'mos'", "l must be a positive, finite size in um, not inf"],
    "l_past_max": ["bad, row 0, entry 'mos'", "l = 10.005 um is above the largest of 10 um"],
    "rows_past_max": ["bad, row 0, entry 'cap'", "rows = 65 is above the largest of 64"],
    "columns_infinite": ["bad, row 0, entry 'cap'", "columns must be a whole number of at least 1, not inf"],
    "gates_past_max": ["bad, row 0, entry 'cap'", "make 1001 gates, above the largest of 1000"],
    "mim_area_past_max": ["bad, row 0, entry 'cap'", "make 100010 um2 of MIM, above the largest of 100000 um2"],
    "segments_past_max": ["bad, row 0, entry 'res'", "segments = 65 is above the largest of 64"],
    "length_past_max": ["bad, row 0, entry 'res'", "l = 1000.005 um is above the largest of 1000 um"],
    "pitch_infinite": ["bad, row 0, entry 'ring'", "pitch must be a positive, finite size in um, not inf"],
    "widths_infinite": ["bad: net D: width must be a finite number in um, not inf"],
    "widths_past_max": ["bad: net D: width 10.005 um is above the router's largest of 10 um"],
    "tracks_infinite": ["bad: tracks must be a whole number of at least 1, not inf"],
    "tracks_past_max": ["bad: tracks = 65 is above the largest of 64"],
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
    names = build.load(CASES / "good.py")
    assert views(tmp_path) == sorted(name + suffix for name in names for suffix in (".gds", ".lef", ".spice"))
    netlist = {name: (tmp_path / "netlist" / f"{name}.spice").read_text() for name in names}
    assert "w=0.6u l=0.13u ng=2" in netlist["narrow"]
    assert "w=300u l=0.13u ng=1000" in netlist["many"]
    assert "w=50u l=0.13u ng=1" in netlist["wide"]
    assert "w=2u l=10u ng=2" in netlist["long"]
    assert netlist["gates"].count(" mosn_f10_w0p3_l0p13_sb\n") == 10 * 10
    assert netlist["mim"].count(" cap_cmim w=1.14u l=1.15u") == 64 * 64
    assert netlist["mim_area"].count(" cap_cmim w=50u l=100u") == 20
    assert netlist["resistor"].count(" rppd w=0.5u l=1000u") == 64
    assert " rppd w=1000u l=0.5u" in netlist["resistor_wide"]
    assert netlist["moscap_tall"].count(" mosn_f1_w0p3_l0p13_sb\n") == 64 * 15
    assert netlist["moscap_wide"].count(" mosn_f1_w0p3_l0p13_sb\n") == 15 * 64
    assert " cap_cmim w=1000u l=1.3u" in netlist["mim_long"]
    assert netlist["diodes"].count(" dantenna w=0.48u l=0.48u") == 1000
    assert " dantenna w=999.58u l=0.48u" in netlist["diode_wide"]
    assert " dantenna w=0.48u l=999.58u" in netlist["diode_long"]
    assert "ring_ptap_1000x1000_p0p5" in netlist["ring"]


def test_net_width_just_met_draws_its_track():
    placed = tile("wide_net", build.load(CASES / "good.py")["wide_net"])
    assert placed.pins["D"][0] == ("Metal2", placed.pins["D"][0][1])
    assert placed.pins["D"][0][1].height() == pytest.approx(tiler.WIDTH_MAX)


def test_tracks_just_met_build():
    assert tile("tracks", build.load(CASES / "good.py")["tracks"]).name == "tracks"


@pytest.mark.parametrize("names", [("good", "GOOD"), ("GOOD", "good")])
def test_block_names_that_differ_in_case_are_refused_in_either_order(names, tmp_path):
    block = build.load(CASES / "good.py")["good"]
    with pytest.raises(BuildError, match=f"blocks '{names[0]}' and '{names[1]}' differ only in case"):
        build.build({name: block for name in names}, tmp_path, [names[1]])
    assert views(tmp_path) == []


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


def snapshot(folder):
    return {path: (path.read_bytes(), path.stat().st_mtime_ns) for path in Path(folder).rglob("*") if path.is_file()}


@pytest.mark.parametrize("where", ["out", "out/sub", "out/gds"])
def test_out_that_is_or_lies_in_a_file_is_refused(where, tmp_path, capsys):
    file = tmp_path / "out"
    if where == "out/gds":
        file.mkdir()
        file = file / "gds"
    file.write_text("not a folder\n")
    assert build.main([str(CASES / "good.py"), "--out", str(tmp_path / where)]) == 1
    error = capsys.readouterr().err
    assert f"{file} is a file, not a folder" in error
    assert "nothing written" in error
    assert views(tmp_path) == ["gds" if where == "out/gds" else "out"]
    assert file.read_text() == "not a folder\n"


# a refusal of the whole description leaves an earlier build alone
@pytest.mark.parametrize("case", ["block_case", "description_exit", "description_interrupt", "no_blocks"])
def test_refused_description_keeps_earlier_views(case, tmp_path):
    build.build(build.load(CASES / "good.py"), tmp_path, ["good", "narrow"])
    before = snapshot(tmp_path)
    assert build.main([str(CASES / f"{case}.py"), "--out", str(tmp_path)]) == 1
    assert snapshot(tmp_path) == before


# a refused block loses its own views, and every other block keeps its earlier ones unwritten
def test_refused_block_removes_only_its_own_views(tmp_path):
    blocks = build.load(CASES / "good.py")
    build.build(blocks, tmp_path, ["good", "narrow"])
    kept = {path: value for path, value in snapshot(tmp_path).items() if path.stem == "good"}
    with pytest.raises(BuildError, match="narrow"):
        build.build(dict(blocks, narrow=dict(blocks["narrow"], nets=["X"])), tmp_path, ["good", "narrow"])
    assert snapshot(tmp_path) == kept


def failing(monkeypatch, block, error):
    """Make the LEF writer fail on one block, after the views of the others were drawn."""
    lef = build.lef

    def fail(placed, layout=None):
        if placed.name == block:
            raise error
        return lef(placed, layout)
    monkeypatch.setattr(build, "lef", fail)


def test_failed_write_moves_nothing_in(monkeypatch, tmp_path):
    out = tmp_path / "out"
    blocks = build.load(CASES / "good.py")
    build.build(blocks, out, ["good", "narrow"])
    kept = {path: value for path, value in snapshot(out).items() if path.stem == "good"}
    failing(monkeypatch, "narrow", KeyError("X"))
    with pytest.raises(BuildError, match="narrow: writing its views failed: KeyError: 'X'"):
        build.build(blocks, out, ["good", "narrow", "wide"])
    assert snapshot(out) == kept
    assert [path.name for path in tmp_path.iterdir()] == ["out"]


@pytest.mark.parametrize("error", [KeyboardInterrupt(), SystemExit(0)], ids=["interrupt", "exit"])
def test_interrupted_write_leaves_nothing(error, monkeypatch, tmp_path):
    failing(monkeypatch, "narrow", error)
    with pytest.raises(type(error)):
        build.build(build.load(CASES / "good.py"), tmp_path / "out", ["good", "narrow"])
    assert list(tmp_path.iterdir()) == []


def test_views_are_written_beside_out_first(monkeypatch, tmp_path):
    folders, stage = [], build.stage
    monkeypatch.setattr(build, "stage", lambda placed, folder: folders.append(Path(folder)) or stage(placed, folder))
    out = tmp_path / "out"
    build.build(build.load(CASES / "good.py"), out, ["good"])
    assert folders[0].parent == tmp_path
    assert not folders[0].exists()
    assert views(tmp_path) == ["good.gds", "good.lef", "good.spice"]


def test_out_below_missing_folders_is_made_only_on_success(tmp_path, capsys):
    out = tmp_path / "a" / "b"
    assert build.main([str(CASES / "net_unused.py"), "--out", str(out)]) == 1
    assert list(tmp_path.iterdir()) == []
    assert build.main([str(CASES / "good.py"), "--out", str(out), "--cell", "good"]) == 0
    assert views(out) == ["good.gds", "good.lef", "good.spice"]
    assert views(tmp_path / "a") == views(out)


# size ceilings of each record, just met and just past
def diode(fingers=1, w=0.48, l=0.48):
    return DiodeArray(SG13G2, "dantenna", fingers, w, l, 0.5, nets=("PAD", "VSS", "VSS"))


def inverter(fingers):
    return Inverter(SG13G2, (fingers, 1.0, 0.13), (1, 2.0, 0.13)).plan


BOUNDS = [
    ("mos fingers", lambda value: MosFingers(SG13G2, "nmos", value, 0.3, 0.13), 1000, 1001,
     "fingers = 1001 is above the largest of 1000"),
    ("mos w", lambda value: MosFingers(SG13G2, "nmos", 1, value, 0.13), 50.0, 50.005,
     "w = 50.005 um is above the largest of 50 um"),
    ("mos l", lambda value: MosFingers(SG13G2, "pmos", 1, 1.0, value), 10.0, 10.005,
     "l = 10.005 um is above the largest of 10 um"),
    ("inverter fingers", inverter, 1000, 1001, "nmos: fingers = 1001 is above the largest of 1000"),
    ("moscap rows", lambda value: MosCapArray(SG13G2, value, 1, 1, 1.0, 1.0), 64, 65,
     "rows = 65 is above the largest of 64"),
    ("moscap columns", lambda value: MosCapArray(SG13G2, 1, value, 1, 1.0, 1.0), 64, 65,
     "columns = 65 is above the largest of 64"),
    ("moscap gates", lambda value: MosCapArray(SG13G2, *value, 1.0, 1.0), (10, 10, 10), (7, 11, 13),
     "7 x 11 units of 13 fingers make 1001 gates"),
    ("moscap unit w", lambda value: MosCapArray(SG13G2, 1, 1, 1, value, 1.0), 50.0, 50.005,
     "unit: w = 50.005 um is above the largest of 50 um"),
    ("mim rows", lambda value: MimCapArray(SG13G2, value, 1, 5.0, 5.0), 64, 65, "rows = 65 is above the largest of 64"),
    ("mim columns", lambda value: MimCapArray(SG13G2, 1, value, 5.0, 5.0), 64, 65,
     "columns = 65 is above the largest of 64"),
    ("mim area", lambda value: MimCapArray(SG13G2, 4, 5, value, 100.0), 50.0, 50.005,
     "make 100010 um2 of MIM, above the largest of 100000 um2"),
    ("mim w", lambda value: MimCapArray(SG13G2, 1, 1, value, 1.3), 1000.0, 1000.005,
     "w = 1000.005 um is above the largest of 1000 um"),
    ("resistor segments", lambda value: Resistor(SG13G2, value, 0.5, 5.0), 64, 65,
     "segments = 65 is above the largest of 64"),
    ("resistor w", lambda value: Resistor(SG13G2, 1, value, 5.0), 1000.0, 1000.005,
     "w = 1000.005 um is above the largest of 1000 um"),
    ("resistor l", lambda value: Resistor(SG13G2, 1, 0.5, value), 1000.0, 1000.005,
     "l = 1000.005 um is above the largest of 1000 um"),
    ("diode fingers", lambda value: diode(fingers=value), 1000, 1001, "fingers = 1001 is above the largest of 1000"),
    # the ring round a finger is 0.42 um wider than it, and reaches 1 mm first
    ("diode w", lambda value: diode(w=value), 999.58, 999.585, "ring: width = 1000.005 um is above the largest"),
    ("diode l", lambda value: diode(l=value), 999.58, 999.585, "ring: height = 1000.005 um is above the largest"),
    ("ring width", lambda value: GuardRing(SG13G2, "ptap", value, 5.0, 0.5), 1000.0, 1000.005,
     "width = 1000.005 um is above the largest of 1000 um"),
    ("ring height", lambda value: GuardRing(SG13G2, "ntap", 5.0, value, 0.5), 1000.0, 1000.005,
     "height = 1000.005 um is above the largest of 1000 um"),
]


@pytest.mark.parametrize("make, inside, past, words", [case[1:] for case in BOUNDS], ids=[case[0] for case in BOUNDS])
def test_size_ceiling(make, inside, past, words):
    make(inside)
    with pytest.raises(BuildError, match=re.escape(words)):
        make(past)


INFINITE = [
    ("mos fingers", lambda value: MosFingers(SG13G2, "nmos", value, 1.0, 0.13), "fingers must be a whole number"),
    ("mos w", lambda value: MosFingers(SG13G2, "nmos", 1, value, 0.13), "w must be a positive, finite size"),
    ("mos l", lambda value: MosFingers(SG13G2, "nmos", 1, 1.0, value), "l must be a positive, finite size"),
    ("moscap rows", lambda value: MosCapArray(SG13G2, value, 1, 1, 1.0, 1.0), "rows must be a whole number"),
    ("mim columns", lambda value: MimCapArray(SG13G2, 1, value, 5.0, 5.0), "columns must be a whole number"),
    ("mim l", lambda value: MimCapArray(SG13G2, 1, 1, 5.0, value), "l must be a positive, finite size"),
    ("resistor segments", lambda value: Resistor(SG13G2, value, 0.5, 5.0), "segments must be a whole number"),
    ("resistor w", lambda value: Resistor(SG13G2, 1, value, 5.0), "w must be a positive, finite size"),
    ("diode fingers", lambda value: diode(fingers=value), "fingers must be a whole number"),
    ("diode l", lambda value: diode(l=value), "l must be a positive, finite size"),
    ("diode pitch", lambda value: DiodeArray(SG13G2, "dantenna", 1, 1.0, 1.0, value, nets=("PAD", "VSS", "VSS")),
     "pitch must be a positive, finite size"),
    ("ring width", lambda value: GuardRing(SG13G2, "ptap", value, 5.0, 0.5), "width must be a positive, finite size"),
    ("ring height", lambda value: GuardRing(SG13G2, "ptap", 5.0, value, 0.5), "height must be a positive, finite size"),
]


@pytest.mark.parametrize("value", [math.inf, -math.inf, 10 ** 400], ids=["inf", "minus_inf", "huge_int"])
@pytest.mark.parametrize("make, words", [case[1:] for case in INFINITE], ids=[case[0] for case in INFINITE])
def test_infinite_or_huge_size_is_refused(make, words, value):
    if isinstance(value, int):
        words = "is above the largest of"
    with pytest.raises(BuildError, match=re.escape(words)):
        make(value)


def test_infinite_size_is_off_the_grid():
    assert not SG13G2.on_grid(math.inf)
    assert not SG13G2.on_grid(math.nan)
    assert not SG13G2.on_grid(10 ** 400)
    assert SG13G2.on_grid(1000.0)


@pytest.mark.parametrize("width", [math.inf, -math.inf, math.nan, 10 ** 400])
def test_infinite_or_huge_net_width_is_refused(width):
    block = dict(build.load(CASES / "good.py")["good"], widths={"D": width})
    with pytest.raises(BuildError, match="good: net D: width"):
        tile("good", block)


def test_huge_track_count_is_refused():
    block = dict(build.load(CASES / "good.py")["good"], tracks=10 ** 400)
    with pytest.raises(BuildError, match="good: tracks = 1000* is above the largest of 64"):
        tile("good", block)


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
    build.build(build.load(CASES / "good.py"), tmp_path, ["good", "narrow"])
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


def test_block_named_as_another_blocks_cell_in_either_order(tmp_path):
    blocks = build.load(CASES / "block_is_other_cell.py")
    for order in (list(blocks), list(blocks)[::-1]):
        with pytest.raises(BuildError, match="Mosn_f2_w1_l0p13: the block name is also the cell name"):
            build.build({name: blocks[name] for name in order}, tmp_path / "out")
        assert views(tmp_path) == []


@pytest.mark.xfail(strict=True, reason="the views are moved in one rename a file, so an interrupt between two "
                                       "renames leaves part of the build in place")
def test_interrupt_while_moving_views_in_leaves_all_or_nothing(tmp_path, monkeypatch):
    moved = []
    real = os.replace

    def replace(source, target):
        if moved:
            raise KeyboardInterrupt
        moved.append(target)
        real(source, target)

    monkeypatch.setattr(build.os, "replace", replace)
    with pytest.raises(KeyboardInterrupt):
        build.main([str(CASES / "good.py"), "--out", str(tmp_path / "out")])
    assert views(tmp_path / "out") in ([], ["good.gds", "good.lef", "good.spice", "narrow.gds", "narrow.lef",
                                            "narrow.spice"])
