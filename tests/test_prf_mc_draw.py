import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import prf_mc_draw  # noqa: E402

CASES = ROOT / "tests" / "cases" / "prf_mc"


def test_spread_is_read(capsys):
    assert prf_mc_draw.main(["--seed", "7", "--values", str(CASES / "values.csv")]) == 0
    assert "prf_spread with seed 7 = 0.01710" in capsys.readouterr().out


@pytest.mark.parametrize("name,words", [("missing.csv", "no such file"), ("garbled.csv", "is not a number"),
                                        ("no_row.csv", "0 prf_spread rows")])
def test_bad_values_fail(name, words, capsys):
    assert prf_mc_draw.main(["--seed", "7", "--values", str(CASES / name)]) == 2
    captured = capsys.readouterr()
    assert words in captured.err and "prf_spread with" not in captured.out
