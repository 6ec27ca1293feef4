"""Primitive records: each one draws its cell and writes its netlist."""

import math
from dataclasses import dataclass

import klayout.db as db

from viefold import kit
from viefold.kit import RULES as R, snap


class BuildError(ValueError):
    pass


ORIENTATIONS = {
    "R0": db.DTrans.R0,
    "R180": db.DTrans.R180,
    "MX": db.DTrans.M0,
    "MY": db.DTrans.M90,
}

CONTACT_PITCH = R["Cnt.a"] + R["Cnt.b"]
VIA_PITCH = R["V1.a"] + R["V1.b"]
# source/drain length between two gates: contact plus Cnt.f on each side
SD = snap(R["Cnt.a"] + 2 * R["Cnt.f"])
STRIPE = 0.22        # M1 over each source/drain, wide enough for Via1 with V1.c
BAR_GAP = 0.12       # gate bar above active (Gat.d, and Cnt.e for its contacts)
BAR = 0.30           # contact plus Cnt.d on both sides
TAP = 0.30           # tap active: contact plus Cnt.c on both sides
TAP_GAP = 0.36       # active to tap: poly end cap, pSD.j and pSD.c1


def fmt(value):
    return f"{value:g}".replace(".", "p").replace("-", "m")


def um(value):
    return f"{value:g}u"


def spread(length, size, pitch, margin):
    """Offsets of as many cuts as fit in a span, centred."""
    count = int(math.floor((length - 2 * margin - size) / pitch + 1e-9)) + 1
    if count < 1:
        return []
    used = size + (count - 1) * pitch
    start = snap((length - used) / 2)
    return [snap(start + index * pitch) for index in range(count)]


class Painter:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*kit.LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))
        return db.DBox(snap(x0), snap(y0), snap(x1), snap(y1))


