import dataclasses
import importlib.util
import json
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "tests/fixtures/prf_model"
spec = importlib.util.spec_from_file_location("prf_model", ROOT / "designs/uwb_emitter/prf_model.py")
prf_model = importlib.util.module_from_spec(spec)
spec.loader.exec_module(prf_model)
ModelError = prf_model.ModelError

# The model reads 10 % high at the tt 100 MHz setting. Doubling or halving k moves it to
# +46 % or -26 %, and a body effect of the wrong sign to +170 %, so 15 % holds the model and
# rejects all three.
TOLERANCE = 0.15
VDD = 1.2


def comparison():
    return json.loads((FIXTURE / "compare_tt.json").read_text())


def hundred_point():
    """The simulated 100 MHz setting, the point of the run closest to 100 MHz."""
    return min(comparison()["points"], key=lambda point: abs(point["simulated_mhz"] - 100))


def fixture_model():
    calibration = prf_model.Calibration(**comparison()["calibration"])
    return prf_model.load_model(FIXTURE, VDD, calibration)


def fixture_copy(folder):
    for path in FIXTURE.iterdir():
        shutil.copy(path, folder)
    return folder


# against the simulated ring

def test_model_meets_the_simulated_100_mhz_setting_at_tt():
    point = hundred_point()
    assert abs(point["simulated_mhz"] / 100 - 1) <= prf_model.SEARCH_TOLERANCE
    predicted = fixture_model().prf_mhz(point["vctrl_v"])
    assert predicted == pytest.approx(point["simulated_mhz"], rel=TOLERANCE)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_a_factor_of_two_in_k_breaks_the_tolerance(factor):
    model = fixture_model()
    device = dataclasses.replace(model.device, k=model.device.k * factor)
    point = hundred_point()
    predicted = dataclasses.replace(model, device=device).prf_mhz(point["vctrl_v"])
    assert abs(predicted / point["simulated_mhz"] - 1) > TOLERANCE


def test_a_swapped_body_effect_breaks_the_tolerance():
    model = fixture_model()
    assert model.device.gamma > 0
    device = dataclasses.replace(model.device, gamma=-model.device.gamma)
    point = hundred_point()
    predicted = dataclasses.replace(model, device=device).prf_mhz(point["vctrl_v"])
    assert abs(predicted / point["simulated_mhz"] - 1) > TOLERANCE


def test_fixture_was_swept_at_the_reference_sizes():
    deck = (FIXTURE / "m0_dc.sp").read_text()
    assert prf_model.size_params(prf_model.vcro_sizes(ROOT / "ref/vcro.spice")) in deck.splitlines()


# stall

def test_just_past_the_stall_gives_no_prf():
    model = fixture_model()
    stall = model.stall_v()
    assert model.prf_mhz(stall - 1e-3) > 0
    with pytest.raises(prf_model.Stall, match="past the stall point"):
        model.prf_mhz(stall + 1e-3)


def test_stall_is_printed_on_the_curve():
    rows = prf_model.curve(fixture_model())
    assert rows[-1][1] is None
    assert all(prf is not None for _, prf in rows[:-1])
    assert all(first[1] > second[1] for first, second in zip(rows[:-2], rows[1:-1]))


# synthetic square-law device

def write_sweep(folder, vt0, gamma, k, vdd=VDD):
    device = prf_model.Device(k=k, vt0=vt0, gamma=gamma, vdd=vdd)
    rows = []
    for gate in np.arange(-0.2, 1.001, 0.02):
        for source in np.arange(0.4, 1.2001, 0.01):
            rows.append((source, source, gate, float(device.current(source, gate))))
    np.savetxt(folder / "m0_dc.txt", rows, header="v-sweep v(n4) v(vctrl) i(Vn3)", comments="")
    return device


def test_fit_gives_back_a_square_law_device(tmp_path):
    write_sweep(tmp_path, 0.30, 0.35, 1.5e-3)
    device, table = prf_model.fit_device(*prf_model.read_sweep(tmp_path), VDD)
    assert device.vt0 == pytest.approx(0.30, abs=2e-3)
    assert device.gamma == pytest.approx(0.35, abs=5e-3)
    assert device.k == pytest.approx(1.5e-3, rel=0.01)
    assert len(table) >= 3


