import shutil
from pathlib import Path

import pytest

from viefold import tuning

CASES = Path(__file__).resolve().parent / "cases/tuning"
VM3, VCCA, VCCB = 0.73, 1.2, 1.2


def point(name):
    return tuning.analyse(tuning.read_wave(CASES / name), VM3, VCCA, VCCB, name)


def steady(vctrl, prf_mhz):
    return tuning.Point(vctrl, "steady", prf_mhz=prf_mhz, period=1e-6 / prf_mhz, rises=11)


def stopped(vctrl, window):
    return tuning.Point(vctrl, "stopped", window=window)


def ladder(top=0.06, prf=120.0, steps=12, ratio=0.8, step=0.005):
    points = [steady(0.0, 400.0), steady(0.02, 300.0), steady(0.04, 200.0), steady(top, prf)]
    points += [steady(round(top + step * n, 6), prf * ratio ** n) for n in range(1, steps + 1)]
    return points


def stop_after(points, periods=10.5, gap=0.005):
    last = points[-1]
    return points + [stopped(round(last.vctrl + gap, 6), periods * last.period)]


# one point

def test_clean_wave_gives_its_prf():
    result = point("clean.txt")
    assert result.kind == "steady"
    assert result.prf_mhz == pytest.approx(50.0, rel=1e-6)
    assert result.spread < 1e-6


def test_runt_is_not_counted_and_fails_the_matching():
    wave = tuning.read_wave(CASES / "runt.txt")
    entries = tuning.bands(wave["time"], wave["v(n3)"], 0.1 * VCCA, 0.9 * VCCA)
    assert sum(1 for _, band, first in entries if band == "high" and not first) == 11
    with pytest.raises(tuning.TuningError, match="2 regenerated edges"):
        point("runt.txt")


@pytest.mark.parametrize("name, missing", [("missing_regen.txt", "0 regenerated edges"),
                                           ("node4_stuck.txt", "0 returns of node 4")])
def test_edges_that_do_not_match_node4_fail(name, missing):
    with pytest.raises(tuning.TuningError, match=missing):
        point(name)


def test_chatter_band_fails():
    with pytest.raises(tuning.TuningError, match="runt"):
        point("chatter.txt")


def test_start_up_dip_of_node4_passes():
    assert point("start_dip.txt").kind == "steady"


def test_run_ending_on_a_regenerated_edge_passes():
    result = point("trailing_edge.txt")
    assert result.kind == "steady" and result.rises == 11


def test_clean_stop_and_slow_end():
    assert point("stop_clean.txt").kind == "stopped"
    assert point("slow.txt").kind == "slow"


def test_stop_fails_when_node3_leaves_its_rail():
    with pytest.raises(tuning.TuningError, match="left its rail"):
        point("stop_bump.txt")


@pytest.mark.parametrize("name, says", [
    ("high_just_over.txt", None), ("high_just_under.txt", "2 regenerated edges"),
    ("low_just_under.txt", None), ("low_just_over.txt", "2 regenerated edges"),
    ("spread_just_under.txt", None), ("spread_just_over.txt", "period spread 5.06%"),
    ("node4_back_just_under.txt", None), ("node4_back_just_over.txt", "0 returns of node 4"),
    ("node4_rise_just_over.txt", None), ("node4_rise_just_under.txt", "cycle 8 .* 0 returns of node 4"),
    ("regen_low_just_under.txt", None), ("regen_low_just_over.txt", "cycle 7 .* 0 regenerated edges"),
    ("regen_high_just_over.txt", None), ("regen_high_just_under.txt", "cycle 7 .* 0 regenerated edges"),
    ("mid_just_under.txt", None), ("mid_just_over.txt", "runt at 131.992 ns"),
    ("discard_last.txt", None), ("discard_next.txt", "period spread 19.44%"),
])
def test_just_past_each_level(name, says):
    if says is None:
        result = point(name)
        assert result.kind == "steady" and result.rises == 11
    else:
        with pytest.raises(tuning.TuningError, match=says):
            point(name)


@pytest.mark.parametrize("name, kind", [("rises_8.txt", "slow"), ("rises_9.txt", "steady")])
def test_fewest_rises_for_a_measurement(name, kind):
    result = point(name)
    assert result.kind == kind and result.rises == int(name[6])
    if kind == "steady":
        assert result.prf_mhz == pytest.approx(50.0, rel=1e-6)


