"""Square-law switching point of inv_ring_low from its devices' DC sweeps."""

import argparse
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
# The hand check is run as python3 benches/vm_hand.py, where viefold is not installed, so the
# clone's own package goes first on the path.
sys.path.insert(0, str(ROOT))
from viefold import spice  # noqa: E402

TEMPLATE = Path(__file__).with_name("iv_ring_low.sp")
NETLIST = ROOT / "ref/inv_ring_low.spice"
CELL = "inv_ring_low"
MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
SWEEPS = ("n_lin.txt", "p_lin.txt", "n_sat.txt", "p_sat.txt")
VDD = 1.2
SETTLED = 1e-3
ITERATIONS = 20

PARAMETERS = ("w", "l", "ng")


class HandError(ValueError):
    pass


# reference netlist
# netcompare's reader joins the fingers and drops ng, which the sweep deck needs, so the two
# devices are read here, and every line of the cell must be one of them.

def device(where, line):
    """Kind and size of one X line of a kit MOS: four nodes, the model, then w, l and ng."""
    try:
        names, parameters = spice.call(line)
    except ValueError as error:
        raise HandError(f"{where}: {line.split()[0]}: {error}") from None
    if not names or not names[0].lower().startswith("x") or len(names[0]) < 2:
        raise HandError(f"{where}: can't read '{line}' (only X lines of {' and '.join(MODELS.values())})")
    kinds = [kind for kind, model in MODELS.items() if model == names[-1].lower()]
    if not kinds:
        raise HandError(f"{where}: {names[0]} calls '{names[-1]}', which is not {' or '.join(MODELS.values())}")
    if len(names) != 6:
        raise HandError(f"{where}: {names[0]} has {len(names) - 2} nodes, not drain, gate, source and body")

    unknown = sorted(set(parameters) - set(PARAMETERS))
    if unknown:
        raise HandError(f"{where}: {names[0]} has {', '.join(unknown)}, which the sweep deck would drop")
    if "w" not in parameters or "l" not in parameters:
        raise HandError(f"{where}: {names[0]} lacks w or l")
    size = {"w": parameters["w"], "l": parameters["l"], "ng": parameters.get("ng", 1.0)}
    if not (1e-8 < size["w"] < 1e-3 and 1e-8 < size["l"] < 1e-3) or size["ng"] < 1 or size["ng"] != int(size["ng"]):
        raise HandError(f"{where}: {names[0]} has an impossible size {size}")
    size["ng"] = int(size["ng"])
    return kinds[0], size


def devices(path, cell, lines):
    """Sizes of the one NMOS and the one PMOS that the cell's lines hold."""
    found = {}
    for number, line in lines:
        where = f"{path}, line {number}"
        kind, size = device(where, line)
        if kind in found:
            raise HandError(f"{where}: more than one {MODELS[kind]} device")
        found[kind] = size
    for kind, model in MODELS.items():
        if kind not in found:
            raise HandError(f"{path}: {cell}: no {model} device")
    return found


def read_sizes(path=NETLIST, cell=CELL):
    try:
        body = spice.subcircuit(path, cell)
    except ValueError as error:
        raise HandError(str(error)) from None
    return devices(path, cell, body)


def render(sizes, template=TEMPLATE):
    fields = {}
    for kind, size in sizes.items():
        fields[f"{kind}_w"] = f"{size['w'] * 1e6:.6g}u"
        fields[f"{kind}_l"] = f"{size['l'] * 1e6:.6g}u"
        fields[f"{kind}_ng"] = str(size["ng"])
    return Path(template).read_text().format(**fields)


# sweeps

def sweep(path, pmos):
    """Gate drive, drain drive and drain current magnitude of one wrdata file."""
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise HandError(f"{path}: unreadable sweep ({error})") from None
    except OSError as error:
        raise HandError(f"{path}: cannot read the sweep ({error.strerror or error})") from None
    if data.shape[1] != 3 or len(data) < 10 or not np.all(np.isfinite(data)):
        raise HandError(f"{path}: not an ngspice sweep of gate voltage, drain voltage and current")
    gate, drain, current = data.T
    if pmos:
        return VDD - gate, VDD - drain, np.abs(current)
    return gate, drain, np.abs(current)


def ordered(drive, current):
    order = np.argsort(drive)
    return drive[order], current[order]


def threshold(drive, current, vds):
    """Linear extrapolation at the largest gm, less half the drain voltage."""
    drive, current = ordered(drive, current)
    gm = np.gradient(current, drive)
    peak = int(np.argmax(gm))
    return drive[peak] - current[peak] / gm[peak] - vds / 2


def linear_threshold(path, pmos):
    drive, drain, current = sweep(path, pmos)
    if np.ptp(drain) > 1e-9:
        raise HandError(f"{path}: the linear sweep must hold one drain voltage")
    return threshold(drive, current, drain[0])


