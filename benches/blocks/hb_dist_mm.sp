* ----------------------------------------------------------------------------
* hb_dist_mm.sp  seeded mismatch of output 7 against output 0
* ----------------------------------------------------------------------------
* Hand-run: make block B=hb_dist_mm CORNER=tt|ss (the _mm section of the kit
* follows from the name). hb_dist as in hb_dist_out.sp, ideal ISUM and ICB,
* the macro's loads. Each seed is one mismatch sample, read 1 ms into a
* transient from its operating point: dev is IOUT0 - IOUT7 over the mean of
* the eight, in percent.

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

xdist 0 ISUM ICB VBN VCN IOUT0 IOUT1 IOUT2 IOUT3 IOUT4 IOUT5 IOUT6 IOUT7 hb_dist

.control
set num_threads=1
let sim_temp_c = $temp
print sim_temp_c
let dev = vector(20)
let n = 0
foreach seed 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  setseed $seed
  reset
  tran 10u 1m
.include $ROOT/benches/end_state.inc
  let iout = vector(8)
  foreach k 0 1 2 3 4 5 6 7
    meas tran i_read find i(vm$k) at=1m
    let iout[$k] = -i_read
  end
  let dev[n] = 100 * (iout[0] - iout[7]) / mean(iout)
  let n = n + 1
end
let sigma_pair_pct = sqrt(mean(dev * dev) - mean(dev) * mean(dev))
let mean_pair_pct = mean(dev)
let max_pair_pct = vecmax(abs(dev))
print dev
print sigma_pair_pct mean_pair_pct max_pair_pct
.endc
.end
