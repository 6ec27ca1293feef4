"""The router: supply rails along each row, and Metal2 channel tracks joined by Metal3 for every other net.

Each row gets one channel beside it. Every routed terminal drops a via stack from its pin to a Metal3
riser that runs straight to its net's Metal2 track in that channel. A net that spans rows also gets a
Metal3 column to the right of every row, which joins its tracks in all channels. Supply pins reach the
row's rails on Metal1 and never enter a channel.
"""

import math
from dataclasses import dataclass, field

import klayout.db as db

from viefold.primitives import BuildError


# track assignment
def assign_tracks(spans, spacing):
    """Left-edge assignment: {net: (x0, x1)} to {net: track}, nets closer than spacing on separate tracks."""
    ends, tracks = [], {}
    for net, (start, end) in sorted(spans.items(), key=lambda item: (item[1][0], item[1][1], item[0])):
        for index, last in enumerate(ends):
            if start - last >= spacing - 1e-9:
                ends[index] = end
                tracks[net] = index
                break
        else:
            tracks[net] = len(ends)
            ends.append(end)
    return tracks


@dataclass
class Attachment:
    """One place where a net leaves a row: a terminal's pin or the right end of a rail."""

    net: str
    where: str
    layer: str
    box: db.DBox            # access box, row frame
    center: float = 0.0     # riser centre x, row frame
    pad: tuple = ()         # (half width, half height) of the Metal2 pad, () for a Metal2 pin


@dataclass
class Row:
    index: int
    placements: list        # (entry, record, trans in row frame)
    rails: dict             # "bottom"/"top": net or None
    flip: bool
    width: float = 0.0
    height: float = 0.0
    channel: str = "above"
    attachments: list = field(default_factory=list)
    straps: list = field(default_factory=list)      # (net, box) on Metal1, row frame
    tracks: dict = field(default_factory=dict)      # net: track index
    offset: float = 0.0                             # row frame to block frame, y
    rail_boxes: dict = field(default_factory=dict)  # side: box, row frame
    track_boxes: dict = field(default_factory=dict) # net: box, block frame


class Router:
    def __init__(self, name, kit, ports, widths, capacity):
        self.name, self.kit, self.ports = name, kit, set(ports)
        self.widths, self.capacity = widths, capacity
        rule = kit.rule
        self.via = rule("V1.a")
        self.narrow = kit.snap_up(max(rule("M2.a"), rule("M3.a"), self.via + 2 * rule("M3.c")))
        self.metal_space = kit.snap_up(max(rule("M2.e"), rule("M3.e")))
        self.endcap = max(rule("M2.c1"), rule("M3.c1"), rule("V2.c1"))
        self.rail_gap = kit.snap_up(rule("M1.e"))
        self.channel_gap = kit.snap_up(self.metal_space + self.endcap)
        self.landing = kit.snap_up(self.via + 2 * rule("V1.c1"))
        self.pad_long = kit.snap_up(rule("M2.d") / self.landing)

    def width(self, net):
        return self.widths.get(net, self.narrow)

    def rail_width(self, net):
        return self.widths.get(net, self.kit.snap_up(2 * self.landing))

    # access
    def attach(self, attachment):
        """Pick the stack's pad and the interval of riser centres that its access box allows."""
        box, half_via = attachment.box, self.via / 2
        if attachment.layer == "Metal2":
            attachment.pad = ()
            margin, needed = half_via + self.endcap, 2 * (half_via + self.endcap)
            if box.height() < needed - 1e-9:
                raise BuildError(f"{self.name}: {attachment.where}: its Metal2 pin is too narrow for a via")
            return box.left + margin, box.right - margin
        if attachment.layer != "Metal1":
            raise BuildError(f"{self.name}: {attachment.where}: the router reaches Metal1 and Metal2 pins only")
        if box.height() >= self.pad_long - 1e-9:
            attachment.pad = (self.landing / 2, self.pad_long / 2)
        elif box.height() >= self.landing - 1e-9:
            attachment.pad = (self.pad_long / 2, self.landing / 2)
        else:
            raise BuildError(f"{self.name}: {attachment.where}: its access box is too low for a via stack")
        return box.left + attachment.pad[0], box.right - attachment.pad[0]

    def occupied(self, attachment):
        return max(self.width(attachment.net), 2 * attachment.pad[0] if attachment.pad else 0) / 2

    def place_risers(self, row):
        """Riser centres left to right, each as far left as its access box and its neighbours allow."""
        intervals = [(self.attach(attachment), attachment) for attachment in row.attachments]
        placed = []
        for (low, high), attachment in sorted(intervals, key=lambda item: (item[0][1], item[0][0], item[1].where)):
            half = self.occupied(attachment)
            # a wide net lands mid-pin, which halves the pin's length in series with it
            center = (low + high) / 2 if attachment.net in self.widths else low
            if placed:
                last = placed[-1]
                center = max(center, last.center + self.occupied(last) + self.metal_space + half)
            center = self.kit.snap_up(center)
            if center > high + 1e-9:
                raise BuildError(f"{self.name}, row {row.index}: no room for a riser of net {attachment.net!r} "
                                 f"at {attachment.where}")
            attachment.center = center
            placed.append(attachment)

    # channels
    def span(self, row, net, column):
        centers = [attachment.center for attachment in row.attachments if attachment.net == net]
        if column is not None:
            centers.append(column)
        half = self.width(net) / 2 + self.endcap
        return min(centers) - half, max(centers) + half

    def assign(self, row, columns):
        nets = sorted({attachment.net for attachment in row.attachments})
        spans = {net: self.span(row, net, columns.get(net)) for net in nets}
        row.tracks = assign_tracks(spans, self.metal_space)
        used = max(row.tracks.values(), default=-1) + 1
        if used > self.capacity:
            left = sorted(net for net, track in row.tracks.items() if track >= self.capacity)
            raise BuildError(f"{self.name}, row {row.index}: its channel needs {used} tracks, more than the "
                             f"{self.capacity} it may hold, so net {', '.join(map(repr, left))} finds no track")
        return spans

    def track_widths(self, row):
        widths = {}
        for net, track in row.tracks.items():
            widths[track] = max(widths.get(track, 0), self.width(net))
        return [widths[track] for track in range(len(widths))]

    def channel_height(self, row):
        widths = self.track_widths(row)
        if not widths:
            return 0.0
        return self.kit.snap_up(sum(widths) + self.metal_space * (len(widths) - 1))

    def track_centers(self, row, base, direction):
        """Centre y of each track, track 0 nearest the row, in the block frame."""
        centers, y = [], base
        for width in self.track_widths(row):
            centers.append(y + direction * width / 2)
            y += direction * (width + self.metal_space)
        return centers


def cuts(kit, layer, region, size, space, wide_space=None):
    """As many square cuts as fit in a box, centred, wider apart in arrays over three both ways."""
    rows = _spread(region.height(), size, size + space)
    if wide_space is not None and len(_spread(region.width(), size, size + space)) > 3 and len(rows) > 3:
        space = wide_space
    shapes = []
    for dx in _spread(region.width(), size, size + space):
        for dy in _spread(region.height(), size, size + space):
            x, y = kit.snap(region.left + dx), kit.snap(region.bottom + dy)
            shapes.append((layer, db.DBox(x, y, x + size, y + size)))
    return shapes


def _spread(span, size, pitch):
    number = int(math.floor((span - size) / pitch + 1e-9)) + 1
    if number < 1:
        return []
    start = (span - size - (number - 1) * pitch) / 2
    return [start + index * pitch for index in range(number)]
