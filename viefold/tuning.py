"""PRF against VCTRL from the waveforms that the tuning bench writes."""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from viefold import spice

# node 3 must pass both levels (fractions of VCCA) for a full swing
FULL_LOW = 0.1
FULL_HIGH = 0.9
MID = 0.5

# the regenerating inverter's output, fractions of VCCB
REGEN_LOW = 0.4
REGEN_HIGH = 0.6

# node 4 rises this far above VM3 before a fall back through VM3 counts
NODE4_RISE = 0.05

DISCARD = 3
MEASURED = 5
STEADY = 0.05
STEP_V = 0.005
STEP_SLACK_V = 1e-6
FLOOR_MHZ = 10.0
STOP_PERIODS = 10
MONOTONIC = 0.005
REPEAT = 0.005
TARGETS_MHZ = (10, 100, 200)

# stop bench: quiet window after the kick
STOP_WINDOW = 2e-6

WAVE_COLUMNS = ("time", "v(n3)", "v(xvcro.n4)", "v(n3_regen)", "v(vctrl_dac)")
BALANCE_COLUMNS = ("v(xvcro.n4)", "v(vcca_probe)", "v(vccb_probe)")


class TuningError(Exception):
    pass


# reading

def read_table(path, columns):
    """Columns of a wrdata file with vector names, by name.

    wrdata writes one line of names and then one line of numbers for each sample, and nothing
    else, so a comment, an error message, a blank line or a short row is refused."""
    path = Path(path)
    if not path.is_file():
        raise TuningError(f"{path}: missing")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise TuningError(f"{path}: empty")

    # names
    names = lines[0].split()
    if not names or lines[0].lstrip().startswith("*") or any(is_number(name) for name in names):
        raise TuningError(f"{path}:1: {lines[0].strip()!r} is not a line of vector names")
    doubled = sorted({name for name in names if names.count(name) > 1})
    if doubled:
        raise TuningError(f"{path}:1: column {', '.join(doubled)} named twice")
    missing = [name for name in columns if name not in names]
    if missing:
        raise TuningError(f"{path}:1: no column {', '.join(missing)}")

    # rows
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words:
            raise TuningError(f"{path}:{number}: blank line")
        if line.lstrip().startswith("*"):
            raise TuningError(f"{path}:{number}: {line.strip()!r} is a comment or a message, "
                              f"which wrdata never writes")
        if len(words) != len(names):
            raise TuningError(f"{path}:{number}: {len(words)} values for {len(names)} columns")
        try:
            rows.append([spice.value(word) for word in words])
        except ValueError as error:
            raise TuningError(f"{path}:{number}: garbled line {line.strip()!r} ({error})") from None
    if not rows:
        raise TuningError(f"{path}: no rows")
    data = np.array(rows)
    return {name: data[:, names.index(name)] for name in columns}


def is_number(word):
    try:
        spice.value(word)
    except ValueError:
        return False
    return True


def read_wave(path):
    wave = read_table(path, WAVE_COLUMNS)
    time = wave["time"]
    if len(time) < 10:
        raise TuningError(f"{path}: only {len(time)} rows")

    # ngspice writes a breakpoint twice, so the first of two equal times is dropped
    keep = np.append(time[1:] != time[:-1], True)
    wave = {name: values[keep] for name, values in wave.items()}
    if np.any(np.diff(wave["time"]) <= 0):
        raise TuningError(f"{path}: time runs backwards")
    control = wave["v(vctrl_dac)"]
    if np.ptp(control) > 1e-9:
        raise TuningError(f"{path}: VCTRL moves during the run")
    return wave


def read_balance(path):
    table = read_table(path, BALANCE_COLUMNS)
    if len(table["v(xvcro.n4)"]) != 1:
        raise TuningError(f"{path}: expected one operating point")
    vm3, vcca, vccb = (float(table[name][0]) for name in BALANCE_COLUMNS)
    if not (vcca > 0 and vccb > 0):
        raise TuningError(f"{path}: supplies VCCA {vcca} V and VCCB {vccb} V, both must be above 0 V")
    if not 0 < vm3 < vcca:
        raise TuningError(f"{path}: VM3 {vm3} V outside the supply {vcca} V")
    return vm3, vcca, vccb


