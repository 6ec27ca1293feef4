"""Sizing runs of the ring oscillator on the kit's models (schematic only)."""

import argparse
import dataclasses
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
LIMITS = ROOT / "signoff/uwb_emitter.limits.toml"
RING = HERE / "ring.sp"
VM3 = HERE / "vm3.sp"

DISCARD = 3
MEASURED = 5
FULL_HIGH = 0.9
FULL_LOW = 0.1
REGULAR = 0.05
TARGET_MHZ = 100.0
FLOOR_MHZ = 5.0
STEP_V = 0.005
COARSE_V = 0.02
SEARCH_ITERATIONS = 12
SEARCH_TOLERANCE = 0.01
EXTENSIONS = 4
MISMATCH_GROUPS = ("mm_high", "mm_m0", "mm_low_n", "mm_low_p")
STOP_WINDOW = 2.5e-6

ERROR = re.compile(r"^\s*(error\b|fatal\b)|interrupted due to error|timestep too small|no such command|"
                   r"unable to open|undefined parameter|unknown model type|could not find|is not a valid", re.I | re.M)


class SizingError(RuntimeError):
    pass


# candidates

@dataclasses.dataclass(frozen=True)
class Device:
    fingers: int
    w: float
    l: float

    def area(self):
        return self.fingers * self.w * self.l

    def text(self):
        return f"{self.fingers} × {self.w:g} / {self.l:g}"


@dataclasses.dataclass(frozen=True)
class Candidate:
    name: str
    high_n: Device
    high_p: Device
    m0: Device
    low_n: Device
    low_p: Device
    c1: str = "none"

    def params(self):
        if self.c1 not in ("none", "mos", "mim"):
            raise SizingError(f"{self.name}: C1 is none, mos or mim, not {self.c1!r}")
        lines = []
        for key in ("high_n", "high_p", "m0", "low_n", "low_p"):
            device = getattr(self, key)
            lines.append(f".param {key}_f={device.fingers} {key}_w={device.w:g} {key}_l={device.l:g}")
        lines.append(f".param c1_mos={int(self.c1 == 'mos')} c1_mim={int(self.c1 == 'mim')}")
        lines.append(".param mm_high=1 mm_m0=1 mm_low_n=1 mm_low_p=1")
        return lines


CANDIDATES = {
    candidate.name: candidate for candidate in (
        # the cells as first drawn, with M0 at the plan's 20 / 0.2 um
        Candidate("cells", Device(1, 0.3, 0.13), Device(10, 3.0, 0.13), Device(1, 20.0, 0.2),
                  Device(1, 1.0, 4.0), Device(7, 2.0, 4.0)),
        # the review's ring: inverter 3 at 16 / 1 over 1 / 4 um
        Candidate("review", Device(1, 0.3, 0.13), Device(10, 3.0, 0.13), Device(1, 20.0, 0.2),
                  Device(1, 1.0, 4.0), Device(4, 4.0, 1.0)),
        # small inverters 1 and 2, M0 longer and in two fingers
        Candidate("lean", Device(1, 0.5, 0.13), Device(2, 1.0, 0.13), Device(2, 8.0, 0.4),
                  Device(1, 1.0, 4.0), Device(4, 4.0, 1.0)),
        # as lean, with more gate area on M0 and inverter 3's NMOS
        Candidate("lean_wide", Device(1, 0.5, 0.13), Device(2, 1.0, 0.13), Device(2, 10.0, 0.4),
                  Device(1, 1.5, 4.0), Device(4, 4.0, 1.0)),
        # as lean, with C1 as the MIM candidate
        Candidate("lean_mim", Device(1, 0.5, 0.13), Device(2, 1.0, 0.13), Device(2, 8.0, 0.4),
                  Device(1, 1.0, 4.0), Device(4, 4.0, 1.0), c1="mim"),
    )
}


# corners and kit models

def corners(path=LIMITS):
    table = tomllib.loads(Path(path).read_text())
    found = {entry["name"]: entry for entry in table.get("corner", [])}
    if not found:
        raise SizingError(f"{path}: no [[corner]] entries")
    return found


