hb_sum trim mismatch, tt_mm 1.8 V 27 C
* Typed out by benches/blocks/gen/hb_sum_benches.py; edit the script, not this file
* ----------------------------------------------------------------------------
* hb_sum_mm.sp  seeded mismatch of the 7-to-8 step
* ----------------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include $ROOT/build/xschem/hb_sum.spice
.option gmin=1e-15 abstol=1e-16
.temp 27

* supply and power-down
vdd   VDD 0 1.8
vpdd  PDD 0 0

* core stand-in: hb_core's pfet diodes on ideal sinks
xdp0 VBPP VBPP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xdp1 VBPP VBPP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xdp2 VBPP VBPP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xdp3 VBPP VBPP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
ip    VBPP 0 dc 25n ac 0
xdc0 VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xdc1 VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xdc2 VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xdc3 VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xdc4 VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xdc5 VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
ic    VBPC 0 dc 40n ac 0

* trim pins, set for each code below
vtrim3 TRIM3 0 0
vtrim2 TRIM2 0 0
vtrim1 TRIM1 0 0
vtrim0 TRIM0 0 0

* loads: ISUM at the master's level, ICB at the VCN stack's level
vsum  ISUM 0 0.8
vcb   ICB  0 1.0

xsum VDD 0 PDD VBPP VBPC TRIM3 TRIM2 TRIM1 TRIM0 ISUM ICB hb_sum

.control
set num_threads=1
let code7 = vector(20)
let code8 = vector(20)
let n = 0
foreach seed 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  setseed $seed
  reset
  alter vtrim3 dc = 0
  alter vtrim2 dc = 1.8
  alter vtrim1 dc = 1.8
  alter vtrim0 dc = 1.8
  op
  let code7[$&n] = i(vsum) * 1e9
  alter vtrim3 dc = 1.8
  alter vtrim2 dc = 0
  alter vtrim1 dc = 0
  alter vtrim0 dc = 0
  op
  let code8[$&n] = i(vsum) * 1e9
  let n = n + 1
end
let step78 = 100 * (code8 - code7) / code8
let step78_mean_pct = mean(step78)
let step78_sigma_pct = sqrt(mean(step78 * step78) - mean(step78) * mean(step78))
let step78_max_pct = vecmax(step78)
let isum8_sigma_pct = 100 * sqrt(mean(code8 * code8) - mean(code8) * mean(code8)) / mean(code8)
echo corner = tt_mm 1.8 V 27 C, 20 seeds
print step78_mean_pct step78_sigma_pct step78_max_pct isum8_sigma_pct
.endc
.end
