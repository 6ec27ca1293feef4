from pathlib import Path

import pytest

from viefold import wireres

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "wireres"
FIXTURES = ROOT / "tests" / "fixtures" / "wireres"
NMOS = "sg13_lv_nmos"


def run(capsys, netlist, *nets, cell="ladder", check=False):
    """Exit code, printed lines and error text of one wireres run."""
    path = netlist if isinstance(netlist, Path) else CASES / f"{netlist}.spice"
    args = [str(path), "--cell", cell]
    for net in nets or (f"OUT:{NMOS}",):
        args += ["--net", net]
    code = wireres.main(args + (["--check"] if check else []))
    captured = capsys.readouterr()
    return code, captured.out.splitlines(), captured.err


def figures(lines):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines if " = " in line}


def parallel(*ohms):
    return 1.0 / sum(1.0 / value for value in ohms)


# OUT - 1 ohm - a - 2 ohm - b, with 4 ohm from OUT to b
LADDER = {"r_out_max_ohm": parallel(4, 3), "r_out_min_ohm": parallel(1, 6),
          "r_out_mean_ohm": (parallel(4, 3) + parallel(1, 6)) / 2, "r_out_all_ohm": parallel(1, 4)}


@pytest.mark.parametrize("name", ["ladder", "ladder_swapped", "continued", "units", "two_cells",
                                  "two_cells_swapped"])
def test_ladder_figures_match_hand_sums(name, capsys):
    code, lines, _ = run(capsys, name)
    assert code == 0
    assert figures(lines) == pytest.approx(LADDER, rel=1e-5)


@pytest.mark.parametrize("name", ["ladder", "ladder_swapped"])
def test_worst_terminal_that_sorts_last(name, capsys):
    code, lines, _ = run(capsys, name)
    assert code == 0
    assert "r_out_max_ohm = 1.71429" in lines
    order = [line.split("(")[1].split(")")[0] for line in lines if " to " in line]
    assert order == ["OUT__a", "OUT__b"]


# the worst terminal (Xa, OUT__a) sorts first by name: 20 || (1 + 4) = 4 ohm against 1 || 24 ohm
@pytest.mark.parametrize("name", ["worst_first", "worst_first_swapped"])
def test_worst_terminal_that_sorts_first(name, capsys):
    code, lines, _ = run(capsys, name, check=True)
    assert code == 0
    assert figures(lines) == pytest.approx({"r_out_max_ohm": 4.0, "r_out_min_ohm": parallel(1, 24),
                                            "r_out_mean_ohm": (4.0 + parallel(1, 24)) / 2,
                                            "r_out_all_ohm": parallel(1, 20), "r_out_max_spice_ohm": 4.0},
                                           rel=1e-5)
    assert [line.split()[2] for line in lines if " to " in line] == ["Xz", "Xa"]


def test_parallel_resistance_ties_every_terminal(capsys):
    code, lines, _ = run(capsys, "ladder")
    assert code == 0 and "r_out_all_ohm = 0.8" in lines


def test_ngspice_check_agrees(capsys):
    code, lines, _ = run(capsys, "ladder", check=True)
    assert code == 0 and "r_out_max_spice_ohm = 1.71429" in lines


def test_bulk_node_is_left_out(capsys):
    # with the bulks counted, the worst would be 3 ohm and the least 0.5 ohm
    code, lines, _ = run(capsys, "bulk", f"VSS:{NMOS}")
    assert code == 0
    assert figures(lines) == pytest.approx({"r_vss_max_ohm": 2.0, "r_vss_min_ohm": 1.0, "r_vss_mean_ohm": 1.5,
                                            "r_vss_all_ohm": parallel(1, 2)}, rel=1e-5)
    assert not any("VSS__b" in line for line in lines)


def test_smallest_resistor_just_above_zero_is_read(capsys):
    code, lines, _ = run(capsys, "small_ohm")
    assert code == 0 and "r_out_max_ohm = 0.001" in lines


def test_mil_is_read_as_spice_reads_it(capsys):
    code, lines, _ = run(capsys, "mil")
    assert code == 0 and "r_out_max_ohm = 2.54e-05" in lines


def test_conductance_guard_just_inside(capsys):
    # 90 Tohm: the condition number is 9e13, below the guard's 1e14
    code, lines, _ = run(capsys, "guard_inside")
    assert code == 0
    assert figures(lines)["r_out_max_ohm"] == pytest.approx(90e12, rel=1e-6)


def test_magic_extraction_excerpt(capsys):
    # OUT to xn1 is 1.09815 || (0.384412 + 0.0373435), then 0.55566 and 10.9135 in series
    ohms = parallel(1.09815, 0.384412 + 0.0373435) + 0.55566 + 10.9135
    code, lines, _ = run(capsys, FIXTURES / "wide_net_excerpt.spice", f"OUT:{NMOS}", cell="wide_net", check=True)
    assert code == 0
    assert [line for line in lines if " to " in line] == [f"OUT to X16 (OUT__label3xt5): {ohms:.4f} ohm",
                                                           f"OUT to X18 (OUT__label3xt5): {ohms:.4f} ohm"]
    assert figures(lines) == pytest.approx({"r_out_max_ohm": ohms, "r_out_min_ohm": ohms, "r_out_mean_ohm": ohms,
                                            "r_out_all_ohm": ohms, "r_out_max_spice_ohm": ohms}, rel=1e-5)


