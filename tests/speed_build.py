"""Build time of a lone NMOS per finger, and of a routed inverter chain per entry. Not collected by pytest."""

import sys
import tempfile
import time

from viefold import build
from viefold.tiler import tile

FINGERS = (48, 200, 1000)
ENTRIES = (10, 50, 200)
ROW = 10
REPEATS = 5


def block(fingers):
    entry = {"name": "mos", "primitive": "MosFingers", "kind": "nmos", "fingers": fingers, "w": 1.0, "l": 0.13,
             "nets": {"D": "D", "G": "G", "S": "S", "B": "B"}}
    return {"kit": "ihp-sg13g2", "ports": ["D", "G", "S", "B"], "rows": [[entry]]}


def chain(entries):
    """A chain of inverters, ROW to a row, each output into the next input; rows join through columns."""
    names = ["A"] + [f"N{index}" for index in range(1, entries)] + ["Y"]
    stages = [{"name": f"inv{index}", "primitive": "Inverter", "nmos": {"fingers": 1, "w": 1.0, "l": 0.13},
               "pmos": {"fingers": 1, "w": 2.0, "l": 0.13},
               "nets": {"A": names[index], "Y": names[index + 1], "VDD": "VDD", "VSS": "VSS"}}
              for index in range(entries)]
    rows = [{"entries": stages[start:start + ROW], "rails": {"bottom": "VSS", "top": "VDD"}}
            for start in range(0, entries, ROW)]
    return {"kit": "ihp-sg13g2", "ports": ["A", "Y", "VDD", "VSS"], "nets": names[1:-1], "rows": rows}


def best(name, description, out):
    times = []
    for _ in range(REPEATS):
        start = time.perf_counter()
        build.write(tile(name, description), out)
        times.append(time.perf_counter() - start)
    return min(times)


def main():
    with tempfile.TemporaryDirectory() as out:
        print(f"{'fingers':>8} {'best of ' + str(REPEATS) + ' (s)':>16} {'per finger (us)':>16}")
        for fingers in FINGERS:
            time_taken = best(f"nmos_f{fingers}", block(fingers), out)
            print(f"{fingers:>8} {time_taken:>16.4f} {time_taken / fingers * 1e6:>16.1f}")
        print()
        print(f"{'entries':>8} {'nets':>6} {'best of ' + str(REPEATS) + ' (s)':>16} {'per entry (ms)':>15} "
              f"{'per entry x net (us)':>21}")
        for entries in ENTRIES:
            nets = entries + 3
            time_taken = best(f"chain_{entries}", chain(entries), out)
            print(f"{entries:>8} {nets:>6} {time_taken:>16.4f} {time_taken / entries * 1e3:>15.2f} "
                  f"{time_taken / entries / nets * 1e6:>21.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
