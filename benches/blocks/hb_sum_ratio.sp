hb_sum block bench: each leg's current against its core diodes over 0 to 70 C
* ----------------------------------------------------------------------------
* hb_sum_ratio.sp  leg-to-diode ratios, flat over temperature
* ----------------------------------------------------------------------------
* Every leg is whole unit pfets copying the core's diodes, built from the
* same unit (W 2 L 5): MP2 (20 units) on VBPP, MP6 (12 units) on VBPC. A
* leg of n units on each rail should carry n/20 of IP plus n/12 of IC at
* any temperature; what departs from it is the legs' higher drain-source
* voltage (about 1 V against the diodes' VSG), and that departure should not
* move with temperature, or the trimmed output's TC bends.
* The blocks and loads are those of hb_sum_block.sp (core, start-up and
* distribution from their schematics, hb_sum as signoff gives it). At
* 0, 27 and 70 C in turn, the supply ramps and the core starts, code 0
* holds until 200 us, then codes 1, 2, 4 and 8 hold 100 us each. ISUM is
* averaged over the last 20 us of each window; a leg's current is its
* code's ISUM less code 0's; the base leg's is code 0's ISUM. IP and IC are
* the diode currents of the schematic core at the same instants. Each ratio
* is the leg's current over n/20 IP + n/12 IC (1 is an ideal copy):
* ratio_LEG_T. ratio_flat_pct is the largest spread (max - min over the
* three temperatures, as a share of the mean) of any leg's ratio.
* res_xhigh_po body TC restored in the core.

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

* trim codes 0, 1, 2, 4, 8: code 0 until 200 us, then windows of 100 us
vt0  TS0 0 pwl(0 0 200u 0 200.01u {vdd} 300u {vdd} 300.01u 0)
vt1  TS1 0 pwl(0 0 300u 0 300.01u {vdd} 400u {vdd} 400.01u 0)
vt2  TS2 0 pwl(0 0 400u 0 400.01u {vdd} 500u {vdd} 500.01u 0)
vt3  TS3 0 pwl(0 0 500u 0 500.01u {vdd})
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
save @m.xcore.xmp2_1.msky130_fd_pr__pfet_01v8[id] @m.xcore.xmp2_2.msky130_fd_pr__pfet_01v8[id] @m.xcore.xmp2_3.msky130_fd_pr__pfet_01v8[id] @m.xcore.xmp2_4.msky130_fd_pr__pfet_01v8[id]
save @m.xcore.xmp2_5.msky130_fd_pr__pfet_01v8[id] @m.xcore.xmp2_6.msky130_fd_pr__pfet_01v8[id] @m.xcore.xmp2_7.msky130_fd_pr__pfet_01v8[id] @m.xcore.xmp2_8.msky130_fd_pr__pfet_01v8[id]
save @m.xcore.xmp2_9.msky130_fd_pr__pfet_01v8[id] @m.xcore.xmp2_10.msky130_fd_pr__pfet_01v8[id] @m.xcore.xmp2_11.msky130_fd_pr__pfet_01v8[id] @m.xcore.xmp2_12.msky130_fd_pr__pfet_01v8[id]
save @m.xcore.xmp2_13.msky130_fd_pr__pfet_01v8[id] @m.xcore.xmp2_14.msky130_fd_pr__pfet_01v8[id] @m.xcore.xmp2_15.msky130_fd_pr__pfet_01v8[id] @m.xcore.xmp2_16.msky130_fd_pr__pfet_01v8[id]
save @m.xcore.xmp2_17.msky130_fd_pr__pfet_01v8[id] @m.xcore.xmp2_18.msky130_fd_pr__pfet_01v8[id] @m.xcore.xmp2_19.msky130_fd_pr__pfet_01v8[id] @m.xcore.xmp2_20.msky130_fd_pr__pfet_01v8[id]
save @m.xcore.xmp6_1.msky130_fd_pr__pfet_01v8[id] @m.xcore.xmp6_2.msky130_fd_pr__pfet_01v8[id] @m.xcore.xmp6_3.msky130_fd_pr__pfet_01v8[id] @m.xcore.xmp6_4.msky130_fd_pr__pfet_01v8[id]
save @m.xcore.xmp6_5.msky130_fd_pr__pfet_01v8[id] @m.xcore.xmp6_6.msky130_fd_pr__pfet_01v8[id] @m.xcore.xmp6_7.msky130_fd_pr__pfet_01v8[id] @m.xcore.xmp6_8.msky130_fd_pr__pfet_01v8[id]
save @m.xcore.xmp6_9.msky130_fd_pr__pfet_01v8[id] @m.xcore.xmp6_10.msky130_fd_pr__pfet_01v8[id] @m.xcore.xmp6_11.msky130_fd_pr__pfet_01v8[id] @m.xcore.xmp6_12.msky130_fd_pr__pfet_01v8[id]
* leg units on each rail: base, leg 0, 1, 2, 3
let units = vector(5)
let units[0] = 27
let units[1] = 1
let units[2] = 2
let units[3] = 4
let units[4] = 8
let ratios = vector(15) * 0
let hb_j = 0
foreach hb_t 0 27 70
  option temp=$hb_t
  tran 1u 600u
.include $ROOT/benches/end_state.inc
  meas tran t_start_s when v(xcore.sp)=25m rise=1
  let hb_ip = 0 * time
  let hb_ip = hb_ip + abs(@m.xcore.xmp2_1.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xmp2_2.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xmp2_3.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xmp2_4.msky130_fd_pr__pfet_01v8[id])
  let hb_ip = hb_ip + abs(@m.xcore.xmp2_5.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xmp2_6.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xmp2_7.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xmp2_8.msky130_fd_pr__pfet_01v8[id])
  let hb_ip = hb_ip + abs(@m.xcore.xmp2_9.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xmp2_10.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xmp2_11.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xmp2_12.msky130_fd_pr__pfet_01v8[id])
  let hb_ip = hb_ip + abs(@m.xcore.xmp2_13.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xmp2_14.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xmp2_15.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xmp2_16.msky130_fd_pr__pfet_01v8[id])
  let hb_ip = hb_ip + abs(@m.xcore.xmp2_17.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xmp2_18.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xmp2_19.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xmp2_20.msky130_fd_pr__pfet_01v8[id])
  let hb_ic = 0 * time
  let hb_ic = hb_ic + abs(@m.xcore.xmp6_1.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xmp6_2.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xmp6_3.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xmp6_4.msky130_fd_pr__pfet_01v8[id])
  let hb_ic = hb_ic + abs(@m.xcore.xmp6_5.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xmp6_6.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xmp6_7.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xmp6_8.msky130_fd_pr__pfet_01v8[id])
  let hb_ic = hb_ic + abs(@m.xcore.xmp6_9.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xmp6_10.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xmp6_11.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xmp6_12.msky130_fd_pr__pfet_01v8[id])
  let isum = vector(5) * 0
  let ipd = vector(5) * 0
  let icd = vector(5) * 0
  let hb_k = 0
  while hb_k < 5
    let hb_from = 180u + 100u * hb_k
    let hb_to = 200u + 100u * hb_k
    meas tran hb_avg avg i(vmi) from=$&hb_from to=$&hb_to
    let isum[$&hb_k] = abs(hb_avg)
    meas tran hb_ipa avg hb_ip from=$&hb_from to=$&hb_to
    meas tran hb_ica avg hb_ic from=$&hb_from to=$&hb_to
    let ipd[$&hb_k] = hb_ipa
    let icd[$&hb_k] = hb_ica
    let hb_k = hb_k + 1
  end
  let hb_k = 0
  while hb_k < 5
    let hb_leg = isum[$&hb_k] - isum[0] * (hb_k gt 0)
    let hb_ideal = units[$&hb_k] * (ipd[$&hb_k] / 20 + icd[$&hb_k] / 12)
    let ratios[$&hb_j * 5 + $&hb_k] = hb_leg / hb_ideal
    let hb_k = hb_k + 1
  end
  let hb_j = hb_j + 1
end
let ratio_base_0 = ratios[0]
let ratio_base_27 = ratios[5]
let ratio_base_70 = ratios[10]
let ratio_leg0_27 = ratios[6]
let ratio_leg1_27 = ratios[7]
let ratio_leg2_27 = ratios[8]
let ratio_leg3_27 = ratios[9]
let flat = vector(5) * 0
let hb_k = 0
while hb_k < 5
  let hb_a = ratios[$&hb_k]
  let hb_b = ratios[$&hb_k + 5]
  let hb_c = ratios[$&hb_k + 10]
  let hb_hi = max(max(hb_a, hb_b), hb_c)
  let hb_lo = min(min(hb_a, hb_b), hb_c)
  let flat[$&hb_k] = 100 * (hb_hi - hb_lo) / ((hb_a + hb_b + hb_c) / 3)
  let hb_k = hb_k + 1
end
let ratio_flat_pct = vecmax(flat) + 0 * t_start_s
print ratios
print flat
print ratio_base_0 ratio_base_27 ratio_base_70
print ratio_leg0_27 ratio_leg1_27 ratio_leg2_27 ratio_leg3_27
print ratio_flat_pct
.endc
.end
