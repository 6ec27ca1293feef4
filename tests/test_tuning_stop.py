from pathlib import Path

import pytest

from viefold import tuning

CASES = Path(__file__).resolve().parent / "cases/tuning"

WINDOW = tuning.STOP_WINDOW


def running(vctrl, prf_mhz=None):
    if prf_mhz is None:
        return tuning.Point(vctrl, "slow", rises=3, window=WINDOW)
    return tuning.Point(vctrl, "steady", prf_mhz=prf_mhz, period=1e-6 / prf_mhz, rises=9)


def quiet(vctrl, window=WINDOW):
    return tuning.Point(vctrl, "stopped", window=window)


def sweep(top=0.48, gap=0.005, window=WINDOW):
    points = [running(round(0.02 * n, 6), 300.0 - 10 * n) for n in range(int(round(top / 0.02)))]
    points += [running(top), quiet(top + 0.02), quiet(round(top + gap, 6), window)]
    return points


def test_stop_and_the_point_below():
    figures, ordered = tuning.stop_sweep(sweep())
    assert figures == {"stop_v": pytest.approx(0.485), "below_stop_v": pytest.approx(0.48), "partial_points": 0}
    assert [point.vctrl for point in ordered] == sorted(point.vctrl for point in ordered)


@pytest.mark.parametrize("gap, passes", [(0.005, True), (0.0051, False)])
def test_bracket_just_past_5_mv(gap, passes):
    if passes:
        tuning.stop_sweep(sweep(gap=gap))
    else:
        with pytest.raises(tuning.TuningError, match="between the last running point and the stop"):
            tuning.stop_sweep(sweep(gap=gap))


@pytest.mark.parametrize("window, passes", [(WINDOW, True), (0.998 * WINDOW, False)])
def test_quiet_window_just_past_2_us(window, passes):
    if passes:
        tuning.stop_sweep(sweep(window=window))
    else:
        with pytest.raises(tuning.TuningError, match="was held for"):
            tuning.stop_sweep(sweep(window=window))


@pytest.mark.parametrize("order", [1, -1])
def test_running_again_above_the_stop_fails_in_either_order(order):
    points = sweep() + [running(0.52)]
    with pytest.raises(tuning.TuningError, match="runs again at 0.5200 V"):
        tuning.stop_sweep(points[::order])


def test_no_quiet_point_fails():
    with pytest.raises(tuning.TuningError, match="still runs at 0.4800 V"):
        tuning.stop_sweep(sweep()[:-2])


def test_quiet_at_zero_fails():
    with pytest.raises(tuning.TuningError, match="no pulse at VCTRL 0 V"):
        tuning.stop_sweep([quiet(0.0), quiet(0.02)])


def test_no_point_at_zero_fails():
    with pytest.raises(tuning.TuningError, match="no point at VCTRL 0 V"):
        tuning.stop_sweep(sweep()[1:])


def test_quiet_twice_at_one_vctrl_passes():
    figures, _ = tuning.stop_sweep(sweep() + [quiet(0.485)])
    assert figures["stop_v"] == pytest.approx(0.485)


@pytest.mark.parametrize("order", [1, -1])
def test_quiet_and_running_at_one_vctrl_fail_in_either_order(order):
    points = sweep()
    points[-1:] = [quiet(0.485), running(0.485)][::order]
    with pytest.raises(tuning.TuningError, match="disagree at VCTRL 0.485000 V"):
        tuning.stop_sweep(points)


def test_stop_folder_without_files_fails(tmp_path, capsys):
    assert tuning.main([str(tmp_path), "--stop"]) == 1
    assert "missing" in capsys.readouterr().err


def test_stop_folder_with_only_the_balance_point_fails(tmp_path, capsys):
    (tmp_path / "tuning_balance.txt").write_text((CASES / "sweep_stop/tuning_balance.txt").read_text())
    assert tuning.main([str(tmp_path), "--stop"]) == 1
    assert "no waveform files" in capsys.readouterr().err


def partial(vctrl):
    return tuning.Point(vctrl, "partial", window=WINDOW, source="runt")


@pytest.mark.parametrize("order", [1, -1])
def test_partial_points_count_as_running_and_as_misses(order):
    points = sweep()[:-4] + [partial(0.48), partial(0.46), quiet(0.5), quiet(0.485)]
    figures, _ = tuning.stop_sweep(points[::order])
    assert figures["partial_points"] == 2
    assert figures["lowest_partial_v"] == pytest.approx(0.46)
    assert figures["below_stop_v"] == pytest.approx(0.48)


def test_runt_wave_is_a_partial_point():
    wave = tuning.read_wave(CASES / "runt.txt")
    point = tuning.stop_point(wave, 0.73, 1.2, 1.2, "runt.txt")
    assert point.kind == "partial"
    assert "runt.txt" in point.source


def test_garbled_wave_still_fails(tmp_path):
    (tmp_path / "tuning_balance.txt").write_text((CASES / "sweep_stop/tuning_balance.txt").read_text())
    (tmp_path / "tuning_0.txt").write_text((CASES / "garbled.txt").read_text())
    with pytest.raises(tuning.TuningError, match="garbled"):
        tuning.read_points(tmp_path, tuning.stop_point)
