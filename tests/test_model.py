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


def test_box_tc_over_the_mean_not_the_median():
    # mean 101, median 100: 5 / (101 * 70) = 707.21 ppm/C
    assert circuit.box_tc_ppm([0, 35, 70], [99, 100, 104]) == pytest.approx(1e6 * 5 / (101 * 70), rel=1e-12)
    assert circuit.box_tc_ppm([0, 35, 70], [104, 99, 100]) == pytest.approx(707.2136, rel=1e-6)


@pytest.mark.parametrize("temps, values", [([0, 35], [100, 101, 102]), ([27, 27], [100, 101])])
def test_box_tc_refuses_unlike_points(temps, values):
    with pytest.raises(ValueError):
        circuit.box_tc_ppm(temps, values)


def test_linear_is_taken_about_27_c():
    value = circuit.Linear(2.0, t1=0.01, t2=1e-4, v1=0.5)
    assert value(27, 1.8, 1.8) == 2.0
    assert value(37, 1.8, 1.8) == pytest.approx(2.0 + 0.1 + 0.01, rel=1e-12)
    assert value(0, 1.98, 1.8) == pytest.approx(2.0 - 0.27 + 0.0729 + 0.09, rel=1e-12)
    assert value(np.array([25.0, 27.0]), 1.8, 1.8) == pytest.approx([2.0 - 0.02 + 0.0004, 2.0], rel=1e-12)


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


def test_output_gain_is_read_from_the_nominal_case():
    # the master's gain moves with its current: 0.97 at nominal, 0.90 and 1.04 at the low cases
    gain = {"nominal": 0.97, "ctat_low": 0.90, "ptat_low": 1.04}
    rows = []
    for temp, vdd in [(0, 1.8), (27, 1.8), (70, 1.8), (27, 1.62), (27, 1.98)]:
        for name, (ip, ic, isum) in sum_cases(1.01, 0.99).items():
            rows.append({"temp": temp, "vdd": vdd, "case": name, "ip": ip, "ic": ic, "isum": isum,
                         "imean": gain[name] * isum / 2})
    result, _, fitted = fit.sum_dist(rows, 8, 1.8)
    assert result["gain_d"].p0 == pytest.approx(0.97, rel=1e-9)
    assert [point["gain_d"] for point in fitted] == pytest.approx([0.97] * 5, rel=1e-9)


def test_output_gain_needs_the_nominal_case():
    rows = [{"temp": 27, "vdd": 1.8, "case": name, "ip": ip, "ic": ic, "isum": isum, "imean": isum / 2}
            for name, (ip, ic, isum) in sum_cases(1.0, 1.0).items() if name != "nominal"]
    with pytest.raises(fit.FitError):
        fit.sum_dist(rows, 8, 1.8)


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


def test_output_sigma_of_four_unit_outputs():
    # the difference of two outputs of four units each: the unit sigma times sqrt(2 / 4)
    assert mismatch.figures(sigmas(), flat_model(), 8)["sigma_out_pct"] == pytest.approx(1.2 * math.sqrt(0.5))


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


UT27 = 1.380649e-23 * 300.15 / 1.602176634e-19


def quiet(**changes):
    """Every group's sigma zero but those named."""
    return {name: 0.0 for name in mismatch.GROUPS} | changes


def shared_model(share):
    """flat_model with RP set so that the PTAT rail carries the given share: IP/20 = share/(1-share) * IC/12."""
    ip = share / (1 - share) * 20 / 12 * (0.3 / 4.4e6)
    model = flat_model(rp27=math.log(8) * UT27 / ip)
    assert model.ptat_share() == pytest.approx(share, rel=1e-9)
    return model


@pytest.mark.parametrize("share, expect", [(0.25, 0.65670), (0.75, 0.93875)])
def test_mean_sigma_weights_each_rail_by_its_share(share, expect):
    # resistor segments alone: IP moves by sr/sqrt(6), IC by sr/sqrt(15), each weighted by its share
    # 0.03 * sqrt(0.25^2/6 + 0.75^2/15) = 0.0065670; 0.03 * sqrt(0.75^2/6 + 0.25^2/15) = 0.0093875
    figures = mismatch.figures(quiet(res_segment=0.03), shared_model(share), 8)
    assert figures["sigma_mean_pct"] == pytest.approx(expect, rel=1e-4)
    assert figures["sigma_ip_pct"] == pytest.approx(100 * 0.03 / math.sqrt(6), rel=1e-9)
    assert figures["sigma_ic_pct"] == pytest.approx(100 * 0.03 / math.sqrt(15), rel=1e-9)