# events

def crossing(time, value, index, level):
    """Time at which the segment ending at sample index passes level."""
    before, after = value[index - 1], value[index]
    if after == before:
        return float(time[index])
    fraction = (level - before) / (after - before)
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]))


def bands(time, value, low, high):
    """Entries into the low band (below low) and the high band (above high), alternating.

    The first entry is where the waveform first sits in a band, and has no crossing time of its own."""
    state = np.where(value < low, -1, np.where(value > high, 1, 0))
    inside = np.nonzero(state)[0]
    if not len(inside):
        return []
    sides = state[inside]
    change = np.nonzero(sides[1:] != sides[:-1])[0] + 1
    entries = [(float(time[inside[0]]), "high" if sides[0] > 0 else "low", True)]
    for position in change:
        index = inside[position]
        band = "high" if sides[position] > 0 else "low"
        entries.append((crossing(time, value, index, high if band == "high" else low), band, False))
    return entries


def mid_crossings(time, value, level):
    above = value >= level
    index = np.nonzero(above[1:] != above[:-1])[0] + 1
    return [crossing(time, value, i, level) for i in index]


def runts(entries, middle, end):
    """Start times of excursions through the mid level that turn back before the other band."""
    found = []
    starts = [entry[0] for entry in entries] + [end]
    for number in range(len(entries)):
        inside = [t for t in middle if starts[number] < t <= starts[number + 1]]
        if number + 1 < len(entries):
            # the last crossing of a closed stretch is the full swing itself
            found.extend(inside[:-1][::2])
        else:
            # an odd crossing at the end of the run is a swing still under way
            found.extend(inside[:len(inside) - len(inside) % 2][::2])
    return found


@dataclass
class Point:
    vctrl: float
    kind: str
    prf_mhz: float = 0.0
    spread: float = 0.0
    period: float = 0.0
    rises: int = 0
    window: float = 0.0
    source: str = ""

    @property
    def steady(self):
        return self.kind == "steady"


def analyse(wave, vm3, vcca, vccb, source=""):
    """One point: steady (measured), slow (full cycles, too few to measure) or stopped."""
    time = wave["time"]
    node3, node4, regen = wave["v(n3)"], wave["v(xvcro.n4)"], wave["v(n3_regen)"]
    vctrl = float(wave["v(vctrl_dac)"][0])
    end = float(time[-1])
    where = f"{source or 'point'} at {vctrl:.4f} V"

    entries = bands(time, node3, FULL_LOW * vcca, FULL_HIGH * vcca)
    rises = [entry[0] for entry in entries if entry[1] == "high" and not entry[2]]
    short = runts(entries, mid_crossings(time, node3, MID * vcca), end)
    regen_falls = [entry[0] for entry in bands(time, regen, REGEN_LOW * vccb, REGEN_HIGH * vccb)
                   if entry[1] == "low" and not entry[2]]
    returns = [entry[0] for entry in bands(time, node4, vm3, vm3 + NODE4_RISE)
               if entry[1] == "low" and not entry[2]]

    if not rises:
        return stopped(where, vctrl, time, node3, entries, short, regen_falls, vcca, source)

    # every full rise after the first needs one return of node 4 since the rise before, one
    # regenerated edge near it, and no runt
    # The first rise is left out because node 4 starts from 0 V and dips through VM3 when node 3
    # first falls, before the ring has made a cycle.
    # The last window stops half a period after the last rise, where the run may end on a
    # regenerated edge whose node-3 rise is still under way.
    tail = (rises[-1] - rises[-2]) / 2 if len(rises) > 1 else end
    edges = [entries[0][0]] + [(a + b) / 2 for a, b in zip(rises[:-1], rises[1:])] + [min(end, rises[-1] + tail)]
    for number in range(1, len(rises)):
        rise = rises[number]
        counts = {
            "returns of node 4 to VM3": sum(rises[number - 1] < t <= rise for t in returns),
            "regenerated edges": sum(edges[number] <= t < edges[number + 1] for t in regen_falls),
        }
        bad = {name: count for name, count in counts.items() if count != 1}
        if bad:
            listed = ", ".join(f"{count} {name}" for name, count in bad.items())
            raise TuningError(f"{where}: full cycle {number + 1} of node 3 (rise at {rise * 1e9:.3f} ns) "
                              f"has {listed}, not one each")
    late = [t for t in short if t > rises[0]]
    if late:
        raise TuningError(f"{where}: node 3 gave a runt at {late[0] * 1e9:.3f} ns, "
                          f"a swing through {MID:.0%} of VCCA that missed the other rail")
    extra = [t for t in regen_falls if t < edges[0]]
    if extra:
        raise TuningError(f"{where}: regenerated edge at {extra[0] * 1e9:.3f} ns without a full cycle of node 3")

    needed = DISCARD + MEASURED + 1
    if len(rises) < needed:
        return Point(vctrl, "slow", rises=len(rises), window=end, source=source)
    periods = np.diff(rises[DISCARD:])
    mean = float(periods.mean())
    spread = float((periods.max() - periods.min()) / mean)
    if spread > STEADY:
        raise TuningError(f"{where}: period spread {spread:.2%} over {len(periods)} periods, "
                          f"more than {STEADY:.0%}")
    return Point(vctrl, "steady", prf_mhz=1e-6 / mean, spread=spread, period=mean, rises=len(rises),
                 window=end, source=source)


