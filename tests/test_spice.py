import math
import re

import pytest

from viefold.spice import call, statements, subcircuit, value


@pytest.mark.parametrize("text, number", [
    ("1", 1.0), ("-2.5", -2.5), (".5", 0.5), ("1e-3", 1e-3), ("3E2", 300.0),
    ("1t", 1e12), ("1g", 1e9), ("1meg", 1e6), ("1MEG", 1e6), ("1k", 1e3), ("1m", 1e-3), ("1M", 1e-3),
    ("1mil", 25.4e-6), ("1u", 1e-6), ("1n", 1e-9), ("1p", 1e-12), ("1f", 1e-15), ("1a", 1e-18),
    ("1um", 1e-6), ("2.5uF", 2.5e-6), ("10kohm", 1e4), ("3ohm", 3.0), ("1v", 1.0), ("4ns", 4e-9),
    ("100mhz", 0.1), ("1megohm", 1e6), ("1ff", 1e-15), (" 7p ", 7e-12),
])
def test_reads_as_ngspice(text, number):
    assert math.isclose(value(text), number, rel_tol=1e-12)


@pytest.mark.parametrize("text", ["", "u", "1x", "2uu", "1u2", "1e", "1.2.3", "1 u", "1,5", "nan", "inf",
                                  "1e999", "--1", "1uohmv", "\u0661\u0662", None, 1.0])
def test_refuses_what_it_cannot_read(text):
    with pytest.raises(ValueError):
        value(text)


def test_statements_join_continuations_and_drop_comments():
    text = "* title\nR1 a b 1 ; inline\n+ m=1\nX1 a b c d sg13_lv_nmos $ note\n+w=1u\n\nC1 a 0 1f\n"
    assert statements(text) == [(2, "R1 a b 1 m=1"), (4, "X1 a b c d sg13_lv_nmos w=1u"), (7, "C1 a 0 1f")]


def test_dollar_inside_a_name_is_kept():
    assert statements("R1 a$1 b 1\n") == [(1, "R1 a$1 b 1")]


@pytest.mark.parametrize("text, line", [("+ w=1u\n", 1), ("R1 a b 1\n* note\n+ m=2\n", 3), ("R1 a b 1\n\n+ m=2\n", 3)])
def test_continuation_of_no_statement_is_refused(text, line):
    with pytest.raises(ValueError, match=f"line {line}: '\\+' continues no statement"):
        statements(text)


def test_call_splits_words_and_parameters():
    assert call("X1 d g s b sg13_lv_nmos w = 1u l=0.13u NG=2") == (
        ["X1", "d", "g", "s", "b", "sg13_lv_nmos"], {"w": 1e-6, "l": 0.13e-6, "ng": 2.0})


@pytest.mark.parametrize("line, says", [
    ("X1 d g s b sg13_lv_nmos w=1u b2", "a word after the parameters"),
    ("X1 d g s b sg13_lv_nmos w=1u W=2u", "can't read 'W=2u'"),
    ("X1 d g s b sg13_lv_nmos w=2uu", "'2uu' is not a SPICE number"),
    ("X1 d g s b sg13_lv_nmos w=", "'' is not a SPICE number"),
])
def test_call_refuses_what_it_cannot_read(line, says):
    with pytest.raises(ValueError, match=re.escape(says)):
        call(line)


def test_subcircuit_body_up_to_its_ends(tmp_path):
    path = tmp_path / "two.spice"
    path.write_text(".subckt a x\nR1 x 0 1\n.ends\n.subckt b y\nR2 y 0 2\n.ends b\n")
    assert subcircuit(path, "B") == [(5, "R2 y 0 2")]


@pytest.mark.parametrize("text, says", [
    (".subckt a x\nR1 x 0 1\n", ".subckt a has no .ends"),
    (".subckt b x\n.ends\n", "expected one .subckt a, found 0"),
    (".subckt a x\n.ends\n.subckt a y\n.ends\n", "expected one .subckt a, found 2"),
    (".subckt a x\n* note\n+ R1 x 0 1\n.ends\n", "line 3: '+' continues no statement"),
])
def test_subcircuit_refuses_what_it_cannot_find(tmp_path, text, says):
    path = tmp_path / "one.spice"
    path.write_text(text)
    with pytest.raises(ValueError, match=re.escape(says)):
        subcircuit(path, "a")


def test_subcircuit_of_a_missing_or_binary_file_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read the netlist"):
        subcircuit(tmp_path / "absent.spice", "a")
    (tmp_path / "binary.spice").write_bytes(b"\xff\xfe\x00")
    with pytest.raises(ValueError, match="not text"):
        subcircuit(tmp_path / "binary.spice", "a")