# refused netlists: the words of the message, with the line where there is one
REFUSED = {
    "garbled_value": "line 3: '1x2' is not a number",
    "open_terminal": "cell ladder: net OUT has terminals with no resistive path to the port",
    "guard_past": "cell ladder: net OUT has terminals with no resistive path to the port",
    "short_line": "line 3: 'R1 OUT OUT__a' is not NAME NODE NODE VALUE",
    "long_line": "line 3: 'R1 OUT OUT__a 1 tc1=0.001' is not NAME NODE NODE VALUE",
    "cap_value": "line 4: '2ff3' is not a number",
    "zero_ohm": "line 3: resistor R1 of 0.0 ohm",
    "negative_ohm": "line 3: resistor R1 of -1.0 ohm",
    "issue_ladder": "line 5: can't read 'this line is garbled'",
    "garbled_line": "line 4: can't read 'this line is garbled' (an extracted ladder holds only R, C and X lines)",
    "mos_element": "line 6: can't read 'M2 OUT__b G VSS VSS sg13_lv_nmos w=1u l=0.13u'",
    "no_ends": ".subckt ladder has no .ends",
    "statement": "line 2: can't read '.include other.spice' (only .subckt, .ends and .end)",
    "outside": "line 2: R0 outside any .subckt",
    "nested": "line 4: .subckt inside .subckt ladder",
    "stray_ends": "line 6: .ends without .subckt",
    "ends_other": "line 5: '.ends other' does not close .subckt ladder",
    "twice": "line 6: second .subckt ladder",
    "no_device": "subcircuit ladder holds no device",
    "other_model": "line 4: Xfinger1 calls nfet, which is not a kit device",
    "nodes": "line 4: sg13_lv_nmos needs 4 nodes, got 3",
    "param_order": "line 4: 'Xfinger1 OUT__a G VSS sg13_lv_nmos w=1u l=0.13u VSS' has a node after its parameters",
    "param_value": "line 4: '1uu' is not a number",
    "no_model": "line 4: Xfinger1 calls no device",
    "continuation": "line 6: '+' continues no statement",
    "not_utf8": "can't read",
}


@pytest.mark.parametrize("name", sorted(REFUSED))
def test_refused_netlist(name, capsys):
    code, lines, error = run(capsys, name)
    assert code == 1
    assert f"wireres: {CASES / name}.spice" in error and REFUSED[name] in error
    assert lines == []


def test_every_case_file_is_used():
    used = set(REFUSED) | {"ladder", "ladder_swapped", "continued", "units", "two_cells", "two_cells_swapped",
                           "worst_first", "worst_first_swapped", "bulk", "small_ohm", "mil", "guard_inside"}
    assert {path.stem for path in CASES.glob("*.spice")} == used


@pytest.mark.parametrize("netlist,cell,nets,words", [
    ("missing", "ladder", ["OUT:" + NMOS], "missing.spice: no such netlist"),
    ("ladder", "nosuch", ["OUT:" + NMOS], "ladder.spice: no subcircuit nosuch"),
    ("ladder", "ladder", ["OUT"], "--net 'OUT' is not PORT:MODEL"),
    ("ladder", "ladder", [":" + NMOS], "is not PORT:MODEL"),
    ("ladder", "ladder", ["NOPE:" + NMOS], "ladder.spice, cell ladder: NOPE is not a port"),
    ("ladder", "ladder", ["OUT:sg13_lv_pmos"], "ladder.spice, cell ladder: no sg13_lv_pmos terminal on net OUT"),
    ("ladder", "ladder", ["OUT:" + NMOS, "NOPE:" + NMOS], "NOPE is not a port"),
])
def test_bad_arguments_fail(netlist, cell, nets, words, capsys):
    code, lines, error = run(capsys, netlist, *nets, cell=cell)
    assert code == 1 and words in error
    assert lines == []


# the ngspice repeat of --check
@pytest.mark.parametrize("outcome, words", [
    (OSError("no ngspice"), "ngspice did not run"),
    (wireres.subprocess.TimeoutExpired("ngspice", 120), "ngspice did not run"),
    (wireres.subprocess.CompletedProcess([], 1, "", "error"), "no voltage"),
    (wireres.subprocess.CompletedProcess([], 0, "v(out__b) = \n", ""), "no voltage"),
    (wireres.subprocess.CompletedProcess([], 0, "v(out__b) = 1x\n", ""), "'1x' is not a number"),
])
def test_check_that_cannot_run_fails(outcome, words, capsys, monkeypatch):
    def fake(*args, **kwargs):
        if isinstance(outcome, Exception):
            raise outcome
        return outcome
    monkeypatch.setattr(wireres.subprocess, "run", fake)
    code, lines, error = run(capsys, "ladder", check=True)
    assert code != 0 and words in error
    assert lines == []
