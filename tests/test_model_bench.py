# ---------------------------------------------------------------------------
# test_model_bench.py  the model bench's command and mismatch run, stubbed
# ---------------------------------------------------------------------------
import json
import math
import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import bench, circuit, mismatch, noise, records  # noqa: E402

CASES = ROOT / "tests" / "cases"
UT_PER_KELVIN = 1.380649e-23 / 1.602176634e-19
HEADER = "* corner\n.param MC_MM_SWITCH=0\n.option seed=1 gmin=1e-15\n.temp 0\n.param vdd=1.62\n"


def flat_model():
    return circuit.Model(kp=circuit.Linear(math.log(8)), vgs5=circuit.Linear(0.3), gain_p=circuit.Linear(1.0),
                         gain_c=circuit.Linear(1.0), gain_d=circuit.Linear(1.0), rp27=1.8e6, rc27=4.4e6, tc1=0.0, tc2=0.0)


# ---- the mismatch run --------------------------------------------------------------------

class Runs:
    """Stands in for trim_bench.run: keeps what each run was given and writes the run's table."""

    def __init__(self, table=CASES / "mismatch_groups.txt"):
        self.table, self.calls = table, []

    def __call__(self, folder, header, netlist, text, name):
        self.calls.append({"header": header, "netlist": netlist, "text": text, "name": name})
        place = Path(folder) / name
        place.mkdir(parents=True, exist_ok=True)
        if self.table is not None:
            shutil.copy(self.table, place / "mismatch.txt")
        return place, ""


def source_current(deck, element):
    found = re.findall(rf"(?m)^{element} \S+ \S+ dc (\S+)$", deck)
    assert len(found) == 1, f"{element}: {found}"
    return float(found[0])


def test_mismatch_run_biases_each_group(tmp_path, monkeypatch):
    runs = Runs()
    monkeypatch.setattr(bench.trim_bench, "run", runs)
    bench.run_mismatch(tmp_path, HEADER, "cells.spice", flat_model())
    (call,) = runs.calls
    # IP = ln8 * UT / 1.8 Mohm = 29.880 nA, IC = 0.3 V / 4.4 Mohm = 68.182 nA at 27 C
    ip = math.log(8) * UT_PER_KELVIN * 300.15 / 1.8e6
    ic = 0.3 / 4.4e6
    assert ip == pytest.approx(29.880e-9, rel=1e-4)
    deck = call["text"]
    assert source_current(deck, "igpd") == pytest.approx(ip / 20, rel=1e-5)            # one PTAT unit
    assert source_current(deck, "igcd") == pytest.approx(ic / 12, rel=1e-5)            # one CTAT unit
    assert source_current(deck, "igdd") == pytest.approx(35 * (ip / 20 + ic / 12) / 8, rel=1e-5)   # ISUM at code 8 over 8
    assert source_current(deck, "ign0") == pytest.approx(ip, rel=1e-5)                  # MN1 carries IP
    assert source_current(deck, "ig50") == pytest.approx(ip * 10 / 20 / 4, rel=1e-5)   # IP/2 over four MN5 units
    assert call["name"] == "mismatch" and call["netlist"] == "cells.spice"
    assert ".param MC_MM_SWITCH=1" in call["header"] and "MC_MM_SWITCH=0" not in call["header"]
    assert ".option seed=7 gmin=1e-15" in call["header"]


def test_mismatch_run_sigmas_and_coefficients(tmp_path, monkeypatch):
    monkeypatch.setattr(bench.trim_bench, "run", Runs())
    sigmas, coefficients = bench.run_mismatch(tmp_path, HEADER, "cells.spice", flat_model())
    # 16 copies at +-s: one copy's sigma s * sqrt(16/15); A = sqrt(2) * sigma * sqrt(W * L)
    spread = math.sqrt(16 / 15)
    expect = {"pfet_unit_ptat": (0.03, 10), "pfet_unit_ctat": (0.01, 10), "nfet_dist": (0.02, 20),
              "nfet_core": (0.002, 16), "nfet_mn5": (0.001, 32), "res_segment": (0.005, 0.35 * 51.7)}
    assert list(sigmas) == list(expect) and list(coefficients) == list(expect)
    for name, (step, area) in expect.items():
        assert sigmas[name] == pytest.approx(step * spread, rel=1e-9), name
        assert coefficients[name] == pytest.approx(math.sqrt(2) * step * spread * math.sqrt(area), rel=1e-9), name
    assert coefficients["nfet_mn5"] == pytest.approx(8.2616e-3, rel=1e-4)          # 8.26 mV.um


def edited_table(tmp_path, change):
    lines = (CASES / "mismatch_groups.txt").read_text().splitlines()
    path = tmp_path / "edited.txt"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


