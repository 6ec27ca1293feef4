import math

import pytest

from viefold.spice import statements, value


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
