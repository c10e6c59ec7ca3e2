v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -130 100 -130 {}
L 4 100 -130 100 130 {}
L 4 100 130 -100 130 {}
L 4 -100 130 -100 -130 {}
T {@symname} -40 -150 0 0 0.3 0.3 {}
T {@name} -40 135 0 0 0.2 0.2 {}
L 7 -120 -100 -100 -100 {}
T {VDD} -95 -106 0 0 0.15 0.15 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=VDD dir=inout}
L 7 -120 -60 -100 -60 {}
T {VSS} -95 -66 0 0 0.15 0.15 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=VSS dir=inout}
L 7 -120 -20 -100 -20 {}
T {PD} -95 -26 0 0 0.15 0.15 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=PD dir=in}
L 7 -120 20 -100 20 {}
T {PDB} -95 14 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=PDB dir=out}
L 7 -120 60 -100 60 {}
T {PDD} -95 54 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=PDD dir=out}
L 7 100 -100 120 -100 {}
T {VBPP} 95 -106 0 1 0.15 0.15 {}
B 5 117.5 -102.5 122.5 -97.5 {name=VBPP dir=inout}
L 7 100 -67 120 -67 {}
T {VBPC} 95 -73 0 1 0.15 0.15 {}
B 5 117.5 -69.5 122.5 -64.5 {name=VBPC dir=inout}
L 7 100 -34 120 -34 {}
T {VBNP} 95 -40 0 1 0.15 0.15 {}
B 5 117.5 -36.5 122.5 -31.5 {name=VBNP dir=inout}
L 7 100 -1 120 -1 {}
T {VCD} 95 -7 0 1 0.15 0.15 {}
B 5 117.5 -3.5 122.5 1.5 {name=VCD dir=inout}
L 7 100 32 120 32 {}
T {VBN} 95 26 0 1 0.15 0.15 {}
B 5 117.5 29.5 122.5 34.5 {name=VBN dir=inout}
L 7 100 65 120 65 {}
T {VCN} 95 59 0 1 0.15 0.15 {}
B 5 117.5 62.5 122.5 67.5 {name=VCN dir=inout}
