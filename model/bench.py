# ---------------------------------------------------------------------------
# bench.py  the model bench: block runs, fit, prediction, comparison
# ---------------------------------------------------------------------------
"""The `model` command bench, run by signoff at each corner.

1. core block (benches/model/core.sp): V(SP), V(VX) and the reference
   segment at 0, 27, 50, 70 C on the corner's supply, and at 27 C on 1.62,
   1.8 and 1.98 V; every operating point checked for the working state.
2. sum block (benches/model/sum.sp): hb_sum and hb_dist from stand-in
   diodes carrying the core's IP and IC of each point, at code 8, three
   pairs of rail currents a point.
3. the model is fitted, trims itself at 27 C and 1.8 V, and predicts the
   trimmed mean at 0 to 70 C in steps of 10 C on the corner's supply.
4. the whole circuit runs at those eight temperatures with the model's code
   (benches/tc_sweep.sp), and err_pct is the largest difference.
5. mismatch: copies of each device group with the kit's mismatch draws on
   (one fixed seed), giving Pelgrom coefficients and the macro's sigmas.
6. output noise from .noise of the whole circuit (model/noise.py).

Every run reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST; any failed run, missing
file or unreadable line ends the command with a non-zero exit.
"""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import measure       # noqa: E402
import restore_tc    # noqa: E402
import trim_bench    # noqa: E402

from . import circuit, fit, mismatch, noise  # noqa: E402

CORE_TEMPS = (0, 27, 50, 70)
FIT_SUPPLIES = (1.62, 1.8, 1.98)
COMPARE_TEMPS = (0, 10, 20, 30, 40, 50, 60, 70)
FIT_CODE = 8
TARGET_NA = trim_bench.TARGET_NA
MISMATCH_COPIES = 100
MISMATCH_SEED = 7
CORE = "xcore"
PULL_SWITCH = re.compile(r"(?im)^\.param\s+mc_mm_switch\s*=\s*0\s*$")
SEED_OPTION = re.compile(r"(?im)^(\.option\s+seed=)\d+")


class BenchError(Exception):
    pass


# ---- tables ----------------------------------------------------------------------

