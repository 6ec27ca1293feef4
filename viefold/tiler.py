"""Placement descriptions to placed blocks: every record with its position, pins and nets."""

import math
import re
from dataclasses import dataclass

import klayout.db as db

from viefold import kit as kits
from viefold.primitives import ORIENTATIONS, PRIMITIVES, BuildError
from viefold.router import Attachment, Router, Row, cuts

# names that SPICE and GDS carry unchanged
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")
BLOCK_KEYS = {"kit", "ports", "nets", "rows", "widths", "tracks", "labels"}
ENTRY_KEYS = {"name", "primitive", "nets", "orientation"}
ROW_KEYS = {"entries", "flip", "rails"}
# tracks a channel may hold unless the block says otherwise
TRACKS = 16
# 64 narrow tracks make a channel 28 um tall, and a row that needs more is better split
TRACKS_MAX = 64
# wider Metal1 to Metal3 lines need the kit's wide-metal space (M1.f, Mn.f), which the router does not keep
WIDTH_MAX = 10.0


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
    wires: tuple = ()   # (layer, box) drawn by the router, in the block's frame
    labels: tuple = ()  # inner nets named in the layout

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


def read_row(kit, name, row_index, row, known, names):
    where = f"{name}, row {row_index}"
    flip, rails = False, {}
    if isinstance(row, dict):
        extra = set(row) - ROW_KEYS
        if extra:
            raise BuildError(f"{where}: unknown keys {', '.join(sorted(map(str, extra)))}")
        flip, rails, row = row.get("flip", False), row.get("rails", {}), row.get("entries")
        if not isinstance(flip, bool):
            raise BuildError(f"{where}: flip must be True or False")
        if not isinstance(rails, dict) or not set(rails) <= {"bottom", "top"}:
            raise BuildError(f"{where}: rails must map bottom and top to nets")
        for side, net in rails.items():
            if not isinstance(net, str) or net not in known:
                raise BuildError(f"{where}: unknown net {net!r} on the {side} rail")
    if not isinstance(row, (list, tuple)) or not row:
        raise BuildError(f"{where}: a row must list at least one entry")
    built = []
    for entry in row:
        label = entry.get("name") if isinstance(entry, dict) else None
        entry_where = f"{where}, entry {label!r}"
        identifier(entry_where, "entry name", label)
        names.append(label)
        built.append((label, read_entry(kit, entry_where, entry, known)))
    return built, flip, rails


def read(name, block):
    """Check a block's description and return its kit, ports, rows, net widths and channel size."""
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
    known = set(ports) | set(inner)

    rows = block.get("rows")
    if not isinstance(rows, (list, tuple)) or not rows:
        raise BuildError(f"{name}: no rows")
    names = []
    read_rows = [read_row(kit, name, index, row, known, names) for index, row in enumerate(rows)]
    unique(name, "entry", names)

    widths = block.get("widths", {})
    if not isinstance(widths, dict):
        raise BuildError(f"{name}: widths must map nets to widths in um")
    least = Router(name, kit, ports, {}, 1).narrow
    for net, width in widths.items():
        if net not in known:
            raise BuildError(f"{name}: width given for unknown net {net!r}")
        if isinstance(width, bool) or not isinstance(width, (int, float)) or (
                isinstance(width, float) and not math.isfinite(width)):
            raise BuildError(f"{name}: net {net}: width must be a finite number in um, not {width!r}")
        if width > WIDTH_MAX + 1e-9:
            raise BuildError(f"{name}: net {net}: width {width} um is above the router's largest of {WIDTH_MAX:g} um, "
                             "past which the kit's wide-metal space applies")
        if width < least - 1e-9:
            raise BuildError(f"{name}: net {net}: width {width} um is below the kit's minimum of {least} um "
                             "for its Metal2 and Metal3 wires")
        if not kit.on_grid(width):
            raise BuildError(f"{name}: net {net}: width {width} um is off the {kit.grid} um grid")
    capacity = block.get("tracks", TRACKS)
    if isinstance(capacity, bool) or not isinstance(capacity, int) or capacity < 1:
        raise BuildError(f"{name}: tracks must be a whole number of at least 1, not {capacity!r}")
    if capacity > TRACKS_MAX:
        raise BuildError(f"{name}: tracks = {capacity} is above the largest of {TRACKS_MAX} a channel accepts")
    labels = block.get("labels", [])
    if not isinstance(labels, (list, tuple)):
        raise BuildError(f"{name}: labels must be a list of inner nets")
    for net in labels:
        if net not in inner:
            raise BuildError(f"{name}: label {net!r} is not an inner net of the block")
    unique(name, "label", labels)
    return kit, tuple(ports), tuple(inner), read_rows, dict(widths), capacity, tuple(labels)


