import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from viefold.netcompare import configured_cells, main

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "netcheck"
NETLISTS = CASES / "netlist"
REFERENCES = CASES / "ref"
SWAPPED = CASES / "ref_swapped"


@pytest.fixture
def check(capsys, monkeypatch):
    """Run the check on a configuration in CASES, from the project's root."""
    monkeypatch.chdir(ROOT)

    def run(config, references=REFERENCES):
        code = main(["--config", str(CASES / config), "--netlists", str(NETLISTS),
                     "--references", str(references)])
        out, err = capsys.readouterr()
        return code, out.splitlines(), err

    return run


def summary(cells, match, mismatch, error):
    return (f"netcompare: {cells} cells, {match} match, {mismatch} mismatch, "
            f"{error} error")


# cell lists
def test_cells_over_two_lines_are_compared(check):
    code, lines, err = check("cells_two_lines.toml")
    assert code == 0, lines + [err]
    assert lines == ["netcompare inv_ring_high: match", "netcompare two_inv: match",
                     summary(2, 2, 0, 0)]


@pytest.mark.parametrize("config,cells", [
    ("cells_reversed.toml", ["two_inv", "inv_ring_high"]),
    ("cells_string.toml", ["two_inv"]),
    ("cell_entries.toml", ["inv_ring_high", "two_inv"]),
    ("cell_entries_only.toml", ["two_inv"]),
    ("include.toml", ["inv_ring_high", "two_inv"]),
])
def test_cells_come_from_library_and_cell_entries(config, cells, check):
    code, lines, err = check(config)
    assert code == 0, lines + [err]
    assert lines == [f"netcompare {cell}: match" for cell in cells] + [
        summary(len(cells), len(cells), 0, 0)]


@pytest.mark.parametrize("config,words", [
    ("cells_empty.toml", "cells_empty.toml: no cell to compare"),
    ("no_library.toml", "no_library.toml: no cell to compare"),
    ("garbled.toml", "garbled.toml: can't read"),
    ("bad_cell_name.toml", "bad_cell_name.toml: can't use the cell name '../two_inv'"),
    ("include_missing.toml", "no_such_file.toml (included by"),
    ("no_such_config.toml", "no_such_config.toml: no such file"),
])
def test_unusable_configuration_fails(config, words, check):
    code, lines, err = check(config)
    assert code == 2 and lines == [], lines
    assert words in err, err


# missing files and mismatches
@pytest.mark.parametrize("config,cell,path", [
    ("missing_netlist.toml", "only_reference", NETLISTS / "only_reference.spice"),
    ("missing_reference.toml", "only_netlist", REFERENCES / "only_netlist.spice"),
])
def test_missing_netlist_or_reference_fails(config, cell, path, check):
    code, lines, err = check(config)
    assert code == 2, lines
    at = lines.index(f"netcompare {cell}: error")
    assert lines[at + 1] == f"  {path}: no such file"
    assert "netcompare inv_ring_high: match" in lines
    assert lines[-1] == summary(2, 1, 0, 1)


@pytest.mark.parametrize("config", ["cells_two_lines.toml", "cells_reversed.toml"])
def test_mismatch_fails_first_or_last(config, check):
    code, lines, err = check(config, SWAPPED)
    assert code == 1, lines
    assert "netcompare inv_ring_high: mismatch" in lines
    assert "netcompare two_inv: match" in lines
    assert lines[-1] == summary(2, 1, 1, 0)


@pytest.mark.parametrize("config", ["missing_netlist.toml", "missing_reference.toml"])
def test_error_outranks_mismatch_in_either_order(config, check):
    code, lines, err = check(config, SWAPPED)
    assert code == 2, lines
    assert lines[-1] == summary(2, 0, 1, 1)


def test_configured_cells_of_entries():
    assert configured_cells(str(CASES / "cell_entries.toml")) == ["inv_ring_high", "two_inv"]


# default folders
def test_default_folders(tmp_path, monkeypatch, capsys):
    shutil.copytree(NETLISTS, tmp_path / "build" / "netlist")
    shutil.copytree(REFERENCES, tmp_path / "ref")
    shutil.copy(CASES / "cells_two_lines.toml", tmp_path)
    monkeypatch.chdir(tmp_path)
    assert main(["--config", "cells_two_lines.toml"]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == summary(2, 2, 0, 0)

    (tmp_path / "build" / "netlist" / "two_inv.spice").unlink()
    assert main(["--config", "cells_two_lines.toml"]) == 2
    assert "build/netlist/two_inv.spice: no such file" in capsys.readouterr().out


# command line
def cli(*args):
    return subprocess.run([sys.executable, "-m", "viefold.netcompare", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def test_cli_check_mode():
    process = cli("--config", CASES / "cells_two_lines.toml", "--netlists", NETLISTS,
                  "--references", REFERENCES)
    assert process.returncode == 0, process.stdout + process.stderr
    assert process.stdout.splitlines()[-1] == summary(2, 2, 0, 0)
    process = cli("--config", CASES / "cells_empty.toml", "--netlists", NETLISTS,
                  "--references", REFERENCES)
    assert process.returncode == 2 and "no cell to compare" in process.stderr


@pytest.mark.parametrize("args", [
    ("--config", "x.toml", "a.spice", "b.spice", "inv"),
    ("--netlists", "netlist", "a.spice", "b.spice", "inv"),
    ("a.spice", "b.spice"),
    (),
])
def test_cli_refuses_mixed_or_short_arguments(args):
    process = cli(*args)
    assert process.returncode == 2 and "usage:" in process.stderr
