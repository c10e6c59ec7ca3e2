# ---------------------------------------------------------------------------
# test_working_state.py  operating-point checks, core currents, loop figures
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "tests"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402
from test_measure import two_pole, write_loop, write_loops, write_state  # noqa: E402

CASES = ROOT / "tests" / "cases"


def state_values(path=CASES / "state_working.raw"):
    return {name: values[-1] for name, (_, values) in measure.read_raw(path).items()}


def window(points=3):
    """The working state as a transient's reading window of several points, VX moving."""
    text = (CASES / "state_working.raw").read_text()
    head, values = text.split("Values:\n")
    first = values.strip().split()
    assert first[0] == "0"
    body = ""
    for point in range(points):
        numbers = list(first[1:])
        numbers[8] = f"{0.04 + 0.01 * point:.15e}"
        body += f" {point}\t" + "\n\t".join(numbers) + "\n"
    return head.replace("No. Points: 1", f"No. Points: {points}") + "Values:\n" + body


def listing():
    return (CASES / "listing_core.txt").read_text()


# raw files

def test_raw_known_values():
    state = measure.read_raw(CASES / "state_working.raw")
    assert len(state) == 21
    assert state["v(xtop.xcore.sp)"][0] == "voltage" and list(state["v(xtop.xcore.sp)"][1]) == [pytest.approx(0.0375)]
    assert state["i(vhb_rref)"][0] == "current" and list(state["i(vhb_rref)"][1]) == [pytest.approx(-4e-8)]


def test_raw_window_of_points(tmp_path):
    (tmp_path / "window.raw").write_text(window())
    state = measure.read_raw(tmp_path / "window.raw")
    assert list(state["v(xtop.xcore.vx)"][1]) == pytest.approx([0.04, 0.05, 0.06])
    assert measure.state_value(state, "v(xtop.xcore.vx)") == pytest.approx(0.06)
    assert measure.state_value(state, "v(xtop.xcore.sp)") == pytest.approx(0.0375)
    (tmp_path / "window.raw").write_text(window().replace(" 1\t", " 5\t"))
    with pytest.raises(MeasureError):
        measure.read_raw(tmp_path / "window.raw")
    (tmp_path / "window.raw").write_text(window().replace("No. Points: 3", "No. Points: 4"))
    with pytest.raises(MeasureError):
        measure.read_raw(tmp_path / "window.raw")


