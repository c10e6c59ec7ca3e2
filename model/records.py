# ---------------------------------------------------------------------------
# records.py  model records too long for CI, written into doc/
# ---------------------------------------------------------------------------
"""Records of the model, each a make target, results in doc/model.md.

    python3 -m model.records crossings   model bench at typical and every crossing
    python3 -m model.records waveforms   wake, startup, compliance and brown-out at the locked corners
    python3 -m model.records mc          Monte Carlo of process and mismatch through the trim
    python3 -m model.records page        doc/model.md, the datasheet's records and plots

`crossings` runs the sign-off's own model bench through `signoff sim` on a
configuration written here from signoff/hopbias.toml (its [spice],
[library], [[cell]] and model [[bench]], read, not retyped) with the locked
corners and the crossings' corners of signoff/crossings.toml. Its run folders hold each
corner's fitted model (model.json), which `mc` reads. Process in the Monte
Carlo: three normal deviates (MOS slow-fast, MOS skew, resistor sheet) with
the kit's corners at three sigma, each model parameter interpolated
piecewise-linearly between the fits at those corners; mismatch: normal
draws with the sigmas of the typical run's mismatch groups.
"""

import argparse
import csv
import datetime
import json
import math
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import crossings as crossing_tool  # noqa: E402

from . import bench, circuit, mismatch  # noqa: E402

WORK = Path("build/model_records")
CONFIG = WORK / "model_crossings.toml"
RUNS = WORK / "crossings"
RECORD = WORK / "record.json"
WAVE_CONFIG = WORK / "waveforms.toml"
WAVE_RUNS = WORK / "waveforms"
WAVE_BENCHES = ("wake", "startup")
RECORD_DECKS = {"compliance": "benches/compliance.sp", "brownout": "benches/brownout.sp"}
DOC = Path("doc/model.md")
IMAGES = Path("doc/img")
JOBS = 4
MC_SAMPLES = 2000
MC_SEED = 1
MC_TEMPS = (0, 10, 20, 27, 30, 40, 50, 60, 70)
MC_SUPPLIES = (1.62, 1.8, 1.98)
SIGMA_AT_CORNER = 3.0
WINDOW = (95.0, 105.0)


class RecordError(Exception):
    pass


# ---- crossings --------------------------------------------------------------------

def corners():
    """The locked corners, then the crossings' corners as signoff/crossings.toml names them."""
    with open(ROOT / crossing_tool.PROJECT_CONFIG, "rb") as handle:
        crossed = tomllib.load(handle)["corner"]
    if not crossed:
        raise RecordError("no crossing corners to run")
    return locked_corners() + crossed


def locked_corners():
    found = crossing_tool.load_config(Path("signoff/hopbias.toml")).get("corner", [])
    if [corner["name"] for corner in found][:1] != ["tt"]:
        raise RecordError("signoff/hopbias.toml's corners do not start with tt")
    return found


AGREEMENT_ROW = {"name": "model_agreement", "figure": "model.err_pct", "max": 2, "unit": "%",
                 "about": "Model against transistors: largest difference of the mean output current over eight temperatures from 0 to 70 C"}


def config_text(title=None, bench_names=("model",), extra=(), corner_list=None, rows=(AGREEMENT_ROW,)):
    title = title or "model_crossings.toml  the model bench at typical and every crossing"
    source, benches = crossing_tool.copied_parts(Path("signoff/hopbias.toml"), benches=list(bench_names))
    benches = benches + [{"name": name, "deck": deck, "minutes": 20} for name, deck in extra]
    lines = ["# " + "-" * 76, f"# {title}", "# " + "-" * 76,
             "# Typed out by model/records.py from signoff/hopbias.toml and signoff/crossings.toml.", "",
             f"kind = {crossing_tool.toml_value(source['kind'])}", f"kit = {crossing_tool.toml_value(source['kit'])}", ""]
    lines += crossing_tool.toml_table("[models]", {"no_liberty": crossing_tool.NO_LIBERTY})
    lines += crossing_tool.toml_table("[spice]", source["spice"])
    lines += crossing_tool.toml_table("[library]", source["library"])
    for cell in source.get("cell", []):
        lines += crossing_tool.toml_table("[[cell]]", cell)
    for corner in corner_list or corners():
        lines += crossing_tool.toml_table("[[corner]]", corner)
    for bench in benches:
        lines += crossing_tool.toml_table("[[bench]]", bench)
    for row in rows:
        lines += crossing_tool.toml_table("[[spec]]", row)
    return "\n".join(lines).rstrip() + "\n"


