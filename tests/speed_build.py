"""Build time per finger of a lone NMOS, placed, drawn and netlisted. Not collected by pytest."""

import sys
import tempfile
import time

from viefold import build
from viefold.tiler import tile

FINGERS = (48, 200, 1000)
REPEATS = 5


def block(fingers):
    entry = {"name": "mos", "primitive": "MosFingers", "kind": "nmos", "fingers": fingers, "w": 1.0, "l": 0.13,
             "nets": {"D": "D", "G": "G", "S": "S", "B": "B"}}
    return {"kit": "ihp-sg13g2", "ports": ["D", "G", "S", "B"], "rows": [[entry]]}


def main():
    print(f"{'fingers':>8} {'best of ' + str(REPEATS) + ' (s)':>16} {'per finger (us)':>16}")
    with tempfile.TemporaryDirectory() as out:
        for fingers in FINGERS:
            times = []
            for _ in range(REPEATS):
                start = time.perf_counter()
                build.write(tile(f"nmos_f{fingers}", block(fingers)), out)
                times.append(time.perf_counter() - start)
            best = min(times)
            print(f"{fingers:>8} {best:>16.4f} {best / fingers * 1e6:>16.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
