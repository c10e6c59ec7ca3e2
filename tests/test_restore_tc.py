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
LISTING = """  3416 : b.xtop.xcore.xr1.x0.brbody xtop.xcore.xr1.x0.t1 xtop.xcore.xr1.x0.t2 i= v(a,b) / 1 reciproctc=1
  3417 : b.xtop.xcore.xr2.x0.brbody xtop.xcore.xr2.x0.t1 xtop.xcore.xr2.x0.t2 i= v(a,b) / 1 reciproctc=1
"""


def run_deck(case, folder):
    deck = (ROOT / "tests/cases" / case).read_text().replace("$ROOT", str(ROOT))
    (folder / case).write_text(deck)
    done = subprocess.run(["ngspice", "-b", case], cwd=folder, capture_output=True, text=True, timeout=300)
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