def stopped(where, vctrl, time, node3, entries, short, regen_falls, vcca, source):
    """No full rise: node 3 must rest on a rail after its first fall, with nothing in between."""
    if not entries:
        raise TuningError(f"{where}: node 3 never reached a rail")
    if short:
        raise TuningError(f"{where}: node 3 gave a runt at {short[0] * 1e9:.3f} ns")
    if regen_falls:
        raise TuningError(f"{where}: regenerated edge at {regen_falls[0] * 1e9:.3f} ns without a full cycle")
    settled, band, _ = entries[-1]
    after = node3[time > settled]
    if band == "low":
        outside = after > FULL_LOW * vcca
    else:
        outside = after < FULL_HIGH * vcca
    if np.any(outside):
        moved = float(time[time > settled][np.argmax(outside)])
        raise TuningError(f"{where}: node 3 left its rail at {moved * 1e9:.3f} ns without a full swing")
    return Point(vctrl, "stopped", window=float(time[-1]), source=source)


# the sweep

def lowest(points):
    steady = [point for point in points if point.steady]
    if not steady:
        raise TuningError("no steady point")
    return min(steady, key=lambda point: point.prf_mhz)


def highest(points):
    steady = [point for point in points if point.steady]
    if not steady:
        raise TuningError("no steady point")
    return max(steady, key=lambda point: point.prf_mhz)


def control_for(points, target_mhz):
    """VCTRL for a PRF, interpolated in log PRF between neighbouring steady points, or None."""
    steady = [point for point in points if point.steady]
    if not steady or not lowest(steady).prf_mhz <= target_mhz <= highest(steady).prf_mhz:
        return None
    for above, below in zip(steady[:-1], steady[1:]):
        if above.prf_mhz >= target_mhz >= below.prf_mhz:
            if above.prf_mhz == below.prf_mhz:
                return above.vctrl
            fraction = math.log(above.prf_mhz / target_mhz) / math.log(above.prf_mhz / below.prf_mhz)
            return above.vctrl + fraction * (below.vctrl - above.vctrl)
    return None


def compare_repeat(first, second):
    """Two runs at one VCTRL must agree in kind and, both steady, in PRF."""
    if first.kind == second.kind and not first.steady:
        return
    if first.steady and second.steady:
        lower = min(first.prf_mhz, second.prf_mhz)
        if abs(first.prf_mhz - second.prf_mhz) <= REPEAT * lower:
            return
    runs = []
    for point in (first, second):
        result = f"steady at {point.prf_mhz:.4f} MHz" if point.steady else point.kind
        runs.append(f"{point.source or 'a run'} ({result})")
    raise TuningError(f"{runs[0]} and {runs[1]} disagree at VCTRL {first.vctrl:.6f} V")


def in_order(points):
    """One point for each VCTRL, rising from 0 V; two runs at one VCTRL must agree."""
    by_control = {}
    for point in points:
        key = round(point.vctrl, 6)
        if key in by_control:
            compare_repeat(by_control[key], point)
        # keep the later run, whose window follows the fine point just below it
        by_control[key] = point
    ordered = [by_control[key] for key in sorted(by_control)]
    if not ordered or abs(ordered[0].vctrl) > 1e-9:
        raise TuningError("no point at VCTRL 0 V")
    return ordered


