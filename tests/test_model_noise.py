# ---------------------------------------------------------------------------
# test_model_noise.py  known answers for the output noise figures
# ---------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import noise  # noqa: E402
from model.noise import NoiseError  # noqa: E402
import measure  # noqa: E402

CASES = ROOT / "tests" / "cases"
SHORT = noise.grid(1.0, 10.0)                 # the grid of the case files


def near(value, rel=1e-6):
    """pytest.approx with no absolute floor: its default 1e-12 would pass any density."""
    return pytest.approx(value, rel=rel, abs=0)


# ---- sweeps ------------------------------------------------------------------

def test_sweeps_match_their_grids():
    assert noise.sweep(*noise.SPAN_HZ) == "dec 20 1 10meg"
    assert noise.sweep(*noise.BAND_HZ) == "dec 20 10 100k"
    freq = noise.grid()
    assert freq.size == 141 and freq[0] == 1.0 and freq[-1] == near(1e7, rel=1e-12)
    assert freq[20] == near(10.0, rel=1e-12) and freq[60] == near(1e3, rel=1e-12)


# ---- band integral ------------------------------------------------------------------

@pytest.mark.parametrize("low, high", [(10.0, 100e3), (15.0, 70e3)])
def test_band_integral_of_white_plus_flicker(low, high):
    white, flicker = 4e-26, 2e-22                     # A^2/Hz, and A^2 (corner 5 kHz)
    freq = noise.grid()
    exact = white * (high - low) + flicker * math.log(high / low)
    assert noise.band_integral(freq, white + flicker / freq, low, high) == near(exact, rel=1e-3)


def test_band_integral_of_a_pure_power_law_is_exact():
    freq = noise.grid()
    assert noise.band_integral(freq, 1e-20 / freq ** 2, 10.0, 1e3) == near(1e-20 * (1 / 10 - 1 / 1e3), rel=1e-9)


@pytest.mark.parametrize("low, high", [(0.5, 100.0), (10.0, 2e7), (100.0, 10.0)])
def test_band_outside_the_sweep_fails(low, high):
    freq = noise.grid()
    with pytest.raises(NoiseError):
        noise.band_integral(freq, np.ones_like(freq), low, high)


def test_spot_density_between_points():
    freq = noise.grid()
    assert noise.density_at(freq, 1e-22 / freq, 15.0) == near(1e-22 / 15.0, rel=1e-9)


# ---- bodies ----------------------------------------------------------------------

def test_two_bodies_against_a_hand_value():
    # 4kT at 27 C = 4 * 1.380649e-23 * 300.15 = 1.6576071894e-20 J
    # body a: 1 Mohm, |0.3+0.4j|^2 = 0.25; body b: 250 kohm, |2j|^2 = 4
    # 1.6576071894e-20 * (0.25 / 1e6 + 4 / 2.5e5) = 2.6936116828e-25 A^2/Hz
    per_body = noise.body_densities(27.0, {"a": 1e6, "b": 2.5e5},
                                    {"a": np.array([0.3 + 0.4j]), "b": np.array([2j])})
    assert per_body["a"][0] == near(4.144017934e-27, rel=1e-8)
    assert per_body["a"][0] + per_body["b"][0] == near(2.6936116828e-25, rel=1e-8)


def test_bodies_without_a_transfer_fail():
    with pytest.raises(NoiseError):
        noise.body_densities(27.0, {"a": 1e6, "b": 1e6}, {"a": np.array([1.0])})


def state(**values):
    return {name: ("voltage" if name.startswith("v(") else "current", np.array([value])) for name, value in values.items()}


SEGMENTS = {"x1.x0": {"body": ("x1.x0.t1", "x1.x0.t2"), "nominal": 4e5,
                      "heads": {"1": ("a", "x1.x0.t1"), "2": ("x1.x0.t2", "b")}},
            "x2.x0": {"body": ("x2.x0.t1", "x2.x0.t2"), "nominal": 8e5,
                      "heads": {"1": ("0", "x2.x0.t1"), "2": ("x2.x0.t2", "0")}}}


def working(amps_x1, amps_x2=0.0):
    return state(**{"v(x1.x0.t1)": 0.05, "v(x1.x0.t2)": 0.04, "i(@r.x1.x0.rend1[i])": amps_x1,
                    "v(x2.x0.t1)": 0.0, "v(x2.x0.t2)": 0.0, "i(@r.x2.x0.rend1[i])": amps_x2})


