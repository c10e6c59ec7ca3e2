* ----------------------------------------------------------------------------
* hb_sum_trim.sp  hb_sum codes 0 to 15 on a core stand-in
* ----------------------------------------------------------------------------
* Hand-run: make block B=hb_sum_trim CORNER=tt|ss|ff (VDD, TEMP to move the
* point); the run's header brings the kit's section, .temp and .param vdd.
* hb_sum copies hb_core's diodes (hb_sum_stand.inc: 20 unit pfets W 2 L 5 on
* VBPP, 12 on VBPC), fed by ideal sinks of the core's IP and IC at tt, 27 C
* (29.9 and 52.6 nA), so ISUM at code 8 is 35 (IP/20 + IC/12), about 206 nA.
* ISUM is held at the hb_dist master's level (VBN, 0.63 V at tt) and ICB at
* the VCN stack's (0.77 V), with PDD low. One operating point a code: the
* legs hold no second state, while in a transient an off leg's drain creeps
* up to VDD for milliseconds. Then, at code 15, the capacitance and time
* constant that hb_sum and the diodes put on each rail.

.include $ROOT/build/xschem/hb_sum.spice
.include $ROOT/benches/blocks/hb_sum_stand.inc
.option gmin=1e-15 abstol=1e-16

* supply and power-down
vdd   VDD 0 {vdd}
vpdd  PDD 0 0

* core stand-in
xcs   VDD VBPP VBPC hb_sum_stand
ip    VBPP 0 dc 29.9n ac 0
ic    VBPC 0 dc 52.6n ac 0

* trim pins, set for each code below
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
let isum_code = vector(16)
let rails = vector(4)
let sim_temp_c = $temp
print sim_temp_c
op
let hb_v = v(VDD)
set hb_supply = "$&hb_v"
echo sim_vdd_v = $hb_supply

foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let code = $k
  let bit3 = floor(code / 8)
  let bit2 = floor(code / 4) - 2 * bit3
  let bit1 = floor(code / 2) - 4 * bit3 - 2 * bit2
  let bit0 = code - 8 * bit3 - 4 * bit2 - 2 * bit1
  let v3 = bit3 * $hb_supply
  let v2 = bit2 * $hb_supply
  let v1 = bit1 * $hb_supply
  let v0 = bit0 * $hb_supply
  alter vtrim3 dc = $&v3
  alter vtrim2 dc = $&v2
  alter vtrim1 dc = $&v1
  alter vtrim0 dc = $&v0
  op
  let isum_code[$k] = i(vsum)
  if $k = 8
    let rails[0] = i(vcb)
    let rails[1] = v(VBPP)
    let rails[2] = v(VBPC)
    let rails[3] = v(xsum.LEGB)
  end
end

* figures: reach and steps as shares of mid-scale (mean of codes 7 and 8)
let mid = (isum_code[7] + isum_code[8]) / 2
let steps = abs(isum_code[1,15] - isum_code[0,14])
let range_lo_pct = 100 * (1 - isum_code[0] / mid)
let range_hi_pct = 100 * (isum_code[15] / mid - 1)
let step_max_pct = 100 * vecmax(steps) / mid
let step_min_pct = 100 * vecmin(steps) / mid
let isum_na = isum_code * 1e9
let isum8_na = isum_code[8] * 1e9
let icb_na = rails[0] * 1e9
let vbpp_v = rails[1]
let vbpc_v = rails[2]
let vlegb_v = rails[3]
print isum_na
print isum8_na range_lo_pct range_hi_pct step_max_pct step_min_pct icb_na
print vbpp_v vbpc_v vlegb_v

* rail loading at code 15: capacitance and time constant at each diode
alter ip ac = 1
ac lin 1 10k 10k
let y = -1 / v(VBPP)
let c_vbpp_pf = imag(y) / (2 * pi * 1e4) * 1e12
let tau_vbpp_us = imag(y) / (2 * pi * 1e4) / real(y) * 1e6
print c_vbpp_pf tau_vbpp_us
alter ip ac = 0
alter ic ac = 1
ac lin 1 10k 10k
let y = -1 / v(VBPC)
let c_vbpc_pf = imag(y) / (2 * pi * 1e4) * 1e12
let tau_vbpc_us = imag(y) / (2 * pi * 1e4) / real(y) * 1e6
print c_vbpc_pf tau_vbpc_us
.endc
.end
