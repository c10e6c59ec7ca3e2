* hb_pd_kick_ff.sp  hb_pd kick length and power-down current at ff, 1.98 V, 70 C
* Run: make block B=hb_pd_kick_ff
* Long PD, then release at 20 us. PD drives the pin through 10 kohm with 20 ns edges.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.include $ROOT/build/xschem/hb_pd.spice
.include $ROOT/benches/blocks/hb_pd_stand.inc
.option gmin=1e-15 abstol=1e-16
.temp 70
.param vsup=1.98
vddp vddp 0 {vsup}
vdds vdds 0 {vsup}
vpd pds 0 pwl(0 {vsup} 20u {vsup} 20.02u 0)
rpd pds pd 10k
x1 vddp 0 pd pdb pdd vbpp vbpc vbnp vcd vbn vcn hb_pd
xs vdds 0 pdb vbpp vbpc vbnp vcd vbn vcn hb_pd_stand
.control
set num_threads=1
listing e > hb_listing.txt
set hb_tc = ( `python3 $ROOT/tools/restore_tc.py hb_listing.txt ff` )
set hb_tc1 = $hb_tc[1]
set hb_tc2 = $hb_tc[2]
foreach hb_body $hb_tc[3-$#hb_tc]
  alter $hb_body tc1 = $hb_tc1
  alter $hb_body tc2 = $hb_tc2
end
save v(pd) v(x1.kick) v(vbn) v(vcn) v(vbpc) v(vcd) i(vddp)
tran 20n 100u 0 50n
let vhalf = 1.98/2
meas tran tk_long trig v(pd) val=vhalf fall=1 targ v(x1.kick) val=vhalf fall=1
meas tran ipd avg i(vddp) from=10u to=20u
meas tran irun avg i(vddp) from=80u to=100u
let tke = tk_long + 20.01u
meas tran vbn_k find v(vbn) at=tke
meas tran vbn_f find v(vbn) at=99u
meas tran vbpc_k find v(vbpc) at=tke
meas tran vbpc_f find v(vbpc) at=99u
echo
echo "hb_pd_kick ff 1.98 V 70 C"
let tk_long_us = tk_long*1e6
let ipd_na = -ipd*1e9
let irun_na = -irun*1e9
print tk_long_us ipd_na irun_na
print vbn_k vbn_f vbpc_k vbpc_f
.endc
.end
