"""Multi-finger MOS devices and inverters."""

from dataclasses import dataclass
from functools import cached_property, lru_cache
from types import SimpleNamespace

import klayout.db as db

from viefold.kit import Kit
from viefold.primitives.common import ORIENTATIONS, BuildError, Painter, count, fmt, length, orientation, spread, um


@lru_cache(maxsize=None)
def geometry(kit):
    """Pitches and spans of the finger layout, from the kit's rules."""
    rule, snap = kit.rule, kit.snap
    return SimpleNamespace(
        contact_pitch=snap(rule("Cnt.a") + rule("Cnt.b")),
        via_pitch=snap(rule("V1.a") + rule("V1.b")),
        # source/drain between two gates: a contact and Cnt.f on each side
        sd=kit.snap_up(rule("Cnt.a") + 2 * rule("Cnt.f")),
        # Metal1 stripe over each source/drain, wide enough for Via1 inside V1.c
        stripe=kit.snap_up(max(rule("V1.a") + 2 * rule("V1.c"), rule("M1.a"))),
        # the gate strap must clear drain stripes that reach the active edge by M1.b
        bar_gap=kit.snap_up(max(rule("Gat.d"), rule("Cnt.e") - rule("Cnt.d"), rule("M1.b") - rule("Cnt.d"))),
        bar=snap(rule("Cnt.a") + 2 * rule("Cnt.d")),
        tap=snap(rule("Cnt.a") + 2 * rule("Cnt.c")),
        # the tap's pSD must clear an NFET gate, and a PFET's pSD must clear the N tap
        tap_gap=kit.snap_up(max(rule("pSD.j") + rule("pSD.c1"), rule("pSD.i") + rule("pSD.d1"),
                                rule("Gat.c") + rule("Gat.d"), rule("Act.b"))),
    )


def box(kit, x0, y0, x1, y1):
    return db.DBox(kit.snap(x0), kit.snap(y0), kit.snap(x1), kit.snap(y1))


