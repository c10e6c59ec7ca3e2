* line: mean output at 1.62 and 1.98 V, code 8
* ----------------------------------------------------------------------------
* Both runs start at the working point; the supply is stepped here, at the
* corner's own process and temperature. Each operating point is written whole
* (hb_state_SUPPLY.raw) for the working-state check.

.include hopbias_bench.inc
.include trim_code.inc
.include nodeset.inc

vdd  VDD 0 dc {vdd}
rpd  PD 0 10k

.control
set filetype=ascii
echo "vdd imean" > line.txt
foreach hb_supply 1.62 1.98
  alter vdd dc = $hb_supply
  delete all
  op
  write hb_state_{$hb_supply}.raw
  save all i(vm0) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7)
  tran 1u 200u
.include end_state.inc
  let isum = i(vm0) + i(vm1) + i(vm2) + i(vm3) + i(vm4) + i(vm5) + i(vm6) + i(vm7)
  meas tran hb_avg avg isum from=150u to=200u
  let hb_mean = hb_avg / 8
  echo "$hb_supply $&hb_mean" >> line.txt
end
.endc
