"""MOS and MIM capacitor arrays."""

from dataclasses import dataclass
from functools import cached_property

import klayout.db as db

from viefold.kit import Kit
from viefold.primitives.common import (ARRAY_MAX, FINGERS_MAX, MIM_AREA_MAX, BuildError, FlatCell, Painter, count, fmt,
                                       length, orientation, spread, um)
from viefold.primitives.mos import MosFingers, access_pad, box, geometry

EPSILON_0 = 8.8541878128e-12  # F/m


def device_data(kit, device):
    table = kit.passives
    if device not in table:
        raise BuildError(f"kit {kit.name} has no capacitance data for {device}")
    return table[device]


@dataclass(frozen=True)
class MosCapArray:
    """NMOS gate capacitors in rows and columns: gates on G, source, drain and body on B."""

    ROLES = ("G", "B")
    SIZES = ("rows", "columns", "fingers", "w", "l")

    kit: Kit
    rows: int
    columns: int
    fingers: int
    w: float
    l: float
    nets: tuple = ROLES
    orientation: str = "R0"

    @classmethod
    def from_entry(cls, kit, entry, nets):
        return cls(kit, *(entry[size] for size in cls.SIZES),
                   nets=tuple(nets[role] for role in cls.ROLES), orientation=entry.get("orientation", "R0"))

    def __post_init__(self):
        count("rows", self.rows, ARRAY_MAX)
        count("columns", self.columns, ARRAY_MAX)
        self.unit
        gates = self.rows * self.columns * self.fingers
        if gates > FINGERS_MAX:
            raise BuildError(f"{self.rows} x {self.columns} units of {self.fingers} fingers make {gates} gates, "
                             f"above the largest of {FINGERS_MAX} that an array accepts")
        if len(self.nets) != len(self.ROLES):
            raise BuildError(f"nets must name {', '.join(self.ROLES)}")
        orientation(self.orientation)

    @cached_property
    def unit(self):
        try:
            return MosFingers(self.kit, "nmos", self.fingers, self.w, self.l, nets=("B", "G", "B", "B"))
        except BuildError as error:
            raise BuildError(f"unit: {error}") from None

    @property
    def cell_name(self):
        return f"moscap_{self.rows}x{self.columns}_f{self.fingers}_w{fmt(self.w)}_l{fmt(self.l)}"

    ports = ROLES

    @property
    def connections(self):
        return self.nets

    def children(self):
        return [self.unit]

    def tap_rings(self):
        return {kind: self.rows * self.columns * number for kind, number in self.unit.tap_rings().items()}

    def nominal(self):
        """Gate capacitance in strong inversion (G 1.2 V above B), from the model's oxide thickness, in F."""
        oxide = device_data(self.kit, self.unit.model)
        per_area = EPSILON_0 * oxide["epsroxo"] / oxide["toxo"]
        area = self.rows * self.columns * self.fingers * self.w * self.l * 1e-12
        return per_area * area

    # layout
    @cached_property
    def plan(self):
        """Unit pitch, joining shapes and pins in the array's frame."""
        kit, rule, shape = self.kit, self.kit.rule, geometry(self.kit)
        unit_shapes, unit_pins = self.unit.plan
        outline = self.unit.bbox()
        metal1 = db.DBox()
        for layer, drawn in unit_shapes:
            if layer == "Metal1":
                metal1 += drawn
        gate = unit_pins["G"][1]
        line = shape.stripe

        # a Metal1 gate line right of each column, clear of the unit's own Metal1
        gate_line = (kit.snap(metal1.right + rule("M1.b") - outline.left),
                     kit.snap(metal1.right + rule("M1.b") + line - outline.left))
        pitch_x = kit.snap_up(max(gate_line[1] + rule("M1.b") - (metal1.left - outline.left),
                                  outline.width() + rule("Act.b")))
        gap = kit.snap_up(max(rule("M1.b"), rule("Act.b")))
        pitch_y = kit.snap(outline.height() + gap)

        # The body line runs on Metal2 over the leftmost source stripe, which
        # merges it with the drain strap, so source, drain and body meet there.
        stripe_x = self.unit.columns()[0] - outline.left
        body_line = (kit.snap(stripe_x - line / 2), kit.snap(stripe_x + line / 2))
        via_rows = sorted({drawn.bottom - outline.bottom for layer, drawn in unit_shapes if layer == "Via1"})
        drain_top = unit_pins["D"][1].top - outline.bottom

        top = (self.rows - 1) * pitch_y + outline.height()
        width = (self.columns - 1) * pitch_x
        shapes = []
        gate_bar = box(kit, gate_line[0], top + gap, width + gate_line[1], top + gap + line)
        body_bar = box(kit, body_line[0], -gap - line, width + body_line[1], -gap)
        shapes += [("Metal1", gate_bar), ("Metal2", body_bar)]
        gate_y = (gate.bottom - outline.bottom, gate.top - outline.bottom)
        for column in range(self.columns):
            x = column * pitch_x
            shapes.append(("Metal1", box(kit, x + gate_line[0], gate_y[0], x + gate_line[1], gate_bar.top)))
            shapes.append(("Metal2", box(kit, x + body_line[0], body_bar.bottom, x + body_line[1],
                                         (self.rows - 1) * pitch_y + drain_top)))
            for row in range(self.rows):
                y = row * pitch_y
                shapes.append(("Metal1", box(kit, x + gate.right - outline.left, y + gate_y[0],
                                             x + gate_line[1], y + gate_y[1])))
                for via in via_rows:
                    shapes.append(("Via1", box(kit, x + stripe_x - rule("V1.a") / 2, y + via,
                                               x + stripe_x + rule("V1.a") / 2, y + via + rule("V1.a"))))
        pins = {"G": ("Metal1", gate_bar), "B": ("Metal2", body_bar)}
        return pitch_x, pitch_y, shapes, pins

    def pins(self):
        return self.plan[3]

    def bbox(self):
        pitch_x, pitch_y, shapes, _ = self.plan
        outline = self.unit.bbox()
        extent = db.DBox(0, 0, (self.columns - 1) * pitch_x + outline.width(), (self.rows - 1) * pitch_y + outline.height())
        for _, drawn in shapes:
            extent += drawn
        return extent

    def draw(self, layout):
        if layout.has_cell(self.cell_name):
            return layout.cell(self.cell_name)
        pitch_x, pitch_y, shapes, _ = self.plan
        outline = self.unit.bbox()
        cell = layout.create_cell(self.cell_name)
        origin = db.DCplxTrans(db.DVector(-outline.left, -outline.bottom))
        cell.insert(db.DCellInstArray(self.unit.draw(layout).cell_index(), origin,
                                      db.DVector(pitch_x, 0), db.DVector(0, pitch_y), self.columns, self.rows))
        paint = Painter(self.kit, layout, cell)
        for layer, drawn in shapes:
            paint.box(layer, drawn)
        return cell

    # netlist
    def subckt(self):
        lines = [f".subckt {self.cell_name} {' '.join(self.ports)}"]
        for row in range(self.rows):
            for column in range(self.columns):
                lines.append(f"X{row}_{column} {' '.join(self.unit.connections)} {self.unit.cell_name}")
        return lines + [".ends"]


