#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# mismatch_record.py  300-sample mismatch record into doc/mismatch.md
# ---------------------------------------------------------------------------
"""Usage: mismatch_record.py [OUT]   (make mismatch-record)

Runs the mismatch row's bench through `signoff sim` at the row's corners with
300 samples on two cores, out to OUT (default build/records/mismatch), and
reads signoff's own sigma of each corner from OUT/spec/values.csv and the
row's status, judged at its worst corner, from OUT/spec/table.md. Every
sample's folder must hold its seed and its measured dev_pct. The text between
doc/mismatch.md's two `mismatch-record:` markers is replaced. A tree with uncommitted changes, a failed run, a missing
or garbled figure, or a sample count other than 300 fails.
"""

import csv
import hashlib
import math
import re
import subprocess
import sys
import time
import tomllib
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/hopbias.toml"
LIMITS = ROOT / "signoff" / "hopbias.limits.toml"
PAGE = ROOT / "doc" / "mismatch.md"
ROW = "mismatch"
CORNERS = ("tt", "ss_cold")
SAMPLES = 300
CORES = 2
BEGIN = "<!-- mismatch-record: begin -->"
END = "<!-- mismatch-record: end -->"
SEED = re.compile(r"(?im)^\.option\s+seed\s*=\s*(\d+)\b")
DEV = re.compile(r"(?m)^dev_pct\s*=\s*([-+\d.eE]+)\s*$")


class RecordError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{what} reads '{text}', not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{what} reads {value}")
    return value


def where(corner, samples):
    return f"{corner}, sigma of {samples} samples"


def sigmas(folder, corners, samples):
    """Signoff's sigma (%) of the row at each corner, from spec/values.csv."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise RecordError(f"no {path}: signoff left no values")
    with path.open(newline="") as handle:
        rows = [row for row in csv.DictReader(handle) if row.get("row") == ROW]
    found = {}
    for corner in corners:
        hits = [row for row in rows if row.get("where") == where(corner, samples)]
        if len(hits) != 1:
            raise RecordError(f"{path}: {len(hits)} values for '{where(corner, samples)}'")
        if hits[0].get("unit") != "%":
            raise RecordError(f"{path}: the {corner} sigma is in '{hits[0].get('unit')}', not %")
        sigma = number(hits[0].get("value", ""), f"the {corner} sigma")
        if sigma <= 0:
            raise RecordError(f"{path}: the {corner} sigma is {sigma}")
        found[corner] = {"sigma_pct": sigma, "netlist": hits[0].get("netlist", "")}
    return found


def status(folder, corners, samples, figures):
    """Signoff's status of the row, from spec/table.md: one line for all corners,
    at the worst, which must be the corner with the largest sigma of values.csv."""
    path = Path(folder) / "spec" / "table.md"
    if not path.is_file():
        raise RecordError(f"no {path}")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise RecordError(f"{path} holds no table")
    head = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if not {"Worst", "Where", "Status"} <= set(head):
        raise RecordError(f"{path}: no Worst, Where or Status column")
    places = {where(corner, samples): corner for corner in corners}
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines[2:]]
    hits = [row for row in cells if len(row) == len(head) and row[head.index("Where")] in places]
    if len(hits) != 1 or not hits[0][head.index("Status")]:
        raise RecordError(f"{path}: {len(hits)} lines for the row at {', '.join(places)}")
    worst = max(corners, key=lambda corner: figures[corner]["sigma_pct"])
    if places[hits[0][head.index("Where")]] != worst:
        raise RecordError(f"{path}: the row's worst is {hits[0][head.index('Where')]}, values.csv's is {worst}")
    value = number(hits[0][head.index("Worst")], "the table's worst")
    if not math.isclose(value, figures[worst]["sigma_pct"], rel_tol=1e-3):
        raise RecordError(f"{path}: worst {value} against {figures[worst]['sigma_pct']} in values.csv")
    return {"status": hits[0][head.index("Status")], "worst": worst}


def seeds(folder, corner, samples):
    """The seed of each sample of a corner; every sample measured, no seed twice."""
    runs = sorted((Path(folder) / "spec" / ROW).glob(f"{corner}_sample_*"))
    if len(runs) != samples:
        raise RecordError(f"{corner}: {len(runs)} sample folders, not {samples}")
    found = []
    for run in runs:
        deck, post = run / "run.sp", run / "post.log"
        if not deck.is_file() or not post.is_file():
            raise RecordError(f"{run}: no run.sp or post.log")
        seed = SEED.findall(deck.read_text())
        if len(seed) != 1:
            raise RecordError(f"{deck}: {len(seed)} seed options")
        if len(DEV.findall(post.read_text())) != 1:
            raise RecordError(f"{post}: no dev_pct")
        found.append(int(seed[0]))
    if len(set(found)) != len(found):
        raise RecordError(f"{corner}: a seed is drawn twice")
    return sorted(found)


def seed_words(values):
    if values == list(range(values[0], values[0] + len(values))):
        return f"{values[0]} to {values[-1]}"
    return ", ".join(str(value) for value in values)


def netlists(folder):
    """(file, what, sha256 prefix) of each netlist that the run simulated."""
    files = sorted((Path(folder) / "netlists").glob("*.spice"))
    if not files:
        raise RecordError(f"no netlists in {folder}/netlists")
    return [(path.name, "schematic" if path.name.endswith(".schematic.spice") else "extracted",
             hashlib.sha256(path.read_bytes()).hexdigest()[:12]) for path in files]


def standard_error(sigma, samples):
    """Standard error of a sample sigma from normal draws: sigma / sqrt(2 (n - 1))."""
    if samples < 2:
        raise RecordError(f"a sigma needs two samples, got {samples}")
    return sigma / math.sqrt(2 * (samples - 1))


def corner_words(corner):
    for entry in tomllib.loads(LIMITS.read_text()).get("corner", []):
        if entry.get("name") == corner:
            words = f"{entry['process']}, {entry['vdd']} V, {entry['temp']} C"
            passives = [f"{key} {entry[key]}" for key in ("res", "cap") if key in entry]
            return words + (", " + ", ".join(passives) if passives else "")
    raise RecordError(f"no corner {corner} in {LIMITS}")


def read(folder, corners=CORNERS, samples=SAMPLES):
    figures = sigmas(folder, corners, samples)
    return {"corners": {corner: {**figures[corner], "seeds": seeds(folder, corner, samples)} for corner in corners},
            **status(folder, corners, samples, figures), "samples": samples, "netlists": netlists(folder)}


def block(record, run):
    """The page's recorded part: the table, introduced, and the run."""
    lines = ["The table gives the sigma of the mismatch row's figure over "
             f"{record['samples']} samples at each corner, as `signoff sim` computes it, with the "
             "standard error that the sample count leaves.", "",
             "| corner | conditions | samples | seeds | sigma (%) | standard error (%) |",
             "|---|---|---|---|---|---|"]
    for corner, entry in record["corners"].items():
        lines.append(f"| {corner} | {corner_words(corner)} | {record['samples']} | {seed_words(entry['seeds'])} "
                     f"| {entry['sigma_pct']:.3f} | {standard_error(entry['sigma_pct'], record['samples']):.3f} |")
    names = ", ".join(f"{name} ({what}, sha256 {digest})" for name, what, digest in record["netlists"])
    lines += ["", f"Signoff's status against the specification's limit, at the worst corner "
              f"({record['worst']}): {record['status']}.",
              "", f"Run: commit {run['commit']}, {run['date']}, `{run['command']}`, "
              f"{run['minutes']:.0f} minutes on {CORES} cores. Netlists simulated: {names}."]
    return "\n".join(lines)


