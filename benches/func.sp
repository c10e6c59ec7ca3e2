* func: whole circuit from a supply ramp, code 8, mean of eight outputs
* ----------------------------------------------------------------------------
* The supply ramps from zero in 10 us, so the macro starts on its own injector.
* Outputs are the load-diode currents, averaged over the last 50 us.

.include hopbias_bench.inc
.include trim_code.inc

vdd  VDD 0 pwl(0 0 10u {vdd})
rpd  PD 0 10k

.control
save all i(vm0) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7)
tran 0.5u 400u
.include end_state.inc
meas tran i0 avg i(vm0) from=350u to=400u
meas tran i1 avg i(vm1) from=350u to=400u
meas tran i2 avg i(vm2) from=350u to=400u
meas tran i3 avg i(vm3) from=350u to=400u
meas tran i4 avg i(vm4) from=350u to=400u
meas tran i5 avg i(vm5) from=350u to=400u
meas tran i6 avg i(vm6) from=350u to=400u
meas tran i7 avg i(vm7) from=350u to=400u
let iall = vector(8)
let iall[0] = i0
let iall[1] = i1
let iall[2] = i2
let iall[3] = i3
let iall[4] = i4
let iall[5] = i5
let iall[6] = i6
let iall[7] = i7
let imean_na = 1e9 * mean(iall)
let imin_na = 1e9 * vecmin(iall)
let imax_na = 1e9 * vecmax(iall)
print imean_na imin_na imax_na
.endc
