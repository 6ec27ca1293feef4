"""Writes the synthetic tuning-bench waveforms in this folder: python3 tests/cases/tuning/make_cases.py"""

import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
VCCA = 1.2
VCCB = 1.2
VM3 = 0.73
HIGH = 1.16
LOW = 0.01
PEAK = 0.3
DIP = 0.005
DUTY = 0.3
COLUMNS = ("time", "v(n3)", "v(xvcro.n4)", "v(n3_regen)", "v(vctrl_dac)")


class Wave:
    """Piecewise-linear node 3, node 4 and regenerated node, sampled at every corner point."""

    def __init__(self):
        self.knots = {"n3": [], "n4": [], "regen": []}

    def add(self, name, *points):
        self.knots[name].extend(points)

    def sample(self, vctrl):
        times = sorted({t for points in self.knots.values() for t, _ in points})
        columns = [np.array(times)]
        for name in ("n3", "n4", "regen"):
            points = sorted(self.knots[name])
            columns.append(np.interp(times, [t for t, _ in points], [v for _, v in points]))
        columns.append(np.full(len(times), vctrl))
        return np.column_stack(columns)


def ring(periods, vctrl=0.3, highs=None, lows=None, runt_after=None, skip_regen=None, stuck_node4=None,
         back=DIP, start_dip=False, trailing=False, tail=0.4, tops=None, bottoms=None, peaks=None,
         runt_top=0.7, runt_regen=True):
    """A ring whose node 3 rises fully at the end of each period.

    highs and lows give node 3's top and bottom for each cycle, runt_after puts a node-3 runt to
    runt_top after that cycle, with a regenerated glitch unless runt_regen is false, skip_regen drops
    one regenerated edge, and stuck_node4 keeps node 4 from returning to VM3 before that cycle's rise. start_dip pulls node 4 through VM3 for a
    moment when node 3 first falls, as the extracted ring does. trailing ends the run on a regenerated
    edge whose node-3 rise has not reached 90 % of VCCA yet. tops and bottoms give the regenerated
    node's level before and after each cycle's fall, and peaks node 4's top after each rise."""
    count = len(periods)
    highs = highs or [HIGH] * (count + 1)
    lows = lows or [LOW] * (count + 1)
    tops = tops or [VCCB] * (count + 1)
    bottoms = bottoms or [0.0] * count
    peaks = peaks or [VM3 + PEAK] * count
    edge = 0.02 * min(periods)
    wave = Wave()

    # start-up from node 4 at 0 V: node 3 high, then its first fall
    fall = DUTY * periods[0]
    wave.add("n3", (0.0, highs[0]), (fall - edge, highs[0]), (fall + edge, lows[0]))
    wave.add("regen", (0.0, 0.0), (fall, 0.0), (fall + edge, tops[0]))
    wave.add("n4", (0.0, 0.0), (fall, VM3 + PEAK))
    if start_dip:
        wave.add("n4", (fall + edge, VM3 - 0.03), (fall + 3 * edge, VM3 + 0.03))
    rise = periods[0]
    for number in range(count):
        period = periods[number + 1] if number + 1 < count else periods[-1]
        low_before = lows[number]
        high = highs[number + 1]
        after = lows[number + 1]
        bottom = VM3 + 0.02 if stuck_node4 == number else VM3 - back
        wave.add("n4", (rise - edge, bottom), (rise + 2 * edge, peaks[number]))
        wave.add("n3", (rise - edge, low_before), (rise + edge, high),
                 (rise + DUTY * period - edge, high), (rise + DUTY * period + edge, after))
        if skip_regen != number:
            wave.add("regen", (rise - 0.5 * edge, tops[number]), (rise + 0.5 * edge, bottoms[number]),
                     (rise + DUTY * period + 0.5 * edge, bottoms[number]),
                     (rise + DUTY * period + 1.5 * edge, tops[number + 1]))
        if runt_after == number:
            bump = rise + 0.6 * period
            wave.add("n3", (bump - edge, after), (bump, runt_top), (bump + edge, after))
            if runt_regen:
                wave.add("regen", (bump - 0.5 * edge, VCCB), (bump, 0.0), (bump + 0.5 * edge, VCCB))
        if number + 1 < count:
            rise += periods[number + 1]
    end = rise + tail * periods[-1]
    if trailing:
        following = rise + periods[-1]
        end = following + 0.5 * edge
        wave.add("n4", (following - edge, VM3 - back), (end, VM3))
        wave.add("n3", (following - edge, lows[-1]), (end, 0.85 * VCCA))
        wave.add("regen", (following - 0.5 * edge, tops[-1]), (following + 0.5 * edge, 0.0), (end, 0.0))
        return wave.sample(vctrl)
    wave.add("n4", (end, VM3 + 0.5 * PEAK))
    wave.add("n3", (end, lows[-1]))
    wave.add("regen", (end, tops[-1]))
    return wave.sample(vctrl)


