import dataclasses
import re
import subprocess
import sys
from functools import cache
from pathlib import Path

import klayout.db as db
import pytest

from viefold import build, kit as kits, ringcheck
from viefold.primitives import DiodeArray, GuardRing
from viefold.primitives.common import PlacedCell, add_rings
from viefold.tiler import tile

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "ringcheck"
RINGS = CASES / "rings.py"
DESIGN = ROOT / "designs" / "uwb_emitter" / "cells.py"
KIT = kits.load("ihp-sg13g2")
CUT = KIT.rule("Cnt.a")
GRID = KIT.grid


@cache
def limits():
    return ringcheck.limits(KIT)


def tap():
    return limits().tap


# Test rings put their cuts 0.30 um apart (a 0.46 um centre pitch), so one missing cut leaves
# 0.76 um, past the limit.
GAP = 0.30
DENSE = KIT.rule("Cnt.b")


def box(x0, y0, x1, y1):
    return db.DBox(KIT.snap(x0), KIT.snap(y0), KIT.snap(x1), KIT.snap(y1))


def paint(cell, name, region):
    cell.shapes(cell.layout().layer(*KIT.layer(name))).insert(region)


def side_cuts(length, gap, first=None):
    """Distances of cut centres along one side, between its two corner cuts."""
    centres, cursor, step = [], CUT / 2, gap if first is None else first
    while cursor + step + CUT <= length - CUT / 2 + 1e-9:
        centres.append(cursor + step + CUT / 2)
        cursor += step + CUT
        step = gap
    return centres


def ring(cell, left=0.0, bottom=0.0, right=6.0, top=4.0, kind="ptap", width=None, gap=GAP, first=None,
         drop=(), cut_away=(), corners=True, metal=True, implant=True):
    """Draw one ring. first gives the first gap on a side, drop removes (side, index) cuts, cut_away removes Activ."""
    width = tap() if width is None else width
    dbu = cell.layout().dbu
    x0, y0, x1, y1 = left + width / 2, bottom + width / 2, right - width / 2, top - width / 2
    loop = [box(left, bottom, right, bottom + width), box(right - width, bottom, right, top),
            box(left, top - width, right, top), box(left, bottom, left + width, top)]
    annulus = db.Region()
    for piece in loop:
        annulus.insert(piece.to_itype(dbu))
    activ = annulus.dup()
    for piece in cut_away:
        activ -= db.Region(piece.to_itype(dbu))
    paint(cell, "Activ", activ)
    if metal:
        paint(cell, "Metal1", annulus)

    # cuts on the centre line, with one on each corner
    sides = {"bottom": ((x0, y0), (1, 0), x1 - x0), "right": ((x1, y0), (0, 1), y1 - y0),
             "top": ((x1, y1), (-1, 0), x1 - x0), "left": ((x0, y1), (0, -1), y1 - y0)}
    centres = [(x0, y0), (x1, y0), (x1, y1), (x0, y1)] if corners else []
    for name, ((start_x, start_y), (step_x, step_y), length) in sides.items():
        for index, distance in enumerate(side_cuts(length, gap, (first or {}).get(name))):
            if (name, index) not in drop:
                centres.append((start_x + step_x * distance, start_y + step_y * distance))
    cuts = db.Region()
    for x, y in centres:
        cuts.insert(box(x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2).to_itype(dbu))
    paint(cell, "Cont", cuts)

    # implant or well
    if implant and kind == "ptap":
        enclosure = KIT.rule("pSD.c1")
        outer = box(left - enclosure, bottom - enclosure, right + enclosure, top + enclosure).to_itype(dbu)
        inner = box(left + width + enclosure, bottom + width + enclosure,
                    right - width - enclosure, top - width - enclosure).to_itype(dbu)
        paint(cell, "pSD", db.Region(outer) - db.Region(inner))
    elif implant and kind == "ntap":
        enclosure = KIT.rule("NW.c")
        paint(cell, "NWell", db.Region(box(left - enclosure, bottom - enclosure,
                                           right + enclosure, top + enclosure).to_itype(dbu)))
    return box(left, bottom, right, top)


def layout_with(*drawings, name="top"):
    layout = db.Layout()
    layout.dbu = KIT.dbu
    cell = layout.create_cell(name)
    for drawing in drawings:
        drawing(cell)
    return layout


