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
KIT_MODELS = "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice"
LISTING = """  3410 : r.xtop.xcore.xr1.x0.rend1 xtop.xcore.a xtop.xcore.xr1.x0.t1 xtop.xcore.xr1.x0:reshead r= 112
  3412 : r.xtop.xcore.xr1.x0.rend2 xtop.xcore.xr1.x0.t2 xtop.xcore.b xtop.xcore.xr1.x0:reshead r= 112
  3416 : b.xtop.xcore.xr1.x0.brbody xtop.xcore.xr1.x0.t1 xtop.xcore.xr1.x0.t2 i= v(a,b) / 1 reciproctc=1
  3410 : r.xtop.xcore.xr2.x0.rend1 xtop.xcore.b xtop.xcore.xr2.x0.t1 xtop.xcore.xr2.x0:reshead r= 112
  3412 : r.xtop.xcore.xr2.x0.rend2 xtop.xcore.xr2.x0.t2 0 xtop.xcore.xr2.x0:reshead r= 112
  3417 : b.xtop.xcore.xr2.x0.brbody xtop.xcore.xr2.x0.t1 xtop.xcore.xr2.x0.t2 i= v(a,b) / 1 reciproctc=1
"""
CORE_LISTING = (ROOT / "tests/cases/listing_core.txt").read_text()


def run_deck(case, folder, name=None, root=ROOT):
    """Run a case deck with $ROOT filled in and the benches' own .include files read in, as signoff does."""
    deck = (ROOT / "tests/cases" / case).read_text().replace("$ROOT", str(root))
    deck = re.sub(r"(?m)^\.include\s+(\S+/benches/\S+\.inc)\s*$",
                  lambda match: Path(match[1]).read_text().replace("$ROOT", str(root)), deck)
    (folder / (name or case)).write_text(deck)
    done = subprocess.run(["ngspice", "-b", name or case], cwd=folder, capture_output=True, text=True, timeout=300)
    return done.stdout + done.stderr


def test_words_typical(tmp_path):
    (tmp_path / "listing.txt").write_text(LISTING)
    words = restore_tc.words(tmp_path / "listing.txt", ["tt"])
    assert float(words[0]) == pytest.approx(KIT_TC1)
    assert float(words[1]) == pytest.approx(KIT_TC2)
    assert float(words[2]) == 2.0                     # 27 C, the B-source's reference, less the kit's 25 C
    assert words[3:] == ["b.xtop.xcore.xr1.x0.brbody", "b.xtop.xcore.xr2.x0.brbody"]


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


def test_kit_states_the_restored_constants():
    text = Path(os.path.expandvars(KIT_MODELS)).read_text(errors="replace")
    number = r"([-+]?[\d.]+(?:[eE][-+]?\d+)?)"
    card = re.search(rf"(?m)^\.model\s+resbody\s+r\s+tc1\s*=\s*\{{\s*{number}\s*-\s*{number}\s*\*\s*"
                     rf"sw_sky130_fd_pr__res_xhigh_po_rs\s*\}}\s+tc2\s*=\s*{number}\s+tnom\s*=\s*{number}\s*$", text)
    assert card, "no res_xhigh_po body model card in the kit"
    assert float(card[1]) == restore_tc.TC1_OFFSET and float(card[2]) == -restore_tc.TC1_SLOPE
    assert float(card[3]) == restore_tc.TC2 and float(card[4]) == restore_tc.KIT_TNOM == 25.0


def body_resistances(log):
    found = {int(t): float(v) for t, v in re.findall(r"r_at_(\d+) = (\S+)", log)}
    assert set(found) == {0, 25, 27, 70}, log[-2000:]
    return found


def test_body_follows_the_kit_about_25_c(tmp_path):
    log = run_deck("tc_tnom.sp", tmp_path, "run.sp")
    assert not re.search(r"(?m)^Error", log), log[-2000:]
    nominal = restore_tc.segments((tmp_path / "hb_listing.txt").read_text())["xr1.x0"]["nominal"]
    assert nominal == pytest.approx(7.37157e5, rel=1e-5)              # 2000 ohm/sq over 100 / 0.35 - 0.0672*0.34
    resistance = body_resistances(log)
    assert resistance[25] == pytest.approx(nominal, rel=1e-5)
    for temp in (0, 27, 70):
        delta = temp - 25
        assert resistance[temp] / resistance[25] == pytest.approx(1 + KIT_TC1 * delta + KIT_TC2 * delta ** 2, rel=1e-6)
    # a reference left at 27 C would read 1.0 there, 0.49% above the kit
    assert resistance[27] / nominal == pytest.approx(0.995071, rel=1e-5)


def test_deck_without_body_errors(tmp_path):
    log = run_deck("tc_nobody_block.sp", tmp_path, "run.sp")
    assert re.search(r"(?m)^Error", log)
    assert restore_tc.FAIL_NAME in log


# a listing must be whole (every body with its two heads)