# broken input

@pytest.mark.parametrize("name, says", [
    ("empty.txt", "empty.txt: empty"), ("garbled.txt", "garbled.txt:6: garbled line"),
    ("ragged.txt", "ragged.txt:8: 4 values for 5 columns"), ("absent.txt", "absent.txt: missing"),
    ("comment_row.txt", r"comment_row.txt:7: '\*  1.98.*' is a comment"),
    ("error_line.txt", r"error_line.txt:106: '\*\*\* ERROR.*' is a comment"),
    ("comment_first.txt", "comment_first.txt:1: .* not a line of vector names"),
    ("no_names.txt", "no_names.txt:1: .* not a line of vector names"),
    ("blank_line.txt", "blank_line.txt:7: blank line"),
    ("doubled_column.txt", r"doubled_column.txt:1: column v\(n3\) named twice"),
    ("nan.txt", "nan.txt:7: garbled line"),
])
def test_broken_files_fail(name, says):
    with pytest.raises(tuning.TuningError, match=says):
        tuning.read_wave(CASES / name)


def test_names_without_rows_fail(tmp_path):
    path = tmp_path / "tuning_0.txt"
    path.write_text((CASES / "clean.txt").read_text().splitlines()[0] + "\n")
    with pytest.raises(tuning.TuningError, match="no rows"):
        tuning.read_wave(path)


def test_comment_in_the_balance_point_fails(tmp_path):
    lines = (CASES / "sweep_stop/tuning_balance.txt").read_text().splitlines()
    path = tmp_path / "tuning_balance.txt"
    path.write_text("\n".join([lines[0], "* op", lines[1]]) + "\n")
    with pytest.raises(tuning.TuningError, match="tuning_balance.txt:2: '\\* op' is a comment"):
        tuning.read_balance(path)


@pytest.mark.parametrize("vm3, vcca, vccb, says", [
    (0.0, 1.2, 1.2, "VM3 0.0 V outside"),
    (1.2, 1.2, 1.2, "VM3 1.2 V outside"),
    (0.73, 0.0, 1.2, "VCCA 0.0 V and VCCB 1.2 V"),
    (0.73, 1.2, 0.0, "VCCA 1.2 V and VCCB 0.0 V"),
    (0.001, 1.2, 1.2, None),
    (1.199, 1.2, 1.2, None),
])
def test_balance_limits(tmp_path, vm3, vcca, vccb, says):
    header = (CASES / "sweep_stop/tuning_balance.txt").read_text().splitlines()[0]
    path = tmp_path / "tuning_balance.txt"
    path.write_text(f"{header}\n {vcca:.10e} {vm3:.10e} {vcca:.10e} {vccb:.10e}\n")
    if says is None:
        assert tuning.read_balance(path) == (vm3, vcca, vccb)
    else:
        with pytest.raises(tuning.TuningError, match=says):
            tuning.read_balance(path)


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / "tuning_0.txt"
    path.write_text(" time v(n3) v(n4)\n 0 0 0\n")
    with pytest.raises(tuning.TuningError, match="no column"):
        tuning.read_wave(path)


def test_folder_without_balance_point_fails(tmp_path, capsys):
    shutil.copytree(CASES / "sweep_stop", tmp_path / "run")
    (tmp_path / "run/tuning_balance.txt").unlink()
    assert tuning.main([str(tmp_path / "run")]) == 1
    assert "missing" in capsys.readouterr().err


@pytest.mark.parametrize("stop", [False, True])
@pytest.mark.parametrize("name, says", [
    ("tuning_3b.txt", "tuning_3b.txt: not a point of the bench"),
    ("tuning_05.txt", "tuning_05.txt: not a point of the bench"),
    ("tuning_x.txt", "tuning_x.txt: not a point of the bench"),
])
def test_table_of_no_point_fails(tmp_path, capsys, name, says, stop):
    shutil.copytree(CASES / "sweep_stop", tmp_path / "run")
    shutil.copy(CASES / "clean.txt", tmp_path / "run" / name)
    assert tuning.main([str(tmp_path / "run")] + ["--stop"] * stop) == 1
    printed = capsys.readouterr()
    assert says in printed.err and printed.out == ""