def constant_node4(capacitance):
    voltage = np.array([0.0, VDD])
    return prf_model.Node4(voltage, np.full(2, capacitance), voltage, np.array([0.0, 1.0]), np.zeros((2, 2)) + 1e-18)


def test_integral_meets_the_closed_form_without_body_effect():
    device = prf_model.Device(k=1e-3, vt0=0.35, gamma=0.0, vdd=VDD)
    calibration = prf_model.Calibration(vctrl=0.0, peak_v=0.9, rise_s=0.0, rest_s=0.0)
    model = prf_model.Model(device, constant_node4(200e-15), 0.65, calibration)
    vctrl = 0.2
    closed = 2 * 200e-15 / 1e-3 * (1 / (0.65 - vctrl - 0.35) - 1 / (0.9 - vctrl - 0.35))
    assert model.discharge_s(vctrl) == pytest.approx(closed, rel=1e-3)


def test_setting_search_inverts_the_curve():
    model = fixture_model()
    for target in (200.0, 100.0, 10.0):
        assert model.prf_mhz(model.setting_v(target)) == pytest.approx(target, rel=1e-6)


# missing, empty or garbled sweeps

@pytest.mark.parametrize("name", ["m0_dc.txt", "m0_cap.txt", "inv3_dc.txt", "load_cap.txt"])
def test_missing_sweep_fails(tmp_path, name):
    (fixture_copy(tmp_path) / name).unlink()
    with pytest.raises(ModelError, match=name):
        prf_model.load_model(tmp_path, VDD, prf_model.Calibration(**comparison()["calibration"]))


@pytest.mark.parametrize("name", ["m0_dc.txt", "m0_cap.txt", "inv3_dc.txt", "load_cap.txt"])
def test_empty_sweep_fails(tmp_path, name):
    (fixture_copy(tmp_path) / name).write_text("")
    with pytest.raises(ModelError, match=name):
        prf_model.load_model(tmp_path, VDD, prf_model.Calibration(**comparison()["calibration"]))


def test_garbled_number_fails(tmp_path):
    path = fixture_copy(tmp_path) / "m0_dc.txt"
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ModelError, match="m0_dc.txt:51: .* is not a row of numbers"):
        prf_model.read_sweep(tmp_path)


@pytest.mark.parametrize("name, line, says", [
    ("m0_dc.txt", "# 0 0 0 0", "m0_dc.txt:41: '# 0 0 0 0' is not a row"),
    ("m0_dc.txt", "", "m0_dc.txt:41: blank line"),
    ("m0_cap.txt", "# 0.4 0 1e-14", "m0_cap.txt:40: '# 0.4 0 1e-14' is not a row"),
    ("m0_cap.txt", "", "m0_cap.txt:40: blank line"),
    ("m0_cap.txt", "0.4 0", "not rows of source voltage, gate voltage and capacitance"),
])
def test_line_that_is_not_a_row_fails(tmp_path, name, line, says):
    path = fixture_copy(tmp_path) / name
    lines = path.read_text().splitlines()
    lines.insert(39 if name == "m0_cap.txt" else 40, line)
    path.write_text("\n".join(lines) + "\n")
    reader = prf_model.read_sweep if name == "m0_dc.txt" else prf_model.read_m0_capacitance
    with pytest.raises(ModelError, match=says):
        reader(tmp_path)


def test_wrong_columns_fail(tmp_path):
    path = fixture_copy(tmp_path) / "m0_dc.txt"
    text = path.read_text()
    path.write_text(text.replace("i(Vn3)", "i(Vn4)", 1))
    with pytest.raises(ModelError, match="columns"):
        prf_model.read_sweep(tmp_path)


def test_ragged_capacitance_grid_fails(tmp_path):
    path = fixture_copy(tmp_path) / "m0_cap.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(ModelError, match="full grid"):
        prf_model.read_m0_capacitance(tmp_path)


def test_too_few_fit_points_fails(tmp_path):
    write_sweep(tmp_path, 0.30, 0.35, 1.5e-3)
    source, gate, current = prf_model.read_sweep(tmp_path)
    with pytest.raises(ModelError, match="points between"):
        prf_model.fit_device(source, gate, current, VDD, window=(1e-6, 1.01e-6))


# ring measurement

