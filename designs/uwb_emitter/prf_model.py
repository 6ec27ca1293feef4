"""Hand model of the vcro's PRF against VCTRL, from DC sweeps of M0 at each corner."""

import argparse
import dataclasses
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
# signoff runs the m0_dc bench with the system python3, where viefold is not installed, so the
# clone's own package goes first on the path.
sys.path.insert(0, str(ROOT))
from viefold import spice  # noqa: E402

LIMITS = ROOT / "signoff/uwb_emitter.limits.toml"
POINTS_DECK = ROOT / "benches/prf_points.sp"
SWEEP_DECK = ROOT / "benches/m0_dc.sp"
SWEEPS = ROOT / "build/signoff/uwb_emitter.sim.m0_dc/spec/m0_dc"
OUT = ROOT / "build/prf_model"
CELLS = ("vcro", "inv_x1", "mimcap_3x3")

# Surface potential term of the body effect, held rather than fitted because the sweep
# covers only 0 to 0.8 V of VSB, where a free 2 phi_F trades against gamma.
PHI = 0.8

# The square law is fitted where the discharge runs, between the currents of the 200 MHz and
# the 10 MHz settings, and weighted by 1 / sqrt(I) so that the error is relative.
WINDOW_A = (1e-6, 100e-6)
FIT_LOW_V = 0.55
FIT_HIGH_MARGIN_V = 0.05
FIT_MIN_POINTS = 4

# Node 4 creeps through VM3 at high VCTRL, so inverter 3 answers late. The delay to node 3's
# rise is scaled by the cube root of M0's current at VM3, which matched the tt runs from 0.2 to
# 0.33 V to 15 %, where the half power of a linear ramp into an inverter was off by 2.4 times.
RISE_POWER = 1 / 3

INTEGRATION_POINTS = 2001
RAMP_MARGIN_V = 0.02
DISCARD = 3
MEASURED = 5
TARGETS_MHZ = (200.0, 100.0, 10.0)
SEARCH_TOLERANCE = 0.02
SEARCH_RUNS = 4
LENGTHENINGS = 3
MAX_TSTOP = 2e-6

SIM_ERROR = re.compile(r"^\s*(error\b|fatal\b)|interrupted due to error|timestep too small|no such command|"
                       r"unable to open|undefined parameter|unknown model type|could not find|is not a valid",
                       re.I | re.M)


class ModelError(RuntimeError):
    pass


# sweep files

def number_rows(path, lines, first):
    """Rows of plain numbers, as wrdata and echo write them; any other line is refused."""
    rows = []
    for number, line in enumerate(lines, first):
        try:
            rows.append([float(value) for value in line.split()])
        except ValueError:
            raise ModelError(f"{path}:{number}: {line.strip()!r} is not a row of numbers") from None
        if not rows[-1]:
            raise ModelError(f"{path}:{number}: blank line")
    return rows


def read_columns(path, names, minimum=10):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ModelError(f"{path}: cannot read ({error.strerror or error})") from None
    if not lines:
        raise ModelError(f"{path}: empty")
    found = [name.lower() for name in lines[0].split()]
    if found != [name.lower() for name in names]:
        raise ModelError(f"{path}: columns {' '.join(found) or '(none)'}, expected {' '.join(names)}")
    rows = number_rows(path, lines[1:], 2)
    if len(rows) < minimum or any(len(row) != len(names) for row in rows):
        raise ModelError(f"{path}: {len(rows)} rows, ragged or fewer than {minimum}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: holds a value that is not finite")
    return data


def read_sweep(folder):
    data = read_columns(Path(folder) / "m0_dc.txt", ["v-sweep", "v(n4)", "v(vctrl)", "i(Vn3)"], minimum=100)
    source, gate, current = data[:, 1], data[:, 2], data[:, 3]
    if np.any(current < -1e-9):
        raise ModelError(f"{folder}/m0_dc.txt: M0 sources current into node 3's supply, so the sweep is wired wrongly")
    return source, gate, np.abs(current)