@pytest.mark.parametrize("stop", [False, True])
@pytest.mark.parametrize("gone", ["tuning_0.txt", "tuning_5.txt", "tuning_16.txt"])
def test_missing_point_fails(tmp_path, capsys, gone, stop):
    shutil.copytree(CASES / "sweep_stop", tmp_path / "run")
    (tmp_path / "run" / gone).unlink()
    assert tuning.main([str(tmp_path / "run")] + ["--stop"] * stop) == 1
    printed = capsys.readouterr()
    assert f"{gone} missing, among the points tuning_0.txt to tuning_17.txt" in printed.err
    assert printed.out == ""


def test_missing_folder_fails(tmp_path, capsys):
    assert tuning.main([str(tmp_path / "absent")]) == 1
    assert "absent: missing" in capsys.readouterr().err


def test_broken_point_in_a_folder_fails(tmp_path, capsys):
    shutil.copytree(CASES / "sweep_stop", tmp_path / "run")
    shutil.copy(CASES / "comment_row.txt", tmp_path / "run/tuning_9.txt")
    assert tuning.main([str(tmp_path / "run")]) == 1
    printed = capsys.readouterr()
    assert "tuning_9.txt:7:" in printed.err and printed.out == ""


def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert tuning.main([]) == 1


# picks

@pytest.mark.parametrize("order", [1, -1])
def test_lowest_and_highest_in_both_orders(order):
    points = [steady(0.1, 40.0), steady(0.2, 12.5), steady(0.3, 90.0)][::order]
    assert tuning.lowest(points).prf_mhz == 12.5
    assert tuning.highest(points).prf_mhz == 90.0


def test_picks_need_a_steady_point():
    with pytest.raises(tuning.TuningError):
        tuning.lowest([stopped(0.1, 1e-6)])
    with pytest.raises(tuning.TuningError):
        tuning.highest([])


# the sweep

