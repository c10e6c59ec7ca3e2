* pd: supply-pin current in power-down, two trim patterns, a decade tighter
* ----------------------------------------------------------------------------
* PD is high from the start and the supply ramps in 10 us from zero, where the
* operating point is every node at zero: from an operating point at full
* supply the clamp's reference string, which carries no current in power-down,
* was found at -7 kV (ff_hot, extracted hb_start). Trim codes 0000 and 1111
* leave every trim inverter output high and then low. Each pattern is read
* from a settled transient, then again with gmin, abstol and the node shunt
* (rshunt, 1e15 ohm in every run) a decade tighter.

.include hopbias_bench.inc
.include trim_code.inc

vdd  VDD 0 pwl(0 0 10u {vdd})
vpd  PDS 0 pwl(0 0 10u {vdd})
rpd  PDS PD 10k

.control
save all i(vdd)
foreach hb_code 0 1
  alter et3 gain = $hb_code
  alter et2 gain = $hb_code
  alter et1 gain = $hb_code
  alter et0 gain = $hb_code
  option gmin=1e-15 abstol=1e-16 rshunt=1e15
  tran 1u 300u
.include end_state.inc
  meas tran ipd_a avg i(vdd) from=200u to=300u
  let hb_a = -1e9 * ipd_a
  set hb_base = "$&hb_a"
  option gmin=1e-16 abstol=1e-17 rshunt=1e16
  tran 1u 300u
.include end_state.inc
  meas tran ipd_tight_a avg i(vdd) from=200u to=300u
  let ipd_na = $hb_base
  let ipd_tight_na = -1e9 * ipd_tight_a
  let ipd_shift_pct = 100 * abs(ipd_tight_na - ipd_na) / abs(ipd_na)
  echo "* trim pattern $hb_code$hb_code$hb_code$hb_code"
  print ipd_na ipd_tight_na ipd_shift_pct
end
.endc
