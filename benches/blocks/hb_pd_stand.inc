* ----------------------------------------------------------------------------
* hb_pd_stand.inc  stand-ins for the rails that hb_pd switches and kicks
* ----------------------------------------------------------------------------
* hb_core's diodes fed by ideal currents that stop while hb_pd's rail PD (PDD)
* holds the rails, hb_dist's cascoded master and VCN stack, and capacitors for
* the rail loads. Currents are those of the macro at tt (IP 29.9 nA, IC
* 52.6 nA, ISUM 207 nA, ICB 26 nA).
* VBPP: a crude injector, on while PDB is high, stands in for hb_start: 1 uA
* until VBPP is 0.75 V below VDD, about the level where its detector clamps.
* VBPC: IC flows only as VCD rises from 0.4 to 0.6 V, as in the CTAT loop.
.subckt hb_pd_stand VDD VSS PDB PDD VBPP VBPC VBNP VCD VBN VCN
* VBPP: PTAT diode, 20 unit pfets W 2 L 5, IP
xpp1 VBPP VBPP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp2 VBPP VBPP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp3 VBPP VBPP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp4 VBPP VBPP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp5 VBPP VBPP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp6 VBPP VBPP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp7 VBPP VBPP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp8 VBPP VBPP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp9 VBPP VBPP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp10 VBPP VBPP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp11 VBPP VBPP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp12 VBPP VBPP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp13 VBPP VBPP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp14 VBPP VBPP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp15 VBPP VBPP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp16 VBPP VBPP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp17 VBPP VBPP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp18 VBPP VBPP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp19 VBPP VBPP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp20 VBPP VBPP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
bpp VBPP VSS i = {max(0, min(1, 1 - v(PDD, VSS)/v(VDD, VSS)))} * 29.9n
+   + {max(0, min(1, v(PDB, VSS)/v(VDD, VSS)))} * 1u/(1 + exp((v(VDD, VBPP) - 0.75)/0.01))
cpp VBPP VSS 0.5p
* VBPC: CTAT diode, 12 unit pfets W 2 L 5, IC once VCD is up (0.4 to 0.6 V)
xpc1 VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc2 VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc3 VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc4 VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc5 VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc6 VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc7 VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc8 VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc9 VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc10 VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc11 VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc12 VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
bpc VBPC VSS i = {max(0, min(1, 1 - v(PDD, VSS)/v(VDD, VSS)))} * 52.6n * max(0, min(1, (v(VCD, VSS) - 0.4)/0.2))
cpc VBPC VSS 1p
* VBNP: MN1, nfet diode W 4 L 4, IP
xnp VBNP VBNP VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
bnp VDD VBNP i = {max(0, min(1, 1 - v(PDD, VSS)/v(VDD, VSS)))} * 29.9n
cnp VBNP VSS 0.2p
* VCD: VGS5 + VGS6 as two nfet diodes, IP/2 from MP5, 0.3 pF
xcd1 VCD VCD VCDM VSS sky130_fd_pr__nfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcd2 VCDM VCDM VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
bcd VDD VCD i = {max(0, min(1, 1 - v(PDD, VSS)/v(VDD, VSS)))} * 15n
ccd VCD VSS 0.3p
* VBN: hb_dist's master, two W 4 L 1 cascodes over four W 1 L 20 units, ISUM, 2 pF of output gates
xmc1 VBN VCN VBNM VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc2 VBN VCN VBNM VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmm1 VBNM VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmm2 VBNM VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmm3 VBNM VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmm4 VBNM VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
bbn VDD VBN i = {max(0, min(1, 1 - v(PDD, VSS)/v(VDD, VSS)))} * 207n
cbn VBN VSS 2p
* VCN: hb_dist's stack, 5 nfets W 0.5 L 20, ICB, 0.5 pF of cascode gates
xcn1 VCN VCN VCN1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcn2 VCN1 VCN VCN2 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcn3 VCN2 VCN VCN3 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcn4 VCN3 VCN VCN4 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcn5 VCN4 VCN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
bcn VDD VCN i = {max(0, min(1, 1 - v(PDD, VSS)/v(VDD, VSS)))} * 26n
ccn VCN VSS 0.5p
.ends hb_pd_stand
