* ----------------------------------------------------------------------------
* hb_core_tc.sp  hb_core alone: PTAT and CTAT currents at 0, 27, 70 C (tt)
* ----------------------------------------------------------------------------
* Ideal 1.8 V supply. The core starts from .ic near its working point and is
* then released (settled transient, no .op: the beta-multiplier has a zero state).
* res_xhigh_po body TC restored before the runs. Run it on its own:
* Run: make block B=hb_core_tc

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/build/xschem/hb_core.spice
.option gmin=1e-15 abstol=1e-16

x1 VDD VSS VBPP VBPC VBNP VCD hb_core
vdd VDD 0 1.8
vss VSS 0 0

.ic v(VBPP)=1.25 v(VBNP)=0.45 v(VBPC)=1.2 v(VCD)=0.75 v(x1.VX)=0.3 v(x1.SP)=0.054

.save v(VBPP) v(VBPC) v(VBNP) v(VCD) v(x1.VX) v(x1.SP)
.save @m.x1.xmp2_1.msky130_fd_pr__pfet_01v8[id] @m.x1.xmp2_2.msky130_fd_pr__pfet_01v8[id]
.save @m.x1.xmp2_3.msky130_fd_pr__pfet_01v8[id] @m.x1.xmp2_4.msky130_fd_pr__pfet_01v8[id]
.save @m.x1.xmp6_1.msky130_fd_pr__pfet_01v8[id] @m.x1.xmp6_2.msky130_fd_pr__pfet_01v8[id]
.save @m.x1.xmp6_3.msky130_fd_pr__pfet_01v8[id] @m.x1.xmp6_4.msky130_fd_pr__pfet_01v8[id]
.save @m.x1.xmp6_5.msky130_fd_pr__pfet_01v8[id] @m.x1.xmp6_6.msky130_fd_pr__pfet_01v8[id]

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
echo restored_bodies = $#hb_tc
foreach t 0 27 70
  option temp=$t
  tran 1u 2m
  let n = length(time) - 1
  let ip = abs(@m.x1.xmp2_1.msky130_fd_pr__pfet_01v8[id][n] + @m.x1.xmp2_2.msky130_fd_pr__pfet_01v8[id][n] + @m.x1.xmp2_3.msky130_fd_pr__pfet_01v8[id][n] + @m.x1.xmp2_4.msky130_fd_pr__pfet_01v8[id][n])
  let ic = abs(@m.x1.xmp6_1.msky130_fd_pr__pfet_01v8[id][n] + @m.x1.xmp6_2.msky130_fd_pr__pfet_01v8[id][n] + @m.x1.xmp6_3.msky130_fd_pr__pfet_01v8[id][n] + @m.x1.xmp6_4.msky130_fd_pr__pfet_01v8[id][n] + @m.x1.xmp6_5.msky130_fd_pr__pfet_01v8[id][n] + @m.x1.xmp6_6.msky130_fd_pr__pfet_01v8[id][n])
  let ut = 1.380649e-23 * ($t + 273.15) / 1.602177e-19
  let iprp = v(x1.SP)[n]
  let ip_na = ip * 1e9
  let ic_na = ic * 1e9
  let iprp_over_ut = iprp / ut
  let rp_mohm = iprp / ip / 1e6
  let rc_mohm = v(x1.VX)[n] / ic / 1e6
  echo temp_c = $t
  print ip_na ic_na iprp_over_ut
  print iprp v(x1.VX)[n] rp_mohm rc_mohm
  print v(VBPP)[n] v(VBPC)[n] v(VBNP)[n] v(VCD)[n]
  echo ln8 = 2.0794
end
.endc
.end
