"""Multi-finger MOS devices, inverters and the transmission-gate pair."""

from dataclasses import dataclass
from functools import cached_property, lru_cache
from math import log, sqrt
from types import SimpleNamespace

import klayout.db as db

from viefold.kit import Kit
from viefold.primitives.common import (FINGER_W_MAX, FINGERS_MAX, GATE_L_MAX, ORIENTATIONS, BuildError, FlatCell,
                                       PlacedCell, count, fmt, length, orientation, spread, um)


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


@lru_cache(maxsize=None)
def access_pad(kit):
    """The Metal2 pad of a router via stack on a Metal1 pin: Via1 inside V1.c1, long enough for M2.d."""
    width = kit.snap_up(kit.rule("V1.a") + 2 * kit.rule("V1.c1"))
    return SimpleNamespace(width=width, height=kit.snap_up(kit.rule("M2.d") / width))


@dataclass(frozen=True)
class MosFingers(FlatCell):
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
        count("fingers", self.fingers, FINGERS_MAX)
        length(self.kit, "w", self.w, FINGER_W_MAX)
        length(self.kit, "l", self.l, GATE_L_MAX)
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

    def access(self):
        """Boxes where the router may drop a via stack onto each role's pin."""
        pins = {role: drawn for role, (_, drawn) in self.plan[1].items()}
        gate, drain = pins["G"], pins["D"]
        # the gate pad sits above the strap, M2.b clear of the drain strap
        bottom = self.kit.snap_up(drain.top + self.kit.rule("M2.b"))
        boxes = {"D": drain, "B": pins["B"],
                 "G": db.DBox(gate.left, bottom, gate.right, bottom + access_pad(self.kit).height)}
        if self.merged:
            boxes["S"] = pins["S"]
        elif self.fingers % 2 == 0:
            # an even count ends in a source stripe right of the drain strap, where a stack fits
            stripe = self.plan[0]
            x = self.columns()[-1]
            half = access_pad(self.kit).width / 2
            right = max((drawn for layer, drawn in stripe if layer == "Metal1" and drawn.left < x < drawn.right
                         and drawn.height() > drawn.width()), key=lambda drawn: drawn.height())
            boxes["S"] = db.DBox(x - half, right.bottom, x + half, right.top)
        return boxes

    # netlist
    def subckt(self):
        body = "S" if self.merged else "B"
        total = self.kit.snap(self.w * self.fingers)
        return [f".subckt {self.cell_name} {' '.join(self.ports)}",
                f"XM1 D G S {body} {self.model} w={um(total)} l={um(self.l)} ng={self.fingers}",
                ".ends"]


@dataclass(frozen=True)
class Inverter(PlacedCell):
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
        """Placed NMOS and PMOS, joining shapes and pins, in the cell's frame."""
        lower, upper = self.devices
        shape = geometry(self.kit)
        # P active sits where its gate bar clears the N bar by Gat.b
        rise = self.kit.snap(lower.w + 2 * (shape.bar_gap + shape.bar) + self.kit.rule("Gat.b"))
        upper_trans = db.DCplxTrans(db.DTrans(ORIENTATIONS["MX"], db.DVector(0, rise + upper.w)))
        low = {role: drawn for role, (_, drawn) in lower.pins().items()}
        high = {role: drawn.transformed(upper_trans) for role, (_, drawn) in upper.pins().items()}

        # the gate join reaches far enough right for a router pad clear of the drain join, and one
        # Metal3 pitch right of a riser on the output's left end
        left = min(low["D"].left, high["D"].left)
        pad = access_pad(self.kit)
        rule = self.kit.rule
        output_riser = rule("V2.a") / 2 + rule("V2.c1") + rule("M3.a") / 2 + rule("M3.e")
        reach = self.kit.snap_up(left + max(rule("M2.a") + rule("M2.b") + pad.width, output_riser + 2 * pad.width))
        gate = db.DBox(max(low["G"].left, high["G"].left), low["G"].bottom,
                       max(min(low["G"].right, high["G"].right), reach), high["G"].top)
        joins = [db.DBox(left, low["D"].bottom, left + self.kit.rule("M2.a"), high["D"].top),
                 db.DBox(left, low["D"].bottom, low["D"].right, low["D"].top),
                 db.DBox(left, high["D"].bottom, high["D"].right, high["D"].top)]
        shapes = [("Metal1", gate)] + [("Metal2", join) for join in joins]
        pins = {"A": ("Metal1", gate), "Y": ("Metal2", joins[1]),
                "VDD": ("Metal1", high["S"]), "VSS": ("Metal1", low["S"])}
        return [(lower, db.DCplxTrans()), (upper, upper_trans)], shapes, pins

    @property
    def upper_trans(self):
        return self.plan[0][1][1]

    def access(self):
        """Boxes where the router may drop a via stack onto each role's pin."""
        _, shapes, pins = self.plan
        gate = pins["A"][1]
        middle = (gate.bottom + gate.top) / 2
        pad = access_pad(self.kit)
        x0 = self.kit.snap_up(shapes[1][1].right + self.kit.rule("M2.b"))
        return {"A": db.DBox(x0, middle - pad.height / 2, gate.right, middle + pad.height / 2),
                "Y": pins["Y"][1], "VDD": pins["VDD"][1], "VSS": pins["VSS"][1]}

    def subckt(self):
        lines = [f".subckt {self.cell_name} {' '.join(self.ports)}"]
        for index, device in enumerate(self.devices):
            lines.append(f"X{index} {' '.join(device.connections)} {device.cell_name}")
        return lines + [".ends"]

