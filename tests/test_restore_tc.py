# ---------------------------------------------------------------------------
# test_restore_tc.py  res_xhigh_po body TC put back in ngspice
# ---------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import restore_tc  # noqa: E402

# Kit model text for the res_xhigh_po body: tc1 = -1.47e-3 - 5e-7*Rs, tc2 = 2.7e-6; Rs 2000 ohm/sq typical
KIT_TC1 = -1.47e-3 - 5e-7 * 2000
KIT_TC2 = 2.7e-6
LISTING = """  3410 : r.xtop.xcore.xr1.x0.rend1 xtop.xcore.a xtop.xcore.xr1.x0.t1 xtop.xcore.xr1.x0:reshead r= 112
  3412 : r.xtop.xcore.xr1.x0.rend2 xtop.xcore.xr1.x0.t2 xtop.xcore.b xtop.xcore.xr1.x0:reshead r= 112
  3416 : b.xtop.xcore.xr1.x0.brbody xtop.xcore.xr1.x0.t1 xtop.xcore.xr1.x0.t2 i= v(a,b) / 1 reciproctc=1
  3410 : r.xtop.xcore.xr2.x0.rend1 xtop.xcore.b xtop.xcore.xr2.x0.t1 xtop.xcore.xr2.x0:reshead r= 112
  3412 : r.xtop.xcore.xr2.x0.rend2 xtop.xcore.xr2.x0.t2 0 xtop.xcore.xr2.x0:reshead r= 112
  3417 : b.xtop.xcore.xr2.x0.brbody xtop.xcore.xr2.x0.t1 xtop.xcore.xr2.x0.t2 i= v(a,b) / 1 reciproctc=1
"""
CORE_LISTING = (ROOT / "tests/cases/listing_core.txt").read_text()


def run_deck(case, folder, name=None):
    """Run a case deck with $ROOT filled in and the benches' own .include files read in, as signoff does."""
    deck = (ROOT / "tests/cases" / case).read_text().replace("$ROOT", str(ROOT))
    deck = re.sub(r"(?m)^\.include\s+(\S+/benches/\S+\.inc)\s*$",
                  lambda match: Path(match[1]).read_text().replace("$ROOT", str(ROOT)), deck)
    (folder / (name or case)).write_text(deck)
    done = subprocess.run(["ngspice", "-b", name or case], cwd=folder, capture_output=True, text=True, timeout=300)
    return done.stdout + done.stderr


def test_words_typical(tmp_path):
    (tmp_path / "listing.txt").write_text(LISTING)
    words = restore_tc.words(tmp_path / "listing.txt", ["tt"])
    assert float(words[0]) == pytest.approx(KIT_TC1)
    assert float(words[1]) == pytest.approx(KIT_TC2)
    assert words[2:] == ["b.xtop.xcore.xr1.x0.brbody", "b.xtop.xcore.xr2.x0.brbody"]


def test_words_follow_resistor_corner(tmp_path):
    (tmp_path / "listing.txt").write_text(LISTING)
    kit = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/combined/continuous")
    for corner, rs in (("high", 2300), ("low", 1700)):
        header = tmp_path / f"header_{corner}.spice"
        header.write_text(f".include {kit}/parameters_fet_ss.spice\n.include {kit}/parameters_res_{corner}.spice\n")
        words = restore_tc.words(tmp_path / "listing.txt", [header])
        assert float(words[0]) == pytest.approx(-1.47e-3 - 5e-7 * rs)


def test_no_body_fails(tmp_path, capsys):
    (tmp_path / "listing.txt").write_text("  1 : r1 a b 1k\n")
    assert restore_tc.main(["restore_tc.py", str(tmp_path / "listing.txt"), "tt"]) == 1
    assert restore_tc.FAIL_NAME in capsys.readouterr().out


def test_missing_listing_fails(tmp_path, capsys):
    assert restore_tc.main(["restore_tc.py", str(tmp_path / "absent.txt"), "tt"]) == 1
    assert restore_tc.FAIL_NAME in capsys.readouterr().out


def test_garbled_deck_fails(tmp_path, capsys):
    (tmp_path / "listing.txt").write_text(LISTING)
    (tmp_path / "deck.sp").write_text("* no library call here\nr1 a b 1k\n")
    assert restore_tc.main(["restore_tc.py", str(tmp_path / "listing.txt"), str(tmp_path / "deck.sp")]) == 1
    assert restore_tc.main(["restore_tc.py"]) == 2


def test_body_current_follows_kit_tc(tmp_path):
    log = run_deck("tc_body.sp", tmp_path)
    current = {int(t): float(v) for t, v in re.findall(r"i_at_(\d+) = (\S+)", log)}
    assert set(current) == {0, 27, 70}, log[-2000:]
    for temp in (0, 70):
        # ngspice's B-source takes its TC about the circuit's tnom, 27 C
        delta = temp - 27
        expected = current[27] / (1 + KIT_TC1 * delta + KIT_TC2 * delta ** 2)
        assert current[temp] == pytest.approx(expected, rel=0.005)
    assert current[70] / current[0] == pytest.approx(1.19, rel=0.02)


