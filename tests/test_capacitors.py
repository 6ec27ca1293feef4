import re
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from viefold import build, kit as kits
from viefold.primitives import BuildError, MimCapArray, MosCapArray, RoutedMimCap
from viefold.tiler import tile

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "capacitors"
FIXTURE = ROOT / "tests" / "fixtures" / "capacitance" / "capacitance_tt.txt"
BLOCKS = build.load(ROOT / "designs/uwb_emitter/cells.py")
SG13G2 = kits.load("ihp-sg13g2")

# The MIM's nominal value leaves out the wiring that the extraction adds (2.6 %
# on c1_mim). The MOS value is Cox W L, and the PSP model takes about 19 % off
# that at 1.2 V for poly depletion and the inversion layer's depth, less the 3 %
# of wiring. Both tolerances stay well inside a factor of 2, which must fail.
TOLERANCE = {"MimCapArray": 0.10, "MosCapArray": 0.25}


def views(folder):
    return sorted(path.name for path in Path(folder).rglob("*") if path.is_file())


# refused descriptions: each holds a good block too, and nothing may be written
REFUSED = {
    "mos_zero_rows": ["bad, row 0, entry 'cap'", "rows must be a whole number of at least 1, not 0"],
    "mos_zero_columns": ["bad, row 0, entry 'cap'", "columns must be a whole number of at least 1, not 0"],
    "mos_rows_string": ["bad, row 0, entry 'cap'", "rows must be a whole number of at least 1, not '2'"],
    "mos_unit_short": ["bad, row 0, entry 'cap'", "unit: l = 0.125 um is below the kit's minimum of 0.13 um"],
    "mim_zero_rows": ["bad, row 0, entry 'cap'", "rows must be a whole number of at least 1, not 0"],
    "mim_zero_columns": ["bad, row 0, entry 'cap'", "columns must be a whole number of at least 1, not 0"],
    "mim_width_string": ["bad, row 0, entry 'cap'", "w must be a number in um, not '5.0'"],
    "mim_width_below_min": ["bad, row 0, entry 'cap'", "w = 1.135 um is below the kit's minimum MIM side of 1.14 um"],
    "mim_length_below_min": ["bad, row 0, entry 'cap'", "l = 1.135 um is below the kit's minimum MIM side of 1.14 um"],
    "mim_area_below_min": ["bad, row 0, entry 'cap'", "below the kit's minimum MIM area of 1.3 um2"],
    "mim_area_above_max": ["bad, row 0, entry 'cap'", "above the kit's largest MIM of 5625.0 um2"],
}


@pytest.mark.parametrize("case", sorted(REFUSED))
def test_refused_array_writes_nothing(case, tmp_path, capsys):
    assert build.main([str(CASES / f"{case}.py"), "--out", str(tmp_path / "out")]) == 1
    error = capsys.readouterr().err
    for words in REFUSED[case]:
        assert words in error
    assert "nothing written" in error
    assert views(tmp_path) == []


def test_every_refused_case_file_is_listed():
    assert {path.stem for path in CASES.glob("*.py")} - {"good"} == set(REFUSED)


def test_mim_limits_just_met_build(tmp_path):
    assert build.main([str(CASES / "good.py"), "--out", str(tmp_path)]) == 0
    netlist = (tmp_path / "netlist" / "mim_min_w.spice").read_text()
    assert "XC0_0 TOP BOTTOM cap_cmim w=1.14u l=1.145u" in netlist
    assert "cap_cmim w=1.145u l=1.14u" in (tmp_path / "netlist" / "mim_min_l.spice").read_text()
    assert "cap_cmim w=75u l=75u" in (tmp_path / "netlist" / "mim_max.spice").read_text()


def test_kit_without_capacitance_data():
    other = replace(SG13G2, name="nokit", passives={})
    with pytest.raises(BuildError, match="kit nokit has no capacitance data for cap_cmim"):
        MimCapArray(other, 1, 1, 5.0, 5.0)
    with pytest.raises(BuildError, match="kit nokit has no capacitance data for sg13_lv_nmos"):
        MosCapArray(other, 1, 1, 1, 1.0, 1.0).nominal()


# netlists: one kit device a unit, top plate first
def test_mim_netlist_names_the_top_plate_first():
    lines = MimCapArray(SG13G2, 2, 3, 4.0, 6.0, nets=("N4", "VSS")).subckt()
    assert lines[0] == ".subckt mimcap_2x3_w4_l6 TOP BOTTOM"
    assert lines[1:-1] == [f"XC{row}_{column} TOP BOTTOM cap_cmim w=4u l=6u" for row in range(2) for column in range(3)]