def write(folder, name, *drawings, top="top"):
    path = folder / f"{name}.gds"
    layout_with(*drawings, name=top).write(str(path))
    return path


def run(paths, capsys, *options):
    code = ringcheck.main([str(path) for path in paths] + list(options))
    captured = capsys.readouterr()
    return code, captured.out.splitlines(), captured.err


def figure(lines):
    last = lines[-1]
    assert last.startswith("open_count = "), lines
    return int(last.split("=")[1])


def judge(tmp_path, capsys, *drawings):
    code, lines, err = run([write(tmp_path, "case", *drawings)], capsys)
    assert code == 0, err
    return figure(lines), lines


def figures(lines):
    return {found[1]: int(found[2]) for found in map(re.compile(r"(\w+) = (-?\d+)\Z").match, lines) if found}


def count(tmp_path, capsys, block, *drawings, options=()):
    """Check a GDS whose top cell is BLOCK against the rings that block's records hold."""
    path = write(tmp_path, block, *drawings, top=block)
    code, lines, err = run([path], capsys, "--description", str(RINGS), "--cell", block, *options)
    assert code == 0, err
    return figures(lines), lines


def body_tap(cell):
    paint(cell, "Activ", db.Region(box(0.0, 0.0, 2.0, 0.3).to_itype(KIT.dbu)))
    paint(cell, "pSD", db.Region(box(-0.03, -0.03, 2.03, 0.33).to_itype(KIT.dbu)))


def second(cell, **options):
    ring(cell, left=10.0, right=16.0, **options)


# closed rings
def test_closed_ptap_ring_passes(tmp_path, capsys):
    count, lines = judge(tmp_path, capsys, ring)
    assert count == 0
    assert lines[-2].endswith("taps 1, rings 1, failed 0")


def test_closed_ntap_ring_passes(tmp_path, capsys):
    count, lines = judge(tmp_path, capsys, lambda cell: ring(cell, kind="ntap"))
    assert count == 0
    assert lines[-2].endswith("rings 1, failed 0")


def test_ring_from_subcells_passes_flattened(tmp_path, capsys):
    def split(cell):
        layout = cell.layout()
        scratch = layout.create_cell("scratch")
        ring(scratch)
        for name in ("Activ", "Cont", "Metal1", "pSD"):
            child = layout.create_cell(f"ring_{name}")
            index = layout.layer(*KIT.layer(name))
            child.shapes(index).insert(scratch.shapes(index))
            cell.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Vector(1000, 2000))))
        layout.delete_cell(scratch.cell_index())

    count, lines = judge(tmp_path, capsys, split)
    assert count == 0
    assert lines[-2].endswith("taps 1, rings 1, failed 0")


# open rings and missing contacts
def test_ring_with_gap_fails(tmp_path, capsys):
    count, lines = judge(tmp_path, capsys, lambda cell: ring(cell, cut_away=[box(2.8, -0.1, 3.2, 0.5)]))
    assert count == 1
    assert "cell top: ptap ring (0.000, 0.000) to (6.000, 4.000) um: not a closed loop of Activ (open ring)" in lines[0]


def test_ring_missing_one_contact_fails(tmp_path, capsys):
    count, lines = judge(tmp_path, capsys, lambda cell: ring(cell, drop=[("top", 3)]))
    assert count == 1
    stretch = 2 * GAP + CUT
    assert f"{stretch:.3f} um of centre line without a contact" in lines[0]
    assert len(lines) == 3


def test_ntap_ring_missing_one_contact_fails(tmp_path, capsys):
    count, lines = judge(tmp_path, capsys, lambda cell: ring(cell, kind="ntap", drop=[("left", 0)]))
    assert count == 1
    assert "ntap ring" in lines[0] and "without a contact" in lines[0]


def test_ring_missing_corner_contact_fails(tmp_path, capsys):
    # at the dense pitch the stretch round the corner stays inside the limit, so only the corner rule sees it
    def dense(cell):
        ring(cell, gap=DENSE, corners=False)
        for x, y in ((5.85, 0.15), (5.85, 3.85), (0.15, 3.85)):
            paint(cell, "Cont", db.Region(box(x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2).to_itype(KIT.dbu)))

    count, lines = judge(tmp_path, capsys, dense)
    assert count == 1
    assert lines[0].endswith("no contact in the lower left corner square")


