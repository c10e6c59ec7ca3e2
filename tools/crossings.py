#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# crossings.py  crossing configurations, their runs and their table
# ---------------------------------------------------------------------------
"""The corners that the specification's ranges allow beyond the three locked ones.

Each MOS corner ss, ff, sf and fs is crossed with the passives (res and cap) low,
typical and high: twelve crossings. Each becomes a corner of signoff configurations
that `signoff run` judges whole: signoff/crossings/macro.toml (kind models, the
benches, cells and settings of signoff/hopbias.toml, rows after the specification's)
and one for each drawn block (kind analog, after signoff/hb_*.toml). Those files are
typed out here from the source configurations. The table is copied from the runs'
report.json and spec tables; nothing here judges a figure.

    crossings.py configs           type out signoff/crossings/*.toml
    crossings.py run [-j N]        signoff run on each, then the table and signoff/crossings.toml
    crossings.py table             doc/crossings.md and signoff/crossings.toml from the last runs
    crossings.py run --dirty       run a tree with uncommitted changes, and say so in the table

Exits 1 when a run or a report fails, 2 on a usage error.
"""

import argparse
import csv
import datetime
import json
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCE_CONFIG = Path("signoff/hopbias.toml")
PROJECT_CONFIG = Path("signoff/crossings.toml")
CONFIG_DIR = Path("signoff/crossings")
SIGNOFF_DIR = Path("build/signoff")
RUN_RECORD = Path("build/crossings/run.json")
DOC = Path("doc/crossings.md")
MAX_JOBS = 6

PROCESSES = ("ss", "ff", "sf", "fs")
PASSIVES = ("low", "typ", "high")
CROSSINGS = [(f"{process}_r{passive}", process, passive) for process in PROCESSES for passive in PASSIVES]
ENDS = [1.62, 1.98]
TEMPS_FINE = [0, 10, 20, 27, 35, 45, 55, 62, 70]

# ---- rows -----------------------------------------------------------------------
# each crossing row is a row of signoff/hopbias.toml (limits, figure, unit, words) at these points

ROWS = [
    ("cross_mean_trimmed", "mean_trimmed", {"vdd": ENDS, "temp": TEMPS_FINE}),
    ("cross_function", "function_corners", {"vdd": ENDS, "temp": [0, 27, 70]}),
    ("cross_trim_low", "trim_range_low", {"vdd": 1.8, "temp": 27}),
    ("cross_trim_high", "trim_range_high", {"vdd": 1.8, "temp": 27}),
    ("cross_trim_step", "trim_step", {"vdd": 1.8, "temp": 27}),
    ("cross_wake", "wake", {"vdd": ENDS, "temp": [0, 70]}),
    ("cross_wake_overshoot", "wake_overshoot", {"vdd": ENDS, "temp": [0, 70]}),
    ("cross_startup", "startup", {"vdd": ENDS, "temp": [0, 70]}),
    ("cross_stability", "stability", {"vdd": [1.62, 1.8, 1.98], "temp": [0, 27, 70]}),
    ("cross_beta_gain", "beta_loop_gain", {"vdd": [1.62, 1.8, 1.98], "temp": [0, 27, 70]}),
]
BLOCK_AT = {"vdd": ENDS, "temp": [0, 70]}
DRAWN = ("hb_core", "hb_start", "hb_sum", "hb_pd")

# bench order of the typed configurations
BENCH_ORDER = ("trim", "wake", "startup", "func", "trimsweep", "stab")
NO_LIBERTY = ("the macro is an analog bias generator; its [[spec]] rows judge the transistors "
              "at the crossings of process with the passives' corners, and no Liberty view describes it")


class CrossingsError(Exception):
    pass


# ---- source configurations ------------------------------------------------------------