def test_mos_netlist_repeats_the_unit():
    array = MosCapArray(SG13G2, 3, 2, 2, 1.0, 0.5, nets=("N4", "VSS"))
    assert array.connections == ("N4", "VSS")
    assert array.unit.subckt()[1] == "XM1 D G S S sg13_lv_nmos w=2u l=0.5u ng=2"
    assert array.subckt()[1:-1] == [f"X{row}_{column} B G B {array.unit.cell_name}" for row in range(3) for column in range(2)]


# nominal values from the kit's data
def test_nominal_values():
    # 1.5 fF/um2 and 0.04 fF/um over 5 x 5 um, nine times
    assert MimCapArray(SG13G2, 3, 3, 5.0, 5.0).nominal() == pytest.approx(9 * (37.5e-15 + 0.8e-15))
    # 3.9 eps0 / 2.2404 nm is 15.41 fF/um2, over 2 x 2 units of two 1 x 1 um fingers
    assert MosCapArray(SG13G2, 2, 2, 2, 1.0, 1.0).nominal() == pytest.approx(8 * 15.413e-15, rel=1e-4)


def test_c1_candidates_are_about_50_ff():
    for name in ("c1_mos", "c1_mim"):
        record = tile(name, BLOCKS[name]).placements[0].record
        assert record.nominal() == pytest.approx(50e-15, rel=0.02), name


# nominal against the extracted cells in ngspice
def read_figures(text):
    """Figures of the capacitance bench's line for tt, in F."""
    match = re.fullmatch(r"capacitance tt: (.*)", text.strip())
    if not match:
        raise ValueError(f"not a line of the capacitance bench at tt: {text!r}")
    figures = {}
    for item in match.group(1).split(", "):
        name, _, value = item.partition("=")
        if not re.fullmatch(r"[-+]?\d+(\.\d*)?([eE][-+]?\d+)?", value):
            raise ValueError(f"can't read {item!r}")
        figures[name] = float(value) * 1e-15
    for name in ("c1_mos_ff", "c1_mim_ff"):
        if name not in figures:
            raise ValueError(f"no {name} in {text!r}")
    return figures


def agrees(primitive, nominal, simulated):
    return abs(nominal / simulated - 1) <= TOLERANCE[primitive]


@pytest.mark.parametrize("cell", ["c1_mos", "c1_mim"])
def test_nominal_agrees_with_the_extracted_cell(cell):
    simulated = read_figures(FIXTURE.read_text())[f"{cell}_ff"]
    record = tile(cell, BLOCKS[cell]).placements[0].record
    assert agrees(type(record).__name__, record.nominal(), simulated), (record.nominal(), simulated)


@pytest.mark.parametrize("primitive", sorted(TOLERANCE))
@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_factor_of_two_falls_outside(primitive, factor):
    assert not agrees(primitive, factor * 50e-15, 50e-15)


@pytest.mark.parametrize("primitive", sorted(TOLERANCE))
def test_tolerance_edges(primitive):
    limit = TOLERANCE[primitive]
    for sign in (1, -1):
        assert agrees(primitive, (1 + sign * (limit - 0.01)) * 50e-15, 50e-15)
        assert not agrees(primitive, (1 + sign * (limit + 0.01)) * 50e-15, 50e-15)


@pytest.mark.parametrize("text, words", [
    ("", "not a line"),
    ("vm tt: vm_inv_x1=0.6173", "not a line"),
    ("capacitance tt: c1_mos_ff=41.834", "no c1_mim_ff"),
    ("capacitance tt: c1_mos_ff=41.834, c1_mim_ff=nan", "can't read"),
    ("capacitance tt: c1_mos_ff=41.834 c1_mim_ff=51.842", "can't read"),
])
def test_missing_or_garbled_figures_fail(text, words):
    with pytest.raises(ValueError, match=words):
        read_figures(text)


# MIM plates taken down to Metal1 for routed rows
STACK = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1")


