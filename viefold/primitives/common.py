"""What every primitive shares: the error type, value checks, cut rows and a box painter."""

import math

import klayout.db as db


class BuildError(ValueError):
    pass


# size ceilings of every record
# a finger is contacted at its gate bar only, so a wider one adds gate resistance instead of drive
FINGER_W_MAX = 50.0
# the kit's own MOS PCells stop at this gate length (nmos_maxL and pmos_maxL)
GATE_L_MAX = 10.0
# 1000 fingers at the least pitch make a device 0.5 mm long, and a longer one belongs in several entries
FINGERS_MAX = 1000
# rows and columns of an array, and segments of a resistor
ARRAY_MAX = 64
# MIM of one array, in um2: about 150 pF, and its cuts already take a second or more to draw
MIM_AREA_MAX = 100000.0
# any other drawn size, in um: the kit's rppd, cmim and antenna-diode PCells stop at 1 mm
LENGTH_MAX = 1000.0


ORIENTATIONS = {
    "R0": db.DTrans.R0,
    "R180": db.DTrans.R180,
    "MX": db.DTrans.M0,
    "MY": db.DTrans.M90,
}


def fmt(value):
    return f"{value:g}".replace(".", "p").replace("-", "m")


def um(value):
    return f"{value:g}u"


def count(name, value, most):
    # bool is an int in Python, and True would read as one finger
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise BuildError(f"{name} must be a whole number of at least 1, not {value!r}")
    if value > most:
        raise BuildError(f"{name} = {value} is above the largest of {most} that a record accepts")
    return value


def length(kit, name, value, most=LENGTH_MAX):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise BuildError(f"{name} must be a number in um, not {value!r}")
    # a huge int has no float, so only a float can be infinite
    if isinstance(value, float) and not math.isfinite(value) or value <= 0:
        raise BuildError(f"{name} must be a positive, finite size in um, not {value!r}")
    if value > most + 1e-9:
        raise BuildError(f"{name} = {value} um is above the largest of {most:g} um that a record accepts")
    if not kit.on_grid(value):
        raise BuildError(f"{name} = {value} um is off the {kit.grid} um grid")
    return value


def orientation(value):
    if not isinstance(value, str) or value not in ORIENTATIONS:
        raise BuildError(f"unknown orientation {value!r}; use one of {', '.join(ORIENTATIONS)}")
    return value


def spread(kit, span, size, pitch, margin):
    """Offsets of as many cuts as fit in a span, centred."""
    number = int(math.floor((span - 2 * margin - size) / pitch + 1e-9)) + 1
    if number < 1:
        return []
    used = size + (number - 1) * pitch
    start = kit.snap((span - used) / 2)
    return [kit.snap(start + index * pitch) for index in range(number)]


class Painter:
    def __init__(self, kit, layout, cell):
        self.kit, self.layout, self.cell = kit, layout, cell

    def box(self, layer, box):
        index = self.layout.layer(*self.kit.layer(layer))
        self.cell.shapes(index).insert(box)


def add_rings(counts):
    """Sum of tap-ring counts by kind (ptap, ntap)."""
    total = {}
    for count in counts:
        for kind, number in count.items():
            total[kind] = total.get(kind, 0) + number
    return {kind: number for kind, number in total.items() if number}


class FlatCell:
    """Pins, outline and drawing of a record whose plan is (shapes, pins) with no child cells."""

    def pins(self):
        return self.plan[1]

    def bbox(self):
        outline = db.DBox()
        for _, drawn in self.plan[0]:
            outline += drawn
        return outline

    def draw(self, layout):
        if layout.has_cell(self.cell_name):
            return layout.cell(self.cell_name)
        cell = layout.create_cell(self.cell_name)
        paint = Painter(self.kit, layout, cell)
        for layer, drawn in self.plan[0]:
            paint.box(layer, drawn)
        return cell

    def tap_rings(self):
        return {}


class PlacedCell:
    """Pins, outline and drawing of a record whose plan is (placed children, shapes, pins)."""

    def pins(self):
        return self.plan[2]

    def bbox(self):
        placed, shapes, _ = self.plan
        outline = db.DBox()
        for record, trans in placed:
            outline += record.bbox().transformed(trans)
        for _, drawn in shapes:
            outline += drawn
        return outline

    def draw(self, layout):
        if layout.has_cell(self.cell_name):
            return layout.cell(self.cell_name)
        placed, shapes, _ = self.plan
        cell = layout.create_cell(self.cell_name)
        for record, trans in placed:
            cell.insert(db.DCellInstArray(record.draw(layout).cell_index(), trans))
        paint = Painter(self.kit, layout, cell)
        for layer, drawn in shapes:
            paint.box(layer, drawn)
        return cell

    def tap_rings(self):
        """Tap rings drawn by kind, one count for every placement of a child."""
        return add_rings(record.tap_rings() for record, _ in self.plan[0])