def header(corner, seed=None):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SizingError("PDK_ROOT is not set")
    folder = f"{root}/ihp-sg13g2/libs.tech/ngspice/models"
    end = "_mismatch" if seed else ""
    process = corner["process"]
    sections = {"MOSlv": f"mos_{process}{end}", "MOShv": f"mos_{process}{end}",
                "RES": f"res_{corner.get('res', 'typ')}{end}", "CAP": f"cap_{corner.get('cap', 'typ')}{end}",
                "HBT": f"hbt_{corner.get('hbt', 'typ')}{end}",
                "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}"}
    lines = [f".lib {folder}/corner{name}.lib {section}" for name, section in sections.items()]
    lines += [f".option seed={seed or 1}", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return lines


def spiceinit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SizingError("PDK_ROOT is not set")
    osdi = sorted(Path(root, "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise SizingError("the kit's OSDI models are missing")
    return ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in osdi]


# one ngspice run

def simulate(deck, folder, lines):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(spiceinit()) + "\n")
    (folder / "setup.spice").write_text("\n".join(lines) + "\n")
    for stale in folder.glob("*.txt"):
        stale.unlink()
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0 or ERROR.search(log):
        found = ERROR.search(log)
        raise SizingError(f"ngspice failed in {folder}: {found.group(0) if found else 'exit ' + str(result.returncode)}")
    return log


def printed(log, name):
    match = re.search(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)", log, re.M)
    if not match:
        raise SizingError(f"the log prints no {name}")
    return float(match.group(1))


# waveform measurement

COLUMNS = ["time", "v(n1)", "v(n3)", "v(n4)", "i(vcca1)", "i(vcca2)", "i(vcca3)", "i(vwell)"]
SUPPLIES = {"inv1": "i(vcca1)", "inv2": "i(vcca2)", "inv3": "i(vcca3)", "well": "i(vwell)"}


def read_wave(path):
    path = Path(path)
    if not path.exists():
        raise SizingError(f"{path} is missing")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if names != COLUMNS:
        raise SizingError(f"{path}: unexpected columns {names}")
    try:
        data = np.array([[float(value) for value in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise SizingError(f"{path}: garbled line ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names) or len(data) < 10:
        raise SizingError(f"{path}: too few or ragged rows")

    # ngspice can write a breakpoint twice, so the first of two equal times is dropped
    keep = np.append(data[1:, 0] != data[:-1, 0], True)
    data = data[keep]
    return {name: data[:, index] for index, name in enumerate(names)}


def currents(wave):
    return {part: wave[column] for part, column in SUPPLIES.items()}


def rising(time, value, level):
    below = value[:-1] < level
    above = value[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def measure(time, node3, node4, supply_currents, vdd):
    """PRF, full swing and VCCA energy over whole periods after the first three."""
    time = np.asarray(time, float)
    if len(time) < 10 or np.any(np.diff(time) <= 0):
        raise SizingError("the time axis is short or not increasing")
    edges = rising(time, np.asarray(node3, float), vdd / 2)
    if len(edges) < DISCARD + MEASURED + 1:
        raise SizingError(f"{len(edges)} rising edges of node 3, {DISCARD + MEASURED + 1} needed")
    edges = edges[DISCARD:]
    periods = np.diff(edges)
    prf = len(periods) / (edges[-1] - edges[0])
    start, stop = np.searchsorted(time, [edges[0], edges[-1]])
    window = slice(start, stop)

    swings = []
    for first, last in zip(edges[:-1], edges[1:]):
        inside = (time >= first) & (time <= last)
        swings.append((float(np.max(node3[inside])), float(np.min(node3[inside]))))
    full = all(high >= FULL_HIGH * vdd and low <= FULL_LOW * vdd for high, low in swings)

    # node 4 must make one full cycle for every regenerated edge
    level = (np.max(node4[window]) + np.min(node4[window])) / 2
    crossings = rising(time[window], np.asarray(node4, float)[window], level)

    energies = {}
    for part, current in supply_currents.items():
        power = -vdd * np.asarray(current, float)
        energies[part] = float(np.trapezoid(power[window], time[window]) / len(periods))
    return {
        "prf_mhz": prf / 1e6,
        "cycles": len(periods),
        "full_swing": full,
        "node4_cycles": len(crossings),
        "irregular": float((periods.max() - periods.min()) / periods.mean()),
        "node3_high": min(high for high, _ in swings),
        "node3_low": max(low for _, low in swings),
        "energy_pj": sum(energies.values()) * 1e12,
        "share_pj": {part: energy * 1e12 for part, energy in energies.items()},
    }


def steady(result):
    return (result["full_swing"] and result["node4_cycles"] == result["cycles"]
            and result["irregular"] <= REGULAR)


def lowest(results):
    """The steady result with the lowest PRF."""
    good = [result for result in results if steady(result)]
    if not good:
        raise SizingError("no steady full-swing result")
    return min(good, key=lambda result: result["prf_mhz"])


def worst_vm3(values):
    """The corner with the lowest VM3."""
    if not values:
        raise SizingError("no VM3 figures")
    return min(values.items(), key=lambda item: item[1])


# ring runs

class Runner:
    def __init__(self, out, candidate, corner_name, corner, seed=None, alone=None):
        self.out = Path(out)
        self.candidate = candidate
        self.corner_name = corner_name
        self.corner = corner
        self.seed = seed
        self.alone = alone
        self.count = 0

    def ring(self, vctrl, period_guess):
        """One steady-state run, lengthened until it holds enough periods, or None if the ring stops."""
        tstop = (DISCARD + MEASURED + 2.5) * period_guess
        for _ in range(EXTENSIONS):
            self.count += 1
            tag = f"s{self.seed}" if self.seed else "nom"
            if self.alone:
                tag += "_" + self.alone
            folder = self.out / self.candidate.name / self.corner_name / f"{tag}_{vctrl:.4f}"
            lines = header(self.corner, self.seed) + self.candidate.params()
            if self.alone:
                if self.alone not in MISMATCH_GROUPS:
                    raise SizingError(f"no mismatch group {self.alone}")
                lines.append(".param " + " ".join(f"{group}={int(group == self.alone)}" for group in MISMATCH_GROUPS))
            lines.append(f".param vctrl={vctrl:.6g} tstop={tstop:.6g}")
            simulate(RING, folder, lines)
            wave = read_wave(folder / "ring.txt")
            edges = rising(wave["time"], wave["v(n3)"], self.corner["vdd"] / 2)
            if len(edges) >= DISCARD + MEASURED + 1:
                result = measure(wave["time"], wave["v(n3)"], wave["v(n4)"], currents(wave), self.corner["vdd"])
                result["vctrl"] = vctrl
                result["tstop"] = tstop
                return result

            # too few edges: lengthen from the periods seen, or treat the ring as stopped
            if len(edges) >= 3:
                period = float(np.median(np.diff(edges[1:])))
                tstop = max(1.5 * tstop, (DISCARD + MEASURED + 2.5) * period + edges[0])
            elif len(edges) >= 1:
                tstop *= 4
            elif tstop < STOP_WINDOW:
                tstop = STOP_WINDOW
            else:
                return None
            if tstop > 2 * STOP_WINDOW:
                return None
        return None

    def search(self, target_mhz, low_v, high_v, low_mhz, high_mhz):
        """Control voltage for a PRF, by a secant on log PRF with a bracket."""
        result = None
        for _ in range(SEARCH_ITERATIONS):
            slope = (math.log(high_mhz) - math.log(low_mhz)) / (high_v - low_v)
            vctrl = low_v + (math.log(target_mhz) - math.log(low_mhz)) / slope
            vctrl = min(max(vctrl, low_v + 0.1 * (high_v - low_v)), high_v - 0.1 * (high_v - low_v))
            result = self.ring(vctrl, 1e-6 / target_mhz)
            if result is None:
                high_v, high_mhz = vctrl, high_mhz / 2
                continue
            if abs(result["prf_mhz"] / target_mhz - 1) <= SEARCH_TOLERANCE:
                return result
            if result["prf_mhz"] > target_mhz:
                low_v, low_mhz = vctrl, result["prf_mhz"]
            else:
                high_v, high_mhz = vctrl, result["prf_mhz"]
        raise SizingError(f"{self.candidate.name} at {self.corner_name}: no {target_mhz} MHz point in "
                          f"{SEARCH_ITERATIONS} runs")


def study(out, candidate, corner_name, corner, seeds):
    runner = Runner(out, candidate, corner_name, corner)
    summary = {"candidate": candidate.name, "corner": corner_name}

    # PRF at VCTRL = 0
    top = runner.ring(0.0, 3e-9)
    if top is None:
        raise SizingError(f"{candidate.name} at {corner_name}: no oscillation at VCTRL = 0")
    summary["prf_max_mhz"] = top["prf_mhz"]
    summary["steady_at_0"] = steady(top)

    # coarse sweep down to the 100 MHz region, then the 100 MHz point
    points = [top]
    if top["prf_mhz"] <= TARGET_MHZ:
        summary["vctrl_100_v"] = None
        summary["runs"] = runner.count
        summary["end"] = f"no {TARGET_MHZ:g} MHz setting, as the ring is slower at VCTRL = 0"
        return summary
    vctrl = 0.0
    while points[-1] is not None and points[-1]["prf_mhz"] > TARGET_MHZ:
        vctrl += COARSE_V * 2
        points.append(runner.ring(vctrl, 1e-6 / max(points[-1]["prf_mhz"] / 2, 1)))
        if vctrl > corner["vdd"]:
            raise SizingError(f"{candidate.name} at {corner_name}: PRF never fell to {TARGET_MHZ} MHz")
    above = points[-2]
    below = points[-1] or {"vctrl": vctrl, "prf_mhz": TARGET_MHZ / 10}
    middle = runner.search(TARGET_MHZ, above["vctrl"], below["vctrl"], above["prf_mhz"], below["prf_mhz"])
    summary["vctrl_100_v"] = middle["vctrl"]
    summary["energy_100_pj"] = middle["energy_pj"]
    summary["share_100_pj"] = middle["share_pj"]
    summary["steady_at_100"] = steady(middle)

    # the low end, coarse then in 5 mV steps, until the ring stops, loses full swing or passes the floor
    sweep = [middle]
    vctrl = middle["vctrl"]
    step = COARSE_V
    while True:
        previous = sweep[-1]
        if step == COARSE_V and previous["prf_mhz"] < 4 * 10:
            step = STEP_V
        vctrl += step
        result = runner.ring(vctrl, 1e-6 / previous["prf_mhz"] * 2)
        if result is None or not steady(result):
            summary["end"] = "stopped" if result is None else "not steady"
            summary["end_vctrl_v"] = vctrl
            break
        sweep.append(result)
        if result["prf_mhz"] < FLOOR_MHZ:
            summary["end"] = f"below {FLOOR_MHZ:g} MHz"
            summary["end_vctrl_v"] = vctrl
            break
    low = lowest(sweep)
    summary["prf_min_mhz"] = low["prf_mhz"]
    summary["vctrl_min_v"] = low["vctrl"]
    summary["sweep"] = [(point["vctrl"], point["prf_mhz"]) for point in points + sweep if point]

    # mismatch at the 100 MHz setting
    if seeds:
        values = []
        for seed in range(1, seeds + 1):
            sample = Runner(out, candidate, corner_name, corner, seed).ring(middle["vctrl"], 1e-8)
            if sample is None or not steady(sample):
                raise SizingError(f"{candidate.name} at {corner_name}: seed {seed} gave no steady ring")
            values.append(sample["prf_mhz"])
        summary["mc_prf_mhz"] = values
        summary["sigma_over_mean"] = float(np.std(values, ddof=1) / np.mean(values))
    summary["runs"] = runner.count
    return summary


def vm3(out, candidate, corner_name, corner):
    folder = Path(out) / candidate.name / corner_name / "vm3"
    log = simulate(VM3, folder, header(corner) + candidate.params())
    return printed(log, "vm3"), printed(log, "icross_a"), printed(log, "vm_high")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("candidates", nargs="+")
    parser.add_argument("--corner", action="append", required=True)
    parser.add_argument("--seeds", type=int, default=0)
    parser.add_argument("--vm3-only", action="store_true")
    parser.add_argument("--zero-only", action="store_true", help="only the run at VCTRL = 0")
    parser.add_argument("--out", default=str(ROOT / "build/vcro_sizing"))
    parser.add_argument("--json")
    arguments = parser.parse_args(argv)

    table = corners()
    summaries = []
    for name in arguments.candidates:
        if name not in CANDIDATES:
            raise SizingError(f"unknown candidate {name}")
        candidate = CANDIDATES[name]
        areas = {key: getattr(candidate, key).area() for key in ("m0", "low_n", "low_p")}
        for corner_name in arguments.corner:
            if corner_name not in table:
                raise SizingError(f"unknown corner {corner_name}")
            corner = table[corner_name]
            level, current, high = vm3(arguments.out, candidate, corner_name, corner)
            summary = {"candidate": name, "corner": corner_name}
            if arguments.zero_only:
                top = Runner(arguments.out, candidate, corner_name, corner).ring(0.0, 3e-9)
                if top is None:
                    raise SizingError(f"{name} at {corner_name}: no oscillation at VCTRL = 0")
                summary.update(prf_max_mhz=top["prf_mhz"], steady_at_0=steady(top), energy_0_pj=top["energy_pj"])
            elif not arguments.vm3_only:
                summary = study(arguments.out, candidate, corner_name, corner, arguments.seeds)
            summary.update(vm3_v=level, icross_ua=current * 1e6, vm_high_v=high, areas_um2=areas)
            print(json.dumps({key: value for key, value in summary.items() if key not in ("sweep", "mc_prf_mhz")}),
                  flush=True)
            summaries.append(summary)
    if arguments.json:
        Path(arguments.json).write_text(json.dumps(summaries, indent=1))


if __name__ == "__main__":
    try:
        main()
    except SizingError as error:
        sys.exit(f"sizing: {error}")