def test_deck_without_body_errors(tmp_path):
    log = run_deck("tc_nobody.sp", tmp_path)
    assert re.search(r"(?m)^Error", log)


# a listing must be whole (every body with its two heads)

@pytest.mark.parametrize("lost", ["b.xtop.xcore.xr2.x0.brbody", "r.xtop.xcore.xr1.x0.rend2", "r.xtop.xcore.xr2.x0.rend1"])
def test_partial_listing_fails(tmp_path, capsys, lost):
    partial = "".join(line + "\n" for line in LISTING.splitlines() if lost not in line)
    assert partial.count("\n") == 5
    (tmp_path / "listing.txt").write_text(partial)
    assert restore_tc.main(["restore_tc.py", str(tmp_path / "listing.txt"), "tt"]) == 1
    out, err = capsys.readouterr()
    assert out.split() == ["0", "0", restore_tc.FAIL_NAME]
    assert "not whole" in err


def test_partial_core_listing_fails(tmp_path, capsys):
    lines = CORE_LISTING.splitlines()
    bodies = [k for k, line in enumerate(lines) if ".brbody " in line]
    assert len(bodies) == 7
    (tmp_path / "listing.txt").write_text("\n".join(lines[:bodies[4]]) + "\n")   # cut within a segment
    assert restore_tc.main(["restore_tc.py", str(tmp_path / "listing.txt"), "tt"]) == 1
    assert capsys.readouterr().out.split() == ["0", "0", restore_tc.FAIL_NAME]
    (tmp_path / "listing.txt").write_text(CORE_LISTING)
    assert restore_tc.main(["restore_tc.py", str(tmp_path / "listing.txt"), "tt"]) == 0
    assert len(capsys.readouterr().out.split()) == 2 + 7


# resistor strings

def test_string_units_known_counts():
    reference = "xhb_rref.x0"
    assert restore_tc.string_units(CORE_LISTING, "xtop.xcore.sp", reference) == (pytest.approx(3.0), 3)
    assert restore_tc.string_units(CORE_LISTING, "xtop.xcore.vx", reference) == (pytest.approx(2.0), 2)
    with pytest.raises(restore_tc.RestoreError):     # a net inside the string is no end of it
        restore_tc.string_units(CORE_LISTING, "xtop.xcore.rp1", reference)


@pytest.mark.parametrize("edit", [
    ("r.xtop.xcore.xrc_2.x0.rend1 0 ", "r.xtop.xcore.xrc_2.x0.rend1 xtop.xcore.open "),        # dead end
    ("r.xtop.xcore.xrd_1.x0.rend1 0 ", "r.xtop.xcore.xrd_1.x0.rend1 xtop.xcore.rp1 "),         # branch
    ("r.xtop.xcore.xrc_1.x0.rend2 xtop.xcore.xrc_1.x0.t2 xtop.xcore.vx ",
     "r.xtop.xcore.xrc_1.x0.rend2 xtop.xcore.xrc_1.x0.t2 xtop.xcore.other "),                   # no string at VX
])
def test_string_that_is_no_chain_fails(edit):
    text = CORE_LISTING.replace(*edit)
    assert text != CORE_LISTING
    with pytest.raises(restore_tc.RestoreError):
        restore_tc.string_units(text, "xtop.xcore.vx" if "xrc" in edit[0] else "xtop.xcore.sp", "xhb_rref.x0")


def test_string_needs_the_reference_segment():
    with pytest.raises(restore_tc.RestoreError):
        restore_tc.string_units(CORE_LISTING, "xtop.xcore.sp", "xabsent.x0")


# the benches' own restore block reads one body back

def test_bench_restore_reads_back(tmp_path):
    log = run_deck("tc_readback.sp", tmp_path, "run.sp")
    assert not re.search(r"(?m)^Error", log), log[-2000:]
    echo = re.search(r"restore_tc: tc1 (\S+) tc2 (\S+); (\S+) reads back tc1 (\S+) tc2 (\S+)", log)
    assert echo, log[-2000:]
    assert float(echo[1]) == pytest.approx(KIT_TC1, rel=1e-4)
    assert float(echo[2]) == pytest.approx(KIT_TC2, rel=1e-4)
    assert echo[3].startswith("b.x") and echo[3].endswith(".brbody")
    assert (float(echo[4]), float(echo[5])) == (float(echo[1]), float(echo[2]))
    assert re.search(r"hb_bodies = 2\.0", log)


def test_bench_restore_fails_on_a_value_that_did_not_take(tmp_path):
    inc = (ROOT / "benches/restore_tc.inc").read_text()
    lost = inc.replace("  alter $hb_body tc2 = $hb_tc2\n", "")
    assert lost != inc
    deck = (ROOT / "tests/cases/tc_readback.sp").read_text()
    deck = deck.replace(".include $ROOT/benches/restore_tc.inc", lost).replace("$ROOT", str(ROOT))
    (tmp_path / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    assert re.search(r"reads back tc1 \S+ tc2 0\b", log), log[-2000:]
    assert re.search(r"(?m)^Error", log)
