import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "vcro_sizing"))
import sizing  # noqa: E402
from sizing import SizingError  # noqa: E402

VDD = 1.2
PERIOD = 10e-9


def ring_wave(cycles, high=VDD, low=0.0, node4_per_cycle=1, period=PERIOD, current=0.0, points=400):
    time = np.linspace(0, cycles * period, cycles * points + 1)
    phase = 2 * np.pi * time / period
    node3 = low + (high - low) * (0.5 - 0.5 * np.cos(phase))
    node4 = 0.65 + 0.1 * np.sin(node4_per_cycle * phase)
    supply = {"ring": np.full_like(time, -current)}
    return time, node3, node4, supply


def test_period_and_cycles():
    result = sizing.measure(*ring_wave(12), VDD)
    assert result["prf_mhz"] == pytest.approx(100.0, rel=1e-4)
    assert result["full_swing"] and sizing.steady(result)
    assert result["node4_cycles"] == result["cycles"]


def test_one_edge_short_of_the_measured_periods_fails():
    # the rising edges fall a quarter period into each cycle, so 8.2 periods hold eight and 8.3 hold nine
    for cycles, ok in ((8.2, False), (8.3, True)):
        time = np.linspace(0, cycles * PERIOD, 4001)
        node3 = VDD * (0.5 - 0.5 * np.cos(2 * np.pi * time / PERIOD))
        node4 = 0.65 + 0.1 * np.sin(2 * np.pi * time / PERIOD)
        arguments = (time, node3, node4, {"ring": np.zeros_like(time)}, VDD)
        if ok:
            assert sizing.measure(*arguments)["cycles"] == sizing.MEASURED
        else:
            with pytest.raises(SizingError, match="rising edges"):
                sizing.measure(*arguments)


def test_full_swing_limits():
    assert not sizing.measure(*ring_wave(12, high=0.9 * VDD - 1e-3), VDD)["full_swing"]
    assert sizing.measure(*ring_wave(12, high=0.9 * VDD + 1e-3), VDD)["full_swing"]
    assert not sizing.measure(*ring_wave(12, low=0.1 * VDD + 1e-3), VDD)["full_swing"]
    assert sizing.measure(*ring_wave(12, low=0.1 * VDD - 1e-3), VDD)["full_swing"]


def test_node4_chatter_is_not_steady():
    result = sizing.measure(*ring_wave(12, node4_per_cycle=2), VDD)
    assert result["node4_cycles"] == 2 * result["cycles"]
    assert not sizing.steady(result)


def test_irregular_periods():
    def uneven(spread):
        # alternate periods of T and T (1 + s), whose spread over the mean is s / (1 + s / 2)
        step = spread / (1 - spread / 2)
        edges = np.cumsum([0] + [PERIOD * (1 + step * (index % 2)) for index in range(12)])
        time = np.linspace(0, edges[-1], 20001)
        phase = np.interp(time, edges, 2 * np.pi * np.arange(len(edges)))
        node3 = VDD * (0.5 + 0.5 * np.sin(phase))
        node4 = 0.65 + 0.1 * np.sin(phase - 1)
        return sizing.measure(time, node3, node4, {"ring": np.zeros_like(time)}, VDD)

    assert sizing.steady(uneven(0.0495))
    assert not sizing.steady(uneven(0.0505))


def test_energy_of_a_constant_current():
    result = sizing.measure(*ring_wave(12, current=25e-6), VDD)
    assert result["energy_pj"] == pytest.approx(VDD * 25e-6 * PERIOD * 1e12, rel=1e-3)
    assert result["share_pj"]["ring"] == result["energy_pj"]


def test_lowest_in_both_orders():
    fast = dict(sizing.measure(*ring_wave(12), VDD), vctrl=0.1)
    slow = dict(sizing.measure(*ring_wave(12, period=2 * PERIOD), VDD), vctrl=0.2)
    assert sizing.lowest([fast, slow])["vctrl"] == 0.2
    assert sizing.lowest([slow, fast])["vctrl"] == 0.2
    runt = dict(sizing.measure(*ring_wave(12, period=4 * PERIOD, high=1.0), VDD), vctrl=0.3)
    assert sizing.lowest([fast, runt, slow])["vctrl"] == 0.2
    with pytest.raises(SizingError):
        sizing.lowest([runt])


def test_worst_vm3_in_both_orders():
    assert sizing.worst_vm3({"tt": 0.64, "slow_cold": 0.61}) == ("slow_cold", 0.61)
    assert sizing.worst_vm3({"slow_cold": 0.61, "tt": 0.64}) == ("slow_cold", 0.61)
    with pytest.raises(SizingError):
        sizing.worst_vm3({})


def test_bad_time_axis():
    time, node3, node4, supply = ring_wave(12)
    time[5] = time[4]
    with pytest.raises(SizingError, match="time axis"):
        sizing.measure(time, node3, node4, supply, VDD)


def test_missing_and_garbled_waves(tmp_path):
    with pytest.raises(SizingError, match="missing"):
        sizing.read_wave(tmp_path / "ring.txt")
    header = " " + " ".join(sizing.COLUMNS) + "\n"
    rows = "".join(f"{index}e-12 1 1 0.6 -1e-6 0 0 0\n" for index in range(20))
    path = tmp_path / "ring.txt"
    path.write_text(header + rows)
    assert len(sizing.read_wave(path)["time"]) == 20
    path.write_text(header + rows + "19e-12 1 1 0.6 -1e-6 0 0 0\n")
    assert len(sizing.read_wave(path)["time"]) == 20
    path.write_text(header + rows + "2e-11 1 x 0.6 -1e-6 0 0 0\n")
    with pytest.raises(SizingError, match="garbled"):
        sizing.read_wave(path)
    path.write_text(header.replace("v(n3)", "v(n2)") + rows)
    with pytest.raises(SizingError, match="columns"):
        sizing.read_wave(path)


def test_printed_figure_must_be_there():
    assert sizing.printed("vm3                 =  6.4e-01\n", "vm3") == 0.64
    with pytest.raises(SizingError):
        sizing.printed("vm3 failed!\n", "vm3")


def test_unknown_c1():
    candidate = sizing.CANDIDATES["cells"]
    bad = sizing.Candidate("bad", candidate.high_n, candidate.high_p, candidate.m0,
                           candidate.low_n, candidate.low_p, c1="big")
    with pytest.raises(SizingError, match="C1"):
        bad.params()


def test_unknown_corner_file(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "analog"\n')
    with pytest.raises(SizingError, match="corner"):
        sizing.corners(path)
