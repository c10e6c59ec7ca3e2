#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# hb_dist_benches.py  types out the hb_dist output and mismatch benches
# ---------------------------------------------------------------------------
"""Writes benches/blocks/hb_dist_out.sp, hb_dist_out_ss.sp, hb_dist_out_ff.sp,
hb_dist_mm.sp and hb_dist_mm_ss.sp. Run: python3 benches/blocks/gen/hb_dist_benches.py"""
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
BENCHES = ROOT / "benches" / "blocks"
MARK = f"* Typed out by {Path(__file__).resolve().relative_to(ROOT).as_posix()}; edit the script, not this file"

CORNERS = {"": ("tt", 1.8, 27), "_ss": ("ss", 1.62, 0), "_ff": ("ff", 1.98, 70)}
LOAD = "w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145"
LOADS = "\n".join(f"vm{k} IOUT{k} N{k} 0\nxload{k} N{k} N{k} VDD VDD sky130_fd_pr__pfet_01v8 {LOAD}\ncload{k} N{k} 0 2p"
                  for k in range(8))


def deck(title, banner, corner, vsup, temp, control, extra=""):
    return f"""{title}
{MARK}
* ----------------------------------------------------------------------------
* {banner}
* ----------------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice {corner}
.include $ROOT/build/xschem/hb_dist.spice
.option gmin=1e-15 abstol=1e-16
.temp {temp}

* supply and the hb_sum currents
vdd   VDD 0 {vsup}
isum  VDD ISUM 200n
icb   VDD ICB  25n

* next stage: diode-connected pfet W 2 L 1 to VDD with 2 pF, sensed by vmK
{LOADS}
{extra}
xdist 0 ISUM ICB VBN VCN IOUT0 IOUT1 IOUT2 IOUT3 IOUT4 IOUT5 IOUT6 IOUT7 hb_dist

.control
set num_threads=1
{control}
.endc
.end
"""


READ = """let iout = vector(8)
foreach k 0 1 2 3 4 5 6 7
  meas tran i_read find i(vm$k) at=2m
  let iout[$k] = -i_read
end"""

MEASURE = f"""* settled transient from the operating point
tran 10u 2m
{READ}
meas tran vbn_v find v(VBN) at=2m
meas tran vcn_v find v(VCN) at=2m
meas tran vds_master find v(xdist.NM) at=2m
meas tran vds_out0 find v(xdist.NO0) at=2m
meas tran viout0_v find v(IOUT0) at=2m
let iout_na = iout * 1e9
let imean_na = mean(iout_na)
let imin_na = vecmin(iout_na)
let imax_na = vecmax(iout_na)
let gain = imean_na / 50
print iout_na[0] iout_na[1] iout_na[2] iout_na[3] iout_na[4] iout_na[5] iout_na[6] iout_na[7]
echo corner = CORNER
print imean_na imin_na imax_na gain
print vbn_v vcn_v vds_master vds_out0 viout0_v

* saturation margins
op
show m.xdist.xmnm.msky130_fd_pr__nfet_01v8 m.xdist.xmom0a.msky130_fd_pr__nfet_01v8 m.xdist.xmoc0.msky130_fd_pr__nfet_01v8 : vds vdsat vgs vth id

* compliance: IOUT7 forced from 0.2 to 1.6 V, its load left on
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
wrdata hb_dist_compliance_FILE.txt iout7_na"""

FORCE = """* compliance source on output 7, open until rforce is altered
vforce F 0 0.9
rforce N7 F 1e15
"""

for suffix, (corner, vsup, temp) in CORNERS.items():
    tag = f"{corner} {vsup} V {temp} C"
    control = MEASURE.replace("CORNER", tag).replace("FILE", corner)
    text = deck(f"hb_dist outputs, {tag}", f"hb_dist_out{suffix}.sp  eight sinks, rails and compliance",
                corner, vsup, temp, control, FORCE)
    (BENCHES / f"hb_dist_out{suffix}.sp").write_text(text)

# mismatch: tt_mm and ss_mm, seeded
SEEDS = list(range(1, 21))
for corner, vsup, temp in (("tt_mm", 1.8, 27), ("ss_mm", 1.62, 0)):
    control = f"""let dev = vector({len(SEEDS)})
let n = 0
foreach seed {' '.join(map(str, SEEDS))}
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
echo corner = {corner} {vsup} V {temp} C, {len(SEEDS)} seeds
print sigma_pair_pct mean_pair_pct max_pair_pct"""
    name = "hb_dist_mm.sp" if corner == "tt_mm" else "hb_dist_mm_ss.sp"
    text = deck(f"hb_dist output mismatch, {corner} {vsup} V {temp} C",
                f"{name}  seeded mismatch of IOUT7 against IOUT0", corner, vsup, temp, control)
    (BENCHES / name).write_text(text)
