"""Poly resistors: rppd segments in series."""

from dataclasses import dataclass
from functools import cached_property

import klayout.db as db

from viefold.kit import Kit
from viefold.primitives.common import ARRAY_MAX, BuildError, FlatCell, count, fmt, length, orientation, spread, um


@dataclass(frozen=True)
class Resistor(FlatCell):
    """Straight rppd segments side by side, joined head to head in Metal1, with a substrate tap below."""

    ROLES = ("PLUS", "MINUS", "B")
    SIZES = ("segments", "w", "l")
    DEVICE = "rppd"

    kit: Kit
    segments: int
    w: float
    l: float
    nets: tuple = ROLES
    orientation: str = "R0"

    @classmethod
    def from_entry(cls, kit, entry, nets):
        return cls(kit, entry["segments"], entry["w"], entry["l"],
                   nets=tuple(nets[role] for role in cls.ROLES), orientation=entry.get("orientation", "R0"))

    def __post_init__(self):
        if self.DEVICE not in getattr(self.kit, "passives", {}):
            raise BuildError(f"kit {self.kit.name} gives no {self.DEVICE} resistor")
        count("segments", self.segments, ARRAY_MAX)
        length(self.kit, "w", self.w)
        length(self.kit, "l", self.l)
        if self.w < self.kit.rule("Rppd.a"):
            raise BuildError(f"w = {self.w} um is below the kit's minimum of {self.kit.rule('Rppd.a')} um "
                             f"for {self.DEVICE} (Rppd.a)")
        if self.l < self.kit.rule("Rppd.e"):
            raise BuildError(f"l = {self.l} um is below the kit's minimum of {self.kit.rule('Rppd.e')} um "
                             f"for {self.DEVICE} (Rppd.e)")
        if len(self.nets) != len(self.ROLES):
            raise BuildError(f"nets must name {', '.join(self.ROLES)}")
        orientation(self.orientation)

    @property
    def device(self):
        return self.kit.passives[self.DEVICE]

    @property
    def cell_name(self):
        return f"{self.DEVICE}_s{self.segments}_w{fmt(self.w)}_l{fmt(self.l)}"

    ports = ROLES

    @property
    def connections(self):
        return self.nets

    def children(self):
        return []

    def nominal(self):
        """Resistance in ohms from the kit's sheet and head resistance."""
        device = self.device
        body = device["sheet"] * self.l / (self.w + device["width_delta"])
        heads = 2 * device["head"] / self.w
        return self.segments * (body + heads)

    # layout
    @property
    def space(self):
        rule = self.kit.rule
        # neighbouring heads that are not joined must keep M1.b between their metal
        return self.kit.snap_up(max(rule("Gat.b"), rule("M1.b") - 2 * (rule("Cnt.d") - rule("M1.c1"))))

    @property
    def head(self):
        """Poly beyond each end of the body: SalBlock to contact, the contact, and its poly enclosure."""
        rule = self.kit.rule
        return self.kit.snap(rule("Rppd.c") + rule("Cnt.a") + rule("Cnt.d"))

    @cached_property
    def plan(self):
        """Every shape in the resistor's own frame as (layer, box), and the pin boxes."""
        kit, rule = self.kit, self.kit.rule
        shapes = []

        def add(layer, x0, y0, x1, y1):
            drawn = db.DBox(kit.snap(x0), kit.snap(y0), kit.snap(x1), kit.snap(y1))
            shapes.append((layer, drawn))
            return drawn

        w, l, head = self.w, self.l, self.head
        pitch = kit.snap(w + self.space)
        span = kit.snap(self.segments * pitch - self.space)
        contact_pitch = kit.snap(rule("Cnt.a") + rule("Cnt.b"))
        columns = spread(kit, w, rule("Cnt.a"), contact_pitch, rule("Cnt.d"))
        rows = {"bottom": -rule("Rppd.c") - rule("Cnt.a"), "top": l + rule("Rppd.c")}

        # segments: poly heads, body marker, contacts and head metal
        heads = []
        for index in range(self.segments):
            x = index * pitch
            add("GatPoly", x, -head, x + w, 0)
            add("GatPoly", x, l, x + w, l + head)
            add("PolyRes", x, 0, x + w, l)
            metal = {}
            for end, y in rows.items():
                for dx in columns:
                    add("Cont", x + dx, y, x + dx + rule("Cnt.a"), y + rule("Cnt.a"))
                metal[end] = add("Metal1", x + rule("Cnt.d") - rule("M1.c1"), y - rule("M1.c1"),
                                 x + w - rule("Cnt.d") + rule("M1.c1"), y + rule("Cnt.a") + rule("M1.c1"))
            heads.append(metal)

        # meander: tops of 0 and 1 joined, bottoms of 1 and 2, and so on
        for index in range(self.segments - 1):
            end = "top" if index % 2 == 0 else "bottom"
            left, right = heads[index][end], heads[index + 1][end]
            add("Metal1", left.left, left.bottom, right.right, left.top)
        last = "top" if (self.segments - 1) % 2 == 0 else "bottom"

        # salicide block over the bodies, implant and extraction block over all poly
        add("SalBlock", -rule("Sal.c"), 0, span + rule("Sal.c"), l)
        side = max(rule("Sal.c"), rule("Rppd.d"), rule("Rppd.b"))
        beyond = max(rule("Rppd.d"), rule("Rppd.b"))
        block = add("EXTBlock", -side, -head - beyond, span + side, l + head + beyond)
        add("pSD", block.left, block.bottom, block.right, block.top)

        # substrate tap, its pSD EXTB.c clear of the block
        tap = kit.snap(rule("Cnt.a") + 2 * rule("Cnt.c"))
        top = block.bottom - rule("EXTB.c") - rule("pSD.c1")
        bottom = top - tap
        add("Activ", block.left, bottom, block.right, top)
        for dx in spread(kit, block.width(), rule("Cnt.a"), contact_pitch, rule("Cnt.c")):
            add("Cont", block.left + dx, bottom + rule("Cnt.c"), block.left + dx + rule("Cnt.a"), top - rule("Cnt.c"))
        rail = add("Metal1", block.left, bottom, block.right, top)
        add("pSD", block.left - rule("pSD.c1"), bottom - rule("pSD.c1"),
            block.right + rule("pSD.c1"), top + rule("pSD.c1"))

        pins = {"PLUS": ("Metal1", heads[0]["bottom"]), "MINUS": ("Metal1", heads[-1][last]), "B": ("Metal1", rail)}
        return shapes, pins

    # netlist
    def subckt(self):
        model = self.device["model"]
        ends = ["PLUS"] + [f"N{index}" for index in range(1, self.segments)] + ["MINUS"]
        lines = [f".subckt {self.cell_name} {' '.join(self.ports)}"]
        for index in range(self.segments):
            lines.append(f"XR{index + 1} {ends[index]} {ends[index + 1]} B {model} w={um(self.w)} l={um(self.l)}")
        return lines + [".ends"]
