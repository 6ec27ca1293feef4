"""Another mismatch draw of prf_mc with a seed of its own: prints the spread, gates nothing."""

import argparse
import csv
import math
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


class DrawError(Exception):
    pass


def spread(path):
    """sigma/mean of the prf_spread row in a values.csv that `signoff sim` wrote."""
    path = Path(path)
    if not path.is_file():
        raise DrawError(f"{path}: no such file")
    with open(path, newline="") as stream:
        rows = [row for row in csv.DictReader(stream) if row.get("row") == "prf_spread"]
    if len(rows) != 1:
        raise DrawError(f"{path}: {len(rows)} prf_spread rows, not one")
    try:
        value = float(rows[0]["value"])
    except (TypeError, ValueError):
        raise DrawError(f"{path}: prf_spread value {rows[0].get('value')!r} is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise DrawError(f"{path}: prf_spread value {value} is not a spread")
    return value, rows[0]["where"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--values", help="read this values.csv instead of running the bench")
    args = parser.parse_args(argv)
    values = args.values
    if values is None:
        out = ROOT / "build" / f"prf_mc_seed{args.seed}"
        done = subprocess.run(["signoff", "sim", "signoff/uwb_emitter.toml", "prf_mc", "--corner", "tt",
                               "--samples", str(args.samples), "--seed", str(args.seed), "-j", str(args.cores),
                               "--out", str(out)], cwd=ROOT)
        if done.returncode != 0:
            print(f"prf_mc_draw: signoff sim ended with {done.returncode}", file=sys.stderr)
            return 2
        values = out / "spec" / "values.csv"
    try:
        value, where = spread(values)
    except DrawError as error:
        print(f"prf_mc_draw: {error}", file=sys.stderr)
        return 2
    print(f"prf_spread with seed {args.seed} = {value:.5f} ({where})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