def test_ring_without_contacts_fails(tmp_path, capsys):
    def bare(cell):
        ring(cell)
        cell.shapes(cell.layout().layer(*KIT.layer("Cont"))).clear()

    count, lines = judge(tmp_path, capsys, bare)
    assert count == 1
    assert "no contact on the loop's centre line (18.800 um)" in lines[0]


# the pitch limit
@pytest.mark.parametrize("extra, failed", [(0.0, 0), (GRID, 1)], ids=["at_limit", "grid_step_over"])
def test_stretch_at_limit(extra, failed, tmp_path, capsys):
    stretch = KIT.snap(limits().pitch + extra)
    count, lines = judge(tmp_path, capsys, lambda cell: ring(cell, first={"bottom": stretch}))
    assert count == failed
    if failed:
        assert f"{stretch:.3f} um of centre line without a contact, from (0.230, 0.150) to" in lines[0]


@pytest.mark.parametrize("longer", ["bottom", "top"])
def test_longest_stretch_is_reported(longer, tmp_path, capsys):
    shorter = "top" if longer == "bottom" else "bottom"
    count, lines = judge(tmp_path, capsys, lambda cell: ring(cell, first={longer: 0.8, shorter: 0.6}))
    assert count == 1
    assert "2 stretches over" in lines[0] and "the longest 0.800 um" in lines[0]


# one good and one bad ring in a cell
@pytest.mark.parametrize("bad_first", [True, False], ids=["bad_first", "bad_second"])
def test_good_and_bad_ring_in_one_cell(bad_first, tmp_path, capsys):
    def good(cell):
        ring(cell, left=10.0 if bad_first else 0.0, right=16.0 if bad_first else 6.0)

    def bad(cell):
        left = 0.0 if bad_first else 10.0
        ring(cell, left=left, right=left + 6.0, drop=[("bottom", 2)])

    drawings = (bad, good) if bad_first else (good, bad)
    count, lines = judge(tmp_path, capsys, *drawings)
    assert count == 1
    where = "(0.000, 0.000) to (6.000, 4.000)" if bad_first else "(10.000, 0.000) to (16.000, 4.000)"
    assert f"ptap ring {where} um:" in lines[0]
    assert lines[-2].endswith("taps 2, rings 2, failed 1")


# the rest of the contract
@pytest.mark.parametrize("narrower, failed", [(0.0, 0), (GRID, 1)], ids=["tap_wide", "grid_step_narrower"])
def test_ring_width(narrower, failed, tmp_path, capsys):
    width = KIT.snap(tap() - narrower)
    count, lines = judge(tmp_path, capsys, lambda cell: ring(cell, width=width))
    assert count == failed
    if failed:
        assert f"the left side is {width:.3f} um wide, narrower than a tap ({tap():.3f} um)" in lines[0]


def test_ring_without_metal_fails(tmp_path, capsys):
    count, lines = judge(tmp_path, capsys, lambda cell: ring(cell, metal=False))
    assert count == 1
    assert "Metal1 does not cover the whole loop" in lines[0]


def test_ptap_ring_partly_in_nwell_fails(tmp_path, capsys):
    def well(cell):
        ring(cell)
        paint(cell, "NWell", db.Region(box(5.0, -1.0, 8.0, 5.0).to_itype(KIT.dbu)))

    count, lines = judge(tmp_path, capsys, well)
    assert count == 1
    assert "the ring reaches into NWell" in lines[0]


def test_ptap_ring_partly_without_psd_fails(tmp_path, capsys):
    def short(cell):
        ring(cell)
        index = cell.layout().layer(*KIT.layer("pSD"))
        region = db.Region(cell.shapes(index)) - db.Region(box(2.0, -1.0, 3.0, 1.0).to_itype(KIT.dbu))
        cell.shapes(index).clear()
        cell.shapes(index).insert(region)

    count, lines = judge(tmp_path, capsys, short)
    assert count == 1
    assert "pSD does not cover the whole ring" in lines[0]


def test_ring_with_two_loops_fails(tmp_path, capsys):
    def bar(cell):
        ring(cell)
        paint(cell, "Activ", db.Region(box(2.85, 0.0, 3.15, 4.0).to_itype(KIT.dbu)))

    count, lines = judge(tmp_path, capsys, bar)
    assert count == 1
    assert "not one loop of Activ (2 holes)" in lines[0]