def test_body_resistance_from_its_working_point():
    found = noise.body_resistances(working(2.5e-8), SEGMENTS)
    assert found["b.x1.x0.brbody"] == near(4e5)
    assert found["b.x2.x0.brbody"] == near(8e5)          # idle: nominal, scaled as x1


def test_body_resistance_from_a_head_listed_the_other_way():
    segments = {"x1.x0": dict(SEGMENTS["x1.x0"], heads={"1": ("x1.x0.t1", "a"), "2": ("x1.x0.t2", "b")}),
                "x2.x0": SEGMENTS["x2.x0"]}
    assert noise.body_resistances(working(-2.5e-8), segments)["b.x1.x0.brbody"] == near(4e5)
    with pytest.raises(NoiseError):
        noise.body_resistances(working(2.5e-8), segments)


def test_body_resistance_is_not_read_from_the_b_source():
    # the B-source's own current leaves out the restored TC factor
    lost = {name: value for name, value in working(2.5e-8).items() if "@r.x1" not in name}
    lost["i(@b.x1.x0.brbody[i])"] = ("current", np.array([2.5e-8]))
    with pytest.raises(measure.MeasureError):
        noise.body_resistances(lost, SEGMENTS)


@pytest.mark.parametrize("amps", [2.5e-6, -2.5e-8, 0.0])
def test_body_resistance_off_its_listing_value_fails(amps):
    with pytest.raises(NoiseError):
        noise.body_resistances(working(amps), SEGMENTS)


def test_transfer_deck_saves_each_head_current():
    text = noise.transfer_text(SEGMENTS)
    saved = " ".join(line for line in text.splitlines() if line.startswith(".save"))
    for prefix in SEGMENTS:
        assert f"@r.{prefix}.rend1[i]" in saved and f"@r.{prefix}.rend2[i]" in saved
    assert "@b." not in saved


# ---- the total: .noise plus the bodies ------------------------------------------------

# 4kT at 70 C = 4 * 1.380649e-23 * 343.15 = 1.8950788174e-20 J
# body a: 1 Mohm, |H| = 0.5: 4.7376970435e-27; b: 250 kohm, |H| = 2: 3.0321261078e-25;
# c: 2 Mohm, |H| = 1: 9.4753940870e-27 A^2/Hz; together 3.1742570191e-25
BODIES_70C = 3.1742570191e-25
HEADS = 1e-25


def flat_spectrum(temp=70.0):
    freq = noise.grid()
    ones = np.ones_like(freq)
    return noise.spectrum_figures(freq, HEADS * ones, temp, {"a": 1e6, "b": 2.5e5, "c": 2e6},
                                  {"a": 0.5j * ones, "b": -2.0 * ones, "c": (0.6 + 0.8j) * ones})


def test_total_is_heads_plus_bodies_at_the_runs_temperature():
    figures = flat_spectrum()
    band = noise.BAND_HZ[1] - noise.BAND_HZ[0]
    assert figures["bodies"][0] == near(BODIES_70C, rel=1e-8)
    assert figures["total"][0] == near(HEADS + BODIES_70C, rel=1e-8)
    assert figures["density_10hz_pa"] == near(1e12 * math.sqrt(HEADS + BODIES_70C), rel=1e-8)
    assert figures["density_1khz_pa"] == near(1e12 * math.sqrt(HEADS + BODIES_70C), rel=1e-8)
    assert figures["rms_pa"] == near(1e12 * math.sqrt((HEADS + BODIES_70C) * band), rel=1e-8)
    assert figures["rms_mos_heads_pa"] == near(1e12 * math.sqrt(HEADS * band), rel=1e-8)
    assert figures["rms_bodies_pa"] == near(1e12 * math.sqrt(BODIES_70C * band), rel=1e-8)
    assert [name for name, _ in figures["largest_bodies"]] == ["b", "c", "a"]


def test_total_follows_the_runs_temperature():
    cold = flat_spectrum(0.0)
    assert cold["bodies"][0] == near(BODIES_70C * 273.15 / 343.15, rel=1e-8)
    assert cold["total"][0] == near(HEADS + BODIES_70C * 273.15 / 343.15, rel=1e-8)
    assert cold["temp_c"] == 0.0