def steady(prf_mhz, vctrl, cycles=11, **options):
    return ring([1e-6 / prf_mhz] * cycles, vctrl=vctrl, **options)


def stop(window, vctrl, rest=VM3 + 0.03):
    """Node 3 falls once at start-up and stays low while node 4 hangs above VM3."""
    fall = 0.05 * window
    wave = Wave()
    wave.add("n3", (0.0, HIGH), (fall, HIGH), (1.02 * fall, LOW), (window, LOW))
    wave.add("regen", (0.0, 0.0), (fall, 0.0), (1.02 * fall, VCCB), (window, VCCB))
    wave.add("n4", (0.0, 0.0), (fall, VM3 + PEAK), (window, rest))
    wave.add("n3", *[(t, LOW) for t in np.linspace(2 * fall, window, 40)])
    return wave.sample(vctrl)


def stop_bump(window, vctrl):
    """A stop whose node 3 leaves the low rail to 0.2 V, above 10 % of VCCA but short of the mid level."""
    wave = stop(window, vctrl)
    bump = 0.6 * window
    rows = [list(row) for row in wave if not bump - 0.02 * window < row[0] < bump + 0.02 * window]
    rows += [[bump - 0.01 * window, LOW, VM3 + 0.1, VCCB, vctrl], [bump, 0.2, VM3 + 0.1, VCCB, vctrl],
             [bump + 0.01 * window, LOW, VM3 + 0.1, VCCB, vctrl]]
    return np.array(sorted(rows))


def chatter(window, vctrl, frequency=400e6, top=0.68):
    """Node 3 between the rail and 0.68 V at 400 MHz, with no full swing."""
    start = 0.3 * window
    rows = [list(row) for row in stop(window, vctrl) if row[0] < start]
    t = start
    while t < window:
        rows.append([t, LOW, VM3 + 0.02, VCCB, vctrl])
        rows.append([t + 0.5 / frequency, top, VM3 + 0.02, 0.0, vctrl])
        t += 1 / frequency
    rows.append([window, LOW, VM3 + 0.02, VCCB, vctrl])
    return np.array(rows)