def load_config(path, root=ROOT):
    """A configuration with its includes merged, as signoff reads it (includes add up)."""
    path = root / path
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingsError(f"cannot read {path}: {error}") from None
    merged = {}
    for name in ([data.pop("include")] if isinstance(data.get("include"), str) else data.pop("include", [])):
        add_up(merged, load_config(Path(name), root))
    add_up(merged, data)
    return merged


def add_up(merged, data):
    """Lists append and tables merge."""
    for key, value in data.items():
        if isinstance(value, list) and key in merged:
            merged[key] = merged[key] + value
        elif isinstance(value, dict) and key in merged:
            merged[key] = {**merged[key], **value}
        else:
            merged[key] = value


def copied_parts(source=SOURCE_CONFIG, benches=None, root=ROOT):
    """A source configuration, merged, and its [[bench]] entries named in benches (default: the rows')."""
    config = load_config(source, root)
    for key in ("kind", "kit", "spice", "library", "bench"):
        if key not in config:
            raise CrossingsError(f"{source} has no {key}")
    rows = {row["name"]: row for row in config.get("spec", [])}
    wanted = benches or sorted({rows[name]["figure"].split(".")[0] for _, name, _ in ROWS if name in rows})
    entries = [bench for bench in config["bench"] if bench["name"] in wanted]
    missing = set(wanted) - {bench["name"] for bench in entries}
    if missing:
        raise CrossingsError(f"{source} has no bench {', '.join(sorted(missing))}")
    entries.sort(key=lambda bench: BENCH_ORDER.index(bench["name"]) if bench["name"] in BENCH_ORDER else 99)
    return config, entries


# ---- typing out ---------------------------------------------------------------------

def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{ " + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + " }"
    raise CrossingsError(f"no TOML form for {value!r}")


def toml_table(header, entries):
    width = max(len(key) for key in entries)
    return [header] + [f"{key:<{width}} = {toml_value(value)}" for key, value in entries.items()] + [""]


def corner_entry(name, process, passive, vdd=1.8, temp=27):
    entry = {"name": name, "process": process, "vdd": vdd, "temp": temp}
    if passive != "typ":
        entry["res"] = passive
        entry["cap"] = passive
    return entry


def config_text(path, name, words, source, config, benches, corners, rows, models=True, note=None,
                origin="`python3 tools/crossings.py configs` types it out again"):
    lines = ["# " + "-" * 76, f"# {path.name}  {words}", "# " + "-" * 76,
             f"# Generated by tools/crossings.py from {source}; edit that, not this file ({origin}).", ""]
    lines += [f"kind = {toml_value(config['kind'])}", f"kit  = {toml_value(config['kit'])}"]
    lines += [f"name = {toml_value(name)}", ""] if name else [""]
    if models:
        lines += toml_table("[models]", {"no_liberty": NO_LIBERTY})
    lines += toml_table("[spice]", config["spice"])
    lines += toml_table("[library]", config["library"])
    for cell in config.get("cell", []):
        lines += toml_table("[[cell]]", cell)
    lines += ["# ---- corners " + "-" * 63, ""] + ([f"# {note}", ""] if note else [])
    for corner in corners:
        lines += toml_table("[[corner]]", corner)
    lines += ["# ---- benches " + "-" * 63, ""]
    for bench in benches:
        lines += toml_table("[[bench]]", bench)
    lines += ["# ---- rows " + "-" * 66, ""]
    for row in rows:
        lines += toml_table("[[spec]]", row)
    return "\n".join(lines).rstrip() + "\n"


def crossing_rows(config, source, points=None):
    """The crossing rows: each source row's limits, figure and words, at the crossing's points."""
    found = {row["name"]: row for row in config.get("spec", [])}
    rows = []
    for name, source_name, at in ROWS:
        if source_name not in found:
            raise CrossingsError(f"{source} has no row {source_name}")
        row = found[source_name]
        entry = {"name": name, "figure": row["figure"]}
        entry.update({key: row[key] for key in ("min", "max", "unit", "stretch") if key in row})
        if "min" not in row and "max" not in row:
            raise CrossingsError(f"row {source_name} of {source} has no limit")
        entry.update(points(name, at) if points else {"at": at})
        entry["about"] = f"{row.get('about', source_name)}; at a crossing (row {source_name})"
        rows.append(entry)
    return rows


