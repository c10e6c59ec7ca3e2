* startup: from all nodes at zero with 1 us and 1 ms supply ramps
* ----------------------------------------------------------------------------
* The reference run starts at the working point, which is written whole
* (hb_state.raw) for the working-state check, and holds 1 ms. The two ramp
* runs start from the operating point at zero supply, where every node is at
* zero; uic is not used, since ngspice then starts nodes at their .nodeset
* values. They are read 2 ms after the ramp ends, together with the
* injector's sense node, which must show release. Each output's sink current
* is its load diode's current less its 2 pF's charging current: a 1 us ramp
* charges every load capacitor at about 3.6 uA through its own diode.

.include hopbias_bench.inc
.include trim_code.inc
.include nodeset.inc

vdd  VDD 0 pwl(0 {vdd} 1 {vdd})
rpd  PD 0 10k

.control
set wr_singlescale
set wr_vecnames
set filetype=ascii
op
write hb_state.raw
save all v(vdd) v(xtop.xstart.s) i(vm0) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7)
+    @cl0[i] @cl1[i] @cl2[i] @cl3[i] @cl4[i] @cl5[i] @cl6[i] @cl7[i]
tran 1u 1m
.include end_state.inc
wrdata startup_ref.txt i(vm0) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7)
let hb_vdd = v(vdd)[0]
set hb_supply = "$&hb_vdd"

alter @vdd[pwl] = [ 0 0 1e-6 $hb_supply 1 $hb_supply ]
tran 1u 2.001m
.include end_state.inc
let released = v(xtop.xstart.s) lt 0.5 * v(vdd)
let sink0 = i(vm0) - @cl0[i]
let sink1 = i(vm1) - @cl1[i]
let sink2 = i(vm2) - @cl2[i]
let sink3 = i(vm3) - @cl3[i]
let sink4 = i(vm4) - @cl4[i]
let sink5 = i(vm5) - @cl5[i]
let sink6 = i(vm6) - @cl6[i]
let sink7 = i(vm7) - @cl7[i]
wrdata startup_1u.txt released i(vm0) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7) sink0 sink1 sink2 sink3 sink4 sink5 sink6 sink7

alter @vdd[pwl] = [ 0 0 1e-3 $hb_supply 1 $hb_supply ]
tran 2u 3m
.include end_state.inc
let released = v(xtop.xstart.s) lt 0.5 * v(vdd)
let sink0 = i(vm0) - @cl0[i]
let sink1 = i(vm1) - @cl1[i]
let sink2 = i(vm2) - @cl2[i]
let sink3 = i(vm3) - @cl3[i]
let sink4 = i(vm4) - @cl4[i]
let sink5 = i(vm5) - @cl5[i]
let sink6 = i(vm6) - @cl6[i]
let sink7 = i(vm7) - @cl7[i]
wrdata startup_1m.txt released i(vm0) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7) sink0 sink1 sink2 sink3 sink4 sink5 sink6 sink7
.endc
