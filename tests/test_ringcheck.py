import dataclasses
import subprocess
import sys
from functools import cache
from pathlib import Path

import klayout.db as db
import pytest

from viefold import kit as kits, ringcheck

ROOT = Path(__file__).resolve().parents[1]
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


def write(folder, name, *drawings):
    path = folder / f"{name}.gds"
    layout_with(*drawings).write(str(path))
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
