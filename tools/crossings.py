#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# crossings.py  process against passives corners: runs and table
# ---------------------------------------------------------------------------
"""The corners that the specification's ranges allow beyond the three locked ones.

Each MOS corner ss, ff, sf and fs is crossed with the passives (res and cap) low,
typical and high: twelve crossings. The sign-off's own whole-circuit benches run at
each of them through `signoff sim`, on a configuration written here from
signoff/hopbias.toml (its [spice], [library] and [[bench]] entries, read, not
retyped) with the twelve corners and the rows below. The figures are read back
from the spec/values.csv that each run leaves. Each block's shortest bench of
benches/blocks/ also runs once at each crossing, its kit library call replaced
by the crossing's model files.

    crossings.py                  run everything, write doc/crossings.md
    crossings.py --table          rewrite doc/crossings.md from the last runs
    crossings.py --config         write signoff/crossings.toml from the last runs
    crossings.py --rev COMMIT     run an export of COMMIT, not the work tree

Exits 1 when any row misses or gives no value, and 2 on a usage error.
"""

import argparse
import datetime
import json
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WORK = Path("build/crossings")
SOURCE_CONFIG = Path("signoff/hopbias.toml")
SWEEP_CONFIG = WORK / "crossings_sweep.toml"
PROJECT_CONFIG = Path("signoff/crossings.toml")
DOC = Path("doc/crossings.md")
RUN_RECORD = WORK / "run.json"
MAX_JOBS = 6
TREE = ROOT                # the tree simulated: the work tree, or an export of a commit (--rev)

# ---- crossings ----------------------------------------------------------------

PROCESSES = ("ss", "ff", "sf", "fs")
PASSIVES = ("low", "typ", "high")
SUPPLIES = (1.62, 1.98)
TEMPS_FINE = (0, 10, 20, 27, 35, 45, 55, 62, 70)
TEMPS_ENDS = (0, 27, 70)
TEMPS_EDGE = (0, 70)
TRIM_POINT = {"vdd": 1.8, "temp": 27}
KIT_LIBRARY = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"


def crossing_name(process, passive):
    return f"{process}_r{passive}"


CROSSINGS = [(crossing_name(p, r), p, r) for p in PROCESSES for r in PASSIVES]


def corner_entry(name, process, passive, vdd=1.8, temp=27):
    entry = {"name": name, "process": process, "vdd": vdd, "temp": temp}
    if passive != "typ":
        entry["res"] = passive
        entry["cap"] = passive
    return entry


# ---- rows -----------------------------------------------------------------------
# sweep: the points of the baseline run; fixed: a point that the specification names

ROWS = [
    {"name": "cross_mean_trimmed", "figure": "trim.imean_na", "min": 95, "max": 105, "unit": "nA",
     "sweep": {"vdd": list(SUPPLIES), "temp": list(TEMPS_FINE)},
     "about": "Mean of the eight outputs after trim (code chosen at 27 C and 1.8 V), at a crossing of process with the passives' corner"},
    {"name": "cross_function", "figure": "func.imean_na", "min": 85, "max": 125, "unit": "nA",
     "sweep": {"vdd": list(SUPPLIES), "temp": list(TEMPS_ENDS)},
     "about": "Whole circuit at trim code 8, untrimmed: mean of the eight outputs lies where any trim that meets the trim rows reaches 100 nA, at a crossing"},
    {"name": "cross_trim_low", "figure": "trimsweep.range_lo_pct", "min": 20, "unit": "%",
     "fixed": TRIM_POINT,
     "about": "Trim reach of code 0 below the mid-scale output, at 27 C and 1.8 V, at a crossing"},
    {"name": "cross_trim_high", "figure": "trimsweep.range_hi_pct", "min": 20, "unit": "%",
     "fixed": TRIM_POINT,
     "about": "Trim reach of code 15 above the mid-scale output, at 27 C and 1.8 V, at a crossing"},
    {"name": "cross_trim_step", "figure": "trimsweep.step_max_pct", "max": 3, "unit": "%",
     "fixed": TRIM_POINT,
     "about": "Largest step between neighbouring codes, as a share of the mid-scale output, at 27 C and 1.8 V, at a crossing"},
    {"name": "cross_wake", "figure": "wake.twake_us", "max": 50, "unit": "us",
     "sweep": {"vdd": list(SUPPLIES), "temp": list(TEMPS_EDGE)},
     "about": "Wake-up from power-down release until every output is within 2% of its final value, at a crossing"},
    {"name": "cross_startup", "figure": "startup.err_pct", "max": 2, "unit": "%",
     "sweep": {"vdd": list(SUPPLIES), "temp": list(TEMPS_EDGE)},
     "about": "Start-up from all nodes at zero with 1 us and 1 ms supply ramps, worst output's distance from its final value, at a crossing"},
    {"name": "cross_stability", "figure": "stab.pm_deg", "min": 45, "unit": "deg",
     "sweep": {"vdd": [SUPPLIES[0], TRIM_POINT["vdd"], SUPPLIES[1]], "temp": list(TEMPS_ENDS)},
     "about": "Smallest phase margin among the circuit's feedback loops, at a crossing"},
    {"name": "cross_beta_gain", "figure": "stab.beta_gain", "max": 1, "unit": "",
     "sweep": {"vdd": [SUPPLIES[0], TRIM_POINT["vdd"], SUPPLIES[1]], "temp": list(TEMPS_ENDS)},
     "about": "Beta-multiplier's positive loop gain at its working point, below 1 so that the working point holds, at a crossing"},
]

# longest first, so that three processes finish together
BENCH_ORDER = ("trim", "wake", "startup", "func", "trimsweep", "stab")


def row_bench(row):
    return row["figure"].split(".", 1)[0]


def row_points(row):
    """Every (vdd, temp) at which the baseline judges the row."""
    at = row.get("sweep") or {key: [value] for key, value in row["fixed"].items()}
    return [(float(v), float(t)) for v in at["vdd"] for t in at["temp"]]


# ---- block benches ----------------------------------------------------------------
# The drawn blocks' benches are those of their analog configurations (signoff/hb_*.toml):
# they run extracted through `signoff sim` on a copy of that configuration with the twelve
# crossings as corners, each row at both supply ends and at 0 and 70 C (a row that names its
# own point keeps it). hb_dist, not drawn, runs its schematic bench of benches/blocks at the
# slow-and-cold point (1.62 V, 0 C) for ss and sf, and the fast-and-hot one (1.98 V, 70 C) for
# ff and fs; the crossing sets process and passives.

