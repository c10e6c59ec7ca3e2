#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# hb_sum_benches.py  types out the hb_sum trim and mismatch benches
# ---------------------------------------------------------------------------
"""Writes benches/blocks/hb_sum_trim.sp, hb_sum_trim_ss.sp, hb_sum_trim_ff.sp and
hb_sum_mm.sp. Run: python3 benches/blocks/gen/hb_sum_benches.py"""
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
BENCHES = ROOT / "benches" / "blocks"
MARK = f"* Typed out by {Path(__file__).resolve().relative_to(ROOT).as_posix()}; edit the script, not this file"

CORNERS = {"": ("tt", 1.8, 27), "_ss": ("ss", 1.62, 0), "_ff": ("ff", 1.98, 70)}
JUNC = "ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725"

decks = {}
for suffix, (corner, vsup, temp) in CORNERS.items():
    name = f"hb_sum_trim{suffix}.sp"
    diodes_p = "\n".join(f"xdp{k} VBPP VBPP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 {JUNC}" for k in range(4))
    diodes_c = "\n".join(f"xdc{k} VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 {JUNC}" for k in range(6))
    prints = " ".join(f"isum_na[{k}]" for k in range(16))
    text = f"""hb_sum trim sweep, {corner} {vsup} V {temp} C
{MARK}
* ----------------------------------------------------------------------------
* {name}  hb_sum codes 0 to 15, ISUM and ICB
* ----------------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice {corner}
.include $ROOT/build/xschem/hb_sum.spice
.option gmin=1e-15 abstol=1e-16
.temp {temp}

* supply and power-down
vdd   VDD 0 {vsup}
vpdd  PDD 0 0

* core stand-in: hb_core's pfet diodes on ideal sinks
{diodes_p}
ip    VBPP 0 dc 25n ac 0
{diodes_c}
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
  let v3 = bit3 * {vsup}
  let v2 = bit2 * {vsup}
  let v1 = bit1 * {vsup}
  let v0 = bit0 * {vsup}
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
print {prints}
echo corner = {corner} {vsup} V {temp} C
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
"""
    (BENCHES / name).write_text(text)
    decks[name] = text

# mismatch of the 7-to-8 step and of code 8, tt_mm, seeded
SEEDS = " ".join(str(k) for k in range(1, 21))
body = decks["hb_sum_trim.sp"]
head = body[:body.index(".control")]
head = head.replace("hb_sum trim sweep, tt 1.8 V 27 C", "hb_sum trim mismatch, tt_mm 1.8 V 27 C")
head = head.replace("hb_sum_trim.sp  hb_sum codes 0 to 15, ISUM and ICB", "hb_sum_mm.sp  seeded mismatch of the 7-to-8 step")
head = head.replace("sky130.lib.spice tt", "sky130.lib.spice tt_mm")
control = f""".control
set num_threads=1
let code7 = vector(20)
let code8 = vector(20)
let n = 0
foreach seed {SEEDS}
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
"""
(BENCHES / "hb_sum_mm.sp").write_text(head + control)