def write(path, data):
    lines = [" " + "  ".join(f"{name:<16}" for name in COLUMNS)]
    lines += [" " + "  ".join(f"{value: .9e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")


def balance(folder, vm3=VM3):
    (folder / "tuning_balance.txt").write_text(
        " vcca_probe        v(xvcro.n4)       v(vcca_probe)     v(vccb_probe)\n"
        f" {VCCA:.10e}  {vm3:.10e}  {VCCA:.10e}  {VCCB:.10e}\n")


# a sweep: coarse steps while the PRF stays above 80 MHz, then 5 mV steps to the stop
GOOD_SWEEP = [(0.00, 400.0), (0.02, 300.0), (0.04, 200.0), (0.06, 120.0), (0.08, 49.0)] + \
    [(round(0.06 + 0.005 * step, 3), 120.0 * 0.8 ** step) for step in range(1, 13)]
STOP_AT = 0.125


def sweep(folder, waves):
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("tuning_*.txt"):
        old.unlink()
    balance(folder)
    for index, wave in enumerate(waves):
        write(folder / f"tuning_{index}.txt", wave)


def main():
    # single points
    write(HERE / "clean.txt", steady(50.0, 0.3))
    write(HERE / "runt.txt", steady(50.0, 0.3, runt_after=5))
    write(HERE / "missing_regen.txt", steady(50.0, 0.3, skip_regen=6))
    write(HERE / "node4_stuck.txt", steady(50.0, 0.3, stuck_node4=6))
    write(HERE / "chatter.txt", chatter(200e-9, 0.3))
    write(HERE / "stop_clean.txt", stop(500e-9, 0.3))
    write(HERE / "stop_bump.txt", stop_bump(500e-9, 0.3))
    write(HERE / "slow.txt", steady(50.0, 0.3, cycles=5))

    # just past each level of a full swing, in both directions
    highs_under = [HIGH] * 6 + [0.895 * VCCA] + [HIGH] * 5
    highs_over = [HIGH] * 6 + [0.905 * VCCA] + [HIGH] * 5
    lows_over = [LOW] * 6 + [0.105 * VCCA] + [LOW] * 5
    lows_under = [LOW] * 6 + [0.095 * VCCA] + [LOW] * 5
    write(HERE / "high_just_under.txt", steady(50.0, 0.3, highs=highs_under))
    write(HERE / "high_just_over.txt", steady(50.0, 0.3, highs=highs_over))
    write(HERE / "low_just_over.txt", steady(50.0, 0.3, lows=lows_over))
    write(HERE / "low_just_under.txt", steady(50.0, 0.3, lows=lows_under))

    # node 4 back to 1 mV under and over VM3
    write(HERE / "node4_back_just_under.txt", steady(50.0, 0.3, back=0.001))
    write(HERE / "node4_back_just_over.txt", steady(50.0, 0.3, back=-0.001))

    # node 4 peaking 49 and 51 mV above VM3 after one rise
    for name, rise in (("node4_rise_just_under.txt", 0.049), ("node4_rise_just_over.txt", 0.051)):
        write(HERE / name, steady(50.0, 0.3, peaks=[VM3 + PEAK] * 6 + [VM3 + rise] + [VM3 + PEAK] * 4))

    # the regenerated node dipping to 0.39 and 0.41 of VCCB, and back up to 0.59 and 0.61 of VCCB
    for name, level in (("regen_low_just_under.txt", 0.39), ("regen_low_just_over.txt", 0.41)):
        write(HERE / name, steady(50.0, 0.3, bottoms=[0.0] * 6 + [level * VCCB] + [0.0] * 4))
    for name, level in (("regen_high_just_over.txt", 0.61), ("regen_high_just_under.txt", 0.59)):
        write(HERE / name, steady(50.0, 0.3, tops=[VCCB] * 6 + [level * VCCB] + [VCCB] * 5))

    # a runt of node 3 to 0.49 and 0.51 of VCCA that the regenerating inverter does not follow
    for name, top in (("mid_just_under.txt", 0.49), ("mid_just_over.txt", 0.51)):
        write(HERE / name, steady(50.0, 0.3, runt_after=5, runt_top=top * VCCA, runt_regen=False))

    # 8 and 9 full rises, so 4 and 5 periods after the 3 discarded
    write(HERE / "rises_8.txt", steady(50.0, 0.3, cycles=8))
    write(HERE / "rises_9.txt", steady(50.0, 0.3, cycles=9))

    write(HERE / "start_dip.txt", steady(50.0, 0.3, start_dip=True))
    write(HERE / "trailing_edge.txt", steady(50.0, 0.3, trailing=True))

    # period spread of 4.9 % and 5.1 % over the measured periods
    base = 20e-9
    for name, spread in (("spread_just_under.txt", 0.049), ("spread_just_over.txt", 0.051)):
        periods = [base] * 4 + [base * (1 + spread)] + [base] * 6
        write(HERE / name, ring(periods, vctrl=0.3))

    # a period 20 % long, the last discarded one and the first measured one
    for name, slow in (("discard_last.txt", 3), ("discard_next.txt", 4)):
        periods = [base] * 11
        periods[slow] = 1.2 * base
        write(HERE / name, ring(periods, vctrl=0.3))

    # broken files
    (HERE / "empty.txt").write_text("")
    text = (HERE / "clean.txt").read_text().splitlines()
    text[5] = text[5].replace("e-", "x-", 1)
    (HERE / "garbled.txt").write_text("\n".join(text) + "\n")
    ragged = (HERE / "clean.txt").read_text().splitlines()
    ragged[7] = " ".join(ragged[7].split()[:-1])
    (HERE / "ragged.txt").write_text("\n".join(ragged) + "\n")
    lines = (HERE / "clean.txt").read_text().splitlines()
    broken = {
        "comment_row.txt": lines[:6] + ["*" + lines[6]] + lines[7:],
        "error_line.txt": lines + ["*** ERROR: the table ends here"],
        "comment_first.txt": ["* vcro tuning point"] + lines,
        "blank_line.txt": lines[:6] + [""] + lines[6:],
        "no_names.txt": lines[1:],
        "doubled_column.txt": [lines[0].replace("v(n3_regen)", "v(n3)      ")] + lines[1:],
        "nan.txt": lines[:6] + [lines[6].replace(lines[6].split()[1], "nan", 1)] + lines[7:],
    }
    for name, text in broken.items():
        (HERE / name).write_text("\n".join(text) + "\n")

    # a whole sweep that ends at a stop
    last_period = 1e-6 / GOOD_SWEEP[-1][1]
    sweep(HERE / "sweep_stop", [steady(prf, vctrl) for vctrl, prf in GOOD_SWEEP] +
          [stop(10.5 * last_period, STOP_AT)])
    return 0


if __name__ == "__main__":
    sys.exit(main())
