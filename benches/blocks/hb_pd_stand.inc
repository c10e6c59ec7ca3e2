* hb_pd_stand.sp  stand-ins for the rails that hb_pd switches and kicks
* hb_core's diodes fed by ideal currents that stop in power-down (gate g from PDB),
* hb_dist's master and VCN stack, and capacitors for the rail loads.
* VBPP: a crude injector (1 uA until VBPP is 0.45 V below VDD) stands in for hb_start.
* VBPC: IC flows only as VCD rises from 0.4 to 0.6 V, as in the CTAT loop.
.subckt hb_pd_stand VDD VSS PDB VBPP VBPC VBNP VCD VBN VCN
.param g_ad4=1.16 g_pd4=8.58
* VBPP: PTAT pfet diode 4 x W=4 L=4, 25 nA
xpp1 VBPP VBPP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 ad=g_ad4 as=g_ad4 pd=g_pd4 ps=g_pd4
xpp2 VBPP VBPP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 ad=g_ad4 as=g_ad4 pd=g_pd4 ps=g_pd4
xpp3 VBPP VBPP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 ad=g_ad4 as=g_ad4 pd=g_pd4 ps=g_pd4
xpp4 VBPP VBPP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 ad=g_ad4 as=g_ad4 pd=g_pd4 ps=g_pd4
bpp VBPP VSS i = {max(0, min(1, v(PDB, VSS)/v(VDD, VSS)))} * (25n + 1u/(1 + exp((v(VDD, VBPP) - 0.75)/0.01)))
cpp VBPP VSS 0.5p
* VBPC: CTAT pfet diode 6 x W=4 L=4, 40 nA once VCD is up (0.4 to 0.6 V)
xpc1 VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 ad=g_ad4 as=g_ad4 pd=g_pd4 ps=g_pd4
xpc2 VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 ad=g_ad4 as=g_ad4 pd=g_pd4 ps=g_pd4
xpc3 VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 ad=g_ad4 as=g_ad4 pd=g_pd4 ps=g_pd4
xpc4 VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 ad=g_ad4 as=g_ad4 pd=g_pd4 ps=g_pd4
xpc5 VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 ad=g_ad4 as=g_ad4 pd=g_pd4 ps=g_pd4
xpc6 VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 ad=g_ad4 as=g_ad4 pd=g_pd4 ps=g_pd4
bpc VBPC VSS i = {max(0, min(1, v(PDB, VSS)/v(VDD, VSS)))} * 40n * max(0, min(1, (v(VCD, VSS) - 0.4)/0.2))
cpc VBPC VSS 1p
* VBNP: PTAT nfet diode, 25 nA
xnp VBNP VBNP VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
bnp VDD VBNP i = {max(0, min(1, v(PDB, VSS)/v(VDD, VSS)))} * 25n
cnp VBNP VSS 0.2p
* VCD: VGS5 + VGS6 as two nfet diodes, 12 nA from a VBPP copy, 0.3 pF
xcd1 VCD VCD VCDM VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcd2 VCDM VCDM VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
bcd VDD VCD i = {max(0, min(1, v(PDB, VSS)/v(VDD, VSS)))} * 12n
ccd VCD VSS 0.3p
* VBN: hb_dist's cascoded master W=1 L=20, 50 nA, 2 pF of output gates
xmc VBN VCN VBNM VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmm VBNM VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
bbn VDD VBN i = {max(0, min(1, v(PDB, VSS)/v(VDD, VSS)))} * 50n
cbn VBN VSS 2p
* VCN: hb_dist's stack 4 x nfet W=0.5 L=20, 25 nA, 0.5 pF of cascode gates
xcn1 VCN VCN VCN1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcn2 VCN1 VCN VCN2 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcn3 VCN2 VCN VCN3 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcn4 VCN3 VCN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
bcn VDD VCN i = {max(0, min(1, v(PDB, VSS)/v(VDD, VSS)))} * 25n
ccn VCN VSS 0.5p
.ends hb_pd_stand
