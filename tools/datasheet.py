#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# datasheet.py  fills doc/datasheet.md's tables from the runs
# ---------------------------------------------------------------------------
"""Usage: datasheet.py "run label" [SIGNOFF_FOLDER]

SIGNOFF_FOLDER (default build/signoff) holds the folders that `signoff run`
leaves: hopbias (report.json, spec/values.csv, spec/model/CORNER/model.json,
netlists/), hb_core, hb_start, hb_sum, hb_pd and crossings. The model
records come from build/model_records (figures.json, mc.json, record.json),
as `make model-records` leaves them. The text between each pair of
`datasheet:` markers is replaced; a missing run, file or figure fails.
"""

import csv
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT))
import readme_results  # noqa: E402
from model import circuit, records, waveforms  # noqa: E402
from model import mismatch as mismatch_model  # noqa: E402

DATASHEET = ROOT / "doc" / "datasheet.md"
RECORDS = ROOT / "build" / "model_records"
LOCKED = ("tt", "ss_cold", "ff_hot")
DRAWN = readme_results.DRAWN
CONFIGS = ("hopbias", "crossings", *DRAWN)


# a run folder's absolute path, which names the machine it ran on
ABSOLUTE = re.compile(r"/\S*?/build/signoff/")

class DatasheetError(Exception):
    pass


def load_json(path):
    return json.loads(readme_results.read(path))


def rows_of(config):
    """Every [[spec]] row of a configuration with its includes, by name."""
    with open(ROOT / config, "rb") as handle:
        data = tomllib.load(handle)
    rows = []
    for name in ([data["include"]] if isinstance(data.get("include"), str) else data.get("include", [])):
        rows += rows_of(Path(name)).values()
    rows += data.get("spec", [])
    return {row["name"]: row for row in rows}


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    raise DatasheetError(f"row {row['name']} has no limit")


def values(path):
    """Row name -> list of (where, value, unit, netlist) from a run's spec/values.csv."""
    found = {}
    for line in csv.DictReader(readme_results.read(path).splitlines()):
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise DatasheetError(f"{path}: row {line.get('row')} has no number") from None
        found.setdefault(line["row"], []).append((line["where"], value, line["unit"], line["netlist"]))
    if not found:
        raise DatasheetError(f"{path} holds no values")
    return found


def corner_of(where):
    """The corner of a values.csv place: "tt", "tt temp=0 vdd=1.62", "tt, sigma of 30 samples"."""
    return where.replace(",", " ").split()[0]


def number(value):
    return f"{value:.4g}" if abs(value) < 1e4 else f"{value:.0f}"


def characteristics(base):
    rows = rows_of(Path("signoff/hopbias.toml"))
    found = values(base / "hopbias" / "spec" / "values.csv")
    simulated = readme_results.simulated(base / "hopbias" / "netlists")
    out = ["| row | parameter | min | typ | max | limit | unit | kind |", "|---|---|---|---|---|---|---|---|"]
    for name, row in rows.items():
        if name not in found:
            raise DatasheetError(f"the run gave no value for row {name}")
        points = found[name]
        numbers = [value for _, value, _, _ in points]
        typical = [value for where, value, _, _ in points if corner_of(where) == "tt"]
        if not typical:
            typ = "-"
        elif len(typical) == 1 or max(typical) == min(typical):
            typ = number(typical[0])
        else:
            typ = f"{number(min(typical))} to {number(max(typical))}"
        kind = "stretch" if row.get("stretch") else "binding"
        out.append(f"| {name} | {row.get('about', name)} | {number(min(numbers))} | {typ} | {number(max(numbers))} | "
                   f"{limit_text(row)} ({kind}) | {points[0][2] or '-'} | {simulated} |")
    return out


def model_runs(base):
    runs = {}
    for corner in LOCKED:
        runs[corner] = load_json(base / "hopbias" / "spec" / "model" / corner / "model.json")
    return runs


def trim(base):
    runs = model_runs(base)
    found = values(base / "hopbias" / "spec" / "values.csv")
    out = ["| figure | tt | ss_cold | ff_hot | source |", "|---|---|---|---|---|",
           "| code chosen by the model's 27 C trim | " + " | ".join(str(runs[c]["figures"]["code"]) for c in LOCKED)
           + " | model bench |",
           "| model's mean at that code, 27 C, 1.8 V (nA) | "
           + " | ".join(f"{runs[c]['figures']['trimmed_27_na']:.2f}" for c in LOCKED) + " | model bench |"]
    for name, label in (("trim_range_low", "reach of code 0 below mid-scale (%)"),
                        ("trim_range_high", "reach of code 15 above mid-scale (%)"),
                        ("trim_step", "largest step between neighbours (%)")):
        if name not in found:
            raise DatasheetError(f"the run gave no value for row {name}")
        by_corner = {corner_of(where): value for where, value, _, _ in found[name]}
        out.append(f"| {label} | " + " | ".join(f"{by_corner[c]:.2f}" if c in by_corner else "-" for c in LOCKED)
                   + " | trimsweep, transistors |")
    return out + ["", "The model's code table at typical, 27 C and 1.8 V (nA):", "",
                  "| code | " + " | ".join(str(code) for code in range(16)) + " |",
                  "|---" * 17 + "|",
                  "| mean | " + " | ".join(f"{value:.1f}" for value in code_table(runs["tt"])) + " |"]


def code_table(run):
    model = records.model_from(run["model"])
    return [1e9 * float(model.iout(code, 27, 1.8)) for code in circuit.CODES]


