import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
from viefold.netcompare import compare_netlists

CASES = ROOT / "tests" / "cases" / "netcompare"
# hierarchical, with the PMOS split into fingers
NETLIST = CASES / "inv_netlist.spice"
CELL = "inv_ring_high"


def run(ref, netlist=NETLIST, cell=CELL, reverse=False):
    """Compare against REF, with the two files swapped when reverse is set."""
    netlist_path, reference_path = str(netlist), str(CASES / f"{ref}.spice")
    if reverse:
        return compare_netlists(reference_path, netlist_path, cell)
    return compare_netlists(netlist_path, reference_path, cell)


both_orders = pytest.mark.parametrize("reverse", [False, True], ids=["fwd", "rev"])


@both_orders
@pytest.mark.parametrize("ref", ["inv_ref", "inv_ref_m"])
def test_hierarchical_split_fingers_match_flat(ref, reverse):
    result = run(ref, reverse=reverse)
    assert result.ok and result.status == "match" and result.messages == [], result.report()


@both_orders
def test_swapped_gate_and_drain_fails(reverse):
    result = run("inv_ref_swap_gd", reverse=reverse)
    assert result.status == "mismatch", result.report()
    assert any("port A" in message for message in result.messages)


@both_orders
@pytest.mark.parametrize("ref", ["inv_ref_w_plus1p2", "inv_ref_w_minus1p2"])
def test_width_off_1p2_percent_fails(ref, reverse):
    result = run(ref, reverse=reverse)
    assert result.status == "mismatch", result.report()
    pattern = r"SG13_LV_PMOS\): W \S+ vs \S+$"
    assert any(re.search(pattern, message) for message in result.messages), result.report()


@both_orders
@pytest.mark.parametrize("ref", ["inv_ref_w_plus0p8", "inv_ref_w_minus0p8",
                                 "inv_ref_l_plus0p4", "inv_ref_l_minus0p4"])
def test_inside_tolerance_passes(ref, reverse):
    result = run(ref, reverse=reverse)
    assert result.ok, result.report()


@both_orders
@pytest.mark.parametrize("ref", ["inv_ref_l_wrong", "inv_ref_l_plus0p6",
                                 "inv_ref_l_minus0p6"])
def test_wrong_length_fails(ref, reverse):
    result = run(ref, reverse=reverse)
    assert result.status == "mismatch", result.report()
    pattern = r"SG13_LV_NMOS\): L \S+ vs \S+$"
    assert any(re.search(pattern, message) for message in result.messages), result.report()


@both_orders
@pytest.mark.parametrize("ref,port", [("inv_ref_port_renamed", "VDD"),
                                      ("inv_ref_extra_port", "EN")])
def test_port_names_must_match(ref, port, reverse):
    result = run(ref, reverse=reverse)
    assert result.status == "mismatch", result.report()
    assert any(port in message for message in result.messages)


@both_orders
def test_symmetric_cells(reverse):
    ref = "two_inv_ref"
    ok = run(ref, CASES / "two_inv_netlist.spice", "two_inv", reverse)
    assert ok.ok, ok.report()
    crossed = run(ref, CASES / "two_inv_netlist_crossed.spice", "two_inv", reverse)
    assert crossed.status == "mismatch", crossed.report()


@pytest.mark.parametrize("ref", sorted(path.stem for path in CASES.glob("garbled_*.spice")))
def test_garbled_file_is_an_error(ref):
    for reverse in (False, True):
        result = run(ref, reverse=reverse)
        assert result.error and not result.ok and result.exit_code == 2, result.report()
        assert ref in result.messages[0]


@pytest.mark.parametrize("ref,words", [
    ("garbled_value", "line 4: not a number: w=4uu"),
    ("garbled_duplicate_call", "line 4: XMN given twice in .subckt inv_ring_high"),
    ("garbled_escaped_name", "klayout reads its name differently from the line check"),
])
def test_garbled_value_and_names_are_errors(ref, words):
    for reverse in (False, True):
        result = run(ref, reverse=reverse)
        assert result.error and result.exit_code == 2, result.report()
        assert words in result.messages[0], result.report()


