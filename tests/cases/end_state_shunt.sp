end state case: a picoamp into a node held only by the node shunt
* ----------------------------------------------------------------------------
* end_state_shunt.sp  end-state check on a node beyond the rails
* ----------------------------------------------------------------------------
* 1 pA into a capacitor that only rshunt holds: 1e11 ohm keeps the node at
* 0.1 V (within the rails), 1e14 ohm lets it settle at 100 V (far beyond them).
* Typed by hand for tests/test_end_state.py.

vdd vdd 0 1.8
i1  0 a 1p
c1  a 0 1p

.control
setcs ROOT = $ROOT
save all
option rshunt=1e11
tran 10u 2m
.include $ROOT/benches/end_state.inc
echo "case: within passed"
option rshunt=1e14
tran 10u 2m
.include $ROOT/benches/end_state.inc
echo "case: beyond passed"
.endc
.end