def test_total_needs_a_transfer_on_its_grid():
    freq = noise.grid()
    with pytest.raises(NoiseError):
        noise.spectrum_figures(freq, HEADS * np.ones_like(freq), 27.0, {"a": 1e6}, {"a": np.ones(3)})
    with pytest.raises(NoiseError):
        noise.spectrum_figures(freq, HEADS * np.ones_like(freq), 27.0, {}, {})


# ---- ranking ----------------------------------------------------------------------

@pytest.mark.parametrize("values, order", [((1.0, 2.0, 3.0, 0.5), ["c", "b", "a"]),
                                           ((3.0, 2.0, 1.0, 0.5), ["a", "b", "c"]),
                                           ((0.5, 1.0, 2.0, 3.0), ["d", "c", "b"])])
def test_largest_in_either_order(values, order):
    ranked = noise.largest(dict(zip("abcd", values)))
    assert [name for name, _ in ranked] == order
    assert [value for _, value in ranked] == sorted(values, reverse=True)[:3]


def test_too_few_contributions_fail():
    with pytest.raises(NoiseError):
        noise.largest({"a": 1.0, "b": 2.0})


# ---- run files ----------------------------------------------------------------------

def test_spectrum_read():
    freq, density = noise.read_spectrum(CASES / "noise_spectrum.txt", SHORT)
    assert density[0] == near(1e-26 + 1e-24) and density[-1] == near(1e-26 + 1e-25)


def test_transfer_read_as_complex():
    transfer = noise.read_transfer(CASES / "noise_transfer.txt", SHORT)
    assert transfer[0] == near(0.3 - 0.4j)


@pytest.mark.parametrize("name", ["noise_missing.txt", "noise_spectrum_cut.txt", "noise_spectrum_word.txt"])
def test_spectrum_missing_cut_or_garbled_fails(name):
    with pytest.raises(NoiseError):
        noise.read_spectrum(CASES / name, SHORT)


def test_spectrum_on_another_grid_fails():
    with pytest.raises(NoiseError):
        noise.read_spectrum(CASES / "noise_spectrum.txt")


@pytest.mark.parametrize("name", ["noise_missing.txt", "noise_spectrum_cut.txt", "noise_spectrum.txt"])
def test_transfer_missing_cut_or_without_its_columns_fails(name):
    with pytest.raises(NoiseError):
        noise.read_transfer(CASES / name, SHORT)


# ---- the .noise output --------------------------------------------------------------

LISTING = """\
  12 : m.x1.msky130_fd_pr__nfet_01v8 d g 0 0 x1:nshort_model l=1 w=1
  40 : r.x2.x0.rend1 a x2.x0.t1 x2.x0:reshead r= 112
  41 : r.x2.x0.rend2 x2.x0.t2 b x2.x0:reshead r= 112
  42 : b.x2.x0.brbody x2.x0.t1 x2.x0.t2 i= v(x2.x0.t1,x2.x0.t2) / 4e5
"""
BODIES = ["b.x2.x0.brbody"]


def test_generators_read_and_checked():
    generators = noise.read_generators(CASES / "noise_band.raw")
    assert "inoise_total" not in generators
    flicker, thermal = noise.check_generators(generators, LISTING, BODIES)
    assert flicker == near(3e-22) and thermal == near(1e-22)


@pytest.mark.parametrize("name", ["noise_missing.raw", "state_working.raw", "noise_spectrum.txt"])
def test_generators_missing_or_not_integrated_noise_fail(name):
    with pytest.raises(NoiseError):
        noise.read_generators(CASES / name)


def mutated(change):
    generators = noise.read_generators(CASES / "noise_band.raw")
    change(generators)
    return generators


@pytest.mark.parametrize("change", [
    lambda g: g.update({"onoise_total.m.x1.msky130_fd_pr__nfet_01v8.1overf": 0.0}),      # no flicker
    lambda g: g.update({"onoise_total.m.x1.msky130_fd_pr__nfet_01v8.id": 0.0}),          # no thermal
    lambda g: g.pop("onoise_total.m.x1.msky130_fd_pr__nfet_01v8.1overf"),
    lambda g: g.pop("onoise_total_r.x2.x0.rend2_thermal"),
    lambda g: g.update({"onoise_total.b.x2.x0.brbody": 1e-26}),                           # body counted by .noise
    lambda g: g.update({"onoise_total": 8.0004e-22}),                                     # devices do not sum to it
    lambda g: g.pop("onoise_total"),
])
def test_generators_that_cannot_stand_fail(change):
    with pytest.raises(NoiseError):
        noise.check_generators(mutated(change), LISTING, BODIES)