BLOCK_CONFIGS = {
    "hb_core": Path("signoff/hb_core.toml"),
    "hb_start": Path("signoff/hb_start.toml"),
    "hb_sum": Path("signoff/hb_sum.toml"),
    "hb_pd": Path("signoff/hb_pd.toml"),
}
BLOCK_DECKS = {
    "hb_dist": "hb_dist_out",
}
BLOCK_FIGURES = {
    "hb_dist": ("imean_na", "drop_0p25_pct", "vds_out0"),
}
BLOCK_SWEEP = {"vdd": list(SUPPLIES), "temp": list(TEMPS_EDGE)}
NGSPICE_ERROR = re.compile(r"(?m)^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|"
                           r"is not a valid .* line, ignored|Unable to open input file|no such vector|"
                           r"error_no_res_xhigh_po_tc_restored")
PRINTED = re.compile(r"(?m)^\s*([A-Za-z_][\w.\[\]()]*)\s*=\s*([-+]?\d[\d.]*(?:[eE][-+]?\d+)?)\s*$")


class CrossingsError(Exception):
    pass


BLOCK_POINTS = {"ss": (1.62, 0), "ff": (1.98, 70)}


def block_variant(process):
    return "ss" if process in ("ss", "sf") else "ff"


def block_deck_text(text, variant):
    """A one-corner block bench as `make block` writes it: title, kit section, point, ROOT, the rest."""
    lines = text.splitlines()
    if not lines or any(re.match(r"(?i)\s*\.(lib|temp)\b|\s*\.param\s+vdd\b", line) for line in lines):
        raise CrossingsError("a block bench must leave models, temperature and supply to its header")
    vdd, temp = BLOCK_POINTS[variant]
    header = [f".lib {KIT_LIBRARY} {variant}", f".temp {temp:g}", f".param vdd={vdd:g}",
              ".control", f"set ROOT = {TREE}", ".endc"]
    return "\n".join([lines[0], *header, *lines[1:]]) + "\n"


def model_lines(process, passive):
    """The kit library's section for the process, with the passives' files of the crossing."""
    library = Path(os.path.expandvars(KIT_LIBRARY))
    text = library.read_text(errors="replace")
    match = re.search(rf"(?ims)^\.lib\s+{process}\s*$(.*?)^\.endl", text)
    if not match:
        raise CrossingsError(f"no section {process} in {library}")
    level = {"low": "low", "typ": "nom", "high": "high"}[passive]
    pair = {"low": "res_low__cap_low", "typ": "res_typical__cap_typical", "high": "res_high__cap_high"}[passive]
    lines = []
    for line in match[1].splitlines():
        found = re.match(r"""\s*\.include\s+['"]?([^'"\s]+)""", line, re.I)
        if not found:
            if line.strip() and not line.lstrip().startswith("*"):
                lines.append(line.strip())
            continue
        name = found[1]
        name = re.sub(r"parameters_res_nom", f"parameters_res_{level}", name)
        name = re.sub(r"parameters_cap_nom", f"parameters_cap_{level}", name)
        name = re.sub(r"res_typical__cap_typical", pair, name)
        path = library.parent / name
        if not path.is_file():
            raise CrossingsError(f"kit file {path} is missing")
        lines.append(f".include {path}")
    if not any("parameters_res_" in line for line in lines):
        raise CrossingsError(f"section {process} of {library} names no resistor corner")
    return lines


def point_block_deck(text, crossing, process, passive, with_resistor=True):
    """A block deck moved to a crossing: kit call replaced, resistor TC read from the deck itself."""
    lines = text.replace("$ROOT", str(TREE)).splitlines()
    calls = [i for i, line in enumerate(lines) if re.match(r"\s*\.lib\s+\S*sky130\.lib\.spice\s+\w+\s*$", line, re.I)]
    if len(calls) != 1:
        raise CrossingsError(f"expected one call of the kit library, found {len(calls)}")
    restore = [i for i, line in enumerate(lines) if re.search(r"restore_tc\.py\s+\S+\s+\w+\s*`", line)]
    if len(restore) > 1 or (not restore and with_resistor):
        raise CrossingsError(f"expected one restore_tc.py call with a kit section, found {len(restore)}")
    for index in restore:
        lines[index] = re.sub(r"(restore_tc\.py\s+\S+\s+)\w+(\s*`)", r"\1run.sp\2", lines[index])
    lines[calls[0]:calls[0] + 1] = model_lines(process, passive)
    lines[0] = f"* {crossing}: process {process}, res and cap {passive}; supply and temperature the bench's own"
    return "\n".join(lines) + "\n"


def includes_resistor(text):
    """Whether a cell netlist that the deck includes holds a res_xhigh_po, whose TC must be restored."""
    for name in re.findall(r"(?im)^\s*\.include\s+['\"]?(\S+?)['\"]?\s*$", text.replace("$ROOT", str(TREE))):
        path = Path(os.path.expandvars(name))
        if path.is_file() and "res_xhigh_po" in path.read_text(errors="replace"):
            return True
    return False


def printed_figures(log):
    return {name.lower(): float(value) for name, value in PRINTED.findall(log)}


def run_block(crossing, process, passive, block):
    variant = block_variant(process)
    deck_name = f"{BLOCK_DECKS[block]}_{variant}"
    result = {"crossing": crossing, "block": block, "deck": deck_name, "figures": {}, "error": None}
    source = TREE / "benches" / "blocks" / f"{BLOCK_DECKS[block]}.sp"
    folder = TREE / WORK / "blocks" / crossing / deck_name
    started = time.monotonic()
    try:
        if not source.is_file():
            raise CrossingsError(f"benches/blocks/{BLOCK_DECKS[block]}.sp is missing")
        folder.mkdir(parents=True, exist_ok=True)
        text = block_deck_text(source.read_text(), variant)
        (folder / "run.sp").write_text(point_block_deck(text, crossing, process, passive, includes_resistor(text)))
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=1200, stdin=subprocess.DEVNULL)
        log = done.stdout + done.stderr
        (folder / "run.log").write_text(log)
        first = NGSPICE_ERROR.search(log)
        if done.returncode != 0 or first:
            raise CrossingsError(f"ngspice: {first[0].strip() if first else f'exit {done.returncode}'}")
        figures = printed_figures(log)
        result["figures"] = {name: figures[name] for name in BLOCK_FIGURES[block] if name in figures}
        if not result["figures"]:
            raise CrossingsError("the bench printed none of its main figures")
    except (CrossingsError, OSError, subprocess.TimeoutExpired) as error:
        result["error"] = str(error)
    result["seconds"] = round(time.monotonic() - started, 1)
    return result