def test_raw_missing_garbled_or_cut(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_raw(tmp_path / "absent.raw")
    text = (CASES / "state_working.raw").read_text()
    for bad in (text.replace("\t1.200000000000000e+00", "\tnonsense"),
                text.rsplit("\n", 3)[0] + "\n",
                text.replace("No. Points: 1", "No. Points: 2"),
                text.replace("No. Points: 1", "No. Points: 0"),
                text.replace("Flags: real", "Flags: complex"),
                text.replace("Variables:\n", "")):
        (tmp_path / "bad.raw").write_text(bad)
        with pytest.raises(MeasureError):
            measure.read_raw(tmp_path / "bad.raw")


# rails

def test_rails_pass_and_fail_at_either_rail(tmp_path):
    state = measure.read_raw(CASES / "state_working.raw")
    assert measure.check_rails(state) == (pytest.approx(0.0125), pytest.approx(1.8))
    for node, value in (("v(xtop.xcore.vx)", -0.99), ("v(xtop.xcore.rc1)", 4.7e3), ("v(xtop.vbpp)", 1.95)):
        bad = dict(state)
        bad[node] = ("voltage", np.array([value]))
        with pytest.raises(MeasureError, match=node.replace("(", r"\(").replace(")", r"\)")):
            measure.check_rails(bad)
    inside = dict(state)
    inside["v(xtop.vbpp)"] = ("voltage", np.array([1.89]))
    inside["v(xtop.xcore.vx)"] = ("voltage", np.array([-0.09]))
    assert measure.check_rails(inside) == (pytest.approx(-0.09), pytest.approx(1.89))
    # a current is no node
    inside["i(vm0)"] = ("current", np.array([5.0]))
    measure.check_rails(inside)
    del inside["v(vdd)"]
    with pytest.raises(MeasureError):
        measure.check_rails(inside)


# core currents from nets

def test_core_currents_known_answer():
    currents = measure.core_currents(state_values(), listing())
    assert currents["unit_ohm"] == pytest.approx(500e3, rel=1e-9)
    assert currents["ip"] == pytest.approx(25e-9, rel=1e-9)
    assert currents["ic"] == pytest.approx(40e-9, rel=1e-9)
    assert (currents["ip_segments"], currents["ic_segments"]) == (3, 2)


def test_core_currents_follow_the_reference_segment():
    values = state_values()
    values["i(vhb_rref)"] = -8e-8          # a segment of half the resistance doubles both currents
    currents = measure.core_currents(values, listing())
    assert currents["ip"] == pytest.approx(50e-9, rel=1e-9)
    assert currents["ic"] == pytest.approx(80e-9, rel=1e-9)
    values["i(vhb_rref)"] = 4e-8           # wrong sign: a negative resistance
    with pytest.raises(MeasureError):
        measure.core_currents(values, listing())


def test_core_currents_count_a_longer_segment():
    text = listing().replace("b.xtop.xcore.xrp_2.x0.brbody xtop.xcore.xrp_2.x0.t1 xtop.xcore.xrp_2.x0.t2 i= "
                             "v(xtop.xcore.xrp_2.x0.t1,xtop.xcore.xrp_2.x0.t2) / ( ( (    5.380067268543105e+05",
                             "b.xtop.xcore.xrp_2.x0.brbody xtop.xcore.xrp_2.x0.t1 xtop.xcore.xrp_2.x0.t2 i= "
                             "v(xtop.xcore.xrp_2.x0.t1,xtop.xcore.xrp_2.x0.t2) / ( ( (    1.076013453708621e+06")
    assert text != listing()
    currents = measure.core_currents(state_values(), text)
    assert currents["ip"] == pytest.approx(0.0375 / 4 / 500e3, rel=1e-6)
    assert currents["ic"] == pytest.approx(40e-9, rel=1e-9)


def test_core_currents_need_their_nets():
    for name in ("v(xtop.xcore.sp)", "v(xtop.xcore.vx)", "v(hb_rref)", "i(vhb_rref)"):
        values = state_values()
        del values[name]
        with pytest.raises(MeasureError):
            measure.core_currents(values, listing())
    with pytest.raises(MeasureError):
        measure.core_currents(state_values(), listing().replace("xhb_rref", "xother"))
    with pytest.raises(MeasureError):
        measure.core_currents(state_values(), listing(), core="xtop.xnone")


# the whole check

def test_working_state_passes_the_design_point(tmp_path):
    write_state(tmp_path, "1e-7 25e-9 40e-9")
    lines = measure.working_state(tmp_path)
    assert "IP 25.00 nA over 3 segments" in lines[0]
    assert "IC 40.00 nA over 2" in lines[0]


@pytest.mark.parametrize("point", ["1e-7 12e-9 40e-9", "1e-7 25e-9 19e-9", "49e-9 25e-9 40e-9",
                                   "1e-7 -25e-9 40e-9", "1e-7 25e-9 -40e-9"])
def test_working_state_refuses_half_current(tmp_path, point):
    write_state(tmp_path, point)
    with pytest.raises(MeasureError):
        measure.working_state(tmp_path)


def test_working_state_just_above_half(tmp_path):
    write_state(tmp_path, "51e-9 13e-9 21e-9")
    measure.working_state(tmp_path)


def test_working_state_refuses_a_node_beyond_a_rail(tmp_path):
    write_state(tmp_path, "1e-7 25e-9 40e-9")
    text = (tmp_path / "hb_state.raw").read_text().replace("\t1.200000000000000e+00", "\t3.400000000000000e+10")
    (tmp_path / "hb_state.raw").write_text(text)
    with pytest.raises(MeasureError, match="beyond the rails"):
        measure.working_state(tmp_path)


def test_working_state_needs_its_files(tmp_path):
    write_state(tmp_path, "1e-7 25e-9 40e-9")
    with pytest.raises(MeasureError):
        measure.working_state(tmp_path, ["hb_state_0.raw"])
    (tmp_path / "hb_listing.txt").unlink()
    with pytest.raises(MeasureError):
        measure.working_state(tmp_path)


# wake and startup references

def test_reference_floor_is_half_the_design_current():
    time = np.linspace(0, 1e-3, 101)
    finals = measure.reference_finals(time, [np.full(101, 80e-9)] * 7 + [np.full(101, 84e-9)], 0, 1e-3)
    assert np.mean(finals) == pytest.approx(80.5e-9)
    measure.reference_finals(time, [np.full(101, 130e-9)] * 8, 0, 1e-3)
    with pytest.raises(MeasureError):
        measure.reference_finals(time, [np.full(101, 49e-9)] * 8, 0, 1e-3)


def test_wake_and_startup_check_the_reference_start(tmp_path):
    time = np.linspace(0, 300e-6, 301)
    rows = "\n".join(f"{t} " + " ".join(["9e-08"] * 8) for t in time)
    header = "time " + " ".join(f"i(vm{k})" for k in range(8))
    (tmp_path / "startup_ref.txt").write_text(f"{header}\n{rows}\n")
    for name in ("startup_1u.txt", "startup_1m.txt"):
        columns = " ".join([f"i(vm{k})" for k in range(8)] + [f"sink{k}" for k in range(8)])
        (tmp_path / name).write_text(f"time released {columns}\n"
                                     + "\n".join(f"{t} 1 " + " ".join(["9e-08"] * 16) for t in time) + "\n")
    write_state(tmp_path, "1e-7 25e-9 40e-9")
    assert "err_pct = 0.0000" in measure.startup_bench(tmp_path)
    write_state(tmp_path, "1e-7 25e-9 10e-9")
    with pytest.raises(MeasureError):
        measure.startup_bench(tmp_path)
    with pytest.raises(MeasureError):
        measure.wake_bench(tmp_path)


# loops

def test_positive_loop_gain_takes_the_peak():
    freq = np.logspace(0, 8, 801)
    s = 1j * freq
    peaking = 0.3 * (1e5 ** 2) / (s ** 2 + 0.2 * 1e5 * s + 1e5 ** 2)   # Q = 5: peak about 1.5
    gain = measure.loop_gain(np.ones_like(freq), peaking)
    assert measure.positive_loop_gain(gain) == pytest.approx(1.5, rel=0.02)
    forward, back = two_pole(freq, dc=0.33)
    assert measure.positive_loop_gain(measure.loop_gain(forward, -back)) == pytest.approx(0.33, rel=1e-3)


def test_positive_loop_gain_refuses_negative_feedback():
    freq = np.logspace(0, 8, 801)
    with pytest.raises(MeasureError):
        measure.positive_loop_gain(measure.loop_gain(*two_pole(freq, dc=0.33)))


def test_stab_takes_the_least_margin_of_either_loop(tmp_path):
    write_state(tmp_path, "1e-7 25e-9 40e-9")
    freq = np.logspace(0, 8, 801)
    margins = {}
    for dc in (100.0, 1000.0):
        margins[dc] = measure.phase_margin(freq, measure.loop_gain(*two_pole(freq, dc=dc)))[1]
    assert margins[1000.0] < margins[100.0] - 10
    for ctat, master in ((100.0, 1000.0), (1000.0, 100.0)):
        write_loops(tmp_path, dc=ctat, master_dc=master)
        lines = measure.stab_bench(tmp_path)
        assert lines[-1] == f"pm_deg = {margins[1000.0]:.3f}"
        assert lines[-2] == "beta_gain = 0.3300"
        assert {"ip_na = 25.000", "ic_na = 40.000", "iout_na = 100.000"} <= set(lines)


def test_stab_needs_every_loop(tmp_path):
    write_state(tmp_path, "1e-7 25e-9 40e-9")
    for loop in ("ctat", "master", "beta"):
        write_loops(tmp_path)
        (tmp_path / f"loop_{loop}.txt").unlink()
        with pytest.raises(MeasureError):
            measure.stab_bench(tmp_path)


def test_stab_refuses_a_beta_loop_of_the_wrong_sign(tmp_path):
    write_state(tmp_path, "1e-7 25e-9 40e-9")
    write_loops(tmp_path)
    freq = np.logspace(0, 8, 801)
    write_loop(tmp_path / "loop_beta.txt", freq, *two_pole(freq, dc=0.33))
    with pytest.raises(MeasureError):
        measure.stab_bench(tmp_path)


def test_rails_hold_at_every_point_of_a_window(tmp_path):
    (tmp_path / "window.raw").write_text(window())
    state = measure.read_raw(tmp_path / "window.raw")
    measure.check_rails(state)
    for point, value in ((0, -0.5), (2, -0.5), (1, 2.5)):
        bad = dict(state)
        values = np.array(state["v(xtop.xcore.vx)"][1])
        values[point] = value
        bad["v(xtop.xcore.vx)"] = ("voltage", values)
        with pytest.raises(MeasureError, match="v\\(xtop.xcore.vx\\)"):
            measure.check_rails(bad)
