hb_dist output mismatch, tt_mm 1.8 V 27 C
* Typed out by benches/blocks/gen/hb_dist_benches.py; edit the script, not this file
* ----------------------------------------------------------------------------
* hb_dist_mm.sp  seeded mismatch of IOUT7 against IOUT0
* ----------------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include $ROOT/build/xschem/hb_dist.spice
.option gmin=1e-15 abstol=1e-16
.temp 27

* supply and the hb_sum currents
vdd   VDD 0 1.8
isum  VDD ISUM 200n
icb   VDD ICB  25n

* next stage: diode-connected pfet W 2 L 1 to VDD with 2 pF, sensed by vmK
vm0 IOUT0 N0 0
xload0 N0 N0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
cload0 N0 0 2p
vm1 IOUT1 N1 0
xload1 N1 N1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
cload1 N1 0 2p
vm2 IOUT2 N2 0
xload2 N2 N2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
cload2 N2 0 2p
vm3 IOUT3 N3 0
xload3 N3 N3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
cload3 N3 0 2p
vm4 IOUT4 N4 0
xload4 N4 N4 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
cload4 N4 0 2p
vm5 IOUT5 N5 0
xload5 N5 N5 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
cload5 N5 0 2p
vm6 IOUT6 N6 0
xload6 N6 N6 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
cload6 N6 0 2p
vm7 IOUT7 N7 0
xload7 N7 N7 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
cload7 N7 0 2p

xdist 0 ISUM ICB VBN VCN IOUT0 IOUT1 IOUT2 IOUT3 IOUT4 IOUT5 IOUT6 IOUT7 hb_dist

.control
set num_threads=1
let dev = vector(20)
let n = 0
foreach seed 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  setseed $seed
  reset
  tran 10u 1m
  meas tran i0 find i(vm0) at=1m
  meas tran i7 find i(vm7) at=1m
  let iout = vector(8)
  foreach k 0 1 2 3 4 5 6 7
    meas tran i_read find i(vm$k) at=1m
    let iout[$k] = -i_read
  end
  let dev[n] = 100 * (i0 - i7) / mean(iout)
  let n = n + 1
end
let sigma_pair_pct = sqrt(mean(dev * dev) - mean(dev) * mean(dev))
let mean_pair_pct = mean(dev)
let max_pair_pct = vecmax(abs(dev))
echo corner = tt_mm 1.8 V 27 C, 20 seeds
print sigma_pair_pct mean_pair_pct max_pair_pct
.endc
.end