# ---- configurations ------------------------------------------------------------------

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
    """Lists append and tables merge, as signoff adds included files up."""
    for key, value in data.items():
        if isinstance(value, list) and key in merged:
            merged[key] = merged[key] + value
        elif isinstance(value, dict) and key in merged:
            merged[key] = {**merged[key], **value}
        else:
            merged[key] = value


def copied_parts(source=SOURCE_CONFIG, benches=None, root=ROOT):
    """[spice], [library] and the [[bench]] entries of the source configuration."""
    config = load_config(source, root)
    for key in ("kind", "kit", "spice", "library", "bench"):
        if key not in config:
            raise CrossingsError(f"{source} has no {key}")
    wanted = benches or sorted({row_bench(row) for row in ROWS})
    entries = [bench for bench in config["bench"] if bench["name"] in wanted]
    missing = set(wanted) - {bench["name"] for bench in entries}
    if missing:
        raise CrossingsError(f"{source} has no bench {', '.join(sorted(missing))}")
    entries.sort(key=lambda bench: BENCH_ORDER.index(bench["name"]) if bench["name"] in BENCH_ORDER else 99)
    return config, entries


def block_parts(source, root=ROOT):
    """An analog configuration's [spice], [library], benches and rows."""
    config = load_config(source, root)
    for key in ("kind", "kit", "spice", "library", "bench", "spec"):
        if key not in config:
            raise CrossingsError(f"{source} has no {key}")
    return config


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


NO_LIBERTY = ("the macro is an analog bias generator; its [[spec]] rows judge the transistors "
              "at the crossings of process with the passives' corners, and no Liberty view describes it")


def config_text(title, corners, rows, source=SOURCE_CONFIG, root=ROOT):
    config, benches = copied_parts(source, root=root)
    lines = ["# " + "-" * 76, f"# {title}", "# " + "-" * 76,
             f"# Typed out by tools/crossings.py; [spice], [library], [[cell]] and [[bench]] as in {source}.", "",
             f"kind = {toml_value(config['kind'])}", f"kit = {toml_value(config['kit'])}", ""]
    lines += toml_table("[models]", {"no_liberty": NO_LIBERTY})
    lines += toml_table("[spice]", config["spice"])
    lines += toml_table("[library]", config["library"])
    for cell in config.get("cell", []):
        lines += toml_table("[[cell]]", cell)
    lines += ["# ---- corners " + "-" * 63, ""]
    for corner in corners:
        lines += toml_table("[[corner]]", corner)
    lines += ["# ---- benches " + "-" * 63, ""]
    for bench in benches:
        lines += toml_table("[[bench]]", bench)
    lines += ["# ---- rows " + "-" * 66, ""]
    for row in rows:
        lines += toml_table("[[spec]]", row)
    return "\n".join(lines).rstrip() + "\n"


def block_rows(config):
    """A block configuration's rows at both supply ends and 0 and 70 C; a row with its own point keeps it."""
    rows = []
    for row in config["spec"]:
        entry = {key: row[key] for key in ("name", "figure", "min", "max", "unit") if key in row}
        entry["at"] = row.get("at") or BLOCK_SWEEP
        entry["about"] = row.get("about", row["name"])
        if "corners" in row:
            # judged at these corners only in its own configuration; shown here, not judged
            entry["shown_only"] = row["corners"]
        rows.append(entry)
    return rows


def block_config_text(block, source):
    config = block_parts(source, root=TREE)
    corners = [corner_entry(name, process, passive) for name, process, passive in CROSSINGS]
    lines = ["# " + "-" * 76, f"# {block} at every crossing, typed out by tools/crossings.py from {source}", "# " + "-" * 76,
             "", f"kind = {toml_value(config['kind'])}", f"kit = {toml_value(config['kit'])}", ""]
    lines += toml_table("[spice]", config["spice"])
    lines += toml_table("[library]", config["library"])
    for cell in config.get("cell", []):
        lines += toml_table("[[cell]]", cell)
    for corner in corners:
        lines += toml_table("[[corner]]", corner)
    for bench in config["bench"]:
        lines += toml_table("[[bench]]", bench)
    for row in block_rows(config):
        lines += toml_table("[[spec]]", {key: value for key, value in row.items() if key != "shown_only"})
    return "\n".join(lines).rstrip() + "\n", config


def block_sweep_path(block):
    return WORK / f"block_{block}.toml"


def write_block_configs():
    for block, source in BLOCK_CONFIGS.items():
        text, _ = block_config_text(block, source)
        (TREE / block_sweep_path(block)).parent.mkdir(parents=True, exist_ok=True)
        (TREE / block_sweep_path(block)).write_text(text)


def block_point_words(row):
    """The (vdd, temp) points of a block row; a key the row leaves out is the corner's own (1.8 V, 27 C)."""
    at = {"vdd": TRIM_POINT["vdd"], "temp": TRIM_POINT["temp"], **row["at"]}
    return [(float(v), float(t)) for v in (at["vdd"] if isinstance(at["vdd"], list) else [at["vdd"]])
            for t in (at["temp"] if isinstance(at["temp"], list) else [at["temp"]])]


