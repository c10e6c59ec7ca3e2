# ---------------------------------------------------------------------------
# test_trim_bench.py  trim search, trimmed run and sweep on a stub
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import measure  # noqa: E402
import trim_bench  # noqa: E402
from trim_bench import BenchError  # noqa: E402

CORNER_HEADER = ".temp 70\n.param vdd=1.98\n"     # a corner's own point, which the search must override


@pytest.fixture
def stub(tmp_path, monkeypatch):
    """ngspice replaced by tests/cases/stub_ngspice.py on PATH."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    script = bin_dir / "ngspice"
    script.write_text(f"#!/bin/sh\nexec {sys.executable} {ROOT / 'tests/cases/stub_ngspice.py'} \"$@\"\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    return tmp_path


def log(temp, vdd, analyses=(27.0, 27.0)):
    lines = [f"Doing analysis at TEMP = {value:f} and TNOM = 27.000000" for value in analyses]
    return "\n".join(lines[:1] + [f"sim_temp_c = {temp:e}", f"sim_vdd_v = {vdd:e}"] + lines[1:]) + "\n"


# the log alone

def test_conditions_read_back():
    assert trim_bench.search_conditions(log(27, 1.8)) == (27.0, 1.8)


@pytest.mark.parametrize("text", [log(70, 1.8), log(0, 1.8), log(27, 1.98), log(27, 1.62),
                                  log(27, 1.8, analyses=(27.0, 70.0)), log(27, 1.8, analyses=(70.0, 27.0)),
                                  log(27, 1.8, analyses=()), log(27, 1.8) * 2,
                                  log(27, 1.8).replace("sim_vdd_v", "other"), "sim_temp_c = x\nsim_vdd_v = 1.8\n", ""])
def test_conditions_off_point_or_unstated_fail(text):
    with pytest.raises(BenchError):
        trim_bench.search_conditions(text)


# the search deck through a stub run

def test_search_deck_runs_at_27_and_1v8(stub):
    means, code, lines = trim_bench.search(stub, CORNER_HEADER, "cells.spice")
    deck = (stub / "search" / "run.sp").read_text()
    assert deck.index(".temp 70") < deck.index(".temp 27") and deck.index("vdd=1.98") < deck.index("vdd=1.8\n")
    assert means[0] == pytest.approx(90.0) and means[15] == pytest.approx(111.0)
    assert code == 6                                   # 98.4 nA, nearest 98
    assert lines[0] == "* search at 27 C, 1.8 V (read back from its log)"
    assert "IP 25.00 nA" in lines[1]


@pytest.mark.parametrize("lost", [".temp 27\n", ".param vdd=1.8\n"])
def test_search_fails_with_its_point_line_lost(stub, monkeypatch, lost):
    point = trim_bench.search_point()
    assert lost in point
    monkeypatch.setattr(trim_bench, "search_point", lambda: point.replace(lost, ""))
    with pytest.raises(BenchError, match="not (27 C|1.8 V)"):
        trim_bench.search(stub, CORNER_HEADER, "cells.spice")


@pytest.mark.parametrize("lost", ["print sim_temp_c sim_vdd_v\n", "write hb_state.raw\n"])
def test_search_fails_with_a_deck_line_lost(stub, monkeypatch, lost):
    body = trim_bench.body

    def cut(deck):
        text = body(deck)
        assert lost in text
        return text.replace(lost, "")
    monkeypatch.setattr(trim_bench, "body", cut)
    with pytest.raises((BenchError, measure.MeasureError)):
        trim_bench.search(stub, CORNER_HEADER, "cells.spice")


# the temperature sweep checks every start

def test_sweep_checks_each_temperature(stub, monkeypatch):
    temps, means, lines = trim_bench.temperature_means(stub, CORNER_HEADER, "cells.spice", 8)
    assert list(temps) == [0, 10, 20, 30, 40, 50, 60, 70]
    assert means == pytest.approx([100.0] * 8)
    assert len(lines) == 8 and lines[3].startswith("* hb_state_30.raw: ")
    for name in ("STUB_FALSE_TEMP", "STUB_LOST_TEMP"):
        monkeypatch.setenv(name, "30")
        with pytest.raises(measure.MeasureError, match="hb_state_30"):
            trim_bench.temperature_means(stub, CORNER_HEADER, "cells.spice", 8)
        monkeypatch.delenv(name)


# the whole commands: search, chosen code, trimmed run, temperature sweep
# Code means not symmetric about mid-scale; the nearest to 99 nA is code 11
# (binary 1011), which read with its bits reversed would be code 13.

TRIM_MEANS = [80.0, 82.1, 84.3, 86.2, 88.6, 90.4, 92.9, 94.1, 95.3, 96.6, 97.7, 98.8, 100.6, 103.0, 106.4, 112.0]


@pytest.fixture
def command(stub, monkeypatch):
    header = stub / "header.spice"
    header.write_text(CORNER_HEADER)
    monkeypatch.setenv("SIGNOFF_DIR", str(stub))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("STUB_MEANS", " ".join(f"{mean:g}" for mean in TRIM_MEANS))
    return stub


def test_code_params_bit_order():
    assert trim_bench.code_params(11) == ".param t0=1 t1=1 t2=0 t3=1\n"
    assert trim_bench.code_params(4) == ".param t0=0 t1=0 t2=1 t3=0\n"


def test_trim_command_runs_the_nearest_code(command, capsys):
    assert trim_bench.main(["trim_bench.py", "trim"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "code = 11" in lines
    assert "imean_na = 98.8000" in lines
    assert "* code means: " + " ".join(f"{mean:.2f}" for mean in TRIM_MEANS) in lines
    deck = (command / "point" / "run.sp").read_text()
    assert [line for line in deck.splitlines() if line.startswith(".param t")][-1] == ".param t0=1 t1=1 t2=0 t3=1"


def test_trim_command_other_codes(command, monkeypatch, capsys):
    # the means mirrored: the nearest to 99 nA is code 3 (binary 0011, reversed 1100)
    mirrored = [200 - mean for mean in reversed(TRIM_MEANS)]
    monkeypatch.setenv("STUB_MEANS", " ".join(f"{mean:g}" for mean in mirrored))
    assert trim_bench.main(["trim_bench.py", "trim"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "code = 3" in lines and f"imean_na = {mirrored[3]:.4f}" in lines


def test_tc_command_sweeps_the_chosen_code(command, monkeypatch, capsys):
    monkeypatch.setenv("STUB_TC_PPM", "60")
    assert trim_bench.main(["trim_bench.py", "tc"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "code = 11" in lines
    assert f"* 0 C: {98.8 * (1 - 60e-6 * 35):.3f} nA" in lines
    assert f"* 70 C: {98.8 * (1 + 60e-6 * 35):.3f} nA" in lines
    assert lines[-1].startswith("tc_ppm = ") and float(lines[-1][9:]) == pytest.approx(60, abs=0.05)
    monkeypatch.setenv("STUB_TC_PPM", "-60")
    assert trim_bench.main(["trim_bench.py", "tc"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert f"* 0 C: {98.8 * (1 + 60e-6 * 35):.3f} nA" in lines
    assert float(lines[-1][9:]) == pytest.approx(60, abs=0.05)


def test_trim_command_fails_without_its_inputs(command, monkeypatch, capsys):
    body = trim_bench.body
    monkeypatch.setattr(trim_bench, "body", lambda deck: body(deck).replace("print imean_na", "print imin_na"))
    assert trim_bench.main(["trim_bench.py", "trim"]) == 1
    assert "no single imean_na" in capsys.readouterr().err
    monkeypatch.setattr(trim_bench, "body", body)
    monkeypatch.setenv("STUB_MEANS", " ".join(f"{mean:g}" for mean in TRIM_MEANS[:15]))
    assert trim_bench.main(["trim_bench.py", "trim"]) == 1
    monkeypatch.delenv("SIGNOFF_HEADER")
    assert trim_bench.main(["trim_bench.py", "tc"]) == 1
