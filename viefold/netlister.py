"""Hierarchical SPICE from the same records that draw the layout."""

from viefold.tiler import records


def definitions(record, seen):
    lines = []
    for child in record.children():
        lines += definitions(child, seen)
    if record.cell_name not in seen:
        seen.add(record.cell_name)
        lines += record.subckt() + [""]
    return lines


def netlist(name, block):
    rows = records(name, block)
    lines = [f"* {name}, written by the Viefold netlister from its placement description", ""]
    seen = set()
    for row in rows:
        for _, record in row:
            lines += definitions(record, seen)

    lines.append(f".subckt {name} {' '.join(block['ports'])}")
    for row in rows:
        for entry, record in row:
            lines.append(f"X{entry} {' '.join(record.nets)} {record.cell_name}")
    lines += [".ends", ""]
    return "\n".join(lines)
