import copy
from pathlib import Path

import pytest

from viefold import build
from viefold.kit import KitError
from viefold.primitives import BuildError

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = build.load(ROOT / "designs/uwb_emitter/cells.py")


def broken(change):
    block = copy.deepcopy(BLOCKS["inv_x1"])
    change(block, block["rows"][0][0])
    return block


def assert_refused(tmp_path, block, words):
    gds, spice = build.outputs(tmp_path, "inv_x1")

    # stale views from an earlier good build must go too
    build.build("inv_x1", BLOCKS["inv_x1"], tmp_path)
    assert gds.exists() and spice.exists()

    with pytest.raises((BuildError, KitError)) as caught:
        build.build("inv_x1", block, tmp_path)
    for word in words:
        assert word in str(caught.value)
    assert not gds.exists() and not spice.exists()
    assert not list(Path(tmp_path).rglob("*.gds")) and not list(Path(tmp_path).rglob("*.spice"))


def test_good_block_builds(tmp_path):
    gds, spice = build.build("inv_x1", BLOCKS["inv_x1"], tmp_path)
    assert gds.stat().st_size > 0
    assert ".subckt inv_x1 A Y VDD VSS" in spice.read_text()


def test_unknown_primitive(tmp_path):
    block = broken(lambda block, entry: entry.update(primitive="Nand3"))
    assert_refused(tmp_path, block, ["'inv'", "unknown primitive 'Nand3'"])


def test_unknown_net(tmp_path):
    block = broken(lambda block, entry: entry["nets"].update(Y="YY"))
    assert_refused(tmp_path, block, ["'inv'", "unknown net 'YY'"])


def test_zero_fingers(tmp_path):
    block = broken(lambda block, entry: entry["nmos"].update(fingers=0))
    assert_refused(tmp_path, block, ["'inv'", "fingers"])


def test_width_below_kit_minimum(tmp_path):
    block = broken(lambda block, entry: entry["pmos"].update(w=0.1))
    assert_refused(tmp_path, block, ["'inv'", "below the kit's minimum", "sg13_lv_pmos"])


def test_unknown_kit(tmp_path):
    block = broken(lambda block, entry: block.update(kit="nokit"))
    assert_refused(tmp_path, block, ["inv_x1", "'nokit'"])


def test_command_line_fails_on_bad_block(tmp_path, capsys):
    description = tmp_path / "bad.py"
    description.write_text(
        "BLOCKS = {'lone': {'kit': 'ihp-sg13g2', 'ports': ['A'], 'rows': [[{'name': 'x', 'primitive': 'Nope', 'nets': {}}]]}}\n")
    assert build.main([str(description), "--out", str(tmp_path / "out")]) == 1
    assert "unknown primitive 'Nope'" in capsys.readouterr().err
    assert not (tmp_path / "out" / "gds" / "lone.gds").exists()
