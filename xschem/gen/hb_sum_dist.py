#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# hb_sum_dist.py  types out the hb_sum and hb_dist schematics
# ---------------------------------------------------------------------------
"""Writes xschem/hb_sum.sch, hb_dist.sch and their symbols (regular arrays of kit devices).

With no arguments it writes the committed sizes:
    python3 xschem/gen/hb_sum_dist.py
is the same as
    python3 xschem/gen/hb_sum_dist.py 0.6 14.7 0.6 16.7 5 --lp2 17.4 --lp1 19.7
"""
import argparse

from cells import XSCHEM, mark

ap = argparse.ArgumentParser(description="types out hb_sum.sch and hb_dist.sch")
ap.add_argument("WP", type=float, nargs="?", default=0.6, help="PTAT device W in hb_sum")
ap.add_argument("LP4", type=float, nargs="?", default=14.7, help="PTAT 4-unit device L in hb_sum")
ap.add_argument("WC", type=float, nargs="?", default=0.6, help="CTAT device W in hb_sum")
ap.add_argument("LC", type=float, nargs="?", default=16.7, help="CTAT device L in hb_sum")
ap.add_argument("NS", type=int, nargs="?", default=5, help="series nfets in the hb_dist VCN stack")
ap.add_argument("--lp2", type=float, default=17.4, help="L of the 2-stack PTAT devices (leg 1)")
ap.add_argument("--lp1", type=float, default=19.7, help="L of the 4-stack PTAT devices (leg 0)")
ap.add_argument("--no-split", action="store_true", help="one W 2 device an output instead of two W 1")
args = ap.parse_args()
SPLIT = not args.no_split
P = dict(WP=args.WP, LP4=args.LP4, LP2=args.lp2, LP1=args.lp1, WC=args.WC, LC=args.LC, NS=args.NS)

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
s.text("Weight a is the L of the PTAT devices on VBPP (about 0.42 x IP at code 8), weight b the L of the CTAT devices on VBPC (about 0.99 x IC)", -300, -440, 0.25)
s.text("CTAT part: one device a unit. PTAT part: one device for 4 units; legs 0 and 1 use stacks whose L was set in", -300, -410, 0.25)
s.text("simulation to 1/4 and 1/2 of that device, because a stack of these devices is not L-additive. Retune all PTAT L together.", -300, -380, 0.25)
s.text("Base leg 28 units, trim legs 1, 2, 4, 8 units: s/B = 1/28, trim +-21.1 %, steps 2.8 %", -300, -350, 0.25)
s.text("Legs sized for rail wake, not matching. Keep W 0.6 and L 8 to 20: current scales as 1/L there, while narrower or shorter devices drift 30 % against the diodes over 0 to 70 C", -300, -320, 0.25)
for i, pin in enumerate(SUM_PINS):
    s.port(i, pin)

legs = [("B", 28, "VSS")] + [(str(i), 2 ** i, f"TRIMB{i}") for i in range(4)]
# PTAT part of each leg: (copies in parallel, devices in series, L)
PTAT = {"B": (7, 1, P["LP4"]), "3": (2, 1, P["LP4"]), "2": (1, 1, P["LP4"]),
        "1": (1, 2, P["LP2"]), "0": (1, 4, P["LP1"])}
y = 0
for leg, count, gate in legs:
    node = f"LEG{leg}"
    copies, series, length = PTAT[leg]
    s.text(f"leg {leg}: {count} unit(s); PTAT {copies} x ({series} in series, W {P['WP']} L {length}), CTAT {count} x (W {P['WC']} L {P['LC']})", 0, y - 60, 0.3)
    for c in range(copies):
        x = 100 + c * 150
        chain = ["VDD"] + [f"NP{leg}_{c}{chr(65 + j)}" for j in range(series - 1)] + [node]
        for j in range(series):
            s.mos("pfet", f"MPP{leg}_{c}{chr(65 + j)}", x, y + 100 * j, P["WP"], length, chain[j + 1], "VBPP", chain[j], "VDD")
    for u in range(count):
        x = 1300 + (u % 14) * 150
        yy = y + (u // 14) * 100
        s.mos("pfet", f"MPC{leg}_{u}", x, yy, P["WC"], P["LC"], node, "VBPC", "VDD", "VDD")
    sx = 3600
    s.mos("pfet", f"MSW{leg}", sx, y, 1, 1, "ISUM", gate, node, node)
    s.text("switch W 1 L 1, own nwell at its source: no body effect, low drop" if leg == "B" else "switch, on for TRIM = 1", sx + 60, y + 40)
    y += max(4, series, (count + 13) // 14) * 100 + 200

# TRIM inverters behind the PD header
y0 = y + 100
s.text("TRIM inverters and their header, L 1 for low leakage, header off in power-down", 0, y0 - 60, 0.3)
s.mos("pfet", "MHDR", 100, y0, 0.42, 1, "HDR", "PDD", "VDD", "VDD")
for i in range(4):
    x = 400 + i * 300
    s.mos("pfet", f"MIP{i}", x, y0, 0.42, 1, f"TRIMB{i}", f"TRIM{i}", "HDR", "VDD")
    s.mos("nfet", f"MIN{i}", x, y0 + 150, 0.42, 1, f"TRIMB{i}", f"TRIM{i}", "VSS", "VSS")

# cascode-bias leg
y1 = y0 + 400
s.text("cascode-bias leg, no switch: 4 copies of a VBPC diode device, ICB = 4/6 x IC", 0, y1 - 60, 0.3)
for k in range(4):
    s.mos("pfet", f"MCB{k}", 100 + k * 300, y1, 4, 4, "ICB", "VBPC", "VDD", "VDD")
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
d.text("master, diode taken at the cascode drain", 0, -60, 0.3)
d.mos("nfet", "MNC", 100, 0, 2, 1, "ISUM", "VCN", "NM", "VSS")
d.mos("nfet", "MNM", 100, 150, 1, 20, "NM", "VBN", "VSS", "VSS")
d.res_m1("RTIE", 300, 0, "ISUM", "VBN")
d.text("metal tie, VBN to ISUM", 330, 0)
for k in range(8):
    x = 600 + k * 300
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