def revision():
    found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = bool(subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True).stdout.strip())
    return found, dirty


def simulate(config, text, benches, out, log, extra=()):
    """Write a record configuration and run `signoff sim` on it; returns (exit code, run facts)."""
    (ROOT / WORK).mkdir(parents=True, exist_ok=True)
    (ROOT / config).write_text(text)
    started = datetime.datetime.now(datetime.timezone.utc)
    done = subprocess.run(["signoff", "sim", str(config), *benches, "-j", str(JOBS), *extra, "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (ROOT / WORK / log).write_text(done.stdout + done.stderr)
    found, dirty = revision()
    return done.returncode, {"started": started.isoformat(timespec="seconds"), "revision": found, "dirty": dirty,
                             "exit": done.returncode}


def run_waveforms():
    rows = [{"name": "wake", "figure": "wake.twake_us", "max": 50, "unit": "us"},
            {"name": "startup", "figure": "startup.err_pct", "max": 2, "unit": "%"},
            {"name": "compliance", "figure": "compliance.iout_na", "min": 0, "unit": "nA"}]
    text = config_text("waveforms.toml  record benches at the locked corners", WAVE_BENCHES,
                       [("compliance", RECORD_DECKS["compliance"]), ("brownout", RECORD_DECKS["brownout"])],
                       locked_corners(), rows)
    benches = [*WAVE_BENCHES, *RECORD_DECKS]
    status, record = simulate(WAVE_CONFIG, text, benches, WAVE_RUNS, "waveforms.log",
                              ["--corner", ",".join(corner["name"] for corner in locked_corners())])
    record["command"] = f"signoff sim {WAVE_CONFIG} {' '.join(benches)}"
    (ROOT / WORK / "waveforms.json").write_text(json.dumps(record, indent=1))
    if status != 0:
        raise RecordError(f"the record benches failed; see {WORK}/waveforms.log")
    return record


def run_crossings():
    _, run = simulate(CONFIG, config_text(), ["model"], RUNS, "crossings.log")
    results = {}
    for corner in corners():
        path = ROOT / RUNS / "spec" / "model" / corner["name"] / "model.json"
        results[corner["name"]] = {"corner": corner, "model": json.loads(path.read_text()) if path.is_file() else None}
    record = {"run": run | {"command": f"signoff sim {CONFIG} model -j {JOBS}"}, "corners": results}
    (ROOT / RECORD).write_text(json.dumps(record, indent=1))
    missing = [name for name, result in results.items() if result["model"] is None]
    if missing:
        raise RecordError(f"the model bench gave no model at {', '.join(missing)}; see {WORK}/crossings.log")
    return record


def load_record():
    path = ROOT / RECORD
    if not path.is_file():
        raise RecordError(f"{RECORD} is missing: run `python3 -m model.records crossings` first")
    return json.loads(path.read_text())


def model_from(data):
    """A circuit.Model from a model.json's "model" entry."""
    values = {name: circuit.Linear(**value) if isinstance(value, dict) and "p0" in value else value
              for name, value in data.items()}
    return circuit.Model(**values)


# ---- process interpolation ----------------------------------------------------------

PARAMETERS = ("kp", "vgs5", "gain_p", "gain_c", "gain_d")
FIELDS = ("p0", "t1", "t2", "v1")
SCALARS = ("rp27", "rc27", "tc1", "tc2")


def vector(model):
    """A model's parameters as one array, in a fixed order."""
    values = [getattr(getattr(model, name), part) for name in PARAMETERS for part in FIELDS]
    return np.array(values + [getattr(model, name) for name in SCALARS], dtype=float)


def from_vector(values, template):
    values = list(values)
    fields = {}
    for name in PARAMETERS:
        fields[name] = circuit.Linear(*values[:4])
        values = values[4:]
    fields |= dict(zip(SCALARS, values))
    return circuit.Model(**fields, vdd_fit=template.vdd_fit, units=template.units)


def process_fits(record):
    """Parameter vectors at tt and at each crossing, keyed by (process, res)."""
    fits = {}
    for result in record["corners"].values():
        corner = result["corner"]
        key = (corner["process"], corner.get("res", "typ"))
        model = model_from(result["model"]["model"])
        fits.setdefault(key, []).append(model)
    needed = [("tt", "typ")] + [(p, r) for p in crossing_tool.PROCESSES for r in crossing_tool.PASSIVES]
    lost = [key for key in needed if key not in fits]
    if lost:
        raise RecordError(f"no model fit at {lost}")
    # a crossing ran at two supplies: both fits describe the same process, so they are averaged
    return {key: np.mean([vector(model) for model in models], axis=0) for key, models in fits.items()}, \
        fits[("tt", "typ")][0]


def interpolate(fits, z_speed, z_skew, z_res):
    """Parameters at a process point: deviates in sigma, the kit's corners at SIGMA_AT_CORNER.

    speed: ff above, ss below; skew: sf above, fs below (nfet slow, pfet fast);
    res: high above, low below, its shift the mean of the four MOS corners' shifts.
    """
    typical = fits[("tt", "typ")]

    def toward(upper, lower, z):
        target = upper if z >= 0 else lower
        return (target - typical) * min(abs(z), 2 * SIGMA_AT_CORNER) / SIGMA_AT_CORNER

    speed = toward(fits[("ff", "typ")], fits[("ss", "typ")], z_speed)
    skew = toward(fits[("sf", "typ")], fits[("fs", "typ")], z_skew)
    side = "high" if z_res >= 0 else "low"
    shift = np.mean([fits[(p, side)] - fits[(p, "typ")] for p in crossing_tool.PROCESSES], axis=0)
    res = shift * min(abs(z_res), 2 * SIGMA_AT_CORNER) / SIGMA_AT_CORNER
    return typical + speed + skew + res


# ---- mismatch draws ----------------------------------------------------------------------

def mismatch_draw(random, sigmas):
    """One die's errors of every mismatch source (mismatch.sources), each a normal draw.

    The offsets act through UT and VGS5, so they are kept as voltages and
    turned into currents at each temperature (sample_iout); each leg gets a
    draw of its own on each rail.
    """
    legs = len(circuit.TRIM_UNITS) + 1
    return {name: random.normal(size=legs if name.startswith("units_") else None) * sigma
            for name, sigma in mismatch.sources(sigmas).items()}


def leg_error(units_errors, code):
    """Relative error of the connected legs' current: each leg's units average, weighted by size."""
    sizes = [circuit.BASE_UNITS] + [units if code >> bit & 1 else 0 for bit, units in enumerate(circuit.TRIM_UNITS)]
    if len(units_errors) != len(sizes):
        raise RecordError(f"{len(units_errors)} leg errors for {len(sizes)} legs")
    total = sum(sizes)
    return sum(size * error / math.sqrt(size) for size, error in zip(sizes, units_errors) if size) / total


def sample_iout(model, draw, code, temp_c, vdd):
    """Mean output of one die: the model with its mismatch errors applied."""
    ut = circuit.thermal_voltage(temp_c)
    kp = model.kp(temp_c, vdd, model.vdd_fit)
    vgs5 = model.vgs5(temp_c, vdd, model.vdd_fit)
    ip = model.ip(temp_c, vdd) * (1 + draw["dvt_core"] / (kp * ut) + draw["mirror_core"] / kp - draw["rp"])
    ic = model.ic(temp_c, vdd) * (1 + draw["dvt_mn5"] / vgs5 + draw["mirror_mn5"] * ut / vgs5 - draw["rc"])
    unit_p = model.gain_p(temp_c, vdd, model.vdd_fit) * ip / circuit.PTAT_DIODE * (1 - draw["diode_p"])
    unit_c = model.gain_c(temp_c, vdd, model.vdd_fit) * ic / circuit.CTAT_DIODE * (1 - draw["diode_c"])
    units = circuit.leg_units(code)
    isum = units * (unit_p * (1 + leg_error(draw["units_p"], code)) + unit_c * (1 + leg_error(draw["units_c"], code)))
    ratio = circuit.OUTPUT_UNITS / circuit.MASTER_UNITS
    return model.gain_d(temp_c, vdd, model.vdd_fit) * ratio * isum * (1 + draw["dist"])


def monte_carlo(record, samples=MC_SAMPLES, seed=MC_SEED):
    fits, typical_model = process_fits(record)
    typical = record["corners"]["tt"]["model"]
    sigmas = typical["sigmas"]
    random = np.random.default_rng(seed)
    rows = []
    for _ in range(samples):
        z = random.normal(size=3)
        model = from_vector(interpolate(fits, *z), typical_model)
        draw = mismatch_draw(random, sigmas)
        rows.append(die_row(model, draw, z))
    return rows


def die_row(model, draw, z):
    """One die trimmed at 27 C and 1.8 V, then read over MC_TEMPS and MC_SUPPLIES."""
    table = [1e9 * float(sample_iout(model, draw, code, 27, 1.8)) for code in circuit.CODES]
    code = circuit.choose_code(table, bench.TARGET_NA)
    means = np.array([[1e9 * float(sample_iout(model, draw, code, temp, vdd)) for temp in MC_TEMPS]
                      for vdd in MC_SUPPLIES])
    return {"z": [float(value) for value in z], "untrimmed_na": table[8], "code": code,
            "trimmed_27_na": table[code], "low_na": float(means.min()), "high_na": float(means.max()),
            "tc_ppm": circuit.box_tc_ppm(MC_TEMPS, means[MC_SUPPLIES.index(1.8)])}


def summary(rows):
    codes = np.array([row["code"] for row in rows])
    low = np.array([row["low_na"] for row in rows])
    high = np.array([row["high_na"] for row in rows])
    untrimmed = np.array([row["untrimmed_na"] for row in rows])
    tc = np.array([row["tc_ppm"] for row in rows])
    inside = (low >= WINDOW[0]) & (high <= WINDOW[1])
    return {
        "samples": len(rows),
        "codes": {int(code): int(np.sum(codes == code)) for code in circuit.CODES},
        "at_code_ends": int(np.sum((codes == 0) | (codes == 15))),
        "untrimmed_na": [float(np.min(untrimmed)), float(np.mean(untrimmed)), float(np.max(untrimmed)), float(np.std(untrimmed))],
        "trimmed_low_na": [float(np.min(low)), float(np.percentile(low, 0.135))],
        "trimmed_high_na": [float(np.max(high)), float(np.percentile(high, 99.865))],
        "tc_ppm": [float(np.median(tc)), float(np.percentile(tc, 99)), float(np.max(tc))],
        "inside_window": int(np.sum(inside)),
    }


# ---- entry -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.records")
    parser.add_argument("record", choices=("crossings", "waveforms", "mc", "page"))
    args = parser.parse_args(argv)
    try:
        if args.record == "crossings":
            run_crossings()
        elif args.record == "waveforms":
            run_waveforms()
        elif args.record == "mc":
            record = load_record()
            rows = monte_carlo(record)
            result = {"seed": MC_SEED, "summary": summary(rows), "rows": rows}
            (ROOT / WORK / "mc.json").write_text(json.dumps(result, indent=1))
            print(json.dumps(result["summary"], indent=1))
        else:
            from . import page
            page.write(load_record())
    except (RecordError, crossing_tool.CrossingsError, OSError, ValueError, KeyError) as error:
        print(f"Error: model records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
