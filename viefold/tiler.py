"""Placement descriptions to records, and records to a placed top cell."""

import klayout.db as db

from viefold import kit
from viefold.kit import snap
from viefold.primitives import ORIENTATIONS, BuildError, Inverter, MosFingers

# well-to-well space between neighbours (NW.b1), rounded up
SPACING = 2.0


def mos_record(where, entry, nets):
    sizes = {key: entry.get(key) for key in ("kind", "fingers", "w", "l")}
    missing = [key for key, value in sizes.items() if value is None]
    if missing:
        raise BuildError(f"{where}: missing {', '.join(missing)}")
    return MosFingers(sizes["kind"], sizes["fingers"], sizes["w"], sizes["l"],
                      drain=nets["D"], gate=nets["G"], source=nets["S"], body=nets["B"],
                      orientation=entry.get("orientation", "R0"))


def inverter_record(where, entry, nets):
    sizes = []
    for side in ("nmos", "pmos"):
        size = entry.get(side)
        if not isinstance(size, dict) or any(size.get(key) is None for key in ("fingers", "w", "l")):
            raise BuildError(f"{where}: {side} must give fingers, w and l")
        sizes.append((size["fingers"], size["w"], size["l"]))
    return Inverter(*sizes, input=nets["A"], output=nets["Y"], supply=nets["VDD"], ground=nets["VSS"],
                    orientation=entry.get("orientation", "R0"))


PRIMITIVES = {
    "MosFingers": (mos_record, ("D", "G", "S", "B")),
    "Inverter": (inverter_record, ("A", "Y", "VDD", "VSS")),
}


def records(name, block):
    """Check a block's description and return its (entry name, record) rows."""
    try:
        kit.require(block.get("kit"))
    except kit.KitError as error:
        raise BuildError(f"{name}: {error}") from None
    ports = block.get("ports") or []
    known = set(ports) | set(block.get("nets", []))
    rows = block.get("rows")
    if not rows:
        raise BuildError(f"{name}: no rows")

    placed, users = [], {}
    for row_index, row in enumerate(rows):
        built = []
        for entry in row:
            where = f"{name}, row {row_index}, entry {entry.get('name', '?')!r}"
            primitive = entry.get("primitive")
            if primitive not in PRIMITIVES:
                raise BuildError(f"{where}: unknown primitive {primitive!r}")
            make, roles = PRIMITIVES[primitive]
            nets = entry.get("nets", {})
            if set(nets) != set(roles):
                raise BuildError(f"{where}: nets must name exactly {', '.join(roles)}")
            for role, net in nets.items():
                if net not in known:
                    raise BuildError(f"{where}: unknown net {net!r} on {role}")
            if entry.get("orientation", "R0") not in ORIENTATIONS:
                raise BuildError(f"{where}: unknown orientation {entry['orientation']!r}")
            try:
                record = make(where, entry, nets)
            except BuildError as error:
                raise BuildError(f"{where}: {error}") from None
            for net in set(nets.values()):
                users.setdefault(net, []).append(entry.get("name"))
            built.append((entry.get("name"), record))
        placed.append(built)

    # entries are joined by the router, which does not exist yet
    for net, names in users.items():
        if len(names) > 1:
            raise BuildError(f"{name}: net {net!r} joins entries {', '.join(names)}, and the router is not built yet")
    unused = [port for port in ports if port not in users]
    if unused:
        raise BuildError(f"{name}: ports {', '.join(unused)} reach no entry")
    return placed


def place(layout, name, block):
    """Draw the block's top cell: rows bottom to top, entries left to right, ports labelled."""
    rows = records(name, block)
    top = layout.create_cell(name)
    ports = block["ports"]
    labelled = set()
    y = 0.0
    for row in rows:
        x, height = 0.0, 0.0
        for _, record in row:
            child = record.draw(layout)
            turn = db.DCplxTrans(db.DTrans(ORIENTATIONS[record.orientation], db.DVector()))
            box = child.dbbox().transformed(turn)
            trans = db.DCplxTrans(db.DVector(snap(x - box.left), snap(y - box.bottom))) * turn
            top.insert(db.DCellInstArray(child.cell_index(), trans))

            for role, net in zip(record.roles, record.nets):
                if net in ports and net not in labelled:
                    layer, pin = record.pins()[role]
                    label(layout, top, layer, db.DBox(*pin).transformed(trans), net)
                    labelled.add(net)
            x += box.width() + SPACING
            height = max(height, box.height())
        y += height + SPACING
    return top


def label(layout, cell, layer, box, net):
    cell.shapes(layout.layer(*kit.LAYERS[layer + ".pin"])).insert(box)
    text = db.DText(net, db.DTrans(box.center() - db.DPoint()))
    cell.shapes(layout.layer(*kit.LAYERS[layer + ".text"])).insert(text)
