# ---------------------------------------------------------------------------
# test_device_bins.py  every MOS of the leaves inside a kit model bin
# ---------------------------------------------------------------------------
import os
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["hb_core", "hb_start", "hb_sum", "hb_pd", "hb_dist"]
KIT_FETS = Path(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice"))
DEVICE = re.compile(r"(?im)^x\S+\s+(?:\S+\s+){4}sky130_fd_pr__([np]fet_01v8)\s+(.*)$")


def kit_bins(device):
    """(lmin, lmax, wmin, wmax) in um of each model bin of the kit's device."""
    text = KIT_FETS.read_text()
    body = re.search(rf"(?ms)^\.subckt\s+sky130_fd_pr__{device}\s.*?^\.ends", text)
    assert body, f"no {device} in {KIT_FETS}"
    bins = []
    for card in re.split(r"(?m)^\.model\s+", body[0])[1:]:
        flat = card.replace("\n+", " ")
        values = {key: float(value) * 1e6 for key, value in re.findall(r"(?i)\b([lw]m(?:in|ax))\s*=\s*([-+\d.eE]+)", flat)}
        if len(values) == 4:
            bins.append((values["lmin"], values["lmax"], values["wmin"], values["wmax"]))
    assert bins, f"no bins read for {device}"
    return bins


def devices(cell):
    text = (ROOT / "build/xschem" / f"{cell}.spice").read_text().replace("\n+", " ")
    found = []
    for name, rest in DEVICE.findall(text):
        size = dict(re.findall(r"(?i)\b([lw]|nf)\s*=\s*([\d.]+)", rest))
        found.append((name, float(size["L"] if "L" in size else size["l"]), float(size["W"] if "W" in size else size["w"]) / float(size.get("nf", 1))))
    assert found, f"no MOS read from {cell}"
    return found


@pytest.mark.parametrize("cell", CELLS)
def test_every_device_in_a_bin(cell):
    bins = {device: kit_bins(device) for device in ("nfet_01v8", "pfet_01v8")}
    for device, length, width in devices(cell):
        assert length <= 20.0, f"{cell}: {device} L = {length} um; stack devices longer than 20 um"
        assert any(lmin <= length < lmax and wmin <= width <= wmax for lmin, lmax, wmin, wmax in bins[device]), \
            f"{cell}: {device} L = {length} W = {width} lies in no bin"
        # the bin at W = 0.42, L = 20 stops ngspice at the slow corner (negative Pclm)
        assert not (width < 0.5 and length > 15), f"{cell}: {device} W = {width} at L = {length}"


def test_bins_are_read():
    bins = kit_bins("nfet_01v8")
    assert max(lmax for _, lmax, _, _ in bins) == pytest.approx(20.2, rel=1e-3)
    assert min(wmin for _, _, wmin, _ in bins) == pytest.approx(0.42, rel=0.05)