@dataclass(frozen=True)
class MosFingers:
    """One thin-oxide MOS with fingers, its gate bar, straps and body tap."""

    ROLES = ("D", "G", "S", "B")
    SIZES = ("kind", "fingers", "w", "l")

    kit: Kit
    kind: str
    fingers: int
    w: float
    l: float
    nets: tuple = ROLES
    orientation: str = "R0"

    @classmethod
    def from_entry(cls, kit, entry, nets):
        return cls(kit, entry["kind"], entry["fingers"], entry["w"], entry["l"],
                   nets=tuple(nets[role] for role in cls.ROLES), orientation=entry.get("orientation", "R0"))

    def __post_init__(self):
        if not isinstance(self.kind, str) or self.kind not in self.kit.mos:
            raise BuildError(f"unknown MOS kind {self.kind!r}; use one of {', '.join(self.kit.mos)}")
        limits = self.kit.mos[self.kind]
        count("fingers", self.fingers)
        length(self.kit, "w", self.w)
        length(self.kit, "l", self.l)
        if self.w < limits["w_min"]:
            raise BuildError(f"w = {self.w} um is below the kit's minimum of {limits['w_min']} um for {limits['model']}")
        if self.l < limits["l_min"]:
            raise BuildError(f"l = {self.l} um is below the kit's minimum of {limits['l_min']} um for {limits['model']}")
        if self.w < geometry(self.kit).tap:
            raise BuildError(f"w = {self.w} um has no room for a source/drain contact (at least {geometry(self.kit).tap} um)")
        if len(self.nets) != len(self.ROLES):
            raise BuildError(f"nets must name {', '.join(self.ROLES)}")
        orientation(self.orientation)

    @property
    def merged(self):
        return self.nets[2] == self.nets[3]

    @property
    def model(self):
        return self.kit.mos[self.kind]["model"]

    @property
    def cell_name(self):
        return f"mos{self.kind[0]}_f{self.fingers}_w{fmt(self.w)}_l{fmt(self.l)}" + ("_sb" if self.merged else "")

    @property
    def ports(self):
        return self.ROLES[:3] if self.merged else self.ROLES

    @property
    def connections(self):
        return self.nets[:len(self.ports)]

    def children(self):
        return []

    # layout
    @property
    def pitch(self):
        return self.kit.snap(self.l + geometry(self.kit).sd)

    def columns(self):
        half = geometry(self.kit).sd / 2
        return [self.kit.snap(index * self.pitch + half) for index in range(self.fingers + 1)]

    def tap_rows(self):
        """y spans of the source strap (None when merged) and of the tap rail, below the active."""
        shape = geometry(self.kit)
        top = -shape.tap_gap
        if self.merged:
            return None, (top - shape.tap, top)
        strap = (top - self.kit.rule("M1.a"), top)
        rail_top = strap[0] - self.kit.rule("M1.b")
        return strap, (rail_top - shape.tap, rail_top)

    @cached_property
    def plan(self):
        """Every shape in the device's own frame as (layer, box), and the pin boxes."""
        kit, rule, shape = self.kit, self.kit.rule, geometry(self.kit)
        shapes, pins = [], {}

        def add(layer, x0, y0, x1, y1):
            drawn = box(kit, x0, y0, x1, y1)
            shapes.append((layer, drawn))
            return drawn

        w, stripe = self.w, shape.stripe
        columns = self.columns()
        span = kit.snap(self.fingers * self.pitch + shape.sd)
        add("Activ", 0, 0, span, w)

        # gates and bar
        first = shape.sd
        last = (self.fingers - 1) * self.pitch + shape.sd
        bar_left = min(first, first + self.l / 2 - shape.bar / 2)
        bar_right = max(last + self.l, last + self.l / 2 + shape.bar / 2)
        bar_y0 = w + shape.bar_gap
        bar_y1 = bar_y0 + shape.bar
        for index in range(self.fingers):
            x0 = index * self.pitch + shape.sd
            add("GatPoly", x0, -rule("Gat.c"), x0 + self.l, bar_y0)
        add("GatPoly", bar_left, bar_y0, bar_right, bar_y1)
        contact_y = bar_y0 + rule("Cnt.d")
        for dx in spread(kit, bar_right - bar_left, rule("Cnt.a"), shape.contact_pitch, rule("Cnt.d")):
            add("Cont", bar_left + dx, contact_y, bar_left + dx + rule("Cnt.a"), contact_y + rule("Cnt.a"))
        strap_left = bar_left + rule("Cnt.d") - rule("M1.c1")
        strap_right = bar_right - rule("Cnt.d") + rule("M1.c1")
        # a lone finger's gate strap grows sideways to meet M1.d
        short = kit.snap_up(rule("M1.d") / rule("Cnt.a")) - (strap_right - strap_left)
        grow = kit.snap_up(max(0.0, short / 2))
        pins["G"] = add("Metal1", strap_left - grow, contact_y, strap_right + grow, contact_y + rule("Cnt.a"))

        # source/drain contacts and stripes
        contact_rows = spread(kit, w, rule("Cnt.a"), shape.contact_pitch, rule("Cnt.c"))
        # vias stay V1.c1 inside the active, so no stripe rises above it
        via_rows = spread(kit, w, rule("V1.a"), shape.via_pitch, rule("V1.c1"))
        low = min(contact_rows[0] - rule("M1.c1"), via_rows[0] - rule("V1.c1"))
        high = max(contact_rows[-1] + rule("Cnt.a") + rule("M1.c1"), via_rows[-1] + rule("V1.a") + rule("V1.c1"))
        # short drain stripes grow downwards to meet M1.d
        low = min(low, high - kit.snap_up(rule("M1.d") / stripe))
        strap, rail = self.tap_rows()
        source_end = (strap or rail)[0]
        for index, x in enumerate(columns):
            for y in contact_rows:
                add("Cont", x - rule("Cnt.a") / 2, y, x + rule("Cnt.a") / 2, y + rule("Cnt.a"))
            if index % 2 == 0:
                add("Metal1", x - stripe / 2, source_end, x + stripe / 2, high)
            else:
                add("Metal1", x - stripe / 2, low, x + stripe / 2, high)
                for y in via_rows:
                    add("Via1", x - rule("V1.a") / 2, y, x + rule("V1.a") / 2, y + rule("V1.a"))

        # drain strap on Metal2, long enough for M2.d
        drains = columns[1::2]
        strap_x0 = columns[0] - stripe / 2
        strap_y0 = via_rows[0] - rule("M2.c1")
        strap_y1 = via_rows[-1] + rule("V1.a") + rule("M2.c1")
        strap_x1 = max(drains[-1] + stripe / 2, strap_x0 + kit.snap_up(rule("M2.d") / (strap_y1 - strap_y0)))
        pins["D"] = add("Metal2", strap_x0, strap_y0, strap_x1, strap_y1)

        # source strap, body tap and rail
        if strap:
            pins["S"] = add("Metal1", columns[0] - stripe / 2, strap[0], columns[-1] + stripe / 2, strap[1])
        tap_x0, tap_x1 = columns[0] - stripe / 2, columns[-1] + stripe / 2
        add("Activ", tap_x0, rail[0], tap_x1, rail[1])
        for dx in spread(kit, tap_x1 - tap_x0, rule("Cnt.a"), shape.contact_pitch, rule("Cnt.c")):
            add("Cont", tap_x0 + dx, rail[0] + rule("Cnt.c"), tap_x0 + dx + rule("Cnt.a"), rail[1] - rule("Cnt.c"))
        pins["B"] = add("Metal1", tap_x0, rail[0], tap_x1, rail[1])
        if self.merged:
            pins["S"] = pins["B"]

        # implants and well
        if self.kind == "pmos":
            add("pSD", -rule("pSD.c"), -rule("pSD.i"), span + rule("pSD.c"), w + rule("pSD.i"))
            add("NWell", -rule("NW.c"), rail[0] - rule("NW.e"), span + rule("NW.c"), w + rule("NW.c"))
        else:
            add("pSD", tap_x0 - rule("pSD.c1"), rail[0] - rule("pSD.c1"), tap_x1 + rule("pSD.c1"), rail[1] + rule("pSD.c1"))

        layers = {"D": "Metal2"}
        pins = {role: (layers.get(role, "Metal1"), pins[role]) for role in self.ROLES}
        return shapes, pins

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

    # netlist
    def subckt(self):
        body = "S" if self.merged else "B"
        total = self.kit.snap(self.w * self.fingers)
        return [f".subckt {self.cell_name} {' '.join(self.ports)}",
                f"XM1 D G S {body} {self.model} w={um(total)} l={um(self.l)} ng={self.fingers}",
                ".ends"]


