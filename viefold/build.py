"""Build the GDS and netlist of every block in a placement description."""

import argparse
import importlib.util
import os
import sys
from pathlib import Path

import klayout.db as db

from viefold.layout import draw
from viefold.lef import lef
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
    return Path(out, "gds", f"{name}.gds"), Path(out, "netlist", f"{name}.spice"), Path(out, "lef", f"{name}.lef")


def write(placed, out):
    """Write every view of one placed block through temporary files."""
    views = outputs(out, placed.name)
    parts = [path.with_name(path.name + ".part") for path in views]
    for path in views:
        path.parent.mkdir(parents=True, exist_ok=True)
    try:
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        layout = draw(placed)
        layout.write(str(parts[0]), options)
        parts[1].write_text(netlist(placed))
        parts[2].write_text(lef(placed, layout))
        for part, path in zip(parts, views):
            os.replace(part, path)
    finally:
        for part in parts:
            part.unlink(missing_ok=True)
    return views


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
    for views in written:
        print("built", *views)
    return 0


if __name__ == "__main__":
    sys.exit(main())