def test_listing_without_mos_fails():
    with pytest.raises(NoiseError):
        noise.check_generators(noise.read_generators(CASES / "noise_band.raw"), LISTING.split("\n", 1)[1], BODIES)


# ---- the log ------------------------------------------------------------------------

def log(temps, solver="SPARSE 1.3"):
    return "".join(f"Doing analysis at TEMP = {temp:f} and TNOM = 27.000000\n\nUsing {solver} as Direct Linear Solver\n"
                   for temp in temps)


def test_log_read():
    text = log([27.0] * 4)
    noise.check_solver(text, 4)
    assert noise.analysis_temperature(text, 4) == 27.0


@pytest.mark.parametrize("text", [log([27.0] * 4, "KLU"), log([27.0] * 3), log([27.0] * 3) + log([27.0], "KLU"), ""])
def test_klu_or_an_unstated_solver_fails(text):
    with pytest.raises(NoiseError):
        noise.check_solver(text, 4)


@pytest.mark.parametrize("text", [log([27.0, 27.0, 70.0, 27.0]), log([27.0] * 3), ""])
def test_two_temperatures_or_a_lost_analysis_fail(text):
    with pytest.raises(NoiseError):
        noise.analysis_temperature(text, 4)


def test_deck_sweeps_are_the_models():
    text = noise.deck_body()
    assert "write hb_state.raw" in text and "set sqrnoise" in text


def test_code_out_of_range_fails_before_any_run(tmp_path):
    with pytest.raises(NoiseError):
        noise.output_noise(tmp_path, "", "cells.spice", 16)
    assert not any(tmp_path.iterdir())


def test_body_with_a_rounding_voltage_and_no_current_is_idle():
    # the rail PD's delay segment at the working point: 2.2e-22 V over 0 A
    near_zero = dict(working(2.5e-8))
    near_zero["v(x2.x0.t1)"] = ("voltage", np.array([2.22098e-22]))
    assert noise.body_resistances(near_zero, SEGMENTS)["b.x2.x0.brbody"] == near(8e5)
    # the detector's reference at VDD at both ends, under the node shunt: 3.3 nV over 0.33 fA
    shunted = dict(working(2.5e-8, -3.25587e-16))
    shunted["v(x2.x0.t1)"] = ("voltage", np.array([-3.34815e-09]))
    assert noise.body_resistances(shunted, SEGMENTS)["b.x2.x0.brbody"] == near(8e5)
    for volts, amps in ((1e-3, 0.0), (0.0, 1e-12)):
        off = dict(working(2.5e-8, amps))
        off["v(x2.x0.t1)"] = ("voltage", np.array([volts]))
        with pytest.raises(NoiseError):
            noise.body_resistances(off, SEGMENTS)


# ---- spot densities and idle bodies ----------------------------------------------------

def test_spot_densities_of_a_flicker_spectrum():
    # 1/f alone, 1e-22 A^2 at 1 Hz: 1e-23 A^2/Hz at 10 Hz (3.1623 pA/rtHz), 1e-25 at 1 kHz (0.31623)
    freq = noise.grid()
    ones = np.ones_like(freq)
    figures = noise.spectrum_figures(freq, 1e-22 / freq, 27.0, {"a": 1e6, "b": 1e6, "c": 1e6},
                                     {"a": 0 * ones, "b": 0 * ones, "c": 0 * ones})
    assert figures["density_10hz_pa"] == near(3.16227766, rel=1e-8)
    assert figures["density_1khz_pa"] == near(0.316227766, rel=1e-8)


@pytest.mark.parametrize("amps, scale", [(2.0e-8, 1.25), (5.0e-8, 0.5)])
def test_idle_body_is_scaled_as_the_measured(amps, scale):
    # x1: 10 mV over amps is scale times its listing's 4e5 ohm, so idle x2 takes scale times its 8e5
    found = noise.body_resistances(working(amps), SEGMENTS)
    assert found["b.x1.x0.brbody"] == near(scale * 4e5)
    assert found["b.x2.x0.brbody"] == near(scale * 8e5)


def test_every_body_idle_fails():
    with pytest.raises(NoiseError):
        noise.body_resistances(working(0.0) | {"v(x1.x0.t1)": ("voltage", np.array([0.04]))}, SEGMENTS)