def reached(record):
    """For each pin, the plates (TOP on TopMetal1, BOTTOM on Metal5) that its metal joins through the cuts."""
    layout = db.Layout()
    layout.dbu = SG13G2.dbu
    cell = record.draw(layout)
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {name: extractor.make_layer(layout.layer(*SG13G2.layer(name)), name) for name in STACK}
    for lower, upper in zip(STACK, STACK[1:]):
        extractor.connect(layers[lower])
        extractor.connect(layers[lower], layers[upper])
    extractor.connect(layers["TopMetal1"])
    extractor.extract_netlist()

    def net(layer, point):
        found = extractor.probe_net(layers[layer], point)
        return None if found is None else found.cluster_id

    mim = next(drawn for layer, drawn in record.plan[0] if layer == "MIM")
    plates = {"TOP": net("TopMetal1", mim.center()),
              "BOTTOM": net("Metal5", db.DPoint(mim.left - 0.3, mim.center().y))}
    return {role: {plate for plate, joined in plates.items() if joined == net("Metal1", bar.center())}
            for role, (_, bar) in record.pins().items()}


@pytest.mark.parametrize("sizes", [(1, 1, 17.3, 50.3), (2, 3, 5.0, 5.0), (1, 1, 1.14, 1.145)])
def test_routed_mim_pins_reach_their_own_plate(sizes):
    record = RoutedMimCap(SG13G2, *sizes, nets=("VCTRL", "VSS"))
    assert {role: layer for role, (layer, _) in record.pins().items()} == {"TOP": "Metal1", "BOTTOM": "Metal1"}
    assert reached(record) == {"TOP": {"TOP"}, "BOTTOM": {"BOTTOM"}}


def test_routed_mim_access_clears_its_stack():
    record = RoutedMimCap(SG13G2, 1, 1, 17.3, 50.3, nets=("VCTRL", "VSS"))
    shapes, pins = record.plan
    for role, access in record.access().items():
        bar = pins[role][1]
        assert bar.contains(access.p1) and bar.contains(access.p2)
        assert access.width() >= 0.29 - 1e-9 and access.height() >= 0.5 - 1e-9
        stack = [drawn for layer, drawn in shapes if layer in ("Metal2", "Metal3") and drawn.overlaps(bar)]
        assert stack and min(drawn.left for drawn in stack) - access.right >= SG13G2.rule("M2.e") - 1e-9


def test_routed_mim_island_keeps_clear_of_the_bottom_plate():
    record = RoutedMimCap(SG13G2, 1, 1, 7.0, 7.0)
    metal5 = [drawn for layer, drawn in record.plan[0] if layer == "Metal5"]
    plate = max(metal5, key=lambda drawn: drawn.area())
    island = min(metal5, key=lambda drawn: drawn.top)
    assert plate.bottom - island.top == pytest.approx(SG13G2.rule("M5.e"))
    via = next(drawn for layer, drawn in record.plan[0] if layer == "TopVia1")
    assert island.enlarged(-SG13G2.rule("TV1.c"), -SG13G2.rule("TV1.c")).contains(via.p1)
    assert island.enlarged(-SG13G2.rule("TV1.c"), -SG13G2.rule("TV1.c")).contains(via.p2)


def test_routed_mim_writes_the_arrays_lines():
    routed = RoutedMimCap(SG13G2, 2, 3, 4.0, 6.0, nets=("N4", "VSS"))
    array = MimCapArray(SG13G2, 2, 3, 4.0, 6.0, nets=("N4", "VSS"))
    assert routed.cell_name == "mimcap_routed_2x3_w4_l6"
    assert routed.subckt()[1:] == array.subckt()[1:]
    assert routed.nominal() == array.nominal()


def test_routed_mim_keeps_the_arrays_limits():
    with pytest.raises(BuildError, match="above the kit's largest MIM of 5625.0 um2"):
        RoutedMimCap(SG13G2, 1, 1, 75.0, 75.005)


def test_vctrl_decap_sits_in_vcro():
    placed = tile("vcro", BLOCKS["vcro"])
    decap = next(placement for placement in placed.placements if placement.entry == "cvctrl")
    assert type(decap.record).__name__ == "RoutedMimCap"
    assert decap.record.nominal() == pytest.approx(1.31e-12, rel=0.02)
    assert min(decap.record.w, decap.record.l) >= 7.0
    assert placed.nets["VCTRL"] == (("cvctrl", "TOP"), ("m0", "G"))
    assert ("cvctrl", "BOTTOM") in placed.nets["VSS"]

    # the BOTTOM pin straps straight up to the VSS rail that the ring stands on
    bottom = decap.pins()["BOTTOM"][1]
    rail = placed.pins["VSS"][0][1]
    straps = [drawn for layer, drawn in placed.wires if layer == "Metal1" and drawn.bottom == pytest.approx(bottom.top)]
    assert straps and straps[0].top == pytest.approx(rail.bottom)
