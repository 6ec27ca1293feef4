import itertools
import random
from pathlib import Path

import klayout.db as db
import pytest

from viefold import build, kit as kits
from viefold.primitives import BuildError
from viefold.router import assign_tracks
from viefold.tiler import tile

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "routing"
BLOCKS = build.load(ROOT / "designs/uwb_emitter/cells.py")
SG13G2 = kits.load("ihp-sg13g2")
SPACE = 0.24


def views(folder):
    return sorted(path.name for path in Path(folder).rglob("*") if path.is_file())


def clear(spans, tracks, spacing):
    """True when no two nets on one track come closer than spacing."""
    for first, second in itertools.combinations(spans, 2):
        if tracks[first] == tracks[second]:
            (a0, a1), (b0, b1) = spans[first], spans[second]
            if min(a1, b1) + spacing > max(a0, b0) + 1e-9:
                return False
    return True


# track assignment
@pytest.mark.parametrize("order", [("P", "Q"), ("Q", "P")])
def test_overlapping_nets_take_two_tracks(order):
    spans = dict(zip(order, [(0.0, 5.0), (3.0, 8.0)]))
    tracks = assign_tracks(spans, SPACE)
    assert tracks["P"] != tracks["Q"]
    assert sorted(tracks.values()) == [0, 1]


@pytest.mark.parametrize("order", [("P", "Q"), ("Q", "P")])
def test_apart_nets_share_a_track(order):
    spans = dict(zip(order, [(0.0, 5.0), (5.0 + SPACE, 8.0)]))
    assert assign_tracks(spans, SPACE) == {"P": 0, "Q": 0}


@pytest.mark.parametrize("order", [("P", "Q"), ("Q", "P")])
def test_touching_spans_take_two_tracks(order):
    spans = dict(zip(order, [(0.0, 5.0), (5.0, 8.0)]))
    tracks = assign_tracks(spans, SPACE)
    assert tracks["P"] != tracks["Q"]


@pytest.mark.parametrize("order", [("P", "Q"), ("Q", "P")])
def test_one_grid_step_short_of_the_spacing_takes_two_tracks(order):
    spans = dict(zip(order, [(0.0, 5.0), (5.0 + SPACE - 0.005, 8.0)]))
    tracks = assign_tracks(spans, SPACE)
    assert tracks["P"] != tracks["Q"]


def test_nested_span_takes_its_own_track():
    tracks = assign_tracks({"OUTER": (0.0, 10.0), "INNER": (2.0, 3.0), "LATE": (11.0, 12.0)}, SPACE)
    assert tracks["OUTER"] != tracks["INNER"]
    assert tracks["LATE"] == 0


def test_random_spans_never_share_a_track_where_they_overlap():
    draw = random.Random(20261223)
    for _ in range(200):
        spans = {}
        for index in range(draw.randint(1, 12)):
            start = round(draw.uniform(0, 20), 3)
            spans[f"N{index}"] = (start, round(start + draw.uniform(0.3, 8), 3))
        tracks = assign_tracks(spans, SPACE)
        assert clear(spans, tracks, SPACE)
        # left-edge is optimal: as many tracks as spans that meet at one point
        points = sorted({start for start, _ in spans.values()})
        density = max(sum(1 for start, end in spans.values() if start <= point < end + SPACE) for point in points)
        assert max(tracks.values()) + 1 == density


# refused descriptions
REFUSED = {
    "single_terminal": ["bad: net 'N9' has only one terminal (inv2 Y) and is not a port"],
    "narrow_width": ["bad: net N1: width 0.195 um is below the kit's minimum of 0.2 um"],
    "too_many_tracks": ["bad, row 0: its channel needs 17 tracks, more than the 16 it may hold",
                        "net 'N16' finds no track"],
    "mim_rail_on_metal5": ["bad: entry cap BOTTOM is on Metal5, and rails reach Metal1 pins only (net 'VSS')"],
    "mim_strap_across": ["bad, row 0: entry cap cannot reach its bottom rail (VSS) without crossing its own Metal1"],
}


@pytest.mark.parametrize("case", sorted(REFUSED))
def test_refused_routing_writes_nothing(case, tmp_path, capsys):
    assert build.main([str(CASES / f"{case}.py"), "--out", str(tmp_path / "out")]) == 1
    error = capsys.readouterr().err
    for words in REFUSED[case]:
        assert words in error
    assert "nothing written" in error
    assert views(tmp_path) == []


@pytest.mark.parametrize("case", sorted(REFUSED))
def test_good_twin_of_each_refused_case_builds(case):
    tile("good", build.load(CASES / f"{case}.py")["good"])


def test_every_routing_case_file_is_listed():
    assert {path.stem for path in CASES.glob("*.py")} == set(REFUSED)


# rows and rails
def test_rails_run_the_whole_row():
    placed = tile("chain3", BLOCKS["chain3"])
    rails = [drawn for layer, drawn in placed.pins["VDD"][:1] + placed.pins["VSS"][:1]]
    for rail in rails:
        assert rail.left <= placed.outline.left + 1e-9
        for placement in placed.placements:
            box = placement.record.bbox().transformed(placement.trans)
            assert rail.left <= box.left and rail.right >= box.right