# layer extents of a record, for neighbour spacing
_EXTENTS = {}


def extents(kit, record):
    key = (kit.name, id(kit), record.cell_name)
    if key not in _EXTENTS:
        layout = db.Layout()
        layout.dbu = kit.dbu
        cell = record.draw(layout)
        found = {}
        for name, (number, datatype) in kit.layers.items():
            index = layout.find_layer(number, datatype)
            if index is not None and not cell.dbbox_per_layer(index).empty():
                found[name] = cell.dbbox_per_layer(index)
        regions = {name: db.Region(cell.begin_shapes_rec(layout.find_layer(*kit.layer(name))))
                   for name in ("Metal1",) if name in found}
        # the regions read their shapes through the layout, which must outlive them
        _EXTENTS[key] = (found, regions, layout)
    return _EXTENTS[key]


def footprint(record):
    outline = record.bbox()
    for drawn in getattr(record, "access", dict)().values():
        outline += drawn
    return outline


def neighbour_offset(kit, left, right, right_box):
    """Left edge of the right neighbour's footprint that keeps every facing layer pair at its rule."""
    offset = left["footprint"].right
    pairs = dict(kit.spacings)
    pairs.update({(b, a): rule for (a, b), rule in kit.spacings.items()})
    for layer_left, box_left in left["layers"].items():
        for layer_right, box_right in right.items():
            rule = pairs.get((layer_left, layer_right))
            if rule is None and layer_left == layer_right:
                rule = "NW.b1"
            if rule is None:
                continue
            offset = max(offset, box_left.right + kit.rule(rule) - (box_right.left - right_box.left))
    return kit.snap_up(offset)