def read_m0_capacitance(folder):
    path = Path(folder) / "m0_cap.txt"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ModelError(f"{path}: cannot read ({error.strerror or error})") from None
    rows = number_rows(path, lines, 1)
    if any(len(row) != 3 for row in rows):
        raise ModelError(f"{path}: not rows of source voltage, gate voltage and capacitance")
    data = np.array(rows, ndmin=2)
    if data.shape[1:] != (3,) or len(data) < 4 or not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: not rows of source voltage, gate voltage and capacitance")
    sources = np.unique(np.round(data[:, 0], 6))
    gates = np.unique(np.round(data[:, 1], 6))
    if len(sources) * len(gates) != len(data) or len(sources) < 2 or len(gates) < 2:
        raise ModelError(f"{path}: the points do not form a full grid of source and gate voltages")
    order = np.lexsort((data[:, 1], data[:, 0]))
    grid = data[order, 2].reshape(len(sources), len(gates))
    if np.any(grid <= 0):
        raise ModelError(f"{path}: a capacitance is zero or negative")
    return sources, gates, grid


def read_load_capacitance(folder):
    """C(V) of inverter 3 and its load from the current of the falling ramp."""
    path = Path(folder) / "load_cap.txt"
    data = read_columns(path, ["time", "v(n4_load)", "v(n1_load)", "i(Vramp)"])
    time, voltage, current = data[:, 0], data[:, 1], data[:, 3]
    keep = np.append(np.diff(time) > 0, True)
    time, voltage, current = time[keep], voltage[keep], current[keep]
    slope = np.gradient(voltage, time)
    if slope.min() >= 0:
        raise ModelError(f"{path}: node 4 never falls")
    # the ramp's corners are left out, where the slope is only half there
    falling = (slope < 0.5 * slope.min()) & (voltage > voltage.min() + RAMP_MARGIN_V) & \
        (voltage < voltage.max() - RAMP_MARGIN_V)
    if falling.sum() < 10:
        raise ModelError(f"{path}: node 4 never falls steadily")
    capacitance = current[falling] / -slope[falling]
    if np.any(capacitance <= 0):
        raise ModelError(f"{path}: the ramp's current gives a negative capacitance")
    order = np.argsort(voltage[falling])
    return voltage[falling][order], capacitance[order]


def switching_point(folder):
    data = read_columns(Path(folder) / "inv3_dc.txt", ["v-sweep", "v(n1_load)"])
    vin, vout = data[:, 0], data[:, 1]
    difference = vout - vin
    index = np.nonzero((difference[:-1] > 0) & (difference[1:] <= 0))[0]
    if len(index) == 0:
        raise ModelError(f"{folder}/inv3_dc.txt: inverter 3's output never crosses its input")
    first = index[0]
    fraction = difference[first] / (difference[first] - difference[first + 1])
    return float(vin[first] + fraction * (vin[first + 1] - vin[first]))


# square law with the body effect

@dataclasses.dataclass(frozen=True)
class Device:
    k: float
    vt0: float
    gamma: float
    vdd: float
    phi: float = PHI

    def threshold(self, source):
        vsb = np.clip(self.vdd - np.asarray(source, float), 0, None)
        return self.vt0 + self.gamma * (np.sqrt(self.phi + vsb) - math.sqrt(self.phi))

    def overdrive(self, source, vctrl):
        return np.asarray(source, float) - vctrl - self.threshold(source)

    def current(self, source, vctrl):
        return self.k / 2 * np.clip(self.overdrive(source, vctrl), 0, None) ** 2


def fit_level(drive, current, window=WINDOW_A):
    """Threshold and k of one source level, from sqrt(I) against VSG inside the window."""
    inside = (current >= window[0]) & (current <= window[1])
    if inside.sum() < FIT_MIN_POINTS:
        raise ModelError(f"{inside.sum()} points between {window[0] * 1e6:g} and {window[1] * 1e6:g} uA, "
                         f"{FIT_MIN_POINTS} needed")
    root = np.sqrt(current[inside])
    weight = 1 / root
    matrix = np.column_stack([drive[inside], np.ones(inside.sum())]) * weight[:, None]
    slope, offset = np.linalg.lstsq(matrix, root * weight, rcond=None)[0]
    if slope <= 0:
        raise ModelError("sqrt(I) falls as VSG rises")
    return -offset / slope, 2 * slope ** 2