def sweep(points):
    """Checks of the whole sweep; returns the figures and the end of the sweep."""
    ordered = in_order(points)
    if not ordered[0].steady:
        raise TuningError(f"the ring is {ordered[0].kind} at VCTRL 0 V")

    ends = [number for number, point in enumerate(ordered) if not point.steady]
    end = ends[0] if ends else None
    if end is not None:
        beyond = [point for point in ordered[end:] if point.steady]
        if beyond:
            raise TuningError(f"the ring is steady again at {beyond[0].vctrl:.4f} V, above its end at "
                              f"{ordered[end].vctrl:.4f} V")
    steady = ordered[:end]

    for above, below in zip(steady[:-1], steady[1:]):
        if below.prf_mhz > above.prf_mhz * (1 + MONOTONIC):
            raise TuningError(f"PRF rises from {above.prf_mhz:.3f} MHz at {above.vctrl:.4f} V to "
                              f"{below.prf_mhz:.3f} MHz at {below.vctrl:.4f} V")

    least = lowest(steady)
    if end is None:
        if steady[-1].prf_mhz >= FLOOR_MHZ:
            raise TuningError(f"the sweep ends at {steady[-1].prf_mhz:.3f} MHz, above the {FLOOR_MHZ:g} MHz "
                              f"floor, with neither a stop nor a slow point")
        finish, reason = len(steady) - 1, "floor"
    else:
        finish, reason = end, ordered[end].kind
        below = ordered[end - 1]
        if ordered[end].vctrl - below.vctrl > STEP_V + STEP_SLACK_V:
            raise TuningError(f"{ordered[end].vctrl - below.vctrl:.4f} V between the last steady point and "
                              f"the end, more than {STEP_V} V")
        if ordered[end].window < STOP_PERIODS * below.period * (1 - 1e-3):
            raise TuningError(f"the end at {ordered[end].vctrl:.4f} V was held for {ordered[end].window * 1e9:.1f} ns, "
                              f"less than {STOP_PERIODS} periods of the point below")

    # the last decade in steps of 5 mV or less
    start = 0
    for number, point in enumerate(steady):
        if point.prf_mhz >= 10 * least.prf_mhz:
            start = number
    for first, second in zip(ordered[start:finish], ordered[start + 1:finish + 1]):
        if second.vctrl - first.vctrl > STEP_V + STEP_SLACK_V:
            raise TuningError(f"step of {second.vctrl - first.vctrl:.4f} V from {first.vctrl:.4f} V, inside the "
                              f"last decade of PRF")

    figures = {"prf_max_mhz": ordered[0].prf_mhz, "prf_min_mhz": least.prf_mhz, "vctrl_min_v": least.vctrl}
    for target in TARGETS_MHZ:
        figures[f"vctrl_{target}mhz_v"] = control_for(steady, target)
    return figures, ordered, reason, (ordered[end] if end is not None else None)


def stop_sweep(points):
    """The stop bench: the first quiet point after running ones, every point from it on quiet.

    A point whose node 3 ran without full swings (kind "partial") counts as running, and as a miss."""
    ordered = in_order(points)
    quiet = [number for number, point in enumerate(ordered) if point.kind == "stopped"]
    if not quiet:
        raise TuningError(f"the ring still runs at {ordered[-1].vctrl:.4f} V, the last point")
    end = quiet[0]
    if end == 0:
        raise TuningError("the ring gives no pulse at VCTRL 0 V")
    again = [point for point in ordered[end:] if point.kind != "stopped"]
    if again:
        raise TuningError(f"the ring runs again at {again[0].vctrl:.4f} V, above its stop at {ordered[end].vctrl:.4f} V")
    stop, below = ordered[end], ordered[end - 1]
    if stop.vctrl - below.vctrl > STEP_V + STEP_SLACK_V:
        raise TuningError(f"{stop.vctrl - below.vctrl:.4f} V between the last running point and the stop, "
                          f"more than {STEP_V} V")
    if stop.window < STOP_WINDOW * (1 - 1e-3):
        raise TuningError(f"the stop at {stop.vctrl:.4f} V was held for {stop.window * 1e9:.1f} ns, "
                          f"less than {STOP_WINDOW * 1e9:.0f} ns")
    partial = [point for point in ordered if point.kind == "partial"]
    figures = {"stop_v": stop.vctrl, "below_stop_v": below.vctrl, "partial_points": len(partial)}
    if partial:
        figures["lowest_partial_v"] = partial[0].vctrl
    return figures, ordered


