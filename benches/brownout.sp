* brownout: recovery after the supply drops for 50 us and returns
* ----------------------------------------------------------------------------
* brownout.sp  outputs after a supply drop to 0, 0.5 and 1 V
* ----------------------------------------------------------------------------
* The reference run starts at the working point, which is written whole
* (hb_state.raw) for the working-state check, and gives each output's final
* value. Each drop run starts there too: at 20 us the supply falls in 1 us
* to the drop level, holds 50 us, returns in 1 us, and the outputs are kept
* for 400 us after. A record for the datasheet, not a sign-off bench.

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
save all v(vdd) i(vm0) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7)
tran 1u 300u
.include end_state.inc
wrdata brownout_ref.txt i(vm0) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7)
let hb_vdd = v(vdd)[0]
set hb_supply = "$&hb_vdd"
foreach hb_level 0 0.5 1.0
  alter @vdd[pwl] = [ 0 $hb_supply 20e-6 $hb_supply 21e-6 $hb_level 71e-6 $hb_level 72e-6 $hb_supply 1 $hb_supply ]
  tran 0.2u 472u 0 0.1u
.include end_state.inc
  wrdata brownout_{$hb_level}.txt v(vdd) i(vm0) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7)
end
.endc
