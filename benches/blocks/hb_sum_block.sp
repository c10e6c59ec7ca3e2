hb_sum block bench: trim reach and steps, fed from the core
* ----------------------------------------------------------------------------
* hb_sum_block.sp  trim reach and steps, codes 0 to 15 in one transient
* ----------------------------------------------------------------------------
* The sum is the block under test; core, start-up and distribution are the
* schematic leaves around it, wired as in the top cell with its wire loads,
* PDD low through 10 kohm (header on). ISUM, about 200 nA at code 8, runs
* into hb_dist's cascoded master (four W 1 L 20 units under two W 4 L 1
* cascodes), ICB into its VCN stack. The supply ramps from zero in 10 us
* and the start-up cell brings the core up. Code 0 holds until 200 us, then
* each code holds 100 us, the trim pins switching with 10 ns edges through
* 10 kohm; every leg is whole unit pfets on VBPP and VBPC, so a code
* settles in a few us. ISUM is read through vmi over the last 20 us of
* each window, and settle_pct is the largest move of any code's ISUM
* between the 20 us before that and its last 20 us, as a share of the
* mid-scale ISUM. Reach and steps are shares of the mid-scale ISUM (the
* mean of codes 7 and 8): reach_lo_pct is code 0 below it, reach_hi_pct
* code 15 above it, reach_min_pct the smaller of the two, step_max_pct the
* largest step between neighbouring codes, step_min_pct the smallest. A
* core that never starts leaves SP low, the start measure fails and the
* run is void. res_xhigh_po body TC restored in the core.

.include $ROOT/benches/restore_tc.inc
.include $ROOT/build/xschem/hb_core.spice
.include $ROOT/build/xschem/hb_start.spice
.include $ROOT/build/xschem/hb_dist.spice
.option method=gear

* supplies: macro, loads
vdd   VDD  0   pwl(0 0 10u {vdd})
eld   VLD  0   VDD 0 1
vss   VSS  0   0

* power-down released: PDB high, PDD low, each through 10 kohm
epdb  PDBS 0   VDD 0 1
rpdb  PDBS PDB 10k
rpdd  PDD  0   10k

* trim codes 0..15: code 0 until 200 us, then windows of 100 us
vt3  TS3 0 pwl(0 0 900u 0 900.01u {vdd})
vt2  TS2 0 pwl(0 0 500u 0 500.01u {vdd} 900u {vdd} 900.01u 0 1300u 0 1300.01u {vdd})
vt1  TS1 0 pwl(0 0 300u 0 300.01u {vdd} 500u {vdd} 500.01u 0 700u 0 700.01u {vdd} 900u {vdd} 900.01u
+   0 1100u 0 1100.01u {vdd} 1300u {vdd} 1300.01u 0 1500u 0 1500.01u {vdd})
vt0  TS0 0 pwl(0 0 200u 0 200.01u {vdd} 300u {vdd} 300.01u 0 400u 0 400.01u {vdd} 500u {vdd} 500.01u
+   0 600u 0 600.01u {vdd} 700u {vdd} 700.01u 0 800u 0 800.01u {vdd} 900u {vdd} 900.01u 0 1000u 0
+   1000.01u {vdd} 1100u {vdd} 1100.01u 0 1200u 0 1200.01u {vdd} 1300u {vdd} 1300.01u 0 1400u 0
+   1400.01u {vdd} 1500u {vdd} 1500.01u 0 1600u 0 1600.01u {vdd})
rt3  TS3 TRIM3 10k
rt2  TS2 TRIM2 10k
rt1  TS1 TRIM1 10k
rt0  TS0 TRIM0 10k

* blocks as in the top cell; ISUM read on its way to the master
xcore  VDD VSS VBPP VBPC VBNP VCD                            hb_core
xstart VDD VSS PDB VBPP VBNP                                 hb_start
xsum   VDD VSS PDD VBPP VBPC TRIM3 TRIM2 TRIM1 TRIM0 ISUM ICB hb_sum
vmi    ISUM ISUMD 0
xdist  VSS ISUMD ICB VBN VCN
+      IOUT0 IOUT1 IOUT2 IOUT3 IOUT4 IOUT5 IOUT6 IOUT7       hb_dist

* wire loads of the top cell
cw_vbpp  VBPP  VSS 30f
cw_vbpc  VBPC  VSS 25f
cw_vbnp  VBNP  VSS 10f
cw_vcd   VCD   VSS 5f
cw_isum  ISUMD VSS 10f
cw_icb   ICB   VSS 10f
cw_vbn   VBN   VSS 40f
cw_vcn   VCN   VSS 40f
cw_pdb   PDB   VSS 20f
cw_pdd   PDD   VSS 20f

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
save all v(VDD) i(vmi) v(xcore.sp)
tran 1u 1700u
.include $ROOT/benches/end_state.inc
meas tran t_start_s when v(xcore.sp)=25m rise=1

* ISUM of each code, its move before that, then the steps between neighbours
let isum_code = vector(16) * 0
let isum_prev = vector(16) * 0
let hb_k = 0
while hb_k < 16
  let hb_from = 180u + 100u * hb_k
  let hb_to = 200u + 100u * hb_k
  let hb_pfrom = 160u + 100u * hb_k
  meas tran hb_avg avg i(vmi) from=$&hb_from to=$&hb_to
  meas tran hb_pavg avg i(vmi) from=$&hb_pfrom to=$&hb_from
  let isum_code[$&hb_k] = abs(hb_avg)
  let isum_prev[$&hb_k] = abs(hb_pavg)
  let hb_k = hb_k + 1
end
let steps = vector(15) * 0
let hb_k = 0
while hb_k < 15
  let steps[$&hb_k] = abs(isum_code[$&hb_k + 1] - isum_code[$&hb_k])
  let hb_k = hb_k + 1
end
let mid_na = 1e9 * (isum_code[7] + isum_code[8]) / 2
let code0_na = 1e9 * isum_code[0]
let code8_na = 1e9 * isum_code[8]
let code15_na = 1e9 * isum_code[15]
let t_start_us = t_start_s * 1e6
let reach_lo_pct = 100 * (mid_na - code0_na) / mid_na + 0 * t_start_s
let reach_hi_pct = 100 * (code15_na - mid_na) / mid_na + 0 * t_start_s
let reach_min_pct = min(reach_lo_pct, reach_hi_pct)
let step_max_pct = 100 * vecmax(steps) / (mid_na * 1e-9) + 0 * t_start_s
let step_min_pct = 100 * vecmin(steps) / (mid_na * 1e-9) + 0 * t_start_s
let settle_pct = 100 * vecmax(abs(isum_code - isum_prev)) / (mid_na * 1e-9) + 0 * t_start_s
print t_start_us code0_na mid_na code8_na code15_na
print reach_lo_pct reach_hi_pct step_max_pct step_min_pct settle_pct
print reach_min_pct
.endc
.end
