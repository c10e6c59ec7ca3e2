* ----------------------------------------------------------------------------
* hb_pd_kick.sp  hb_pd wake kick, its cases and its currents
* ----------------------------------------------------------------------------
* Hand-run: make block B=hb_pd_kick CORNER=tt|ss|ff (VDD, TEMP to move the
* point); the run's header brings the kit's section, .temp and .param vdd.
* Cases: a long PD then release at 20 us; PD pulses of 0.2, 1 and 5 us; PD
* again 4 us into a kick. PD drives the pin through 10 kohm with 20 ns
* edges, and every edge is read at half the supply. hb_pd sits on its own
* supply, the rails it switches and kicks on the stand-ins of hb_pd_stand.inc
* (the stand-ins of the signoff bench hb_pd_block.sp) on another.
* res_xhigh_po body TC restored on the timing resistors.

.include $ROOT/benches/restore_tc.inc
.include $ROOT/build/xschem/hb_pd.spice
.include $ROOT/benches/blocks/hb_pd_stand.inc
.option gmin=1e-15 abstol=1e-16

* hb_pd on its own supply, the stand-ins on another
vddp vddp 0 {vdd}
vdds vdds 0 {vdd}
vpd  pds 0 pwl(0 {vdd} 20u {vdd} 20.02u 0
+    120u 0 120.02u {vdd} 120.2u {vdd} 120.22u 0
+    160u 0 160.02u {vdd} 161u {vdd} 161.02u 0
+    200u 0 200.02u {vdd} 205u {vdd} 205.02u 0
+    240u 0 240.02u {vdd} 241u {vdd} 241.02u 0
+    244u 0 244.02u {vdd} 254u {vdd} 254.02u 0)
rpd  pds pd 10k
x1   vddp 0 pd pdb pdd vbpp vbpc vbnp vcd vbn vcn hb_pd
xs   vdds 0 pdb pdd vbpp vbpc vbnp vcd vbn vcn hb_pd_stand

.control
set hb_rails = ( vddp vdds )
set num_threads=1
let sim_temp_c = $temp
print sim_temp_c
save all v(vddp) v(pd) v(x1.kick) v(vbn) v(vcn) v(vbpc) v(vcd) v(vbpp) i(vddp)
tran 20n 280u 0 50n
.include $ROOT/benches/end_state.inc
let vhalf = v(vddp)[length(v(vddp)) - 1] / 2
* kick lengths: PD release (falling PD) to the kick's end
meas tran tk_long trig v(pd) val=$&vhalf fall=1 targ v(x1.kick) val=$&vhalf fall=1
meas tran tk_p200n trig v(pd) val=$&vhalf fall=2 targ v(x1.kick) val=$&vhalf fall=2
meas tran tk_p1u trig v(pd) val=$&vhalf fall=3 targ v(x1.kick) val=$&vhalf fall=3
meas tran tk_p5u trig v(pd) val=$&vhalf fall=4 targ v(x1.kick) val=$&vhalf fall=4
meas tran tk_before_mid trig v(pd) val=$&vhalf fall=5 targ v(pd) val=$&vhalf rise=5
meas tran tend_mid trig v(pd) val=$&vhalf rise=5 targ v(x1.kick) val=$&vhalf fall=5
meas tran tk_after_mid trig v(pd) val=$&vhalf fall=6 targ v(x1.kick) val=$&vhalf fall=6
* supply current of hb_pd alone: in PD, running, and over the first kick
meas tran ipd avg i(vddp) from=10u to=20u
meas tran irun avg i(vddp) from=100u to=120u
meas tran ikick_max min i(vddp) from=20u to=30u
meas tran ikick_avg avg i(vddp) from=20.1u to=27u
* rails at the end of the first kick and settled
let tke = tk_long + 20.01u
meas tran vbn_k find v(vbn) at=tke
meas tran vbn_f find v(vbn) at=119u
meas tran vcn_k find v(vcn) at=tke
meas tran vcn_f find v(vcn) at=119u
meas tran vbpc_k find v(vbpc) at=tke
meas tran vbpc_f find v(vbpc) at=119u
meas tran vcd_k find v(vcd) at=tke
meas tran vcd_f find v(vcd) at=119u
let tk_long_us = tk_long * 1e6
let tk_p200n_us = tk_p200n * 1e6
let tk_p1u_us = tk_p1u * 1e6
let tk_p5u_us = tk_p5u * 1e6
let tk_after_mid_us = tk_after_mid * 1e6
let tend_mid_ns = tend_mid * 1e9
let ipd_na = -ipd * 1e9
let irun_na = -irun * 1e9
let ikick_max_ua = -ikick_max * 1e6
let ikick_avg_ua = -ikick_avg * 1e6
print tk_long_us tk_p200n_us tk_p1u_us tk_p5u_us tk_after_mid_us tend_mid_ns
print ipd_na irun_na ikick_max_ua ikick_avg_ua
print vbn_k vbn_f vcn_k vcn_f vbpc_k vbpc_f vcd_k vcd_f
.endc
.end