def ring(peaks, vm3=0.7, period=5e-9, vdd=VDD, points=500):
    """Node 3 high for the first tenth of each period, node 4 falling from its peak to below VM3."""
    time, node3, node4 = [], [], []
    for index, peak in enumerate(peaks):
        phase = np.linspace(0, 1, points, endpoint=False)
        time.append((index + phase) * period)
        node3.append(np.where(phase < 0.1, vdd, 0.0))
        node4.append(np.where(phase < 0.1, vm3 - 0.05 + (peak - vm3 + 0.05) * phase / 0.1,
                              peak - (peak - vm3 + 0.02) * (phase - 0.1) / 0.8))
    return np.concatenate(time), np.concatenate(node3), np.concatenate(node4)


def test_ring_measurement():
    result = prf_model.measure_ring(*ring([1.1] * 12), 0.7, VDD)
    assert result.prf_mhz == pytest.approx(200.0, rel=1e-3)
    assert result.peak_v == pytest.approx(1.1, abs=2e-3)


@pytest.mark.parametrize("peaks", [[1.0, 1.1] * 6, [1.1, 1.0] * 6])
def test_unequal_peaks_in_both_orders(peaks):
    # the mean of the periods' peaks, neither the greatest nor the least
    result = prf_model.measure_ring(*ring(peaks), 0.7, VDD)
    assert result.peak_v == pytest.approx(1.05, abs=0.01)


def test_one_edge_short_fails():
    with pytest.raises(ModelError, match="rising edges"):
        prf_model.measure_ring(*ring([1.1] * 9), 0.7, VDD)
    assert prf_model.measure_ring(*ring([1.1] * 10), 0.7, VDD).prf_mhz == pytest.approx(200.0, rel=1e-3)


# netlist sizes

NETLIST = """* test
.subckt vcro VCCA VSS VCTRL N3
XMN1 N2 N1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP1 N2 N1 VCCA VCCA sg13_lv_pmos w=2u l=0.13u ng=2
XM0a N4__1 VCTRL N3 VCCA sg13_lv_pmos w=8u l=0.4u ng=1
XM0b N4__2 VCTRL N3 VCCA sg13_lv_pmos w=8u l=0.4u ng=1
XMN3 N1 N4 VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMP3 N1 N4 VCCA VCCA sg13_lv_pmos w=16u l=1u ng=4
.ends
"""


def test_split_fingers_of_m0_are_merged(tmp_path):
    path = tmp_path / "vcro.spice"
    path.write_text(NETLIST)
    sizes = prf_model.vcro_sizes(path)
    assert sizes["m0"] == (pytest.approx(16e-6), pytest.approx(0.4e-6), 2)
    assert sizes["p3"] == (pytest.approx(16e-6), pytest.approx(1e-6), 4)


def test_netlist_without_m0_fails(tmp_path):
    path = tmp_path / "vcro.spice"
    path.write_text("\n".join(line for line in NETLIST.splitlines() if not line.startswith("XM0")))
    with pytest.raises(ModelError, match="VCTRL"):
        prf_model.vcro_sizes(path)


def test_unequal_m0_lengths_fail(tmp_path):
    path = tmp_path / "vcro.spice"
    path.write_text(NETLIST.replace("w=8u l=0.4u ng=1\nXMN3", "w=8u l=0.5u ng=1\nXMN3"))
    with pytest.raises(ModelError, match="unequal lengths"):
        prf_model.vcro_sizes(path)


CASES = ROOT / "tests/cases/prf_model"


def test_extracted_netlist_gives_the_reference_sizes():
    assert prf_model.vcro_sizes(CASES / "extracted.spice") == prf_model.vcro_sizes(ROOT / "ref/vcro.spice")


@pytest.mark.parametrize("name, words", [
    ("misspelt_model.spice", "misspelt_model.spice, line 6: XM0b calls 'sg13_lv_pmoss'"),
    ("garbled_line.spice", "garbled_line.spice, line 6: XM0b calls 'VCCA'"),
    ("m_element.spice", "m_element.spice, line 6: can't read"),
    ("garbled_number.spice", "garbled_number.spice, line 6: XM0b: '0.4uu' is not a SPICE number"),
    ("multiplied.spice", "multiplied.spice, line 5: XM0 has m"),
    ("half_finger.spice", "half_finger.spice, line 5: XM0 has an impossible size"),
    ("cell_call.spice", "cell_call.spice, line 3: XI1 calls 'inv_x1'"),
    ("capacitor_parameter.spice", "capacitor_parameter.spice, line 9: can't read 'C1 N4 VSS c=10f'"),
    ("no_ends.spice", "no_ends.spice: .subckt vcro has no .ends"),
])
def test_unreadable_netlist_is_refused(name, words):
    with pytest.raises(ModelError, match=re.escape(words)):
        prf_model.vcro_sizes(CASES / name)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ModelError, match="cannot read the netlist"):
        prf_model.vcro_sizes(tmp_path / "vcro.spice")


