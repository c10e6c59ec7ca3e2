# ---------------------------------------------------------------------------
# test_block_decks.py  one deck a bench, corner set by make block
# ---------------------------------------------------------------------------
"""Every deck of benches/blocks runs at any corner: it calls no kit library and
sets no temperature or supply of its own, and `make block` writes those in
front of it (the kit's section, its _mm form for a bench named *_mm, .temp
and .param vdd, with defaults by corner)."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ROOT / "benches" / "blocks"
DECKS = sorted(BLOCKS.glob("*.sp"))


def make(*words, dry=True):
    command = ["make", "-s", "-o", "netlist", *(["-n"] if dry else []), "block", *words]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)


def header(*words):
    done = make(*words)
    assert done.returncode == 0, done.stderr
    return {"lib": re.findall(r'echo "\.lib (\S+) (\w+)"', done.stdout),
            "temp": re.findall(r'echo "\.temp (\S+)"', done.stdout),
            "vdd": re.findall(r'echo "\.param vdd=(\S+)"', done.stdout)}


def test_block_decks_are_there():
    names = {deck.stem for deck in DECKS}
    assert {"hb_dist_out", "hb_dist_mm", "hb_pd_kick", "hb_start_ramp", "hb_start_pd", "hb_sum_trim", "hb_sum_mm"} <= names
    assert not [name for name in names if re.search(r"_(tt|ss|ff|sf|fs)$", name)]
    assert not (BLOCKS / "gen").exists()


@pytest.mark.parametrize("deck", DECKS, ids=[deck.name for deck in DECKS])
def test_block_deck_sets_no_corner_of_its_own(deck):
    text = deck.read_text()
    assert not re.search(r"(?im)^\s*\.(lib|temp)\b|^\s*\.param\s+vdd\b", text)
    assert not re.search(r"(?i)restore_tc\.py\s+\S+\s+(tt|ss|ff|sf|fs)\b", text)
    assert "{vdd}" in text.replace(" ", "")


@pytest.mark.parametrize("words, section, temp, vdd", [
    (("B=hb_sum_trim",), "tt", "27", "1.8"),
    (("B=hb_sum_trim", "CORNER=ss"), "ss", "0", "1.62"),
    (("B=hb_sum_trim", "CORNER=ff"), "ff", "70", "1.98"),
    (("B=hb_sum_mm", "CORNER=ss"), "ss_mm", "0", "1.62"),
    (("B=hb_dist_out", "CORNER=ff", "VDD=1.7", "TEMP=-20"), "ff", "-20", "1.7"),
    (("B=hb_pd_kick", "CORNER=sf", "VDD=1.62", "TEMP=70"), "sf", "70", "1.62"),
])
def test_make_block_writes_the_corner_in_front(words, section, temp, vdd):
    found = header(*words)
    assert [name for _, name in found["lib"]] == [section]
    assert found["lib"][0][0].endswith("/sky130A/libs.tech/combined/sky130.lib.spice")
    assert found["temp"] == [temp] and found["vdd"] == [vdd]


@pytest.mark.parametrize("words", [
    ("B=hb_sum_trim", "CORNER=sf"),                 # no default point
    ("B=hb_sum_trim", "CORNER=xx", "VDD=1.8", "TEMP=27"),
    ("B=hb_sum_trim", "TEMP=/tmp"),
    ("B=no_such_bench",),
    (),
])
def test_make_block_refuses_an_unknown_bench_or_point(words):
    done = make(*words, dry=False)
    assert done.returncode != 0
    assert not list((ROOT / "build" / "blocks").glob("no_such_bench*"))
