# ---------------------------------------------------------------------------
# test_layout_centroids.py  hb_core unit-group centroids held together
# ---------------------------------------------------------------------------
import math
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "hb_core.tcl"
NETLIST = ROOT / "build" / "xschem" / "hb_core.spice"

# groups whose centroids must coincide, and every group the script prints
HELD = ("VBPP", "VBPC", "MP1", "MP2", "MP5", "MP6")
PRINTED = HELD + ("MN1", "MN2", "RP", "RC")
# schematic instances of each group
MEMBERS = {"MP1": ("MP1",), "MP2": ("MP2",), "MP5": ("MP5",), "MP6": ("MP6",),
           "VBPP": ("MP1", "MP2"), "VBPC": ("MP5", "MP6")}

# Output of layout/hb_core.tcl with the earlier pattern (VBPP units in rows 0 to 4,
# VBPC units in rows 5 to 7), recorded from its Magic run: the groups lie four rows apart.
OLD_PATTERN = """\
block: hb_core 60.30 x 118.01 um
centroid: MP1 20 29.546 84.005
centroid: MP2 20 30.754 84.005
centroid: MP5 10 28.942 106.407
centroid: MP6 12 28.137 107.665
centroid: VBPP 40 30.150 84.005
centroid: VBPC 22 28.503 107.093
centroid: MN1 1 27.690 3.115
centroid: MN2 8 27.690 3.115
centroid: RP 6 9.955 38.960
centroid: RC 15 9.955 38.960
pitch: 6.040 5.790
drc: hb_core 0 Magic errors
"""


class CentroidError(Exception):
    pass


def number(word, line):
    try:
        value = float(word)
    except ValueError:
        raise CentroidError(f"not a number in: {line!r}") from None
    if not math.isfinite(value):
        raise CentroidError(f"not a finite number in: {line!r}")
    return value


def parse(text):
    """Centroids {group: (n, x, y)} and the unit pitch (x, y) from the script's output."""
    centroids = {}
    pitch = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("centroid:", "pitch:"):
            continue
        if words[0] == "centroid:":
            if len(words) != 5 or not re.fullmatch(r"[1-9][0-9]*", words[2]):
                raise CentroidError(f"garbled centroid line: {line!r}")
            if words[1] in centroids:
                raise CentroidError(f"group {words[1]} printed twice")
            centroids[words[1]] = (int(words[2]), number(words[3], line), number(words[4], line))
        else:
            if len(words) != 3 or pitch is not None:
                raise CentroidError(f"garbled or repeated pitch line: {line!r}")
            pitch = (number(words[1], line), number(words[2], line))
            if min(pitch) <= 0:
                raise CentroidError(f"pitch not positive: {line!r}")
    missing = [g for g in PRINTED if g not in centroids]
    if missing:
        raise CentroidError(f"no centroid for {', '.join(missing)}")
    if pitch is None:
        raise CentroidError("no pitch line")
    return centroids, pitch


def offset(centroids, a, b):
    """Centroid of b less centroid of a, (dx, dy) in um."""
    return centroids[b][1] - centroids[a][1], centroids[b][2] - centroids[a][2]


def misses(centroids, pitch, groups=HELD):
    """Every pair of groups more than half a unit pitch apart in x or in y."""
    out = []
    for i, a in enumerate(groups):
        for b in groups[i + 1:]:
            dx, dy = offset(centroids, a, b)
            if abs(dx) > pitch[0] / 2 or abs(dy) > pitch[1] / 2:
                out.append(f"{a} to {b}: {dx:+.3f}, {dy:+.3f} um (half pitch {pitch[0] / 2:.3f}, {pitch[1] / 2:.3f})")
    return out


def run_layout(script, folder):
    """Run the layout script in Magic once in folder; its output."""
    if not script.is_file():
        raise CentroidError(f"no layout script {script}")
    rc = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    if not rc.is_file():
        raise CentroidError(f"no Magic start-up file {rc} (PDK_ROOT)")
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
                          cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
    if done.returncode != 0:
        raise CentroidError(f"magic exited {done.returncode}: {done.stderr[-2000:]}")
    return done.stdout


def unit_counts(netlist):
    """Instances of each held group in the schematic netlist."""
    if not netlist.is_file():
        raise CentroidError(f"no netlist {netlist}; run make netlist")
    names = re.findall(r"^X(MP[0-9]+)_[0-9]+\s", netlist.read_text(), flags=re.M)
    counts = {g: sum(names.count(m) for m in members) for g, members in MEMBERS.items()}
    if not all(counts.values()):
        raise CentroidError(f"netlist {netlist} lacks some pfet units: {counts}")
    return counts


