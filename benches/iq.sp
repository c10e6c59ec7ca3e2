* iq: supply-pin quiescent current, outputs excluded, settled transient
* ----------------------------------------------------------------------------
* The loads hang on their own supply (hopbias_bench.inc), so i(vdd) is the
* macro's own current: core, start-up, sum, master, PD logic.

.include hopbias_bench.inc
.include trim_code.inc

vdd  VDD 0 pwl(0 0 10u {vdd})
rpd  PD 0 10k

.control
save all i(vdd) i(vm0)
tran 0.5u 400u
.include end_state.inc
meas tran iq_a avg i(vdd) from=350u to=400u
meas tran iout0 avg i(vm0) from=350u to=400u
let iq_na = -1e9 * iq_a
let iout0_na = 1e9 * iout0
print iq_na iout0_na
.endc