def fit_device(source, gate, current, vdd, window=WINDOW_A):
    levels = np.unique(np.round(source, 6))
    levels = levels[(levels >= FIT_LOW_V - 1e-9) & (levels <= vdd - FIT_HIGH_MARGIN_V + 1e-9)]
    if len(levels) < 3:
        raise ModelError(f"the sweep holds {len(levels)} source levels between {FIT_LOW_V} and "
                         f"{vdd - FIT_HIGH_MARGIN_V:.2f} V, 3 needed")
    table = []
    for level in levels:
        on_level = np.isclose(source, level, atol=1e-6)
        try:
            vt, k = fit_level(level - gate[on_level], current[on_level], window)
        except ModelError as error:
            raise ModelError(f"source at {level:.3f} V: {error}") from None
        table.append((float(level), float(vt), float(k)))
    levels, thresholds, ks = map(np.array, zip(*table))
    body = np.sqrt(PHI + vdd - levels) - math.sqrt(PHI)
    vt0, gamma = np.linalg.lstsq(np.column_stack([np.ones_like(body), body]), thresholds, rcond=None)[0]
    return Device(k=float(np.mean(ks)), vt0=float(vt0), gamma=float(gamma), vdd=vdd), table


# node 4

@dataclasses.dataclass(frozen=True)
class Node4:
    load_v: np.ndarray
    load_f: np.ndarray
    m0_sources: np.ndarray
    m0_gates: np.ndarray
    m0_grid: np.ndarray

    def capacitance(self, voltage, vctrl):
        voltage = np.asarray(voltage, float)
        column = np.array([np.interp(vctrl, self.m0_gates, row) for row in self.m0_grid])
        return np.interp(voltage, self.load_v, self.load_f) + np.interp(voltage, self.m0_sources, column)


# the period

@dataclasses.dataclass(frozen=True)
class Calibration:
    """One simulated ring point: node 4's peak and the short phase, split at node 3's rise."""
    vctrl: float
    peak_v: float
    rise_s: float
    rest_s: float
    prf_mhz: float = float("nan")


class Stall(ModelError):
    pass


@dataclasses.dataclass(frozen=True)
class Model:
    device: Device
    node4: Node4
    vm3: float
    calibration: Calibration

    def stall_v(self):
        return float(self.vm3 - self.device.threshold(self.vm3))

    def check(self, vctrl):
        if self.device.overdrive(self.vm3, vctrl) <= 0:
            raise Stall(f"VCTRL {vctrl:.4f} V is past the stall point {self.stall_v():.4f} V: M0 has no overdrive "
                        f"left at VM3 = {self.vm3:.4f} V, so the ring gives no PRF")

    def discharge_s(self, vctrl, points=INTEGRATION_POINTS):
        """T2: the integral of C dV / I(M0) from node 4's peak down to VM3."""
        self.check(vctrl)
        top = self.calibration.peak_v
        if top <= self.vm3:
            raise ModelError(f"node 4's peak {top:.4f} V is not above VM3 {self.vm3:.4f} V")
        # squared spacing puts the points where the current is smallest
        voltage = self.vm3 + (top - self.vm3) * np.linspace(0, 1, points) ** 2
        integrand = self.node4.capacitance(voltage, vctrl) / self.device.current(voltage, vctrl)
        return float(np.trapezoid(integrand, voltage))

    def short_phase_s(self, vctrl):
        """T1, with the delay to node 3's rise scaled from the calibration point."""
        self.check(vctrl)
        ratio = self.device.current(self.vm3, self.calibration.vctrl) / self.device.current(self.vm3, vctrl)
        return self.calibration.rest_s + self.calibration.rise_s * ratio ** RISE_POWER

    def prf_mhz(self, vctrl):
        return 1e-6 / (self.short_phase_s(vctrl) + self.discharge_s(vctrl))

    def setting_v(self, target_mhz, iterations=60):
        """VCTRL that gives a PRF, by bisection between 0 V and the stall point."""
        low, high = 0.0, self.stall_v()
        if high <= 0:
            raise Stall(f"the stall point {high:.4f} V is at or below 0 V")
        if self.prf_mhz(low) < target_mhz:
            raise ModelError(f"{self.prf_mhz(low):.1f} MHz at VCTRL = 0 V, below {target_mhz:g} MHz")
        for _ in range(iterations):
            middle = (low + high) / 2
            if self.prf_mhz(middle) > target_mhz:
                low = middle
            else:
                high = middle
        return (low + high) / 2