@pytest.mark.parametrize("core, mn5", [(2e-3, 1e-3), (1e-3, 2e-3)])
def test_ip_and_ic_sigmas_from_their_offsets_in_both_orders(core, mn5):
    # IP: dVT of MN1 against 8 units of MN2 over kp*UT; IC: dVT of 4 units of MN5 over VGS5
    model = shared_model(0.25)
    ip = core * math.sqrt(1 + 1 / 8) / (math.log(8) * UT27)
    ic = mn5 / math.sqrt(4) / 0.3
    figures = mismatch.figures(quiet(nfet_core=core, nfet_mn5=mn5), model, 8)
    assert figures["sigma_ip_pct"] == pytest.approx(100 * ip, rel=1e-6)
    assert figures["sigma_ic_pct"] == pytest.approx(100 * ic, rel=1e-6)
    assert figures["sigma_mean_pct"] == pytest.approx(100 * math.hypot(0.25 * ip, 0.75 * ic), rel=1e-6)


def test_ip_and_ic_sigmas_known_numbers():
    figures = mismatch.figures(quiet(nfet_core=2e-3, nfet_mn5=1e-3), shared_model(0.25), 8)
    # 2 mV * 1.06066 / (2.07944 * 25.8650 mV) = 3.9442%; 1 mV / 2 / 0.3 V = 0.16667%
    assert figures["sigma_ip_pct"] == pytest.approx(3.9442, rel=1e-4)
    assert figures["sigma_ic_pct"] == pytest.approx(0.16667, rel=1e-4)


@pytest.mark.parametrize("ptat, ctat", [(0.04, 0.0), (0.0, 0.04)])
def test_leg_sigmas_by_rail(ptat, ctat):
    model = shared_model(0.25)
    figures = mismatch.figures(quiet(pfet_unit_ptat=ptat, pfet_unit_ctat=ctat), model, 8)
    if ctat:
        # CTAT legs alone: 12 diode units against 35 leg units, weighted by 0.75
        assert figures["sigma_mean_pct"] == pytest.approx(100 * 0.75 * 0.04 * math.sqrt(1 / 12 + 1 / 35), rel=1e-9)
        assert figures["sigma_ip_pct"] == 0 and figures["sigma_ic_pct"] == 0
    else:
        # PTAT units also mirror IP (MP1:MP2, 2/20 over kp) and IC (MP5:MP2, n*UT/VGS5)
        ip = 0.04 * math.sqrt(2 / 20) / math.log(8)
        ic = 1.3 * 0.04 * math.sqrt(1 / 10 + 1 / 20) * UT27 / 0.3
        legs = 0.04 * math.sqrt(1 / 20 + 1 / 35)
        assert figures["sigma_ip_pct"] == pytest.approx(100 * ip, rel=1e-6)
        assert figures["sigma_ic_pct"] == pytest.approx(100 * ic, rel=1e-6)
        assert figures["sigma_mean_pct"] == pytest.approx(100 * math.hypot(0.25 * math.hypot(ip, legs), 0.75 * ic), rel=1e-6)


def test_distribution_sigma_known_answer():
    figures = mismatch.figures(quiet(nfet_dist=0.012), shared_model(0.25), 8)
    # eight master units, four an output: a pair of outputs differs by 1.2 * sqrt(2 / 4)
    assert figures["sigma_out_pct"] == pytest.approx(1.2 * math.sqrt(2 / 4), rel=1e-9)
    assert figures["sigma_mean_pct"] == pytest.approx(1.2 * math.sqrt(1 / 8 + 1 / 32), rel=1e-9)


@pytest.mark.parametrize("code, units", [(8, 35), (0, 27), (15, 42)])
def test_trimmed_sigma_is_a_uniform_half_step(code, units):
    # one step is 1/units of the mean; a uniform error over a step has sigma step/sqrt(12)
    assert mismatch.figures(sigmas(), flat_model(), code)["sigma_trimmed_pct"] == pytest.approx(100 / units / math.sqrt(12))
    assert mismatch.figures(sigmas(), flat_model(), 8)["sigma_trimmed_pct"] == pytest.approx(0.824786, rel=1e-6)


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


@pytest.mark.parametrize("circuit_na", [[100, 0], [100, -100], []])
def test_compare_refuses_a_dead_circuit(circuit_na):
    with pytest.raises(bench.BenchError):
        bench.compare([100, 100][:len(circuit_na)], circuit_na)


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


# ---- prediction --------------------------------------------------------------------------

def sloped_model(vdd_fit):
    """Flat resistors; kp, VGS5 and the output gain move with supply."""
    return flat_model(kp=circuit.Linear(math.log(8), v1=0.5), vgs5=circuit.Linear(0.3, v1=0.05),
                      gain_d=circuit.Linear(1.0, v1=0.1), vdd_fit=vdd_fit)


def hand_na(code, temp, vdd, vdd_fit):
    """The circuit equations written out: IOUT = gD * 2/4 * (27 + code) * (IP/20 + IC/12)."""
    dv = vdd - vdd_fit
    ip = (math.log(8) + 0.5 * dv) * 1.380649e-23 * (temp + 273.15) / 1.602176634e-19 / 1.8e6
    ic = (0.3 + 0.05 * dv) / 4.4e6
    return 1e9 * (1.0 + 0.1 * dv) * 0.5 * (27 + code) * (ip / 20 + ic / 12)