def tile(name, block):
    """Place the rows, join their supplies with rails and route every other net between entries."""
    kit, ports, inner, rows_read, widths, capacity, labels = read(name, block)
    router = Router(name, kit, ports, widths, capacity)

    # place entries in each row's own frame, bottoms at zero
    rows = []
    for index, (entries, flip, rails) in enumerate(rows_read):
        row = Row(index, [], rails, flip)
        left = None
        for entry, record in entries:
            turn = db.DCplxTrans(db.DTrans(ORIENTATIONS[record.orientation], db.DVector()))
            if flip:
                turn = db.DCplxTrans(db.DTrans(db.DTrans.M0)) * turn
            layers = {layer: box.transformed(turn) for layer, box in extents(kit, record)[0].items()}
            box = footprint(record).transformed(turn)
            x = 0.0 if left is None else neighbour_offset(kit, left, layers, box)
            trans = db.DCplxTrans(db.DVector(kit.snap(x - box.left), kit.snap(-box.bottom))) * turn
            row.placements.append((entry, record, trans))
            shift = db.DCplxTrans(db.DVector(kit.snap(x - box.left), kit.snap(-box.bottom)))
            left = {"footprint": box.transformed(shift),
                    "layers": {layer: drawn.transformed(shift) for layer, drawn in layers.items()}}
            row.width = max(row.width, left["footprint"].right)
            row.height = max(row.height, left["footprint"].top)
        rows.append(row)

    # terminals and the nets they form
    terminals = {}
    for row in rows:
        for entry, record, trans in row.placements:
            access = getattr(record, "access", dict)()
            for role, (layer, drawn) in record.pins().items():
                net = record.nets[record.ROLES.index(role)]
                box = access.get(role)
                terminals.setdefault(net, []).append(
                    (row, entry, role, layer, drawn.transformed(trans), None if box is None else box.transformed(trans)))
    unused = [port for port in ports if port not in terminals]
    if unused:
        raise BuildError(f"{name}: ports {', '.join(unused)} reach no entry")
    for net in labels:
        if net not in terminals:
            raise BuildError(f"{name}: label {net!r} names net {net!r}, which reaches no entry")
    for net in inner:
        if net not in terminals:
            raise BuildError(f"{name}: net {net!r} reaches no entry")
    for net, found in terminals.items():
        if len(found) == 1 and net not in ports:
            raise BuildError(f"{name}: net {net!r} has only one terminal ({found[0][1]} {found[0][2]}) and is not a port")

    # shared rails and channel sides
    for above, below in zip(rows[1:], rows):
        shared = below.rails.get("top")
        if shared is not None and shared == above.rails.get("bottom"):
            below.channel = "below"
            above.shared_below = True
            below.shared_above = True
    for row in rows:
        if getattr(row, "shared_below", False) and getattr(row, "shared_above", False):
            raise BuildError(f"{name}, row {row.index}: both its rails are shared, so its channel has no room")

    # which pins strap to rails, and what each net must join
    groups = {}
    for net, found in terminals.items():
        for row, entry, role, layer, pin, box in found:
            side = next((side for side in ("bottom", "top") if row.rails.get(side) == net), None)
            if side is not None:
                if layer != "Metal1":
                    raise BuildError(f"{name}: entry {entry} {role} is on {layer}, and rails reach Metal1 pins only "
                                     f"(net {net!r})")
                owner, owner_side = rail_owner(rows, row, side)
                row.straps.append((net, owner, owner_side, entry, pin))
                groups.setdefault(net, {}).setdefault(("rail", owner.index, owner_side), (owner, owner_side))
            else:
                key = (pin.left, pin.bottom, pin.right, pin.top)
                groups.setdefault(net, {}).setdefault(("pin", key), (row, entry, role, layer, pin, box))
    # a port with a width leaves the block on its own track, even from one terminal
    exits = {net for net, parts in groups.items()
             if net in ports and net in widths and any(kind[0] == "pin" for kind in parts)}
    for net, parts in groups.items():
        if len(parts) < 2 and net not in exits:
            continue
        for kind, part in parts.items():
            if kind[0] == "rail":
                owner, side = part
                owner.attachments.append(Attachment(net, f"the {side} rail of row {owner.index}", "Metal1", None))
                owner.attachments[-1].rail = side
                continue
            row, entry, role, layer, pin, box = part
            if box is None:
                raise BuildError(f"{name}: entry {entry} has no router access on {role} (net {net!r})")
            row.attachments.append(Attachment(net, f"entry {entry} {role}", layer, box))

    # rails and their access at the right end of each row
    for row in rows:
        for side in ("bottom", "top"):
            net = row.rails.get(side)
            if net is None or (side == "bottom" and getattr(row, "shared_below", False)):
                continue
            width = router.rail_width(net)
            if side == "bottom":
                y0 = -router.rail_gap - width
            else:
                y0 = row.height + router.rail_gap
            # room past the row's end for a riser from every rail attachment of the row
            risers = [attachment for attachment in row.attachments if getattr(attachment, "rail", None)]
            room = sum(max(router.width(attachment.net), router.pad_long) + router.metal_space
                       for attachment in risers)
            end = row.width + router.rail_gap + max(room, router.pad_long) + 2 * router.endcap
            row.rail_boxes[side] = db.DBox(0, kit.snap(y0), kit.snap_up(end), kit.snap(y0 + width))
        for attachment in row.attachments:
            if getattr(attachment, "rail", None):
                rail = row.rail_boxes[attachment.rail]
                attachment.box = db.DBox(kit.snap_up(row.width + router.rail_gap), rail.bottom, rail.right, rail.top)

    # risers, then a column for every net that spans rows
    for row in rows:
        router.place_risers(row)
    right = max(max([row.width] + [box.right for box in row.rail_boxes.values()]) for row in rows)
    spanning = sorted({attachment.net for row in rows for attachment in row.attachments
                       if len({other.index for other in rows
                               if any(a.net == attachment.net for a in other.attachments)}) > 1})
    columns, x = {}, kit.snap_up(right + router.channel_gap)
    for net in spanning:
        half = router.width(net) / 2
        columns[net] = kit.snap_up(x + half)
        x = columns[net] + half + router.metal_space
    ends = dict(columns)
    ends.update({net: right for net in exits if net not in columns})
    spans = {row.index: router.assign(row, ends) for row in rows}

    # stack rows, rails and channels bottom to top
    bases, y, previous_top = {}, 0.0, None
    for row in rows:
        height = router.channel_height(row)
        below_rail = row.rail_boxes.get("bottom")
        if row.channel == "below" and height:
            if y > 0:
                y += router.channel_gap
            y += height
            bases[row.index] = (y, -1)
            y += router.channel_gap
        if getattr(row, "shared_below", False):
            y = previous_rail_top + router.rail_gap
        elif below_rail is not None:
            y += below_rail.height() + router.rail_gap
        if previous_top is not None and not getattr(row, "shared_below", False):
            y = max(y, previous_top + kit.rule("NW.b1"))
        row.offset = kit.snap_up(y)
        y = row.offset + row.height
        previous_top = y
        top_rail = row.rail_boxes.get("top")
        if top_rail is not None:
            y = row.offset + top_rail.top
            previous_rail_top = y
        if row.channel == "above" and height:
            y += router.channel_gap
            bases[row.index] = (y, 1)
            y += height + router.channel_gap

    # placements and pins in the block frame
    placements, nets, pins, wires = [], {}, {}, []
    for row in rows:
        lift = db.DCplxTrans(db.DVector(0, row.offset))
        for entry, record, trans in row.placements:
            placement = Placement(entry, record, lift * trans)
            placements.append(placement)
            for role, (layer, drawn) in placement.pins().items():
                net = record.nets[record.ROLES.index(role)]
                nets.setdefault(net, []).append((entry, role))
                pins.setdefault(net, []).append((layer, drawn))
        wires += draw_row(kit, router, row, lift, spans[row.index], bases.get(row.index), columns)
        for side, rail in row.rail_boxes.items():
            pins[row.rails[side]].insert(0, ("Metal1", rail.transformed(lift)))
        for net in exits:
            if net in row.track_boxes:
                pins[net].insert(0, ("Metal2", row.track_boxes[net]))
        wires += draw_straps(kit, name, row)
    wires += draw_columns(kit, router, rows, bases, columns)

    outline = db.DBox()
    for placement in placements:
        outline += placement.record.bbox().transformed(placement.trans)
    for _, drawn in wires:
        outline += drawn

    placed = PlacedBlock(name, kit, ports, tuple(placements),
                         {net: tuple(users) for net, users in nets.items()},
                         {net: tuple(boxes) for net, boxes in pins.items()}, outline, tuple(wires), labels)
    if name.upper() in {cell.upper() for cell in placed.cell_names()}:
        raise BuildError(f"{name}: the block name is also the cell name of one of its primitives")
    return placed