@dataclass(frozen=True)
class MosFingers:
    """One thin-oxide MOS with fingers, its gate bar, straps and body tap."""

    kind: str
    fingers: int
    w: float
    l: float
    drain: str = "D"
    gate: str = "G"
    source: str = "S"
    body: str = "B"
    orientation: str = "R0"

    def __post_init__(self):
        if self.kind not in kit.MOS:
            raise BuildError(f"unknown MOS kind {self.kind!r}")
        limits = kit.MOS[self.kind]
        if not isinstance(self.fingers, int) or self.fingers < 1:
            raise BuildError(f"fingers must be a whole number of at least 1, not {self.fingers!r}")
        if self.w < limits["w_min"]:
            raise BuildError(f"w = {self.w} um is below the kit's minimum of {limits['w_min']} um for {limits['model']}")
        if self.l < limits["l_min"]:
            raise BuildError(f"l = {self.l} um is below the kit's minimum of {limits['l_min']} um for {limits['model']}")
        if self.w < TAP:
            raise BuildError(f"w = {self.w} um has no room for a source/drain contact (at least {TAP} um)")
        for value in (self.w, self.l):
            if abs(snap(value) - value) > 1e-9:
                raise BuildError(f"{value} um is off the {kit.GRID} um grid")
        if self.orientation not in ORIENTATIONS:
            raise BuildError(f"unknown orientation {self.orientation!r}")

    @property
    def merged(self):
        return self.source == self.body

    @property
    def model(self):
        return kit.MOS[self.kind]["model"]

    @property
    def cell_name(self):
        letter = self.kind[0]
        return f"mos{letter}_f{self.fingers}_w{fmt(self.w)}_l{fmt(self.l)}" + ("_sb" if self.merged else "")

    @property
    def roles(self):
        return ["D", "G", "S"] if self.merged else ["D", "G", "S", "B"]

    @property
    def nets(self):
        return [self.drain, self.gate, self.source] + ([] if self.merged else [self.body])

    @property
    def pitch(self):
        return snap(self.l + SD)

    @property
    def length(self):
        return snap(self.fingers * self.pitch + SD)

    def columns(self):
        return [snap(index * self.pitch + SD / 2) for index in range(self.fingers + 1)]

    def via_rows(self):
        return spread(self.w, R["V1.a"], VIA_PITCH, 0.05)

    def bar(self):
        first = SD + self.l / 2
        last = (self.fingers - 1) * self.pitch + SD + self.l / 2
        left = min(SD, first - BAR / 2)
        right = max(last + self.l / 2, last + BAR / 2)
        return snap(left), snap(right)

    def tap_rows(self):
        """y spans of source strap (or None) and tap rail below the active."""
        top = -TAP_GAP
        if self.merged:
            return None, (top - TAP, top)
        strap = (top - R["M1.a"], top)
        rail_top = strap[0] - R["M1.b"] - 0.07
        return strap, (rail_top - TAP, rail_top)

    def pins(self):
        boxes = self.draw_plan()["pins"]
        layers = {"D": "Metal2"}
        return {role: (layers.get(role, "Metal1"), boxes[role]) for role in self.roles}

    def draw_plan(self):
        """Every shape of the device, in its own frame, as (layer, box)."""
        shapes, pins = [], {}
        add = lambda layer, *box: shapes.append((layer, tuple(snap(v) for v in box))) or tuple(snap(v) for v in box)
        w, length = self.w, self.length
        columns = self.columns()
        add("Activ", 0, 0, length, w)

        # gates and bar
        bar_left, bar_right = self.bar()
        bar_y0, bar_y1 = w + BAR_GAP, w + BAR_GAP + BAR
        for index in range(self.fingers):
            x0 = index * self.pitch + SD
            add("GatPoly", x0, -R["Gat.c"], x0 + self.l, bar_y0)
        add("GatPoly", bar_left, bar_y0, bar_right, bar_y1)
        contact_y = bar_y0 + R["Cnt.d"]
        for dx in spread(bar_right - bar_left, R["Cnt.a"], CONTACT_PITCH, R["Cnt.d"]):
            add("Cont", bar_left + dx, contact_y, bar_left + dx + R["Cnt.a"], contact_y + R["Cnt.a"])
        strap_left = bar_left + R["Cnt.d"] - R["M1.c1"]
        strap_right = bar_right - R["Cnt.d"] + R["M1.c1"]
        # a lone finger's gate strap grows sideways to meet M1.d
        grow = max(0.0, snap((R["M1.d"] / R["Cnt.a"] - (strap_right - strap_left)) / 2 + kit.GRID))
        pins["G"] = add("Metal1", strap_left - grow, contact_y, strap_right + grow, contact_y + R["Cnt.a"])

        # source/drain contacts and stripes
        contact_rows = spread(w, R["Cnt.a"], CONTACT_PITCH, R["Cnt.c"])
        via_rows = self.via_rows()
        low = min(contact_rows[0] - R["M1.c1"], via_rows[0] - R["V1.c1"])
        high = max(contact_rows[-1] + R["Cnt.a"] + R["M1.c1"], via_rows[-1] + R["V1.a"] + R["V1.c1"])
        # short drain stripes grow downwards to meet M1.d
        low = min(low, high - R["M1.d"] / STRIPE)
        strap, rail = self.tap_rows()
        source_end = (strap or rail)[0]
        for index, x in enumerate(columns):
            for y in contact_rows:
                add("Cont", x - R["Cnt.a"] / 2, y, x + R["Cnt.a"] / 2, y + R["Cnt.a"])
            if index % 2 == 0:
                add("Metal1", x - STRIPE / 2, source_end, x + STRIPE / 2, high)
            else:
                add("Metal1", x - STRIPE / 2, low, x + STRIPE / 2, high)
                for y in via_rows:
                    add("Via1", x - R["V1.a"] / 2, y, x + R["V1.a"] / 2, y + R["V1.a"])

        # drain strap on Metal2
        drains = columns[1::2]
        strap_x0 = min(drains[0] - STRIPE / 2, columns[0] - STRIPE / 2)
        strap_x1 = max(drains[-1] + STRIPE / 2, strap_x0 + 0.6)
        pins["D"] = add("Metal2", strap_x0, via_rows[0] - 0.055, strap_x1, via_rows[-1] + R["V1.a"] + 0.055)

        # source strap, body tap and rail
        if strap:
            pins["S"] = add("Metal1", columns[0] - STRIPE / 2, strap[0], columns[-1] + STRIPE / 2, strap[1])
        tap_x0, tap_x1 = columns[0] - STRIPE / 2, columns[-1] + STRIPE / 2
        add("Activ", tap_x0, rail[0], tap_x1, rail[1])
        for dx in spread(tap_x1 - tap_x0, R["Cnt.a"], CONTACT_PITCH, R["Cnt.c"]):
            add("Cont", tap_x0 + dx, rail[0] + R["Cnt.c"], tap_x0 + dx + R["Cnt.a"], rail[1] - R["Cnt.c"])
        pins["B"] = add("Metal1", tap_x0, rail[0], tap_x1, rail[1])
        if self.merged:
            pins["S"] = pins["B"]

        # implants and well
        if self.kind == "pmos":
            add("pSD", -R["pSD.c"], -R["pSD.i"], length + R["pSD.c"], w + R["pSD.i"])
            add("NWell", -R["NW.c"], rail[0] - R["NW.e"], length + R["NW.c"], w + R["NW.c"])
        else:
            add("pSD", tap_x0 - R["pSD.c1"], rail[0] - R["pSD.c1"], tap_x1 + R["pSD.c1"], rail[1] + R["pSD.c1"])
        return {"shapes": shapes, "pins": pins}

    def draw(self, layout):
        if layout.has_cell(self.cell_name):
            return layout.cell(self.cell_name)
        cell = layout.create_cell(self.cell_name)
        paint = Painter(layout, cell)
        for layer, box in self.draw_plan()["shapes"]:
            paint.box(layer, *box)
        return cell

    def subckt(self):
        ports = " ".join(self.roles)
        body = "S" if self.merged else "B"
        return [f".subckt {self.cell_name} {ports}",
                f"XM1 D G S {body} {self.model} w={um(snap(self.w * self.fingers))} l={um(self.l)} ng={self.fingers}",
                ".ends"]

    def children(self):
        return []