def test_predict_follows_each_supply():
    model = sloped_model(1.8)
    values = bench.predict(model, 8, [0, 70], [1.62, 1.98])
    assert values == pytest.approx([hand_na(8, 0, 1.62, 1.8), hand_na(8, 70, 1.98, 1.8)], rel=1e-12)
    assert bench.predict(model, 5, [0, 70], 1.62) == pytest.approx([hand_na(5, 0, 1.62, 1.8), hand_na(5, 70, 1.62, 1.8)], rel=1e-12)
    assert values[0] < 0.97 * hand_na(8, 0, 1.8, 1.8)     # the slope is there to be seen


@pytest.mark.parametrize("temps, supplies", [([], 1.8), ([0, 70], [1.62, 1.8, 1.98]), ([[0, 70]], 1.8)])
def test_predict_refuses_unlike_points(temps, supplies):
    with pytest.raises(bench.BenchError):
        bench.predict(sloped_model(1.8), 8, temps, supplies)


def test_predict_refuses_a_dead_model():
    with pytest.raises(bench.BenchError):
        bench.predict(flat_model(kp=circuit.Linear(0.0), vgs5=circuit.Linear(0.0)), 8, [27], 1.8)


@pytest.mark.parametrize("vdd", [1.62, 1.98])
def test_model_figures_on_the_corners_supply(vdd):
    model = sloped_model(vdd)                       # fitted on the corner's supply, as the bench does
    predicted, figures = bench.model_figures(model, 6, vdd)
    expect = [hand_na(6, temp, vdd, vdd) for temp in bench.COMPARE_TEMPS]
    assert predicted == pytest.approx(expect, rel=1e-12)
    assert figures["tc_ppm"] == pytest.approx(1e6 * (max(expect) - min(expect)) / (np.mean(expect) * 70), rel=1e-9)
    low, mid, high = (hand_na(6, 27, supply, vdd) for supply in (1.62, 1.8, 1.98))
    assert figures["trimmed_27_na"] == pytest.approx(mid, rel=1e-12)
    assert figures["line_pct_v"] == pytest.approx(100 * (high - low) / (0.36 * mid), rel=1e-9)
    assert figures["untrimmed_na"] == pytest.approx(hand_na(8, 27, 1.8, vdd), rel=1e-12)
    assert figures["reach_lo_pct"] == pytest.approx(100 * (1 - 27 / 34.5), rel=1e-9)
    assert figures["reach_hi_pct"] == pytest.approx(100 * (42 / 34.5 - 1), rel=1e-9)
    assert figures["kp"] == pytest.approx(math.log(8)) and figures["vgs5_mv"] == pytest.approx(300.0)
    assert figures["code"] == 6


# ---- the sum run's table ----------------------------------------------------------------

def write_sum(path, rows):
    path.write_text("temp vdd case ip ic isum imean\n" + "".join(" ".join(f"{value:g}" for value in row) + "\n" for row in rows))


SUM_ROWS = [(27, 1.8, case, 30e-9, 67e-9, 2e-7, 1e-7) for case in range(3)]


def test_sum_rows_name_their_cases(tmp_path):
    write_sum(tmp_path / "sum.txt", SUM_ROWS)
    rows = bench.sum_rows(tmp_path / "sum.txt", [{"temp": 27}])
    assert [row["case"] for row in rows] == list(fit.SUM_CASES)
    assert rows[2]["isum"] == pytest.approx(2e-7)


@pytest.mark.parametrize("column, value", [(5, 0.0), (6, 0.0), (5, -2e-7), (6, 5e-10), (2, 3)])
def test_sum_rows_refuse_a_dead_leg_or_master(tmp_path, column, value):
    rows = [list(row) for row in SUM_ROWS]
    rows[1][column] = value
    write_sum(tmp_path / "sum.txt", rows)
    with pytest.raises(bench.BenchError):
        bench.sum_rows(tmp_path / "sum.txt", [{"temp": 27}])


def test_sum_rows_refuse_a_lost_row_or_file(tmp_path):
    write_sum(tmp_path / "sum.txt", SUM_ROWS[:2])
    with pytest.raises(bench.BenchError):
        bench.sum_rows(tmp_path / "sum.txt", [{"temp": 27}])
    with pytest.raises(bench.BenchError):
        bench.sum_rows(tmp_path / "absent.txt", [{"temp": 27}])


def test_points_cover_temperature_and_supply():
    names = [name for name, _, _ in bench.points(1.8)]
    assert names == ["t0", "t27", "t50", "t70", "v162", "v198"]
    assert [name for name, _, _ in bench.points(1.62)][-2:] == ["v180", "v198"]
