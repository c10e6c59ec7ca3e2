# ---------------------------------------------------------------------------
# test_end_state.py  every node within the rails after a transient
# ---------------------------------------------------------------------------
import struct
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import end_state  # noqa: E402
from test_restore_tc import run_deck  # noqa: E402


def raw_text(names, points, binary=True, flags="real"):
    """An ngspice raw file of a transient: names as (name, kind), points as rows."""
    head = ["Title: end state case", "Plotname: Transient Analysis", f"Flags: {flags}",
            f"No. Variables: {len(names)}", f"No. Points: {len(points)}", "Variables:"]
    head += [f"\t{k}\t{name}\t{kind}" for k, (name, kind) in enumerate(names)]
    if binary:
        data = b"".join(struct.pack(f"<{len(row)}d", *row) for row in points)
        return ("\n".join(head + ["Binary:"]) + "\n").encode() + data
    body = []
    for k, row in enumerate(points):
        body.append(f" {k}\t{row[0]:.9e}")
        body += [f"\t{value:.9e}" for value in row[1:]]
    return ("\n".join(head + ["Values:"] + body) + "\n").encode()


NAMES = [("time", "time"), ("v(vdd)", "voltage"), ("v(a)", "voltage"), ("i(vdd)", "current")]


def write(tmp_path, points, binary=True, names=NAMES, flags="real"):
    path = tmp_path / "hb_end.raw"
    path.write_bytes(raw_text(names, points, binary, flags))
    return path


@pytest.mark.parametrize("binary", [True, False])
def test_last_point_known_answer(tmp_path, binary):
    path = write(tmp_path, [[0, 0, 0, 0], [1e-6, 1.8, 40.0, -5.0], [2e-6, 1.8, 0.9, -2e-7]], binary)
    point = end_state.read_last_point(path)
    assert point["v(a)"] == ("voltage", pytest.approx(0.9))
    assert point["i(vdd)"] == ("current", pytest.approx(-2e-7))
    ok, low, high, low_node, high_node, top = end_state.check(point, ["vdd"])
    assert ok and (low, high) == (pytest.approx(0.9), pytest.approx(1.8)) and top == pytest.approx(1.8)
    assert (low_node, high_node) == ("v(a)", "v(vdd)")


def test_only_the_last_point_counts(tmp_path):
    # 40 V at the middle point is a transient's business; the end state is judged
    point = end_state.read_last_point(write(tmp_path, [[0, 1.8, 40.0, 0], [1e-6, 1.8, 1.0, 0]]))
    assert end_state.check(point, ["vdd"])[0]


@pytest.mark.parametrize("value, ok", [(3.7, False), (3.5, True), (-0.45, True), (-0.55, False), (-754.0, False),
                                       (1.3e5, False)])
def test_margin_both_sides(tmp_path, value, ok):
    point = end_state.read_last_point(write(tmp_path, [[0, 1.8, value, 0]]))
    assert end_state.check(point, ["vdd"])[0] is ok


def test_currents_are_not_nodes(tmp_path):
    point = end_state.read_last_point(write(tmp_path, [[0, 1.8, 1.0, -30.0]]))
    assert end_state.check(point, ["vdd"])[0]


@pytest.mark.parametrize("order", [("vdda", "vddb"), ("vddb", "vdda")])
def test_top_rail_is_the_highest_supply_in_either_order(tmp_path, order):
    names = [("time", "time"), ("v(vdda)", "voltage"), ("v(vddb)", "voltage"), ("v(a)", "voltage")]
    point = end_state.read_last_point(write(tmp_path, [[0, 1.2, 1.8, 1.7]], names=names))
    ok, _, _, _, _, top = end_state.check(point, list(order))
    assert ok and top == pytest.approx(1.8)
    assert end_state.check({**point, "v(a)": ("voltage", 3.5)}, list(order))[0]
    assert not end_state.check({**point, "v(a)": ("voltage", 3.7)}, list(order))[0]


def test_missing_supply_fails(tmp_path):
    point = end_state.read_last_point(write(tmp_path, [[0, 1.8, 1.0, 0]]))
    with pytest.raises(end_state.EndStateError, match="no supply node"):
        end_state.check(point, ["vddp"])


@pytest.mark.parametrize("damage", ["missing", "cut", "count", "flags", "nan", "garbled"])
def test_bad_files_fail(tmp_path, damage):
    path = tmp_path / "hb_end.raw"
    good = raw_text(NAMES, [[0, 1.8, 1.0, 0], [1e-6, 1.8, 1.0, 0]])
    if damage == "cut":
        path.write_bytes(good[:-5])
    elif damage == "count":
        path.write_bytes(good.replace(b"No. Variables: 4", b"No. Variables: 5"))
    elif damage == "flags":
        path.write_bytes(raw_text(NAMES, [[0, 1.8, 1.0, 0]], flags="complex"))
    elif damage == "nan":
        path.write_bytes(raw_text(NAMES, [[0, 1.8, float("nan"), 0]]))
    elif damage == "garbled":
        path.write_bytes(raw_text(NAMES, [[0, 1.8, 1.0, 0]], binary=False).replace(b"1.000000000e+00", b"1.0e+0x"))
    with pytest.raises(end_state.EndStateError):
        end_state.read_last_point(path)


def test_command_prints_the_flag_and_removes_the_file(tmp_path, capsys):
    path = write(tmp_path, [[0, 1.8, 1.0, 0]])
    assert end_state.main(["end_state.py", str(path), "vdd"]) == 0
    assert capsys.readouterr().out.split()[:3] == ["1", "1", "1.8"]
    assert not path.exists()
    path = write(tmp_path, [[0, 1.8, -754.0, 0]])
    assert end_state.main(["end_state.py", str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out.split()[0] == "0" and "v(a) at -754 V" in captured.err
    assert end_state.main(["end_state.py", str(tmp_path / "none.raw")]) == 1
    assert capsys.readouterr().out.split()[0] == "0"


def test_ngspice_run_stops_on_a_node_beyond_the_rails(tmp_path):
    log = run_deck("end_state_shunt.sp", tmp_path)
    assert "case: within passed" in log
    assert "end state: nodes 0.1 to 1.8 V (v(a), v(vdd))" in log
    assert "end state: nodes 1.8 to 100 V (v(vdd), v(a))" in log
    assert "Error: end_state: v(a) at 100 V lies beyond -0.5 .. 3.6 V, the rails 0 .. 1.8 V" in log
    assert "error_node_beyond_rails_at_end" in log
    assert not (tmp_path / "hb_end.raw").exists()