# numbers are read as ngspice reads them (1mil = 25.4u), not as klayout does (1mil = 1m)
@both_orders
def test_widths_in_mil_and_lengths_in_um_match(reverse):
    result = run("inv_ref_mil", reverse=reverse)
    assert result.ok, result.report()


@both_orders
def test_width_in_mil_off_1p2_percent_fails(reverse):
    result = run("inv_ref_mil_plus1p2", reverse=reverse)
    assert result.status == "mismatch", result.report()
    assert any(re.search(r"SG13_LV_PMOS\): W (4 vs 4.048|4.048 vs 4)$", message)
               for message in result.messages), result.report()


def test_missing_file_and_unknown_cell_are_errors():
    result = run("no_such_file")
    assert result.error and "no such file" in result.messages[0]
    result = run("inv_ref", cell="inv_ring_low")
    assert result.error and "no .subckt inv_ring_low" in result.messages[0]


def shows_size(result, model, param):
    """A message gives the device's size, either as a pair that differs or as a device found on one side.

    A cell that is one combined device has nothing else to pair its nets by,
    so klayout reports such a device on each side rather than a pair.
    """
    pattern = rf"\({model}\): {param} \S+ vs \S+|device only in \w+: \S+ {model} \(.*\b{param}=\S+"
    return any(re.search(pattern, message) for message in result.messages)


# MIM units: total area and perimeter, top plate first
MIM = CASES / "mim_netlist.spice"
RES = CASES / "res_netlist.spice"


@both_orders
@pytest.mark.parametrize("ref", ["mim_ref", "mim_ref_m", "mim_ref_w_plus0p8", "mim_ref_w_minus0p8",
                                 "mim_ref_p_plus0p6"])
def test_mim_units_match_flat_and_inside_tolerance(ref, reverse):
    result = run(ref, MIM, "mim_cell", reverse)
    assert result.ok, result.report()


@both_orders
@pytest.mark.parametrize("ref,param", [("mim_ref_w_plus1p2", "A"), ("mim_ref_w_minus1p2", "A"),
                                       ("mim_ref_p_plus1p2", "P")])
def test_mim_size_off_1p2_percent_fails(ref, param, reverse):
    result = run(ref, MIM, "mim_cell", reverse)
    assert result.status == "mismatch", result.report()
    assert shows_size(result, "CAP_CMIM", param), result.report()


@both_orders
def test_mim_of_other_shape_fails(reverse):
    result = run("mim_ref_one_unit", MIM, "mim_cell", reverse)
    assert result.status == "mismatch", result.report()


@both_orders
@pytest.mark.parametrize("ref,words", [("mim_ref_swapped", "port TOP: netlist net TOP pairs with reference net BOTTOM"),
                                       ("mim_ref_one_swapped", "PLUS=BOTTOM MINUS=TOP")])
def test_mim_plates_swapped_fail(ref, words, reverse):
    result = run(ref, MIM, "mim_cell", reverse)
    assert result.status == "mismatch", result.report()
    assert any(words in message for message in result.messages), result.report()


# rppd: squares, with segments in series and in parallel combined
@both_orders
@pytest.mark.parametrize("ref", ["res_ref", "res_ref_reversed", "res_ref_parallel", "res_ref_l_plus0p8"])
def test_rppd_segments_combine(ref, reverse):
    result = run(ref, RES, "res_cell", reverse)
    assert result.ok, result.report()


@both_orders
@pytest.mark.parametrize("ref", ["res_ref_l_plus1p2", "res_ref_l_minus1p2"])
def test_rppd_squares_off_1p2_percent_fail(ref, reverse):
    result = run(ref, RES, "res_cell", reverse)
    assert result.status == "mismatch", result.report()
    assert shows_size(result, "RPPD", "R"), result.report()


@both_orders
def test_rppd_body_on_another_net_fails(reverse):
    result = run("res_ref_bulk", RES, "res_cell", reverse)
    assert result.status == "mismatch", result.report()