def replace(text, group, dx=0.0, dy=0.0):
    """The output with one group's centroid moved by dx, dy."""
    def move(m):
        return f"centroid: {group} {m[1]} {float(m[2]) + dx:.3f} {float(m[3]) + dy:.3f}"
    return re.sub(rf"^centroid: {group} (\S+) (\S+) (\S+)$", move, text, flags=re.M)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return run_layout(SCRIPT, tmp_path_factory.mktemp("hb_core_layout"))


# ---- the drawn layout --------------------------------------------------------

def test_drawn_groups_coincide(drawn):
    centroids, pitch = parse(drawn)
    assert misses(centroids, pitch) == []


def test_drawn_groups_hold_every_schematic_unit(drawn):
    centroids, _ = parse(drawn)
    counts = unit_counts(NETLIST)
    assert {g: centroids[g][0] for g in MEMBERS} == counts


def test_drawn_pfet_centroids_sit_mid_block(drawn):
    # the pfet rows span the block's width and are point-symmetric: known answer width / 2
    width = float(re.search(r"^block: hb_core ([0-9.]+) x", drawn, flags=re.M)[1])
    centroids, _ = parse(drawn)
    for g in HELD:
        assert centroids[g][1] == pytest.approx(width / 2, abs=0.01)


# ---- the check on known cases ------------------------------------------------

def test_old_pattern_lies_four_rows_apart_and_fails():
    centroids, pitch = parse(OLD_PATTERN)
    dx, dy = offset(centroids, "VBPP", "VBPC")
    assert dx == pytest.approx(-1.647, abs=0.001)
    assert dy == pytest.approx(23.088, abs=0.001)
    assert dy / pitch[1] == pytest.approx(4.0, abs=0.05)
    found = misses(centroids, pitch)
    assert any(m.startswith("VBPP to VBPC:") for m in found)


def test_one_group_moved_fails_either_way_and_either_axis(drawn):
    centroids, pitch = parse(drawn)
    for group in ("VBPC", "MP5"):
        for dx, dy in ((0.6 * pitch[0], 0), (-0.6 * pitch[0], 0), (0, 0.6 * pitch[1]), (0, -0.6 * pitch[1])):
            moved, _ = parse(replace(drawn, group, dx, dy))
            assert misses(moved, pitch), (group, dx, dy)
    # the first group moved instead of the second
    moved, _ = parse(replace(drawn, "VBPP", 0, 0.6 * pitch[1]))
    assert any(m.startswith("VBPP to VBPC:") for m in misses(moved, pitch))


def test_offset_inside_half_pitch_passes(drawn):
    centroids, pitch = parse(drawn)
    moved, _ = parse(replace(drawn, "VBPC", 0.4 * pitch[0], -0.4 * pitch[1]))
    assert misses(moved, pitch) == []


# ---- missing and garbled output ----------------------------------------------

def test_missing_output_fails():
    with pytest.raises(CentroidError):
        parse("")
    with pytest.raises(CentroidError):
        parse(OLD_PATTERN.replace("centroid: VBPC 22 28.503 107.093\n", ""))
    with pytest.raises(CentroidError):
        parse(OLD_PATTERN.replace("pitch: 6.040 5.790\n", ""))


@pytest.mark.parametrize("bad", [
    "centroid: VBPC 22 28.503",
    "centroid: VBPC twenty 28.503 107.093",
    "centroid: VBPC 22 28.503 107.09x",
    "centroid: VBPC 22 nan 107.093",
    "centroid: VBPC 0 28.503 107.093",
])
def test_garbled_centroid_line_fails(bad):
    with pytest.raises(CentroidError):
        parse(OLD_PATTERN.replace("centroid: VBPC 22 28.503 107.093", bad))


@pytest.mark.parametrize("bad", ["pitch: 6.040", "pitch: 6.040 abc", "pitch: 0 5.790", "pitch: 6.040 -5.790"])
def test_garbled_pitch_fails(bad):
    with pytest.raises(CentroidError):
        parse(OLD_PATTERN.replace("pitch: 6.040 5.790", bad))


def test_repeated_group_fails():
    with pytest.raises(CentroidError):
        parse(OLD_PATTERN + "centroid: VBPP 40 30.150 84.005\n")


def test_missing_script_or_netlist_fails(tmp_path):
    with pytest.raises(CentroidError):
        run_layout(tmp_path / "none.tcl", tmp_path)
    with pytest.raises(CentroidError):
        unit_counts(tmp_path / "none.spice")
    (tmp_path / "empty.spice").write_text("* no units\n")
    with pytest.raises(CentroidError):
        unit_counts(tmp_path / "empty.spice")
