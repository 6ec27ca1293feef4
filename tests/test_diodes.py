import dataclasses
import re
from pathlib import Path

import klayout.db as db
import pytest

from viefold import build, kit as kits, ringcheck
from viefold.primitives import BuildError, DiodeArray, GuardRing
from viefold.tiler import tile

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "diodes"
BLOCKS = build.load(ROOT / "designs/uwb_emitter/cells.py")
SG13G2 = kits.load("ihp-sg13g2")
ARRAYS = ["dant_f2", "dant_f8", "dpant_f2", "dpant_f8"]


def diodes(kind="dantenna", fingers=2, w=1.0, l=6.3, pitch=0.5, nets=("PAD", "VSS", "VSS"), kit=SG13G2):
    return DiodeArray(kit, kind, fingers, w, l, pitch, nets=nets)


def ring(kind="ptap", width=5.0, height=5.0, pitch=0.5):
    return GuardRing(SG13G2, kind, width, height, pitch, nets=("VSS",))


# refused records
@pytest.mark.parametrize("kwargs,words", [
    ({"w": 0.475}, "w = 0.475 um is below the kit's minimum of 0.48 um for dantenna"),
    ({"l": 0.475}, "l = 0.475 um is below the kit's minimum of 0.48 um for dantenna"),
    ({"kind": "dpantenna", "w": 0.475, "nets": ("PAD", "VCCB", "VSS")}, "below the kit's minimum of 0.48 um for dpantenna"),
    ({"pitch": 0.335}, "pitch = 0.335 um is below the closest contact pitch of 0.34 um"),
    ({"pitch": 0.545}, "pitch = 0.545 um is above the kit's guard-ring pitch limit of 0.54 um"),
    ({"fingers": 0}, "fingers must be a whole number of at least 1, not 0"),
    ({"kind": "nokind"}, "unknown diode kind 'nokind'"),
    ({"nets": ("PAD", "VSS", "SUB")}, "SUB must be the RING net 'VSS', not 'SUB'"),
    ({"w": "1"}, "w must be a number in um"),
])
def test_bad_diode_array_is_refused(kwargs, words):
    with pytest.raises(BuildError, match=re.escape(words)):
        diodes(**kwargs)


def test_smallest_diode_and_pitch_limits_build():
    assert diodes(w=0.48, l=0.48).perimeter() == pytest.approx(2 * 2 * 0.96)
    diodes(pitch=0.34)
    diodes(pitch=0.54)


def test_kit_without_the_diode_is_refused():
    plain = dataclasses.replace(SG13G2, name="nokit", passives={})
    with pytest.raises(BuildError, match="kit nokit gives no dantenna diode"):
        diodes(kit=plain)


@pytest.mark.parametrize("kwargs,words", [
    ({"width": 0.2}, "width = 0.2 um is below the smallest opening"),
    ({"height": 0.2}, "height = 0.2 um is below the smallest opening"),
    ({"kind": "nokind"}, "unknown ring kind 'nokind'"),
    ({"pitch": 0.545}, "above the kit's guard-ring pitch limit of 0.54 um"),
])
def test_bad_guard_ring_is_refused(kwargs, words):
    with pytest.raises(BuildError, match=re.escape(words)):
        ring(**kwargs)


def test_refused_ring_writes_nothing(tmp_path, capsys):
    assert build.main([str(CASES / "bad_pitch.py"), "--out", str(tmp_path / "out")]) == 1
    error = capsys.readouterr().err
    assert "bad, row 0, entry 'ring'" in error
    assert "nothing written" in error
    assert not any(path.is_file() for path in tmp_path.rglob("*"))


# one device a finger
@pytest.mark.parametrize("cell,model,anode,cathode,fingers", [
    ("dant_f2", "dantenna", "VSS", "PAD", 2), ("dant_f8", "dantenna", "VSS", "PAD", 8),
    ("dpant_f2", "dpantenna", "PAD", "VCCB", 2), ("dpant_f8", "dpantenna", "PAD", "VCCB", 8)])
def test_each_finger_is_one_device(cell, model, anode, cathode, fingers, tmp_path):
    placed = tile(cell, BLOCKS[cell])
    _, spice, _ = build.write(placed, tmp_path)
    devices = re.findall(rf"^XD\d+ (\S+) (\S+) {model} w=1u l=6.3u$", spice.read_text(), re.MULTILINE)
    assert len(devices) == fingers
    nets = BLOCKS[cell]["rows"][0][0]["nets"]
    assert {(nets[a], nets[c]) for a, c in devices} == {(anode, cathode)}


def test_perimeter_of_the_eight_finger_array():
    # 8 fingers of 1 x 6.3 um: 8 * 2 * 7.3 = 116.8 um
    record = tile("dant_f8", BLOCKS["dant_f8"]).placements[0].record
    assert record.perimeter() == pytest.approx(116.8)
    assert record.area() == pytest.approx(50.4)


# drawn rings
@pytest.mark.parametrize("cell", ARRAYS + ["ring_bare"])
def test_drawn_rings_pass_the_ring_check(cell, tmp_path):
    gds, _, _ = build.write(tile(cell, BLOCKS[cell]), tmp_path)
    taps, rings = ringcheck.check(gds, SG13G2, ringcheck.limits(SG13G2))
    assert len(rings) == (2 if cell.startswith("dpant") else 1)
    assert [ring.reasons for ring in rings] == [[]] * len(rings)


@pytest.mark.parametrize("cell", ARRAYS)
def test_finger_activ_matches_the_netlisted_size(cell, tmp_path):
    gds, _, _ = build.write(tile(cell, BLOCKS[cell]), tmp_path)
    layout = db.Layout()
    layout.read(str(gds))
    recognition = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*SG13G2.layer("Recog.diode"))))
    activ = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*SG13G2.layer("Activ")))).merged()
    fingers = activ.interacting(recognition)
    assert fingers.count() == int(cell.split("_f")[1])
    for finger in fingers.each():
        box = finger.bbox().to_dtype(layout.dbu)
        assert (box.width(), box.height()) == pytest.approx((1.0, 6.3))
