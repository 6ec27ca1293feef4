"""Tests of viefold.netcompare: netlister SPICE output against a reference."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from viefold.netcompare import compare_netlists  # noqa: E402

CASES = ROOT / "tests" / "cases" / "netcompare"
NETLIST = CASES / "inv_netlist.spice"   # hierarchical, PMOS split in fingers
CELL = "inv_ring_high"


def run(ref, netlist=NETLIST, cell=CELL, reverse=False):
    """Compare; reverse=True swaps the two files, to test both orders."""
    a, b = str(netlist), str(CASES / f"{ref}.spice")
    return compare_netlists(b, a, cell) if reverse else compare_netlists(a, b, cell)


both_orders = pytest.mark.parametrize("reverse", [False, True], ids=["fwd", "rev"])


@both_orders
@pytest.mark.parametrize("ref", ["inv_ref", "inv_ref_m"])
def test_hierarchical_split_fingers_match_flat(ref, reverse):
    r = run(ref, reverse=reverse)
    assert r.ok and r.status == "match" and r.messages == [], r.report()


@both_orders
def test_swapped_gate_and_drain_fails(reverse):
    r = run("inv_ref_swap_gd", reverse=reverse)
    assert r.status == "mismatch", r.report()
    assert any("port A" in m for m in r.messages)


@both_orders
@pytest.mark.parametrize("ref", ["inv_ref_w_plus1p2", "inv_ref_w_minus1p2"])
def test_width_off_1p2_percent_fails(ref, reverse):
    r = run(ref, reverse=reverse)
    assert r.status == "mismatch", r.report()
    assert any(re.search(r"SG13_LV_PMOS\): W \S+ vs \S+$", m) for m in r.messages), r.report()


@both_orders
@pytest.mark.parametrize("ref", ["inv_ref_w_plus0p8", "inv_ref_w_minus0p8",
                                 "inv_ref_l_plus0p4", "inv_ref_l_minus0p4"])
def test_inside_tolerance_passes(ref, reverse):
    r = run(ref, reverse=reverse)
    assert r.ok, r.report()


@both_orders
@pytest.mark.parametrize("ref", ["inv_ref_l_wrong", "inv_ref_l_plus0p6",
                                 "inv_ref_l_minus0p6"])
def test_wrong_length_fails(ref, reverse):
    r = run(ref, reverse=reverse)
    assert r.status == "mismatch", r.report()
    assert any(re.search(r"SG13_LV_NMOS\): L \S+ vs \S+$", m) for m in r.messages), r.report()


@both_orders
@pytest.mark.parametrize("ref,port", [("inv_ref_port_renamed", "VDD"),
                                      ("inv_ref_extra_port", "EN")])
def test_port_names_must_match(ref, port, reverse):
    r = run(ref, reverse=reverse)
    assert r.status == "mismatch", r.report()
    assert any(port in m for m in r.messages)


@both_orders
def test_symmetric_cells(reverse):
    ref = "two_inv_ref"
    ok = run(ref, CASES / "two_inv_netlist.spice", "two_inv", reverse)
    assert ok.ok, ok.report()
    crossed = run(ref, CASES / "two_inv_netlist_crossed.spice", "two_inv", reverse)
    assert crossed.status == "mismatch", crossed.report()


@pytest.mark.parametrize("ref", sorted(p.stem for p in CASES.glob("garbled_*.spice")))
def test_garbled_file_is_an_error(ref):
    for reverse in (False, True):
        r = run(ref, reverse=reverse)
        assert r.error and not r.ok and r.exit_code == 2, r.report()
        assert ref in r.messages[0]


def test_missing_file_and_unknown_cell_are_errors():
    r = run("no_such_file")
    assert r.error and "no such file" in r.messages[0]
    r = run("inv_ref", cell="inv_ring_low")
    assert r.error and "no .subckt inv_ring_low" in r.messages[0]


def cli(*args):
    return subprocess.run([sys.executable, "-m", "viefold.netcompare", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def test_cli_exit_codes():
    p = cli(NETLIST, CASES / "inv_ref.spice", CELL)
    assert (p.returncode, p.stdout.strip()) == (0, f"netcompare {CELL}: match")
    p = cli(NETLIST, CASES / "inv_ref_swap_gd.spice", CELL)
    assert p.returncode == 1 and p.stdout.startswith(f"netcompare {CELL}: mismatch\n")
    assert cli(NETLIST, CASES / "missing.spice", CELL).returncode == 2
    assert cli(NETLIST, CASES / "garbled_value.spice", CELL).returncode == 2
    assert cli(NETLIST, CASES / "inv_ref.spice", "nosuch").returncode == 2