def test_whole_sweep_prints_its_figures(capsys):
    assert tuning.main([str(CASES / "sweep_stop")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["prf_max_mhz"]) == pytest.approx(400.0, rel=1e-5)
    assert float(printed["prf_min_mhz"]) == pytest.approx(120 * 0.8 ** 12, rel=1e-5)
    assert float(printed["vctrl_200mhz_v"]) == pytest.approx(0.04, abs=1e-6)
    assert float(printed["vctrl_100mhz_v"]) == pytest.approx(0.06 + 0.005 * 0.81706, abs=1e-5)
    assert float(printed["stop_v"]) == pytest.approx(0.125)


def test_sweep_ending_in_chatter_fails(tmp_path):
    shutil.copytree(CASES / "sweep_stop", tmp_path / "run")
    shutil.copy(CASES / "chatter.txt", tmp_path / "run/tuning_17.txt")
    assert tuning.main([str(tmp_path / "run")]) == 1


def test_unreached_target_prints_no_figure(capsys):
    points = stop_after(ladder())
    points[0] = steady(0.0, 180.0)
    points[1] = steady(0.02, 170.0)
    points[2] = steady(0.04, 150.0)
    figures, ordered, reason, stop = tuning.sweep(points)
    assert figures["vctrl_200mhz_v"] is None
    tuning.report(figures, ordered, reason, stop)
    out = capsys.readouterr().out
    assert "vctrl_200mhz_v not reached" in out and "vctrl_200mhz_v =" not in out


@pytest.mark.parametrize("gap, passes", [(0.005, True), (0.0051, False)])
def test_step_at_the_stop(gap, passes):
    points = stop_after(ladder(), gap=gap)
    if passes:
        assert tuning.sweep(points)[2] == "stopped"
    else:
        with pytest.raises(tuning.TuningError, match="more than 0.005 V"):
            tuning.sweep(points)


@pytest.mark.parametrize("step, passes", [(0.005, True), (0.0051, False)])
def test_step_inside_the_last_decade(step, passes):
    points = stop_after(ladder(step=step))
    if passes:
        tuning.sweep(points)
    else:
        with pytest.raises(tuning.TuningError, match="inside the last decade"):
            tuning.sweep(points)


def test_coarse_steps_above_the_last_decade_pass():
    figures = tuning.sweep(stop_after(ladder()))[0]
    assert figures["prf_min_mhz"] == pytest.approx(120 * 0.8 ** 12)


@pytest.mark.parametrize("kind", ["stopped", "slow"])
@pytest.mark.parametrize("periods, passes", [(10.0, True), (9.9, False)])
def test_end_window(periods, passes, kind):
    points = stop_after(ladder(), periods=periods)
    points[-1].kind = kind
    if passes:
        tuning.sweep(points)
    else:
        with pytest.raises(tuning.TuningError, match="was held for"):
            tuning.sweep(points)


@pytest.mark.parametrize("last_mhz, passes", [(9.9, True), (10.1, False)])
def test_sweep_ending_at_the_floor(last_mhz, passes):
    points = ladder(steps=11) + [steady(0.12, last_mhz)]
    if passes:
        assert tuning.sweep(points)[2] == "floor"
    else:
        with pytest.raises(tuning.TuningError, match="floor"):
            tuning.sweep(points)


@pytest.mark.parametrize("rise, passes", [(1.004, True), (1.006, False)])
def test_prf_rising_with_vctrl(rise, passes):
    points = stop_after(ladder())
    points[8] = steady(points[8].vctrl, points[7].prf_mhz * rise)
    if passes:
        tuning.sweep(points)
    else:
        with pytest.raises(tuning.TuningError, match="PRF rises"):
            tuning.sweep(points)


def test_ring_steady_again_above_the_stop_fails():
    points = stop_after(ladder()) + [steady(0.5, 5.0)]
    with pytest.raises(tuning.TuningError, match="steady again"):
        tuning.sweep(points)


def test_slow_point_inside_the_sweep_fails():
    points = stop_after(ladder())
    points[6] = tuning.Point(points[6].vctrl, "slow", rises=4, window=1e-6)
    with pytest.raises(tuning.TuningError):
        tuning.sweep(points)


def test_no_point_at_zero_fails():
    with pytest.raises(tuning.TuningError, match="VCTRL 0 V"):
        tuning.sweep(stop_after(ladder())[1:])


def repeated(first, second):
    """The ladder with a second run at its 0.08 V point; first and second are that point's two runs."""
    points = stop_after(ladder())
    first.vctrl = second.vctrl = points[7].vctrl
    first.source, second.source = "tuning_4.txt", "tuning_8.txt"
    points[7] = second
    points.insert(4, first)
    return points


def test_agreeing_repeats_pass():
    prf = ladder()[7].prf_mhz
    figures = tuning.sweep(repeated(steady(0, prf), steady(0, prf)))[0]
    assert figures["prf_min_mhz"] == pytest.approx(120 * 0.8 ** 12)

    points = stop_after(ladder())
    points.append(stopped(points[-1].vctrl, points[-1].window))
    assert tuning.sweep(points)[2] == "stopped"


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("kind", ["slow", "stopped"])
def test_repeat_of_another_kind_fails(kind, order):
    prf = ladder()[7].prf_mhz
    runs = [steady(0, prf), tuning.Point(0, kind, rises=5, window=1e-7)][::order]
    with pytest.raises(tuning.TuningError, match=r"tuning_4.txt .* and tuning_8.txt .* at VCTRL 0.080000 V"):
        tuning.sweep(repeated(*runs))


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("apart, passes", [(0.0049, True), (0.0051, False)])
def test_repeat_prf_apart(apart, passes, order):
    prf = ladder()[7].prf_mhz
    runs = [steady(0, prf * (1 + apart)), steady(0, prf)][::order]
    points = repeated(*runs)
    if passes:
        ordered = tuning.sweep(points)[1]
        assert ordered[7] is runs[1]
    else:
        with pytest.raises(tuning.TuningError, match="disagree at VCTRL 0.080000 V"):
            tuning.sweep(points)


@pytest.mark.xfail(strict=True, reason="a sweep run past the floor (floor_hz lowered outside CI) that lost its last "
                                       "table reads as a sweep that ended one point earlier")
def test_sweep_past_the_floor_missing_its_last_point_fails():
    points = ladder(steps=11) + [steady(0.12, 9.9), steady(0.125, 9.0)]
    with pytest.raises(tuning.TuningError):
        tuning.sweep(points[:-1])