# what is not a ring
def test_body_tap_and_diodes_are_not_rings(tmp_path, capsys):
    def devices(cell):
        dbu = KIT.dbu

        def draw(name, *boxes):
            paint(cell, name, db.Region([piece.to_itype(dbu) for piece in boxes]))

        # NMOS with an L-shaped active, and its rectangular body tap under pSD
        draw("Activ", box(0.0, 0.0, 2.0, 1.0), box(0.0, 1.0, 0.5, 2.0), box(0.0, -1.0, 2.0, -0.7))
        draw("GatPoly", box(0.9, -0.2, 1.03, 1.2))
        draw("pSD", box(-0.03, -1.03, 2.03, -0.67))
        # an open n+ loop on the substrate, as a dantenna
        ring(cell, left=4.0, right=8.0, implant=False, cut_away=[box(5.0, -0.1, 5.4, 0.5)])
        # an open p+ loop in NWell, as a dpantenna
        ring(cell, left=10.0, right=14.0, cut_away=[box(11.0, -0.1, 11.4, 0.5)])
        draw("NWell", box(9.0, -1.0, 15.0, 5.0))

    count, lines = judge(tmp_path, capsys, devices)
    assert count == 0
    assert lines[-2].endswith("taps 1, rings 0, failed 0")


# inputs that cannot be judged
def test_missing_file_fails(tmp_path, capsys):
    good = write(tmp_path, "good", ring)
    code, lines, err = run([good, tmp_path / "absent.gds"], capsys)
    assert code == 2
    assert "absent.gds: no such file" in err
    assert not any(line.startswith("open_count") for line in lines)


