"""Hierarchical SPICE of a placed block, from the same records that draw its layout."""


def definitions(record, seen):
    lines = []
    for child in record.children():
        lines += definitions(child, seen)
    if record.cell_name not in seen:
        seen.add(record.cell_name)
        lines += record.subckt() + [""]
    return lines


def netlist(placed):
    lines = [f"* {placed.name}, written by the Viefold netlister from its placement description", ""]
    seen = set()
    for placement in placed.placements:
        lines += definitions(placement.record, seen)

    lines.append(f".subckt {placed.name} {' '.join(placed.ports)}")
    for placement in placed.placements:
        record = placement.record
        lines.append(f"X{placement.entry} {' '.join(record.connections)} {record.cell_name}")
    lines += [".ends", ""]
    return "\n".join(lines)
