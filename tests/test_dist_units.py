# ---------------------------------------------------------------------------
# test_dist_units.py  hb_dist unit counts: master eight, each output four
# ---------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build/xschem/hb_dist.spice"
MASTER_UNITS = 8
OUTPUT_UNITS = 4
UNIT = {"W": 1.0, "L": 20.0}
CASCODE = {"W": 4.0, "L": 1.0}
MOS = re.compile(r"(?im)^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__nfet_01v8\s+(.*)$")


def mos(text):
    """(name, drain, gate, source, parameters) of each nfet_01v8 of a netlist."""
    found = []
    for name, drain, gate, source, _, rest in MOS.findall(text.replace("\n+", " ")):
        params = dict((key.lower(), value) for key, value in re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", rest))
        found.append((name, drain, gate, source, params))
    if not found:
        raise ValueError("no nfet_01v8 in the netlist")
    return found


def size(params):
    return {"W": float(params["w"]) / float(params.get("nf", 1)), "L": float(params["l"])}


def units(text):
    """Mirror units on VBN by drain net, and cascodes by source net; each must be a
    whole unit (W 1 L 20 or W 4 L 1), m = 1, with its junctions given."""
    mirror, cascode = {}, {}
    for name, drain, gate, source, params in mos(text):
        missing = {"ad", "as", "pd", "ps"} - set(params)
        if missing:
            raise ValueError(f"{name} lacks {sorted(missing)}")
        if params.get("m", "1") != "1" or params.get("mult", "1") != "1":
            raise ValueError(f"{name} is multiplied: repeat the instance")
        if gate.upper() == "VBN":
            if size(params) != UNIT:
                raise ValueError(f"{name} is not a W 1 L 20 unit")
            mirror[drain.upper()] = mirror.get(drain.upper(), 0) + 1
        elif gate.upper() == "VCN" and drain.upper() != "VCN" and not drain.upper().startswith("NS"):
            if size(params) != CASCODE:
                raise ValueError(f"{name} is not a W 4 L 1 cascode")
            cascode[source.upper()] = cascode.get(source.upper(), 0) + 1
    return mirror, cascode


def test_master_eight_units_each_output_four():
    mirror, cascode = units(NETLIST.read_text())
    assert mirror == {"NM": MASTER_UNITS} | {f"NO{k}": OUTPUT_UNITS for k in range(8)}
    # cascodes at the same current density, master and outputs: NM and NO at one VDS
    assert cascode == {"NM": 2} | {f"NO{k}": 1 for k in range(8)}


def test_a_lost_unit_is_counted():
    text = NETLIST.read_text()
    lost = re.sub(r"(?im)^XMOM3C .*\n(\+.*\n)*", "", text)
    mirror, _ = units(lost)
    assert mirror["NO3"] == OUTPUT_UNITS - 1 and mirror["NM"] == MASTER_UNITS


def test_multiplied_or_bare_units_fail():
    line = "XMNM0 NM VBN VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m={}\n"
    assert units(line.format(1))[0] == {"NM": 1}
    with pytest.raises(ValueError):
        units(line.format(2))
    with pytest.raises(ValueError):
        units("XMNM0 NM VBN VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 m=1\n")
    with pytest.raises(ValueError):
        units("XMNM0 NM VBN VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1\n")
    with pytest.raises(ValueError):
        units("garbled\n")
