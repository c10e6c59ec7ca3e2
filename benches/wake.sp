* wake: release after long and short power-down, and PD again mid-kick
* ----------------------------------------------------------------------------
* The run starts in power-down (its operating point is the state after an
* endless one), releases at 20 us, then takes PD pulses of 0.2, 1 and 5 us, a
* release that PD interrupts 4 us into the kick, and glitches of 5, 10, 15, 20
* and 50 ns with 1 ns edges, 100 us apart. The supply current of the first
* 50 us after the first release, beyond the reference run's steady current,
* is the wake's charge. A second run from the working point, PD low, gives
* each output's final value and the steady current; its operating point is
* written whole (hb_state.raw) for the working-state check. measure.py finds
* each release that PD then leaves low for 50 us or more.
* The release run limits its step to 0.1 us: at the kick's falling edge after
* the interrupted release (ss, res low, 70 C, 1.62 V), Gear otherwise jumped
* to a false solution with SP at 810 V and every output at 719 nA.

.include hopbias_bench.inc
.include trim_code.inc
.include nodeset.inc

vdd  VDD 0 dc {vdd}
vpd  PDS 0 pwl(0 {vdd} 20u {vdd} 20.01u 0
+              170u 0 170.01u {vdd} 170.2u {vdd} 170.21u 0
+              320u 0 320.01u {vdd} 321u {vdd} 321.01u 0
+              470u 0 470.01u {vdd} 475u {vdd} 475.01u 0
+              620u 0 620.01u {vdd} 640u {vdd} 640.01u 0
+              644u 0 644.01u {vdd} 645u {vdd} 645.01u 0
+              800u 0 800.001u {vdd} 800.006u {vdd} 800.007u 0
+              900u 0 900.001u {vdd} 900.011u {vdd} 900.012u 0
+              1000u 0 1000.001u {vdd} 1000.016u {vdd} 1000.017u 0
+              1100u 0 1100.001u {vdd} 1100.021u {vdd} 1100.022u 0
+              1200u 0 1200.001u {vdd} 1200.051u {vdd} 1200.052u 0)
rpd  PDS PD 10k

.control
set wr_singlescale
set wr_vecnames
save all v(pd) v(vdd) i(vdd) i(vm0) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7)
tran 0.2u 1300u 0 0.1u
.include end_state.inc
wrdata wake.txt v(pd) v(vdd) i(vdd) i(vm0) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7)
alter @vpd[pwl] = [ 0 0 1 0 ]
set filetype=ascii
delete all
op
write hb_state.raw
save all i(vdd) i(vm0) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7)
tran 0.5u 300u
.include end_state.inc
wrdata wake_ref.txt i(vdd) i(vm0) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7)
.endc