@pytest.mark.parametrize("ref,cell,words", [
    ("garbled_mim_missing_w", "mim_cell", "cap_cmim without w="),
    ("garbled_mim_nodes", "mim_cell", "cap_cmim needs 2 nodes, got 3"),
    ("garbled_rppd_missing_w", "res_cell", "rppd without w="),
    ("garbled_rppd_nodes", "res_cell", "rppd needs 3 nodes, got 2"),
    ("garbled_rppd_bends", "res_cell", "b must be a whole number of bends"),
])
def test_garbled_passive_is_an_error(ref, cell, words):
    netlist = MIM if cell == "mim_cell" else RES
    for reverse in (False, True):
        result = run(ref, netlist, cell, reverse)
        assert result.error and result.exit_code == 2, result.report()
        assert words in result.messages[0], result.report()


# antenna diodes: each polarity's total area and perimeter, anode first
DIODES = CASES / "diode_netlist.spice"


@both_orders
@pytest.mark.parametrize("ref", ["diode_ref", "diode_ref_m", "diode_ref_w_plus0p8", "diode_ref_w_minus0p8",
                                 "diode_ref_p_plus0p8", "diode_ref_p_minus0p8"])
def test_diode_fingers_match_flat_and_inside_tolerance(ref, reverse):
    result = run(ref, DIODES, "diode_cell", reverse)
    assert result.ok, result.report()


@both_orders
@pytest.mark.parametrize("ref,model,param", [("diode_ref_w_plus1p2", "DANTENNA", "A"),
                                             ("diode_ref_w_minus1p2", "DANTENNA", "A"),
                                             ("diode_ref_p_plus1p2", "DPANTENNA", "P"),
                                             ("diode_ref_p_minus1p2", "DPANTENNA", "P")])
def test_diode_size_off_1p2_percent_fails(ref, model, param, reverse):
    result = run(ref, DIODES, "diode_cell", reverse)
    assert result.status == "mismatch", result.report()
    assert shows_size(result, model, param), result.report()


@both_orders
@pytest.mark.parametrize("ref,words", [("diode_ref_swapped", "(DANTENNA): ANODE netlist"),
                                       ("diode_ref_one_swapped", "DPANTENNA (ANODE=VCCB CATHODE=PAD"),
                                       ("diode_ref_polarity", "DPANTENNA (ANODE=VSS CATHODE=PAD")])
def test_diode_turned_round_or_of_the_other_polarity_fails(ref, words, reverse):
    result = run(ref, DIODES, "diode_cell", reverse)
    assert result.status == "mismatch", result.report()
    assert any(words in message for message in result.messages), result.report()


@pytest.mark.parametrize("ref,words", [
    ("garbled_diode_missing_l", "dantenna without l="),
    ("garbled_diode_nodes", "dpantenna needs 2 nodes, got 3"),
])
def test_garbled_diode_is_an_error(ref, words):
    for reverse in (False, True):
        result = run(ref, DIODES, "diode_cell", reverse)
        assert result.error and result.exit_code == 2, result.report()
        assert words in result.messages[0], result.report()


# command line
def cli(*args):
    return subprocess.run([sys.executable, "-m", "viefold.netcompare", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def test_cli_exit_codes():
    process = cli(NETLIST, CASES / "inv_ref.spice", CELL)
    assert (process.returncode, process.stdout.strip()) == (0, f"netcompare {CELL}: match")
    process = cli(NETLIST, CASES / "inv_ref_swap_gd.spice", CELL)
    assert process.returncode == 1
    assert process.stdout.startswith(f"netcompare {CELL}: mismatch\n")
    assert cli(NETLIST, CASES / "missing.spice", CELL).returncode == 2
    assert cli(NETLIST, CASES / "garbled_value.spice", CELL).returncode == 2
    assert cli(NETLIST, CASES / "inv_ref.spice", "nosuch").returncode == 2


# listed miss: the comparer folds fingers into W, so a wrong ng passes
@pytest.mark.xfail(strict=True, reason="listed miss: finger count is not compared")
def test_wrong_finger_count_fails():
    result = run("inv_ref_fingers")
    assert result.status == "mismatch", result.report()