def startup():
    figures = load_json(RECORDS / "figures.json")
    wave = load_json(RECORDS / "waveforms.json")
    out = [f"Record run: `{wave['command']}` on commit {wave['revision']}"
           f"{' with uncommitted changes' if wave['dirty'] else ''}, {wave['started']}; drawn blocks extracted.", "",
           *waveforms.figure_table(figures, LOCKED, waveforms.RECORD_ROWS),
           "", "Output 0 against its voltage at code 8 (compliance, from the same record run):", "",
           *waveforms.figure_table(figures, LOCKED, waveforms.COMPLIANCE_ROWS)]
    return out


def noise(base):
    runs = model_runs(base)
    out = ["| figure | tt | ss_cold | ff_hot |", "|---|---|---|---|"]
    for name, text in (("density_10hz_pa", "density at 10 Hz (pA/√Hz)"), ("density_1khz_pa", "density at 1 kHz (pA/√Hz)"),
                       ("rms_pa", "rms, 10 Hz to 100 kHz (pA)")):
        out.append(f"| {text} | " + " | ".join(f"{runs[c]['noise'][name]:.3f}" for c in LOCKED) + " |")
    out.append("| as a share of the output, rms (ppm) | "
               + " | ".join(f"{1e3 * runs[c]['noise']['rms_pa'] / runs[c]['figures']['trimmed_27_na']:.0f}" for c in LOCKED) + " |")
    largest = runs["tt"]["noise"]["largest_generators"][0]
    out += ["", f"At typical the largest generator is {largest[0]} ({largest[1]:.1f} pA over the band), "
            "an output device's channel noise. Model bench, extracted drawn blocks."]
    return out


def mismatch(base):
    runs = model_runs(base)
    found = values(base / "hopbias" / "spec" / "values.csv")
    locked = {corner_of(where): value for where, value, _, _ in found.get("mismatch", [])}
    out = ["| figure | tt | ss_cold | ff_hot | source |", "|---|---|---|---|---|",
           "| output to output, sigma of outputs 0 and 7 (%) | "
           + " | ".join(f"{locked[c]:.2f}" if c in locked else "-" for c in LOCKED) + " | mismatch row, 30 samples |"]
    for name, text in mismatch_model.FIGURE_LABELS:
        out.append(f"| {text} | " + " | ".join(f"{runs[c]['figures'][name]:.2f}" for c in LOCKED) + " | model |")
    pelgrom = runs["tt"]["pelgrom"]
    out += ["", "Pelgrom coefficients of a pair at typical, from the model bench: "
            + ", ".join(f"{name} {value * (1e3 if 'core' in name or 'mn5' in name else 100):.2f} "
                        f"{'mV·um' if 'core' in name or 'mn5' in name else '%·um'}" for name, value in pelgrom.items()) + "."]
    return out


def layout(base):
    out = ["| block | area (um²) | verdict of its configuration |", "|---|---|---|"]
    for block in DRAWN:
        report = readme_results.verdict(base / block)
        area = report.get("figures", {}).get(f"{block}.area_um2")
        if area is None:
            raise DatasheetError(f"{block}: no area in report.json")
        out.append(f"| {block} | {area:.0f} | SIGNOFF {report['verdict']} |")
    return out


def verification(label, base):
    out = [f"Run: {label}", "", "| configuration | verdict |", "|---|---|"]
    for name in CONFIGS:
        out.append(f"| {name} | SIGNOFF {readme_results.verdict(base / name)['verdict']} |")
    report = readme_results.verdict(base / "hopbias")
    faults = report.get("checks", {}).get("faults")
    if not faults or not faults.get("items"):
        raise DatasheetError("the hopbias run's report has no faults check")
    out += ["", "| planted fault | row it must fail | result |", "|---|---|---|"]
    with open(ROOT / "signoff" / "hopbias.toml", "rb") as handle:
        planted = {fault["name"]: fault["fails"] for fault in tomllib.load(handle)["fault"]}
    for item in faults["items"]:
        name = item.get("name") or item.get("item")
        detail = ABSOLUTE.sub("build/signoff/", str(item.get('detail', item.get('text', ''))))
        out.append(f"| {name} | {planted.get(name, '-')} | {item.get('status')}: {detail} |")
    return out


def pending():
    out = ["| item | reason |", "|---|---|"]
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        out.append(f"| {key} | {reason.strip().replace('|', '/')} |")
    return out


def fill(text, name, lines):
    begin, end = f"<!-- datasheet: {name} begin -->", f"<!-- datasheet: {name} end -->"
    if text.count(begin) != 1 or text.count(end) != 1:
        raise DatasheetError(f"doc/datasheet.md needs one pair of {name} markers")
    head, rest = text.split(begin)
    return f"{head}{begin}\n" + "\n".join(lines) + f"\n{end}{rest.split(end, 1)[1]}"


def main(argv):
    given = readme_results.arguments(argv, __doc__)
    if given is None:
        return 2
    label, base = given
    try:
        text = DATASHEET.read_text()
        for name, lines in (("characteristics", characteristics(base)), ("trim", trim(base)),
                            ("startup", startup()), ("noise", noise(base)), ("mismatch", mismatch(base)),
                            ("layout", layout(base)), ("verification", verification(label, base)),
                            ("pending", pending())):
            text = fill(text, name, lines)
    except (DatasheetError, readme_results.ResultsError, OSError, ValueError, KeyError, IndexError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    DATASHEET.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
