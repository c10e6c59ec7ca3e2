# ---------------------------------------------------------------------------
# test_measure.py  known answers for the bench measurements
# ---------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

TAU = 10e-6
CASES = Path(__file__).resolve().parent / "cases"


def exponential(final, start=100e-6, end=300e-6, sign=-1, points=20001):
    time = np.linspace(0, end, points)
    rise = np.where(time < start, 0.0, 1 + sign * np.exp(-(time - start) / TAU))
    return time, final * rise


# settling

def test_settle_rising_exponential():
    time, value = exponential(100e-9)
    seconds, settled = measure.settle_time(time, value, 100e-9, 100e-6, 300e-6)
    assert settled
    assert seconds == pytest.approx(TAU * math.log(50), rel=0.01)


def test_settle_falling_from_above():
    time, value = exponential(100e-9, sign=+1)
    seconds, settled = measure.settle_time(time, value, 100e-9, 100e-6, 300e-6)
    assert settled
    assert seconds == pytest.approx(TAU * math.log(50), rel=0.01)


def test_settle_unsettled_is_whole_window():
    time, value = exponential(100e-9)
    seconds, settled = measure.settle_time(time, 0.9 * value, 100e-9, 100e-6, 300e-6)
    assert not settled
    assert seconds == pytest.approx(200e-6)


def test_settle_needs_positive_final():
    time, value = exponential(100e-9)
    with pytest.raises(MeasureError):
        measure.settle_time(time, value, 0.0, 100e-6, 300e-6)


def test_wake_cases_skip_short_lows_and_take_worst_output():
    time = np.linspace(0, 600e-6, 60001)
    pd = np.where((time > 100e-6) & (time < 200e-6), 1.8, 0.0)
    pd = np.where((time > 203e-6) & (time < 204e-6), 1.8, pd)   # a short low between
    release = 204e-6
    fast = np.where(time < release, 0.0, 1 - np.exp(-(time - release) / TAU))
    slow = np.where(time < release, 0.0, 1 - np.exp(-(time - release) / (2 * TAU)))
    for outputs in ([fast * 1e-7, slow * 1e-7], [slow * 1e-7, fast * 1e-7]):
        cases = measure.wake_times(time, pd, outputs, [1e-7, 1e-7], 0.9)
        assert len(cases) == 1
        assert cases[0][0] == pytest.approx(release, abs=1e-8)
        assert cases[0][1] == pytest.approx(2 * TAU * math.log(50), rel=0.01)


def test_reference_outside_function_window_fails():
    time = np.linspace(0, 1e-3, 101)
    with pytest.raises(MeasureError):
        measure.reference_finals(time, [np.full(101, 1e-9)] * 8, 0, 1e-3)


def test_startup_error_worst_in_both_orders():
    assert measure.startup_error([100.0, 100.0], [101.0, 97.0]) == pytest.approx(3.0)
    assert measure.startup_error([100.0, 100.0], [97.0, 101.0]) == pytest.approx(3.0)


# trim

def test_trim_figures_binary_legs():
    means = [28 + code for code in range(16)]
    low, high, step = measure.trim_figures(means)
    assert low == pytest.approx(100 * 7.5 / 35.5)
    assert high == pytest.approx(100 * 7.5 / 35.5)
    assert step == pytest.approx(100 / 35.5)


def test_trim_largest_step_in_both_orders():
    means = [28 + code for code in range(16)]
    early = list(means)
    early[3] += 0.6
    late = list(means)
    late[12] += 0.6
    assert measure.trim_figures(early)[2] == pytest.approx(100 * 1.6 / 35.5, rel=1e-3)
    assert measure.trim_figures(late)[2] == pytest.approx(100 * 1.6 / 35.5, rel=1e-3)


def test_trim_needs_sixteen_codes():
    with pytest.raises(MeasureError):
        measure.trim_figures([1.0] * 15)


def test_choose_code():
    means = [90 + 1.4 * code for code in range(16)]
    assert measure.choose_code(means, 100.0) == 7
    assert measure.choose_code(list(reversed(means)), 100.0) == 8


# loops

def two_pole(freq, dc=100.0, p1=1e3, p2=1e5):
    s = 1j * np.asarray(freq)
    forward = 1 / (1 + s / p2)
    back = -dc / (1 + s / p1)
    return forward, back


def test_phase_margin_two_pole():
    freq = np.logspace(0, 8, 801)
    forward, back = two_pole(freq)
    crossover, margin = measure.phase_margin(freq, measure.loop_gain(forward, back))
    wc = crossover
    expected = 180 - math.degrees(math.atan(wc / 1e3)) - math.degrees(math.atan(wc / 1e5))
    magnitude = 100 / abs((1 + 1j * wc / 1e3) * (1 + 1j * wc / 1e5))
    assert magnitude == pytest.approx(1, rel=0.02)
    assert margin == pytest.approx(expected, abs=0.5)
    assert 40 < margin < 60


def test_phase_margin_swapped_sign_fails():
    freq = np.logspace(0, 8, 801)
    forward, back = two_pole(freq)
    with pytest.raises(MeasureError):
        measure.phase_margin(freq, measure.loop_gain(forward, -back))


def test_phase_margin_no_crossing():
    freq = np.logspace(0, 8, 801)
    forward, back = two_pole(freq, dc=0.5)
    with pytest.raises(MeasureError):
        measure.phase_margin(freq, measure.loop_gain(forward, back))


# temperature, supply

def test_box_tc():
    temps = np.linspace(0, 70, 8)
    values = 100 * (1 + 100e-6 * (temps - 35))
    assert measure.box_tc_ppm(temps, values) == pytest.approx(100, rel=1e-6)
    assert measure.box_tc_ppm(temps, values[::-1]) == pytest.approx(100, rel=1e-6)