def read_table(path, columns):
    """Rows of a whitespace table whose first line names its columns."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or lines[0] != list(columns):
        raise BenchError(f"{path} does not start with the columns {' '.join(columns)}")
    rows = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(columns):
            raise BenchError(f"{path}, line {number}: {len(words)} fields for {len(columns)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path}, line {number}: a field is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path}, line {number}: a field is not finite")
        rows.append(dict(zip(columns, values)))
    if not rows:
        raise BenchError(f"{path} holds no rows")
    return rows


# ---- points ----------------------------------------------------------------------

def points(vdd_fit):
    """(name, temperature, supply) of the block runs."""
    found = [(f"t{temp}", temp, vdd_fit) for temp in CORE_TEMPS]
    found += [(f"v{round(vdd * 100)}", circuit.FIT_TEMP, vdd) for vdd in FIT_SUPPLIES if abs(vdd - vdd_fit) > 1e-6]
    return found


def core_control(vdd_fit):
    lines = [".control", "set filetype=ascii", 'echo "temp vdd sp vx vref iref" > core.txt']
    for name, temp, vdd in points(vdd_fit):
        lines += [f"option temp={temp:g}", f"alter vdd dc={vdd:g}", "op", f"write core_{name}.raw",
                  "let hb_vdd = v(vdd)", f"let hb_sp = v({CORE}.sp)", f"let hb_vx = v({CORE}.vx)",
                  "let hb_vref = v(hb_rref)", "let hb_iref = i(vhb_rref)",
                  f'echo "{temp:g} $&hb_vdd $&hb_sp $&hb_vx $&hb_vref $&hb_iref" >> core.txt']
    return "\n".join(lines + [".endc"])


def run_core(folder, header, netlist, vdd_fit):
    place, _ = trim_bench.run(folder, header, netlist, trim_bench.body("model/core.sp") + "\n" + core_control(vdd_fit), "core")
    rows = read_table(place / "core.txt", ("temp", "vdd", "sp", "vx", "vref", "iref"))
    if len(rows) != len(points(vdd_fit)):
        raise BenchError(f"the core run gave {len(rows)} points for {len(points(vdd_fit))}")
    listing = measure.read_listing(place)
    for row, (name, temp, vdd) in zip(rows, points(vdd_fit)):
        if abs(row["temp"] - temp) > 1e-6 or abs(row["vdd"] - vdd) > 1e-4:
            raise BenchError(f"core point {name} ran at {row['temp']:g} C, {row['vdd']:g} V")
        point = measure.operating_point(place, f"core_{name}.raw", CORE, outputs=False)
        row["ref_ohm"] = row["vref"] / -row["iref"]
        row["ip"], row["ic"] = 1e-9 * point["ip_na"], 1e-9 * point["ic_na"]
    units_p, count_p = restore_tc.string_units(listing, f"{CORE}.sp", measure.REFERENCE)
    units_c, count_c = restore_tc.string_units(listing, f"{CORE}.vx", measure.REFERENCE)
    return rows, {"rp_units": units_p, "rc_units": units_c, "rp_segments": count_p, "rc_segments": count_c}


def sum_control(rows, vdd_fit):
    lines = [".control", "set filetype=ascii", 'echo "temp vdd case ip ic isum imean" > sum.txt']
    for row in rows:
        for number, case in enumerate(fit.SUM_CASES):
            scale_p, scale_c = fit.CASE_SCALE[case]
            ip, ic = scale_p * row["ip"], scale_c * row["ic"]
            lines += [f"option temp={row['temp']:g}", f"alter vdd dc={row['vdd']:g}",
                      f"alter ipn dc={ip:.9e}", f"alter icn dc={ic:.9e}", "op",
                      "let hb_vdd = v(vdd)", "let hb_isum = abs(i(vmi))",
                      "let hb_imean = abs(i(vm0) + i(vm1) + i(vm2) + i(vm3) + i(vm4) + i(vm5) + i(vm6) + i(vm7)) / 8",
                      f'echo "{row["temp"]:g} $&hb_vdd {number} {ip:.9e} {ic:.9e} $&hb_isum $&hb_imean" >> sum.txt']
    return "\n".join(lines + [".endc"])


def sum_rows(path, core_rows):
    """The sum run's table: three cases a core point, each with its legs and master carrying current."""
    rows = read_table(path, ("temp", "vdd", "case", "ip", "ic", "isum", "imean"))
    if len(rows) != len(core_rows) * len(fit.SUM_CASES):
        raise BenchError(f"the sum run gave {len(rows)} points for {len(core_rows) * len(fit.SUM_CASES)}")
    for row in rows:
        if row["case"] not in range(len(fit.SUM_CASES)):
            raise BenchError(f"the sum run names a case {row['case']:g}")
        row["case"] = fit.SUM_CASES[int(row["case"])]
        for name in ("isum", "imean"):
            if not row[name] > 1e-9:
                raise BenchError(f"the sum run read {name} = {row[name]:g} A: the legs or the master are off")
    return rows


def run_sum(folder, header, netlist, core_rows, vdd_fit):
    text = trim_bench.body("model/sum.sp") + "\n" + trim_bench.code_params(FIT_CODE) + sum_control(core_rows, vdd_fit)
    place, _ = trim_bench.run(folder, header, netlist, text, "sum")
    return sum_rows(place / "sum.txt", core_rows)


# ---- mismatch ----------------------------------------------------------------------

def mismatch_header(header, seed=MISMATCH_SEED):
    """The corner's header with the kit's mismatch switch on and a fixed seed."""
    if len(PULL_SWITCH.findall(header)) != 1 or len(SEED_OPTION.findall(header)) != 1:
        raise BenchError("the header does not hold exactly one MC_MM_SWITCH=0 and one seed option")
    return SEED_OPTION.sub(rf"\g<1>{seed}", PULL_SWITCH.sub(".param MC_MM_SWITCH=1", header))