def test_neighbours_keep_nwell_spacing_not_a_fixed_gap():
    placed = tile("chain3", BLOCKS["chain3"])
    wells = []
    for placement in placed.placements:
        layout = db.Layout()
        cell = placement.record.draw(layout)
        index = layout.find_layer(*SG13G2.layer("NWell"))
        wells.append(cell.dbbox_per_layer(index).transformed(placement.trans))
    gaps = [right.left - left.right for left, right in zip(wells, wells[1:])]
    for gap in gaps:
        assert gap >= SG13G2.rule("NW.b1") - 1e-9
        assert gap <= SG13G2.rule("NW.b1") + 0.01


def test_flipped_row_shares_its_rail():
    placed = tile("rows2", BLOCKS["rows2"])
    rails = [drawn for layer, drawn in placed.pins["VDD"] if layer == "Metal1" and drawn.width() > 5]
    assert len(rails) == 1


def test_router_leaves_the_netlist_alone(tmp_path):
    _, spice, _ = build.write(tile("chain3", BLOCKS["chain3"]), tmp_path)
    lines = [line for line in spice.read_text().splitlines() if line.startswith("X")]
    top = [line.split() for line in lines if line.split()[-1].startswith("inv_")]
    assert [words[1:5] for words in top[-3:]] == [["A", "N1", "VDD", "VSS"], ["N1", "N2", "VDD", "VSS"],
                                                   ["N2", "Y", "VDD", "VSS"]]


def test_wide_net_is_drawn_at_its_width():
    placed = tile("wide_net", BLOCKS["wide_net"])
    layer, track = placed.pins["OUT"][0]
    assert layer == "Metal2" and track.height() == pytest.approx(4.0)
    risers = [drawn for layer, drawn in placed.wires if layer == "Metal3"]
    assert risers and all(riser.width() == pytest.approx(4.0) for riser in risers)
    assert sum(1 for layer, _ in placed.wires if layer == "Via2") > 50


# supply straps and source access
def current_source(fingers, orientation):
    m0 = {"name": "m0", "primitive": "MosFingers", "kind": "pmos", "fingers": fingers, "w": 2.0, "l": 0.5,
          "orientation": orientation, "nets": {"D": "N4", "G": "VCTRL", "S": "N3", "B": "VCCA"}}
    load = {"name": "inv", "primitive": "Inverter", "nmos": {"fingers": 1, "w": 1.0, "l": 0.13},
            "pmos": {"fingers": 1, "w": 2.0, "l": 0.13}, "nets": {"A": "N3", "Y": "N4", "VDD": "VCCA", "VSS": "VSS"}}
    return {"kit": "ihp-sg13g2", "ports": ["VCCA", "VSS", "VCTRL", "N3", "N4"],
            "rows": [{"entries": [m0, load], "rails": {"bottom": "VSS", "top": "VCCA"}}]}


def test_strap_across_its_own_device_is_refused():
    # upright, the PMOS has its body tap at the bottom, so a strap to the top rail would cross it
    with pytest.raises(BuildError, match="entry m0 cannot reach its top rail \\(VCCA\\) without crossing its own Metal1"):
        tile("source", current_source(2, "R0"))


def test_source_of_two_fingers_is_routed_and_strap_stays_narrow():
    placed = tile("source", current_source(2, "MX"))
    straps = [drawn for layer, drawn in placed.wires if layer == "Metal1" and drawn.height() > 0.5
              and drawn.width() < 1.0]
    assert straps and all(strap.width() <= SG13G2.rule("M1.e_cr") for strap in straps)
    assert placed.nets["N3"] == (("m0", "S"), ("inv", "A"))


def test_source_of_one_finger_has_no_access():
    with pytest.raises(BuildError, match="entry m0 has no router access on S \\(net 'N3'\\)"):
        tile("source", current_source(1, "MX"))


# labels on inner nets
def test_inner_net_label_is_drawn(tmp_path):
    block = dict(BLOCKS["chain3"], labels=["N2"])
    gds, _, _ = build.write(tile("labelled", block), tmp_path)
    layout = db.Layout()
    layout.read(str(gds))
    texts = [shape.text.string for layer in layout.layer_indexes()
             for shape in layout.top_cell().shapes(layer).each() if shape.is_text()]
    assert "N2" in texts and "N1" not in texts


@pytest.mark.parametrize("labels,words", [(["VDD"], "label 'VDD' is not an inner net"),
                                          (["N9"], "label 'N9' is not an inner net"),
                                          (["N1", "N1"], "label 'N1' is listed twice"),
                                          ("N1", "labels must be a list")])
def test_bad_label_is_refused(labels, words):
    with pytest.raises(BuildError, match=words):
        tile("labelled", dict(BLOCKS["chain3"], labels=labels))
