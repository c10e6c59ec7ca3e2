v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -20 100 -20 100 260 -100 260 -100 -20 {}
T {@symname} -60 -50 0 0 0.3 0.3 {}
T {@name} -60 270 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VSS dir=inout}
L 4 -120 0 -100 0 {}
T {VSS} -95 -6 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=ISUM dir=inout}
L 4 -120 20 -100 20 {}
T {ISUM} -95 14 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=ICB dir=inout}
L 4 -120 40 -100 40 {}
T {ICB} -95 34 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=VBN dir=inout}
L 4 -120 60 -100 60 {}
T {VBN} -95 54 0 0 0.15 0.15 {}
B 5 -122.5 77.5 -117.5 82.5 {name=VCN dir=inout}
L 4 -120 80 -100 80 {}
T {VCN} -95 74 0 0 0.15 0.15 {}
B 5 -122.5 97.5 -117.5 102.5 {name=IOUT0 dir=inout}
L 4 -120 100 -100 100 {}
T {IOUT0} -95 94 0 0 0.15 0.15 {}
B 5 -122.5 117.5 -117.5 122.5 {name=IOUT1 dir=inout}
L 4 -120 120 -100 120 {}
T {IOUT1} -95 114 0 0 0.15 0.15 {}
B 5 -122.5 137.5 -117.5 142.5 {name=IOUT2 dir=inout}
L 4 -120 140 -100 140 {}
T {IOUT2} -95 134 0 0 0.15 0.15 {}
B 5 -122.5 157.5 -117.5 162.5 {name=IOUT3 dir=inout}
L 4 -120 160 -100 160 {}
T {IOUT3} -95 154 0 0 0.15 0.15 {}
B 5 -122.5 177.5 -117.5 182.5 {name=IOUT4 dir=inout}
L 4 -120 180 -100 180 {}
T {IOUT4} -95 174 0 0 0.15 0.15 {}
B 5 -122.5 197.5 -117.5 202.5 {name=IOUT5 dir=inout}
L 4 -120 200 -100 200 {}
T {IOUT5} -95 194 0 0 0.15 0.15 {}
B 5 -122.5 217.5 -117.5 222.5 {name=IOUT6 dir=inout}
L 4 -120 220 -100 220 {}
T {IOUT6} -95 214 0 0 0.15 0.15 {}
B 5 -122.5 237.5 -117.5 242.5 {name=IOUT7 dir=inout}
L 4 -120 240 -100 240 {}
T {IOUT7} -95 234 0 0 0.15 0.15 {}
