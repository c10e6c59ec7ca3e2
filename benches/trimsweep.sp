* trimsweep: all 16 trim codes stepped in one transient
* ----------------------------------------------------------------------------
* The macro settles at code 0 for 140 us, then each code holds 40 us. The
* trim pins switch with 10 ns edges through 10 kohm. Each code's mean output
* is read over the last 10 us of its window; measure.py takes reach and steps.

.include hopbias_bench.inc
.include nodeset.inc

vdd  VDD 0 dc {vdd}
rpd  PD 0 10k

* trim codes 0..15, windows of 40 us from 100 us
vt3  TS3 0 pwl(0 0 420u 0 420.01u {vdd})
vt2  TS2 0 pwl(0 0 260u 0 260.01u {vdd} 420u {vdd} 420.01u 0 580u 0 580.01u {vdd})
vt1  TS1 0 pwl(0 0 180u 0 180.01u {vdd} 260u {vdd} 260.01u 0 340u 0 340.01u {vdd} 420u {vdd} 420.01u 0 500u 0 500.01u {vdd} 580u {vdd} 580.01u 0 660u 0 660.01u {vdd})
vt0  TS0 0 pwl(0 0 140u 0 140.01u {vdd} 180u {vdd} 180.01u 0 220u 0 220.01u {vdd} 260u {vdd} 260.01u 0 300u 0 300.01u {vdd} 340u {vdd} 340.01u 0 380u 0 380.01u {vdd} 420u {vdd} 420.01u 0 460u 0 460.01u {vdd} 500u {vdd} 500.01u 0 540u 0 540.01u {vdd} 580u {vdd} 580.01u 0 620u 0 620.01u {vdd} 660u {vdd} 660.01u 0 700u 0 700.01u {vdd})
rt3  TS3 TRIM3 10k
rt2  TS2 TRIM2 10k
rt1  TS1 TRIM1 10k
rt0  TS0 TRIM0 10k

.control
save i(vm0) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7)
tran 0.5u 740u
let isum = i(vm0) + i(vm1) + i(vm2) + i(vm3) + i(vm4) + i(vm5) + i(vm6) + i(vm7)
echo "code imean" > codes.txt
let hb_k = 0
while hb_k < 16
  let hb_from = 130u + 40u * hb_k
  let hb_to = 140u + 40u * hb_k
  meas tran hb_avg avg isum from=$&hb_from to=$&hb_to
  let hb_mean = hb_avg / 8
  echo "$&hb_k $&hb_mean" >> codes.txt
  let hb_k = hb_k + 1
end
.endc
