"""Square-law switching point of inv_ring_low from its devices' DC sweeps."""

import argparse
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

DECK = Path(__file__).with_name("iv_ring_low.sp")
VDD = 1.2
LINEAR_VDS = 0.05


def sweep(path, pmos):
    """Gate drive and drain current magnitude, ordered by drive."""
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] < 3 or len(data) < 10 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: not an ngspice sweep of gate voltage and drain current")
    gate, current = data[:, 1], np.abs(data[:, 2])
    drive = VDD - gate if pmos else gate
    order = np.argsort(drive)
    return drive[order], current[order]


def threshold(drive, current, vds=LINEAR_VDS):
    """Linear extrapolation at the largest gm, less half the drain voltage."""
    gm = np.gradient(current, drive)
    peak = int(np.argmax(gm))
    return drive[peak] - current[peak] / gm[peak] - vds / 2


def square_law_k(drive, current, bias):
    """k = 2 (d sqrt(Id) / dV)^2 in saturation at the given drive."""
    slope = np.interp(bias, drive, np.gradient(np.sqrt(current), drive))
    return 2 * slope ** 2


def switching_point(vtn, vtp, kn, kp, vdd=VDD):
    ratio = np.sqrt(kn / kp)
    return (vdd - vtp + vtn * ratio) / (1 + ratio)


def hand_vm(folder, vm_bias):
    figures = {}
    for name, pmos, bias in (("n", False, vm_bias), ("p", True, VDD - vm_bias)):
        figures[f"vt{name}"] = threshold(*sweep(Path(folder, f"{name}_lin.txt"), pmos))
        figures[f"k{name}"] = square_law_k(*sweep(Path(folder, f"{name}_sat.txt"), pmos), bias)
    figures["vm"] = switching_point(figures["vtn"], figures["vtp"], figures["kn"], figures["kp"])
    return figures


def run(folder):
    shutil.copy(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit"), folder)
    shutil.copy(DECK, folder)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, env=environment, check=True,
                   stdout=subprocess.DEVNULL, timeout=300)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bias", type=float, default=0.64, help="drain bias of the saturation sweeps, V")
    args = parser.parse_args(argv)
    with tempfile.TemporaryDirectory() as folder:
        run(folder)
        figures = hand_vm(folder, args.bias)
    print(f"vtn = {figures['vtn']:.4f} V, vtp = {figures['vtp']:.4f} V")
    print(f"kn = {figures['kn'] * 1e6:.1f} uA/V^2, kp = {figures['kp'] * 1e6:.1f} uA/V^2")
    print(f"vm_hand = {figures['vm']:.4f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