@dataclass(frozen=True)
class Inverter:
    """NMOS below, PMOS above in its NWell, gates and drains joined."""

    ROLES = ("A", "Y", "VDD", "VSS")
    SIZES = ("nmos", "pmos")

    kit: Kit
    nmos: tuple
    pmos: tuple
    nets: tuple = ROLES
    orientation: str = "R0"

    @classmethod
    def from_entry(cls, kit, entry, nets):
        sizes = []
        for side in cls.SIZES:
            size = entry[side]
            if not isinstance(size, dict) or set(size) != {"fingers", "w", "l"}:
                raise BuildError(f"{side} must give exactly fingers, w and l")
            sizes.append((size["fingers"], size["w"], size["l"]))
        return cls(kit, *sizes, nets=tuple(nets[role] for role in cls.ROLES),
                   orientation=entry.get("orientation", "R0"))

    def __post_init__(self):
        for side in self.SIZES:
            if not isinstance(getattr(self, side), tuple) or len(getattr(self, side)) != 3:
                raise BuildError(f"{side} must give fingers, w and l")
        self.children()
        if len(self.nets) != len(self.ROLES):
            raise BuildError(f"nets must name {', '.join(self.ROLES)}")
        orientation(self.orientation)

    @property
    def cell_name(self):
        (nf, nw, nl), (pf, pw, pl) = self.nmos, self.pmos
        return f"inv_n{nf}x{fmt(nw)}x{fmt(nl)}_p{pf}x{fmt(pw)}x{fmt(pl)}"

    ports = ROLES

    @property
    def connections(self):
        return self.nets

    @cached_property
    def devices(self):
        built = []
        for side, size, nets, turn in (("nmos", self.nmos, ("Y", "A", "VSS", "VSS"), "R0"),
                                       ("pmos", self.pmos, ("Y", "A", "VDD", "VDD"), "MX")):
            try:
                built.append(MosFingers(self.kit, side, *size, nets=nets, orientation=turn))
            except BuildError as error:
                raise BuildError(f"{side}: {error}") from None
        return built

    def children(self):
        return self.devices

    @cached_property
    def plan(self):
        """PMOS placement, joining shapes and pins, in the cell's frame."""
        lower, upper = self.devices
        shape = geometry(self.kit)
        # P active sits where its gate bar clears the N bar by Gat.b
        rise = self.kit.snap(lower.w + 2 * (shape.bar_gap + shape.bar) + self.kit.rule("Gat.b"))
        upper_trans = db.DCplxTrans(db.DTrans(ORIENTATIONS["MX"], db.DVector(0, rise + upper.w)))
        low = {role: drawn for role, (_, drawn) in lower.pins().items()}
        high = {role: drawn.transformed(upper_trans) for role, (_, drawn) in upper.pins().items()}

        gate = db.DBox(max(low["G"].left, high["G"].left), low["G"].bottom,
                       min(low["G"].right, high["G"].right), high["G"].top)
        left = min(low["D"].left, high["D"].left)
        joins = [db.DBox(left, low["D"].bottom, left + self.kit.rule("M2.a"), high["D"].top),
                 db.DBox(left, low["D"].bottom, low["D"].right, low["D"].top),
                 db.DBox(left, high["D"].bottom, high["D"].right, high["D"].top)]
        shapes = [("Metal1", gate)] + [("Metal2", join) for join in joins]
        pins = {"A": ("Metal1", gate), "Y": ("Metal2", joins[1]),
                "VDD": ("Metal1", high["S"]), "VSS": ("Metal1", low["S"])}
        return upper_trans, shapes, pins

    def pins(self):
        return self.plan[2]

    def bbox(self):
        lower, upper = self.devices
        upper_trans, shapes, _ = self.plan
        outline = lower.bbox() + upper.bbox().transformed(upper_trans)
        for _, drawn in shapes:
            outline += drawn
        return outline

    def draw(self, layout):
        if layout.has_cell(self.cell_name):
            return layout.cell(self.cell_name)
        lower, upper = self.devices
        upper_trans, shapes, _ = self.plan
        cell = layout.create_cell(self.cell_name)
        cell.insert(db.DCellInstArray(lower.draw(layout).cell_index(), db.DCplxTrans()))
        cell.insert(db.DCellInstArray(upper.draw(layout).cell_index(), upper_trans))
        paint = Painter(self.kit, layout, cell)
        for layer, drawn in shapes:
            paint.box(layer, drawn)
        return cell

    def subckt(self):
        lines = [f".subckt {self.cell_name} {' '.join(self.ports)}"]
        for index, device in enumerate(self.devices):
            lines.append(f"X{index} {' '.join(device.connections)} {device.cell_name}")
        return lines + [".ends"]
