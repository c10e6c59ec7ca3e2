# ---------------------------------------------------------------------------
# test_model_groups.py  mismatch groups against the netlisted cells
# ---------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import bench, circuit, mismatch  # noqa: E402

NETLISTS = ROOT / "build" / "xschem"


def devices(cell):
    """Kit devices of a netlist made by `make netlist`: instance name to (model, W or None, L)."""
    path = NETLISTS / f"{cell}.spice"
    assert path.is_file(), f"{path} is missing: run make netlist"
    found = {}
    for line in path.read_text().replace("\n+", " ").splitlines():
        words = line.split()
        models = [word for word in words if word.startswith("sky130_fd_pr__")]
        if not words or not words[0].upper().startswith("X") or len(models) != 1:
            continue
        sizes = {key.upper(): float(value) for key, value in re.findall(r"(?i)\b([WL])=([0-9.]+)(?=\s|$)", line)}
        found[words[0]] = (models[0], sizes.get("W"), sizes["L"])
    assert found, f"{path} holds no kit devices"
    return found


def units(cell, prefix):
    """Every unit XPREFIX_1 .. XPREFIX_n of a bussed device, checked alike; returns (count, model, W, L)."""
    found = [value for name, value in devices(cell).items() if re.fullmatch(rf"X{prefix}(_\d+)?", name)]
    assert found and len(set(found)) == 1, f"{cell}: {prefix} units differ or are missing: {sorted(set(found))}"
    return (len(found), *found[0])


def group(name):
    device, width, length, _ = mismatch.GROUPS[name]
    return device, width, length


def test_mn5_group_is_the_cores_mn5():
    count, model, width, length = units("hb_core", "MN5")
    assert (count, model) == (mismatch.MN5_UNITS, "sky130_fd_pr__nfet_01v8")
    assert group("nfet_mn5") == ("nfet", width, length) == ("nfet", 16.0, 2.0)


def test_core_nfet_group_is_mn1_and_mn2():
    assert units("hb_core", "MN1")[1:] == units("hb_core", "MN2")[1:]
    count, _, width, length = units("hb_core", "MN2")
    assert count == mismatch.MN2_UNITS
    assert group("nfet_core") == ("nfet", width, length)


@pytest.mark.parametrize("prefix, count", [("MP2", circuit.PTAT_DIODE), ("MP6", circuit.CTAT_DIODE),
                                           ("MP5", mismatch.MP5_UNITS), ("MP1", circuit.PTAT_DIODE)])
def test_unit_pfet_groups_are_the_cores_pfets(prefix, count):
    found, model, width, length = units("hb_core", prefix)
    assert (found, model) == (count, "sky130_fd_pr__pfet_01v8")
    assert group("pfet_unit_ptat") == group("pfet_unit_ctat") == ("pfet", width, length)


@pytest.mark.parametrize("prefix, count", [("RP", mismatch.RP_SEGMENTS), ("RC", mismatch.RC_SEGMENTS)])
def test_resistor_group_is_the_cores_segment(prefix, count):
    found, model, _, length = units("hb_core", prefix)
    assert (found, model) == (count, "sky130_fd_pr__res_xhigh_po_0p35")
    assert group("res_segment") == ("res", 0.35, length)


def test_distribution_group_is_the_master_unit():
    count, model, width, length = units("hb_dist", "MNM[0-9]")
    assert (count, model) == (circuit.MASTER_UNITS, "sky130_fd_pr__nfet_01v8")
    assert group("nfet_dist") == ("nfet", width, length)


def test_mismatch_deck_draws_the_groups_sizes():
    deck = bench.mismatch_deck(1e-9, 2e-9, 3e-9, 4e-9, 5e-9)
    for copy, name in (("xgp0", "pfet_unit_ptat"), ("xgc0", "pfet_unit_ctat"), ("xgd0", "nfet_dist"),
                       ("xgn0", "nfet_core"), ("xg50", "nfet_mn5")):
        line = next(line for line in deck.splitlines() if line.startswith(copy + " "))
        device, width, length = group(name)
        assert f"sky130_fd_pr__{device}_01v8 W={width:g} L={length:g} " in line, line
    line = next(line for line in deck.splitlines() if line.startswith("xgr0 "))
    assert f"res_xhigh_po_0p35 l={group('res_segment')[2]:g} " in line
