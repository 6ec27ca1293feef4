"""The RC-triggered supply clamp."""

from dataclasses import dataclass
from functools import cached_property
from types import SimpleNamespace

import klayout.db as db

from viefold.kit import Kit
from viefold.primitives.capacitors import MosCapArray
from viefold.primitives.common import BuildError, PlacedCell, fmt, orientation, spread
from viefold.primitives.mos import Inverter, MosFingers, box, geometry
from viefold.primitives.resistors import Resistor

# size fields of each part, as the part itself names them
PARTS = {
    "resistor": ("segments", "w", "l"),
    "capacitor": ("rows", "columns", "fingers", "w", "l"),
    "inverter_nmos": ("fingers", "w", "l"),
    "inverter_pmos": ("fingers", "w", "l"),
    "clamp": ("fingers", "w", "l"),
}


def part(name, build):
    """Build one part, and tell a refused size by this record's field name."""
    try:
        return build()
    except BuildError as error:
        text = str(error)
        if text.split(" ", 1)[0] in PARTS[name]:
            raise BuildError(f"{name}_{text}") from None
        raise BuildError(f"{name}: {text}") from None


@dataclass(frozen=True)
class SupplyClamp(PlacedCell):
    """An rppd resistor from VDD and a MOS capacitor to VSS on node RC, an inverter from RC to GATE, and one wide NMOS."""

    ROLES = ("VDD", "VSS")
    SIZES = ("resistor", "capacitor", "inverter", "clamp")
    # Both supply buses stay under the 10 um width at which the kit's wide-metal
    # spacing (M1.f, Mn.f) starts, so no neighbour has to keep 0.6 um from them.
    BUS = 9.0

    kit: Kit
    resistor_segments: int
    resistor_w: float
    resistor_l: float
    capacitor_rows: int
    capacitor_columns: int
    capacitor_fingers: int
    capacitor_w: float
    capacitor_l: float
    inverter_nmos_fingers: int
    inverter_nmos_w: float
    inverter_nmos_l: float
    inverter_pmos_fingers: int
    inverter_pmos_w: float
    inverter_pmos_l: float
    clamp_fingers: int
    clamp_w: float
    clamp_l: float
    nets: tuple = ROLES
    orientation: str = "R0"

    @classmethod
    def from_entry(cls, kit, entry, nets):
        def sizes(where, value, keys):
            if not isinstance(value, dict) or set(value) != set(keys):
                raise BuildError(f"{where} must give exactly {', '.join(keys[:-1])} and {keys[-1]}")
            return [value[key] for key in keys]

        inverter = entry["inverter"]
        if not isinstance(inverter, dict) or set(inverter) != {"nmos", "pmos"}:
            raise BuildError("inverter must give exactly nmos and pmos")
        values = (sizes("resistor", entry["resistor"], PARTS["resistor"])
                  + sizes("capacitor", entry["capacitor"], PARTS["capacitor"])
                  + sizes("inverter nmos", inverter["nmos"], PARTS["inverter_nmos"])
                  + sizes("inverter pmos", inverter["pmos"], PARTS["inverter_pmos"])
                  + sizes("clamp", entry["clamp"], PARTS["clamp"]))
        return cls(kit, *values, nets=tuple(nets[role] for role in cls.ROLES),
                   orientation=entry.get("orientation", "R0"))

    def __post_init__(self):
        self.parts
        if len(self.nets) != len(self.ROLES):
            raise BuildError(f"nets must name {', '.join(self.ROLES)}")
        orientation(self.orientation)

    def sizes(self, name):
        return tuple(getattr(self, f"{name}_{field}") for field in PARTS[name])

    @cached_property
    def parts(self):
        kit = self.kit
        resistor = part("resistor", lambda: Resistor(kit, *self.sizes("resistor"), nets=("VDD", "RC", "VSS")))
        rows, columns, *unit = self.sizes("capacitor")
        # the unit first, so that its sizes are refused by their own names
        part("capacitor", lambda: MosFingers(kit, "nmos", *unit))
        capacitor = part("capacitor", lambda: MosCapArray(kit, rows, columns, *unit, nets=("RC", "VSS")))
        for side in ("nmos", "pmos"):
            part(f"inverter_{side}", lambda: MosFingers(kit, side, *self.sizes(f"inverter_{side}")))
        inverter = Inverter(kit, self.sizes("inverter_nmos"), self.sizes("inverter_pmos"),
                            nets=("RC", "GATE", "VDD", "VSS"))
        clamp = part("clamp", lambda: MosFingers(kit, "nmos", *self.sizes("clamp"), nets=("VDD", "GATE", "VSS", "VSS")))
        return SimpleNamespace(resistor=resistor, capacitor=capacitor, inverter=inverter, clamp=clamp)

    @property
    def cell_name(self):
        def size(name):
            return "x".join(fmt(value) for value in self.sizes(name))
        return (f"clamp_r{size('resistor')}_c{size('capacitor')}_n{size('inverter_nmos')}"
                f"_p{size('inverter_pmos')}_m{size('clamp')}")

    ports = ROLES

    @property
    def connections(self):
        return self.nets

    def children(self):
        parts = self.parts
        return [parts.resistor, parts.capacitor, parts.inverter, parts.clamp]

    def nominal(self):
        """Time constant of the trigger in s, from the parts' own nominal values."""
        return self.parts.resistor.nominal() * self.parts.capacitor.nominal()

    # layout
    @cached_property
    def plan(self):
        """Placement of the four parts, the wiring between them and the pins, in the cell's frame."""
        kit, rule = self.kit, self.kit.rule
        parts = self.parts
        shape = geometry(kit)
        gap = kit.snap_up(rule("NW.b1"))
        space1 = max(rule("M1.b"), rule("M1.e"))
        space2 = max(rule("M2.b"), rule("M2.e"))
        # signal wires hold a Via1 with its end enclosure all round
        line = kit.snap_up(max(rule("V1.a") + 2 * rule("V1.c1"), rule("V1.a") + 2 * rule("M2.c1")))
        bus = self.BUS
        shapes = []

        def add(layer, x0, y0, x1, y1):
            drawn = box(kit, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
            shapes.append((layer, drawn))
            return drawn

        def via(x, y):
            """A Via1 centred on (x, y)."""
            half = rule("V1.a") / 2
            return add("Via1", x - half, y - half, x + half, y + half)

        # layer extents of every part in its own frame
        scratch = db.Layout()
        scratch.dbu = kit.dbu
        extents = {}
        for name in ("resistor", "capacitor", "inverter", "clamp"):
            cell = getattr(parts, name).draw(scratch)
            extents[name] = {layer: cell.dbbox_per_layer(scratch.layer(*kit.layer(layer)))
                             for layer in ("Metal1", "Metal2")}
            extents[name]["all"] = cell.dbbox()

        # Clamp NMOS on the VSS bus, its source stripes widened into the room that M1.e leaves. The wide part
        # stops short of the gate strap by M1.e too, as its end may face the strap for more than 1 um.
        clamp = parts.clamp
        clamp_trans = db.DCplxTrans(db.DVector(0, kit.snap(bus - clamp.pins()["S"][1].bottom)))
        sources = {kit.snap(x) for x in clamp.columns()[::2]}
        half = -kit.snap_up(space1 + shape.stripe / 2 - clamp.pitch)
        clamp_metal = extents["clamp"]["Metal1"].transformed(clamp_trans)
        if half > shape.stripe / 2:
            for layer, drawn in clamp.plan[0]:
                middle = kit.snap(drawn.center().x)
                if layer == "Metal1" and middle in sources and abs(drawn.width() - shape.stripe) < 1e-9:
                    stripe = drawn.transformed(clamp_trans)
                    clamp_metal += add("Metal1", middle - half, stripe.bottom, middle + half,
                                       stripe.top - (space1 - rule("M1.b")))
        clamp_box = extents["clamp"]["all"].transformed(clamp_trans) + clamp_metal
        clamp_pins = {role: drawn.transformed(clamp_trans) for role, (_, drawn) in clamp.pins().items()}

        # left channel: the GATE line next to the clamp, then the VSS line up to the inverter
        gate_x = kit.snap_up(clamp_metal.right + space1)
        vss_x = kit.snap_up(gate_x + line + space1)
        resistor, inverter, capacitor = parts.resistor, parts.inverter, parts.capacitor
        left = kit.snap_up(max(
            clamp_box.right + gap,
            *(vss_x + line + space1 - (extents[name]["Metal1"].left - extents[name]["all"].left)
              for name in ("resistor", "inverter"))))

        # resistor on the bus, inverter above it with its top level with the clamp's where it fits
        resistor_trans = db.DCplxTrans(db.DVector(kit.snap(left - extents["resistor"]["all"].left),
                                                  kit.snap(bus - resistor.pins()["B"][1].bottom)))
        resistor_box = extents["resistor"]["all"].transformed(resistor_trans)
        inverter_y = max(resistor_box.top + gap, clamp_box.top - extents["inverter"]["all"].height())
        inverter_trans = db.DCplxTrans(db.DVector(kit.snap(left - extents["inverter"]["all"].left),
                                                  kit.snap(inverter_y - extents["inverter"]["all"].bottom)))
        inverter_box = extents["inverter"]["all"].transformed(inverter_trans)
        inverter_metal = extents["inverter"]["Metal1"].transformed(inverter_trans)
        inverter_pins = {role: drawn.transformed(inverter_trans) for role, (_, drawn) in inverter.pins().items()}
        pmos = inverter.devices[1]
        pmos_trans = inverter_trans * inverter.upper_trans
        pmos_gate = pmos.pins()["G"][1].transformed(pmos_trans)

        # MosFingers ties its well along one end only, so fingers longer than about LU.a (20 um)
        # leave P+ active too far from a tie. A second tie runs up the PMOS's right-hand side.
        active, well = (next(drawn for name, drawn in pmos.plan[0] if name == layer).transformed(pmos_trans)
                        for layer in ("Activ", "NWell"))
        rail = inverter_pins["VDD"]
        tie_x = kit.snap_up(active.right + rule("pSD.c") + rule("pSD.d"))
        tie = box(kit, tie_x, kit.snap_up(max(pmos_gate.top + space1, well.bottom + rule("NW.e"))),
                  tie_x + shape.tap, rail.top)
        # the tie's active stops short of the rail's, so that both taps stay plain rectangles for the ring check
        tap = box(kit, tie.left, tie.bottom, tie.right, kit.snap(rail.bottom - rule("Act.b")))
        add("Activ", tap.left, tap.bottom, tap.right, tap.top)
        add("Metal1", tie.left, tie.bottom, tie.right, tie.top)
        add("Metal1", rail.left, rail.bottom, tie.right, rail.top)
        for dy in spread(kit, tap.height(), rule("Cnt.a"), shape.contact_pitch, rule("Cnt.c")):
            add("Cont", tap.left + rule("Cnt.c"), tap.bottom + dy, tap.right - rule("Cnt.c"), tap.bottom + dy + rule("Cnt.a"))
        inverter_box += add("NWell", well.left, well.bottom, tie.right + rule("NW.e"), well.top)
        inverter_metal += tie

        # right channel: the RC line, then the capacitor on the bus
        right_metal = max(extents["resistor"]["Metal1"].transformed(resistor_trans).right, inverter_metal.right)
        rc_x = kit.snap_up(right_metal + space1)
        capacitor_x = max(resistor_box.right, inverter_box.right) + gap
        capacitor_x = kit.snap_up(max(capacitor_x, rc_x + line + space1
                                      - (extents["capacitor"]["Metal1"].left - extents["capacitor"]["all"].left)))
        capacitor_trans = db.DCplxTrans(db.DVector(kit.snap(capacitor_x - extents["capacitor"]["all"].left),
                                                   kit.snap(bus - capacitor.pins()["B"][1].bottom)))
        capacitor_box = extents["capacitor"]["all"].transformed(capacitor_trans)

        placed = [(resistor, resistor_trans), (capacitor, capacitor_trans), (inverter, inverter_trans),
                  (clamp, clamp_trans)]
        resistor_pins, capacitor_pins = ({role: drawn.transformed(trans) for role, (_, drawn) in record.pins().items()}
                                         for record, trans in placed[:2])

        # GATE: the clamp's gate strap thickened and run out to the line, which meets a Via1 beside the inverter's output
        strap = clamp_pins["G"]
        gate_top = strap.bottom + line
        add("Metal1", strap.left, strap.bottom, gate_x + line, gate_top)
        output = inverter_pins["Y"]
        middle = kit.snap(output.center().y)
        add("Metal2", gate_x, middle - line / 2, output.left + rule("M2.a"), middle + line / 2)
        via(gate_x + line / 2, middle)
        add("Metal1", gate_x, min(middle - line / 2, strap.bottom), gate_x + line, max(middle + line / 2, gate_top))

        # VSS: the inverter's rail from the bus, the capacitor's body bar onto the bus
        rail = inverter_pins["VSS"]
        add("Metal1", vss_x, 0, vss_x + line, rail.top)
        add("Metal1", vss_x, rail.bottom, rail.right, rail.top)
        body = capacitor_pins["B"]
        foot = add("Metal2", body.left, bus - line, max(body.right, body.left + line), body.bottom)
        for dx in spread(kit, foot.width(), rule("V1.a"), shape.via_pitch, rule("M2.c1")):
            via(foot.left + dx + rule("V1.a") / 2, bus - line / 2)

        # RC: out of the resistor's last head, up the right channel, to the capacitor's gate bar and the inverter's PMOS gate
        head = resistor_pins["MINUS"]
        add("Metal1", head.left, head.bottom, rc_x + line, head.top)
        gate_bar = capacitor_pins["G"]
        add("Metal1", rc_x, gate_bar.bottom, gate_bar.left + line, gate_bar.top)
        add("Metal1", pmos_gate.right - line, pmos_gate.bottom, rc_x + line, pmos_gate.top)
        add("Metal1", rc_x, head.bottom, rc_x + line, max(gate_bar.top, pmos_gate.top))

        # VDD: the drain plate up to a bus over the clamp, which is the pin, and the resistor's first head across to the plate
        outline = clamp_box + resistor_box + inverter_box + capacitor_box
        for _, drawn in shapes:
            outline += drawn
        low, high = outline.left, outline.right
        plate = clamp_pins["D"]
        clamp_bus = kit.snap_up(clamp_box.top + space2)
        clamp_right = min(clamp_box.right, gate_x - space2)
        head = resistor_pins["PLUS"]
        head_middle = kit.snap(head.center().y)
        add("Metal2", plate.right - line, head_middle - line / 2, head.right, head_middle + line / 2)
        via(kit.snap(head.center().x), head_middle)

        # The inverter's rail rises to a bar of its own, which a riser over the clamp joins to the bus.
        # A bar that would sit closer than M2.e above the bus is merged with it instead.
        rail = inverter_pins["VDD"]
        rail_middle = kit.snap(rail.center().y)
        bar = kit.snap_up(inverter_box.top + space2)
        if bar < clamp_bus + bus + space2:
            clamp_bus = bar = max(clamp_bus, bar)
        for dx in spread(kit, rail.width(), rule("V1.a"), shape.via_pitch, rule("V1.c1")):
            via(rail.left + dx + rule("V1.a") / 2, rail_middle)
        add("Metal2", rail.left, rail_middle - line / 2, rail.right, bar)
        add("Metal2", low, bar, rail.right, bar + bus)
        add("Metal2", low, clamp_bus, min(low + bus, clamp_right), bar + bus)
        add("Metal2", plate.left, plate.top - line, plate.right, clamp_bus)

        # VSS bus across the whole cell; both pins are the parts over the clamp, where its current flows
        add("Metal1", low, 0, high, bus)
        add("Metal2", low, clamp_bus, clamp_right, clamp_bus + bus)
        pins = {"VDD": ("Metal2", box(kit, clamp_box.left, clamp_bus, clamp_right, clamp_bus + bus)),
                "VSS": ("Metal1", box(kit, clamp_box.left, 0, clamp_box.right, bus))}
        return placed, shapes, pins


    # netlist
    def subckt(self):
        parts = self.parts
        lines = [f".subckt {self.cell_name} {' '.join(self.ports)}"]
        for name, nets in (("resistor", "VDD RC VSS"), ("capacitor", "RC VSS"), ("inverter", "RC GATE VDD VSS"),
                           ("clamp", "VDD GATE VSS")):
            lines.append(f"X{name} {nets} {getattr(parts, name).cell_name}")
        return lines + [".ends"]
