"""Guard-ring check: every tap ring in a GDS must be one closed loop of Activ, contacted all along.

We flatten each top cell and take every merged Activ polygon that no GatPoly touches and that is a
tap (ptap: under pSD and outside NWell, ntap: inside NWell without pSD). A tap that is a plain
rectangle is a body tap. Any other tap is a ring, and it must be one rectangular annulus at least a
tap wide, with its implant and well right, Metal1 over all of it, a contact in each corner square,
and no stretch of its centre line longer than the kit's guard-ring pitch limit between two contacts.

Given the placement description, the check also counts rings. Each block's records say how many ptap
and ntap rings they draw, and every GDS must hold exactly that many closed loops of each kind. A ring
the records hold that shows up as no tap loop of its kind counts as one failed ring, and so does a
sound closed loop they do not hold, so a ring of the wrong kind counts twice.

What this cannot see without the count: a ring cut at every corner is four rectangles, which read as
body taps. A ring with no pSD at all, or an ntap ring wholly outside NWell, reads as an n+ diode, and
a ptap ring wholly in NWell, or an ntap ring wholly under pSD, reads as a p+ diode, so neither is a
tap. A ring touched by GatPoly reads as a transistor. With cuts at a centre pitch of
(limit + cut) / 2 or less, one missing cut leaves a stretch inside the limit, count or not.
"""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from viefold import build, kit as kits, tiler
from viefold.primitives import BuildError
from viefold.primitives.common import add_rings

# every GDS stream starts with a HEADER record of six bytes
GDS_HEADER = b"\x00\x06\x00\x02"
LAYERS = ("Activ", "GatPoly", "Cont", "Metal1", "pSD", "NWell")

# Shapes are read at twice their size, so that the middle of a side an odd number of database
# units wide still lies on the integer grid.
SCALE = 2
DOUBLE = db.ICplxTrans(float(SCALE), 0.0, False, 0, 0)


class CheckError(Exception):
    pass


@dataclass(frozen=True)
class Limits:
    pitch: float        # longest stretch of centre line between two contacts, um
    tap: float          # narrowest side, um


@dataclass
class Ring:
    cell: str
    kind: str
    box: db.DBox
    reasons: list = field(default_factory=list)
    closed: bool = False

    def line(self, source):
        corners = f"({self.box.left:.3f}, {self.box.bottom:.3f}) to ({self.box.right:.3f}, {self.box.top:.3f}) um"
        return f"{source}: cell {self.cell}: {self.kind} ring {corners}: {'; '.join(self.reasons)}"


def limits(kit):
    """The ring limits of a kit, or CheckError when its data are missing."""
    pitch = kit.ring_pitch_max
    if pitch is None:
        raise CheckError(f"kit {kit.name} gives no guard-ring pitch limit")
    if isinstance(pitch, bool) or not isinstance(pitch, (int, float)) or not pitch > 0:
        raise CheckError(f"kit {kit.name}: the guard-ring pitch limit must be a positive length in um, not {pitch!r}")
    try:
        tap = kit.snap(kit.rule("Cnt.a") + 2 * kit.rule("Cnt.c"))
        for name in LAYERS:
            kit.layer(name)
    except kits.KitError as error:
        raise CheckError(str(error)) from None
    return Limits(pitch=float(pitch), tap=tap)


def read(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    with open(path, "rb") as stream:
        if stream.read(len(GDS_HEADER)) != GDS_HEADER:
            raise CheckError(f"{path}: not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: unreadable GDS ({str(error).splitlines()[0]})") from None
    if not layout.top_cells():
        raise CheckError(f"{path}: no top cell")
    return layout


def flat(layout, cell, kit, name):
    index = layout.find_layer(*kit.layer(name))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).transformed(DOUBLE)


