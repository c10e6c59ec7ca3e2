# ---------------------------------------------------------------------------
# test_pd_stand.py  hb_pd stand-ins wired by name in block benches
# ---------------------------------------------------------------------------
"""The benches that hang hb_pd_stand.inc on hb_pd's rails give it hb_pd's own
nets in the subcircuit's port order, so that a swapped PDB and PDD (injector
gate and rail PD) or a dropped port fails here."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ROOT / "benches" / "blocks"
STAND = BLOCKS / "hb_pd_stand.inc"
BENCHES = ("hb_pd_block.sp", "hb_pd_kick.sp")


def subckt_ports(text, name):
    found = re.search(rf"(?im)^\.subckt\s+{name}\s+(.+)$", text)
    if not found:
        raise ValueError(f"no .subckt {name}")
    return [port.lower() for port in found.group(1).split()]


def instance_nodes(text, name):
    lines = [line.split() for line in text.splitlines()
             if line.split() and line.split()[-1].lower() == name]
    if len(lines) != 1:
        raise ValueError(f"{len(lines)} instances of {name}")
    return [node.lower() for node in lines[0][1:-1]]


def stand_nets(nodes, ports):
    """Net of each stand-in port but the supplies, which sit on their own source."""
    if len(nodes) != len(ports):
        raise ValueError(f"{len(nodes)} nodes for {len(ports)} ports")
    return {port: node for port, node in zip(ports, nodes) if port not in ("vdd", "vss")}


def test_stand_in_gates_on_the_rail_pd_and_the_injector_on_pdb():
    text = STAND.read_text()
    assert subckt_ports(text, "hb_pd_stand")[:4] == ["vdd", "vss", "pdb", "pdd"]
    # every ideal current but the injector's stops with the rail PD
    sources = [line for line in text.splitlines() if re.match(r"(?i)^b\w+\s", line)]
    assert len(sources) == 6
    assert all("1 - v(PDD, VSS)" in line for line in sources)
    injector = re.search(r"(?m)^bpp\s.*(\n\+.*)*", text).group(0)
    assert "v(PDB, VSS)" in injector and "1 - v(PDD, VSS)" in injector


@pytest.mark.parametrize("bench", BENCHES)
def test_bench_wires_the_stand_in_to_hb_pd_by_name(bench):
    text = (BLOCKS / bench).read_text()
    ports = subckt_ports(STAND.read_text(), "hb_pd_stand")
    nets = stand_nets(instance_nodes(text, "hb_pd_stand"), ports)
    assert nets == {port: port for port in nets}
    hb_pd = instance_nodes(text, "hb_pd")
    assert set(nets.values()) <= set(hb_pd)


def test_a_swapped_or_short_instance_fails():
    ports = ["vdd", "vss", "pdb", "pdd", "vbpp"]
    nets = stand_nets(["vdds", "0", "pdd", "pdb", "vbpp"], ports)
    assert nets != {port: port for port in nets}
    with pytest.raises(ValueError):
        stand_nets(["vdds", "0", "pdb", "vbpp"], ports)
    with pytest.raises(ValueError):
        instance_nodes("x1 a b c other\n", "hb_pd_stand")
    with pytest.raises(ValueError):
        subckt_ports("* nothing\n", "hb_pd_stand")
