* hb_pd_kick.sp  hb_pd wake kick and currents at tt, 1.8 V, 27 C
* Run: make block B=hb_pd_kick
* Cases: long PD then release; PD pulses of 0.2, 1 and 5 us; PD again mid-kick.
* PD drives the pin through 10 kohm with 20 ns edges. Stand-ins: hb_pd_stand.inc.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/build/xschem/hb_pd.spice
.include $ROOT/benches/blocks/hb_pd_stand.inc
.option gmin=1e-15 abstol=1e-16
.temp 27
.param vsup=1.8
* hb_pd on its own supply, the stand-ins on another
vddp vddp 0 {vsup}
vdds vdds 0 {vsup}
vpd pds 0 pwl(0 {vsup} 20u {vsup} 20.02u 0
+ 120u 0 120.02u {vsup} 120.2u {vsup} 120.22u 0
+ 160u 0 160.02u {vsup} 161u {vsup} 161.02u 0
+ 200u 0 200.02u {vsup} 205u {vsup} 205.02u 0
+ 240u 0 240.02u {vsup} 241u {vsup} 241.02u 0
+ 244u 0 244.02u {vsup} 254u {vsup} 254.02u 0)
rpd pds pd 10k
x1 vddp 0 pd pdb pdd vbpp vbpc vbnp vcd vbn vcn hb_pd
xs vdds 0 pdb vbpp vbpc vbnp vcd vbn vcn hb_pd_stand
.control
set num_threads=1
listing e > hb_listing.txt
set hb_tc = ( `python3 $ROOT/tools/restore_tc.py hb_listing.txt tt` )
set hb_tc1 = $hb_tc[1]
set hb_tc2 = $hb_tc[2]
foreach hb_body $hb_tc[3-$#hb_tc]
  alter $hb_body tc1 = $hb_tc1
  alter $hb_body tc2 = $hb_tc2
end
save v(pd) v(x1.kick) v(vbn) v(vcn) v(vbpc) v(vcd) v(vbpp) i(vddp)
tran 20n 280u 0 50n
* kick lengths: PD release (falling PD) to the kick's end
meas tran tk_long trig v(pd) val=0.9 fall=1 targ v(x1.kick) val=0.9 fall=1
meas tran tk_p200n trig v(pd) val=0.9 fall=2 targ v(x1.kick) val=0.9 fall=2
meas tran tk_p1u trig v(pd) val=0.9 fall=3 targ v(x1.kick) val=0.9 fall=3
meas tran tk_p5u trig v(pd) val=0.9 fall=4 targ v(x1.kick) val=0.9 fall=4
meas tran tk_before_mid trig v(pd) val=0.9 fall=5 targ v(pd) val=0.9 rise=5
meas tran tend_mid trig v(pd) val=0.9 rise=5 targ v(x1.kick) val=0.9 fall=5
meas tran tk_after_mid trig v(pd) val=0.9 fall=6 targ v(x1.kick) val=0.9 fall=6
* supply current of hb_pd alone
meas tran ipd avg i(vddp) from=10u to=20u
meas tran irun avg i(vddp) from=100u to=120u
meas tran ikick_max min i(vddp) from=20u to=30u
meas tran ikick_avg avg i(vddp) from=20.1u to=27u
* rails at the end of the first kick and settled
let tke = tk_long + 20.01u
meas tran vbn_k find v(vbn) at=tke
meas tran vbn_f find v(vbn) at=119u
meas tran vcn_k find v(vcn) at=tke
meas tran vcn_f find v(vcn) at=119u
meas tran vbpc_k find v(vbpc) at=tke
meas tran vbpc_f find v(vbpc) at=119u
meas tran vcd_k find v(vcd) at=tke
meas tran vcd_f find v(vcd) at=119u
echo
echo "hb_pd_kick tt 1.8 V 27 C"
let tk_long_us = tk_long*1e6
let tk_p200n_us = tk_p200n*1e6
let tk_p1u_us = tk_p1u*1e6
let tk_p5u_us = tk_p5u*1e6
let tk_after_mid_us = tk_after_mid*1e6
let tend_mid_ns = tend_mid*1e9
let ipd_na = -ipd*1e9
let irun_na = -irun*1e9
let ikick_max_ua = -ikick_max*1e6
let ikick_avg_ua = -ikick_avg*1e6
print tk_long_us tk_p200n_us tk_p1u_us tk_p5u_us tk_after_mid_us tend_mid_ns
print ipd_na irun_na ikick_max_ua ikick_avg_ua
print vbn_k vbn_f vcn_k vcn_f vbpc_k vbpc_f vcd_k vcd_f
.endc
.end