def test_line():
    assert measure.line_pct_per_volt(1.62, 99.5, 1.98, 100.5) == pytest.approx(100 / 100 / 0.36)
    assert measure.line_pct_per_volt(1.62, 100.5, 1.98, 99.5) == pytest.approx(100 / 100 / 0.36)


# files

def test_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt")


def test_garbled_file(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text(" code imean\n 0 1.0e-7\n 1 nonsense\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(path)


def test_short_file(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text(" code imean\n 0 1.0e-7\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(path)


def test_bench_entry_fails_on_missing_input(tmp_path, capsys):
    assert measure.main(["measure.py", "trimsweep", str(tmp_path)]) == 1
    assert "Error" in capsys.readouterr().err
    assert measure.main(["measure.py", "nokind", str(tmp_path)]) == 2


def test_output_deviation_sign_and_scale():
    currents = [100.0] * 8
    currents[7] = 102.0
    assert measure.output_deviation(currents) == pytest.approx(100 * 2 / 100.25)
    currents[7], currents[0] = 100.0, 102.0
    assert measure.output_deviation(currents) == pytest.approx(-100 * 2 / 100.25)


def test_mismatch_bench_rejects_wrong_state(tmp_path):
    write_state(tmp_path, "1e-7 25e-9 40e-9")
    (tmp_path / "outputs.txt").write_text("output current\n" + "".join(f"{k} 1e-9\n" for k in range(8)))
    with pytest.raises(MeasureError):
        measure.mismatch_bench(tmp_path)
    (tmp_path / "outputs.txt").write_text("output current\n" + "".join(f"{k} {1e-7 * (1 + 0.01 * (k == 7))}\n" for k in range(8)))
    lines = measure.mismatch_bench(tmp_path)
    assert lines[-1].startswith("dev_pct = 0.99")


def test_line_bench(tmp_path):
    write_state(tmp_path, "1e-7 25e-9 40e-9")
    for supply in ("1.62", "1.98"):
        (tmp_path / f"hb_state_{supply}.raw").write_text((tmp_path / "hb_state.raw").read_text())
    (tmp_path / "line.txt").write_text("vdd imean\n1.62 9.95e-08\n1.98 1.005e-07\n")
    assert measure.line_bench(tmp_path)[-1] == f"line_pct_v = {100 / 100 / 0.36:.4f}"


INJ_CORE = "0.0375 0.04 0.02 -4e-8"    # V(SP), V(VX), reference V and I: IP 25 nA, IC 40 nA


def write_inj_listing(folder):
    (folder / "hb_listing.txt").write_text((CASES / "listing_core.txt").read_text().replace("xtop.xcore", "xcore"))


def test_inj_takes_larger_pin_in_both_orders(tmp_path):
    write_inj_listing(tmp_path)
    for vdd_pin, vss_pin in ((-2e-9, 7e-9), (-7e-9, 2e-9)):
        (tmp_path / "inj.txt").write_text(f"ivdd ivss imean vsp vvx vref iref\n{vdd_pin} {vss_pin} 1e-7 {INJ_CORE}\n")
        assert measure.inj_bench(tmp_path)[-1] == "iinj_na = 7.0000"


def test_inj_needs_a_conducting_core(tmp_path):
    write_inj_listing(tmp_path)
    (tmp_path / "inj.txt").write_text(f"ivdd ivss imean vsp vvx vref iref\n-2e-9 2e-9 1e-10 {INJ_CORE}\n")
    with pytest.raises(MeasureError):
        measure.inj_bench(tmp_path)
    (tmp_path / "inj.txt").write_text(f"ivdd ivss imean vsp vvx vref iref\n-2e-9 nonsense 1e-7 {INJ_CORE}\n")
    with pytest.raises(MeasureError):
        measure.inj_bench(tmp_path)


def write_loop(path, freq, forward, back):
    rows = "\n".join(f"{f} {a.real} {a.imag} {b.real} {b.imag}" for f, a, b in zip(freq, forward, back))
    path.write_text("frequency re_fwd im_fwd re_back im_back\n" + rows + "\n")


def write_loops(folder, dc=100.0, master_dc=100.0, beta=0.33):
    freq = np.logspace(0, 8, 801)
    for loop, gain in (("ctat", dc), ("master", master_dc)):
        write_loop(folder / f"loop_{loop}.txt", freq, *two_pole(freq, dc=gain))
    forward, back = two_pole(freq, dc=beta)
    write_loop(folder / "loop_beta.txt", freq, forward, -back)


def write_state(folder, point):
    """The working state of tests/cases with the outputs, IP and IC set to the given currents."""
    iout, ip, ic = (float(word) for word in point.split())
    text = (CASES / "state_working.raw").read_text()
    text = text.replace("\t3.750000000000000e-02", f"\t{ip * 1.5e6:.15e}").replace("\t4.000000000000000e-02", f"\t{ic * 1e6:.15e}")
    text = text.replace("\t1.000000000000000e-07", f"\t{iout:.15e}")
    (folder / "hb_state.raw").write_text(text)
    (folder / "hb_listing.txt").write_text((CASES / "listing_core.txt").read_text())


def test_stab_refuses_a_core_off_its_working_point(tmp_path):
    write_loops(tmp_path)
    write_state(tmp_path, "1e-7 25e-9 40e-9")
    assert measure.stab_bench(tmp_path)[-1].startswith("pm_deg = ")
    for point in ("1e-7 5e-9 40e-9", "1e-7 25e-9 5e-9", "1e-9 25e-9 40e-9"):
        write_state(tmp_path, point)
        with pytest.raises(MeasureError):
            measure.stab_bench(tmp_path)
