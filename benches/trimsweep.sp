* trimsweep: all 16 trim codes stepped in one transient
* ----------------------------------------------------------------------------
* The macro settles at code 0 for 200 us, then each code holds 100 us, so
* that a leg and ISUM have settled well before the window is read (failure
* F12). The trim pins switch with 10 ns edges through 10 kohm.
* Each code's mean output is read over the last 20 us of its window. The
* operating point at code 0 is written whole (hb_state.raw) for the
* working-state check, and the run prints its own temperature and supply,
* which the trim search reads back.

.include hopbias_bench.inc
.include nodeset.inc

vdd  VDD 0 dc {vdd}
rpd  PD 0 10k

* trim codes 0..15, windows of 100 us from 100 us,
* typed out by benches/gen/fixtures.py trimcodes
vt3  TS3 0 pwl(0 0 900u 0 900.01u {vdd})
vt2  TS2 0 pwl(0 0 500u 0 500.01u {vdd} 900u {vdd} 900.01u 0 1300u 0 1300.01u {vdd})
vt1  TS1 0 pwl(0 0 300u 0 300.01u {vdd} 500u {vdd} 500.01u 0 700u 0 700.01u {vdd} 900u {vdd} 900.01u
+   0 1100u 0 1100.01u {vdd} 1300u {vdd} 1300.01u 0 1500u 0 1500.01u {vdd})
vt0  TS0 0 pwl(0 0 200u 0 200.01u {vdd} 300u {vdd} 300.01u 0 400u 0 400.01u {vdd} 500u {vdd} 500.01u
+   0 600u 0 600.01u {vdd} 700u {vdd} 700.01u 0 800u 0 800.01u {vdd} 900u {vdd} 900.01u 0 1000u 0
+   1000.01u {vdd} 1100u {vdd} 1100.01u 0 1200u 0 1200.01u {vdd} 1300u {vdd} 1300.01u 0 1400u 0
+   1400.01u {vdd} 1500u {vdd} 1500.01u 0 1600u 0 1600.01u {vdd})
rt3  TS3 TRIM3 10k
rt2  TS2 TRIM2 10k
rt1  TS1 TRIM1 10k
rt0  TS0 TRIM0 10k

.control
set filetype=ascii
op
write hb_state.raw
let sim_temp_c = $temp
let sim_vdd_v = v(vdd)
print sim_temp_c sim_vdd_v
save all i(vm0) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7)
tran 1u 1700u
.include end_state.inc
let isum = i(vm0) + i(vm1) + i(vm2) + i(vm3) + i(vm4) + i(vm5) + i(vm6) + i(vm7)
echo "code imean" > codes.txt
let hb_k = 0
while hb_k < 16
  let hb_from = 180u + 100u * hb_k
  let hb_to = 200u + 100u * hb_k
  meas tran hb_avg avg isum from=$&hb_from to=$&hb_to
  let hb_mean = hb_avg / 8
  echo "$&hb_k $&hb_mean" >> codes.txt
  let hb_k = hb_k + 1
end
.endc
