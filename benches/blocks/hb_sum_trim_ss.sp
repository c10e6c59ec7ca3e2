hb_sum trim sweep, ss 1.62 V 0 C
* Typed out by benches/blocks/gen/hb_sum_benches.py; edit the script, not this file
* ----------------------------------------------------------------------------
* hb_sum_trim_ss.sp  hb_sum codes 0 to 15, ISUM and ICB
* ----------------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include $ROOT/build/xschem/hb_sum.spice
.option gmin=1e-15 abstol=1e-16
.temp 0

* supply and power-down
vdd   VDD 0 1.62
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

* One operating point a code. The legs hold no second state, while in a
* transient an off leg's drain creeps up to VDD for milliseconds.
let isum_code = vector(16)
let rails = vector(4)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let code = $k
  let bit3 = floor(code / 8)
  let bit2 = floor(code / 4) - 2 * bit3
  let bit1 = floor(code / 2) - 4 * bit3 - 2 * bit2
  let bit0 = code - 8 * bit3 - 4 * bit2 - 2 * bit1
  let v3 = bit3 * 1.62
  let v2 = bit2 * 1.62
  let v1 = bit1 * 1.62
  let v0 = bit0 * 1.62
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

* figures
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
print isum_na[0] isum_na[1] isum_na[2] isum_na[3] isum_na[4] isum_na[5] isum_na[6] isum_na[7] isum_na[8] isum_na[9] isum_na[10] isum_na[11] isum_na[12] isum_na[13] isum_na[14] isum_na[15]
echo corner = ss 1.62 V 0 C
print isum8_na range_lo_pct range_hi_pct step_max_pct step_min_pct icb_na
print vbpp_v vbpc_v vlegb_v


* rail loading at code 15: capacitance, conductance and time constant at each diode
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
