#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# hb_sum_dist.py  types out the hb_sum and hb_dist schematics
# ---------------------------------------------------------------------------
"""Writes xschem/hb_sum.sch, hb_dist.sch and their symbols (regular arrays of kit devices).

With no arguments it writes the committed sizes:
    python3 xschem/gen/hb_sum_dist.py
is the same as
    python3 xschem/gen/hb_sum_dist.py 5
"""
import argparse

from cells import XSCHEM, mark

ap = argparse.ArgumentParser(description="types out hb_sum.sch and hb_dist.sch")
ap.add_argument("NS", type=int, nargs="?", default=5, help="series nfets in the hb_dist VCN stack")
ap.add_argument("--no-split", action="store_true", help="one W 2 device an output instead of two W 1")
args = ap.parse_args()
SPLIT = not args.no_split
UNIT = dict(W=2, L=5)       # the core diodes' unit pfet (hb_core)
P = dict(NS=args.NS)

JUNC = ('nf=1 mult=1 ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'" '
        'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'" '
        'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')


class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
                      mark(__file__)]
        self.nlab = 0

    def text(self, s, x, y, size=0.2):
        self.lines.append(f"T {{{s}}} {x} {y} 0 0 {size} {size} {{}}")

    def label(self, x, y, net, flip=0):
        self.nlab += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.nlab} lab={net}}}")

    def port(self, i, net):
        self.lines.append(f"C {{devices/iopin.sym}} -300 {i * 40} 0 0 {{name=p{i + 1} lab={net}}}")

    def mos(self, kind, name, x, y, w, l, d, g, s, b):
        self.lines.append(f"C {{sky130_fd_pr/{kind}_01v8.sym}} {x} {y} 0 0 "
                          f"{{name={name} L={l} W={w} {JUNC} model={kind}_01v8 spiceprefix=X}}")
        dy = -30 if kind == "nfet" else 30          # drain offset
        self.label(x + 20, y + dy, d, 1)
        self.label(x - 20, y, g)
        self.label(x + 20, y - dy, s, 1)
        self.label(x + 20, y, b, 1)

    def res_m1(self, name, x, y, p, m):
        self.lines.append(f"C {{sky130_fd_pr/res_generic_m1.sym}} {x} {y} 0 0 "
                          f"{{name={name} W=1 L=1 model=res_generic_m1 mult=1}}")
        self.label(x, y - 30, p, 1)
        self.label(x, y + 30, m, 1)

    def save(self, path):
        path.write_text("\n".join(self.lines) + "\n")


def symbol(path, pins, title):
    h = 20 * len(pins) + 20
    out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}",
           'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
           "V {}", "S {}", "E {}",
           f"P 4 5 -100 -20 100 -20 100 {h - 20} -100 {h - 20} -100 -20 {{}}",
           "T {@symname} -60 -50 0 0 0.3 0.3 {}", f"T {{@name}} -60 {h - 10} 0 0 0.2 0.2 {{}}"]
    for i, pin in enumerate(pins):
        y = 20 * i
        out += [f"B 5 -122.5 {y - 2.5} -117.5 {y + 2.5} {{name={pin} dir=inout}}",
                f"L 4 -120 {y} -100 {y} {{}}", f"T {{{pin}}} -95 {y - 6} 0 0 0.15 0.15 {{}}"]
    path.write_text("\n".join(out) + "\n")


# ---------------------------------------------------------------------------
# hb_sum
# ---------------------------------------------------------------------------
SUM_PINS = "VDD VSS PDD VBPP VBPC TRIM3 TRIM2 TRIM1 TRIM0 ISUM ICB".split()
s = Sheet()
s.text("hb_sum.sch  summing mirror, trim legs, cascode-bias leg", -300, -500, 0.4)
s.text("Every pfet is the core diodes' unit, W 2 L 5 (hb_core: 20 units on VBPP, 12 on VBPC), so each leg-to-diode ratio is a count", -300, -440, 0.25)
s.text("and stays flat over temperature and corner. A unit on VBPP carries IP/20, on VBPC IC/12: one unit of each is one unit leg.", -300, -410, 0.25)
s.text("Parallel units only: series stacks of this device do not divide (2 in series carry 0.60 of one, 4 carry 0.33).", -300, -380, 0.25)
s.text("Base leg 27 unit legs, trim legs 1, 2, 4, 8: s/B = 1/27, reach +-21.7 %, steps 2.90 %; ISUM about 200 nA at code 8 (hb_dist halves it)", -300, -350, 0.25)
s.text("nfet switches into ISUM (about 0.6 V): gate drive at least 0.3 V over VT at 1.62 V, no well on a leg node", -300, -320, 0.25)
for i, pin in enumerate(SUM_PINS):
    s.port(i, pin)

