* ----------------------------------------------------------------------------
* hb_sum_mm.sp  seeded mismatch of the 7-to-8 step
* ----------------------------------------------------------------------------
* Hand-run: make block B=hb_sum_mm CORNER=tt|ss|ff (the _mm section of the
* kit follows from the name). hb_sum on the core stand-in of hb_sum_trim.sp,
* every diode and leg unit its own instance. Each seed is one mismatch
* sample: ISUM at code 7 and at code 8 from one operating point each, the
* step between them as a share of code 8, and the spread of code 8 itself.

.include $ROOT/build/xschem/hb_sum.spice
.include $ROOT/benches/blocks/hb_sum_stand.inc
.option gmin=1e-15 abstol=1e-16

* supply and power-down
vdd   VDD 0 {vdd}
vpdd  PDD 0 0

* core stand-in
xcs   VDD VBPP VBPC hb_sum_stand
ip    VBPP 0 dc 29.9n
ic    VBPC 0 dc 52.6n

* trim pins, set for codes 7 and 8 below
vtrim3 TRIM3 0 0
vtrim2 TRIM2 0 0
vtrim1 TRIM1 0 0
vtrim0 TRIM0 0 0

* loads at the levels of hb_dist's master and VCN stack
vsum  ISUM 0 0.63
vcb   ICB  0 0.77

xsum VDD 0 PDD VBPP VBPC TRIM3 TRIM2 TRIM1 TRIM0 ISUM ICB hb_sum

.control
set num_threads=1
* vectors made before the first analysis live in the const plot, seen by all
let code7 = vector(20)
let code8 = vector(20)
let n = 0
let sim_temp_c = $temp
print sim_temp_c
op
let hb_v = v(VDD)
set hb_supply = "$&hb_v"
echo sim_vdd_v = $hb_supply
foreach seed 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  setseed $seed
  reset
  alter vtrim3 dc = 0
  alter vtrim2 dc = $hb_supply
  alter vtrim1 dc = $hb_supply
  alter vtrim0 dc = $hb_supply
  op
  let code7[$&n] = i(vsum) * 1e9
  alter vtrim3 dc = $hb_supply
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
print step78
print step78_mean_pct step78_sigma_pct step78_max_pct isum8_sigma_pct
.endc
.end
