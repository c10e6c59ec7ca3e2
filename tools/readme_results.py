#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# readme_results.py  copies the sign-off runs' results into README.md
# ---------------------------------------------------------------------------
"""Usage: readme_results.py "run label" [SIGNOFF_FOLDER]

SIGNOFF_FOLDER (default build/signoff) holds one folder per configuration, as
`signoff run` leaves them: hopbias (spec/table.md, netlists/), the drawn
blocks hb_core, hb_start, hb_sum, hb_pd and crossings (report.json,
spec/table.md). The label names the run (where, when, which commit, how long).
The text between the results markers of README.md is replaced by:

  - the hopbias table, with a column that says which netlists were simulated,
    read from the run's netlists/ (a cell's netlist either says "extracted by
    Magic" in its first lines or is the schematic's, NAME.schematic.spice);
  - one line per drawn block: verdict, area and its own row;
  - the crossings table (signoff/crossings.toml), with the same column.

Fails (exit 1) when a folder, a table or a verdict is missing.
"""

import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
README = ROOT / "README.md"
BEGIN, END = "<!-- results: begin -->", "<!-- results: end -->"
DRAWN = ("hb_core", "hb_start", "hb_sum", "hb_pd")


class ResultsError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path} is missing")
    return path.read_text(errors="replace")


def simulated(netlists):
    """'extracted', 'schematic', or 'extracted (X schematic)' from a run's netlists folder."""
    folder = Path(netlists)
    files = sorted(folder.glob("*.spice")) if folder.is_dir() else []
    if not files:
        raise ResultsError(f"{folder} holds no netlist")
    extracted, schematic = [], []
    for path in files:
        name = path.name.removesuffix(".spice")
        if name.endswith(".schematic"):
            schematic.append(name.removesuffix(".schematic"))
        elif "extracted by magic" in "".join(path.read_text(errors="replace").splitlines(True)[:3]).lower():
            extracted.append(name)
        else:
            raise ResultsError(f"{path} is neither extracted nor a schematic netlist")
    if extracted and schematic:
        return f"extracted ({', '.join(schematic)} schematic)"
    return "extracted" if extracted else "schematic"


def with_column(table, title, value):
    """A markdown table with one more column, the same value in every row."""
    lines = [line for line in table.strip().splitlines() if line.strip()]
    if len(lines) < 3 or not lines[1].startswith("|---"):
        raise ResultsError("not a markdown table")
    out = [lines[0] + f" {title} |", lines[1] + "---|"]
    out += [line + f" {value} |" for line in lines[2:]]
    return "\n".join(out)


def verdict(folder):
    report = json.loads(read(Path(folder) / "report.json"))
    if not report.get("verdict"):
        raise ResultsError(f"{folder}/report.json holds no verdict")
    return report


def block_lines(base):
    out = ["| block | verdict | area (um²) | own row | worst | limit | status |", "|---|---|---|---|---|---|---|"]
    for block in DRAWN:
        report = verdict(base / block)
        area = report.get("figures", {}).get(f"{block}.area_um2")
        if area is None:
            raise ResultsError(f"{block}: no area in report.json")
        rows = [line for line in read(base / block / "spec" / "table.md").splitlines()[2:] if line.strip()]
        for line in rows:
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            out.append(f"| {block} | {report['verdict']} | {area:.0f} | {cells[0]} | {cells[2]} {cells[3]} | "
                       f"{cells[1]} | {cells[7]} |")
    return out


def body(label, base):
    hopbias = with_column(read(base / "hopbias" / "spec" / "table.md"), "Simulated",
                          simulated(base / "hopbias" / "netlists"))
    crossings = with_column(read(base / "crossings" / "spec" / "table.md"), "Simulated",
                            simulated(base / "crossings" / "netlists"))
    verdict(base / "hopbias")
    cross = verdict(base / "crossings")
    lines = [f"Run: {label}", "", hopbias, "",
             "The four drawn blocks, each signed off on its own (DRC, LVS, its row extracted, at the three "
             "locked corners):", ""]
    lines += block_lines(base)
    lines += ["", f"The crossings configuration, signoff/crossings.toml (verdict {cross['verdict']}), each "
              "crossing at the points of its trimmed mean's least and greatest values (doc/crossings.md):", "",
              crossings]
    return "\n".join(lines) + "\n"


def arguments(argv, usage):
    """(label, sign-off folder) from `SCRIPT "run label" [SIGNOFF_FOLDER]`, or None after printing usage."""
    if len(argv) not in (2, 3):
        print(usage, file=sys.stderr)
        return None
    return argv[1], Path(argv[2]) if len(argv) == 3 else ROOT / "build" / "signoff"


def main(argv):
    given = arguments(argv, __doc__)
    if given is None:
        return 2
    label, base = given
    try:
        text = README.read_text()
        if text.count(BEGIN) != 1 or text.count(END) != 1:
            raise ResultsError("README.md needs one pair of results markers")
        new = body(label, base)
    except (ResultsError, OSError, ValueError, KeyError, IndexError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    head, rest = text.split(BEGIN)
    README.write_text(f"{head}{BEGIN}\n{new}{END}{rest.split(END, 1)[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
