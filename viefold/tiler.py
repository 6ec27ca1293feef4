"""Placement descriptions to placed blocks: every record with its position, pins and nets."""

import re
from dataclasses import dataclass

import klayout.db as db

from viefold import kit as kits
from viefold.primitives import ORIENTATIONS, PRIMITIVES, BuildError

# names that SPICE and GDS carry unchanged
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")
BLOCK_KEYS = {"kit", "ports", "nets", "rows"}
ENTRY_KEYS = {"name", "primitive", "nets", "orientation"}


@dataclass(frozen=True)
class Placement:
    entry: str
    record: object
    trans: db.DCplxTrans

    def pins(self):
        """Each role's pin as (layer, box) in the block's frame."""
        return {role: (layer, drawn.transformed(self.trans)) for role, (layer, drawn) in self.record.pins().items()}


@dataclass(frozen=True)
class PlacedBlock:
    name: str
    kit: kits.Kit
    ports: tuple
    placements: tuple
    nets: dict      # net: ((entry, role), ...)
    pins: dict      # net: ((layer, box), ...) in the block's frame
    outline: db.DBox

    def cell_names(self):
        names, stack = set(), [placement.record for placement in self.placements]
        while stack:
            record = stack.pop()
            names.add(record.cell_name)
            stack += record.children()
        return names


def identifier(where, what, value):
    if not isinstance(value, str) or not NAME.match(value):
        raise BuildError(f"{where}: {what} {value!r} is not a name (letters, digits and _, not starting with a digit)")
    return value


def unique(where, what, names):
    seen = {}
    for name in names:
        if name.upper() in seen:
            raise BuildError(f"{where}: {what} {name!r} is listed twice (SPICE names ignore case)")
        seen[name.upper()] = name


def read_entry(kit, where, entry, known):
    if not isinstance(entry, dict):
        raise BuildError(f"{where}: an entry must be a dict, not {type(entry).__name__}")
    primitive = entry.get("primitive")
    primitive = PRIMITIVES.get(primitive) if isinstance(primitive, str) else None
    if primitive is None:
        raise BuildError(f"{where}: unknown primitive {entry.get('primitive')!r}")
    extra = set(entry) - ENTRY_KEYS - set(primitive.SIZES)
    if extra:
        raise BuildError(f"{where}: unknown keys {', '.join(sorted(map(str, extra)))}")
    missing = [key for key in primitive.SIZES if key not in entry]
    if missing:
        raise BuildError(f"{where}: missing {', '.join(missing)}")
    nets = entry.get("nets")
    if not isinstance(nets, dict) or set(nets) != set(primitive.ROLES):
        raise BuildError(f"{where}: nets must name exactly {', '.join(primitive.ROLES)}")
    for role, net in nets.items():
        if not isinstance(net, str) or net not in known:
            raise BuildError(f"{where}: unknown net {net!r} on {role}")
    try:
        return primitive.from_entry(kit, entry, nets)
    except BuildError as error:
        raise BuildError(f"{where}: {error}") from None


def read(name, block):
    """Check a block's description and return its kit, ports and rows of (entry name, record)."""
    identifier("block", "name", name)
    if not isinstance(block, dict):
        raise BuildError(f"{name}: a block must be a dict")
    extra = set(block) - BLOCK_KEYS
    if extra:
        raise BuildError(f"{name}: unknown keys {', '.join(sorted(map(str, extra)))}")
    try:
        kit = kits.load(block.get("kit"))
    except kits.KitError as error:
        raise BuildError(f"{name}: {error}") from None

    ports, inner = block.get("ports"), block.get("nets", [])
    for what, names in (("ports", ports), ("nets", inner)):
        if not isinstance(names, (list, tuple)):
            raise BuildError(f"{name}: {what} must be a list of names")
        for net in names:
            identifier(name, what[:-1], net)
    if not ports:
        raise BuildError(f"{name}: no ports")
    unique(name, "net", list(ports) + list(inner))

    rows = block.get("rows")
    if not isinstance(rows, (list, tuple)) or not rows:
        raise BuildError(f"{name}: no rows")
    read_rows, names = [], []
    for row_index, row in enumerate(rows):
        if not isinstance(row, (list, tuple)) or not row:
            raise BuildError(f"{name}, row {row_index}: a row must list at least one entry")
        built = []
        for entry in row:
            label = entry.get("name") if isinstance(entry, dict) else None
            where = f"{name}, row {row_index}, entry {label!r}"
            identifier(where, "entry name", label)
            names.append(label)
            built.append((label, read_entry(kit, where, entry, set(ports) | set(inner))))
        read_rows.append(built)
    unique(name, "entry", names)
    return kit, tuple(ports), read_rows


def tile(name, block):
    """Place the rows bottom to top, entries left to right, and gather pins and nets."""
    kit, ports, rows = read(name, block)
    spacing = kit.snap_up(kit.rule("NW.b1"))
    placements, nets, pins = [], {}, {}
    outline = db.DBox()
    y = 0.0
    for row in rows:
        x, height = 0.0, 0.0
        for entry, record in row:
            turn = db.DCplxTrans(db.DTrans(ORIENTATIONS[record.orientation], db.DVector()))
            extent = record.bbox().transformed(turn)
            trans = db.DCplxTrans(db.DVector(kit.snap(x - extent.left), kit.snap(y - extent.bottom))) * turn
            placement = Placement(entry, record, trans)
            placements.append(placement)
            outline += record.bbox().transformed(trans)
            for role, (layer, drawn) in placement.pins().items():
                net = record.nets[record.ROLES.index(role)]
                nets.setdefault(net, []).append((entry, role))
                pins.setdefault(net, []).append((layer, drawn))
            x += extent.width() + spacing
            height = max(height, extent.height())
        y += height + spacing

    # entries are joined by the router, which does not exist yet
    for net, users in nets.items():
        entries = sorted({entry for entry, _ in users})
        if len(entries) > 1:
            raise BuildError(f"{name}: net {net!r} joins entries {', '.join(entries)}, and the router is not built yet")
    unused = [port for port in ports if port not in nets]
    if unused:
        raise BuildError(f"{name}: ports {', '.join(unused)} reach no entry")

    placed = PlacedBlock(name, kit, ports, tuple(placements),
                         {net: tuple(users) for net, users in nets.items()},
                         {net: tuple(boxes) for net, boxes in pins.items()}, outline)
    if name in placed.cell_names():
        raise BuildError(f"{name}: the block name is also the cell name of one of its primitives")
    return placed
