import importlib.util
import math
import re
from pathlib import Path

import pytest

from viefold import spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/clamp_hand"
FIXTURE = ROOT / "tests/fixtures/clamp/clamp_tt.txt"
SIZES = ROOT / "tests/fixtures/clamp/clamp_nmos.txt"
NETLIST = ROOT / "ref/supply_clamp.spice"
spec = importlib.util.spec_from_file_location("clamp_hand", ROOT / "benches/clamp_hand.py")
clamp_hand = importlib.util.module_from_spec(spec)
spec.loader.exec_module(clamp_hand)

LAW = clamp_hand.drive_law()


def line(tmp_path, text):
    path = tmp_path / "clamp_tt.txt"
    path.write_text(text + "\n")
    return path


# against the bench

def test_hand_current_matches_the_bench_at_tt():
    result = clamp_hand.check(NETLIST, FIXTURE)
    assert result["within"], result


def test_fixture_has_the_sizes_of_the_reference_netlist():
    sizes = dict(item.split("=") for item in SIZES.read_text().split())
    width, length = clamp_hand.read_clamp(NETLIST)
    assert (width, length) == (pytest.approx(float(sizes["w"])), pytest.approx(float(sizes["l"])))


@pytest.mark.parametrize("factor", [2, 0.5])
def test_factor_two_in_width_falls_outside(factor):
    width, length = clamp_hand.read_clamp(NETLIST)
    peak = clamp_hand.bench_figures(FIXTURE)["peak_v"]
    hand = clamp_hand.clamp_current(peak, factor * width, length, LAW)
    assert not clamp_hand.within(hand, clamp_hand.PULSE)


def test_tolerance_edge_both_sides():
    assert clamp_hand.within(141.4, 100.0) and clamp_hand.within(70.72, 100.0)
    assert not clamp_hand.within(141.5, 100.0) and not clamp_hand.within(70.70, 100.0)


@pytest.mark.parametrize("ratio, code", [(1.41, 0), (1.42, 1), (1 / 1.41, 0), (1 / 1.42, 1)])
def test_main_fails_just_past_the_tolerance(tmp_path, ratio, code):
    netlist = CASES / "fingers.spice"
    width, length = clamp_hand.read_clamp(netlist)
    peak = clamp_hand.supply_at(ratio * clamp_hand.PULSE, width, length, LAW)
    figures = line(tmp_path, f"clamp tt: leak_na=79.1, peak_v={peak:.9g}")
    assert clamp_hand.main(["--netlist", str(netlist), "--figures", str(figures)]) == code


# velocity saturation

def test_characterised_device_gives_back_its_saturation_current():
    current = clamp_hand.clamp_current(LAW["vdd"], 10.0, LAW["length"], LAW)
    assert current == pytest.approx(10 * LAW["idsat"], rel=1e-9)
    assert clamp_hand.clamp_current(LAW["vdd"], 10.0, 2 * LAW["length"], LAW) == pytest.approx(current / 2)
    assert clamp_hand.clamp_current(LAW["vth"] - 0.1, 10.0, LAW["length"], LAW) == 0


def test_supply_at_inverts_the_current():
    voltage = clamp_hand.supply_at(1.33, 900.0, 0.13, LAW)
    assert clamp_hand.clamp_current(voltage, 900.0, 0.13, LAW) == pytest.approx(1.33)
    assert clamp_hand.supply_at(1.33, 1800.0, 0.13, LAW) < voltage


def test_peak_below_threshold_is_refused(tmp_path):
    with pytest.raises(clamp_hand.HandError, match="threshold"):
        clamp_hand.check(CASES / "fingers.spice", line(tmp_path, "clamp tt: peak_v=0.4"))


# reference netlist

def test_fingers_add_up():
    assert clamp_hand.read_clamp(CASES / "fingers.spice") == (pytest.approx(50.0), pytest.approx(0.13))


def test_finger_with_drain_and_source_swapped_is_counted():
    assert clamp_hand.read_clamp(CASES / "swapped.spice") == (pytest.approx(50.0), pytest.approx(0.13))