@pytest.mark.parametrize("lost", ["b.xtop.xcore.xr2.x0.brbody", "r.xtop.xcore.xr1.x0.rend2", "r.xtop.xcore.xr2.x0.rend1"])
def test_partial_listing_fails(tmp_path, capsys, lost):
    partial = "".join(line + "\n" for line in LISTING.splitlines() if lost not in line)
    assert partial.count("\n") == 5
    (tmp_path / "listing.txt").write_text(partial)
    assert restore_tc.main(["restore_tc.py", str(tmp_path / "listing.txt"), "tt"]) == 1
    out, err = capsys.readouterr()
    assert out.split() == ["0", "0", "0", restore_tc.FAIL_NAME]
    assert "not whole" in err


def test_partial_core_listing_fails(tmp_path, capsys):
    lines = CORE_LISTING.splitlines()
    bodies = [k for k, line in enumerate(lines) if ".brbody " in line]
    assert len(bodies) == 7
    (tmp_path / "listing.txt").write_text("\n".join(lines[:bodies[4]]) + "\n")   # cut within a segment
    assert restore_tc.main(["restore_tc.py", str(tmp_path / "listing.txt"), "tt"]) == 1
    assert capsys.readouterr().out.split() == ["0", "0", "0", restore_tc.FAIL_NAME]
    (tmp_path / "listing.txt").write_text(CORE_LISTING)
    assert restore_tc.main(["restore_tc.py", str(tmp_path / "listing.txt"), "tt"]) == 0
    assert len(capsys.readouterr().out.split()) == 3 + 7


def test_segments_keep_their_heads_in_listed_order():
    found = restore_tc.segments(LISTING)
    assert found["xtop.xcore.xr1.x0"]["heads"] == {"1": ("xtop.xcore.a", "xtop.xcore.xr1.x0.t1"),
                                                   "2": ("xtop.xcore.xr1.x0.t2", "xtop.xcore.b")}
    assert found["xtop.xcore.xr2.x0"]["heads"]["2"] == ("xtop.xcore.xr2.x0.t2", "0")
    assert found["xtop.xcore.xr2.x0"]["body"] == ("xtop.xcore.xr2.x0.t1", "xtop.xcore.xr2.x0.t2")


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

READ_BACK = re.compile(r"restore_tc: tc1 (\S+) tc2 (\S+) dtemp (\S+); (\S+) reads back tc1 (\S+) tc2 (\S+) dtemp (\S+)")


def check_read_back(log):
    assert not re.search(r"(?m)^Error", log), log[-2000:]
    echo = READ_BACK.search(log)
    assert echo, log[-2000:]
    assert float(echo[1]) == pytest.approx(KIT_TC1, rel=1e-4)
    assert float(echo[2]) == pytest.approx(KIT_TC2, rel=1e-4)
    assert float(echo[3]) == 2.0
    assert echo[4].startswith("b.x") and echo[4].endswith(".brbody")
    assert (float(echo[5]), float(echo[6]), float(echo[7])) == (float(echo[1]), float(echo[2]), float(echo[3]))
    assert re.search(r"hb_bodies = 2\.0", log)


def test_bench_restore_reads_back(tmp_path):
    check_read_back(run_deck("tc_readback.sp", tmp_path, "run.sp"))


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


@pytest.mark.parametrize("lost", ["  alter $hb_body dtemp = $hb_dtemp\n", "set hb_dtemp = $hb_tc[3]\n"])
def test_bench_restore_fails_without_its_reference(tmp_path, lost):
    inc = (ROOT / "benches/restore_tc.inc").read_text()
    assert lost in inc
    deck = (ROOT / "tests/cases/tc_readback.sp").read_text()
    deck = deck.replace(".include $ROOT/benches/restore_tc.inc", inc.replace(lost, "")).replace("$ROOT", str(ROOT))
    (tmp_path / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert re.search(r"(?m)^Error", done.stdout + done.stderr)


# a checkout whose path holds capitals: ngspice lowercases .control lines, setcs keeps the path

def caps_tree(tmp_path):
    tree = tmp_path / "CapsCheck" / "HopBias"
    (tree / "tools").mkdir(parents=True)
    (tree / "benches").mkdir()
    for name in ("tools/restore_tc.py", "benches/restore_tc.inc"):
        (tree / name).write_text((ROOT / name).read_text())
    assert not Path(str(tree).lower()).exists()
    return tree


def test_bench_restore_under_a_path_with_capitals(tmp_path):
    tree = caps_tree(tmp_path)
    (tmp_path / "run").mkdir()
    check_read_back(run_deck("tc_readback.sp", tmp_path / "run", "run.sp", root=tree))


def test_bench_restore_with_root_as_a_variable(tmp_path):
    # make block writes `set ROOT = ...` and leaves the include's $ROOT to ngspice
    tree = tmp_path / "tree"
    (tree / "tools").mkdir(parents=True)
    (tree / "tools/restore_tc.py").write_text((ROOT / "tools/restore_tc.py").read_text())
    deck = (ROOT / "tests/cases/tc_readback.sp").read_text()
    deck = deck.replace(".include $ROOT/benches/restore_tc.inc",
                        f".control\nset ROOT = {tree}\n.endc\n.include {ROOT}/benches/restore_tc.inc")
    (tmp_path / "run.sp").write_text(deck.replace("$ROOT", str(ROOT)))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    check_read_back(done.stdout + done.stderr)