def macro_text(root=ROOT):
    path = CONFIG_DIR / "macro.toml"
    config, benches = copied_parts(SOURCE_CONFIG, root=root)
    corners = [corner_entry(name, process, passive) for name, process, passive in CROSSINGS]
    return path, config_text(path, "crossings_macro", "the macro at the twelve crossings",
                             SOURCE_CONFIG, config, benches, corners, crossing_rows(config, SOURCE_CONFIG))


def block_text(block, root=ROOT):
    """A drawn block's configuration at the crossings: its rows at both supply ends and 0 and 70 C.

    A row with a point of its own keeps it. A row that its configuration judges at some corners
    only stays so, and a stretch copy of it, NAME_crossings, is printed at every corner.
    """
    source = Path(f"signoff/{block}.toml")
    path = CONFIG_DIR / f"{block}.toml"
    config = load_config(source, root)
    for key in ("kind", "kit", "spice", "library", "bench", "spec"):
        if key not in config:
            raise CrossingsError(f"{source} has no {key}")
    rows = []
    for row in config["spec"]:
        entry = {key: value for key, value in row.items() if key not in ("corners", "reason")}
        entry["at"] = row.get("at", BLOCK_AT)
        if "corners" in row:
            # as its source judges it, and printed at the crossings
            rows.append(dict(row))
            entry.update(name=f"{row['name']}_crossings", stretch=True, about=(
                f"{row.get('about', row['name'])}; printed at the crossings, since {source} judges it at "
                f"{', '.join(row['corners'])} only"))
        rows.append(entry)
    corners = [corner_entry("tt", "tt", "typ")]
    corners += [corner_entry(name, process, passive) for name, process, passive in CROSSINGS]
    return path, config_text(path, f"crossings_{block}", f"{block} at the twelve crossings",
                             source, config, config["bench"], corners, rows, models=False,
                             note="typical first: kind analog needs one")


def typed_configs(root=ROOT):
    """(path, text) of every crossing configuration, macro first."""
    return [macro_text(root)] + [block_text(block, root) for block in DRAWN]


def write_configs(root=ROOT):
    (root / CONFIG_DIR).mkdir(parents=True, exist_ok=True)
    for path, text in typed_configs(root):
        (root / path).write_text(text)
    return [path for path, _ in typed_configs(root)]


def stale_configs(root=ROOT):
    """Crossing configurations whose file differs from what the sources type out now."""
    return [str(path) for path, text in typed_configs(root)
            if not (root / path).is_file() or (root / path).read_text() != text]


# ---- runs ------------------------------------------------------------------------------

def config_names(root=ROOT):
    """{file: configuration name} of the crossing configurations, macro first."""
    names = {}
    for path, _ in typed_configs(root):
        names[str(path)] = load_config(path, root)["name"]
    return names


def git(*args, root=ROOT):
    done = subprocess.run(["git", *args], cwd=root, capture_output=True, text=True)
    if done.returncode != 0:
        raise CrossingsError(f"git {' '.join(args)}: {done.stderr.strip()}")
    return done.stdout


def tree_state(root=ROOT):
    """The commit checked out, and every path that differs from it (untracked files too)."""
    changed = [line[3:] for line in git("status", "--porcelain", root=root).splitlines() if line.strip()]
    return git("rev-parse", "--short", "HEAD", root=root).strip(), changed


