hb_core block bench: core supply current in the running macro
* ----------------------------------------------------------------------------
* hb_core_block.sp  core supply current in the running macro
* ----------------------------------------------------------------------------
* The core is the block under test; start-up, sum, power-down and
* distribution are the schematic leaves around it, wired as in the top cell
* with its wire loads, trim code 8 and PD low through 10 kohm. The supply
* ramps from zero in 10 us, so the start-up cell brings the core up. The
* core's VDD pin has a source of its own (vmc), and its current, averaged
* over 350 to 400 us, is the figure. A core that never starts leaves SP low,
* the start measure fails and the run is void. The outputs drive their
* diode loads on a supply apart. res_xhigh_po body TC restored.

.include $ROOT/benches/restore_tc.inc
.include $ROOT/build/xschem/hb_start.spice
.include $ROOT/build/xschem/hb_sum.spice
.include $ROOT/build/xschem/hb_pd.spice
.include $ROOT/build/xschem/hb_dist.spice
.option method=gear

* supplies: macro, core pin, loads
vdd   VDD  0   pwl(0 0 10u {vdd})
vmc   VDD  VDC 0
eld   VLD  0   VDD 0 1

* PD low and trim code 8, each through 10 kohm
rpd   PD    0     10k
et3   TS3   0     VDD 0 1
rt3   TS3   TRIM3 10k
rt2   TRIM2 0     10k
rt1   TRIM1 0     10k
rt0   TRIM0 0     10k

* blocks as in the top cell
xcore  VDC VSS VBPP VBPC VBNP VCD                          hb_core
xstart VDD VSS PDB VBPP VBNP                               hb_start
xsum   VDD VSS PDD VBPP VBPC TRIM3 TRIM2 TRIM1 TRIM0 ISUM ICB hb_sum
xpd    VDD VSS PD PDB PDD VBPP VBPC VBNP VCD VBN VCN       hb_pd
xdist  VSS ISUM ICB VBN VCN
+      IOUT0 IOUT1 IOUT2 IOUT3 IOUT4 IOUT5 IOUT6 IOUT7     hb_dist
vss   VSS 0 0

* wire loads of the top cell
cw_vbpp  VBPP VSS 30f
cw_vbpc  VBPC VSS 25f
cw_vbnp  VBNP VSS 10f
cw_vcd   VCD  VSS 5f
cw_isum  ISUM VSS 10f
cw_icb   ICB  VSS 10f
cw_vbn   VBN  VSS 40f
cw_vcn   VCN  VSS 40f
cw_pdb   PDB  VSS 20f
cw_pdd   PDD  VSS 20f

* output loads: diode pfet W 1 L 2 with 2 pF
xl0  IOUT0 IOUT0 VLD VLD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl1  IOUT1 IOUT1 VLD VLD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl2  IOUT2 IOUT2 VLD VLD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl3  IOUT3 IOUT3 VLD VLD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl4  IOUT4 IOUT4 VLD VLD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl5  IOUT5 IOUT5 VLD VLD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl6  IOUT6 IOUT6 VLD VLD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl7  IOUT7 IOUT7 VLD VLD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cl0  IOUT0 0 2p
cl1  IOUT1 0 2p
cl2  IOUT2 0 2p
cl3  IOUT3 0 2p
cl4  IOUT4 0 2p
cl5  IOUT5 0 2p
cl6  IOUT6 0 2p
cl7  IOUT7 0 2p

.control
set num_threads=1
save all v(VDD) i(vmc) v(xcore.sp) v(xcore.vx) v(VBPP) v(VBPC) v(VBNP) v(VCD)
tran 0.5u 400u
.include $ROOT/benches/end_state.inc
meas tran t_start_s when v(xcore.sp)=25m rise=1
meas tran icore_a avg i(vmc) from=350u to=400u
meas tran sp_v find v(xcore.sp) at=400u
meas tran vx_v find v(xcore.vx) at=400u
let t_start_us = t_start_s * 1e6
let icore_na = 1e9 * abs(icore_a) + 0 * t_start_s
print t_start_us sp_v vx_v
print icore_na
.endc
.end