def stop_point(wave, vm3, vcca, vccb, source):
    """One stop-bench point: a node 3 that fails the full-swing checks is kept as a partial point."""
    try:
        return analyse(wave, vm3, vcca, vccb, source)
    except TuningError as error:
        return Point(float(wave["v(vctrl_dac)"][0]), "partial", window=float(wave["time"][-1]),
                     source=f"{source}: {error}")


def point_files(folder):
    """tuning_0.txt, tuning_1.txt and on, as the bench numbers its points, with none left out."""
    numbered = {}
    for path in folder.glob("tuning_*.txt"):
        if path.name == "tuning_balance.txt":
            continue
        match = re.fullmatch(r"tuning_(0|[1-9][0-9]*)\.txt", path.name)
        if not match:
            raise TuningError(f"{path}: not a point of the bench, whose tables are tuning_<n>.txt")
        numbered[int(match.group(1))] = path
    if not numbered:
        raise TuningError(f"{folder}: no waveform files")
    absent = [number for number in range(max(numbered) + 1) if number not in numbered]
    if absent:
        raise TuningError(f"{folder}: tuning_{absent[0]}.txt missing, "
                          f"among the points tuning_0.txt to tuning_{max(numbered)}.txt")
    return [numbered[number] for number in sorted(numbered)]


def read_points(folder, judge=analyse):
    folder = Path(folder)
    if not folder.is_dir():
        raise TuningError(f"{folder}: missing")
    vm3, vcca, vccb = read_balance(folder / "tuning_balance.txt")
    return [judge(read_wave(path), vm3, vcca, vccb, path.name) for path in point_files(folder)]


def run(folder):
    return sweep(read_points(folder))


def report_points(ordered, out):
    for point in ordered:
        if point.steady:
            print(f"  {point.vctrl:.4f} V  {point.prf_mhz:10.4f} MHz  spread {point.spread:.2%}", file=out)
        else:
            print(f"  {point.vctrl:.4f} V  {point.kind}, {point.rises} full cycles in {point.window * 1e9:.1f} ns",
                  file=out)


def report(figures, ordered, reason, stop, out=None):
    out = out or sys.stdout
    report_points(ordered, out)
    if reason == "stopped":
        print(f"stop_v = {stop.vctrl:.6g}", file=out)
    elif reason == "slow":
        print(f"the ring still runs at {stop.vctrl:.4f} V, slower than the window measures, so its stop was "
              f"not held", file=out)
    else:
        print(f"the sweep ended below the {FLOOR_MHZ:g} MHz floor, so the stop was not held", file=out)
    for name, value in figures.items():
        if value is None:
            target = name.split("_")[1].replace("mhz", " MHz")
            print(f"{name} not reached: the steady points span {figures['prf_min_mhz']:.3f} to "
                  f"{figures['prf_max_mhz']:.3f} MHz, so no figure is given for {target}", file=out)
        else:
            print(f"{name} = {value:.6g}", file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--stop", action="store_true", help="judge the stop bench's points")
    arguments = parser.parse_args(argv)
    if not arguments.folder:
        print("tuning: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        if arguments.stop:
            figures, ordered = stop_sweep(read_points(arguments.folder, stop_point))
            report_points(ordered, sys.stdout)
            for point in ordered:
                if point.kind == "partial":
                    print(f"no full swing: {point.source}")
            for name, value in figures.items():
                print(f"{name} = {value:.6g}")
            return 0
        figures, ordered, reason, stop = run(arguments.folder)
    except TuningError as error:
        print(f"tuning: {error}", file=sys.stderr)
        return 1
    report(figures, ordered, reason, stop)
    return 0


if __name__ == "__main__":
    sys.exit(main())