@dataclass(frozen=True)
class MimCapArray(FlatCell):
    """cap_cmim units in rows and columns on one Metal5 bottom plate and one TopMetal1 top plate."""

    ROLES = ("TOP", "BOTTOM")
    SIZES = ("rows", "columns", "w", "l")
    MODEL = "cap_cmim"

    kit: Kit
    rows: int
    columns: int
    w: float
    l: float
    nets: tuple = ROLES
    orientation: str = "R0"

    @classmethod
    def from_entry(cls, kit, entry, nets):
        return cls(kit, *(entry[size] for size in cls.SIZES),
                   nets=tuple(nets[role] for role in cls.ROLES), orientation=entry.get("orientation", "R0"))

    def __post_init__(self):
        rule = self.kit.rule
        count("rows", self.rows, ARRAY_MAX)
        count("columns", self.columns, ARRAY_MAX)
        length(self.kit, "w", self.w)
        length(self.kit, "l", self.l)
        for side in ("w", "l"):
            if getattr(self, side) < rule("Mim.a") - 1e-9:
                raise BuildError(f"{side} = {getattr(self, side)} um is below the kit's minimum MIM side of "
                                 f"{rule('Mim.a')} um (Mim.a)")
        area = self.w * self.l
        if area < rule("Mim.f") - 1e-9:
            raise BuildError(f"a {self.w} x {self.l} um unit ({area:g} um2) is below the kit's minimum MIM area "
                             f"of {rule('Mim.f')} um2 (Mim.f)")
        if area > rule("Mim.g") + 1e-9:
            raise BuildError(f"a {self.w} x {self.l} um unit ({area:g} um2) is above the kit's largest MIM "
                             f"of {rule('Mim.g')} um2 (Mim.g)")
        total = self.rows * self.columns * area
        if total > MIM_AREA_MAX + 1e-6:
            raise BuildError(f"{self.rows} x {self.columns} units of {area:g} um2 make {total:g} um2 of MIM, "
                             f"above the largest of {MIM_AREA_MAX:g} um2 that an array accepts")
        device_data(self.kit, self.MODEL)
        if len(self.nets) != len(self.ROLES):
            raise BuildError(f"nets must name {', '.join(self.ROLES)}")
        orientation(self.orientation)

    @property
    def cell_name(self):
        return f"mimcap_{self.rows}x{self.columns}_w{fmt(self.w)}_l{fmt(self.l)}"

    ports = ROLES

    @property
    def connections(self):
        return self.nets

    def children(self):
        return []

    def nominal(self):
        """Area and perimeter capacitance of every unit, in F."""
        data = device_data(self.kit, self.MODEL)
        unit = data["area"] * self.w * self.l + data["perimeter"] * 2 * (self.w + self.l)
        return self.rows * self.columns * unit

    # layout
    @cached_property
    def plan(self):
        """Every shape as (layer, box) and the pins, with the first unit's MIM at the origin."""
        kit, rule = self.kit, self.kit.rule
        data = device_data(kit, self.MODEL)
        gap = kit.snap_up(rule("Mim.b"))
        shapes = []

        # units, each with the kit PCell's grid of Vmim cuts
        pitch = rule("TV1.a") + data["via_space"]
        via_x = spread(kit, self.w, rule("TV1.a"), pitch, rule("Mim.d"))
        via_y = spread(kit, self.l, rule("TV1.a"), pitch, rule("Mim.d"))
        for row in range(self.rows):
            for column in range(self.columns):
                x = column * (self.w + gap)
                y = row * (self.l + gap)
                shapes.append(("MIM", box(kit, x, y, x + self.w, y + self.l)))
                for dx in via_x:
                    for dy in via_y:
                        shapes.append(("Vmim", box(kit, x + dx, y + dy, x + dx + rule("TV1.a"),
                                                   y + dy + rule("TV1.a"))))
        width = self.columns * self.w + (self.columns - 1) * gap
        height = self.rows * self.l + (self.rows - 1) * gap

        # The top plate is one TopMetal1 sheet over every unit and gap, so no
        # TopMetal1 edge faces a MIM edge (Mim.e). It reaches past the MIM to
        # enclose cuts at Mim.d by TV1.d, and grows to TM1.a for small arrays.
        margin_x = kit.snap_up(max(rule("TV1.d") - rule("Mim.d"), (rule("TM1.a") - width) / 2, 0))
        margin_y = kit.snap_up(max(rule("TV1.d") - rule("Mim.d"), (rule("TM1.a") - height) / 2, 0))
        top = box(kit, -margin_x, -margin_y, width + margin_x, height + margin_y)
        enclosure = rule("Mim.c")
        bottom = box(kit, -enclosure, -enclosure, width + enclosure, height + enclosure)
        shapes += [("Metal5", bottom), ("TopMetal1", top)]
        pins = {"TOP": ("TopMetal1", top), "BOTTOM": ("Metal5", bottom)}
        return shapes, pins

    # netlist: one kit device a unit, top plate first
    def subckt(self):
        lines = [f".subckt {self.cell_name} {' '.join(self.ports)}"]
        for row in range(self.rows):
            for column in range(self.columns):
                lines.append(f"XC{row}_{column} TOP BOTTOM {self.MODEL} w={um(self.w)} l={um(self.l)}")
        return lines + [".ends"]