def rail_owner(rows, row, side):
    """The row and side that hold a rail: a shared rail is the top rail of the row below."""
    if side == "bottom" and getattr(row, "shared_below", False):
        return rows[row.index - 1], "top"
    return row, side


def draw_row(kit, router, row, lift, spans, base, columns):
    wires = []
    snap = kit.snap

    # rails
    for side, rail in row.rail_boxes.items():
        wires.append(("Metal1", rail.transformed(lift)))

    if base is None:
        return wires
    start, direction = base
    centers = router.track_centers(row, start, direction)
    via, endcap, side = router.via, router.endcap, kit.rule("V2.c")

    # tracks
    for net, track in row.tracks.items():
        width = router.width(net)
        x0, x1 = spans[net]
        row.track_boxes[net] = db.DBox(snap(x0), snap(centers[track] - width / 2), snap(x1), snap(centers[track] + width / 2))
        wires.append(("Metal2", row.track_boxes[net]))

    # stacks and risers
    for attachment in row.attachments:
        cx = attachment.center
        cy = (attachment.box.bottom + attachment.box.top) / 2 + row.offset
        half = via / 2
        if attachment.pad:
            landing = router.landing / 2
            wires.append(("Metal1", db.DBox(snap(cx - landing), snap(cy - landing), snap(cx + landing), snap(cy + landing))))
            wires.append(("Via1", db.DBox(snap(cx - half), snap(cy - half), snap(cx + half), snap(cy + half))))
            px, py = attachment.pad
            wires.append(("Metal2", db.DBox(snap(cx - px), snap(cy - py), snap(cx + px), snap(cy + py))))
        width = router.width(attachment.net)
        if attachment.pad:
            wires.append(("Via2", db.DBox(snap(cx - half), snap(cy - half), snap(cx + half), snap(cy + half))))
        else:
            # as many cuts as the riser's overlap with the Metal2 pin holds
            pin = attachment.box.transformed(db.DCplxTrans(db.DVector(0, row.offset)))
            landing = db.DBox(max(pin.left + endcap, cx - width / 2 + side), pin.bottom + endcap,
                              min(pin.right - endcap, cx + width / 2 - side), pin.top - endcap)
            wires += cuts(kit, "Via2", landing, via, kit.rule("V2.b"), kit.rule("V2.b1"))

        track = centers[row.tracks[attachment.net]]
        near = cy - direction * (half + endcap)
        if not attachment.pad:
            near = pin.bottom if direction > 0 else pin.top
        far = track + direction * (width / 2 + endcap)
        riser = db.DBox(snap(cx - width / 2), snap(min(near, far)), snap(cx + width / 2), snap(max(near, far)))
        wires.append(("Metal3", riser))
        crossing = db.DBox(riser.left + side, track - width / 2 + side, riser.right - side, track + width / 2 - side)
        wires += cuts(kit, "Via2", crossing, via, kit.rule("V2.b"), kit.rule("V2.b1"))
    return wires


