# ---------------------------------------------------------------------------
# test_model.py  known answers of the Python model
# ---------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import bench, circuit, fit, mismatch  # noqa: E402


def flat_model(**changes):
    """Resistors without TC, constant kp and VGS5, unit gains."""
    values = dict(kp=circuit.Linear(math.log(8)), vgs5=circuit.Linear(0.3), gain_p=circuit.Linear(1.0),
                  gain_c=circuit.Linear(1.0), gain_d=circuit.Linear(1.0), rp27=1.8e6, rc27=4.4e6, tc1=0.0, tc2=0.0)
    return circuit.Model(**(values | changes))


# ---- beta-multiplier ---------------------------------------------------------------

def test_ideal_beta_multiplier_gives_ln_k():
    # weak-inversion devices, MN2 K times MN1: I = IS*K*exp((VG - I*RP)/UT) = IS*exp(VG/UT)
    ut, rp, k = float(circuit.thermal_voltage(27)), 1.8e6, 8
    current = brentq(lambda i: math.log(k) - i * rp / ut, 1e-12, 1e-6)
    model = flat_model(kp=circuit.Linear(math.log(k)))
    assert model.ip(27, 1.8) == pytest.approx(current, rel=1e-9)
    assert model.ip(27, 1.8) * rp / ut == pytest.approx(2.0794, abs=1e-4)


def test_ptat_current_rises_with_temperature_as_absolute_temperature():
    model = flat_model()
    ratio = model.ip(70, 1.8) / model.ip(0, 1.8)
    assert ratio == pytest.approx((70 + 273.15) / 273.15, rel=1e-9)


def test_resistor_tc_about_the_kits_25_c():
    # known at 27 C; the kit's TC is about 25 C: R(T) = R27 * r(T) / r(27), r(T) = 1 + tc1 (T-25) + tc2 (T-25)^2
    r27 = 1 - 2.47e-3 * 2 + 2.7e-6 * 4
    assert circuit.resistance(1.0, -2.47e-3, 2.7e-6, 27) == pytest.approx(1.0, rel=1e-12)
    assert circuit.resistance(1.0, -2.47e-3, 2.7e-6, 25) == pytest.approx(1 / r27, rel=1e-12)
    assert circuit.resistance(1.0, -2.47e-3, 2.7e-6, 70) == pytest.approx((1 - 2.47e-3 * 45 + 2.7e-6 * 45 ** 2) / r27, rel=1e-12)
    assert circuit.resistance(1.0, -2.47e-3, 2.7e-6, 0) == pytest.approx((1 + 2.47e-3 * 25 + 2.7e-6 * 25 ** 2) / r27, rel=1e-12)
    assert (circuit.RES_TNOM, circuit.FIT_TEMP) == (25.0, 27.0)


def test_resistor_tc_lowers_resistance_and_raises_both_currents():
    cold = flat_model(tc1=-2.47e-3, tc2=2.7e-6)
    assert cold.ic(70, 1.8) > flat_model().ic(70, 1.8)
    assert cold.ic(0, 1.8) < flat_model().ic(0, 1.8)


# ---- first-order TC null ------------------------------------------------------------

def test_weights_null_a_synthetic_tc():
    share = circuit.first_order_null(5.8e-3, -2.8e-3)
    assert share == pytest.approx(2.8 / 8.6)
    temps = np.linspace(0, 70, 8)
    total = share * (1 + 5.8e-3 * (temps - 27)) + (1 - share) * (1 + -2.8e-3 * (temps - 27))
    assert np.ptp(total) < 1e-12


def test_model_at_the_null_share_has_no_first_order_slope():
    # kp*UT/RP rises as T; VGS5/RC falls by 1.5 mV/C; unit counts set the share
    model = flat_model(vgs5=circuit.Linear(0.3, -1.5e-3))
    temps = np.array([26.0, 28.0])
    slope_p = np.diff(model.ip(temps, 1.8))[0] / 2 / model.ip(27, 1.8)
    slope_c = np.diff(model.ic(temps, 1.8))[0] / 2 / model.ic(27, 1.8)
    share = circuit.first_order_null(slope_p, slope_c)
    unit_p, unit_c = model.unit_currents(27, 1.8)
    scale = share / (1 - share) * unit_c / unit_p        # PTAT gain that gives that share
    nulled = flat_model(vgs5=circuit.Linear(0.3, -1.5e-3), gain_p=circuit.Linear(scale))
    values = nulled.iout(8, temps, 1.8)
    assert abs(np.diff(values)[0] / 2 / nulled.iout(8, 27, 1.8)) < 1e-9
    assert nulled.ptat_share() == pytest.approx(share)


def test_first_order_null_refuses_swapped_signs():
    with pytest.raises(ValueError):
        circuit.first_order_null(-2.8e-3, 5.8e-3)


# ---- trim -----------------------------------------------------------------------