def test_multiplied_fingers_count_m_times():
    assert clamp_hand.read_clamp(CASES / "multiplied.spice") == (pytest.approx(900.0), pytest.approx(0.13))


@pytest.mark.parametrize("name, message", [
    ("two_lengths.spice", "different lengths"),
    ("no_clamp.spice", "no sg13_lv_nmos from VDD to VSS"),
    ("gate_on_ground.spice", "XMC has a channel end on VDD but is not a clamp finger"),
    ("other_end.spice", "XMC2 has a channel end on VDD but is not a clamp finger"),
    ("no_ends.spice", "no .ends"),
    ("other_cell.spice", "no .subckt supply_clamp"),
    # the line check's own words are left out, only the place is matched
    ("garbled_width.spice", "garbled_width.spice, line 3"),
    ("garbled_line.spice", "garbled_line.spice, line 4"),
    ("run_together.spice", "run_together.spice, line 3"),
    ("misspelt_model.spice", "misspelt_model.spice, line 4"),
])
def test_bad_netlist_is_refused(name, message):
    with pytest.raises(clamp_hand.HandError, match=re.escape(message)):
        clamp_hand.read_clamp(CASES / name)


def test_bad_netlist_fails_main(capsys):
    netlist = CASES / "misspelt_model.spice"
    assert clamp_hand.main(["--netlist", str(netlist), "--figures", str(FIXTURE)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "sg13_lv_nmoss" in captured.err


def test_width_in_mil_is_refused_or_read_as_25_4_um():
    try:
        width, _ = clamp_hand.read_clamp(CASES / "mil_width.spice")
    except clamp_hand.HandError as error:
        assert "mil_width.spice, line 3" in str(error)
    else:
        assert width == pytest.approx(2 * 25.4)


def finger(tmp_path, w, l):
    path = tmp_path / "supply_clamp.spice"
    path.write_text(f".subckt supply_clamp VDD VSS\nXMC VDD GATE VSS VSS sg13_lv_nmos w={w} l={l} ng=1\n.ends\n")
    return path


@pytest.mark.parametrize("w, l", [("99999u", "0.13u"), ("0.011u", "0.13u"), ("10u", "999u"), ("10u", "0.011u")])
def test_size_just_inside_the_limits_is_read(tmp_path, w, l):
    width, length = clamp_hand.read_clamp(finger(tmp_path, w, l))
    assert (width, length) == (pytest.approx(spice.value(w) * 1e6),
                               pytest.approx(spice.value(l) * 1e6))


@pytest.mark.parametrize("w, l", [("100001u", "0.13u"), ("0.0099u", "0.13u"), ("10u", "1001u"), ("10u", "0.0099u")])
def test_size_just_past_the_limits_is_refused(tmp_path, w, l):
    with pytest.raises(clamp_hand.HandError, match="impossible size"):
        clamp_hand.read_clamp(finger(tmp_path, w, l))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(clamp_hand.HandError, match="no such file"):
        clamp_hand.read_clamp(tmp_path / "supply_clamp.spice")


# bench figures

def test_fixture_reads():
    figures = clamp_hand.bench_figures(FIXTURE)
    assert set(figures) >= {"peak_v", "leak_na"} and all(map(math.isfinite, figures.values()))


def test_missing_figures_fail(tmp_path):
    with pytest.raises(clamp_hand.HandError, match="cannot read"):
        clamp_hand.bench_figures(tmp_path / "clamp_tt.txt")
    assert clamp_hand.main(["--netlist", str(CASES / "fingers.spice"), "--figures", str(tmp_path / "none.txt")]) == 1


@pytest.mark.parametrize("text", [
    "",
    "clamp tt peak_v=2.183",
    "vm tt: peak_v=2.183",
    "clamp tt: peak_v=inf",
    "clamp tt: peak_v=",
    "clamp tt: peak_v=2.1x",
    "clamp tt: leak_na=79.112",
], ids=["empty", "no_colon", "other_bench", "inf", "no_value", "not_a_number", "no_peak"])
def test_garbled_figures_fail(tmp_path, text):
    with pytest.raises(clamp_hand.HandError):
        clamp_hand.bench_figures(line(tmp_path, text))
