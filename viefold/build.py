"""Build GDS and netlists of every block in a placement description."""

import argparse
import importlib.util
import os
import sys
import tempfile
from pathlib import Path

import klayout.db as db

from viefold import kit
from viefold.netlister import netlist
from viefold.primitives import BuildError
from viefold.tiler import place


def load(path):
    spec = importlib.util.spec_from_file_location(Path(path).stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.BLOCKS


def outputs(out, name):
    return Path(out, "gds", f"{name}.gds"), Path(out, "netlist", f"{name}.spice")


def build(name, block, out):
    """Write both views of one block, or neither."""
    gds, spice = outputs(out, name)
    for path in (gds, spice):
        path.unlink(missing_ok=True)

    layout = db.Layout()
    layout.dbu = kit.DBU
    place(layout, name, block)
    text = netlist(name, block)

    for path in (gds, spice):
        path.parent.mkdir(parents=True, exist_ok=True)
    staged = []
    try:
        for path, write in ((gds, lambda file: layout.write(file)), (spice, lambda file: Path(file).write_text(text))):
            handle, temporary = tempfile.mkstemp(dir=path.parent, suffix=path.suffix)
            os.close(handle)
            staged.append(temporary)
            write(temporary)
        for temporary, path in zip(staged, (gds, spice)):
            os.replace(temporary, path)
    finally:
        for temporary in staged:
            Path(temporary).unlink(missing_ok=True)
    return gds, spice


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("description")
    parser.add_argument("--out", default="build")
    parser.add_argument("--cell", action="append")
    args = parser.parse_args(argv)

    blocks = load(args.description)
    names = args.cell or list(blocks)
    failed = False
    for name in names:
        if name not in blocks:
            print(f"viefold: no block {name!r} in {args.description}", file=sys.stderr)
            failed = True
            continue
        try:
            gds, spice = build(name, blocks[name], args.out)
            print(f"built {gds} {spice}")
        except (BuildError, kit.KitError) as error:
            print(f"viefold: {error}", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