def test_code_table_follows_the_legs():
    assert [circuit.leg_units(code) for code in (0, 1, 2, 4, 8, 5, 15)] == [27, 28, 29, 31, 35, 32, 42]
    table = flat_model().code_table()
    assert np.allclose(table / table[0], [(27 + code) / 27 for code in range(16)])
    with pytest.raises(ValueError):
        circuit.leg_units(16)


def test_output_is_half_of_isum():
    model = flat_model()
    assert model.iout(8, 27, 1.8) == pytest.approx(model.isum(8, 27, 1.8) / 2)


def test_choose_code_nearest_and_both_orders():
    rising = [90 + 1.5 * code for code in range(16)]
    assert circuit.choose_code(rising, 99) == 6
    assert circuit.choose_code(rising[::-1], 99) == 9
    tie = [98.0, 100.0] + [200.0] * 14
    assert circuit.choose_code(tie, 99) == 0
    with pytest.raises(ValueError):
        circuit.choose_code(rising[:15], 99)


def test_trim_picks_the_code_for_the_target():
    model = flat_model()
    table = model.code_table() * 1e9
    code = circuit.trim(model, 1e-9 * table[11])
    assert code == 11


def test_box_tc():
    assert circuit.box_tc_ppm([0, 70], [99, 101]) == pytest.approx(2 / (100 * 70) * 1e6)
    assert circuit.box_tc_ppm([0, 35, 70], [101, 99, 100]) == pytest.approx(2 / (100 * 70) * 1e6)
    with pytest.raises(ValueError):
        circuit.box_tc_ppm([27], [100])


# ---- fits -----------------------------------------------------------------------

def core_rows(kp=2.62, kp_t=1e-4, vgs=0.30, vgs_t=-1.6e-3, vgs_t2=2e-6, kp_v=0.01, vgs_v=-0.002):
    rows = []
    for temp, vdd in [(0, 1.8), (27, 1.8), (50, 1.8), (70, 1.8), (27, 1.62), (27, 1.98)]:
        delta, dv = temp - 27, vdd - 1.8
        rows.append({"temp": temp, "vdd": vdd,
                     "sp": (kp + kp_t * delta + kp_v * dv) * float(circuit.thermal_voltage(temp)),
                     "vx": vgs + vgs_t * delta + vgs_t2 * delta ** 2 + vgs_v * dv})
    return rows


def test_core_fit_recovers_its_parameters():
    kp, vgs5, residual = fit.core(core_rows(), 1.8)
    assert (kp.p0, kp.t1, kp.v1) == pytest.approx((2.62, 1e-4, 0.01), rel=1e-6)
    assert (vgs5.p0, vgs5.t1, vgs5.t2, vgs5.v1) == pytest.approx((0.30, -1.6e-3, 2e-6, -0.002), rel=1e-6)
    assert residual["kp"] < 1e-9 and residual["vgs5"] < 1e-9


def test_core_fit_needs_temperatures_and_supplies():
    rows = [row for row in core_rows() if row["temp"] == 27]
    with pytest.raises(fit.FitError):
        fit.core(rows, 1.8)
    with pytest.raises(fit.FitError):
        fit.core([row for row in core_rows() if row["vdd"] == 1.8], 1.8)


def sum_cases(gain_p, gain_c, code=8, ip=38e-9, ic=67e-9):
    cases = {}
    for name in fit.SUM_CASES:
        scale_p, scale_c = fit.CASE_SCALE[name]
        units = circuit.leg_units(code)
        cases[name] = (scale_p * ip, scale_c * ic, units * (gain_p * scale_p * ip / 20 + gain_c * scale_c * ic / 12))
    return cases


def test_gains_separate_the_rails_in_both_orders():
    gain_p, gain_c, residual = fit.gains(sum_cases(1.03, 0.98), 8)
    assert (gain_p, gain_c) == pytest.approx((1.03, 0.98), rel=1e-9)
    gain_p, gain_c, _ = fit.gains(sum_cases(0.98, 1.03), 8)
    assert (gain_p, gain_c) == pytest.approx((0.98, 1.03), rel=1e-9)
    assert residual < 1e-12


def test_gains_refuse_a_dead_sum_or_a_lost_case():
    cases = sum_cases(1.0, 1.0)
    cases["nominal"] = (38e-9, 67e-9, 0.0)
    with pytest.raises(fit.FitError):
        fit.gains(cases, 8)
    cases = sum_cases(1.0, 1.0)
    del cases["ptat_low"]
    with pytest.raises(fit.FitError):
        fit.gains(cases, 8)


def test_sum_dist_gives_the_output_gain():
    rows = []
    for temp, vdd in [(0, 1.8), (27, 1.8), (70, 1.8), (27, 1.62), (27, 1.98)]:
        for name, (ip, ic, isum) in sum_cases(1.01, 0.99).items():
            rows.append({"temp": temp, "vdd": vdd, "case": name, "ip": ip, "ic": ic, "isum": isum, "imean": 0.97 * isum / 2})
    result, residual, _ = fit.sum_dist(rows, 8, 1.8)
    assert result["gain_d"].p0 == pytest.approx(0.97)
    assert result["gain_p"].p0 == pytest.approx(1.01)
    assert result["gain_c"].p0 == pytest.approx(0.99)