legs = [("B", "VDD")] + [(str(i), f"TRIMS{i}") for i in range(4)]
UNITS = {"B": 27, "3": 8, "2": 4, "1": 2, "0": 1}
y = 0
for leg, gate in legs:
    node = f"LEG{leg}"
    count = UNITS[leg]
    s.text(f"leg {leg}: {count} unit leg(s), {count} unit(s) on VBPP and {count} on VBPC (W {UNIT['W']} L {UNIT['L']})", 0, y - 60, 0.3)
    for part, rail, x0 in (("P", "VBPP", 100), ("C", "VBPC", 2300)):
        for c in range(count):
            s.mos("pfet", f"MP{part}{leg}_{c}", x0 + (c % 14) * 150, y + (c // 14) * 100, UNIT["W"], UNIT["L"],
                  node, rail, "VDD", "VDD")
    sx = 4600
    s.mos("nfet", f"MSW{leg}", sx, y, 1, 1, node, gate, "ISUM", "VSS")
    s.text("base switch, always on: every leg sees the same drop" if leg == "B" else "switch, on for TRIM = 1", sx + 60, y + 40)
    y += ((count + 13) // 14) * 100 + 300

# TRIM buffers behind the PD header
y0 = y + 100
s.text("TRIM buffers, two inverters a bit, L 1 for low leakage, header off in power-down", 0, y0 - 60, 0.3)
s.mos("pfet", "MHDR", 100, y0, 0.42, 1, "HDR", "PDD", "VDD", "VDD")
for i in range(4):
    x = 400 + i * 500
    s.mos("pfet", f"MIP{i}", x, y0, 0.42, 1, f"TRIMB{i}", f"TRIM{i}", "HDR", "VDD")
    s.mos("nfet", f"MIN{i}", x, y0 + 150, 0.42, 1, f"TRIMB{i}", f"TRIM{i}", "VSS", "VSS")
    s.mos("pfet", f"MJP{i}", x + 200, y0, 0.42, 1, f"TRIMS{i}", f"TRIMB{i}", "HDR", "VDD")
    s.mos("nfet", f"MJN{i}", x + 200, y0 + 150, 0.42, 1, f"TRIMS{i}", f"TRIMB{i}", "VSS", "VSS")

# cascode-bias leg
y1 = y0 + 400
s.text("cascode-bias leg, no switch: 6 units on VBPC, ICB = IC/2", 0, y1 - 60, 0.3)
for k in range(6):
    s.mos("pfet", f"MCB{k}", 100 + k * 150, y1, UNIT["W"], UNIT["L"], "ICB", "VBPC", "VDD", "VDD")
s.save(XSCHEM / "hb_sum.sch")
symbol(XSCHEM / "hb_sum.sym", SUM_PINS, "hb_sum")

# ---------------------------------------------------------------------------
# hb_dist
# ---------------------------------------------------------------------------
DIST_PINS = "VSS ISUM ICB VBN VCN".split() + [f"IOUT{k}" for k in range(8)]
d = Sheet()
d.text("hb_dist.sch  cascoded master and eight 100 nA sinks", -300, -400, 0.4)
d.text("Lower devices L 20 for matching (W.L 20 and 40 um2). An output is two W 1 devices, not one W 2, because W 1 and W 2 fall in different model bins (gain 2.24 to 2.48)", -300, -340, 0.25)
d.text(f"VCN: ICB into {P['NS']} series nfet W 0.5 L 20 (W 0.42 L 20 has a bad model bin at ss), lower devices at about 4.5 UT above saturation", -300, -310, 0.25)
d.text("Cascodes W/L 2 and 4, weak inversion: outputs hold down to 0.25 V", -300, -280, 0.25)
for i, pin in enumerate(DIST_PINS):
    d.port(i, pin)
d.text("master, diode taken at the cascode drain: 4 units for ISUM of 200 nA, each output 2 units", 0, -60, 0.3)
for k in range(2):
    d.mos("nfet", f"MNC{k}", 100 + 150 * k, 0, 4, 1, "ISUM", "VCN", "NM", "VSS")
for k in range(4):
    d.mos("nfet", f"MNM{k}", 100 + 150 * k, 150, 1, 20, "NM", "VBN", "VSS", "VSS")
d.res_m1("RTIE", 800, 0, "ISUM", "VBN")
d.text("metal tie, VBN to ISUM", 830, 0)
for k in range(8):
    x = 1100 + k * 300
    d.mos("nfet", f"MOC{k}", x, 0, 4, 1, f"IOUT{k}", "VCN", f"NO{k}", "VSS")
    if SPLIT:
        d.mos("nfet", f"MOM{k}A", x, 150, 1, 20, f"NO{k}", "VBN", "VSS", "VSS")
        d.mos("nfet", f"MOM{k}B", x, 250, 1, 20, f"NO{k}", "VBN", "VSS", "VSS")
    else:
        d.mos("nfet", f"MOM{k}", x, 150, 2, 20, f"NO{k}", "VBN", "VSS", "VSS")
d.text("VCN diode stack, fed by ICB", 0, 340, 0.3)
d.res_m1("RTIEC", 300, 400, "ICB", "VCN")
d.text("metal tie, VCN to ICB", 330, 400)
nodes = ["VCN"] + [f"NS{j}" for j in range(1, P["NS"])] + ["VSS"]
for j in range(P["NS"]):
    d.mos("nfet", f"MNS{j}", 100, 500 + j * 100, 0.5, 20, nodes[j], "VCN", nodes[j + 1], "VSS")
d.save(XSCHEM / "hb_dist.sch")
symbol(XSCHEM / "hb_dist.sym", DIST_PINS, "hb_dist")
