# ---------------------------------------------------------------------------
# test_model_montecarlo.py  known answers of the Monte Carlo record
# ---------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import circuit, mismatch, records  # noqa: E402

UT_PER_KELVIN = 1.380649e-23 / 1.602176634e-19
SIGMAS = {"pfet_unit_ptat": 0.04, "pfet_unit_ctat": 0.01, "nfet_dist": 0.012, "nfet_core": 1.5e-3,
          "nfet_mn5": 1.2e-3, "res_segment": 0.002}


def die_model():
    """kp moves with supply, VGS5 and the output gain with temperature."""
    return circuit.Model(kp=circuit.Linear(2.6, v1=4.0), vgs5=circuit.Linear(0.3, -1.5e-3),
                         gain_p=circuit.Linear(1.0), gain_c=circuit.Linear(1.0), gain_d=circuit.Linear(1.0, 0.02),
                         rp27=2.3e6, rc27=5.7e6, tc1=0.0, tc2=0.0)


def hand_na(code, temp, vdd, error_p=0.0, error_c=0.0):
    """die_model written out: IOUT = gD * 4/8 * (27 + code) * (IP/20 * (1 + eP) + IC/12 * (1 + eC))."""
    ip = (2.6 + 4.0 * (vdd - 1.8)) * UT_PER_KELVIN * (temp + 273.15) / 2.3e6
    ic = (0.3 - 1.5e-3 * (temp - 27)) / 5.7e6
    return 1e9 * (1 + 0.02 * (temp - 27)) * 0.5 * (27 + code) * (ip / 20 * (1 + error_p) + ic / 12 * (1 + error_c))


def still(**changes):
    """A die with no mismatch but the errors named."""
    draw = {name: 0.0 for name in mismatch.sources(SIGMAS)}
    return draw | {"units_p": np.zeros(5), "units_c": np.zeros(5)} | changes


class Ones:
    """A generator whose every normal deviate is 1."""

    def normal(self, size=None):
        return 1.0 if size is None else np.ones(size)


# ---- mismatch draws ------------------------------------------------------------------

def test_each_leg_and_the_base_draw_on_each_rail():
    draw = records.mismatch_draw(Ones(), SIGMAS)
    assert list(draw["units_p"]) == [0.04] * 5 and list(draw["units_c"]) == [0.01] * 5
    assert draw["dist"] == pytest.approx(0.012 * math.sqrt(1 / 8 + 1 / 32), rel=1e-12)
    # code 15, every unit at +1 sigma: sum(sqrt(size)) / 42 of one unit's error
    expect = 0.04 * (math.sqrt(27) + 1 + math.sqrt(2) + 2 + math.sqrt(8)) / 42
    assert records.leg_error(draw["units_p"], 15) == pytest.approx(expect, rel=1e-12)


def test_leg_draws_are_independent():
    draw = records.mismatch_draw(np.random.default_rng(3), SIGMAS)
    for rail in ("units_p", "units_c"):
        assert np.shape(draw[rail]) == (5,) and np.unique(draw[rail]).size == 5


@pytest.mark.parametrize("errors", [[0.1] * 4, [0.1] * 6, []])
def test_a_short_or_long_leg_draw_fails(errors):
    with pytest.raises(records.RecordError):
        records.leg_error(np.array(errors), 15)


def test_a_draw_without_a_group_fails():
    sigmas = dict(SIGMAS)
    del sigmas["pfet_unit_ctat"]
    with pytest.raises(mismatch.MismatchError):
        records.mismatch_draw(Ones(), sigmas)


# ---- process deviates ------------------------------------------------------------------

def corner_fits():
    """ss/ff move the first parameter by 3, sf/fs the second by 30, the resistor corners the third by 300."""
    table = {("tt", "typ"): np.zeros(3)}
    for process, offset in (("ss", -3.0), ("ff", 3.0), ("sf", 30.0), ("fs", -30.0)):
        for passive, shift in (("low", -300.0), ("typ", 0.0), ("high", 300.0)):
            table[(process, passive)] = np.array([offset if process in ("ss", "ff") else 0.0,
                                                  offset if process in ("sf", "fs") else 0.0, shift])
    return table


@pytest.mark.parametrize("z, expect", [((4.5, 0, 0), (4.5, 0, 0)), ((-4.5, 0, 0), (-4.5, 0, 0)),
                                       ((7.0, 0, 0), (6.0, 0, 0)), ((-9.0, 0, 0), (-6.0, 0, 0)),
                                       ((0, 5.4, 0), (0, 54.0, 0)), ((0, -8.0, 0), (0, -60.0, 0)),
                                       ((0, 0, 4.5), (0, 0, 450.0)), ((0, 0, -7.5), (0, 0, -600.0))])
def test_deviates_run_past_the_corner_up_to_twice_it(z, expect):
    # the corner at 3 sigma, followed linearly out to 6 sigma and held there
    assert records.interpolate(corner_fits(), *z) == pytest.approx(expect, abs=1e-12)


# ---- one die ---------------------------------------------------------------------------

@pytest.mark.parametrize("code, temp, vdd", [(7, 27, 1.8), (0, 0, 1.62), (15, 70, 1.98)])
def test_a_still_die_is_the_model(code, temp, vdd):
    value = 1e9 * records.sample_iout(die_model(), still(), code, temp, vdd)
    assert value == pytest.approx(hand_na(code, temp, vdd), rel=1e-12)