# ---- mismatch ---------------------------------------------------------------------

def test_spread_and_pelgrom():
    values = 5e-9 * (1 + 0.04 * np.array([1, -1] * 10))
    sigma = mismatch.spread(values, "current")
    assert sigma == pytest.approx(0.04 * math.sqrt(20 / 19), rel=1e-9)
    assert mismatch.pelgrom(0.01, 2, 5) == pytest.approx(math.sqrt(2) * 0.01 * math.sqrt(10))
    assert mismatch.spread(-values, "current") == pytest.approx(sigma)


def test_spread_refuses_no_draws_or_too_few():
    with pytest.raises(mismatch.MismatchError):
        mismatch.spread(np.full(20, 5e-9), "current")
    with pytest.raises(mismatch.MismatchError):
        mismatch.spread(np.linspace(1, 2, 5), "vgs")


def sigmas(**changes):
    return {"pfet_unit_ptat": 0.04, "pfet_unit_ctat": 0.04, "nfet_dist": 0.012, "nfet_core": 1.5e-3,
            "nfet_mn5": 1.2e-3, "res_segment": 0.002} | changes


def test_output_sigma_is_the_unit_sigma_for_two_units():
    assert mismatch.figures(sigmas(), flat_model(), 8)["sigma_out_pct"] == pytest.approx(1.2)


def test_step_sigma_known_answer_and_both_orders():
    model = flat_model()
    unit_p, unit_c = model.unit_currents(27, 1.8)
    expect = 100 * math.sqrt(15) * math.hypot(unit_p * 0.05, unit_c * 0.02) / (unit_p + unit_c)
    first = mismatch.figures(sigmas(pfet_unit_ptat=0.05, pfet_unit_ctat=0.02), model, 8)["sigma_step78_pct"]
    second = mismatch.figures(sigmas(pfet_unit_ptat=0.02, pfet_unit_ctat=0.05), model, 8)["sigma_step78_pct"]
    assert first == pytest.approx(expect)
    assert first != pytest.approx(second)


def test_ip_sigma_from_the_pair_offset():
    model = flat_model()
    quiet = sigmas(pfet_unit_ptat=1e-12, res_segment=1e-12)
    ut = float(circuit.thermal_voltage(27))
    expect = 100 * 1.5e-3 * math.sqrt(1 + 1 / 8) / (math.log(8) * ut)
    assert mismatch.figures(quiet, model, 8)["sigma_ip_pct"] == pytest.approx(expect, rel=1e-6)


def test_figures_need_every_group():
    values = sigmas()
    del values["nfet_mn5"]
    with pytest.raises(mismatch.MismatchError):
        mismatch.figures(values, flat_model(), 8)


# ---- bench pieces ----------------------------------------------------------------------

def test_compare_in_both_orders():
    assert bench.compare([101, 100], [100, 100]) == pytest.approx(1.0)
    assert bench.compare([100, 98], [100, 100]) == pytest.approx(2.0)
    with pytest.raises(bench.BenchError):
        bench.compare([100], [100, 100])


def test_read_table(tmp_path):
    path = tmp_path / "core.txt"
    path.write_text("temp vdd\n0 1.8\n27 1.8\n")
    assert bench.read_table(path, ("temp", "vdd"))[1] == {"temp": 27.0, "vdd": 1.8}
    with pytest.raises(bench.BenchError):
        bench.read_table(tmp_path / "absent.txt", ("temp", "vdd"))
    path.write_text("temp vdd\n0 1.8\n27\n")
    with pytest.raises(bench.BenchError):
        bench.read_table(path, ("temp", "vdd"))
    path.write_text("temp vdd\n0 abc\n")
    with pytest.raises(bench.BenchError):
        bench.read_table(path, ("temp", "vdd"))
    path.write_text("temp vdd\n")
    with pytest.raises(bench.BenchError):
        bench.read_table(path, ("temp", "vdd"))
    path.write_text("vdd temp\n1.8 0\n")
    with pytest.raises(bench.BenchError):
        bench.read_table(path, ("temp", "vdd"))


def test_mismatch_header_turns_the_switch_on():
    header = ".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 gmin=1e-15\n.temp 27\n"
    text = bench.mismatch_header(header, seed=7)
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=7 gmin=1e-15" in text
    with pytest.raises(bench.BenchError):
        bench.mismatch_header(header.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1"))


def test_points_cover_temperature_and_supply():
    names = [name for name, _, _ in bench.points(1.8)]
    assert names == ["t0", "t27", "t50", "t70", "v162", "v198"]
    assert [name for name, _, _ in bench.points(1.62)][-2:] == ["v180", "v198"]
