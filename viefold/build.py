"""Build the GDS, netlist and LEF of every block in a placement description."""

import argparse
import importlib.util
import os
import shutil
import sys
import tempfile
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
    except SystemExit as error:
        raise BuildError(f"{path}: the description called sys.exit({error.code!r})") from None
    # a description is code, so an interrupt or any other escape must stop the build here
    except BaseException as error:
        detail = f": {error}" if str(error) else ""
        raise BuildError(f"{path}: {type(error).__name__}{detail}") from None
    blocks = getattr(module, "BLOCKS", None)
    if not isinstance(blocks, dict) or not blocks:
        raise BuildError(f"{path}: BLOCKS must be a dict of at least one block")
    return blocks


# folder and suffix of each view
VIEWS = (("gds", ".gds"), ("netlist", ".spice"), ("lef", ".lef"))


def outputs(out, name):
    return tuple(Path(out, folder, name + suffix) for folder, suffix in VIEWS)


def forget(out, name):
    """Remove the views that an earlier build left for a block that is now refused."""
    if isinstance(name, str) and NAME.match(name):
        for path in outputs(out, name):
            if path.is_file() or path.is_symlink():
                path.unlink()


def beside(out):
    """The existing folder next to OUT that holds the temporary views, after checking OUT can take them."""
    out = Path(out)
    if out.exists() and not out.is_dir():
        raise BuildError(f"--out {out} is a file, not a folder")
    for folder, _ in VIEWS:
        if (out / folder).exists() and not (out / folder).is_dir():
            raise BuildError(f"--out {out}: {out / folder} is a file, not a folder")
    anchor = out.resolve().parent
    while not anchor.exists():
        anchor = anchor.parent
    if not anchor.is_dir():
        raise BuildError(f"--out {out}: {anchor} is a file, not a folder")
    return anchor


def stage(placed, folder):
    """Draw, netlist and abstract one placed block into FOLDER."""
    gds, spice, abstract = outputs(folder, placed.name)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    layout = draw(placed)
    layout.write(str(gds), options)
    spice.write_text(netlist(placed))
    abstract.write_text(lef(placed, layout))


def write_all(placed, out):
    """Write every view of every placed block into a temporary folder beside OUT, and move them in only
    once all of them are complete."""
    anchor = beside(out)
    try:
        temporary = Path(tempfile.mkdtemp(prefix=f".{Path(out).resolve().name}.", suffix=".part", dir=anchor))
    except OSError as error:
        raise BuildError(f"--out {out}: no temporary folder in {anchor}: {error.strerror}") from None
    try:
        for folder, _ in VIEWS:
            (temporary / folder).mkdir()
        for block in placed:
            try:
                stage(block, temporary)
            except Exception as error:
                forget(out, block.name)
                if isinstance(error, BuildError):
                    raise
                raise BuildError(f"{block.name}: writing its views failed: {type(error).__name__}: {error}") from error
        for block in placed:
            for part, path in zip(outputs(temporary, block.name), outputs(out, block.name)):
                if path.is_dir():
                    raise BuildError(f"{block.name}: {path} is a folder")
        for block in placed:
            for part, path in zip(outputs(temporary, block.name), outputs(out, block.name)):
                path.parent.mkdir(parents=True, exist_ok=True)
                os.replace(part, path)
    finally:
        shutil.rmtree(temporary, ignore_errors=True)
    return [outputs(out, block.name) for block in placed]


def write(placed, out):
    """Write the views of one placed block."""
    return write_all([placed], out)[0]


def build(blocks, out, names=None):
    """Place every named block, then write them all, or write nothing and raise."""
    beside(out)
    # SPICE and case-blind file systems would take these for one block
    seen = {}
    for name in blocks:
        if isinstance(name, str) and seen.setdefault(name.upper(), name) != name:
            raise BuildError(f"blocks {seen[name.upper()]!r} and {name!r} differ only in case, "
                             "and their subcircuits would clash in one netlist")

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
            forget(out, name)
    # a block named as another block's primitive cell clashes with it in one netlist
    cells = {}
    for block in placed:
        for cell in block.cell_names():
            cells.setdefault(cell.upper(), block.name)
    for block in placed:
        owner = cells.get(block.name.upper())
        if owner is not None:
            errors.append(f"{block.name}: the block name is also the cell name of a primitive in block {owner}")
            forget(out, block.name)
    if errors:
        raise BuildError("\n".join(errors))
    return write_all(placed, out)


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
