* mismatch: one mismatch sample at code 8, outputs 0 and 7
* ----------------------------------------------------------------------------
* The supply ramps from zero in 10 us, so each sample starts on its own
* injector, as the chip does. Started from an operating point, a sample can
* land on a false state that the transient keeps (outputs at 2 uA, RC's inner
* nodes at kilovolts), and which sample does so changes with any edit of the
* netlist. The outputs are read over 350 to 400 us, and every node is kept
* over that window (hb_state.raw) for the working-state check. The row draws
* 30 samples with fixed seeds; signoff supplies the models with mismatch and
* the seed of each sample, so the deck calls no kit library of its own.

.include hopbias_bench.inc
.include trim_code.inc

vdd  VDD 0 pwl(0 0 10u {vdd})
rpd  PD 0 10k

.control
set filetype=ascii
tran 1u 400u 350u
write hb_state.raw
echo "output current" > outputs.txt
foreach hb_k 0 1 2 3 4 5 6 7
  meas tran hb_avg avg i(vm$hb_k) from=350u to=400u
  echo "$hb_k $&hb_avg" >> outputs.txt
end
.endc
