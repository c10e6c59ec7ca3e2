# ---------------------------------------------------------------------------
# test_bench_files.py  wake, startup, stab, trimsweep from synthetic wrdata files
# ---------------------------------------------------------------------------
"""Each bench entry of tools/measure.py reads a folder of files written as the
decks write them (benches/wake.sp, startup.sp, stab.sp, trimsweep.sp): wrdata
with wr_singlescale and wr_vecnames, echo for the code means, the working state
of tests/cases. The waveforms are built so that every figure has a closed-form
answer, no two outputs or loops share a value, and the trim means are not
symmetric about mid-scale."""

import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
OUTPUTS = [f"i(vm{k})" for k in range(8)]
FINALS = [1e-9 * (95 + 1.5 * k) for k in range(8)]     # 95 to 105.5 nA, no two alike


# ---- files as the decks write them ---------------------------------------------------

def wrdata(path, columns):
    """An ngspice wrdata file (wr_singlescale, wr_vecnames): names in 16-character
    fields, values as ' %.8e' with a trailing blank."""
    names = list(columns)
    rows = np.column_stack([np.asarray(columns[name], float) for name in names])
    text = "".join(f" {name:<15}" for name in names) + "\n"
    text += "".join("".join(f"{value: .8e} " for value in row) + "\n" for row in rows)
    Path(path).write_text(text)


def working_state(folder):
    """The working state of tests/cases: IP 25 nA, IC 40 nA, outputs 100 nA."""
    shutil.copy(CASES / "state_working.raw", folder / "hb_state.raw")
    shutil.copy(CASES / "listing_core.txt", folder / "hb_listing.txt")


def figures(lines):
    """name = value lines of a bench entry, each name once."""
    found = {}
    for line in lines:
        if not line.startswith("*"):
            name, _, value = line.partition(" = ")
            assert name not in found
            found[name] = float(value)
    return found


def wake_figures(lines):
    """The overshoot and charge lines of a wake bench, each once."""
    return figures([line for line in lines if line.startswith(("overshoot = ", "charge_pc = "))])


def comments(lines, start):
    return [line for line in lines if line.startswith(start)]


def reference_outputs(time, window):
    """Outputs of a reference run: 80% of each final until the last `window`,
    then a ramp from -8% to +8% about the final, whose mean over that window
    is the final and over half of it 4% above."""
    start = time[-1] - window
    ramp = np.where(time < start - 1e-12, 0.8, 1 + 0.16 * (time - start) / window - 0.08)
    return {name: final * ramp for name, final in zip(OUTPUTS, FINALS)}


# ---- wake -------------------------------------------------------------------------
# PD edges ramp over 1 us, so the crossing of half the supply lies mid-ramp.
# Releases at 20.5, 152.5, 226.5 and 260.5 us; PD rises again at 150.5, 222.5
# and 256.5 us. The low after 226.5 lasts 30 us, under the 50 us that makes a
# case; the one after 152.5 lasts 70 us, under twice that.

VDD = 1.8
PD_CORNERS = [(0, VDD), (20, VDD), (21, 0), (150, 0), (151, VDD), (152, VDD), (153, 0), (222, 0), (223, VDD),
              (226, VDD), (227, 0), (256, 0), (257, VDD), (260, VDD), (261, 0), (400, 0)]
RELEASES = [20.5, 152.5, 226.5, 260.5]
RISES = [150.5, 222.5, 256.5]
RISE_START, HOLD = 1.5, 2.0     # outputs drop 2 us after PD rises, as the rails take time to discharge
TAU_FAST = 1.5
# (release, output, tau in us, overshoot): the slowest output of each case
SLOWEST = {20.5: (2, 4.0, False), 152.5: (5, 20.0, False), 226.5: (0, 2.0, False), 260.5: (6, 4.0, True)}


def wake_time_grid():
    coarse = np.arange(0, 400.0001, 0.5)
    fine = np.concatenate([np.arange(t - RISE_START, t + RISE_START + 1e-9, 0.01) for t in RELEASES + RISES])
    return np.unique(np.round(np.concatenate([coarse, fine]), 6)) * 1e-6


def wake_outputs(time):
    t_us = 1e6 * time
    outputs = {name: np.zeros_like(time) for name in OUTPUTS}
    for release in RELEASES:
        rise = min([r for r in RISES if r > release], default=1e9)
        inside = (t_us >= release) & (t_us < rise + HOLD)
        dt = t_us[inside] - release
        slowest, tau, overshoot = SLOWEST[release]
        for k, (name, final) in enumerate(zip(OUTPUTS, FINALS)):
            if k == slowest:
                shape = 1 + 0.5 * np.exp(-dt / tau) if overshoot else 1 - np.exp(-dt / tau)
            else:
                shape = 1 - np.exp(-dt / TAU_FAST)
            outputs[name][inside] = final * shape
    return outputs