@dataclass(frozen=True)
class Inverter:
    """NMOS below, PMOS above in its NWell, gates and drains joined."""

    nmos: tuple
    pmos: tuple
    input: str = "A"
    output: str = "Y"
    supply: str = "VDD"
    ground: str = "VSS"
    orientation: str = "R0"

    roles = ("A", "Y", "VDD", "VSS")

    def __post_init__(self):
        for name, size in (("nmos", self.nmos), ("pmos", self.pmos)):
            if len(size) != 3:
                raise BuildError(f"{name} must give fingers, w and l")
        self.children()
        if self.orientation not in ORIENTATIONS:
            raise BuildError(f"unknown orientation {self.orientation!r}")

    @property
    def cell_name(self):
        (nf, nw, nl), (pf, pw, pl) = self.nmos, self.pmos
        return f"inv_n{nf}x{fmt(nw)}x{fmt(nl)}_p{pf}x{fmt(pw)}x{fmt(pl)}"

    @property
    def nets(self):
        return [self.input, self.output, self.supply, self.ground]

    def children(self):
        lower = MosFingers("nmos", *self.nmos, drain="Y", gate="A", source="VSS", body="VSS")
        upper = MosFingers("pmos", *self.pmos, drain="Y", gate="A", source="VDD", body="VDD", orientation="MX")
        return [lower, upper]

    def frame(self):
        """Both devices, the PMOS placement and every pin box in the cell's frame."""
        lower, upper = self.children()
        # P active sits where its gate bar clears the N bar by Gat.b
        rise = snap(lower.w + 2 * (BAR_GAP + BAR) + R["Gat.b"])
        upper_trans = db.DCplxTrans(db.DTrans(ORIENTATIONS["MX"], db.DVector(0, rise + upper.w)))
        low = {role: db.DBox(*box) for role, (_, box) in lower.pins().items()}
        high = {role: db.DBox(*box).transformed(upper_trans) for role, (_, box) in upper.pins().items()}
        x0 = max(low["G"].left, high["G"].left)
        x1 = min(low["G"].right, high["G"].right)
        gate = db.DBox(x0, low["G"].bottom, x1, high["G"].top)
        left = min(low["D"].left, high["D"].left)
        drains = [db.DBox(left, low["D"].bottom, left + R["M2.a"] + 0.1, high["D"].top),
                  db.DBox(left, low["D"].bottom, low["D"].right, low["D"].top),
                  db.DBox(left, high["D"].bottom, high["D"].right, high["D"].top)]
        pins = {"A": ("Metal1", gate), "Y": ("Metal2", drains[1]),
                "VDD": ("Metal1", high["S"]), "VSS": ("Metal1", low["S"])}
        return lower, upper, upper_trans, gate, drains, pins

    def pins(self):
        pins = self.frame()[-1]
        return {role: (layer, (box.left, box.bottom, box.right, box.top)) for role, (layer, box) in pins.items()}

    def draw(self, layout):
        if layout.has_cell(self.cell_name):
            return layout.cell(self.cell_name)
        lower, upper, upper_trans, gate, drains, _ = self.frame()
        cell = layout.create_cell(self.cell_name)
        cell.insert(db.DCellInstArray(lower.draw(layout).cell_index(), db.DCplxTrans()))
        cell.insert(db.DCellInstArray(upper.draw(layout).cell_index(), upper_trans))

        # gates on Metal1, drains on Metal2
        paint = Painter(layout, cell)
        paint.box("Metal1", gate.left, gate.bottom, gate.right, gate.top)
        for box in drains:
            paint.box("Metal2", box.left, box.bottom, box.right, box.top)
        return cell

    def subckt(self):
        lines = [f".subckt {self.cell_name} {' '.join(self.roles)}"]
        for index, device in enumerate(self.children()):
            lines.append(f"X{index} {' '.join(device.nets)} {device.cell_name}")
        lines.append(".ends")
        return lines
