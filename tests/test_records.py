import re
from pathlib import Path

import klayout.db as db
import pytest

from viefold import build, kit

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = build.load(ROOT / "designs/uwb_emitter/cells.py")
VALUE = re.compile(r"(\w+)=([\d.eE+-]+)([a-zA-Z]?)")
SCALE = {"": 1e6, "u": 1, "n": 1e-3, "m": 1e3}


def layout_gates(layout, name):
    """Gate count and total width per device kind, from drawn shapes."""
    top = layout.cell(name)
    region = lambda layer: db.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS[layer]))).merged()
    active, poly, implant = region("Activ"), region("GatPoly"), region("pSD")
    gates = active & poly
    found = {}
    for kind, model in (("nmos", "sg13_lv_nmos"), ("pmos", "sg13_lv_pmos")):
        chosen = gates.interacting(implant) if kind == "pmos" else gates.not_interacting(implant)
        # each finger has two edges along its source and drain
        sides = chosen.edges() - active.edges()
        found[model] = (chosen.count(), round(sides.length() * layout.dbu / 2, 3))
    return found


def netlist_gates(text, name):
    """Gate count and total width per model, expanding the netlister's hierarchy."""
    circuits, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = circuits.setdefault(words[1], [])
        elif words[0].lower() == ".ends":
            current = None
        elif words[0][0] in "xX":
            current.append(words)

    found = {"sg13_lv_nmos": [0, 0.0], "sg13_lv_pmos": [0, 0.0]}

    def walk(circuit):
        for words in circuits[circuit]:
            positional = [word for word in words[1:] if "=" not in word]
            master = positional[-1]
            if master in circuits:
                walk(master)
            else:
                values = {key: (float(number), unit) for key, number, unit in VALUE.findall(" ".join(words))}
                found[master][0] += int(values["ng"][0])
                width, unit = values["w"]
                found[master][1] += width * SCALE[unit]

    walk(name)
    return {model: (count, round(width, 3)) for model, (count, width) in found.items()}


@pytest.mark.parametrize("name", sorted(BLOCKS))
def test_gates_in_layout_match_netlist(name, tmp_path):
    gds, spice = build.build(name, BLOCKS[name], tmp_path)
    layout = db.Layout()
    layout.read(str(gds))
    assert layout_gates(layout, name) == netlist_gates(spice.read_text(), name)


def test_missing_finger_is_seen(tmp_path):
    gds, spice = build.build("inv_x4", BLOCKS["inv_x4"], tmp_path)
    layout = db.Layout()
    layout.read(str(gds))

    # cut one NMOS finger out of the drawn poly
    poly = layout.layer(*kit.LAYERS["GatPoly"])
    mos = next(cell for cell in layout.each_cell() if cell.name.startswith("mosn_"))
    finger = next(shape for shape in mos.shapes(poly).each() if shape.dbox.height() > 1.0)
    finger.delete()
    assert layout_gates(layout, "inv_x4") != netlist_gates(spice.read_text(), "inv_x4")