# Supply pin: 400 nA steady in the reference; after the first release a wake
# surge of 2 uA decaying with 5 us, so 2 uA x 5 us x (1 - e^-10) = 9.99955 pC
# in the first 50 us. A slower surge before the release must not count.
STEADY, SURGE, SURGE_TAU = 400e-9, 2e-6, 5.0
CHARGE_PC = 1e12 * SURGE * SURGE_TAU * 1e-6 * (1 - math.exp(-50 / SURGE_TAU))


def supply_current(time):
    t_us = 1e6 * time
    after = np.clip(t_us - RELEASES[0], 0, None)
    surge = np.where(t_us >= RELEASES[0], SURGE * np.exp(-after / SURGE_TAU), 5 * SURGE)
    return -(STEADY + surge)


def write_wake(folder, pd_scale=1.0):
    working_state(folder)
    ref_time = np.arange(0, 300.0001, 0.5) * 1e-6
    wrdata(folder / "wake_ref.txt", {"time": ref_time, "i(vdd)": np.full_like(ref_time, -STEADY),
                                     **reference_outputs(ref_time, 50e-6)})
    time = wake_time_grid()
    corners = np.array(PD_CORNERS)
    pd = pd_scale * np.interp(1e6 * time, corners[:, 0], corners[:, 1])
    wrdata(folder / "wake.txt", {"time": time, "v(pd)": pd, "v(vdd)": np.full_like(time, VDD),
                                 "i(vdd)": supply_current(time), **wake_outputs(time)})


def wake_cases(lines):
    releases = [float(line.split()[3]) for line in comments(lines, "* release at")]
    settled = ["not settled" not in line for line in comments(lines, "* release at")]
    times = [float(line.split(" = ")[1]) for line in lines if line.startswith("twake_us = ")]
    return releases, settled, times


def test_wake_bench_known_settling(tmp_path):
    write_wake(tmp_path)
    lines = measure.wake_bench(tmp_path)
    assert lines[0].startswith("* hb_state.raw: ") and "IP 25.00 nA" in lines[0]
    releases, settled, times = wake_cases(lines)
    # the 30 us low after 226.5 us is no case; the 70 us low after 152.5 us is
    assert releases == pytest.approx([20.5, 152.5, 260.5], abs=0.02)
    assert settled == [True, False, True]
    assert times[0] == pytest.approx(4.0 * math.log(50), abs=0.03)      # output 2, rising
    assert times[1] == pytest.approx(222.5 - 152.5, abs=0.03)           # output 5 still off: the whole window
    assert times[2] == pytest.approx(4.0 * math.log(25), abs=0.03)      # output 6, falling from 1.5 times its final


def test_wake_bench_reads_pd_against_its_own_supply(tmp_path):
    # PD and VDD at 1.62 V: the threshold follows the supply, the releases stay mid-ramp
    write_wake(tmp_path, pd_scale=0.9)
    table = measure.read_wrdata(tmp_path / "wake.txt")
    wrdata(tmp_path / "wake.txt", {**table, "v(vdd)": np.full(table["time"].size, 0.9 * VDD)})
    releases, settled, times = wake_cases(measure.wake_bench(tmp_path))
    assert releases == pytest.approx([20.5, 152.5, 260.5], abs=0.02)
    assert times[0] == pytest.approx(4.0 * math.log(50), abs=0.03)


def test_wake_bench_takes_finals_from_the_last_50_us(tmp_path):
    # a reference shaped for 25 us reads 10% low over the last 50 us, one for 100 us 4% high
    write_wake(tmp_path)
    ref_time = np.arange(0, 300.0001, 0.5) * 1e-6
    for window in (25e-6, 100e-6):
        wrdata(tmp_path / "wake_ref.txt", {"time": ref_time, "i(vdd)": np.full_like(ref_time, -STEADY),
                                               **reference_outputs(ref_time, window)})
        _, settled, times = wake_cases(measure.wake_bench(tmp_path))
        assert times[0] != pytest.approx(4.0 * math.log(50), abs=0.03)
    wrdata(tmp_path / "wake_ref.txt", {"time": ref_time, "i(vdd)": np.full_like(ref_time, -STEADY),
                                       **reference_outputs(ref_time, 50e-6)})
    assert wake_cases(measure.wake_bench(tmp_path))[2][0] == pytest.approx(4.0 * math.log(50), abs=0.03)