def run_all(jobs, dirty=False, root=ROOT):
    """`signoff run` on each crossing configuration, one after another, each with jobs processes."""
    stale = stale_configs(root)
    if stale:
        raise CrossingsError(f"{', '.join(stale)} differ from what their sources type out: "
                             "run `python3 tools/crossings.py configs` and commit")
    commit, changed = tree_state(root)
    if changed and not dirty:
        raise CrossingsError(f"the tree has uncommitted changes ({', '.join(changed[:5])}"
                             f"{', ...' if len(changed) > 5 else ''}): commit them, or run with --dirty")
    record = {"commit": commit, "changed": changed, "jobs": jobs, "configs": [],
              "started": datetime.datetime.now(datetime.timezone.utc).isoformat(timespec="seconds")}
    started = time.monotonic()
    for path, name in config_names(root).items():
        log = root / RUN_RECORD.parent / f"{name}.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        print(f"crossings: signoff run {path} -j {jobs} ({(time.monotonic() - started) / 60:.1f} min)", flush=True)
        begun = time.monotonic()
        with open(log, "w") as handle:
            done = subprocess.run(["signoff", "run", path, "-j", str(jobs)], cwd=root, stdout=handle,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        lines = log.read_text(errors="replace").strip().splitlines()
        print(f"crossings: {lines[-1] if lines else 'no output'}", flush=True)
        record["configs"].append({"file": path, "name": name, "exit": done.returncode,
                                  "seconds": round(time.monotonic() - begun, 1)})
    record["seconds"] = round(time.monotonic() - started, 1)
    (root / RUN_RECORD).write_text(json.dumps(record, indent=1) + "\n")
    return record


def read_record(root=ROOT):
    path = root / RUN_RECORD
    try:
        record = json.loads(path.read_text())
        keys = [{"commit", "changed", "jobs", "started", "seconds", "configs"} - set(record)]
        keys += [{"file", "name", "exit", "seconds"} - set(entry) for entry in record["configs"]]
        if any(keys):
            raise KeyError(", ".join(sorted(set().union(*keys))))
        names = [entry["name"] for entry in record["configs"]]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CrossingsError(f"{path} is missing or garbled ({error}): run the crossings first") from None
    if names != list(config_names(root).values()):
        raise CrossingsError(f"{path} names the runs {', '.join(names)}, not the crossing configurations")
    return record


# ---- signoff's tables ---------------------------------------------------------------------

def read_report(folder):
    """A run's report.json: its verdict, each check's status and the spec check's notes."""
    path = Path(folder) / "report.json"
    try:
        report = json.loads(path.read_text())
        verdict = report["verdict"]
        checks = report["checks"]
        spec = checks["spec"]
        if any(not item["name"] or not item["status"] for item in spec["items"]):
            raise ValueError("a row without name or status")
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CrossingsError(f"{path} is missing or garbled ({type(error).__name__}: {error})") from None
    if not isinstance(verdict, str) or not verdict:
        raise CrossingsError(f"{path} holds no verdict")
    return {"verdict": verdict, "checks": {name: check.get("status") for name, check in checks.items()},
            "notes": spec.get("notes", [])}


def read_table(folder, rows):
    """spec/table.md of a run, each line with its row's name: rows are the configuration's, in order."""
    path = Path(folder) / "spec" / "table.md"
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise CrossingsError(f"{path} is missing ({error})") from None
    header = [cell.strip() for cell in lines[0].strip("|").split("|")] if lines else []
    if header != ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"] or \
            not lines[1].startswith("|---"):
        raise CrossingsError(f"{path}: not signoff's spec table")
    body = [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in lines[2:]]
    if len(body) != len(rows) or any(len(cells) != 8 or cells[0] != row["about"] for cells, row in zip(body, rows)):
        raise CrossingsError(f"{path}: its lines are not the configuration's rows")
    return [dict(zip(["name"] + header[1:], [row["name"]] + cells[1:])) for cells, row in zip(body, rows)]


WHERE = re.compile(r"^(\S+)((?:\s+\w+=[-+\d.eE]+)*)$")


def read_values(path):
    """spec/values.csv of a run: (row, corner, point, value) for every simulated point."""
    path = Path(path)
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise CrossingsError(f"{path} is missing ({error})") from None
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise CrossingsError(f"{path}: not a values.csv header")
    found = []
    for number, fields in enumerate(lines[1:], 2):
        if not fields:
            continue
        match = WHERE.match(fields[1].strip()) if len(fields) == 5 else None
        try:
            value = float(fields[2])
        except (ValueError, IndexError):
            value = float("nan")
        if not match or not fields[0].strip() or value != value:
            raise CrossingsError(f"{path}:{number}: cannot read {','.join(fields)!r}")
        point = {key: float(item) for key, item in re.findall(r"(\w+)=(\S+)", match[2])}
        found.append({"row": fields[0].strip(), "corner": match[1], "point": point, "value": value,
                      "unit": fields[3].strip()})
    return found


def extremes(values, row, corner):
    """Least and greatest of a row's values at one corner, each with its point, as signoff gave them."""
    mine = [entry for entry in values if entry["row"] == row and entry["corner"] == corner]
    if not mine:
        raise CrossingsError(f"no value of {row} at {corner}")
    return min(mine, key=lambda entry: entry["value"]), max(mine, key=lambda entry: entry["value"])


PRINTED = re.compile(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?\d[\d.]*(?:[eE][-+]?\d+)?)\s*$")


def printed(text):
    """Figures a bench printed as "name = number"; a name printed twice keeps every value."""
    found = {}
    for name, value in PRINTED.findall(text):
        found.setdefault(name.lower(), []).append(float(value))
    return found


# ---- doc/crossings.md ---------------------------------------------------------------------

def at_words(at):
    vdd, temp = ([at[key]] if not isinstance(at[key], list) else at[key] for key in ("vdd", "temp"))
    return f"{', '.join(f'{v:g}' for v in vdd)} V; {', '.join(f'{t:g}' for t in temp)} C"


def point_words(entry):
    point = entry["point"]
    return ", ".join(f"{point[key]:g} {unit}" for key, unit in (("vdd", "V"), ("temp", "C")) if key in point)


def table_lines(table):
    out = ["| row | limit | worst | unit | where | least | greatest | status |", "|---|---|---|---|---|---|---|---|"]
    out += [f"| {line['name']} | {line['Limit']} | {line['Worst']} | {line['Unit']} | {line['Where']} | "
            f"{line['Least']} | {line['Greatest']} | {line['Status']} |" for line in table]
    return out


def run_words(record):
    state = "clean" if not record["changed"] else (
        f"with uncommitted changes to {', '.join(record['changed'])}, so no commit reproduces these figures")
    return (f"Run: `make crossings` on commit {record['commit']} ({state}), started {record['started']}, "
            f"`signoff run -j {record['jobs']}` on each configuration in turn, {record['seconds'] / 60:.1f} min "
            "wall clock in all.")


def config_lines(record, reports):
    out = ["| configuration | run | verdict | checks that did not pass | wall clock (min) |", "|---|---|---|---|---|"]
    for entry in record["configs"]:
        report = reports[entry["name"]]
        if isinstance(report, CrossingsError):
            out.append(f"| {entry['file']} | {entry['name']} | no report: {report} | | {entry['seconds'] / 60:.1f} |")
            continue
        other = [f"{name} {status}" for name, status in report["checks"].items() if status not in ("pass", "n/a")]
        out.append(f"| {entry['file']} | {entry['name']} | SIGNOFF {report['verdict']} | {', '.join(other)} | "
                   f"{entry['seconds'] / 60:.1f} |")
    return out


def crossing_lines(values, name, problems):
    out = ["| crossing | least | at | greatest | at |", "|---|---|---|---|---|"]
    for crossing, _, _ in CROSSINGS:
        try:
            least, greatest = extremes(values, name, crossing)
        except CrossingsError as error:
            problems.append(str(error))
            out.append(f"| {crossing} | no value | | | |")
            continue
        out.append(f"| {crossing} | {least['value']:.4g} {least['unit']} | {point_words(least)} | "
                   f"{greatest['value']:.4g} {greatest['unit']} | {point_words(greatest)} |")
    return out


def spread_point(folder, crossing):
    """(segment, IP, IC, output, code) at 27 C and 1.8 V: the stab run's figures, the trim runs' code."""
    log = Path(folder) / "spec" / "stab" / f"{crossing}_temp_27_vdd_1.8" / "post.log"
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise CrossingsError(f"{log} is missing ({error})") from None
    figures = printed(text)
    segment = re.findall(r"segment ([\d.]+) kohm", text)
    if len(segment) != 1 or any(len(figures.get(name, [])) != 1 for name in ("ip_na", "ic_na", "iout_na")):
        raise CrossingsError(f"{log}: expected one IP, IC, output and segment")
    codes = set()
    for path in sorted((Path(folder) / "spec" / "trim").glob(f"{crossing}_temp_*/command.log")):
        codes.update(printed(path.read_text(errors="replace")).get("code", []))
    if len(codes) != 1:
        raise CrossingsError(f"the trim runs at {crossing} printed {len(codes)} codes, expected one")
    return (float(segment[0]), *(figures[name][0] for name in ("ip_na", "ic_na", "iout_na")), int(codes.pop()))


def spread_lines(folder, problems):
    out = ["| crossing | segment (kohm) | IP (nA) | IC (nA) | IC/IP | output at code 8 (nA) | trim code |",
           "|---|---|---|---|---|---|---|"]
    outputs = []
    for crossing, _, _ in CROSSINGS:
        try:
            segment, ip, ic, iout, code = spread_point(folder, crossing)
        except CrossingsError as error:
            problems.append(str(error))
            out.append(f"| {crossing} | no value | | | | | |")
            continue
        outputs.append((iout, crossing))
        out.append(f"| {crossing} | {segment:.1f} | {ip:.2f} | {ic:.2f} | {ic / ip:.3f} | {iout:.2f} | {code} |")
    if outputs:
        (low, low_at), (high, high_at) = min(outputs), max(outputs)
        out += ["", f"The untrimmed output spans {low:.2f} nA ({low_at}) to {high:.2f} nA ({high_at}), "
                f"{high / low:.3f}:1, against the trim's reach of 42/27 = {42 / 27:.3f}:1 from code 0 to code 15."]
    return out


def run_table(entry, report, root, problems):
    """A configuration's rows as signoff's spec table gives them, or the reason there is none."""
    try:
        if isinstance(report, CrossingsError):
            raise report
        return table_lines(read_table(root / SIGNOFF_DIR / entry["name"], load_config(Path(entry["file"]), root)["spec"]))
    except CrossingsError as error:
        problems.append(str(error))
        return [f"No table: {error}"]


def document(record, root=ROOT):
    """doc/crossings.md and the problems met, from the run record and the runs' report.json and spec tables."""
    problems, reports = [], {}
    for entry in record["configs"]:
        try:
            reports[entry["name"]] = read_report(root / SIGNOFF_DIR / entry["name"])
        except CrossingsError as error:
            problems.append(str(error))
            reports[entry["name"]] = error
    configs = {entry["name"]: entry for entry in record["configs"]}
    out = ["<!-- Generated by tools/crossings.py (make crossings) from the reports of `signoff run`; "
           "edit the script, not this file. -->", "",
           "# hopbias at the crossings of process with the passives' corners", "", run_words(record), "",
           "## 1. Configurations", "",
           "The kit's MOS corners ss, ff, sf and fs are each crossed with the passives (res and cap together) "
           "low, typical and high, which gives twelve corners named PROCESS_rPASSIVES; the three locked corners "
           "pair ss with res high and ff with res low only. Each configuration below holds the twelve and is "
           "judged whole by `signoff run`. tools/crossings.py types them out from the macro's and the drawn "
           "blocks' own configurations (signoff/hopbias.toml, signoff/hb_*.toml): the same cells, benches and "
           "simulator settings, and rows with the limits of the rows they copy. Verdicts, limits, worst points "
           "and statuses below are copied from each run's report.json and spec tables in build/signoff/RUN, "
           "and every figure is from ngspice with hb_core, hb_start, hb_sum and hb_pd extracted from their "
           "layouts and hb_dist from its schematic, as in the sign-off; signoff words such a run \"on the "
           "schematic\", since one cell has no layout. The table gives each configuration's verdict and wall "
           "clock.", ""]
    out += config_lines(record, reports)
    out += ["", "The macro's rows are rows of its sign-off, judged at every crossing at the points below, the "
            "trim code chosen at 27 C and 1.8 V as in the sign-off.", "",
            "| row | row of the sign-off | points at each crossing |", "|---|---|---|"]
    out += [f"| {name} | {source} | {at_words(at)} |" for name, source, at in ROWS]
    out += ["", "Each drawn block's rows are judged at 1.62 and 1.98 V and at 0 and 70 C at typical and at every "
            "crossing, since kind analog needs a typical corner. A row that names its own point keeps it; a row "
            "that the block's own configuration judges at some corners only stays so, and a stretch copy of it "
            "(NAME_crossings) is printed at every crossing and gates nothing.", "",
            "## 2. The macro's rows", ""]
    macro = configs["crossings_macro"]
    folder = root / SIGNOFF_DIR / "crossings_macro"
    values = None
    out += ["The table of the run crossings_macro gives each row's worst point over the twelve crossings and "
            "all its points, with its least and greatest values.", ""]
    out += run_table(macro, reports["crossings_macro"], root, problems)
    if not isinstance(reports["crossings_macro"], CrossingsError) and reports["crossings_macro"]["notes"]:
        out += ["", "The run's notes on its rows: " + "; ".join(reports["crossings_macro"]["notes"]) + "."]
    out += ["", "## 3. Each crossing", "",
            "Each table gives a row's least and greatest values at each crossing and the points where they lie, "
            "from the run's spec/values.csv; each row's status is the one of section 2. signoff/crossings.toml, "
            "which CI runs, takes each crossing at the points of its trimmed mean's least and greatest values "
            "(section 3.1), and tools/crossings.py writes it from this run.", ""]
    try:
        values = read_values(folder / "spec" / "values.csv")
        for number, (name, _, _) in enumerate(ROWS, 1):
            out += [f"### 3.{number} {name}", ""] + crossing_lines(values, name, problems) + [""]
    except CrossingsError as error:
        problems.append(str(error))
        out += [f"No values: {error}", ""]
    out += ["## 4. The drawn blocks", ""]
    for block in DRAWN:
        entry = configs[f"crossings_{block}"]
        report = reports[entry["name"]]
        if not isinstance(report, CrossingsError):
            checks = ", ".join(f"{name} {status}" for name, status in report["checks"].items() if status != "n/a")
            out += [f"{block} ({entry['file']}, run {entry['name']}): SIGNOFF {report['verdict']}; {checks}.", ""]
        out += run_table(entry, report, root, problems) + [""]
    out += ["## 5. Spread at 27 C and 1.8 V", "",
            "The table gives, at each crossing, the core's currents and the untrimmed output as the stab bench "
            "prints them at its working point (27 C, 1.8 V, code 8), the resistance of one resistor segment that "
            "it prints beside them, and the code that the trim bench chose at 27 C and 1.8 V. "
            "doc/spread_budget.md accounts for the spread.", ""]
    out += spread_lines(folder, problems)
    return "\n".join(out).rstrip() + "\n", problems


# ---- signoff/crossings.toml ------------------------------------------------------------------

def point_name(crossing, vdd, temp):
    return f"{crossing}_{f'{vdd:g}'.replace('.', 'v')}_{temp:g}c"


def worst_corners(values):
    """Each crossing at the points of its trimmed mean's least and greatest values (one where they meet).

    Returns the corners and the names of those at the least values.
    """
    corners, least = [], []
    for crossing, process, passive in CROSSINGS:
        seen = []
        for entry in extremes(values, "cross_mean_trimmed", crossing):
            vdd, temp = entry["point"]["vdd"], entry["point"]["temp"]
            temp = int(temp) if temp == int(temp) else temp
            if (vdd, temp) not in seen:
                seen.append((vdd, temp))
                corners.append(corner_entry(point_name(crossing, vdd, temp), process, passive, vdd, temp))
        least.append(point_name(crossing, *seen[0]))
    return corners, least


def project_text(values, commit, root=ROOT):
    """signoff/crossings.toml: the macro's crossing rows at the worst corners, each at the corner's own point.

    The trimmed mean runs at every corner; the other rows at each crossing's least trimmed mean.
    """
    config, benches = copied_parts(SOURCE_CONFIG, root=root)
    corners, least = worst_corners(values)

    def points(name, at):
        if name == "cross_mean_trimmed":
            return {}
        if not isinstance(at["vdd"], list):
            return {"at": at, "corners": least, "reason": "the specification states trim reach and step at 27 C "
                    "and 1.8 V, so one corner of each crossing suffices"}
        return {"corners": least, "reason": "each crossing at the point of its trimmed mean's least value; the "
                "point of its greatest value serves cross_mean_trimmed alone"}

    return config_text(PROJECT_CONFIG, None, "process against passives, at each worst point", SOURCE_CONFIG,
                       config, benches, corners, crossing_rows(config, SOURCE_CONFIG, points),
                       origin=f"corners from the run of {CONFIG_DIR / 'macro.toml'} on commit {commit}, "
                              "doc/crossings.md; `make crossings` writes it again")


# ---- entry -----------------------------------------------------------------------------------

def write_outputs(record, root=ROOT):
    """doc/crossings.md, and signoff/crossings.toml when every table was read; returns the problems met."""
    text, problems = document(record, root)
    (root / DOC).write_text(text)
    print(f"crossings: wrote {DOC}")
    if problems:
        print(f"crossings: {PROJECT_CONFIG} left as it was, since the tables were not whole")
        return problems
    values = read_values(root / SIGNOFF_DIR / "crossings_macro" / "spec" / "values.csv")
    (root / PROJECT_CONFIG).write_text(project_text(values, record["commit"], root))
    print(f"crossings: wrote {PROJECT_CONFIG}")
    return problems


def main(argv):
    parser = argparse.ArgumentParser(prog="crossings.py", description="crossing configurations and their runs")
    parser.add_argument("action", choices=("configs", "run", "table"))
    parser.add_argument("-j", "--jobs", type=int, default=MAX_JOBS, help=f"processes of each run (1 to {MAX_JOBS})")
    parser.add_argument("--dirty", action="store_true", help="run a tree with uncommitted changes")
    args = parser.parse_args(argv[1:])
    if not 1 <= args.jobs <= MAX_JOBS:
        parser.error(f"--jobs must lie in 1 to {MAX_JOBS}")
    try:
        if args.action == "configs":
            for path in write_configs():
                print(f"crossings: wrote {path}")
            return 0
        if args.action == "run":
            record = run_all(args.jobs, args.dirty)
        else:
            record = read_record()
        problems = write_outputs(record)
    except CrossingsError as error:
        print(f"Error: crossings: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"Error: crossings: {problem}", file=sys.stderr)
    failed = [entry["name"] for entry in record["configs"] if entry["exit"] != 0]
    if failed:
        print(f"crossings: signoff run exited non-zero on {', '.join(failed)}", file=sys.stderr)
    return 1 if failed or problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
