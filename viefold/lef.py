"""LEF abstracts of placed blocks: size, pins on their own metal, and every other metal as obstruction."""

import re

import klayout.db as db

from viefold.layout import draw
from viefold.primitives import BuildError

POWER = re.compile(r"(VDD|VCC)", re.IGNORECASE)
GROUND = re.compile(r"(VSS|GND)", re.IGNORECASE)


def use(port):
    if POWER.match(port):
        return "POWER"
    if GROUND.match(port):
        return "GROUND"
    return "SIGNAL"


def um(value):
    return f"{round(value, 3) + 0.0:.3f}"


def rect(box):
    return f"RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;"


def rectangles(region, dbu):
    """Boxes that tile a Manhattan region, in um, in a stable order."""
    pieces = region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
    boxes = [polygon.bbox().to_dtype(dbu) for polygon in pieces.each()]
    return sorted(boxes, key=lambda box: (box.bottom, box.left, box.top, box.right))


def lef(placed, layout=None):
    kit = placed.kit
    for port in placed.ports:
        if not placed.pins.get(port):
            raise BuildError(f"{placed.name}: port {port} has no pin for the LEF")
    layout = layout or draw(placed)
    top = layout.cell(placed.name)
    dbu = layout.dbu
    outline = placed.outline

    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;',
             "UNITS", f"  DATABASE MICRONS {round(1 / dbu)} ;", "END UNITS", "",
             f"MACRO {placed.name}", "  CLASS BLOCK ;",
             f"  ORIGIN {um(-outline.left)} {um(-outline.bottom)} ;",
             f"  FOREIGN {placed.name} {um(outline.left)} {um(outline.bottom)} ;",
             f"  SIZE {um(outline.width())} BY {um(outline.height())} ;",
             "  SYMMETRY X Y ;"]

    # pins: every terminal box of each port's net
    pin_regions = {}
    for port in placed.ports:
        lines += [f"  PIN {port}", "    DIRECTION INOUT ;", f"    USE {use(port)} ;", "    PORT"]
        by_layer = {}
        for layer, drawn in placed.pins[port]:
            by_layer.setdefault(layer, db.Region()).insert(drawn.to_itype(dbu))
        for layer in kit.metals:
            if layer not in by_layer:
                continue
            lines.append(f"      LAYER {layer} ;")
            lines += [f"        {rect(box)}" for box in rectangles(by_layer[layer], dbu)]
            pin_regions.setdefault(layer, db.Region()).insert(by_layer[layer])
        lines += ["    END", f"  END {port}"]

    # obstructions: the rest of the metal
    obstruction = []
    for layer in kit.metals:
        if layer not in kit.layers:
            continue
        metal = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer(layer))))
        rest = metal - pin_regions.get(layer, db.Region())
        if not rest.is_empty():
            obstruction.append(f"    LAYER {layer} ;")
            obstruction += [f"      {rect(box)}" for box in rectangles(rest, dbu)]
    if obstruction:
        lines += ["  OBS"] + obstruction + ["  END"]

    lines += [f"END {placed.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)