def run_block_config(crossing, block):
    """One drawn block's configuration bench at one crossing, through signoff sim; its rows judged."""
    source = BLOCK_CONFIGS[block]
    out = WORK / "blocks" / block / crossing
    result = {"crossing": crossing, "block": block, "deck": f"{source} (extracted)", "figures": {},
              "rows": [], "error": None}
    started = time.monotonic()
    try:
        config = block_parts(source, root=TREE)
        benches = [bench["name"] for bench in config["bench"]]
        command = ["signoff", "sim", str(block_sweep_path(block)), *benches, "--corner", crossing, "-j", "1",
                   "--out", str(out)]
        done = subprocess.run(command, cwd=TREE, capture_output=True, text=True, stdin=subprocess.DEVNULL)
        (TREE / out).mkdir(parents=True, exist_ok=True)
        (TREE / out / "sim.log").write_text(done.stdout + done.stderr)
        values = read_values(TREE / out / "spec" / "values.csv")
        for row in block_rows(config):
            line = judge(row, crossing, values, block_point_words(row),
                         corner_vdd=TRIM_POINT["vdd"], corner_temp=TRIM_POINT["temp"])
            line["about"] = row["about"]
            if "shown_only" in row and line["status"] == "missed" and line["value"] is not None \
                    and line["measured"] == line["points"]:
                line["status"] = "shown"
                line["note"] = (f"over the limit, which its configuration judges at {', '.join(row['shown_only'])} "
                                "only")
            result["rows"].append(line)
            if line["value"] is not None:
                result["figures"][row["name"]] = line["value"]
        missed = [line["row"] for line in result["rows"] if line["status"] not in ("met", "shown")]
        if missed:
            result["error"] = f"missed or not measured: {', '.join(missed)}"
    except (CrossingsError, KeyError, ValueError, TypeError) as error:
        result["error"] = f"{type(error).__name__}: {error}" if not isinstance(error, CrossingsError) else str(error)
    result["seconds"] = round(time.monotonic() - started, 1)
    return result


def sweep_rows():
    rows = []
    for row in ROWS:
        entry = {key: row[key] for key in ("name", "figure", "min", "max", "unit") if key in row}
        entry["at"] = row.get("sweep") or row["fixed"]
        entry["about"] = row["about"]
        rows.append(entry)
    return rows


def write_sweep_config():
    corners = [corner_entry(name, process, passive) for name, process, passive in CROSSINGS]
    text = config_text("crossings_sweep.toml  every crossing over supply and temperature",
                       corners, sweep_rows(), root=TREE)
    (TREE / SWEEP_CONFIG).parent.mkdir(parents=True, exist_ok=True)
    (TREE / SWEEP_CONFIG).write_text(text)


# ---- values ------------------------------------------------------------------------

WHERE = re.compile(r"^(\S+)((?:\s+\w+=[-+\d.eE]+)*)$")


