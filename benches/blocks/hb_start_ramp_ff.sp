* ----------------------------------------------------------------------------
* hb_start_ramp_ff.sp  hb_core + hb_start from zero: 1 us and 1 ms ramps (ff, 1.98 V, 70 C)
* ----------------------------------------------------------------------------
* Three copies in one transient (uic, all nodes at zero):
*   a: VDD ramp 1 us, read 2 ms after the ramp ends (2.001 ms)
*   b: VDD ramp 1 ms, read 2 ms after the ramp ends (3 ms)
*   r: reference, VDD steady, core started at its working point (.ic)
* hb_start sits on its own VDD and VSS sources so both pin currents are read.
* PDB is tied to the ramped supply (running). res_xhigh_po body TC restored.
* Pin currents are averaged over 0.1 ms: single points carry C dV/dt noise.
* Run: make block B=hb_start_ramp_ff

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.include $ROOT/build/xschem/hb_core.spice
.include $ROOT/build/xschem/hb_start.spice
.option gmin=1e-15 abstol=1e-16
.param vsup=1.98

* a: 1 us ramp
vdda VDDA 0 pwl(0 0 1u {vsup})
vdsa VDSA 0 pwl(0 0 1u {vsup})
vssa VSSA 0 0
x1a VDDA 0 VBPPA VBPCA VBNPA VCDA hb_core
x2a VDSA VSSA VDSA VBPPA VBNPA hb_start
* b: 1 ms ramp
vddb VDDB 0 pwl(0 0 1m {vsup})
vdsb VDSB 0 pwl(0 0 1m {vsup})
vssb VSSB 0 0
x1b VDDB 0 VBPPB VBPCB VBNPB VCDB hb_core
x2b VDSB VSSB VDSB VBPPB VBNPB hb_start
* r: reference at the working point
vddr VDDR 0 {vsup}
x1r VDDR 0 VBPPR VBPCR VBNPR VCDR hb_core
x2r VDDR 0 VDDR VBPPR VBNPR hb_start
.ic v(VBPPR)={vsup-0.85} v(VBNPR)=0.45 v(VBPCR)={vsup-0.85} v(VCDR)=0.8 v(x1r.VX)=0.3 v(x1r.SP)=0.067
+ v(x1r.RP1)=0.054 v(x1r.RP2)=0.040 v(x1r.RP3)=0.027 v(x1r.RP4)=0.013 v(VDDR)={vsup} v(x2r.S)=0
+ v(x2r.SB)={vsup} v(x2r.INJ)=0

.save v(x2a.S) v(x2b.S) v(x2r.S) v(VDDA) v(VDDB) i(vdsa) i(vssa) i(vdsb) i(vssb)
.save @m.x1a.xmp2_1.msky130_fd_pr__pfet_01v8[id] @m.x1a.xmp6_1.msky130_fd_pr__pfet_01v8[id]
.save @m.x1b.xmp2_1.msky130_fd_pr__pfet_01v8[id] @m.x1b.xmp6_1.msky130_fd_pr__pfet_01v8[id]
.save @m.x1r.xmp2_1.msky130_fd_pr__pfet_01v8[id] @m.x1r.xmp6_1.msky130_fd_pr__pfet_01v8[id]

.control
set num_threads=1
listing e > hb_listing.txt
set hb_tc = ( `python3 $ROOT/tools/restore_tc.py hb_listing.txt ff` )
set hb_tc1 = $hb_tc[1]
set hb_tc2 = $hb_tc[2]
foreach hb_body $hb_tc[3-$#hb_tc]
  alter $hb_body tc1 = $hb_tc1
  alter $hb_body tc2 = $hb_tc2
end
echo restored_bodies = $#hb_tc
option temp=70
tran 0.2u 3m 0 5u uic
* IP: four equal MP2 units, IC: six equal MP6 units (no mismatch here)
let ipa = abs(@m.x1a.xmp2_1.msky130_fd_pr__pfet_01v8[id]) * 4e9
let ica = abs(@m.x1a.xmp6_1.msky130_fd_pr__pfet_01v8[id]) * 6e9
let ipb = abs(@m.x1b.xmp2_1.msky130_fd_pr__pfet_01v8[id]) * 4e9
let icb = abs(@m.x1b.xmp6_1.msky130_fd_pr__pfet_01v8[id]) * 6e9
let ipr = abs(@m.x1r.xmp2_1.msky130_fd_pr__pfet_01v8[id]) * 4e9
let icr = abs(@m.x1r.xmp6_1.msky130_fd_pr__pfet_01v8[id]) * 6e9
let idda = -i(vdsa) * 1e9
let issa = i(vssa) * 1e9
let iddb = -i(vdsb) * 1e9
let issb = i(vssb) * 1e9
meas tran ipa_na find ipa at=2.001m
meas tran ica_na find ica at=2.001m
meas tran sa_v find v(x2a.S) at=2.001m
meas tran idd_start_a_na avg idda from=1.9m to=2.0m
meas tran iss_start_a_na avg issa from=1.9m to=2.0m
meas tran ipb_na find ipb at=3m
meas tran icb_na find icb at=3m
meas tran sb_v find v(x2b.S) at=3m
meas tran idd_start_b_na avg iddb from=2.85m to=2.95m
meas tran iss_start_b_na avg issb from=2.85m to=2.95m
meas tran ipr_na find ipr at=3m
meas tran icr_na find icr at=3m
meas tran sr_v find v(x2r.S) at=3m
let ip_err_a_pct = (ipa_na / ipr_na - 1) * 100
let ic_err_a_pct = (ica_na / icr_na - 1) * 100
let ip_err_b_pct = (ipb_na / ipr_na - 1) * 100
let ic_err_b_pct = (icb_na / icr_na - 1) * 100
print ip_err_a_pct ic_err_a_pct ip_err_b_pct ic_err_b_pct
.endc
.end
