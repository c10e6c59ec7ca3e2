# ---------------------------------------------------------------------------
# test_inj_top.py  inj bench's split-supply macro against the top cell
# ---------------------------------------------------------------------------
"""benches/inj.sp wires the macro by hand so that hb_start sits on its own VDD
and VSS sources. It must hold the instances, nets and wire loads of
spice/hopbias.spice, with the top's VSS as node 0 and only hb_start's two
supply pins moved to VDDS and VSSS."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "spice" / "hopbias.spice"
INJ = ROOT / "benches" / "inj.sp"
START_SUPPLIES = ("vdds", "vsss")       # hb_start's VDD and VSS pins in the bench


class NetlistError(Exception):
    pass


def logical_lines(text):
    """Lines with continuations joined, comments and $ tails dropped, lower case."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def elements(lines, where):
    """Subcircuit instances {name: (nets, cell)} and capacitors {name: (a, b, value)}."""
    instances, loads = {}, {}
    for line in lines:
        words = line.split()
        kind = words[0][0]
        if kind == "x":
            if len(words) < 3:
                raise NetlistError(f"{where}: instance without nets: {line!r}")
            table, entry = instances, (tuple(words[1:-1]), words[-1])
        elif kind == "c":
            if len(words) != 4:
                raise NetlistError(f"{where}: capacitor not of the form NAME A B VALUE: {line!r}")
            table, entry = loads, (words[1], words[2], words[3])
        else:
            continue
        if words[0] in table:
            raise NetlistError(f"{where}: {words[0]} twice")
        table[words[0]] = entry
    return instances, loads


def top_cell(text):
    """The hopbias subcircuit as the bench should hold it: VSS as node 0, hb_start on its own pins."""
    lines = logical_lines(text)
    starts = [k for k, line in enumerate(lines) if re.match(r"\.subckt\s+hopbias\b", line)]
    ends = [k for k, line in enumerate(lines) if re.match(r"\.ends\b", line)]
    if len(starts) != 1 or not ends or ends[-1] < starts[0]:
        raise NetlistError("spice/hopbias.spice holds no single .subckt hopbias ... .ends")
    body = lines[starts[0] + 1:ends[-1]]
    unknown = [line for line in body if line.split()[0][0] not in "xc"]
    if unknown:
        raise NetlistError(f"spice/hopbias.spice: lines this check does not read: {unknown[:3]}")
    instances, loads = elements(body, "spice/hopbias.spice")
    ground = {"vss": "0"}
    instances = {name: (tuple(ground.get(net, net) for net in nets), cell) for name, (nets, cell) in instances.items()}
    loads = {name: (ground.get(a, a), ground.get(b, b), value) for name, (a, b, value) in loads.items()}
    starts = [name for name, (_, cell) in instances.items() if cell == "hb_start"]
    if len(starts) != 1 or instances[starts[0]][0][:2] != ("vdd", "0"):
        raise NetlistError("the top cell holds no single hb_start on VDD and VSS")
    nets, cell = instances[starts[0]]
    instances[starts[0]] = (START_SUPPLIES + nets[2:], cell)
    return instances, loads


def bench_macro(text):
    """The bench's own instances and wire loads (the sources and includes are its own)."""
    return elements([line for line in logical_lines(text) if not line.startswith(".")], "benches/inj.sp")


def differences(top_text, bench_text):
    want_instances, want_loads = top_cell(top_text)
    have_instances, have_loads = bench_macro(bench_text)
    found = []
    for kind, want, have in (("instance", want_instances, have_instances), ("wire load", want_loads, have_loads)):
        for name in sorted(set(want) | set(have)):
            if want.get(name) != have.get(name):
                found.append(f"{kind} {name}: top {want.get(name)}, bench {have.get(name)}")
    return found


def test_inj_bench_holds_the_top_cell():
    assert differences(TOP.read_text(), INJ.read_text()) == []


def test_inj_bench_moves_only_the_start_up_supplies():
    instances, loads = bench_macro(INJ.read_text())
    assert instances["xstart"][0][:2] == START_SUPPLIES
    assert len(instances) == 5 and len(loads) == 10
    assert not any(START_SUPPLIES[0] in nets or START_SUPPLIES[1] in nets
                   for name, (nets, _) in instances.items() if name != "xstart")


@pytest.mark.parametrize("old, new", [
    ("cw_pdd   PDD  0 20f\n", ""),                                     # a wire load lost
    ("cw_vbn   VBN  0 40f", "cw_vbn   VBN  0 20f"),                     # a load's value
    ("xsum   VDD 0 PDD VBPP VBPC TRIM3", "xsum   VDD 0 PDD VBPC VBPP TRIM3"),   # two nets swapped
    ("xstart VDDS VSSS PDB", "xstart VDD 0 PDB"),                       # start-up cell back on the rails
    ("+      IOUT0 IOUT1", "+      IOUT1 IOUT0"),                        # a continuation line's nets
    ("hb_dist\n", "hb_dist_old\n"),                                    # another cell
])
def test_a_drifted_bench_is_refused(old, new):
    bench = INJ.read_text()
    assert old in bench
    assert differences(TOP.read_text(), bench.replace(old, new, 1)) != []


def test_a_top_cell_that_grew_is_refused():
    top = TOP.read_text()
    grown = top.replace(".ends hopbias", "cw_trim  TRIM3 VSS 5f\n.ends hopbias")
    assert differences(grown, INJ.read_text()) == ["wire load cw_trim: top ('trim3', '0', '5f'), bench None"]
    with pytest.raises(NetlistError):
        differences(top.replace(".ends hopbias", "rbad VDD VSS 1\n.ends hopbias"), INJ.read_text())
    with pytest.raises(NetlistError):
        differences(top.replace(".subckt hopbias", ".subckt other"), INJ.read_text())
