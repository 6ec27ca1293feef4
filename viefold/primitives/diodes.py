"""Antenna-diode finger arrays and the tap rings around them."""

import math
from dataclasses import dataclass
from functools import cached_property

import klayout.db as db

from viefold.kit import Kit
from viefold.primitives.common import (FINGERS_MAX, BuildError, FlatCell, PlacedCell, count, fmt, length, orientation,
                                       spread, um)
from viefold.primitives.mos import box

RING_KINDS = ("ptap", "ntap")
DIODE_KINDS = ("dantenna", "dpantenna")


def ring_pitch(kit, value):
    length(kit, "pitch", value)
    least = kit.snap(kit.rule("Cnt.a") + kit.rule("Cnt.b"))
    if value < least - 1e-9:
        raise BuildError(f"pitch = {value} um is below the closest contact pitch of {least} um (Cnt.a + Cnt.b)")
    most = kit.ring_pitch_max
    if most is None:
        raise BuildError(f"kit {kit.name} gives no guard-ring pitch limit")
    if value > most + 1e-9:
        raise BuildError(f"pitch = {value} um is above the kit's guard-ring pitch limit of {most} um")
    return value


def even_steps(kit, span, pitch, least):
    """Grid units of the shortest span of at least SPAN that equal steps between LEAST and PITCH fill, and the steps."""
    units = round(span / kit.grid)
    most = math.floor(pitch / kit.grid + 1e-6)
    fewest = math.ceil(least / kit.grid - 1e-6)
    while True:
        steps = max(1, -(-units // most))
        if steps * fewest <= units:
            return units, steps
        units += 1


def cut_grid(kit, width, height, size, space, wide_space, limit, margin):
    """Cut offsets across and along a rectangle, wider apart along it in arrays over LIMIT both ways."""
    across = spread(kit, width, size, kit.snap(size + space), margin)
    along = spread(kit, height, size, kit.snap(size + space), margin)
    if len(across) > limit and len(along) > limit:
        along = spread(kit, height, size, kit.snap(size + wide_space), margin)
    return across, along


@dataclass(frozen=True)
class GuardRing(FlatCell):
    """A closed tap ring around a clear opening: ptap on the substrate, or ntap in the NWell it draws."""

    ROLES = ("RING",)
    SIZES = ("kind", "width", "height", "pitch")

    kit: Kit
    kind: str
    width: float
    height: float
    pitch: float
    nets: tuple = ROLES
    orientation: str = "R0"

    @classmethod
    def from_entry(cls, kit, entry, nets):
        return cls(kit, *(entry[size] for size in cls.SIZES),
                   nets=tuple(nets[role] for role in cls.ROLES), orientation=entry.get("orientation", "R0"))

    def __post_init__(self):
        rule = self.kit.rule
        if not isinstance(self.kind, str) or self.kind not in RING_KINDS:
            raise BuildError(f"unknown ring kind {self.kind!r}; use one of {', '.join(RING_KINDS)}")
        length(self.kit, "width", self.width)
        length(self.kit, "height", self.height)
        ring_pitch(self.kit, self.pitch)

        # the opening is a notch of Activ and Metal1, and of pSD on a ptap ring
        side = max(rule("Act.b"), rule("M1.b"))
        if self.kind == "ptap":
            side = max(side, rule("pSD.b") + 2 * rule("pSD.c1"))
        for name in ("width", "height"):
            if getattr(self, name) < side - 1e-9:
                raise BuildError(f"{name} = {getattr(self, name)} um is below the smallest opening of "
                                 f"{self.kit.snap_up(side)} um for a {self.kind} ring")
        if self.width * self.height < rule("Act.e") - 1e-9:
            raise BuildError(f"a {self.width} x {self.height} um opening is below the kit's least enclosed "
                             f"Activ area of {rule('Act.e')} um2 (Act.e)")
        if self.kind == "ptap":
            inset = 2 * rule("pSD.c1")
            if (self.width - inset) * (self.height - inset) < rule("pSD.l") - 1e-9:
                raise BuildError(f"a {self.width} x {self.height} um opening leaves less than the kit's least "
                                 f"enclosed pSD area of {rule('pSD.l')} um2 (pSD.l)")
        if len(self.nets) != len(self.ROLES):
            raise BuildError(f"nets must name {', '.join(self.ROLES)}")
        orientation(self.orientation)

    @property
    def cell_name(self):
        return f"ring_{self.kind}_{fmt(self.width)}x{fmt(self.height)}_p{fmt(self.pitch)}"

    ports = ROLES

    @property
    def connections(self):
        return self.nets

    def children(self):
        return []

    def tap_rings(self):
        return {self.kind: 1}

    @property
    def band(self):
        """Width of the ring: one contact and its Activ enclosure on both sides."""
        return self.kit.snap(self.kit.rule("Cnt.a") + 2 * self.kit.rule("Cnt.c"))

    @cached_property
    def steps(self):
        """Grid units between the corner contacts and the number of steps, along x and along y.

        The opening grows by less than a pitch where needed, so that every side
        takes equal steps that are neither closer than Cnt.b nor wider than the pitch.
        """
        least = self.kit.rule("Cnt.a") + self.kit.rule("Cnt.b")
        return tuple(even_steps(self.kit, side + self.band, self.pitch, least) for side in (self.width, self.height))

    @property
    def opening(self):
        """The drawn opening (um), which may be slightly larger than width x height."""
        return tuple(self.kit.snap(units * self.kit.grid - self.band) for units, _ in self.steps)

    # layout
    @cached_property
    def plan(self):
        """Every shape with the opening's lower left corner at the origin, and the pin on the lower side."""
        kit, rule = self.kit, self.kit.rule
        band = self.band
        width, height = self.opening
        shapes = []

        def add(layer, x0, y0, x1, y1):
            drawn = box(kit, x0, y0, x1, y1)
            shapes.append((layer, drawn))
            return drawn

        def loop(layer, grow):
            """Four sides of the ring, grown by GROW both ways, that merge into one annulus."""
            drawn = [add(layer, -band - grow, -band - grow, width + band + grow, grow),
                     add(layer, -band - grow, height - grow, width + band + grow, height + band + grow),
                     add(layer, -band - grow, grow, grow, height - grow),
                     add(layer, width - grow, grow, width + band + grow, height - grow)]
            return drawn

        loop("Activ", 0)
        lower = loop("Metal1", 0)[0]
        if self.kind == "ptap":
            loop("pSD", rule("pSD.c1"))
        else:
            well = rule("NW.e")
            add("NWell", -band - well, -band - well, width + band + well, height + band + well)

        # contacts on the centre line, one in each corner square
        half, size = band / 2, rule("Cnt.a")
        centres = []
        for units, steps in self.steps:
            centres.append([kit.snap(-half + (2 * step * units + steps) // (2 * steps) * kit.grid)
                            for step in range(steps + 1)])
        across, along = centres
        points = [(x, y) for x in across for y in (along[0], along[-1])]
        points += [(x, y) for x in (across[0], across[-1]) for y in along[1:-1]]
        for x, y in points:
            add("Cont", x - size / 2, y - size / 2, x + size / 2, y + size / 2)

        return shapes, {"RING": ("Metal1", lower)}

    def subckt(self):
        # a tap ring is wiring only, and holds no device
        return [f".subckt {self.cell_name} {' '.join(self.ports)}", ".ends"]


@dataclass(frozen=True)
class DiodeArray(PlacedCell):
    """Antenna-diode fingers side by side inside their own guard ring.

    A dantenna array (n+ on the substrate) sits in a ptap ring, whose net is
    the substrate and the anode. A dpantenna array (p+ in NWell) sits in an
    NWell with an ntap ring, the cathode, and a ptap ring on SUB outside it.
    """

    ROLES = ("PAD", "RING", "SUB")
    SIZES = ("kind", "fingers", "w", "l", "pitch")

    kit: Kit
    kind: str
    fingers: int
    w: float
    l: float
    pitch: float
    nets: tuple = ROLES
    orientation: str = "R0"

    @classmethod
    def from_entry(cls, kit, entry, nets):
        return cls(kit, *(entry[size] for size in cls.SIZES),
                   nets=tuple(nets[role] for role in cls.ROLES), orientation=entry.get("orientation", "R0"))

    def __post_init__(self):
        if not isinstance(self.kind, str) or self.kind not in DIODE_KINDS:
            raise BuildError(f"unknown diode kind {self.kind!r}; use one of {', '.join(DIODE_KINDS)}")
        if self.kind not in self.kit.passives:
            raise BuildError(f"kit {self.kit.name} gives no {self.kind} diode")
        count("fingers", self.fingers, FINGERS_MAX)
        length(self.kit, "w", self.w)
        length(self.kit, "l", self.l)
        for side in ("w", "l"):
            least = self.device[f"{side}_min"]
            if getattr(self, side) < least - 1e-9:
                raise BuildError(f"{side} = {getattr(self, side)} um is below the kit's minimum of {least} um "
                                 f"for {self.kind}")
        ring_pitch(self.kit, self.pitch)
        if len(self.nets) != len(self.ROLES):
            raise BuildError(f"nets must name {', '.join(self.ROLES)}")
        if self.kind == "dantenna" and self.nets[1] != self.nets[2]:
            raise BuildError(f"a dantenna's ptap ring is the substrate, so SUB must be the RING net "
                             f"{self.nets[1]!r}, not {self.nets[2]!r}")
        orientation(self.orientation)

        # latch-up: the middle of the array must lie within reach of its tie
        reach = min(self.rings[0].opening) / 2
        limit = "LU.a" if self.kind == "dpantenna" else "LU.b"
        if reach > self.kit.rule(limit):
            raise BuildError(f"the middle of the array lies {reach:g} um from its ring, beyond the kit's "
                             f"{self.kit.rule(limit)} um ({limit})")

    @property
    def device(self):
        return self.kit.passives[self.kind]

    @property
    def cell_name(self):
        return f"{self.kind}_f{self.fingers}_w{fmt(self.w)}_l{fmt(self.l)}_p{fmt(self.pitch)}"

    @property
    def anode(self):
        return "RING" if self.kind == "dantenna" else "PAD"

    @property
    def cathode(self):
        return "PAD" if self.kind == "dantenna" else "RING"

    @property
    def ports(self):
        return self.ROLES[:2] if self.kind == "dantenna" else self.ROLES

    @property
    def connections(self):
        return self.nets[:len(self.ports)]

    def children(self):
        return list(self.rings)

    def perimeter(self):
        """Junction perimeter of all fingers, in um."""
        return self.fingers * 2 * (self.w + self.l)

    def area(self):
        """Junction area of all fingers, in um2."""
        return self.fingers * self.w * self.l

    # layout
    @property
    def inset(self):
        """Metal1 edge inside the finger's Activ, which leaves M1.c1 around the outer contacts."""
        return self.kit.snap(self.kit.rule("Cnt.c") - self.kit.rule("M1.c1"))

    @property
    def gap(self):
        rule = self.kit.rule
        # neighbouring finger straps are wide lines and keep M1.e
        return self.kit.snap_up(max(rule("Act.b"), rule("M1.e") - 2 * self.inset))

    @property
    def span(self):
        return self.kit.snap(self.fingers * self.w + (self.fingers - 1) * self.gap)

    @cached_property
    def rings(self):
        """The ring at the fingers, then for dpantenna the ptap ring outside the NWell."""
        rule = self.kit.rule
        if self.kind == "dantenna":
            # the ring's pSD must clear the n+ fingers by pSD.d
            clear = max(rule("Act.b"), rule("pSD.c1") + rule("pSD.d"))
        else:
            # the fingers' pSD must clear the n+ ring by pSD.d1
            clear = max(rule("Act.b"), rule("pSD.c") + rule("pSD.d1"))
        clear = self.kit.snap_up(max(clear, rule("M1.e") - self.inset))
        inner_kind = "ptap" if self.kind == "dantenna" else "ntap"
        try:
            inner = GuardRing(self.kit, inner_kind, self.kit.snap(self.span + 2 * clear),
                              self.kit.snap(self.l + 2 * clear), self.pitch)
            if self.kind == "dantenna":
                return (inner,)
            # the outer ring's tap keeps NW.f from the NWell, which encloses the inner ring by NW.e
            apart = self.kit.snap_up(max(rule("NW.e") + rule("NW.f"), rule("Act.b"), rule("M1.b")))
            width, height = inner.opening
            outer = GuardRing(self.kit, "ptap", self.kit.snap(width + 2 * (inner.band + apart)),
                              self.kit.snap(height + 2 * (inner.band + apart)), self.pitch)
        except BuildError as error:
            raise BuildError(f"ring: {error}") from None
        return inner, outer

    @cached_property
    def plan(self):
        """Ring placements, finger shapes and pins, with the first finger's Activ at the origin."""
        kit, rule = self.kit, self.kit.rule
        shapes = []

        def add(layer, x0, y0, x1, y1):
            drawn = box(kit, x0, y0, x1, y1)
            shapes.append((layer, drawn))
            return drawn

        # rings centred on the fingers
        placed = []
        left, bottom, right, top = 0.0, 0.0, self.span, self.l
        for ring in self.rings:
            width, height = ring.opening
            x = kit.snap(left - (width - (right - left)) / 2)
            y = kit.snap(bottom - (height - (top - bottom)) / 2)
            placed.append((ring, db.DCplxTrans(db.DVector(x, y))))
            left, bottom, right, top = x - ring.band, y - ring.band, x + width + ring.band, y + height + ring.band

        # fingers: Activ, recognition, contacts and a Metal1 strap each
        w, l, inset = self.w, self.l, self.inset
        overlap = self.device["recognition"]
        contacts = cut_grid(kit, w, l, rule("Cnt.a"), rule("Cnt.b"), rule("Cnt.b1"), 4, rule("Cnt.c"))
        strap = (w - 2 * inset, l - 2 * inset)
        vias = cut_grid(kit, *strap, rule("V1.a"), rule("V1.b"), rule("V1.b1"), 3, rule("V1.c1"))
        straps = []
        for index in range(self.fingers):
            x = kit.snap(index * (w + self.gap))
            add("Activ", x, 0, x + w, l)
            add("Recog.diode", x - overlap, -overlap, x + w + overlap, l + overlap)
            for dx in contacts[0]:
                for dy in contacts[1]:
                    add("Cont", x + dx, dy, x + dx + rule("Cnt.a"), dy + rule("Cnt.a"))
            straps.append(add("Metal1", x + inset, inset, x + w - inset, l - inset))
            for dx in vias[0]:
                for dy in vias[1]:
                    add("Via1", x + inset + dx, inset + dy, x + inset + dx + rule("V1.a"), inset + dy + rule("V1.a"))
        if self.kind == "dpantenna":
            add("pSD", -rule("pSD.c"), -rule("pSD.c"), self.span + rule("pSD.c"), l + rule("pSD.c"))

        # the pad net leaves the ring on Metal2
        pad = add("Metal2", straps[0].left, straps[0].bottom, straps[-1].right, straps[-1].top)

        ring_pins = [ring.pins()["RING"][1].transformed(trans) for ring, trans in placed]
        pins = {"PAD": ("Metal2", pad), "RING": ("Metal1", ring_pins[0]), "SUB": ("Metal1", ring_pins[-1])}
        return placed, shapes, pins


    # netlist: one kit device a finger, anode first as in the kit's model
    def subckt(self):
        model = self.device["model"]
        lines = [f".subckt {self.cell_name} {' '.join(self.ports)}"]
        for index in range(self.fingers):
            lines.append(f"XD{index + 1} {self.anode} {self.cathode} {model} w={um(self.w)} l={um(self.l)}")
        for index, (ring, role) in enumerate(zip(self.rings, ("RING", "SUB"))):
            lines.append(f"Xtap{index + 1} {role} {ring.cell_name}")
        return lines + [".ends"]