# silicon and oxide constants for the body factor, at 300 K
EPSILON0 = 8.854e-12
CHARGE = 1.602e-19
THERMAL_VOLTAGE = 0.02585
INTRINSIC = 1.0e16


def body_shift(law, bias):
    """Threshold rise in V for a source-to-body bias, from the model card's tox and nsub."""
    oxide = 3.9 * EPSILON0 / law["tox"]
    factor = sqrt(2 * CHARGE * 11.7 * EPSILON0 * law["nsub"]) / oxide
    surface = 2 * THERMAL_VOLTAGE * log(law["nsub"] / INTRINSIC)
    return factor * (sqrt(surface + bias) - sqrt(surface))


@dataclass(frozen=True)
class TransmissionGatePair(PlacedCell):
    """Two transmission gates onto OUT with their select inverter: IN0 passes while SEL is low, IN1 while it is high."""

    ROLES = ("IN0", "IN1", "OUT", "SEL", "VDD", "VSS")
    SIZES = ("nmos", "pmos", "inverter")

    kit: Kit
    nmos: tuple
    pmos: tuple
    inverter: tuple
    nets: tuple = ROLES
    orientation: str = "R0"

    @classmethod
    def from_entry(cls, kit, entry, nets):
        def size(where, value):
            if not isinstance(value, dict) or set(value) != {"fingers", "w", "l"}:
                raise BuildError(f"{where} must give exactly fingers, w and l")
            return (value["fingers"], value["w"], value["l"])

        inverter = entry["inverter"]
        if not isinstance(inverter, dict) or set(inverter) != {"nmos", "pmos"}:
            raise BuildError("inverter must give exactly nmos and pmos")
        return cls(kit, size("nmos", entry["nmos"]), size("pmos", entry["pmos"]),
                   (size("inverter nmos", inverter["nmos"]), size("inverter pmos", inverter["pmos"])),
                   nets=tuple(nets[role] for role in cls.ROLES), orientation=entry.get("orientation", "R0"))

    def __post_init__(self):
        if not isinstance(self.inverter, tuple) or len(self.inverter) != 2:
            raise BuildError("inverter must give nmos and pmos")
        for where, size in (("nmos", self.nmos), ("pmos", self.pmos),
                            ("inverter nmos", self.inverter[0]), ("inverter pmos", self.inverter[1])):
            if not isinstance(size, tuple) or len(size) != 3:
                raise BuildError(f"{where} must give fingers, w and l")
        self.children()
        # the select inverter's gate straps must lie between the switches' straps
        for kind, switch, select in (("nmos", self.nmos, self.inverter[0]), ("pmos", self.pmos, self.inverter[1])):
            if select[1] > switch[1]:
                raise BuildError(f"inverter {kind} w = {select[1]} um is wider than the switch {kind} "
                                 f"(w = {switch[1]} um); the layout needs it no wider")
        if len(self.nets) != len(self.ROLES):
            raise BuildError(f"nets must name {', '.join(self.ROLES)}")
        orientation(self.orientation)

    @property
    def cell_name(self):
        def size(fingers, w, l):
            return f"{fingers}x{fmt(w)}x{fmt(l)}"
        inverter_n, inverter_p = self.inverter
        return f"tgpair_n{size(*self.nmos)}_p{size(*self.pmos)}_sel_n{size(*inverter_n)}_p{size(*inverter_p)}"

    ports = ROLES

    @property
    def connections(self):
        return self.nets

    @cached_property
    def devices(self):
        """Switch NMOS and PMOS, then the select inverter's NMOS and PMOS, each with its body apart."""
        built = []
        for where, kind, size in (("nmos", "nmos", self.nmos), ("pmos", "pmos", self.pmos),
                                  ("inverter nmos", "nmos", self.inverter[0]),
                                  ("inverter pmos", "pmos", self.inverter[1])):
            try:
                built.append(MosFingers(self.kit, kind, *size))
            except BuildError as error:
                raise BuildError(f"{where}: {error}") from None
        return built

    def children(self):
        return self.devices

    def nominal(self, vdd=1.2):
        """On-resistance in ohms of one gate with both sides at half the supply, by the square law."""
        middle = vdd / 2
        conductance = 0.0
        for kind, (fingers, w, l), drive, bias in (("nmos", self.nmos, vdd - middle, middle),
                                                   ("pmos", self.pmos, middle, vdd - middle)):
            law = self.kit.mos[kind].get("square_law")
            if law is None or law["vdd"] <= abs(law["vth"]):
                raise BuildError(f"kit {self.kit.name} gives no square-law numbers for {kind}")
            threshold = abs(law["vth"]) + body_shift(law, bias)
            # beta of the characterised 0.13 um device, from its saturation current, scaled to this one.
            # Its threshold is kept too, which reads high for long channels, whose threshold is lower.
            beta = 2 * abs(law["idsat"]) / (law["vdd"] - abs(law["vth"])) ** 2 * law["length"] / l * fingers * w
            conductance += beta * max(0.0, drive - threshold)
        if conductance == 0:
            raise BuildError(f"both switches are off at {middle} V with a {vdd} V supply")
        return 1 / conductance

    # layout
    def column(self, x):
        """Transformations of an NMOS at x and of the PMOS mirrored above it."""
        shape = geometry(self.kit)
        rise = self.kit.snap(self.nmos[1] + 2 * (shape.bar_gap + shape.bar) + self.kit.rule("Gat.b"))
        return (db.DCplxTrans(db.DVector(x, 0)),
                db.DCplxTrans(db.DTrans(ORIENTATIONS["MX"], db.DVector(x, rise + self.pmos[1]))))

    @staticmethod
    def extent(record, trans, layer):
        found = db.DBox()
        for name, drawn in record.plan[0]:
            if name == layer:
                found += drawn.transformed(trans)
        return found

    def next_column(self, left, right):
        """x of the right column and of the Via1 between, for two columns of (record, trans) pairs."""
        kit, rule = self.kit, self.kit.rule

        def edge(pairs, layer, side):
            boxes = [self.extent(record, trans, layer) for record, trans in pairs]
            boxes = [found for found in boxes if not found.empty()]
            return max(found.right for found in boxes) if side == "right" else min(found.left for found in boxes)

        # Metal2 beside the long drain straps and bars keeps M2.e, the spacing for parallel runs over 1 um
        via = kit.snap_up(max(edge(left, "Metal1", "right") + rule("M1.b") + rule("V1.c1"),
                              edge(left, "Metal2", "right") + rule("M2.e") + rule("M2.c1")))
        x = kit.snap_up(max(via + rule("V1.a") + rule("V1.c1") + rule("M1.b") - edge(right, "Metal1", "left"),
                            via + rule("V1.a") + rule("M2.c1") + rule("M2.e") - edge(right, "Metal2", "left"),
                            edge(left, "pSD", "right") + rule("pSD.b") - edge(right, "pSD", "left"),
                            edge(left, "Activ", "right") + rule("Act.b") - edge(right, "Activ", "left")))
        return x, via

    @cached_property
    def plan(self):
        """Placement of the six devices, the joining shapes and the pins, in the cell's frame."""
        kit, rule = self.kit, self.kit.rule
        switch_n, switch_p, select_n, select_p = self.devices

        # columns: gate 0, select inverter, gate 1
        gate0 = self.column(0.0)
        select_x, via0 = self.next_column(list(zip((switch_n, switch_p), gate0)),
                                          list(zip((select_n, select_p), self.column(0.0))))
        select = self.column(select_x)
        gate1_x, via1 = self.next_column(list(zip((select_n, select_p), select)),
                                         list(zip((switch_n, switch_p), self.column(0.0))))
        gate1 = self.column(gate1_x)
        placed = [(switch_n, gate0[0]), (switch_p, gate0[1]), (select_n, select[0]), (select_p, select[1]),
                  (switch_n, gate1[0]), (switch_p, gate1[1])]
        n0, p0, sn, sp, n1, p1 = ({role: drawn.transformed(trans) for role, (_, drawn) in record.pins().items()}
                                  for record, trans in placed)
        shapes = []

        def add(layer, x0, y0, x1, y1):
            drawn = db.DBox(kit.snap(x0), kit.snap(y0), kit.snap(x1), kit.snap(y1))
            shapes.append((layer, drawn))
            return drawn

        def union(boxes):
            found = db.DBox()
            for drawn in boxes:
                found += drawn
            return found

        # one well over the PMOS row, rails along both rows
        well = union(self.extent(record, trans, "NWell") for record, trans in placed[1::2])
        add("NWell", well.left, well.bottom, well.right, well.top)
        vss = union(pins["B"] for pins in (n0, sn, n1))
        vss = add("Metal1", vss.left, vss.bottom, vss.right, vss.top)
        vdd = union(pins["B"] for pins in (p0, sp, p1))
        vdd = add("Metal1", vdd.left, vdd.bottom, vdd.right, vdd.top)
        for pins in (sn, sp):
            strap, rail = pins["S"], pins["B"]
            add("Metal1", strap.left, min(strap.top, rail.top), strap.right, max(strap.bottom, rail.bottom))

        # inputs: a bar outside each gate from the NMOS source strap to the PMOS one
        inputs = []
        for (low, high), outside in (((n0, p0), -1), ((n1, p1), 1)):
            records = placed[:2] if outside < 0 else placed[4:]
            metal = union(self.extent(record, trans, "Metal1") for record, trans in records)
            if outside < 0:
                x0 = metal.left - rule("M1.b") - rule("M1.a")
            else:
                x0 = metal.right + rule("M1.b")
            bar = add("Metal1", x0, low["S"].bottom, x0 + rule("M1.a"), high["S"].top)
            for strap in (low["S"], high["S"]):
                add("Metal1", min(bar.left, strap.left), strap.bottom, max(bar.right, strap.right), strap.top)
            inputs.append(bar)

        # SEL on Metal1: the inverter's gates, PMOS of gate 0 and NMOS of gate 1
        gates = union((sn["G"], sp["G"]))
        sel = add("Metal1", gates.left, sn["G"].bottom, gates.right, sp["G"].top)
        add("Metal1", p0["G"].right, p0["G"].bottom, sel.left, p0["G"].top)
        add("Metal1", sel.right, n1["G"].bottom, n1["G"].left, n1["G"].top)

        # SELB: a Via1 beside each gate up to Metal2 bars on the inverter's drains
        for via, strap, joins in ((via0, n0["G"], (sn["D"], sp["D"])), (via1, p1["G"], (sp["D"],))):
            middle = kit.snap(strap.center().y)
            cut = add("Via1", via, middle - rule("V1.a") / 2, via + rule("V1.a"), middle + rule("V1.a") / 2)
            pad = add("Metal1", cut.left - rule("V1.c1"), cut.bottom - rule("V1.c"),
                      cut.right + rule("V1.c1"), cut.top + rule("V1.c"))
            add("Metal1", min(pad.left, strap.right), strap.bottom, max(pad.right, strap.left), strap.top)
            bottom = min([cut.bottom - rule("M2.c1")] + [drain.bottom for drain in joins])
            top = max([cut.top + rule("M2.c1")] + [drain.top for drain in joins])
            bar = add("Metal2", cut.left - rule("M2.c1"), bottom, cut.right + rule("M2.c1"), top)
            for drain in joins:
                add("Metal2", min(bar.left, drain.left), drain.bottom, max(bar.right, drain.right), drain.top)

        # OUT on Metal2: a bus below the NMOS row and a drop through each gate's drain straps
        bus_top = min(pins["D"].bottom for pins in (n0, sn, n1)) - rule("M2.e")
        drops = [add("Metal2", low["D"].left, bus_top - rule("M2.a"), low["D"].left + rule("M2.a"), high["D"].top)
                 for low, high in ((n0, p0), (n1, p1))]
        out = add("Metal2", drops[0].left, bus_top - rule("M2.a"), drops[1].right, bus_top)

        pins = {"IN0": ("Metal1", inputs[0]), "IN1": ("Metal1", inputs[1]), "OUT": ("Metal2", out),
                "SEL": ("Metal1", sel), "VDD": ("Metal1", vdd), "VSS": ("Metal1", vss)}
        return placed, shapes, pins


    def subckt(self):
        switch_n, switch_p, select_n, select_p = self.devices
        lines = [f".subckt {self.cell_name} {' '.join(self.ports)}",
                 f"X0 SELB SEL VSS VSS {select_n.cell_name}",
                 f"X1 SELB SEL VDD VDD {select_p.cell_name}",
                 f"X2 OUT SELB IN0 VSS {switch_n.cell_name}",
                 f"X3 OUT SEL IN0 VDD {switch_p.cell_name}",
                 f"X4 OUT SEL IN1 VSS {switch_n.cell_name}",
                 f"X5 OUT SELB IN1 VDD {switch_p.cell_name}"]
        return lines + [".ends"]