def test_wake_bench_missing_or_garbled_input_fails(tmp_path):
    write_wake(tmp_path)
    text = (tmp_path / "wake.txt").read_text()
    (tmp_path / "wake.txt").write_text(text.replace("v(pd)", "v(pdx)"))
    with pytest.raises(MeasureError):
        measure.wake_bench(tmp_path)
    lines = text.splitlines()
    lines[100] = lines[100].replace("e-", "x-", 1)
    (tmp_path / "wake.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        measure.wake_bench(tmp_path)
    (tmp_path / "wake.txt").write_text(text)
    (tmp_path / "wake_ref.txt").unlink()
    with pytest.raises(MeasureError):
        measure.wake_bench(tmp_path)
    assert measure.main(["measure.py", "wake", str(tmp_path)]) == 1


def test_wake_bench_known_overshoot_and_charge(tmp_path):
    # output 6 starts 50% over its final at the release of 260.5 us; every
    # other output rises from zero, and the reference's last 50 us average
    # exactly the finals
    write_wake(tmp_path)
    found = wake_figures(measure.wake_bench(tmp_path))
    assert found["overshoot"] == pytest.approx(1.5, rel=1e-4)
    assert found["charge_pc"] == pytest.approx(CHARGE_PC, rel=1e-3)


def test_wake_bench_overshoot_is_the_largest_output_in_both_orders(tmp_path):
    write_wake(tmp_path)
    table = measure.read_wrdata(tmp_path / "wake.txt")
    for first, second in ((1.3, 2.6), (2.6, 1.3)):
        bumped = dict(table)
        bumped["i(vm1)"] = table["i(vm1)"] + np.where(np.isclose(table["time"], 100e-6), first * FINALS[1], 0)
        bumped["i(vm4)"] = table["i(vm4)"] + np.where(np.isclose(table["time"], 200e-6), second * FINALS[4], 0)
        wrdata(tmp_path / "wake.txt", bumped)
        assert wake_figures(measure.wake_bench(tmp_path))["overshoot"] == pytest.approx(1 + max(first, second), rel=1e-4)


def test_wake_bench_charge_counts_only_after_the_first_release(tmp_path):
    write_wake(tmp_path)
    table = measure.read_wrdata(tmp_path / "wake.txt")
    wrdata(tmp_path / "wake.txt", {**table, "i(vdd)": 2 * table["i(vdd)"] + STEADY})
    assert wake_figures(measure.wake_bench(tmp_path))["charge_pc"] == pytest.approx(2 * CHARGE_PC, rel=1e-3)


def test_wake_bench_charge_needs_its_supply_columns_and_window(tmp_path):
    write_wake(tmp_path)
    table = measure.read_wrdata(tmp_path / "wake.txt")
    wrdata(tmp_path / "wake.txt", {k: v for k, v in table.items() if k != "i(vdd)"})
    with pytest.raises(MeasureError):
        measure.wake_bench(tmp_path)
    write_wake(tmp_path)
    reference = measure.read_wrdata(tmp_path / "wake_ref.txt")
    wrdata(tmp_path / "wake_ref.txt", {k: v for k, v in reference.items() if k != "i(vdd)"})
    with pytest.raises(MeasureError):
        measure.wake_bench(tmp_path)
    with pytest.raises(MeasureError):
        measure.excess_charge(np.array([0.0, 40e-6]), np.array([1.0, 1.0]), 0.0, 10e-6, 50e-6)
    assert measure.excess_charge(np.array([0.0, 100e-6]), np.array([3e-6, 3e-6]), 1e-6, 10e-6, 50e-6) == pytest.approx(1e-10)


def test_wake_bench_must_start_in_power_down(tmp_path):
    write_wake(tmp_path)
    table = measure.read_wrdata(tmp_path / "wake.txt")
    pd = table["v(pd)"].copy()
    pd[table["time"] < 15e-6] = 0.0
    wrdata(tmp_path / "wake.txt", {**table, "v(pd)": pd})
    with pytest.raises(MeasureError):
        measure.wake_bench(tmp_path)


def test_wake_bench_without_a_long_low_fails(tmp_path):
    write_wake(tmp_path)
    table = measure.read_wrdata(tmp_path / "wake.txt")
    wrdata(tmp_path / "wake.txt", {**table, "v(pd)": np.full(table["time"].size, VDD)})
    with pytest.raises(MeasureError):
        measure.wake_bench(tmp_path)


# ---- startup ------------------------------------------------------------------------
# The reference holds 1 ms and is read over its last 20 us. Each ramp run's
# last row gives the readings; the rows before it are far off, and the
# injector's flag is low until late in the run.

READINGS_1U = {3: +0.015, 1: -0.004}      # output: relative error of its last reading
READINGS_1M = {5: -0.025, 2: +0.006}


def ramp_run(path, end_us, step_us, errors, released=(0.0, 1.0)):
    time = np.arange(0, end_us + 1e-6, step_us) * 1e-6
    late = time > 0.6 * time[-1]
    columns = {"time": time, "released": np.where(late, released[1], released[0])}
    for k, (name, final) in enumerate(zip(OUTPUTS, FINALS)):
        trace = final * np.where(late, 1.0, 0.3)
        trace[-1] = final * (1 + errors.get(k, 0.0))
        columns[name] = trace
    # the load capacitors' charge early in the run shows in the diode currents only
    for k, name in enumerate(OUTPUTS):
        columns[f"sink{k}"] = columns[name].copy()
        columns[name] = columns[name] + np.where(time < 0.1 * time[-1], 30 * FINALS[k], 0.0)
    wrdata(path, columns)


def write_startup(folder, errors_1u=READINGS_1U, errors_1m=READINGS_1M, released_1m=(0.0, 1.0)):
    working_state(folder)
    ref_time = np.arange(0, 1000.0001, 1.0) * 1e-6
    wrdata(folder / "startup_ref.txt", {"time": ref_time, **reference_outputs(ref_time, 20e-6)})
    ramp_run(folder / "startup_1u.txt", 2001, 1, errors_1u)
    ramp_run(folder / "startup_1m.txt", 3000, 2, errors_1m, released_1m)


def test_startup_bench_known_error(tmp_path):
    write_startup(tmp_path)
    lines = measure.startup_bench(tmp_path)
    assert lines[0].startswith("* hb_state.raw: ")
    assert comments(lines, "* startup_1u") == ["* startup_1u.txt: error 1.500 %, injector released"]
    assert comments(lines, "* startup_1m") == ["* startup_1m.txt: error 2.500 %, injector released"]
    # the largest reading over its final: output 3 of the 1 us ramp, 1.5% high
    assert figures(lines) == {"err_pct": pytest.approx(2.5, abs=1e-4), "overshoot": pytest.approx(1.015, abs=1e-6)}


def test_startup_bench_worst_run_in_both_orders(tmp_path):
    write_startup(tmp_path, errors_1u=READINGS_1M, errors_1m=READINGS_1U)
    lines = measure.startup_bench(tmp_path)
    assert comments(lines, "* startup_1u") == ["* startup_1u.txt: error 2.500 %, injector released"]
    assert figures(lines)["err_pct"] == pytest.approx(2.5, abs=1e-4)
    write_startup(tmp_path, errors_1u={6: +0.03}, errors_1m={1: +0.01})
    assert figures(measure.startup_bench(tmp_path))["err_pct"] == pytest.approx(3.0, abs=1e-4)


def test_startup_bench_overshoot_in_both_orders(tmp_path):
    for errors_1u, errors_1m in (({3: +0.9}, {5: +0.4}), ({3: +0.4}, {5: +0.9})):
        write_startup(tmp_path, errors_1u=errors_1u, errors_1m=errors_1m)
        assert figures(measure.startup_bench(tmp_path))["overshoot"] == pytest.approx(1.9, abs=1e-6)


def test_startup_bench_overshoot_needs_the_sink_columns(tmp_path):
    write_startup(tmp_path)
    table = measure.read_wrdata(tmp_path / "startup_1m.txt")
    wrdata(tmp_path / "startup_1m.txt", {k: v for k, v in table.items() if k != "sink5"})
    with pytest.raises(MeasureError):
        measure.startup_bench(tmp_path)


def test_startup_bench_injector_still_on_is_a_miss(tmp_path):
    for flags in ((0.0, 0.0), (1.0, 0.0)):
        write_startup(tmp_path, released_1m=flags)
        lines = measure.startup_bench(tmp_path)
        assert comments(lines, "* startup_1m") == ["* startup_1m.txt: error 2.500 %, injector still injecting"]
        assert figures(lines)["err_pct"] == 100.0


def test_startup_bench_takes_finals_from_the_last_20_us(tmp_path):
    # a reference shaped for another window: over its last 20 us the 10 us form
    # averages 19/21 of the final (10 samples at 0.8, 11 about 1), the 40 us form 1.04
    write_startup(tmp_path, errors_1u={}, errors_1m={})
    assert figures(measure.startup_bench(tmp_path))["err_pct"] == pytest.approx(0.0, abs=1e-4)
    ref_time = np.arange(0, 1000.0001, 1.0) * 1e-6
    for window, error in ((10e-6, 100 * (21 / 19 - 1)), (40e-6, 100 * (1 - 1 / 1.04))):
        wrdata(tmp_path / "startup_ref.txt", {"time": ref_time, **reference_outputs(ref_time, window)})
        assert figures(measure.startup_bench(tmp_path))["err_pct"] == pytest.approx(error, abs=1e-3)


def test_startup_bench_missing_or_garbled_input_fails(tmp_path):
    write_startup(tmp_path)
    text = (tmp_path / "startup_1u.txt").read_text()
    (tmp_path / "startup_1u.txt").write_text(text.replace("released", "rel"))
    with pytest.raises(MeasureError):
        measure.startup_bench(tmp_path)
    (tmp_path / "startup_1u.txt").write_text(text.rsplit("\n", 2)[0] + "\n 2.001e-03 1 nonsense\n")
    with pytest.raises(MeasureError):
        measure.startup_bench(tmp_path)
    (tmp_path / "startup_1u.txt").write_text(text)
    (tmp_path / "startup_1m.txt").unlink()
    with pytest.raises(MeasureError):
        measure.startup_bench(tmp_path)
    assert measure.main(["measure.py", "startup", str(tmp_path)]) == 1


# ---- stab -------------------------------------------------------------------------
# Loops as the deck writes them (ac dec 20 1 1e8): forward and back transfers
# of a two-pole return ratio DC / ((1 + s/1e3)(1 + s/1e5)), s = j·f, whose
# margin follows from its crossover; the beta-multiplier's positive loop
# peaks at BETA·Q near 1 kHz.

FREQ = np.logspace(0, 8, 161)
BETA, Q, W0 = 0.3, 2.0, 1e3


def two_pole_margin(dc, p1=1e3, p2=1e5):
    low, high = 1.0, 1e8
    for _ in range(200):
        middle = math.sqrt(low * high)
        if dc / abs((1 + 1j * middle / p1) * (1 + 1j * middle / p2)) > 1:
            low = middle
        else:
            high = middle
    return low, 180 - math.degrees(math.atan(low / p1) + math.atan(low / p2))


def write_loop(path, forward, back):
    wrdata(path, {"frequency": FREQ, "re_fwd": forward.real, "im_fwd": forward.imag,
                  "re_back": back.real, "im_back": back.imag})


def beta_loop():
    s = 1j * FREQ
    return 1 / (1 + s / 1e5), BETA * W0 ** 2 / (s ** 2 + s * W0 / Q + W0 ** 2)


def write_stab(folder, ctat_dc=100.0, master_dc=300.0, beta=beta_loop):
    working_state(folder)
    s = 1j * FREQ
    for loop, dc in (("ctat", ctat_dc), ("master", master_dc)):
        write_loop(folder / f"loop_{loop}.txt", 1 / (1 + s / 1e5), -dc / (1 + s / 1e3))
    write_loop(folder / "loop_beta.txt", *beta())


def test_stab_bench_known_margins_and_beta_gain(tmp_path):
    write_stab(tmp_path)
    lines = measure.stab_bench(tmp_path)
    found = figures(lines)
    forward, back = beta_loop()
    peak = float(np.max(np.abs(forward * back)))
    assert BETA * Q < peak < 1.04 * BETA * Q                           # the resonance, not the DC value
    assert found["beta_gain"] == pytest.approx(peak, abs=1e-4)
    assert found["ip_na"] == pytest.approx(25.0) and found["ic_na"] == pytest.approx(40.0)
    assert found["iout_na"] == pytest.approx(100.0)
    margins = {}
    for loop, dc in (("ctat", 100.0), ("master", 300.0)):
        (line,) = comments(lines, f"* {loop} loop:")
        words = line.replace(",", "").split()
        crossover, margin = two_pole_margin(dc)
        assert float(words[4]) == pytest.approx(crossover, rel=0.01)
        assert float(words[7]) == pytest.approx(margin, abs=0.3)
        margins[loop] = margin
    assert found["pm_deg"] == pytest.approx(margins["master"], abs=0.3)
    assert margins["ctat"] - margins["master"] > 10


def test_stab_bench_takes_the_smaller_margin_in_both_orders(tmp_path):
    write_stab(tmp_path, ctat_dc=300.0, master_dc=100.0)
    assert figures(measure.stab_bench(tmp_path))["pm_deg"] == pytest.approx(two_pole_margin(300.0)[1], abs=0.3)


def test_stab_bench_beta_gain_at_dc_when_it_is_largest(tmp_path):
    def flat():
        s = 1j * FREQ
        return 1 / (1 + s / 1e5), 0.45 / (1 + s / 1e3)
    write_stab(tmp_path, beta=flat)
    assert figures(measure.stab_bench(tmp_path))["beta_gain"] == pytest.approx(0.45, abs=1e-4)


def test_stab_bench_refuses_a_negative_beta_loop(tmp_path):
    def negative():
        forward, back = beta_loop()
        return forward, -back
    write_stab(tmp_path, beta=negative)
    with pytest.raises(MeasureError, match="not a positive loop"):
        measure.stab_bench(tmp_path)


def test_stab_bench_missing_or_garbled_input_fails(tmp_path):
    write_stab(tmp_path)
    text = (tmp_path / "loop_beta.txt").read_text()
    (tmp_path / "loop_beta.txt").write_text(text.replace("im_back", "im_bak"))
    with pytest.raises(MeasureError):
        measure.stab_bench(tmp_path)
    (tmp_path / "loop_beta.txt").write_text(text.replace("e+00", "e+0x", 1))
    with pytest.raises(MeasureError):
        measure.stab_bench(tmp_path)
    (tmp_path / "loop_beta.txt").unlink()
    with pytest.raises(MeasureError):
        measure.stab_bench(tmp_path)
    assert measure.main(["measure.py", "stab", str(tmp_path)]) == 1


# ---- trimsweep ------------------------------------------------------------------------
# Code means in nA, not symmetric: mid-scale 94.7 nA, code 0 at 80 and code 15
# at 112, the largest step between codes 14 and 15.

TRIM_MEANS = [80.0, 82.1, 84.3, 86.2, 88.6, 90.4, 92.9, 94.1, 95.3, 96.6, 97.7, 98.8, 100.6, 103.0, 106.4, 112.0]


def write_codes(folder, means):
    # echo in the deck writes "code mean" with six digits, as 9.95123E-08
    (folder / "codes.txt").write_text("code imean\n" + "".join(f"{code} {1e-9 * mean:G}\n" for code, mean in enumerate(means)))


def test_trimsweep_bench_known_reach_and_step(tmp_path):
    working_state(tmp_path)
    write_codes(tmp_path, TRIM_MEANS)
    found = figures(measure.trimsweep_bench(tmp_path))
    assert found["range_lo_pct"] == pytest.approx(100 * (1 - 80.0 / 94.7), abs=1e-4)
    assert found["range_hi_pct"] == pytest.approx(100 * (112.0 / 94.7 - 1), abs=1e-4)
    assert found["step_max_pct"] == pytest.approx(100 * 5.6 / 94.7, abs=1e-4)


def test_trimsweep_bench_reach_in_both_orders(tmp_path):
    # the same means mirrored about mid-scale: the two reaches trade places
    working_state(tmp_path)
    mirrored = [94.7 * 2 - mean for mean in reversed(TRIM_MEANS)]
    write_codes(tmp_path, mirrored)
    found = figures(measure.trimsweep_bench(tmp_path))
    assert found["range_lo_pct"] == pytest.approx(100 * (112.0 / 94.7 - 1), abs=1e-3)
    assert found["range_hi_pct"] == pytest.approx(100 * (1 - 80.0 / 94.7), abs=1e-3)
    assert found["step_max_pct"] == pytest.approx(100 * 5.6 / 94.7, abs=1e-3)


def test_trimsweep_bench_missing_or_short_input_fails(tmp_path):
    working_state(tmp_path)
    write_codes(tmp_path, TRIM_MEANS[:15])
    with pytest.raises(MeasureError):
        measure.trimsweep_bench(tmp_path)
    (tmp_path / "codes.txt").write_text("code imean\n" + "".join(f"{code} nan\n" for code in range(16)))
    with pytest.raises(MeasureError):
        measure.trimsweep_bench(tmp_path)
    write_codes(tmp_path, TRIM_MEANS)
    (tmp_path / "hb_state.raw").unlink()
    with pytest.raises(MeasureError):
        measure.trimsweep_bench(tmp_path)