@pytest.mark.parametrize("content", [b"", b"garbled, not a stream\n" * 20], ids=["empty", "text"])
def test_garbled_gds_fails(content, tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    code, lines, err = run([path], capsys)
    assert code == 2
    assert "garbled.gds: not a GDS file" in err
    assert lines == []


def test_truncated_gds_fails(tmp_path, capsys):
    whole = write(tmp_path, "whole", ring).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[:len(whole) // 2])
    code, lines, err = run([path], capsys)
    assert code == 2
    assert "truncated.gds: unreadable GDS" in err
    assert lines == []


def test_gds_without_top_cell_fails(tmp_path, capsys):
    path = tmp_path / "empty.gds"
    layout = db.Layout()
    layout.dbu = KIT.dbu
    layout.write(str(path))
    code, lines, err = run([path], capsys)
    assert code == 2
    assert "empty.gds: no top cell" in err


def test_unknown_kit_fails(tmp_path, capsys):
    code, lines, err = run([write(tmp_path, "good", ring)], capsys, "--kit", "nokit")
    assert code == 2
    assert "kit 'nokit' is not supported" in err
    assert lines == []


def test_missing_pitch_limit_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(kits, "load", lambda name: dataclasses.replace(KIT, ring_pitch_max=None))
    code, lines, err = run([write(tmp_path, "good", ring)], capsys)
    assert code == 2
    assert "kit ihp-sg13g2 gives no guard-ring pitch limit" in err
    assert lines == []


# the figure
def test_figure_sums_over_files(tmp_path, capsys):
    one = write(tmp_path, "one", lambda cell: ring(cell, drop=[("top", 1)]))
    two = write(tmp_path, "two", lambda cell: ring(cell, drop=[("top", 1)]),
                lambda cell: ring(cell, left=10.0, right=16.0, cut_away=[box(12.0, 3.5, 12.4, 4.1)]))
    good = write(tmp_path, "good", ring)
    code, lines, err = run([one, good, two], capsys)
    assert code == 0
    assert figure(lines) == 3


@pytest.mark.parametrize("drop, code", [((), 0), ((("right", 0),), 1)], ids=["good", "bad"])
def test_require_zero(drop, code, tmp_path, capsys):
    path = write(tmp_path, "case", lambda cell: ring(cell, drop=drop))
    found, lines, err = run([path], capsys, "--require-zero")
    assert found == code
    assert figure(lines) == code


# the extracted netlist that the sign-off hands over
@pytest.mark.parametrize("subckt, code", [("TOP", 0), ("other", 2)], ids=["same_cell", "other_cell"])
def test_netlist_must_hold_the_top_cell(subckt, code, tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f"* extracted\n.subckt {subckt} A\n.ends\n")
    found, lines, err = run([write(tmp_path, "good", ring)], capsys, "--netlist", str(netlist))
    assert found == code
    if code:
        assert "top cell top is not a subcircuit of" in err
        assert lines == []
    else:
        assert figure(lines) == 0


@pytest.mark.parametrize("text", [None, "* no subcircuit here\n"], ids=["missing", "no_subckt"])
def test_unusable_netlist_fails(text, tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    if text is not None:
        netlist.write_text(text)
    code, lines, err = run([write(tmp_path, "good", ring)], capsys, "--netlist", str(netlist))
    assert code == 2
    assert ("no such netlist" if text is None else "no .subckt in the netlist") in err
    assert lines == []


def test_netlist_takes_one_gds(tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt top A\n.ends\n")
    good = write(tmp_path, "good", ring)
    with pytest.raises(SystemExit) as stop:
        ringcheck.main([str(good), str(good), "--netlist", str(netlist)])
    assert stop.value.code == 2
    assert "--netlist takes exactly one GDS" in capsys.readouterr().err


def test_command_line(tmp_path):
    path = write(tmp_path, "case", lambda cell: ring(cell, drop=[("bottom", 0)]))
    done = subprocess.run([sys.executable, "-m", "viefold.ringcheck", str(path)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[-1] == "open_count = 1"


# ntap rings, mixed rings and loops that are not rectangles
def test_ntap_ring_partly_outside_nwell_fails(tmp_path, capsys):
    def short(cell):
        ring(cell, kind="ntap", implant=False)
        paint(cell, "NWell", db.Region(box(-1.0, -1.0, 4.0, 5.0).to_itype(KIT.dbu)))

    count_open, lines = judge(tmp_path, capsys, short)
    assert count_open == 1
    assert lines[0].endswith("ntap ring (0.000, 0.000) to (6.000, 4.000) um: the ring reaches out of NWell")


def test_psd_over_part_of_ntap_ring_fails(tmp_path, capsys):
    def implant(cell):
        ring(cell, kind="ntap")
        paint(cell, "pSD", db.Region(box(2.0, -1.0, 3.0, 1.0).to_itype(KIT.dbu)))

    count_open, lines = judge(tmp_path, capsys, implant)
    assert count_open == 1
    assert lines[0].endswith("ntap ring (0.000, 0.000) to (6.000, 4.000) um: pSD over part of the ring")


def test_ring_of_mixed_ptap_and_ntap_fails(tmp_path, capsys):
    def halves(cell):
        ring(cell, implant=False)
        paint(cell, "pSD", db.Region(box(-1.0, -1.0, 3.0, 5.0).to_itype(KIT.dbu)))
        paint(cell, "NWell", db.Region(box(3.0, -1.0, 7.0, 5.0).to_itype(KIT.dbu)))

    count_open, lines = judge(tmp_path, capsys, halves)
    assert count_open == 1
    assert lines[0].endswith("mixed tap ring (0.000, 0.000) to (6.000, 4.000) um: part ptap and part ntap")


def l_shaped_ring(cell):
    dbu, enclosure = KIT.dbu, round(KIT.rule("pSD.c1") / KIT.dbu)
    outer = db.Region([box(0.0, 0.0, 6.0, 3.0).to_itype(dbu), box(0.0, 0.0, 3.0, 6.0).to_itype(dbu)]).merged()
    inner = outer.sized(-round(tap() / dbu))
    paint(cell, "Activ", outer - inner)
    paint(cell, "Metal1", outer - inner)
    paint(cell, "pSD", outer.sized(enclosure) - inner.sized(-enclosure))


def test_l_shaped_ring_fails(tmp_path, capsys):
    count_open, lines = judge(tmp_path, capsys, l_shaped_ring)
    assert count_open == 1
    assert lines[0].endswith("ptap ring (0.000, 0.000) to (6.000, 6.000) um: not a rectangular loop of Activ")


# the ring count
def test_records_give_their_ring_counts():
    blocks = build.load(RINGS)
    assert {name: add_rings(placement.record.tap_rings() for placement in tile(name, block).placements)
            for name, block in blocks.items()} == {"none": {}, "one": {"ptap": 1}, "two": {"ptap": 2},
                                                   "ntap": {"ntap": 1}}
    assert GuardRing(KIT, "ntap", 5.0, 3.0, 0.5, nets=("VCC",)).tap_rings() == {"ntap": 1}
    assert DiodeArray(KIT, "dantenna", 2, 1.0, 6.3, 0.5, nets=("PAD", "VSS", "VSS")).tap_rings() == {"ptap": 1}
    assert DiodeArray(KIT, "dpantenna", 2, 1.0, 6.3, 0.5, nets=("PAD", "VCC", "VSS")).tap_rings() == {"ntap": 1,
                                                                                                       "ptap": 1}


def test_placed_cell_counts_every_placement():
    guard = GuardRing(KIT, "ptap", 5.0, 3.0, 0.5, nets=("VSS",))

    class Twice(PlacedCell):
        plan = ([(guard, db.DCplxTrans()), (guard, db.DCplxTrans(db.DVector(20.0, 0.0)))], [], {})

    assert Twice().tap_rings() == {"ptap": 2}


@pytest.mark.parametrize("block, drawings, found", [
    ("one", (ring,), (1, 1, 0)),
    ("two", (ring, second), (2, 2, 0)),
    ("none", (body_tap,), (0, 0, 0)),
], ids=["one_of_one", "two_of_two", "none_of_none"])
def test_count_just_met_passes(block, drawings, found, tmp_path, capsys):
    values, lines = count(tmp_path, capsys, block, *drawings, options=("--require-zero",))
    assert (values["expected_count"], values["closed_count"], values["open_count"]) == found
    assert lines[-4].endswith(f"failed 0, closed {found[1]} of {found[0]}")
    assert lines[-3:] == [f"expected_count = {found[0]}", f"closed_count = {found[1]}", "open_count = 0"]


def test_no_ring_when_one_is_expected_fails(tmp_path, capsys):
    values, lines = count(tmp_path, capsys, "one", body_tap)
    assert values == {"expected_count": 1, "closed_count": 0, "open_count": 1}
    assert lines[0].endswith("one.gds: block one: 0 closed ptap rings found, the records hold 1")


def test_empty_top_cell_when_one_is_expected_fails(tmp_path, capsys):
    values, lines = count(tmp_path, capsys, "one")
    assert values["open_count"] == 1


@pytest.mark.parametrize("drawn", ["left", "right"])
def test_one_of_two_rings_fails(drawn, tmp_path, capsys):
    values, lines = count(tmp_path, capsys, "two", ring if drawn == "left" else second)
    assert values == {"expected_count": 2, "closed_count": 1, "open_count": 1}
    assert lines[0].endswith("block two: 1 closed ptap ring found, the records hold 2")


# A closed loop that the records do not hold fails too: either a record's count is wrong or taps
# have merged into a loop, and a surplus would hide a missing ring in the same block.
@pytest.mark.parametrize("block, drawings, expected", [("one", (ring, second), 1), ("none", (ring,), 0)],
                         ids=["two_of_one", "one_of_none"])
def test_more_rings_than_the_records_hold_fails(block, drawings, expected, tmp_path, capsys):
    values, lines = count(tmp_path, capsys, block, *drawings)
    closed = expected + 1
    assert values == {"expected_count": expected, "closed_count": closed, "open_count": 1}
    assert lines[0].endswith(f"block {block}: {closed} closed ptap ring{'s' if closed > 1 else ''} found, "
                             f"the records hold {expected}")


@pytest.mark.parametrize("block, kind", [("one", "ntap"), ("ntap", "ptap")], ids=["ntap_for_ptap", "ptap_for_ntap"])
def test_ring_of_the_wrong_kind_fails(block, kind, tmp_path, capsys):
    values, lines = count(tmp_path, capsys, block, lambda cell: ring(cell, kind=kind))
    assert values == {"expected_count": 1, "closed_count": 1, "open_count": 2}
    other = "ptap" if kind == "ntap" else "ntap"
    assert sorted(line.split(": ", 1)[1] for line in lines[:2]) == sorted([
        f"block {block}: 1 closed {kind} ring found, the records hold 0",
        f"block {block}: 0 closed {other} rings found, the records hold 1"])


def test_open_ring_counts_once(tmp_path, capsys):
    values, lines = count(tmp_path, capsys, "one", lambda cell: ring(cell, cut_away=[box(2.8, -0.1, 3.2, 0.5)]))
    assert values == {"expected_count": 1, "closed_count": 0, "open_count": 1}
    assert "not a closed loop of Activ (open ring)" in lines[0]
    assert lines[1].endswith("block one: 0 closed ptap rings found, the records hold 1")


def test_bad_closed_ring_counts_once(tmp_path, capsys):
    values, lines = count(tmp_path, capsys, "one", l_shaped_ring)
    assert values == {"expected_count": 1, "closed_count": 1, "open_count": 1}


@pytest.mark.parametrize("block, drawing", [
    ("one", lambda cell: ring(cell, cut_away=[box(-0.1, -0.1, 0.4, 0.4), box(5.6, -0.1, 6.1, 0.4),
                                              box(5.6, 3.6, 6.1, 4.1), box(-0.1, 3.6, 0.4, 4.1)])),
    ("one", lambda cell: ring(cell, implant=False)),
    ("one", lambda cell: ring(cell, kind="ntap", implant=False)),
    ("one", lambda cell: (ring(cell, kind="ntap"), paint(cell, "pSD", db.Region(box(-1.0, -1.0, 7.0, 5.0).to_itype(KIT.dbu))))),
    ("one", lambda cell: (ring(cell), paint(cell, "NWell", db.Region(box(-1.0, -1.0, 7.0, 5.0).to_itype(KIT.dbu))))),
    ("one", lambda cell: (ring(cell), paint(cell, "GatPoly", db.Region(box(2.9, -0.2, 3.03, 0.5).to_itype(KIT.dbu))))),
], ids=["cut_at_every_corner", "ptap_without_psd", "ntap_outside_nwell", "ntap_under_psd", "ptap_in_nwell",
        "touched_by_gatpoly"])
def test_count_finds_rings_that_read_as_no_tap(block, drawing, tmp_path, capsys):
    values, lines = count(tmp_path, capsys, block, drawing)
    assert values == {"expected_count": 1, "closed_count": 0, "open_count": 1}


@pytest.mark.parametrize("drawings, code", [((ring, second), 0), ((ring,), 1)], ids=["met", "short"])
def test_require_zero_with_count(drawings, code, tmp_path, capsys):
    path = write(tmp_path, "two", *drawings, top="two")
    found, lines, err = run([path], capsys, "--description", str(RINGS), "--cell", "two", "--require-zero")
    assert found == code
    assert figures(lines)["open_count"] == code
    assert ("guard rings failed" in err) == bool(code)


def test_count_sums_over_files_by_top_cell(tmp_path, capsys):
    one = write(tmp_path, "a", ring, second, top="one")
    two = write(tmp_path, "b", ring, top="two")
    none = write(tmp_path, "c", body_tap, top="none")
    code, lines, err = run([one, two, none], capsys, "--description", str(RINGS))
    assert code == 0, err
    assert figures(lines) == {"expected_count": 3, "closed_count": 3, "open_count": 2}


@pytest.mark.parametrize("block", ["dant_f2", "dpant_f2", "ring_bare", "supply_clamp", "moscap_2x2", "tgpair_f1"])
def test_built_blocks_meet_their_count(block, tmp_path, capsys):
    blocks = build.load(DESIGN)
    gds, _, _ = build.write(tile(block, blocks[block]), tmp_path)
    code, lines, err = run([gds], capsys, "--description", str(DESIGN), "--cell", block, "--require-zero")
    assert code == 0, err
    values = figures(lines)
    assert values["expected_count"] == values["closed_count"] == (2 if block.startswith("dpant") else
                                                                  1 if block in ("dant_f2", "ring_bare") else 0)
    assert values["open_count"] == 0


# descriptions and blocks that cannot be used
@pytest.mark.parametrize("description, block, words", [
    (CASES / "absent.py", "one", "absent.py: no such placement description"),
    (CASES / "no_blocks.py", "one", "no_blocks.py: BLOCKS must be a dict of at least one block"),
    (RINGS, "three", "rings.py: no block 'three'"),
    (CASES / "refused.py", "wide", "refused.py: wide, row 0, entry 'ring': pitch = 0.545 um is above the kit's "
                                   "guard-ring pitch limit of 0.54 um"),
], ids=["missing", "no_blocks", "unknown_block", "refused_block"])
def test_unusable_description_fails(description, block, words, tmp_path, capsys):
    path = write(tmp_path, "case", ring, top=block)
    code, lines, err = run([path], capsys, "--description", str(description), "--cell", block)
    assert code == 2
    assert words in err
    assert lines == []


def test_gds_of_another_block_fails(tmp_path, capsys):
    path = write(tmp_path, "case", ring, top="one")
    code, lines, err = run([path], capsys, "--description", str(RINGS), "--cell", "two")
    assert code == 2
    assert "case.gds: top cell one is not block two" in err
    assert lines == []


def test_top_cell_that_is_no_block_fails(tmp_path, capsys):
    good = write(tmp_path, "good", ring, top="one")
    other = write(tmp_path, "other", ring)
    code, lines, err = run([good, other], capsys, "--description", str(RINGS))
    assert code == 2
    assert "rings.py: no block 'top'" in err
    assert not any(line.startswith(("expected_count", "closed_count", "open_count")) for line in lines)


def test_two_top_cells_need_a_block_name(tmp_path, capsys):
    def two_tops(cell):
        ring(cell)
        ring(cell.layout().create_cell("spare"))

    path = write(tmp_path, "case", two_tops, top="one")
    code, lines, err = run([path], capsys, "--description", str(RINGS))
    assert code == 2
    assert re.search(r"case\.gds: 2 top cells \((one, spare|spare, one)\), so name the block with --cell", err)
    code, lines, err = run([path], capsys, "--description", str(RINGS), "--cell", "one")
    assert code == 2
    assert re.search(r"top cell (one, spare|spare, one) is not block one", err)


@pytest.mark.parametrize("copies, options, words", [
    (1, ("--cell", "one"), "--cell needs --description"),
    (2, ("--cell", "one", "--description", str(RINGS)), "--cell takes exactly one GDS"),
], ids=["no_description", "two_gds"])
def test_cell_option_misuse_fails(copies, options, words, tmp_path, capsys):
    good = write(tmp_path, "good", ring, top="one")
    with pytest.raises(SystemExit) as stop:
        ringcheck.main([str(good)] * copies + list(options))
    assert stop.value.code == 2
    assert words in capsys.readouterr().err


def test_command_line_with_count(tmp_path):
    path = write(tmp_path, "case", ring, top="two")
    done = subprocess.run([sys.executable, "-m", "viefold.ringcheck", str(path), "--description", str(RINGS),
                           "--cell", "two"], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[-3:] == ["expected_count = 2", "closed_count = 1", "open_count = 1"]


# listed misses
@pytest.mark.xfail(strict=True, reason="a ring cut at every corner is four rectangles, which read as body taps")
def test_ring_cut_at_every_corner_fails(tmp_path, capsys):
    squares = [box(-0.1, -0.1, 0.4, 0.4), box(5.6, -0.1, 6.1, 0.4), box(5.6, 3.6, 6.1, 4.1), box(-0.1, 3.6, 0.4, 4.1)]
    count, lines = judge(tmp_path, capsys, lambda cell: ring(cell, cut_away=squares))
    assert count == 1


@pytest.mark.xfail(strict=True, reason="a ptap ring with no pSD at all reads as an n+ diode, not a tap")
def test_ring_without_psd_fails(tmp_path, capsys):
    count, lines = judge(tmp_path, capsys, lambda cell: ring(cell, implant=False))
    assert count == 1


@pytest.mark.xfail(strict=True, reason="at the 0.34 um contact pitch one missing cut leaves 0.52 um, inside the limit")
def test_dense_ring_missing_one_contact_fails(tmp_path, capsys):
    count, lines = judge(tmp_path, capsys, lambda cell: ring(cell, gap=DENSE, drop=[("top", 5)]))
    assert count == 1


@pytest.mark.xfail(strict=True, reason="without a count, an ntap ring wholly outside NWell reads as an n+ diode, not a tap")
def test_ntap_ring_outside_nwell_fails_without_count(tmp_path, capsys):
    count_open, lines = judge(tmp_path, capsys, lambda cell: ring(cell, kind="ntap", implant=False))
    assert count_open == 1


@pytest.mark.xfail(strict=True, reason="without a count, an ntap ring wholly under pSD reads as a p+ diode, not a tap")
def test_ntap_ring_under_psd_fails_without_count(tmp_path, capsys):
    def implant(cell):
        ring(cell, kind="ntap")
        paint(cell, "pSD", db.Region(box(-1.0, -1.0, 7.0, 5.0).to_itype(KIT.dbu)))

    count_open, lines = judge(tmp_path, capsys, implant)
    assert count_open == 1