def stack_side(kit):
    """Side of a via stack's landings: two cuts a side from Via1 to Via4, and Metal5 round a TopVia1."""
    rule = kit.rule
    cut = max(rule(f"V{level}.a") for level in range(1, 5))
    space = max(rule(f"V{level}.b") for level in range(1, 5))
    return kit.snap_up(max(2 * cut + space + 2 * stack_margin(kit), rule("TV1.a") + 2 * rule("TV1.c")))


def stack_margin(kit):
    """Metal round the cuts of a stack, the endcap rule on every side."""
    return max(kit.rule(f"{name}.c1") for name in ("V1", "V2", "V3", "V4", "M2", "M3", "M4", "M5"))


def stack(kit, landing, top):
    """Metal2 to the given top metal over a square landing, with a grid of cuts between each pair from Metal1 up."""
    rule, side = kit.rule, landing.width()
    shapes = [(f"Metal{level}", landing) for level in range(2, top + 1)]
    for level in range(1, top):
        size = rule(f"V{level}.a")
        offsets = spread(kit, side, size, size + rule(f"V{level}.b"), stack_margin(kit))
        for dx in offsets:
            for dy in offsets:
                shapes.append((f"Via{level}", box(kit, landing.left + dx, landing.bottom + dy,
                                                  landing.left + dx + size, landing.bottom + dy + size)))
    return shapes


