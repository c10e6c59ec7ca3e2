* ----------------------------------------------------------------------------
* hb_start_ramp.sp  hb_core and hb_start up from zero, two ramps
* ----------------------------------------------------------------------------
* Hand-run: make block B=hb_start_ramp CORNER=tt|ss|ff (VDD, TEMP to move the
* point); the run's header brings the kit's section, .temp and .param vdd.
* Three copies in one transient (uic, all nodes at zero but r's):
*   a: VDD ramp 1 us, read 2 ms after the ramp ends (2.001 ms)
*   b: VDD ramp 1 ms, read 2 ms after the ramp ends (3 ms)
*   r: reference, VDD steady, started near its working point (.ic, the
*      core's tt point: VBPP and VBPC 0.80 and 0.86 V below VDD)
* hb_start sits on its own VDD and VSS sources so both pin currents are read.
* PDB is tied to the ramped supply (running). IP is read in one of MP2's 20
* equal units and IC in one of MP6's 12 (no mismatch here). Pin currents are
* averaged over 0.1 ms: single points carry C dV/dt noise. res_xhigh_po body
* TC restored.

.include $ROOT/benches/restore_tc.inc
.include $ROOT/build/xschem/hb_core.spice
.include $ROOT/build/xschem/hb_start.spice
.option gmin=1e-15 abstol=1e-16

* a: 1 us ramp
vdda VDDA 0 pwl(0 0 1u {vdd})
vdsa VDSA 0 pwl(0 0 1u {vdd})
vssa VSSA 0 0
x1a  VDDA 0 VBPPA VBPCA VBNPA VCDA hb_core
x2a  VDSA VSSA VDSA VBPPA VBNPA hb_start
* b: 1 ms ramp
vddb VDDB 0 pwl(0 0 1m {vdd})
vdsb VDSB 0 pwl(0 0 1m {vdd})
vssb VSSB 0 0
x1b  VDDB 0 VBPPB VBPCB VBNPB VCDB hb_core
x2b  VDSB VSSB VDSB VBPPB VBNPB hb_start
* r: reference at the working point
vddr VDDR 0 {vdd}
x1r  VDDR 0 VBPPR VBPCR VBNPR VCDR hb_core
x2r  VDDR 0 VDDR VBPPR VBNPR hb_start
.ic v(VBPPR)={vdd-0.80} v(VBNPR)=0.46 v(VBPCR)={vdd-0.86} v(VCDR)=0.85 v(x1r.VX)=0.30 v(x1r.SP)=0.068
+ v(x1r.RP1)=0.057 v(x1r.RP2)=0.046 v(x1r.RP3)=0.034 v(x1r.RP4)=0.023 v(x1r.RP5)=0.011 v(VDDR)={vdd}
+ v(x2r.S)=0 v(x2r.SB)={vdd} v(x2r.INJ)=0

.save all v(x2a.S) v(x2b.S) v(x2r.S) v(VDDA) v(VDDB) i(vdsa) i(vssa) i(vdsb) i(vssb)
.save @m.x1a.xmp2_1.msky130_fd_pr__pfet_01v8[id] @m.x1a.xmp6_1.msky130_fd_pr__pfet_01v8[id]
.save @m.x1b.xmp2_1.msky130_fd_pr__pfet_01v8[id] @m.x1b.xmp6_1.msky130_fd_pr__pfet_01v8[id]
.save @m.x1r.xmp2_1.msky130_fd_pr__pfet_01v8[id] @m.x1r.xmp6_1.msky130_fd_pr__pfet_01v8[id]

.control
set hb_rails = ( vdda vddb vddr )
set num_threads=1
let sim_temp_c = $temp
print sim_temp_c
tran 0.2u 3m 0 5u uic
.include $ROOT/benches/end_state.inc
let ipa = abs(@m.x1a.xmp2_1.msky130_fd_pr__pfet_01v8[id]) * 20e9
let ica = abs(@m.x1a.xmp6_1.msky130_fd_pr__pfet_01v8[id]) * 12e9
let ipb = abs(@m.x1b.xmp2_1.msky130_fd_pr__pfet_01v8[id]) * 20e9
let icb = abs(@m.x1b.xmp6_1.msky130_fd_pr__pfet_01v8[id]) * 12e9
let ipr = abs(@m.x1r.xmp2_1.msky130_fd_pr__pfet_01v8[id]) * 20e9
let icr = abs(@m.x1r.xmp6_1.msky130_fd_pr__pfet_01v8[id]) * 12e9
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