def mismatch_deck(unit_p, unit_c, unit_d, ip, imn5):
    """Copies of each device group at its working current, at 27 C."""
    pfet = "sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145"
    dist = "sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29"
    core = "sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725"
    mn5 = "sky130_fd_pr__nfet_01v8 W=16 L=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018125 nrs=0.018125"
    lines = [".temp 27", "vdd VDD 0 dc 1.8", "vmid MID 0 dc 0.9"]
    for group, current in (("gp", unit_p), ("gc", unit_c)):
        lines += [f"x{group}d G{group} G{group} VDD VDD {pfet}", f"i{group}d G{group} 0 dc {current:.6e}"]
        lines += [f"v{group}{k} MID D{group}{k} 0\nx{group}{k} D{group}{k} G{group} VDD VDD {pfet}" for k in range(MISMATCH_COPIES)]
    lines += [f"xgdd GD GD 0 0 {dist}", f"igdd VDD GD dc {unit_d:.6e}"]
    lines += [f"vgd{k} MID DD{k} 0\nxgd{k} DD{k} GD 0 0 {dist}" for k in range(MISMATCH_COPIES)]
    for group, model, current in (("gn", core, ip), ("g5", mn5, imn5)):
        lines += [f"i{group}{k} VDD N{group}{k} dc {current:.6e}\nx{group}{k} N{group}{k} N{group}{k} 0 0 {model}"
                  for k in range(MISMATCH_COPIES)]
    lines += ["vres RES 0 dc 0.02"]
    lines += [f"vgr{k} RES NR{k} 0\nxgr{k} NR{k} 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=51.7 mult=1 m=1" for k in range(MISMATCH_COPIES)]
    lines += [trim_bench.flatten(trim_bench.BENCHES / "restore_tc.inc"), ".control", "set filetype=ascii", "op",
              'echo "group copy value" > mismatch.txt']
    probes = {"gp": "i(vgp{k})", "gc": "i(vgc{k})", "gd": "i(vgd{k})", "gn": "v(Ngn{k})", "g5": "v(Ng5{k})", "gr": "i(vgr{k})"}
    for number, (group, probe) in enumerate(probes.items()):
        for k in range(MISMATCH_COPIES):
            lines += [f"let hb_value = {probe.format(k=k)}", f'echo "{number} {k} $&hb_value" >> mismatch.txt']
    return "\n".join(lines + [".endc"])


def run_mismatch(folder, header, netlist, model):
    unit_p, unit_c = (float(value) for value in model.unit_currents(circuit.FIT_TEMP, 1.8))
    ip = float(model.ip(circuit.FIT_TEMP, 1.8))
    unit_d = float(model.isum(FIT_CODE, circuit.FIT_TEMP, 1.8)) / circuit.MASTER_UNITS
    text = mismatch_deck(unit_p, unit_c, unit_d, ip, ip * mismatch.MP5_UNITS / circuit.PTAT_DIODE / mismatch.MN5_UNITS)
    place, _ = trim_bench.run(folder, mismatch_header(header), netlist, text, "mismatch")
    rows = read_table(place / "mismatch.txt", ("group", "copy", "value"))
    names = list(mismatch.GROUPS)
    groups = {name: [] for name in names}
    for row in rows:
        index = int(row["group"])
        if not 0 <= index < len(names):
            raise BenchError(f"mismatch row of an unknown group {index}")
        groups[names[index]].append(row["value"])
    sigmas, coefficients = {}, {}
    for name, (_, width, length, what) in mismatch.GROUPS.items():
        sigmas[name] = mismatch.spread(groups[name], what)
        coefficients[name] = mismatch.pelgrom(sigmas[name], width, length)
    return sigmas, coefficients


# ---- prediction and comparison ------------------------------------------------------