@dataclass(frozen=True)
class RoutedMimCap(MimCapArray):
    """A MimCapArray whose plates come down to Metal1 pins through via stacks, so that it can sit in a routed row."""

    @property
    def cell_name(self):
        return f"mimcap_routed_{self.rows}x{self.columns}_w{fmt(self.w)}_l{fmt(self.l)}"

    @cached_property
    def plan(self):
        """The array, a stack from each plate at its right end, and a Metal1 bar at the foot of each stack."""
        kit, rule = self.kit, self.kit.rule
        shapes, plates = MimCapArray.plan.func(self)
        bottom, top = plates["BOTTOM"][1], plates["TOP"][1]
        side = stack_side(kit)
        pad = access_pad(kit)
        space = kit.snap_up(max(rule("M2.e"), rule("M3.e")))

        # both stacks sit under the middle of a TM1.a tab that ends flush with the top plate's sheet
        x = kit.snap(top.right - rule("TM1.a") / 2 - side / 2)

        # BOTTOM: a Metal5 tab above the bottom plate, down to Metal1
        low = box(kit, x, bottom.top, x + side, bottom.top + side)
        shapes += stack(kit, low, 5)

        # TOP: a TopMetal1 tab down past the bottom plate to a Metal5 island M5.e clear of it, then on down
        high = box(kit, x, bottom.bottom - rule("M5.e") - side, x + side, bottom.bottom - rule("M5.e"))
        shapes += stack(kit, high, 5)
        middle = high.center()
        half = rule("TV1.a") / 2
        shapes.append(("TopVia1", box(kit, middle.x - half, middle.y - half, middle.x + half, middle.y + half)))
        foot = min(high.bottom, middle.y - half - rule("TV1.d"))
        shapes.append(("TopMetal1", box(kit, top.right - rule("TM1.a"), foot, top.right, top.bottom)))

        # The bars reach left of each stack far enough for the router's pad to
        # land M2.e and M3.e clear of the stack's own Metal2 and Metal3.
        reach = kit.snap_up(space + pad.width)
        pins = {}
        for role, landing in (("TOP", high), ("BOTTOM", low)):
            bar = box(kit, landing.left - reach, landing.bottom, landing.right, landing.top)
            shapes.append(("Metal1", bar))
            pins[role] = ("Metal1", bar)
        return shapes, pins

    def access(self):
        """The left end of each Metal1 bar, clear of its stack, where the router may drop its via stack."""
        width = access_pad(self.kit).width
        return {role: box(self.kit, bar.left, bar.bottom, bar.left + width, bar.top) for role, (_, bar) in self.plan[1].items()}
