#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# trim_bench.py  trim search and trimmed runs for the trim and tc benches
# ---------------------------------------------------------------------------
"""Production trim as the chip would do it, in simulation.

The code is chosen at 27 C and 1.8 V on the corner's own process and passives,
as the code whose mean output lies nearest TARGET_NA, from one transient that
steps all 16 codes (benches/trimsweep.sp). That code is then run at the
bench's point (trim: the row's supply and temperature) or over 0 to 70 C (tc).

The search deck prints its own temperature and supply, and ngspice states the
temperature of every analysis; the search fails unless all of them read 27 C
and 1.8 V. Every run that starts from an operating point has that point
checked (measure.working_state).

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
TARGET_NA = 99.0           # 27 C target: 1% under 100 nA, the same at every corner, centres the spread of the crossings
SEARCH_TEMP = 27
SEARCH_VDD = 1.8
TEMP_TOLERANCE = 0.01      # C
VDD_TOLERANCE = 1e-4       # V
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


def search_point():
    """Deck lines that move the search to 27 C and 1.8 V, after the header's own."""
    return f".temp {SEARCH_TEMP}\n.param vdd={SEARCH_VDD}\n"


def search_conditions(log):
    """(temperature, supply) the search ran at, read back from its log.

    The deck prints sim_temp_c and sim_vdd_v once; ngspice prints the
    temperature of every analysis. All must agree with 27 C and 1.8 V.
    """
    printed = {name: re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log) for name in ("sim_temp_c", "sim_vdd_v")}
    analyses = re.findall(r"Doing analysis at TEMP = (\S+)", log)
    if any(len(found) != 1 for found in printed.values()) or not analyses:
        raise BenchError("the search log does not state its temperature and supply once each")
    try:
        temps = [float(printed["sim_temp_c"][0])] + [float(value) for value in analyses]
        supply = float(printed["sim_vdd_v"][0])
    except ValueError:
        raise BenchError("the search log's temperature or supply is not a number") from None
    if any(abs(temp - SEARCH_TEMP) > TEMP_TOLERANCE for temp in temps):
        raise BenchError(f"the search ran at {sorted(set(temps))} C, not {SEARCH_TEMP} C")
    if abs(supply - SEARCH_VDD) > VDD_TOLERANCE:
        raise BenchError(f"the search ran at {supply:g} V, not {SEARCH_VDD} V")
    return temps[0], supply


def search(folder, header, netlist):
    """Means of the 16 codes at 27 C and 1.8 V, the chosen code, and comment lines."""
    place, log = run(folder, header, netlist, search_point() + body("trimsweep.sp"), "search")
    temp, supply = search_conditions(log)
    lines = [f"* search at {temp:g} C, {supply:g} V (read back from its log)"]
    lines += measure.working_state(place)
    means = measure.column(measure.read_wrdata(place / "codes.txt"), "imean")
    if means.size != 16:
        raise BenchError("the search did not give 16 codes")
    means = [1e9 * value for value in means]
    return means, measure.choose_code(means, TARGET_NA), lines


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
    """Temperatures, mean outputs, and the working-state lines of each start."""
    place, _ = run(folder, header, netlist, body("tc_sweep.sp") + "\n" + code_params(code), "temps")
    table = measure.read_wrdata(place / "temps.txt")
    temps = measure.column(table, "temp")
    lines = measure.working_state(place, [f"hb_state_{temp:g}.raw" for temp in temps])
    return temps, 1e9 * measure.column(table, "imean"), lines


def environment():
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]).read_text(),
                os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise BenchError(f"{missing} is not set: run this through signoff") from None


def trim_main():
    folder, header, netlist = environment()
    means, code, lines = search(folder, header, netlist)
    print("\n".join(lines))
    print("* code means: " + " ".join(f"{value:.2f}" for value in means))
    print(f"code = {code}")
    print(f"imean_na = {point_mean(folder, header, netlist, code):.4f}")


def tc_main():
    folder, header, netlist = environment()
    _, code, lines = search(folder, header, netlist)
    print("\n".join(lines))
    print(f"code = {code}")
    temps, values, lines = temperature_means(folder, header, netlist, code)
    print("\n".join(lines))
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
