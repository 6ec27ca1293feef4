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


def test_missing_file_and_unknown_cell_are_errors():
    result = run("no_such_file")
    assert result.error and "no such file" in result.messages[0]
    result = run("inv_ref", cell="inv_ring_low")
    assert result.error and "no .subckt inv_ring_low" in result.messages[0]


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