@pytest.mark.parametrize("rail", ["units_p", "units_c"])
def test_each_rails_legs_take_their_own_draw(rail):
    # code 8: the base leg's 27 units at +0.1 of a unit, the 8-unit leg at +0.2
    errors = np.array([0.1, 0.5, 0.5, 0.5, 0.2])
    leg = (27 * 0.1 / math.sqrt(27) + 8 * 0.2 / math.sqrt(8)) / 35
    value = 1e9 * records.sample_iout(die_model(), still(**{rail: errors}), 8, 27, 1.8)
    expect = hand_na(8, 27, 1.8, error_p=leg if rail == "units_p" else 0.0, error_c=leg if rail == "units_c" else 0.0)
    assert value == pytest.approx(expect, rel=1e-12)


def test_a_die_is_trimmed_at_27_c_and_its_tc_read_at_1v8():
    row = records.die_row(die_model(), still(), [0.5, -1.0, 2.0])
    # 27 C, 1.8 V: code 7 gives 99.41 nA, code 6 96.49 nA (at 25 C code 8 would be nearest)
    assert row["code"] == 7
    assert row["trimmed_27_na"] == pytest.approx(hand_na(7, 27, 1.8), rel=1e-12)
    assert row["untrimmed_na"] == pytest.approx(hand_na(8, 27, 1.8), rel=1e-12)
    means = {vdd: [hand_na(7, temp, vdd) for temp in records.MC_TEMPS] for vdd in records.MC_SUPPLIES}
    at_1v8 = means[1.8]
    assert row["tc_ppm"] == pytest.approx(1e6 * np.ptp(at_1v8) / (np.mean(at_1v8) * 70), rel=1e-9)
    assert row["tc_ppm"] == pytest.approx(14803.27, rel=1e-6)             # 14348 at 1.62 V, 15194 at 1.98 V
    assert row["low_na"] == pytest.approx(min(min(values) for values in means.values()), rel=1e-12)
    assert row["high_na"] == pytest.approx(max(max(values) for values in means.values()), rel=1e-12)
    assert row["z"] == [0.5, -1.0, 2.0]


def test_a_die_without_its_ctat_legs_fails():
    draw = still()
    del draw["units_c"]
    with pytest.raises(KeyError):
        records.die_row(die_model(), draw, [0.0, 0.0, 0.0])


# ---- summary ---------------------------------------------------------------------------

def rows_of(low, high, tc):
    return [{"code": 7, "low_na": a, "high_na": b, "untrimmed_na": 100.0, "tc_ppm": c} for a, b, c in zip(low, high, tc)]


@pytest.mark.parametrize("order", [1, -1])
def test_summary_tails_and_worst_tc_in_both_orders(order):
    # 1001 dies at 0 .. 1000: the 0.135th percentile lies at 1.35, the 99.865th at 998.65
    ranks = np.arange(1001.0)[::order]
    tc = (10.0 + ranks / 10)
    result = records.summary(rows_of(ranks, 2000 + ranks, tc))
    assert result["trimmed_low_na"] == pytest.approx([0.0, 1.35], abs=1e-9)
    assert result["trimmed_high_na"] == pytest.approx([3000.0, 2998.65], abs=1e-9)
    assert result["tc_ppm"] == pytest.approx([60.0, 109.0, 110.0], abs=1e-9)


@pytest.mark.parametrize("tc, worst", [([40.0, 90.0, 20.0], 90.0), ([90.0, 20.0, 40.0], 90.0), ([20.0, 40.0, 90.0], 90.0)])
def test_summary_worst_tc_is_the_greatest(tc, worst):
    result = records.summary(rows_of([96.0] * 3, [101.0] * 3, tc))
    assert result["tc_ppm"][0] == 40.0 and result["tc_ppm"][2] == worst


def test_summary_of_no_dies_or_a_lost_figure_fails():
    with pytest.raises(ValueError):
        records.summary([])
    rows = rows_of([96.0], [101.0], [40.0])
    del rows[0]["tc_ppm"]
    with pytest.raises(KeyError):
        records.summary(rows)


# ---- the whole record, process and mismatch stilled --------------------------------------

def still_record():
    """Every corner fitted to die_model, every sigma zero: each die is die_model."""
    model = {name: (value.__dict__ if isinstance(value, circuit.Linear) else value)
             for name, value in die_model().__dict__.items()}
    corners = {"tt": {"corner": {"name": "tt", "process": "tt"}, "model": {"model": model, "sigmas": {name: 0.0 for name in SIGMAS}}}}
    for process in ("ss", "ff", "sf", "fs"):
        for passive in ("low", "typ", "high"):
            corners[f"{process}_{passive}"] = {"corner": {"name": f"{process}_{passive}", "process": process, "res": passive},
                                               "model": {"model": model}}
    return {"corners": corners}


def test_monte_carlo_of_still_dies():
    rows = records.monte_carlo(still_record(), samples=3, seed=5)
    expect = records.die_row(die_model(), still(), [0.0, 0.0, 0.0])
    for row in rows:
        assert {name: value for name, value in row.items() if name != "z"} == pytest.approx(
            {name: value for name, value in expect.items() if name != "z"}, rel=1e-9)
    assert len({tuple(row["z"]) for row in rows}) == 3


def test_monte_carlo_without_a_corner_fails():
    record = still_record()
    del record["corners"]["sf_high"]
    with pytest.raises(records.RecordError):
        records.monte_carlo(record, samples=1)
