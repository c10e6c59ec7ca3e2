# ---------------------------------------------------------------------------
# test_model_records.py  record figures and Monte Carlo pieces
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import circuit, records, waveforms  # noqa: E402


# ---- waveforms ----------------------------------------------------------------------

def test_overshoot_peak_and_time_above_twice():
    time = np.linspace(0, 20e-6, 2001)
    mean = 100e-9 * (1 + 9 * np.exp(-time / 2e-6))          # 10x at 0, 2x at 2*ln(9) us
    ratio, above, at = waveforms.overshoot(time, mean, 100e-9, 0.0)
    assert ratio == pytest.approx(10.0)
    assert above == pytest.approx(2e-6 * np.log(9), abs=2e-8)
    assert at == 0.0
    ratio, above, _ = waveforms.overshoot(time, 100e-9 * np.ones_like(time), 100e-9, 0.0)
    assert (ratio, above) == (1.0, 0.0)


def test_overshoot_needs_a_final_and_samples():
    with pytest.raises(waveforms.WaveformError):
        waveforms.overshoot([0, 1], [1, 2], 0.0, 0.0)
    with pytest.raises(waveforms.WaveformError):
        waveforms.overshoot([0, 1], [1, 2], 1.0, 5.0)


def test_recovery_takes_the_slowest_output_in_both_orders():
    time = np.linspace(0, 100e-6, 10001)
    fast = 100e-9 * (1 - np.exp(-time / 2e-6))
    slow = 100e-9 * (1 - np.exp(-time / 5e-6))
    expect = 5e-6 * np.log(50)
    for outputs in ([fast, slow], [slow, fast]):
        seconds, settled = waveforms.recovery(time, outputs, [100e-9, 100e-9], 0.0)
        assert seconds == pytest.approx(expect, rel=1e-3) and settled


def test_recovery_unsettled_is_the_whole_window():
    time = np.linspace(0, 10e-6, 101)
    seconds, settled = waveforms.recovery(time, [50e-9 * np.ones(101)], [100e-9], 0.0)
    assert seconds == pytest.approx(10e-6) and not settled


def test_compliance_knee():
    vout = np.linspace(0, 1.8, 181)
    iout = 100e-9 * np.minimum(vout / 0.3, 1.0)             # triode below 0.3 V, flat above
    knee = waveforms.compliance(vout, iout, 1.2)
    assert knee == pytest.approx(0.297, abs=1e-3)
    with pytest.raises(waveforms.WaveformError):
        waveforms.compliance(vout[::-1], iout[::-1], 1.2)
    with pytest.raises(waveforms.WaveformError):
        waveforms.compliance(vout, iout, 2.5)


# ---- process interpolation ---------------------------------------------------------------

def test_vector_round_trip():
    model = circuit.Model(kp=circuit.Linear(2.6, 1e-5, 0, 0.1), vgs5=circuit.Linear(0.3, -1.3e-3, 5e-7, 0.003),
                          gain_p=circuit.Linear(1.01), gain_c=circuit.Linear(0.99), gain_d=circuit.Linear(1.0),
                          rp27=2.3e6, rc27=5.7e6, tc1=-2.47e-3, tc2=2.7e-6)
    again = records.from_vector(records.vector(model), model)
    assert again == model


def fits():
    typical = np.zeros(3)
    table = {("tt", "typ"): typical}
    for process, offset in (("ss", -3.0), ("ff", 3.0), ("sf", 30.0), ("fs", -30.0)):
        for passive, shift in (("low", -300.0), ("typ", 0.0), ("high", 300.0)):
            table[(process, passive)] = typical + np.array([offset if process in ("ss", "ff") else 0.0,
                                                            offset if process in ("sf", "fs") else 0.0, shift])
    return table


def test_interpolation_reaches_each_corner_at_three_sigma():
    table = fits()
    assert np.allclose(records.interpolate(table, 3, 0, 0), [3, 0, 0])
    assert np.allclose(records.interpolate(table, -3, 0, 0), [-3, 0, 0])
    assert np.allclose(records.interpolate(table, 0, 3, 0), [0, 30, 0])
    assert np.allclose(records.interpolate(table, 0, -1.5, 0), [0, -15, 0])
    assert np.allclose(records.interpolate(table, 0, 0, -3), [0, 0, -300])
    assert np.allclose(records.interpolate(table, 1, 0, 1.5), [1, 0, 150])


def test_leg_error_weights_by_size():
    errors = np.array([0.1, 1.0, 1.0, 1.0, 1.0])
    assert records.leg_error(errors, 0) == pytest.approx(0.1 / np.sqrt(27))
    expect = (27 * 0.1 / np.sqrt(27) + 8 * 1.0 / np.sqrt(8)) / 35
    assert records.leg_error(errors, 8) == pytest.approx(expect)


def test_monte_carlo_summary_counts():
    rows = [{"code": 3, "low_na": 96.0, "high_na": 101.0, "untrimmed_na": 110.0, "tc_ppm": 40.0},
            {"code": 15, "low_na": 94.0, "high_na": 99.0, "untrimmed_na": 80.0, "tc_ppm": 90.0}]
    result = records.summary(rows)
    assert result["inside_window"] == 1 and result["at_code_ends"] == 1
    assert result["codes"][3] == 1 and result["codes"][15] == 1
    assert result["trimmed_low_na"][0] == 94.0 and result["trimmed_high_na"][0] == 101.0