class Judge:
    """Rings of one flattened top cell, each with its reasons to fail."""

    def __init__(self, layout, cell, kit, limits):
        self.cell = cell.name
        self.unit = layout.dbu / SCALE
        self.limits = limits
        self.layers = {name: flat(layout, cell, kit, name) for name in LAYERS}
        self.pitch = round(limits.pitch / self.unit)
        self.tap = round(limits.tap / self.unit)

    def run(self):
        """The number of taps, and every tap that is not a plain rectangle as a Ring."""
        activ = self.layers["Activ"].merged()
        candidates = activ.not_interacting(self.layers["GatPoly"])
        psd, nwell = self.layers["pSD"], self.layers["NWell"]
        taps = candidates.interacting((candidates & psd) - nwell) + candidates.interacting((candidates & nwell) - psd)
        taps = taps.merged()
        rings = []
        for polygon in taps.each():
            if polygon.is_box():
                continue
            ring = self.judge(polygon)
            if ring is not None:
                rings.append(ring)
        return taps.count(), rings

    def um(self, value):
        return value * self.unit

    def point(self, x, y):
        return f"({self.um(x):.3f}, {self.um(y):.3f})"

    def judge(self, polygon):
        area = db.Region(polygon)
        near = db.Region(polygon.bbox())
        psd = self.layers["pSD"] & near
        nwell = self.layers["NWell"] & near

        # tap type
        ptap = not ((area & psd) - nwell).is_empty()
        ntap = not ((area & nwell) - psd).is_empty()
        if not (ptap or ntap):
            return None
        box = db.DBox(*(self.um(value) for value in (polygon.bbox().left, polygon.bbox().bottom,
                                                     polygon.bbox().right, polygon.bbox().top)))
        ring = Ring(self.cell, "ptap" if ptap and not ntap else "ntap" if ntap and not ptap else "mixed tap", box)
        if ptap and ntap:
            ring.reasons.append("part ptap and part ntap")
        elif ptap:
            if not (area - psd).is_empty():
                ring.reasons.append("pSD does not cover the whole ring")
            if not (area & nwell).is_empty():
                ring.reasons.append("the ring reaches into NWell")
        else:
            if not (area - nwell).is_empty():
                ring.reasons.append("the ring reaches out of NWell")
            if not (area & psd).is_empty():
                ring.reasons.append("pSD over part of the ring")

        # one rectangular loop
        holes = polygon.holes()
        if holes == 0:
            ring.reasons.insert(0, "not a closed loop of Activ (open ring)")
            return ring
        if holes > 1:
            ring.reasons.insert(0, f"not one loop of Activ ({holes} holes)")
            return ring
        ring.closed = True
        outer = db.Polygon(list(polygon.each_point_hull()))
        inner = db.Polygon(list(polygon.each_point_hole(0)))
        if not (outer.is_box() and inner.is_box()):
            ring.reasons.insert(0, "not a rectangular loop of Activ")
            return ring
        outer, inner = outer.bbox(), inner.bbox()

        # width, metal and contacts
        sides = {"left": inner.left - outer.left, "right": outer.right - inner.right,
                 "bottom": inner.bottom - outer.bottom, "top": outer.top - inner.top}
        for side, width in sides.items():
            if width < self.tap:
                ring.reasons.append(f"the {side} side is {self.um(width):.3f} um wide, "
                                    f"narrower than a tap ({self.limits.tap:.3f} um)")
        if not (area - self.layers["Metal1"]).is_empty():
            ring.reasons.append("Metal1 does not cover the whole loop")
        cuts = self.layers["Cont"] & area
        ring.reasons += self.corners(outer, inner, cuts)
        ring.reasons += self.stretches(outer, inner, cuts)
        return ring

    def corners(self, outer, inner, cuts):
        squares = {"lower left": db.Box(outer.left, outer.bottom, inner.left, inner.bottom),
                   "lower right": db.Box(inner.right, outer.bottom, outer.right, inner.bottom),
                   "upper right": db.Box(inner.right, inner.top, outer.right, outer.top),
                   "upper left": db.Box(outer.left, inner.top, inner.left, outer.top)}
        return [f"no contact in the {name} corner square" for name, square in squares.items()
                if (cuts & db.Region(square)).is_empty()]

    def stretches(self, outer, inner, cuts):
        """The longest stretch of centre line between contacts, when any is over the limit."""
        x0, x1 = (outer.left + inner.left) // 2, (inner.right + outer.right) // 2
        y0, y1 = (outer.bottom + inner.bottom) // 2, (inner.top + outer.top) // 2
        width, height = x1 - x0, y1 - y0
        length = 2 * (width + height)

        # the loop runs anticlockwise from the lower left corner
        def position(x, y):
            if y == y0:
                return x - x0
            if x == x1:
                return width + y - y0
            if y == y1:
                return width + height + x1 - x
            return 2 * width + height + y1 - y

        def place(distance):
            distance %= length
            if distance <= width:
                return x0 + distance, y0
            if distance <= width + height:
                return x1, y0 + distance - width
            if distance <= 2 * width + height:
                return x1 - (distance - width - height), y1
            return x0, y1 - (distance - 2 * width - height)

        line = db.Edges([db.Edge(x0, y0, x1, y0), db.Edge(x1, y0, x1, y1),
                         db.Edge(x1, y1, x0, y1), db.Edge(x0, y1, x0, y0)])
        covered = []
        for piece in (line & cuts).each():
            ends = sorted((position(piece.p1.x, piece.p1.y), position(piece.p2.x, piece.p2.y)))
            # a piece on the left side that ends in the lower left corner sits at the end of the loop
            if ends[0] == 0 and piece.p1.x == x0 and piece.p2.x == x0:
                ends = [ends[1], length]
            covered.append(ends)
        if not covered:
            return [f"no contact on the loop's centre line ({self.um(length):.3f} um)"]

        # gaps between merged spans, round the loop
        covered.sort()
        spans = [list(covered[0])]
        for start, end in covered[1:]:
            if start <= spans[-1][1]:
                spans[-1][1] = max(spans[-1][1], end)
            else:
                spans.append([start, end])
        gaps = [(spans[index][1], spans[index + 1][0]) for index in range(len(spans) - 1)]
        gaps.append((spans[-1][1], spans[0][0] + length))
        gaps = [(start, end) for start, end in gaps if end - start > 0]
        over = [gap for gap in gaps if gap[1] - gap[0] > self.pitch]
        if not over:
            return []
        start, end = max(over, key=lambda gap: (gap[1] - gap[0], -gap[0]))
        longest = (f"{self.um(end - start):.3f} um of centre line without a contact, "
                   f"from {self.point(*place(start))} to {self.point(*place(end))}")
        if len(over) > 1:
            longest = f"{len(over)} stretches over {self.limits.pitch} um, the longest {longest}"
        return [f"{longest} (limit {self.limits.pitch} um)"]