def replace_block(text, body):
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise RecordError(f"the page needs one '{BEGIN}' before one '{END}'")
    head, rest = text.split(BEGIN)
    return head + BEGIN + "\n" + body + "\n" + END + rest.split(END, 1)[1]


def git(*args):
    return subprocess.run(["git", *args], cwd=ROOT, check=True, capture_output=True, text=True).stdout.strip()


def main(argv):
    out = argv[1] if len(argv) > 1 else "build/records/mismatch"
    try:
        if git("status", "--porcelain", "--untracked-files=no"):
            raise RecordError("the tree has uncommitted changes: a record names the commit it ran")
        command = (f"signoff sim {CONFIG} {ROW} --corner {','.join(CORNERS)} --samples {SAMPLES} "
                   f"-j {CORES} --out {out}")
        commit = git("rev-parse", "--short=7", "HEAD")
        started = datetime.now(timezone.utc)
        clock = time.monotonic()
        if subprocess.run(command.split(), cwd=ROOT).returncode != 0:
            raise RecordError(f"'{command}' failed")
        run = {"commit": commit, "date": started.strftime("%Y-%m-%d %H:%M UTC"), "command": command,
               "minutes": (time.monotonic() - clock) / 60}
        record = read(ROOT / out)
        PAGE.write_text(replace_block(PAGE.read_text(), block(record, run)))
    except (RecordError, OSError, subprocess.CalledProcessError) as error:
        print(f"Error: mismatch record: {error}", file=sys.stderr)
        return 1
    for corner, entry in record["corners"].items():
        print(f"{corner}: sigma {entry['sigma_pct']:.3f} % of {SAMPLES} samples")
    print(f"worst {record['worst']}: {record['status']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