def read_values(path):
    """Rows of a spec/values.csv: (row, corner, {vdd, temp}, value, unit, netlist)."""
    path = Path(path)
    if not path.is_file():
        raise CrossingsError(f"{shown(path)} is missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != "row,where,value,unit,netlist":
        raise CrossingsError(f"{shown(path)}: not a values.csv header")
    found = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        fields = line.split(",")
        if len(fields) != 5:
            raise CrossingsError(f"{shown(path)}:{number}: expected 5 fields, found {len(fields)}")
        row, where, value, unit, netlist = (field.strip() for field in fields)
        match = WHERE.match(where)
        if not row or not match:
            raise CrossingsError(f"{shown(path)}:{number}: cannot read '{where}'")
        point = {key: float(item) for key, item in re.findall(r"(\w+)=(\S+)", match[2])}
        try:
            number_value = float(value)
        except ValueError:
            raise CrossingsError(f"{shown(path)}:{number}: '{value}' is not a number") from None
        if number_value != number_value:
            raise CrossingsError(f"{shown(path)}:{number}: the value is not a number")
        if netlist not in ("schematic", "extracted", "layout"):
            raise CrossingsError(f"{shown(path)}:{number}: unknown netlist '{netlist}'")
        netlist = "extracted" if netlist == "layout" else netlist   # an analog configuration's word
        found.append({"row": row, "corner": match[1], "point": point, "value": number_value,
                      "unit": unit, "netlist": netlist})
    return found


def shown(path):
    try:
        return Path(path).resolve().relative_to(ROOT)
    except ValueError:
        return path


def margin(row, value):
    """Distance inside the nearer limit; negative when the limit is missed."""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    if not sides:
        raise CrossingsError(f"row {row['name']} has no limit")
    return min(sides)


def limit_words(row):
    words = []
    if "min" in row:
        words.append(f"at least {row['min']:g}")
    if "max" in row:
        words.append(f"at most {row['max']:g}")
    return ", ".join(words)


def judge(row, crossing, values, points, corner_vdd=None, corner_temp=None):
    """One table line: the worst of the row's values at one crossing.

    values are read_values() entries; points are the (vdd, temp) the run had to give.
    A point with no value is a miss, reported as not measured.
    """
    mine = [entry for entry in values if entry["row"] == row["name"] and entry["corner"] == crossing]
    got = {}
    for entry in mine:
        vdd = entry["point"].get("vdd", corner_vdd)
        temp = entry["point"].get("temp", corner_temp)
        if vdd is None or temp is None:
            raise CrossingsError(f"{row['name']} at {crossing}: no supply or temperature in '{entry}'")
        if entry["unit"] != row["unit"]:
            raise CrossingsError(f"{row['name']} at {crossing}: unit {entry['unit']}, expected {row['unit']}")
        got.setdefault((float(vdd), float(temp)), []).append(entry)
    line = {"row": row["name"], "crossing": crossing, "limit": limit_words(row), "unit": row["unit"],
            "points": len(points), "measured": 0}
    missing = [point for point in points if point not in got]
    if not got:
        line.update(status="missed", note="not measured: no value", vdd=None, temp=None, value=None,
                    margin=None, netlist=None)
        return line
    point, entry = min(((point, entry) for point, entries in got.items() for entry in entries),
                       key=lambda pair: margin(row, pair[1]["value"]))
    least = margin(row, entry["value"])
    every = [item["value"] for entries in got.values() for item in entries]
    line.update(measured=len([point for point in points if point in got]), value=entry["value"],
                margin=least, vdd=point[0], temp=point[1], netlist=entry["netlist"],
                spread=(min(every), max(every)))
    if missing:
        line.update(status="missed", note=f"not measured at {len(missing)} of {len(points)} points: "
                    + ", ".join(f"{v:g} V {t:g} C" for v, t in missing))
    else:
        line.update(status="met" if least >= 0 else "missed", note="")
    return line


def extremes(row, values, crossing):
    """Points of the least and the greatest value of a row at one crossing."""
    mine = [entry for entry in values if entry["row"] == row["name"] and entry["corner"] == crossing]
    if not mine:
        raise CrossingsError(f"no value of {row['name']} at {crossing}")
    least = min(mine, key=lambda entry: entry["value"])
    greatest = max(mine, key=lambda entry: entry["value"])
    return [(entry["point"]["vdd"], entry["point"]["temp"], entry["value"]) for entry in (least, greatest)]


# ---- table -------------------------------------------------------------------------

def number(value, digits=2):
    return "" if value is None else f"{value:.{digits}f}"


def netlist_words(word, config=None):
    """signoff says 'schematic' when any cell has no layout; name the drawn cells that were extracted."""
    if word != "schematic":
        return word
    config = config or load_config(SOURCE_CONFIG, TREE)
    drawn = [cell["name"] for cell in config.get("cell", []) if "layout" in cell]
    if not drawn:
        return word
    plain = [name for name in config["library"]["cells"] if name not in drawn]
    return f"extracted ({', '.join(plain)} schematic)" if plain else "extracted"


def table_lines(row, lines):
    ordered = sorted(lines, key=lambda line: (line["status"] == "met",
                                              line["margin"] if line["margin"] is not None else -1e30))
    config = load_config(SOURCE_CONFIG, TREE)
    out = ["| crossing | supply (V) | temperature (C) | figure | limit | margin | all points | status |",
           "|---|---|---|---|---|---|---|---|"]
    for line in ordered:
        figure = ("" if line["value"] is None
                  else f"{line['value']:.2f} {row['unit']}, {netlist_words(line['netlist'], config)}")
        status = line["status"] + (f" ({line['note']})" if line["note"] else "")
        vdd = "" if line["vdd"] is None else f"{line['vdd']:g}"
        temp = "" if line["temp"] is None else f"{line['temp']:g}"
        spread = line.get("spread")
        spread = "" if not spread else f"{spread[0]:.2f} to {spread[1]:.2f}"
        out.append(f"| {line['crossing']} | {vdd} | {temp} | {figure} | {line['limit']} {row['unit']} | "
                   f"{number(line['margin'])} | {spread} | {status} |")
    return out


def block_table(results):
    """The drawn blocks' rows at each crossing (worst point), then hb_dist's printed figures."""
    out = ["| block | row | crossing | supply (V) | temperature (C) | figure | limit | status |",
           "|---|---|---|---|---|---|---|---|"]
    lines = [(result, line) for result in results for line in result.get("rows", [])]
    for result, line in sorted(lines, key=lambda pair: (pair[1]["status"] != "missed", pair[0]["block"],
                                                         pair[1]["row"], pair[0]["crossing"])):
        figure = "" if line["value"] is None else f"{line['value']:.4g} {line['unit']}, {line['netlist']}"
        vdd = "" if line["vdd"] is None else f"{line['vdd']:g}"
        temp = "" if line["temp"] is None else f"{line['temp']:g}"
        status = line["status"] + (f" ({line['note']})" if line["note"] else "")
        out.append(f"| {result['block']} | {line['row']} | {result['crossing']} | {vdd} | {temp} | {figure} | "
                   f"{line['limit']} {line['unit']} | {status} |")
    failed = [result for result in results if not result.get("rows") and result["error"]]
    for result in failed:
        out.append(f"| {result['block']} | | {result['crossing']} | | | | | failed: {result['error']} |")
    plain = [result for result in results if result["block"] in BLOCK_DECKS]
    if plain:
        out += ["", "| crossing | deck | status | main figures |", "|---|---|---|---|"]
        for result in sorted(plain, key=lambda item: (item["error"] is None, item["crossing"], item["block"])):
            figures = ", ".join(f"{name} {value:.4g}" for name, value in result["figures"].items())
            status = f"failed: {result['error']}" if result["error"] else "ran"
            out.append(f"| {result['crossing']} | {result['deck']} | {status} | {figures} |")
    return out


def document(judged, blocks, record):
    misses = sum(line["status"] == "missed" for lines in judged.values() for line in lines)
    left = sum(line["status"] == "not run" for lines in judged.values() for line in lines)
    total = sum(len(lines) for lines in judged.values()) - left
    out = ["<!-- Generated by tools/crossings.py (make crossings); edit the script, not this file. -->", "",
           "# hopbias at the crossings of process with the passives' corners", "",
           f"Run: `{record['command']}` on commit {record['commit']}{record['dirty']}, {record['date']}, "
           f"{record['jobs']} signoff sim processes of one ngspice thread each, {record['wall_minutes']:.1f} min "
           f"wall clock ({record['cpu_minutes']:.0f} min of simulation). Every figure is from ngspice with the "
           "res_xhigh_po body TC restored; hb_core, hb_start, hb_sum and hb_pd simulate extracted from their "
           "Magic layouts (capacitance only), hb_dist from its schematic, as in the sign-off."
           + "".join(f" {', '.join(again['names'])} ran again with `python3 tools/crossings.py --again "
                     f"{','.join(again['names'])}` on commit {again['commit']}{again['dirty']}, {again['date']}."
                     for again in record.get("again", [])), "",
           "## 1. Crossings", "",
           "The kit's MOS corners ss, ff, sf and fs are each crossed with the passives (res and cap together) "
           "at low, typical and high, which gives twelve crossings named PROCESS_rPASSIVES. The three locked "
           "corners pair ss with res high and ff with res low only. The whole-circuit benches of the sign-off "
           "run at every crossing through `signoff sim` at the points below, and each figure is read from the "
           "spec/values.csv of its run.", "",
           "| row | bench | points at each crossing |", "|---|---|---|"]
    for row in ROWS:
        at = row.get("sweep") or {key: [value] for key, value in row["fixed"].items()}
        out.append(f"| {row['name']} | {row_bench(row)} | {', '.join(f'{v:g}' for v in at['vdd'])} V; "
                   f"{', '.join(f'{t:g}' for t in at['temp'])} C |")
    out += ["", f"Of {total} lines run, {misses} miss their limit or gave no value"
            + (f", and {left} lines were not run" if left else "") + ". Each table lists every crossing "
            "at the point of its least margin, the misses first. The margin is the distance inside the nearer "
            "limit, negative where the limit is missed.", ""]
    for number_, row in enumerate(ROWS, 1):
        out += [f"## 2.{number_} {row['name']}", "", row["about"] + f", {limit_words(row)} {row['unit']}.", ""]
        out += table_lines(row, judged[row["name"]]) + [""]
    out += ["## 3. Block benches", "",
            "Each drawn block's bench, the one of its analog configuration (signoff/hb_core.toml, hb_start.toml, "
            "hb_sum.toml, hb_pd.toml), runs extracted at each crossing through `signoff sim`, its rows judged at "
            "1.62 and 1.98 V and at 0 and 70 C (hb_sum's trim step at 27 C and 1.8 V, the point its row names). "
            "hb_core's core_supply row is judged at typical only in its own configuration, since the budget it "
            "divides is stated there; here it is shown against the same limit at every crossing. The first table "
            "gives each row's worst point, the misses first. hb_dist, not drawn, runs its schematic bench "
            "benches/blocks/hb_dist_out: its call of the kit library is replaced by the crossing's model files, "
            "and it keeps its own supply and temperature, the slow-and-cold form (1.62 V, 0 C) for ss and sf and "
            "the fast-and-hot form (1.98 V, 70 C) for ff and fs; it has no limits, so the second table says "
            "whether it ran and lists its main printed figures.", ""]
    out += block_table(blocks) if blocks else ["No block bench was run."]
    out += ["", "## 4. Worst points", "",
            "The trimmed mean's least and greatest values at each crossing lie at the points below. "
            "They are the corners of signoff/crossings.toml (one where both lie at the same point), "
            "which `tools/crossings.py --config` writes from these runs and CI runs whole.", "",
            "| crossing | least (nA) | at | greatest (nA) | at |", "|---|---|---|---|---|"]
    trim = next(row for row in ROWS if row["name"] == "cross_mean_trimmed")
    for crossing, _, _ in CROSSINGS:
        try:
            values = read_values(TREE / WORK / "runs" / row_bench(trim) / crossing / "spec" / "values.csv")
            (v1, t1, least), (v2, t2, greatest) = extremes(trim, values, crossing)
            out.append(f"| {crossing} | {least:.2f} | {v1:g} V, {t1:g} C | {greatest:.2f} | {v2:g} V, {t2:g} C |")
        except CrossingsError as error:
            out.append(f"| {crossing} | | | | no value: {error} |")
    out += ["", "## 5. Spread at 27 C and 1.8 V", "",
            "The table below gives, at each crossing, the core's currents and the untrimmed output as the stab "
            "bench reads them at its working point (27 C, 1.8 V, code 8), the resistance of one resistor "
            "segment at that corner, and the code that the 27 C trim chose. doc/spread_budget.md accounts for "
            "the spread.", ""]
    out += spread_lines()
    out += ["", "## 6. Notes", "",
            "A point at which a bench gave no value counts as a miss, with signoff's reason beside it. "
            "wake and startup run at the supply ends and at 0 and 70 C only, and func at 0, 27 and 70 C, to keep "
            "the run near an hour; the trimmed mean takes the whole grid because its least value can lie between "
            "the ends. The trim bench repeats its search at 27 C and 1.8 V for each point, as it does in the sign-off.", ""]
    return "\n".join(out)


def spread_point(crossing):
    """IP, IC, the code-8 output and the resistor segment at 27 C and 1.8 V, from the stab run's log."""
    folder = TREE / WORK / "runs" / "stab" / crossing / "spec" / "stab"
    log = folder / f"{crossing}_temp_27_vdd_1.8" / "post.log"
    if not log.is_file():
        raise CrossingsError(f"{shown(log)} is missing")
    text = log.read_text(errors="replace")
    figures = printed_figures(text)
    segment = re.search(r"segment ([\d.]+) kohm", text)
    if not segment or not all(name in figures for name in ("ip_na", "ic_na", "iout_na")):
        raise CrossingsError(f"{shown(log)}: no IP, IC, output or segment")
    return {"ip_na": figures["ip_na"], "ic_na": figures["ic_na"], "iout_na": figures["iout_na"],
            "segment_kohm": float(segment[1])}


def trim_code(crossing):
    log = TREE / WORK / "runs" / "trim" / crossing / "sim.log"
    codes = set(re.findall(r"code=(\d+)", log.read_text(errors="replace"))) if log.is_file() else set()
    if len(codes) != 1:
        raise CrossingsError(f"{shown(log)}: expected one trim code, found {sorted(codes) or 'none'}")
    return int(codes.pop())


def spread_lines():
    out = ["| crossing | segment (kohm) | IP (nA) | IC (nA) | IC/IP | output at code 8 (nA) | trim code |",
           "|---|---|---|---|---|---|---|"]
    outputs = []
    for crossing, _, _ in CROSSINGS:
        try:
            point = spread_point(crossing)
        except CrossingsError as error:
            out.append(f"| {crossing} | | | | | | no value: {error} |")
            continue
        try:
            code = str(trim_code(crossing))
        except CrossingsError as error:
            code = f"no value: {error}"
        outputs.append((point["iout_na"], crossing))
        out.append(f"| {crossing} | {point['segment_kohm']:.1f} | {point['ip_na']:.2f} | {point['ic_na']:.2f} | "
                   f"{point['ic_na'] / point['ip_na']:.3f} | {point['iout_na']:.2f} | {code} |")
    if len(outputs) >= 2:
        (low, low_at), (high, high_at) = min(outputs), max(outputs)
        out += ["", f"The untrimmed output spans {low:.2f} nA ({low_at}) to {high:.2f} nA ({high_at}), "
                f"{high / low:.3f}:1, against the trim's reach of 42/27 = {42 / 27:.3f}:1 from code 0 to code 15."]
    return out


# ---- runs --------------------------------------------------------------------------

def git(*args):
    done = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise CrossingsError(f"git {' '.join(args)}: {done.stderr.strip()}")
    return done.stdout.strip()


def git_state(rev=None):
    """The commit simulated, and the uncommitted circuit files of the work tree when it is simulated."""
    if rev:
        return git("rev-parse", "--short", rev), " (an export of that commit)"
    commit = git("rev-parse", "--short", "HEAD")
    changed = [line[3:] for line in git("status", "--porcelain", "--untracked-files=no").splitlines()]
    circuit = [name for name in changed if re.match(r"(xschem|spice|benches|tools|signoff)/", name)]
    dirty = f" with uncommitted changes to {', '.join(circuit)}" if circuit else ""
    return commit, dirty


def export_tree(rev):
    """The committed tree of REV in build/crossings/tree-COMMIT, its netlists built: a run that other edits cannot move."""
    tree = ROOT / WORK / f"tree-{git('rev-parse', '--short', rev)}"
    if tree.exists():
        subprocess.run(["rm", "-rf", str(tree)], check=True)
    tree.mkdir(parents=True)
    archive = subprocess.run(["git", "archive", "--format=tar", git("rev-parse", rev)], cwd=ROOT,
                             capture_output=True)
    if archive.returncode != 0:
        raise CrossingsError(f"git archive {rev}: {archive.stderr.decode(errors='replace').strip()}")
    subprocess.run(["tar", "-x", "-C", str(tree)], input=archive.stdout, check=True)
    built = subprocess.run(["make", "netlist"], cwd=tree, capture_output=True, text=True)
    if built.returncode != 0:
        raise CrossingsError(f"make netlist in the export of {rev} failed: {built.stderr.strip()[-400:]}")
    return tree


def sim_job(bench, crossing):
    out = WORK / "runs" / bench / crossing
    command = ["signoff", "sim", str(SWEEP_CONFIG), bench, "--corner", crossing, "-j", "1", "--out", str(out)]
    started = time.monotonic()
    done = subprocess.run(command, cwd=TREE, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (TREE / out).mkdir(parents=True, exist_ok=True)
    (TREE / out / "sim.log").write_text(done.stdout + done.stderr)
    return {"bench": bench, "crossing": crossing, "exit": done.returncode,
            "seconds": round(time.monotonic() - started, 1)}


def run_work(jobs, work):
    """Runs ("sim", bench, crossing) and ("block", block, crossing) items, jobs at a time, with progress.

    Returns (kind, result) pairs in the order they finished.
    """
    kinds = {name: (process, passive) for name, process, passive in CROSSINGS}
    started, results = time.monotonic(), []

    def one(item):
        kind, what, crossing = item
        if kind == "sim":
            return kind, sim_job(what, crossing)
        if what in BLOCK_CONFIGS:
            return kind, run_block_config(crossing, what)
        return kind, run_block(crossing, *kinds[crossing], what)

    print(f"crossings: {len(work)} runs, {jobs} at a time, in {WORK}", flush=True)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for future in as_completed([pool.submit(one, item) for item in work]):
            kind, result = future.result()
            results.append((kind, result))
            what = result.get("bench") or result.get("deck")
            state = (f"exit {result['exit']}" if kind == "sim"
                     else ("ran" if not result["error"] else f"failed: {result['error']}"))
            print(f"[{len(results)}/{len(work)}] {what} at {result['crossing']}: {result['seconds']:.0f} s, {state} "
                  f"({(time.monotonic() - started) / 60:.1f} min)", flush=True)
    return results


def run_all(jobs, crossings, benches, blocks, rev=None):
    write_sweep_config()
    write_block_configs()
    work = [("sim", bench, crossing) for bench in BENCH_ORDER if bench in benches for crossing, _, _ in crossings]
    work += [("block", block, crossing) for crossing, _, _ in crossings
             for block in (*BLOCK_CONFIGS, *BLOCK_DECKS) if blocks]
    started = time.monotonic()
    results = run_work(jobs, work)
    wall = time.monotonic() - started
    commit, dirty = git_state(rev)
    options = (f" --rev {rev}" if rev else "") + (" --no-blocks" if not blocks else "")
    if tuple(benches) != BENCH_ORDER:
        options += " --benches " + ",".join(benches)
    command = f"python3 tools/crossings.py{options}" if options else "make crossings"
    record = {"command": command, "commit": commit, "dirty": dirty, "tree": str(TREE.relative_to(ROOT)),
              "benches": list(benches),
              "date": datetime.date.today().isoformat(), "jobs": jobs, "wall_minutes": wall / 60,
              "cpu_minutes": sum(result["seconds"] for _, result in results) / 60,
              "sims": [result for kind, result in results if kind == "sim"],
              "blocks": [result for kind, result in results if kind == "block"]}
    (ROOT / RUN_RECORD).parent.mkdir(parents=True, exist_ok=True)
    (ROOT / RUN_RECORD).write_text(json.dumps(record, indent=1))
    print(f"crossings: {len(work)} runs in {wall / 60:.1f} min", flush=True)
    return record


def run_again(jobs, record, names):
    """Some whole-circuit benches or block benches again at every crossing, into the last run's record."""
    sims = [name for name in names if name in BENCH_ORDER]
    blocks = [name for name in names if name in BLOCK_CONFIGS or name in BLOCK_DECKS]
    unknown = set(names) - set(sims) - set(blocks)
    if unknown:
        raise CrossingsError(f"no bench or block named {', '.join(sorted(unknown))}")
    if record["tree"] != ".":
        raise CrossingsError("the last run simulated an export of a commit; rerun it whole")
    write_sweep_config()
    write_block_configs()
    work = [("sim", bench, crossing) for bench in sims for crossing, _, _ in CROSSINGS]
    work += [("block", block, crossing) for crossing, _, _ in CROSSINGS for block in blocks]
    results = run_work(jobs, work)
    commit, dirty = git_state()
    record["sims"] = [sim for sim in record["sims"] if sim["bench"] not in sims]
    record["sims"] += [result for kind, result in results if kind == "sim"]
    record["blocks"] = [result for result in record["blocks"] if result["block"] not in blocks]
    record["blocks"] += [result for kind, result in results if kind == "block"]
    record["benches"] = [bench for bench in BENCH_ORDER if bench in record["benches"] or bench in sims]
    record.setdefault("again", []).append({"names": names, "commit": commit, "dirty": dirty,
                                           "date": datetime.date.today().isoformat()})
    (ROOT / RUN_RECORD).write_text(json.dumps(record, indent=1))
    print(f"crossings: {len(results)} runs again ({', '.join(names)})", flush=True)
    return record


def collect(record):
    """Every row judged at every crossing, from the runs' values.csv files."""
    judged = {row["name"]: [] for row in ROWS}
    for row in ROWS:
        bench = row_bench(row)
        for crossing, _, _ in CROSSINGS:
            path = TREE / WORK / "runs" / bench / crossing / "spec" / "values.csv"
            if bench not in record.get("benches", BENCH_ORDER):
                judged[row["name"]].append(
                    {"row": row["name"], "crossing": crossing, "limit": limit_words(row), "unit": row["unit"],
                     "status": "not run", "note": f"{bench} was left out of this run", "vdd": None, "temp": None,
                     "value": None, "margin": None, "netlist": None})
                continue
            try:
                values = read_values(path)
                line = judge(row, crossing, values, row_points(row))
                if line["status"] != "met" and line["measured"] < line["points"]:
                    line["note"] += why_unmeasured(path.parents[1] / "sim.log", row["name"])
            except CrossingsError as error:
                line = {"row": row["name"], "crossing": crossing, "limit": limit_words(row), "unit": row["unit"],
                        "status": "missed", "note": f"not measured: {error}", "vdd": None, "temp": None,
                        "value": None, "margin": None, "netlist": None}
            judged[row["name"]].append(line)
    return judged


def why_unmeasured(log, name):
    """signoff's own reason for a row's missing values, from the run's printed summary."""
    try:
        text = Path(log).read_text(errors="replace")
    except OSError:
        return ""
    match = re.search(rf"(?m)^row {re.escape(name)}, not measured: .*?(Error: [^;\n]*|$)", text)
    return f"; {match[1].strip()}" if match and match[1] else ""


def read_record():
    path = ROOT / RUN_RECORD
    if not path.is_file():
        raise CrossingsError(f"{RUN_RECORD} is missing: run the crossings first")
    return json.loads(path.read_text())


# ---- signoff/crossings.toml ----------------------------------------------------------

PROJECT_TITLE = "crossings.toml  process against passives, at each worst point"


def point_name(crossing, vdd, temp):
    return f"{crossing}_{f'{vdd:g}'.replace('.', 'v')}_{temp:g}c"


def worst_corners(values_by_crossing):
    """(crossing, corner) at the least and the greatest trimmed mean of each crossing.

    The point of least margin comes first; where both extremes lie at one point, one corner.
    """
    row = next(row for row in ROWS if row["name"] == "cross_mean_trimmed")
    corners = []
    for crossing, process, passive in CROSSINGS:
        points = []
        ends = extremes(row, values_by_crossing[crossing], crossing)
        for vdd, temp, _ in sorted(ends, key=lambda end: margin(row, end[2])):
            if (vdd, temp) not in points:
                points.append((vdd, temp))
        for vdd, temp in points:
            temp = int(temp) if temp == int(temp) else temp
            corners.append((crossing, corner_entry(point_name(crossing, vdd, temp), process, passive, vdd, temp)))
    return corners


def project_rows(corners):
    worst = {}
    for crossing, corner in corners:
        worst.setdefault(crossing, corner["name"])
    rows = []
    for row in ROWS:
        entry = {key: row[key] for key in ("name", "figure", "min", "max", "unit") if key in row}
        if "fixed" in row:
            entry["at"] = row["fixed"]
            entry["corners"] = list(worst.values())
            entry["reason"] = ("the specification states trim reach and step at 27 C and 1.8 V, so one "
                               "corner of each crossing suffices")
        elif row["name"] != "cross_mean_trimmed":
            entry["corners"] = list(worst.values())
            entry["reason"] = ("each crossing at the trimmed mean's point of least margin; its second "
                               "corner, the other extreme, serves cross_mean_trimmed alone")
        entry["about"] = row["about"]
        rows.append(entry)
    return rows


def write_project_config():
    trim = next(row for row in ROWS if row["name"] == "cross_mean_trimmed")
    values = {crossing: read_values(TREE / WORK / "runs" / row_bench(trim) / crossing / "spec" / "values.csv")
              for crossing, _, _ in CROSSINGS}
    corners = worst_corners(values)
    text = config_text(PROJECT_TITLE, [corner for _, corner in corners], project_rows(corners))
    (ROOT / PROJECT_CONFIG).write_text(text)
    return [corner for _, corner in corners]


# ---- entry ---------------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(prog="crossings.py", description="process against passives corners")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"signoff sim processes at a time (1 to {MAX_JOBS})")
    parser.add_argument("--table", action="store_true", help="rewrite doc/crossings.md from the last runs")
    parser.add_argument("--config", action="store_true", help="write signoff/crossings.toml from the last runs")
    parser.add_argument("--no-blocks", action="store_true", help="leave the block benches out")
    parser.add_argument("--again", help="run these whole-circuit benches or blocks again (commas), into the last run's record")
    parser.add_argument("--benches", default=",".join(BENCH_ORDER),
                        help="whole-circuit benches to run, with commas; the rows of the others say 'not run'")
    parser.add_argument("--rev", help="simulate this commit, exported into build/crossings/tree-COMMIT, not the work tree")
    args = parser.parse_args(argv[1:])
    global TREE
    benches = tuple(bench for bench in BENCH_ORDER if bench in args.benches.split(","))
    if set(args.benches.split(",")) - set(BENCH_ORDER) or not benches:
        print(f"Error: --benches takes some of {','.join(BENCH_ORDER)}", file=sys.stderr)
        return 2
    if not 1 <= args.jobs <= MAX_JOBS:
        print(f"Error: --jobs must lie in 1 to {MAX_JOBS}", file=sys.stderr)
        return 2
    try:
        if args.table or args.config or args.again:
            record = read_record()
            TREE = ROOT / record["tree"]
        if args.config:
            for corner in write_project_config():
                print(f"corner {corner['name']}: {corner['vdd']} V, {corner['temp']} C")
            print(f"wrote {PROJECT_CONFIG}")
            return 0
        if args.again:
            record = read_record()
            TREE = ROOT / record["tree"]
            record = run_again(args.jobs, record, args.again.split(","))
        elif not args.table:
            TREE = export_tree(args.rev) if args.rev else ROOT
            record = run_all(args.jobs, CROSSINGS, benches, not args.no_blocks, args.rev)
        judged = collect(record)
        (ROOT / DOC).write_text(document(judged, record["blocks"], record))
        print(f"wrote {DOC}")
    except CrossingsError as error:
        print(f"Error: crossings: {error}", file=sys.stderr)
        return 1
    misses = [line for lines in judged.values() for line in lines if line["status"] != "met"]
    misses += [result for result in record["blocks"] if result["error"]]
    print(f"crossings: {len(misses)} lines missed or gave no value")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
