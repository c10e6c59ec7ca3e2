#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# trim_bench.py  trim search and trimmed runs for the trim and tc benches
# ---------------------------------------------------------------------------
"""Production trim as the chip would do it, in simulation.

The code is chosen at 27 C and 1.8 V on the corner's own process and passives,
as the code whose mean output lies nearest TARGET_NA, from one transient that
steps all 16 codes (benches/trimsweep.sp). That code is then run at the
bench's point (trim: the row's supply and temperature) or over 0 to 70 C (tc).

Both commands read $SIGNOFF_HEADER (models, corner, options) and
$SIGNOFF_NETLIST (the leaves) into decks of their own in $SIGNOFF_DIR, and
exit non-zero when any simulation fails.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
TARGET_NA = 98.0           # 27 C target: 2% under 100 nA, the same at every corner, centres the typical box
SEARCH_TEMP = 27
SEARCH_VDD = 1.8
KIT_PATH = re.compile(r"/libs\.tech/|/sky130_fd_pr/")
ERROR = re.compile(r"(?m)^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|"
                   r"is not a valid .* line, ignored|Unable to open input file|no such vector")


class BenchError(Exception):
    pass


def flatten(path, parents=()):
    """The deck's text with the project's .include files read in, and $ROOT filled in."""
    text = path.read_text().replace("$ROOT", str(ROOT))
    lines = []
    for line in text.splitlines():
        match = re.match(r"""\s*\.(include|inc|lib)\s+['"]?([^'"\s]+)""", line, re.I)
        if not match:
            lines.append(line)
            continue
        name = os.path.expandvars(match[2])
        if match[1].lower() == "lib" or KIT_PATH.search(name):
            continue
        other = (path.parent / name).resolve()
        if other in parents:
            raise BenchError(f"{path} includes itself through {other}")
        lines.append(flatten(other, (*parents, path)))
    return "\n".join(lines)


def body(deck):
    """A bench deck without its title line, ready to follow a header."""
    return flatten(BENCHES / deck).split("\n", 1)[1]


def run(folder, header, netlist, text, name):
    """Run one deck as run.sp in its own folder; return the log."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = f"* {name}\n{header}\n.include {netlist}\n{text}\n.end\n"
    (folder / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=1800, stdin=subprocess.DEVNULL)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 or ERROR.search(log):
        first = ERROR.search(log)
        raise BenchError(f"ngspice failed in {folder}: {first[0] if first else f'exit {done.returncode}'}")
    return folder, log


def search(folder, header, netlist):
    """Means of the 16 codes at 27 C and 1.8 V, and the chosen code."""
    at = f".temp {SEARCH_TEMP}\n.param vdd={SEARCH_VDD}\n"
    place, _ = run(folder, header, netlist, at + body("trimsweep.sp"), "search")
    means = measure.column(measure.read_wrdata(place / "codes.txt"), "imean")
    if means.size != 16:
        raise BenchError("the search did not give 16 codes")
    return [1e9 * value for value in means], measure.choose_code([1e9 * value for value in means], TARGET_NA)


def code_params(code):
    return ".param " + " ".join(f"t{bit}={(code >> bit) & 1}" for bit in range(4)) + "\n"


def point_mean(folder, header, netlist, code):
    """Mean output at the header's own supply and temperature, with the code set."""
    _, log = run(folder, header, netlist, body("func.sp") + "\n" + code_params(code), "point")
    found = re.findall(r"(?m)^imean_na\s*=\s*(\S+)", log)
    if len(found) != 1:
        raise BenchError("the trimmed run printed no single imean_na")
    return float(found[0])


def temperature_means(folder, header, netlist, code):
    place, _ = run(folder, header, netlist, body("tc_sweep.sp") + "\n" + code_params(code), "temps")
    table = measure.read_wrdata(place / "temps.txt")
    return measure.column(table, "temp"), 1e9 * measure.column(table, "imean")


def environment():
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]).read_text(),
                os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise BenchError(f"{missing} is not set: run this through signoff") from None


def trim_main():
    folder, header, netlist = environment()
    means, code = search(folder, header, netlist)
    print("* search at 27 C, 1.8 V: " + " ".join(f"{value:.2f}" for value in means))
    print(f"code = {code}")
    print(f"imean_na = {point_mean(folder, header, netlist, code):.4f}")


def tc_main():
    folder, header, netlist = environment()
    means, code = search(folder, header, netlist)
    print(f"code = {code}")
    temps, values = temperature_means(folder, header, netlist, code)
    for temp, value in zip(temps, values):
        print(f"* {temp:g} C: {value:.3f} nA")
    print(f"tc_ppm = {measure.box_tc_ppm(temps, values):.2f}")


def main(argv):
    entries = {"trim": trim_main, "tc": tc_main}
    if len(argv) != 2 or argv[1] not in entries:
        print("Error: usage: trim_bench.py trim|tc", file=sys.stderr)
        return 2
    try:
        entries[argv[1]]()
    except (BenchError, measure.MeasureError, OSError, subprocess.TimeoutExpired) as error:
        print(f"Error: {argv[1]} bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
