* mismatch: one mismatch sample at code 8, outputs 0 and 7
* ----------------------------------------------------------------------------
* The run starts at the working point and settles for 150 us; the row draws
* 30 samples with fixed seeds. The kit's mismatch models are asked for here.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include hopbias_bench.inc
.include trim_code.inc
.include nodeset.inc

vdd  VDD 0 dc {vdd}
rpd  PD 0 10k

.control
save i(vm0) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7)
tran 1u 150u
echo "output current" > outputs.txt
foreach hb_k 0 1 2 3 4 5 6 7
  meas tran hb_avg avg i(vm$hb_k) from=100u to=150u
  echo "$hb_k $&hb_avg" >> outputs.txt
end
.endc