def subcircuits(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such netlist")
    names = re.findall(r"(?im)^[ \t]*\.subckt[ \t]+(\S+)", path.read_text(errors="replace"))
    if not names:
        raise CheckError(f"{path}: no .subckt in the netlist")
    return {name.lower() for name in names}


class Records:
    """Tap rings that the blocks of a placement description draw, by block name."""

    def __init__(self, path):
        self.path = path
        try:
            self.blocks = build.load(path)
        except BuildError as error:
            raise CheckError(str(error)) from None
        self.counts = {}

    def rings(self, name):
        if name not in self.counts:
            if name not in self.blocks:
                raise CheckError(f"{self.path}: no block {name!r}")
            try:
                placed = tiler.tile(name, self.blocks[name])
            except BuildError as error:
                raise CheckError(f"{self.path}: {error}") from None
            self.counts[name] = add_rings(placement.record.tap_rings() for placement in placed.placements)
        return self.counts[name]


def block_of(path):
    """The block that a GDS holds, named by its one top cell."""
    layout = read(path)
    tops = [cell.name for cell in layout.top_cells()]
    if len(tops) != 1:
        raise CheckError(f"{path}: {len(tops)} top cells ({', '.join(tops)}), so name the block with --cell")
    return tops[0]


def plural(number, word):
    return f"{number} {word}" if number == 1 else f"{number} {word}s"


def misses(expected, rings):
    """Rings of the records with no tap loop of their kind, plus sound closed loops beyond the records."""
    kinds = set(expected) | {ring.kind for ring in rings}
    missing = sum(max(0, expected.get(kind, 0) - sum(ring.kind == kind for ring in rings)) for kind in kinds)
    surplus = sum(max(0, sum(ring.kind == kind and ring.closed and not ring.reasons for ring in rings)
                      - expected.get(kind, 0)) for kind in kinds)
    return missing + surplus


def check(path, kit, ring_limits, netlist=None, block=None):
    """The number of taps and every tap ring in one GDS, failed or not."""
    layout = read(path)
    if block is not None:
        tops = [cell.name for cell in layout.top_cells()]
        if tops != [block]:
            raise CheckError(f"{path}: top cell {', '.join(tops)} is not block {block}")
    if netlist is not None:
        tops, names = [cell.name for cell in layout.top_cells()], subcircuits(netlist)
        if not any(name.lower() in names for name in tops):
            raise CheckError(f"{path}: top cell {', '.join(tops)} is not a subcircuit of {netlist}")
    taps, rings = 0, []
    for cell in layout.top_cells():
        found = Judge(layout, cell, kit, ring_limits).run()
        taps += found[0]
        rings += found[1]
    return taps, rings


def main(argv=None):
    parser = argparse.ArgumentParser(description="Guard-ring check on flattened GDS files.")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--kit", default="ihp-sg13g2")
    parser.add_argument("--require-zero", action="store_true", help="exit 1 when any ring fails")
    parser.add_argument("--netlist", help="the cell's extracted netlist, which must hold the GDS's top cell (one GDS only)")
    parser.add_argument("--description", help="placement description whose records give each block's number of rings")
    parser.add_argument("--cell", help="the block in the description (one GDS only; default: each GDS's top cell)")
    args = parser.parse_args(argv)
    if args.netlist is not None and len(args.gds) != 1:
        parser.error("--netlist takes exactly one GDS")
    if args.cell is not None and args.description is None:
        parser.error("--cell needs --description")
    if args.cell is not None and len(args.gds) != 1:
        parser.error("--cell takes exactly one GDS")

    try:
        kit = kits.load(args.kit)
        ring_limits = limits(kit)
        records = None if args.description is None else Records(args.description)
    except (kits.KitError, CheckError) as error:
        print(f"ringcheck: {error}", file=sys.stderr)
        return 2

    failed, expected_count, closed_count, errors = 0, 0, 0, []
    for path in args.gds:
        try:
            block = expected = None
            if records is not None:
                block = args.cell or block_of(path)
                expected = records.rings(block)
            taps, rings = check(path, kit, ring_limits, args.netlist, block)
        except CheckError as error:
            errors.append(str(error))
            continue
        bad = [ring for ring in rings if ring.reasons]
        for ring in bad:
            print(ring.line(path))
        summary = f"{path}: taps {taps}, rings {len(rings)}, failed {len(bad)}"
        failed += len(bad)
        if records is not None:
            closed = sum(ring.closed for ring in rings)
            for kind in sorted(set(expected) | {ring.kind for ring in rings if ring.closed}):
                found = sum(ring.closed and ring.kind == kind for ring in rings)
                if found != expected.get(kind, 0):
                    print(f"{path}: block {block}: {plural(found, f'closed {kind} ring')} found, "
                          f"the records hold {expected.get(kind, 0)}")
            summary += f", closed {closed} of {sum(expected.values())}"
            failed += misses(expected, rings)
            expected_count += sum(expected.values())
            closed_count += closed
        print(summary)

    # a file that could not be judged leaves no figure
    if errors:
        for error in errors:
            print(f"ringcheck: {error}", file=sys.stderr)
        return 2
    if records is not None:
        print(f"expected_count = {expected_count}")
        print(f"closed_count = {closed_count}")
    print(f"open_count = {failed}")
    if args.require_zero and failed:
        print(f"ringcheck: {failed} guard rings failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