@pytest.mark.parametrize("change, error", [
    (lambda lines: lines + ["6 0 1e-9"], bench.BenchError),                                   # a seventh group
    (lambda lines: lines + ["-1 0 1e-9"], bench.BenchError),
    (lambda lines: [line for line in lines if not line.startswith("4 ")], mismatch.MismatchError),   # MN5 lost
    (lambda lines: [line for line in lines if line != "2 5 9.8e-09"], mismatch.MismatchError),      # 15 copies
    (lambda lines: lines[:10] + ["0 9 nan"] + lines[11:], bench.BenchError),
    (lambda lines: ["group value copy"] + lines[1:], bench.BenchError),
])
def test_mismatch_run_refuses_a_garbled_table(tmp_path, monkeypatch, change, error):
    monkeypatch.setattr(bench.trim_bench, "run", Runs(edited_table(tmp_path, change)))
    with pytest.raises(error):
        bench.run_mismatch(tmp_path / "run", HEADER, "cells.spice", flat_model())


def test_mismatch_run_without_its_table_or_switch_fails(tmp_path, monkeypatch):
    runs = Runs(table=None)
    monkeypatch.setattr(bench.trim_bench, "run", runs)
    with pytest.raises(bench.BenchError):
        bench.run_mismatch(tmp_path, HEADER, "cells.spice", flat_model())
    with pytest.raises(bench.BenchError):
        bench.run_mismatch(tmp_path, HEADER.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1"), "cells.spice", flat_model())
    assert len(runs.calls) == 1


# ---- the command ---------------------------------------------------------------------------

def corner_model():
    """kp moves with supply, so the 1.62 V corner's own table would pick another code than the 1.8 V trim."""
    return circuit.Model(kp=circuit.Linear(2.6, v1=4.0), vgs5=circuit.Linear(0.3, -1.5e-3),
                         gain_p=circuit.Linear(1.0), gain_c=circuit.Linear(1.0), gain_d=circuit.Linear(1.0, 0.02),
                         rp27=2.3e6, rc27=5.7e6, tc1=0.0, tc2=0.0)


def hand_na(code, temp, vdd):
    """corner_model written out: IOUT = gD * 4/8 * (27 + code) * (IP/20 + IC/12)."""
    ip = (2.6 + 4.0 * (vdd - 1.8)) * UT_PER_KELVIN * (temp + 273.15) / 2.3e6
    ic = (0.3 - 1.5e-3 * (temp - 27)) / 5.7e6
    return 1e9 * (1 + 0.02 * (temp - 27)) * 0.5 * (27 + code) * (ip / 20 + ic / 12)


SIGMAS = {"pfet_unit_ptat": 0.04, "pfet_unit_ctat": 0.01, "nfet_dist": 0.012, "nfet_core": 1.5e-3,
          "nfet_mn5": 1.2e-3, "res_segment": 0.002}
OFF = np.array([0.0, 0.004, -0.015, 0.0, 0.01, 0.0, 0.0, 0.0])   # the transistors' run: model = circuit * (1 + OFF)
TRIMMED_CODE = 7                 # 27 C, 1.8 V: 99.41 nA; on 1.62 V the table would give code 12


class Stubs:
    """Every run of the command: block fit, whole-circuit sweep, mismatch and noise."""

    def __init__(self, folder, temps=bench.COMPARE_TEMPS):
        self.folder, self.temps, self.calls = folder, temps, {}

    def environment(self):
        return self.folder, HEADER, "cells.spice", 1.62

    def characterise(self, folder, header, netlist, vdd_fit):
        self.calls["characterise"] = vdd_fit
        return corner_model(), {"strings": {"rp_segments": 6, "rc_segments": 15}, "sheet_ohm": 2000.0,
                                "residuals": {"kp": 1e-4, "vgs5": 2e-5, "sum_cases": 3e-4}, "resistor_tc_error": 4e-5}

    def temperature_means(self, folder, header, netlist, code):
        self.calls["temperature_means"] = code
        circuit_na = [hand_na(TRIMMED_CODE, temp, 1.62) / (1 + off) for temp, off in zip(bench.COMPARE_TEMPS, OFF)]
        return np.array(self.temps, dtype=float), np.array(circuit_na), ["* working state met at 8 temperatures"]

    def run_mismatch(self, folder, header, netlist, model):
        self.calls["run_mismatch"] = model
        return dict(SIGMAS), {name: 2 * value for name, value in SIGMAS.items()}

    def output_noise(self, folder, header, netlist, code):
        self.calls["output_noise"] = code
        freq = noise.grid()
        ones = np.ones_like(freq)
        figures = noise.spectrum_figures(freq, 1e-25 * ones, 27.0, {"a": 1e6, "b": 2e6, "c": 4e6},
                                         {"a": ones, "b": ones, "c": ones})
        return figures | {"basis": "stub", "code": code, "mos_flicker_pa": 1.0, "mos_thermal_pa": 2.0,
                          "largest_generators": [("m.x1", 1.0)], "state": ["* state"]}

    def install(self, monkeypatch):
        monkeypatch.setattr(bench, "environment", self.environment)
        monkeypatch.setattr(bench, "characterise", self.characterise)
        monkeypatch.setattr(bench, "run_mismatch", self.run_mismatch)
        monkeypatch.setattr(bench.trim_bench, "temperature_means", self.temperature_means)
        monkeypatch.setattr(bench.noise, "output_noise", self.output_noise)
        return self


def test_command_trims_at_1v8_and_compares_on_the_corners_supply(tmp_path, monkeypatch, capsys):
    stubs = Stubs(tmp_path).install(monkeypatch)
    assert bench.main() == 0
    assert stubs.calls["characterise"] == 1.62
    assert stubs.calls["temperature_means"] == stubs.calls["output_noise"] == TRIMMED_CODE
    assert stubs.calls["run_mismatch"] == corner_model()
    result = json.loads((tmp_path / "model.json").read_text())
    figures = result["figures"]
    assert figures["code"] == TRIMMED_CODE
    assert figures["err_pct"] == pytest.approx(1.5, rel=1e-9)
    model_na = [hand_na(TRIMMED_CODE, temp, 1.62) for temp in bench.COMPARE_TEMPS]
    assert result["compare"]["temps"] == list(bench.COMPARE_TEMPS)
    assert result["compare"]["model_na"] == pytest.approx(model_na, rel=1e-12)
    assert result["compare"]["circuit_na"] == pytest.approx([value / (1 + off) for value, off in zip(model_na, OFF)], rel=1e-12)
    assert figures["trimmed_27_na"] == pytest.approx(hand_na(TRIMMED_CODE, 27, 1.8), rel=1e-12)
    assert figures["untrimmed_na"] == pytest.approx(hand_na(8, 27, 1.8), rel=1e-12)
    assert figures["tc_ppm"] == pytest.approx(1e6 * np.ptp(model_na) / (np.mean(model_na) * 70), rel=1e-9)
    # the macro's sigmas at the trimmed code: a step of 1/34 over sqrt(12); outputs 1.2% * sqrt(2/4)
    assert figures["sigma_trimmed_pct"] == pytest.approx(100 / 34 / math.sqrt(12), rel=1e-12)
    assert figures["sigma_out_pct"] == pytest.approx(1.2 * math.sqrt(0.5), rel=1e-12)
    assert figures["sigma_mean_pct"] == pytest.approx(mismatch.figures(SIGMAS, corner_model(), TRIMMED_CODE)["sigma_mean_pct"])
    assert result["sigmas"] == SIGMAS and result["pelgrom"]["nfet_mn5"] == pytest.approx(2.4e-3)
    assert records.model_from(result["model"]) == corner_model()
    assert result["noise"]["density_10hz_pa"] == pytest.approx(1e12 * math.sqrt(1e-25 + 4 * 1.380649e-23 * 300.15 * 1.75e-6))
    printed = capsys.readouterr().out
    assert "err_pct = 1.5\n" in printed and f"code = {TRIMMED_CODE}\n" in printed
    assert "* 20 C: model " in printed and ", -1.500%" in printed
    assert "* working state met at 8 temperatures" in printed


def test_corners_own_table_would_pick_another_code():
    # the stubbed model is there to tell the trim at 1.8 V from one on the corner's supply
    assert circuit.trim(corner_model(), 99e-9) == TRIMMED_CODE
    assert circuit.trim(corner_model(), 99e-9, vdd=1.62) != TRIMMED_CODE


@pytest.mark.parametrize("temps", [bench.COMPARE_TEMPS[:-1], (0, 10, 20, 30, 40, 50, 60, 80)])
def test_command_refuses_a_sweep_at_other_temperatures(tmp_path, monkeypatch, capsys, temps):
    stubs = Stubs(tmp_path, temps).install(monkeypatch)
    with pytest.raises(bench.BenchError):
        bench.main()
    assert bench.entry() == 1
    assert "Error: model bench:" in capsys.readouterr().err
    assert "run_mismatch" not in stubs.calls and not (tmp_path / "model.json").exists()


def test_command_refuses_a_dead_circuit(tmp_path, monkeypatch):
    stubs = Stubs(tmp_path).install(monkeypatch)
    monkeypatch.setattr(bench.trim_bench, "temperature_means",
                        lambda *args: (np.array(bench.COMPARE_TEMPS, float), np.zeros(8), []))
    with pytest.raises(bench.BenchError):
        bench.main()
    assert "run_mismatch" not in stubs.calls