def square_law_k(drive, drain, current, bias):
    """k = 2 (d sqrt(Id) / dV)^2 with gate and drain drive both at the bias."""
    levels = np.unique(np.round(drain, 6))
    if len(levels) < 2 or not levels[0] <= bias <= levels[-1]:
        raise HandError(f"drive {bias:.4f} V lies outside the swept drain biases {levels[0]:.3f} to {levels[-1]:.3f} V")
    upper = min(int(np.searchsorted(levels, bias)), len(levels) - 1)
    lower = max(upper - 1, 0)
    slopes = []
    for level in (levels[lower], levels[upper]):
        on_level = np.isclose(drain, level, atol=1e-6)
        gate, amps = ordered(drive[on_level], current[on_level])
        if len(gate) < 10 or not gate[0] <= bias <= gate[-1]:
            raise HandError(f"the sweep at {level:.3f} V on the drain does not cover a drive of {bias:.4f} V")
        slopes.append(np.interp(bias, gate, np.gradient(np.sqrt(amps), gate)))
    # between drain levels
    weight = 0.0 if upper == lower else (bias - levels[lower]) / (levels[upper] - levels[lower])
    slope = slopes[0] + weight * (slopes[1] - slopes[0])
    return 2 * slope ** 2


# switching point

def switching_point(vtn, vtp, kn, kp, vdd=VDD):
    ratio = np.sqrt(kn / kp)
    return (vdd - vtp + vtn * ratio) / (1 + ratio)


def settle(update, start, tolerance=SETTLED, limit=ITERATIONS):
    """Feed each VM back as the next bias until it moves less than the tolerance."""
    bias = start
    for count in range(1, limit + 1):
        vm = update(bias)
        move = vm - bias
        if abs(move) < tolerance:
            return bias, vm, count
        bias = vm
    raise HandError(f"VM still moved {move * 1e3:+.2f} mV after {limit} iterations")


def hand_vm(folder, limit=ITERATIONS):
    folder = Path(folder)
    vtn = linear_threshold(folder / "n_lin.txt", False)
    vtp = linear_threshold(folder / "p_lin.txt", True)
    n_sat = sweep(folder / "n_sat.txt", False)
    p_sat = sweep(folder / "p_sat.txt", True)

    def update(bias):
        return switching_point(vtn, vtp, square_law_k(*n_sat, bias), square_law_k(*p_sat, VDD - bias))

    bias, vm, count = settle(update, VDD / 2, limit=limit)
    return {"vtn": vtn, "vtp": vtp, "kn": square_law_k(*n_sat, bias), "kp": square_law_k(*p_sat, VDD - bias),
            "bias": bias, "vm": vm, "iterations": count}


# ngspice

def run(folder, sizes):
    if "PDK_ROOT" not in os.environ:
        raise HandError("PDK_ROOT is not set, so the kit's models cannot be found")
    if shutil.which("ngspice") is None:
        raise HandError("ngspice is not on the PATH")
    folder = Path(folder)
    shutil.copy(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit"), folder)
    (folder / TEMPLATE.name).write_text(render(sizes))
    environment = dict(os.environ, PDK="ihp-sg13g2")
    try:
        result = subprocess.run(["ngspice", "-b", TEMPLATE.name], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=300)
    except subprocess.TimeoutExpired:
        raise HandError("ngspice did not finish the sweeps within 300 s") from None
    if result.returncode != 0:
        raise HandError(f"ngspice exited with {result.returncode}: {result.stdout[-2000:]}{result.stderr[-2000:]}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--keep", type=Path, help="copy the written deck and its sweeps into this folder")
    args = parser.parse_args(argv)

    try:
        sizes = read_sizes()
        with tempfile.TemporaryDirectory() as folder:
            run(folder, sizes)
            figures = hand_vm(folder)
            if args.keep:
                args.keep.mkdir(parents=True, exist_ok=True)
                for name in (TEMPLATE.name, *SWEEPS):
                    shutil.copy(Path(folder, name), args.keep)
    except HandError as error:
        print(f"vm_hand: {error}", file=sys.stderr)
        return 1

    for kind, size in sizes.items():
        print(f"{kind}: w = {size['w'] * 1e6:g} um, l = {size['l'] * 1e6:g} um, ng = {size['ng']}")
    print(f"vtn = {figures['vtn']:.4f} V, vtp = {figures['vtp']:.4f} V")
    print(f"kn = {figures['kn'] * 1e6:.1f} uA/V^2, kp = {figures['kp'] * 1e6:.1f} uA/V^2")
    print(f"drains at {figures['bias']:.4f} V after {figures['iterations']} iterations")
    print(f"vm_hand = {figures['vm']:.4f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