def test_bench_refuses_a_bad_netlist_before_it_writes_the_deck(tmp_path, monkeypatch):
    monkeypatch.setattr(prf_model.shutil, "which", lambda name: "/usr/bin/" + name)
    code = prf_model.main(["bench", "--folder", str(tmp_path), "--header", str(tmp_path / "header.spice"),
                           "--netlist", str(CASES / "misspelt_model.spice")])
    assert code == 1 and not (tmp_path / "m0_dc.sp").exists()


# limits of the fit

@pytest.mark.parametrize("current, refused", [(-0.9e-9, False), (-1.1e-9, True)])
def test_current_sign_check_just_inside_and_past(tmp_path, current, refused):
    write_sweep(tmp_path, 0.30, 0.35, 1.5e-3)
    path = tmp_path / "m0_dc.txt"
    lines = path.read_text().splitlines()
    fields = lines[1].split()
    lines[1] = " ".join(fields[:3] + [f"{current:.3e}"])
    path.write_text("\n".join(lines) + "\n")
    if refused:
        with pytest.raises(ModelError, match="sources current"):
            prf_model.read_sweep(tmp_path)
    else:
        assert prf_model.read_sweep(tmp_path)[2][0] == pytest.approx(-current)


def level_sweep(folder, levels, vt0=0.30, gamma=0.35, k=1.5e-3):
    device = prf_model.Device(k=k, vt0=vt0, gamma=gamma, vdd=VDD)
    rows = [(source, source, gate, float(device.current(source, gate)))
            for gate in np.arange(-0.2, 1.001, 0.02) for source in levels]
    np.savetxt(folder / "m0_dc.txt", rows, header="v-sweep v(n4) v(vctrl) i(Vn3)", comments="")
    return prf_model.read_sweep(folder)


def test_three_source_levels_at_the_window_edges_fit(tmp_path):
    device, table = prf_model.fit_device(*level_sweep(tmp_path, [0.55, 0.85, 1.15]), VDD)
    assert [level for level, _, _ in table] == pytest.approx([0.55, 0.85, 1.15])
    assert device.k == pytest.approx(1.5e-3, rel=0.02)


@pytest.mark.parametrize("levels", [[0.55, 0.85], [0.549, 0.85, 1.15], [0.55, 0.85, 1.151]],
                         ids=["two_levels", "low_level_just_below", "high_level_just_above"])
def test_two_source_levels_in_the_window_fail(tmp_path, levels):
    with pytest.raises(ModelError, match="2 source levels"):
        prf_model.fit_device(*level_sweep(tmp_path, levels), VDD)


def test_fit_points_just_inside_and_past_the_minimum():
    drive = np.array([0.36, 0.40, 0.45, 0.50, 0.55, 0.90])
    current = 1e-3 / 2 * (drive - 0.35) ** 2
    inside = (current >= prf_model.WINDOW_A[0]) & (current <= prf_model.WINDOW_A[1])
    assert inside.sum() == prf_model.FIT_MIN_POINTS
    vt, k = prf_model.fit_level(drive, current)
    assert (vt, k) == (pytest.approx(0.35, abs=1e-6), pytest.approx(1e-3, rel=1e-6))
    with pytest.raises(ModelError, match=f"3 points between 1 and 100 uA, {prf_model.FIT_MIN_POINTS} needed"):
        prf_model.fit_level(np.delete(drive, 1), np.delete(current, 1))


def test_continuation_after_a_comment_fails(tmp_path):
    path = tmp_path / "vcro.spice"
    path.write_text(NETLIST.replace("XMN3 N1 N4 VSS VSS sg13_lv_nmos w=1u l=4u ng=1",
                                    "XMN3 N1 N4 VSS VSS sg13_lv_nmos w=1u l=4u\n* ng\n+ ng=1"))
    with pytest.raises(ModelError, match=r"vcro.spice, line \d+: '\+' continues no statement"):
        prf_model.vcro_sizes(path)