def predict(model, code, temps, supplies):
    """The model's mean output (nA) with the code set, at each temperature and its supply.

    supplies is one supply for every temperature, or one a temperature.
    """
    temps = np.asarray(temps, dtype=float)
    supplies = np.asarray(supplies, dtype=float)
    if temps.ndim != 1 or temps.size == 0 or supplies.ndim > 1 or supplies.size not in (1, temps.size):
        raise BenchError("a prediction needs temperatures and one supply, or one supply a temperature")
    values = 1e9 * np.asarray(model.iout(code, temps, np.broadcast_to(supplies, temps.shape)), dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise BenchError("the model predicts no positive mean")
    return values


def model_figures(model, code, vdd):
    """The model's prediction over COMPARE_TEMPS on the corner's supply, and its figures.

    The code table and the trim are at 27 C and 1.8 V, as production trims;
    the temperature sweep is on the corner's supply; the line figure spans
    1.62 to 1.98 V at 27 C.
    """
    table = model.code_table(circuit.FIT_TEMP, 1.8) * 1e9
    predicted = predict(model, code, COMPARE_TEMPS, vdd)
    low, mid, high = predict(model, code, [circuit.FIT_TEMP] * 3, [1.62, 1.8, 1.98])
    middle = (table[7] + table[8]) / 2
    figures = {
        "code": code,
        "kp": float(model.kp(circuit.FIT_TEMP, vdd, model.vdd_fit)),
        "vgs5_mv": 1e3 * float(model.vgs5(circuit.FIT_TEMP, vdd, model.vdd_fit)),
        "ptat_share_pct": 100 * float(model.ptat_share()),
        "untrimmed_na": float(table[FIT_CODE]),
        "trimmed_27_na": float(mid),
        "reach_lo_pct": 100 * (1 - table[0] / middle),
        "reach_hi_pct": 100 * (table[15] / middle - 1),
        "tc_ppm": circuit.box_tc_ppm(COMPARE_TEMPS, predicted),
        "line_pct_v": 100 * (high - low) / (0.36 * mid),
    }
    return predicted, figures


def compare(model_na, circuit_na):
    model_na, circuit_na = np.asarray(model_na, dtype=float), np.asarray(circuit_na, dtype=float)
    if model_na.shape != circuit_na.shape or model_na.size == 0 or np.any(circuit_na <= 0):
        raise BenchError("model and circuit give no like sets of positive means")
    return float(np.max(np.abs(model_na - circuit_na) / circuit_na) * 100)


def environment():
    """signoff's folder, header and netlist, and the corner's supply, which the header must state once."""
    folder, header, netlist = trim_bench.environment()
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError:
        raise BenchError("SIGNOFF_VDD is not set: run this through signoff") from None
    except ValueError:
        raise BenchError("SIGNOFF_VDD is not a number") from None
    stated = re.findall(r"(?im)^\.param\s+vdd\s*=\s*(\S+)", header)
    if len(stated) != 1 or abs(float(stated[0]) - vdd) > 1e-9:
        raise BenchError("the header does not state the corner's supply once")
    return folder, header, netlist, vdd


def resistor_coefficients(header):
    rs = restore_tc.sheet_resistance(restore_tc.resistor_files([header]))
    return (*restore_tc.coefficients(rs), rs)


def characterise(folder, header, netlist, vdd_fit):
    """Block runs and the fitted model; returns (model, record)."""
    core_rows, strings = run_core(folder, header, netlist, vdd_fit)
    tc1, tc2, rs = resistor_coefficients(header)
    at27 = [row for row in core_rows if row["temp"] == circuit.FIT_TEMP and abs(row["vdd"] - vdd_fit) < 1e-6]
    if len(at27) != 1:
        raise BenchError("no single core point at 27 C on the fit supply")
    ref27 = at27[0]["ref_ohm"]
    resistor_error = max(abs(row["ref_ohm"] / ref27 - float(circuit.resistance(1.0, tc1, tc2, row["temp"]))) for row in core_rows)
    sum_rows = run_sum(folder, header, netlist, core_rows, vdd_fit)
    model, residuals = fit.build(core_rows, sum_rows, FIT_CODE, vdd_fit, strings["rp_units"] * ref27,
                                 strings["rc_units"] * ref27, tc1, tc2)
    record = {"strings": strings, "sheet_ohm": rs, "tc1": tc1, "tc2": tc2, "unit_ohm_27": ref27,
              "resistor_tc_error": resistor_error, "residuals": residuals, "core": core_rows, "sum": sum_rows}
    return model, record


def _plain(value):
    return value.tolist() if isinstance(value, np.ndarray) else float(value)


def model_dict(model):
    return {name: (value.__dict__ if isinstance(value, circuit.Linear) else value) for name, value in model.__dict__.items()}


def main():
    folder, header, netlist, vdd = environment()
    model, record = characterise(folder, header, netlist, vdd)
    table = model.code_table(circuit.FIT_TEMP, 1.8) * 1e9
    code = circuit.choose_code(table, TARGET_NA)
    predicted, own = model_figures(model, code, vdd)

    temps, simulated, lines = trim_bench.temperature_means(folder, header, netlist, code)
    if [float(temp) for temp in temps] != [float(temp) for temp in COMPARE_TEMPS]:
        raise BenchError(f"the whole-circuit run gave temperatures {list(temps)}")
    err = compare(predicted, simulated)

    sigmas, coefficients = run_mismatch(folder, header, netlist, model)
    spread = mismatch.figures(sigmas, model, code)

    print("\n".join(lines))
    print(f"* model: IP {1e9 * float(model.ip(circuit.FIT_TEMP, vdd)):.2f} nA, IC {1e9 * float(model.ic(circuit.FIT_TEMP, vdd)):.2f} nA at 27 C;"
          f" RP {record['strings']['rp_segments']} and RC {record['strings']['rc_segments']} segments, sheet {record['sheet_ohm']:g} ohm/sq")
    print(f"* fit residuals: kp {record['residuals']['kp']:.2e}, VGS5 {1e3 * record['residuals']['vgs5']:.3f} mV,"
          f" sum cases {100 * record['residuals']['sum_cases']:.3f}%; resistor TC against the kit's {record['resistor_tc_error']:.2e}")
    print("* code table (model, nA): " + " ".join(f"{value:.2f}" for value in table))
    for temp, first, second in zip(COMPARE_TEMPS, predicted, simulated):
        print(f"* {temp:g} C: model {first:.3f} nA, transistors {second:.3f} nA, {100 * (first - second) / second:+.3f}%")
    for name, value in coefficients.items():
        unit = "mV.um" if mismatch.GROUPS[name][3] == "vgs" else "%.um"
        scale = 1e3 if unit == "mV.um" else 100
        print(f"* Pelgrom {name}: {scale * value:.3f} {unit} (sigma of one copy {scale * sigmas[name]:.4g})")

    figures = {"err_pct": err, **own, **spread}
    result = {"model": model_dict(model), "record": record, "sigmas": sigmas, "pelgrom": coefficients,
              "figures": figures, "compare": {"temps": list(COMPARE_TEMPS), "model_na": list(predicted),
                                              "circuit_na": [float(value) for value in simulated]}}
    (folder / "model.json").write_text(json.dumps(result, indent=1, default=_plain))

    spectrum = noise.output_noise(folder, header, netlist, code)
    print("\n".join(noise.report(spectrum)))
    result["noise"] = {name: spectrum[name] for name in ("basis", "band_hz", "freq_hz", "total", "mos_heads", "bodies",
                                                          "density_10hz_pa", "density_1khz_pa", "rms_pa",
                                                          "largest_bodies", "largest_generators")}
    (folder / "model.json").write_text(json.dumps(result, indent=1, default=_plain))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


def entry():
    try:
        return main()
    except (BenchError, fit.FitError, mismatch.MismatchError, noise.NoiseError, measure.MeasureError, trim_bench.BenchError,
            restore_tc.RestoreError, OSError, subprocess.TimeoutExpired, ValueError) as error:
        print(f"Error: model bench: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(entry())
