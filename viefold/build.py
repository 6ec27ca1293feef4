"""Build the GDS and netlist of every block in a placement description."""

import argparse
import importlib.util
import os
import sys
from pathlib import Path

import klayout.db as db

from viefold.layout import draw
from viefold.netlister import netlist
from viefold.primitives import BuildError
from viefold.tiler import NAME, tile


def load(path):
    path = Path(path)
    if not path.is_file():
        raise BuildError(f"{path}: no such placement description")
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
    except Exception as error:
        raise BuildError(f"{path}: {type(error).__name__}: {error}") from None
    blocks = getattr(module, "BLOCKS", None)
    if not isinstance(blocks, dict) or not blocks:
        raise BuildError(f"{path}: BLOCKS must be a dict of at least one block")
    return blocks


def outputs(out, name):
    return Path(out, "gds", f"{name}.gds"), Path(out, "netlist", f"{name}.spice")


def write(placed, out):
    """Write both views of one placed block through temporary files."""
    gds, spice = outputs(out, placed.name)
    gds.parent.mkdir(parents=True, exist_ok=True)
    spice.parent.mkdir(parents=True, exist_ok=True)
    gds_part = gds.with_name(gds.name + ".part")
    spice_part = spice.with_name(spice.name + ".part")
    try:
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        draw(placed).write(str(gds_part), options)
        spice_part.write_text(netlist(placed))
        os.replace(gds_part, gds)
        os.replace(spice_part, spice)
    finally:
        gds_part.unlink(missing_ok=True)
        spice_part.unlink(missing_ok=True)
    return gds, spice


def build(blocks, out, names=None):
    """Place every named block, then write them all, or write nothing and raise."""
    names = list(blocks) if names is None else names
    placed, errors = [], []
    for name in names:
        if name not in blocks:
            errors.append(f"no block {name!r} in the description")
            continue
        try:
            placed.append(tile(name, blocks[name]))
        except BuildError as error:
            errors.append(str(error))
            # stale views of a refused block must not outlive it
            if isinstance(name, str) and NAME.match(name):
                for path in outputs(out, name):
                    path.unlink(missing_ok=True)
    if errors:
        raise BuildError("\n".join(errors))
    return [write(block, out) for block in placed]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("description")
    parser.add_argument("--out", default="build")
    parser.add_argument("--cell", action="append", help="build only this block (repeatable)")
    args = parser.parse_args(argv)
    try:
        blocks = load(args.description)
        written = build(blocks, args.out, args.cell)
    except BuildError as error:
        for line in str(error).splitlines():
            print(f"viefold: {line}", file=sys.stderr)
        print("viefold: nothing written", file=sys.stderr)
        return 1
    for gds, spice in written:
        print(f"built {gds} {spice}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
