* tc_sweep: mean output at eight temperatures in one run (used by the tc bench)
* ----------------------------------------------------------------------------
* Each temperature starts from the working point and settles 200 us. The
* resistor TC restored by hopbias_bench.inc holds across the loop. Each
* operating point is written whole (hb_state_TEMP.raw) for the working-state
* check in tools/trim_bench.py.

.include hopbias_bench.inc
.include trim_code.inc
.include nodeset.inc

vdd  VDD 0 dc {vdd}
rpd  PD 0 10k

.control
set filetype=ascii
echo "temp imean" > temps.txt
foreach hb_temp 0 10 20 30 40 50 60 70
  option temp=$hb_temp
  delete all
  op
  write hb_state_{$hb_temp}.raw
  save all i(vm0) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7)
  tran 1u 200u
.include end_state.inc
  let isum = i(vm0) + i(vm1) + i(vm2) + i(vm3) + i(vm4) + i(vm5) + i(vm6) + i(vm7)
  meas tran hb_avg avg isum from=150u to=200u
  let hb_mean = hb_avg / 8
  echo "$hb_temp $&hb_mean" >> temps.txt
end
.endc