def draw_straps(kit, name, row):
    """Metal1 from each supply pin straight to its rail, clear of the entry's other Metal1."""
    wires = []
    lift = db.DCplxTrans(db.DVector(0, row.offset))
    records = {entry: (record, trans) for entry, record, trans in row.placements}
    space = kit.rule("M1.b")
    for net, owner, side, entry, pin in row.straps:
        rail = owner.rail_boxes[side].transformed(db.DCplxTrans(db.DVector(0, owner.offset)))
        pin = pin.transformed(lift)
        if rail.bottom >= pin.top:
            strap = db.DBox(pin.left, pin.top, pin.right, rail.bottom)
        else:
            strap = db.DBox(pin.left, rail.top, pin.right, pin.bottom)
        record, trans = records[entry]
        metal = extents(kit, record)[1]["Metal1"].transformed((lift * trans).to_itrans(kit.dbu))
        own = metal.interacting(db.Region(pin.to_itype(kit.dbu)))
        wide = kit.rule("M1.e") - kit.grid
        if not ((metal - own) & db.Region(pin.enlarged(wide, wide).to_itype(kit.dbu))).is_empty():
            # a full-width strap would make the pin a wide line, and M1.e would then hold its
            # neighbours off by 0.22 um, so the strap stays short of M1.e's parallel run
            narrow = kit.snap(kit.rule("M1.e_cr") - 2 * kit.grid)
            if strap.width() > narrow:
                middle = kit.snap(strap.center().x - narrow / 2)
                strap = db.DBox(middle, strap.bottom, middle + narrow, strap.top)
        clash = (metal - own) & db.Region(strap.enlarged(space - kit.grid, space - kit.grid).to_itype(kit.dbu))
        if not clash.is_empty():
            raise BuildError(f"{name}, row {row.index}: entry {entry} cannot reach its {side} rail ({net}) "
                             "without crossing its own Metal1")
        if strap.height() > 0:
            wires.append(("Metal1", strap))
    return wires


def draw_columns(kit, router, rows, bases, columns):
    wires = []
    side, endcap = kit.rule("V2.c"), router.endcap
    for net, x in columns.items():
        width = router.width(net)
        centers = []
        for row in rows:
            if net in row.tracks and row.index in bases:
                start, direction = bases[row.index]
                centers.append(router.track_centers(row, start, direction)[row.tracks[net]])
        low, high = min(centers) - width / 2 - endcap, max(centers) + width / 2 + endcap
        column = db.DBox(kit.snap(x - width / 2), kit.snap(low), kit.snap(x + width / 2), kit.snap(high))
        wires.append(("Metal3", column))
        for center in centers:
            crossing = db.DBox(column.left + side, center - width / 2 + side, column.right - side, center + width / 2 - side)
            wires += cuts(kit, "Via2", crossing, router.via, kit.rule("V2.b"), kit.rule("V2.b1"))
    return wires