def load_model(folder, vdd, calibration, window=WINDOW_A):
    device, _ = fit_device(*read_sweep(folder), vdd, window)
    load_v, load_f = read_load_capacitance(folder)
    node4 = Node4(load_v, load_f, *read_m0_capacitance(folder))
    return Model(device, node4, switching_point(folder), calibration)


# ring waveforms

def crossings(time, value, level, rising):
    before, after = value[:-1], value[1:]
    if rising:
        index = np.nonzero((before < level) & (after >= level))[0]
    else:
        index = np.nonzero((before > level) & (after <= level))[0]
    fraction = (level - before[index]) / (after[index] - before[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def measure_ring(time, node3, node4, vm3, vdd, vctrl=0.0):
    """PRF, node 4's peak and the split of the short phase over whole periods after the first three."""
    time, node3, node4 = (np.asarray(array, float) for array in (time, node3, node4))
    if len(time) < 10 or np.any(np.diff(time) < 0):
        raise ModelError("the time axis is short or runs backwards")
    keep = np.append(np.diff(time) > 0, True)
    time, node3, node4 = time[keep], node3[keep], node4[keep]
    edges = crossings(time, node3, vdd / 2, True)
    if len(edges) < DISCARD + MEASURED + 1:
        raise ModelError(f"{len(edges)} rising edges of node 3, {DISCARD + MEASURED + 1} needed")
    edges = edges[DISCARD:]
    falls = crossings(time, node4, vm3, False)
    peaks, rises, discharges = [], [], []
    for first, last in zip(edges[:-1], edges[1:]):
        inside = (time >= first) & (time < last)
        top = int(np.argmax(np.where(inside, node4, -np.inf)))
        after = falls[(falls > time[top]) & (falls < last)]
        # near the stall node 4 creeps through VM3 with the supply's ripple on it, so the first
        # crossing ends the discharge
        if len(after) == 0:
            raise ModelError(f"node 4 does not fall through VM3 between node 3's edges at "
                             f"{first * 1e9:.3f} and {last * 1e9:.3f} ns")
        peaks.append(node4[top])
        discharges.append(after[0] - time[top])
        rises.append(last - after[0])
    period = (edges[-1] - edges[0]) / (len(edges) - 1)
    discharge = float(np.mean(discharges))
    rise = float(np.mean(rises))
    return Calibration(vctrl=vctrl, peak_v=float(np.mean(peaks)), rise_s=rise,
                       rest_s=float(period - discharge - rise), prf_mhz=1e-6 / period)


# ngspice

def corners(path=LIMITS):
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ModelError(f"{path}: cannot read the corners ({error})") from None
    found = {entry["name"]: entry for entry in table.get("corner", [])}
    if not found:
        raise ModelError(f"{path}: no [[corner]] entries")
    return found


def header(corner):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ModelError("PDK_ROOT is not set, so the kit's models cannot be found")
    models = f"{root}/ihp-sg13g2/libs.tech/ngspice/models"
    process = corner["process"]
    sections = {"MOSlv": f"mos_{process}", "MOShv": f"mos_{process}", "RES": f"res_{corner.get('res', 'typ')}",
                "CAP": f"cap_{corner.get('cap', 'typ')}", "HBT": f"hbt_{corner.get('hbt', 'typ')}",
                "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}"}
    lines = [f".lib {models}/corner{name}.lib {section}" for name, section in sections.items()]
    return lines + [f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]


def spiceinit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ModelError("PDK_ROOT is not set")
    osdi = sorted(Path(root, "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise ModelError("the kit's OSDI models are missing")
    return ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in osdi]


def cell_netlists(folder):
    text = []
    for cell in CELLS:
        path = Path(folder) / f"{cell}.spice"
        if not path.exists():
            raise ModelError(f"{path} is missing")
        text.append(path.read_text())
    return "\n".join(text)


def run_ngspice(folder, deck):
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    log = result.stdout + result.stderr
    (folder / deck).with_suffix(".log").write_text(log)
    found = SIM_ERROR.search(log)
    if result.returncode != 0 or found:
        raise ModelError(f"ngspice failed in {folder}: {found.group(0) if found else 'exit ' + str(result.returncode)}")


def ring_run(folder, corner, vctrl, tstop, cells):
    if shutil.which("ngspice") is None:
        raise ModelError("ngspice is not on the PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = POINTS_DECK.read_text().splitlines()
    lines = [deck[0]] + header(corner) + [".include cells.spice", f".param vctrl={vctrl:.6g} tstop={tstop:.6g}"]
    (folder / "cells.spice").write_text(cells)
    (folder / "run.sp").write_text("\n".join(lines + deck[1:]) + "\n")
    (folder / ".spiceinit").write_text("\n".join(spiceinit()) + "\n")
    (folder / "prf_points.txt").unlink(missing_ok=True)
    run_ngspice(folder, "run.sp")
    data = read_columns(folder / "prf_points.txt", ["time", "v(n3)", "v(xvcro.n4)", "v(vctrl)"])
    return data[:, 0], data[:, 1], data[:, 2]


def simulate(folder, corner, vctrl, guess_mhz, vm3, cells):
    """One settled ring point, lengthened while it holds too few periods."""
    tstop = (DISCARD + MEASURED + 2.5) / (guess_mhz * 1e6)
    for _ in range(LENGTHENINGS + 1):
        time, node3, node4 = ring_run(folder, corner, vctrl, min(tstop, MAX_TSTOP), cells)
        try:
            return measure_ring(time, node3, node4, vm3, corner["vdd"], vctrl)
        except ModelError:
            if tstop >= MAX_TSTOP:
                raise
            tstop *= 2.5
    return measure_ring(time, node3, node4, vm3, corner["vdd"], vctrl)


# tuning bench

def tuning_figures(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"{path}: cannot read the tuning bench's log ({error.strerror or error})") from None
    figures = {}
    for name in ("prf_max_mhz", "vctrl_200mhz_v", "vctrl_100mhz_v", "vctrl_10mhz_v"):
        match = re.search(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)
        if not match:
            raise ModelError(f"{path}: the tuning bench printed no {name}")
        figures[name] = float(match.group(1))
    return figures


# sizes from the vcro netlist

# netcompare's reader refuses the parasitic capacitors of an extracted netlist and joins the
# fingers, whose count the sweep deck needs, so the cell is read here, and every line of it
# must be a kit device, a resistor or a capacitor.
MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
MODELS_NAME = {kind: model for model, kind in MODELS.items()}
NODES = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "cap_cmim": 2, "rppd": 3}

# device role: (kind, net on the gate, net on one channel end)
ROLES = {"m0": ("p", "vctrl", "n4"), "n3": ("n", "n4", "n1"), "p3": ("p", "n4", "n1"),
         "n1": ("n", "n1", "n2"), "p1": ("p", "n1", "n2")}


def net(name):
    # extracted pieces of a net are NET__n, and x1/n is x1_n
    return name.lower().split("__")[0]


def transistor(where, line):
    """Kind, drain, gate, source and (w, l, ng) of a kit MOS line; None for any other device."""
    tokens = re.sub(r"\s*=\s*", "=", line).split()
    head = tokens[0].lower()
    if head[0] in "rc" and len(tokens[0]) > 1:
        if len(tokens) != 4 or "=" in line:
            raise ModelError(f"{where}: can't read '{line}' (a resistor or capacitor takes two nodes and a value)")
        try:
            spice.value(tokens[3])
        except ValueError as error:
            raise ModelError(f"{where}: {tokens[0]}: {error}") from None
        return None
    try:
        names, parameters = spice.call(line)
    except ValueError as error:
        raise ModelError(f"{where}: {line.split()[0]}: {error}") from None
    if not names or head[0] != "x" or len(tokens[0]) < 2:
        raise ModelError(f"{where}: can't read '{line}' (only X calls of kit devices, R and C)")
    model = names[-1].lower()
    if model not in NODES:
        raise ModelError(f"{where}: {tokens[0]} calls '{names[-1]}', which is not one of the kit devices "
                         f"{', '.join(NODES)}")
    if len(names) - 2 != NODES[model]:
        raise ModelError(f"{where}: {tokens[0]} has {len(names) - 2} nodes, {model} takes {NODES[model]}")

    if model not in MODELS:
        return None
    if "w" not in parameters or "l" not in parameters:
        raise ModelError(f"{where}: {tokens[0]} lacks w or l")
    if "m" in parameters:
        raise ModelError(f"{where}: {tokens[0]} has m, which the sweep deck would drop")
    width, length, fingers = parameters["w"], parameters["l"], parameters.get("ng", 1.0)
    if width <= 0 or length <= 0 or fingers < 1 or fingers != int(fingers):
        raise ModelError(f"{where}: {tokens[0]} has an impossible size w={width:g}, l={length:g}, ng={fingers:g}")
    drain, gate, source = (net(name) for name in names[1:4])
    return MODELS[model], drain, gate, source, (width, length, int(fingers))


def vcro_sizes(path):
    """Width, length and fingers of M0, inverter 3 and inverter 1, with split fingers merged."""
    try:
        body = spice.subcircuit(path, "vcro")
    except ValueError as error:
        raise ModelError(str(error)) from None
    found = {role: [] for role in ROLES}
    for number, line in body:
        device = transistor(f"{path}, line {number}", line)
        if device is None:
            continue
        kind, drain, gate, source, size = device
        for role, (role_kind, gate_net, end) in ROLES.items():
            if kind == role_kind and gate == gate_net and end in (drain, source):
                found[role].append(size)

    sizes = {}
    for role, parts in found.items():
        kind, gate_net, end = ROLES[role]
        if not parts:
            raise ModelError(f"{path}: no {MODELS_NAME[kind]} with its gate on {gate_net.upper()} and a channel "
                             f"end on {end.upper()}")
        lengths = {round(length * 1e9) for _, length, _ in parts}
        if len(lengths) != 1:
            raise ModelError(f"{path}: the {role} devices have unequal lengths")
        sizes[role] = (sum(width for width, _, _ in parts), parts[0][1], sum(ng for _, _, ng in parts))
    return sizes


def size_params(sizes):
    words = []
    for role, (width, length, fingers) in sizes.items():
        words += [f"{role}_w={width * 1e6:.6g}u", f"{role}_l={length * 1e6:.6g}u", f"{role}_ng={fingers}"]
    return ".param " + " ".join(words)


def bench(folder, header_path, netlist, vdd):
    """The m0_dc bench: sweeps at the drawn sizes, then the fitted figures."""
    if shutil.which("ngspice") is None:
        raise ModelError("ngspice is not on the PATH")
    folder = Path(folder)
    sizes = vcro_sizes(netlist)
    deck = SWEEP_DECK.read_text().splitlines()
    lines = [deck[0], f".include {header_path}", size_params(sizes)] + deck[1:]
    (folder / "m0_dc.sp").write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text("\n".join(spiceinit()) + "\n")
    for stale in ("m0_dc.txt", "m0_cap.txt", "inv3_dc.txt", "load_cap.txt"):
        (folder / stale).unlink(missing_ok=True)
    run_ngspice(folder, "m0_dc.sp")
    for role, (width, length, fingers) in sizes.items():
        print(f"{role}: w = {width * 1e6:g} um, l = {length * 1e6:g} um, ng = {fingers}")
    print_fit(folder, vdd)


# commands

def print_fit(folder, vdd):
    device, table = fit_device(*read_sweep(folder), vdd)
    vm3 = switching_point(folder)
    node4 = Node4(*read_load_capacitance(folder), *read_m0_capacitance(folder))
    print(f"vm3_v = {vm3:.4f}")
    print(f"k_ma_v2 = {device.k * 1e3:.4f}")
    print(f"vtp0_v = {device.vt0:.4f}")
    print(f"gamma_sqrt_v = {device.gamma:.4f}")
    print(f"vtp_vm3_v = {float(device.threshold(vm3)):.4f}")
    print(f"stall_v = {float(vm3 - device.threshold(vm3)):.4f}")
    print(f"c4_vm3_ff = {float(node4.capacitance(vm3, 0.0)) * 1e15:.2f}")
    print(f"c4_top_ff = {float(node4.capacitance(vdd - 0.05, 0.0)) * 1e15:.2f}")
    return device, table


def curve(model, step=0.025):
    rows = []
    vctrl = 0.0
    while True:
        try:
            rows.append((vctrl, model.prf_mhz(vctrl)))
        except Stall:
            rows.append((vctrl, None))
            break
        vctrl = round(vctrl + step, 6)
    return rows


def corner_run(name, corner, sweeps, cells, out, tuning):
    folder = Path(sweeps) / name
    vm3 = switching_point(folder)
    calibration = simulate(Path(out) / name / "v0.0000", corner, 0.0, 300.0, vm3, cells)
    model = load_model(folder, corner["vdd"], calibration)
    device = model.device

    # against the tuning bench once it exists, else against our own points
    points = []
    if tuning:
        figures = tuning_figures(Path(tuning) / name / "run.log")
        points.append((0.0, figures["prf_max_mhz"]))
        for target in TARGETS_MHZ:
            points.append((figures[f"vctrl_{target:g}mhz_v"], target))
    else:
        points.append((0.0, calibration.prf_mhz))
        for target in TARGETS_MHZ:
            vctrl = model.setting_v(target)
            result = simulate(Path(out) / name / f"v{vctrl:.4f}", corner, vctrl, target, vm3, cells)
            points.append((vctrl, result.prf_mhz))
            if target == 100.0:
                points.append(search_100(model, name, corner, vctrl, result.prf_mhz, vm3, cells, out))

    report = {"corner": name, "k_ma_v2": device.k * 1e3, "vtp0_v": device.vt0, "gamma_sqrt_v": device.gamma,
              "vm3_v": vm3, "stall_v": model.stall_v(), "vtp_vm3_v": float(device.threshold(vm3)),
              "calibration": dataclasses.asdict(calibration), "points": [], "curve": curve(model)}
    for vctrl, simulated in points:
        try:
            predicted = model.prf_mhz(vctrl)
        except Stall:
            predicted = None
        report["points"].append({"vctrl_v": vctrl, "simulated_mhz": simulated, "model_mhz": predicted})
    return report


def search_100(model, name, corner, vctrl, prf, vm3, cells, out):
    """The simulated 100 MHz setting, by a secant on log PRF started from the model's slope."""
    slope = (math.log(model.prf_mhz(vctrl + 0.005)) - math.log(model.prf_mhz(vctrl))) / 0.005
    for _ in range(SEARCH_RUNS):
        if abs(prf / 100.0 - 1) <= SEARCH_TOLERANCE:
            return vctrl, prf
        step = (math.log(100.0) - math.log(prf)) / slope
        step = max(min(step, 0.05), -0.05)
        result = simulate(Path(out) / name / f"v{vctrl + step:.4f}", corner, vctrl + step, 100.0, vm3, cells)
        slope = (math.log(result.prf_mhz) - math.log(prf)) / step
        vctrl, prf = vctrl + step, result.prf_mhz
    if abs(prf / 100.0 - 1) > SEARCH_TOLERANCE:
        raise ModelError(f"{name}: no simulated 100 MHz setting within {SEARCH_RUNS} runs (last {prf:.1f} MHz "
                         f"at {vctrl:.4f} V)")
    return vctrl, prf


def print_report(report):
    print(f"{report['corner']}: k = {report['k_ma_v2']:.3f} mA/V^2, |Vtp| = {report['vtp0_v']:.4f} V + "
          f"{report['gamma_sqrt_v']:.4f} (sqrt({PHI} + VSB) - sqrt({PHI})), VM3 = {report['vm3_v']:.4f} V, "
          f"|Vtp| at VM3 = {report['vtp_vm3_v']:.4f} V, stall at {report['stall_v']:.4f} V")
    calibration = report["calibration"]
    print(f"  at 0 V: node-4 peak {calibration['peak_v']:.4f} V, rise delay {calibration['rise_s'] * 1e9:.3f} ns, "
          f"rest of T1 {calibration['rest_s'] * 1e9:.3f} ns")
    print("  VCTRL (V)   model (MHz)   simulated (MHz)   model / simulated")
    for point in report["points"]:
        model = point["model_mhz"]
        text = "no PRF" if model is None else f"{model:.1f}"
        ratio = "" if model is None else f"{model / point['simulated_mhz']:.3f}"
        print(f"  {point['vctrl_v']:9.4f}   {text:>11}   {point['simulated_mhz']:15.1f}   {ratio:>17}")
    print("  model curve: " + ", ".join(f"{vctrl:.3f} V {'stall' if prf is None else f'{prf:.1f}'}"
                                        for vctrl, prf in report["curve"]))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    fit = commands.add_parser("fit", help="fit k and |Vtp| to one corner's m0_dc run and print them")
    fit.add_argument("folder", nargs="?", type=Path, default=os.environ.get("SIGNOFF_DIR"))
    fit.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.2")))
    run = commands.add_parser("bench", help="run the m0_dc sweeps for signoff and print the fitted figures")
    run.add_argument("--folder", type=Path, default=os.environ.get("SIGNOFF_DIR"))
    run.add_argument("--header", type=Path, default=os.environ.get("SIGNOFF_HEADER"))
    run.add_argument("--netlist", type=Path, default=os.environ.get("SIGNOFF_NETLIST"))
    run.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.2")))
    compare = commands.add_parser("compare", help="the model's PRF beside the simulated one at each corner")
    compare.add_argument("--corner", action="append")
    compare.add_argument("--sweeps", type=Path, default=SWEEPS)
    compare.add_argument("--cells", type=Path, default=ROOT / "ref")
    compare.add_argument("--tuning", type=Path, help="folder of the tuning bench's runs, one per corner")
    compare.add_argument("--out", type=Path, default=OUT)
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "fit":
            if arguments.folder is None:
                raise ModelError("no folder given and SIGNOFF_DIR is not set")
            print_fit(arguments.folder, arguments.vdd)
            return 0
        if arguments.command == "bench":
            if None in (arguments.folder, arguments.header, arguments.netlist):
                raise ModelError("the bench needs SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST")
            bench(arguments.folder, arguments.header, arguments.netlist, arguments.vdd)
            return 0
        table = corners()
        names = arguments.corner or list(table)
        unknown = sorted(set(names) - set(table))
        if unknown:
            raise ModelError(f"unknown corner {', '.join(unknown)}")
        cells = cell_netlists(arguments.cells)
        for name in names:
            report = corner_run(name, table[name], arguments.sweeps, cells, arguments.out, arguments.tuning)
            arguments.out.mkdir(parents=True, exist_ok=True)
            (arguments.out / f"{name}.json").write_text(json.dumps(report, indent=1))
            print_report(report)
    except ModelError as error:
        print(f"prf_model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
