* ----------------------------------------------------------------------------
* hb_dist_out.sp  eight sinks, rails, saturation and compliance
* ----------------------------------------------------------------------------
* Hand-run: make block B=hb_dist_out CORNER=tt|ss|ff (VDD, TEMP to move the
* point); the run's header brings the kit's section, .temp and .param vdd.
* hb_sum's currents are ideal: ISUM of 200 nA (code 8) into the cascoded
* master of eight W 1 L 20 units, ICB of 26 nA (6 of hb_core's 12 VBPC
* units, IC 52.6 nA at tt) into the VCN stack. Each output is four units,
* half the master, so ratio, the mean output over ISUM / 2, reads 1. The
* loads are the macro's next stage as in benches/loads.inc: a diode pfet W 1
* L 2 to VDD with 2 pF, read by vmK. Read 2 ms into a transient from the
* operating point; then the master's, an output's and its cascode's margins,
* and the compliance of output 7 forced from 0.2 to 1.6 V (its load left
* on).

.include $ROOT/build/xschem/hb_dist.spice
.option gmin=1e-15 abstol=1e-16

* supply and the hb_sum currents
vdd   VDD 0 {vdd}
isum  VDD ISUM 200n
icb   VDD ICB  26n

* next stage, sensed by vmK
vm0    IOUT0 N0 0
xload0 N0 N0 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
cload0 N0 0 2p
vm1    IOUT1 N1 0
xload1 N1 N1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
cload1 N1 0 2p
vm2    IOUT2 N2 0
xload2 N2 N2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
cload2 N2 0 2p
vm3    IOUT3 N3 0
xload3 N3 N3 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
cload3 N3 0 2p
vm4    IOUT4 N4 0
xload4 N4 N4 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
cload4 N4 0 2p
vm5    IOUT5 N5 0
xload5 N5 N5 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
cload5 N5 0 2p
vm6    IOUT6 N6 0
xload6 N6 N6 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
cload6 N6 0 2p
vm7    IOUT7 N7 0
xload7 N7 N7 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
cload7 N7 0 2p

* compliance source on output 7, open until rforce is altered
vforce F 0 0.9
rforce N7 F 1e15

xdist 0 ISUM ICB VBN VCN IOUT0 IOUT1 IOUT2 IOUT3 IOUT4 IOUT5 IOUT6 IOUT7 hb_dist

.control
set num_threads=1
let sim_temp_c = $temp
print sim_temp_c
tran 10u 2m
.include $ROOT/benches/end_state.inc
let iout = vector(8)
foreach k 0 1 2 3 4 5 6 7
  meas tran i_read find i(vm$k) at=2m
  let iout[$k] = -i_read
end
meas tran sim_vdd_v find v(VDD) at=2m
meas tran vbn_v find v(VBN) at=2m
meas tran vcn_v find v(VCN) at=2m
meas tran vds_master find v(xdist.NM) at=2m
meas tran vds_out0 find v(xdist.NO0) at=2m
meas tran viout0_v find v(IOUT0) at=2m
let iout_na = iout * 1e9
let imean_na = mean(iout_na)
let imin_na = vecmin(iout_na)
let imax_na = vecmax(iout_na)
let ratio = imean_na / 100
print iout_na[0] iout_na[1] iout_na[2] iout_na[3] iout_na[4] iout_na[5] iout_na[6] iout_na[7]
print imean_na imin_na imax_na ratio
print vbn_v vcn_v vds_master vds_out0 viout0_v

* saturation margins: a master unit, output 0's lower unit and its cascode
op
show m.xdist.xmnm0.msky130_fd_pr__nfet_01v8 m.xdist.xmom0a.msky130_fd_pr__nfet_01v8 m.xdist.xmoc0.msky130_fd_pr__nfet_01v8 : vds vdsat vgs vth id

* compliance of output 7
alter rforce 1
dc vforce 0.2 1.6 0.01
let iout7_na = -i(vm7) * 1e9
meas dc i_at_0p9 find iout7_na at=0.9
meas dc i_at_0p35 find iout7_na at=0.35
meas dc i_at_0p25 find iout7_na at=0.25
meas dc i_at_1p6 find iout7_na at=1.6
let drop_0p35_pct = 100 * (1 - i_at_0p35 / i_at_0p9)
let drop_0p25_pct = 100 * (1 - i_at_0p25 / i_at_0p9)
let rise_1p6_pct = 100 * (i_at_1p6 / i_at_0p9 - 1)
print drop_0p35_pct drop_0p25_pct rise_1p6_pct
wrdata hb_dist_compliance.txt iout7_na
.endc
.end
