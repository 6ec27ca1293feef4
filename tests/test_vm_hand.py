import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("vm_hand", ROOT / "benches/vm_hand.py")
vm_hand = importlib.util.module_from_spec(spec)
spec.loader.exec_module(vm_hand)


def write_sweep(path, gate, current):
    rows = np.column_stack([gate, gate, current])
    np.savetxt(path, rows, header="v-sweep v(g) i(vd)", comments="")


def square_law(drive, vt, k, vds=None):
    on = np.clip(drive - vt, 0, None)
    if vds is None:
        return k / 2 * on ** 2
    return k * np.where(on > vds, on * vds - vds ** 2 / 2, on ** 2 / 2)


def make_device(folder, name, vt, k, pmos):
    gate = np.linspace(0, 1.2, 1201)
    drive = 1.2 - gate if pmos else gate
    write_sweep(folder / f"{name}_lin.txt", gate, -square_law(drive, vt, k, vds=0.05) if pmos else square_law(drive, vt, k, vds=0.05))
    write_sweep(folder / f"{name}_sat.txt", gate, square_law(drive, vt, k))


def test_square_law_devices_give_back_their_parameters(tmp_path):
    make_device(tmp_path, "n", 0.30, 100e-6, False)
    make_device(tmp_path, "p", 0.40, 300e-6, True)
    figures = vm_hand.hand_vm(tmp_path, 0.64)
    assert figures["vtn"] == pytest.approx(0.30, abs=2e-3)
    assert figures["vtp"] == pytest.approx(0.40, abs=2e-3)
    assert figures["kn"] == pytest.approx(100e-6, rel=0.01)
    assert figures["kp"] == pytest.approx(300e-6, rel=0.01)


def test_switching_point_of_matched_pair_is_midway():
    assert vm_hand.switching_point(0.3, 0.3, 1e-4, 1e-4) == pytest.approx(0.6)


def test_stronger_side_pulls_the_switching_point_both_orders():
    strong_n = vm_hand.switching_point(0.3, 0.3, 4e-4, 1e-4)
    strong_p = vm_hand.switching_point(0.3, 0.3, 1e-4, 4e-4)
    assert strong_n == pytest.approx((1.2 - 0.3 + 0.6) / 3)
    assert strong_p == pytest.approx((1.2 - 0.3 + 0.15) / 1.5)
    assert strong_n < 0.6 < strong_p


def test_missing_sweep_fails(tmp_path):
    make_device(tmp_path, "n", 0.30, 100e-6, False)
    with pytest.raises(OSError):
        vm_hand.hand_vm(tmp_path, 0.64)


def test_garbled_sweep_fails(tmp_path):
    make_device(tmp_path, "n", 0.30, 100e-6, False)
    make_device(tmp_path, "p", 0.40, 300e-6, True)
    (tmp_path / "p_sat.txt").write_text("v-sweep v(g) i(vd)\n0.1 0.1 nan\n")
    with pytest.raises(ValueError):
        vm_hand.hand_vm(tmp_path, 0.64)
