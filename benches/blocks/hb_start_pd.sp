* ----------------------------------------------------------------------------
* hb_start_pd.sp  power-down, then release: the injector fires, the core starts
* ----------------------------------------------------------------------------
* tt, 1.8 V, 27 C. VDD steady; PDB = 0 until 1 ms, then rises in 1 us.
* Ideal switches stand in for hb_pd: in PD they pull VBPP and VBPC to VDD,
* VBNP and VCD to VSS. hb_start on its own VDD and VSS sources. Read:
* hb_start pin currents in PD (at 0.95 ms), S in PD, the release time of S
* after PDB rises, and the core currents 1.1 ms after release (the run's
* last point is not read). Pin currents are averaged over 0.1 ms: single
* points carry C dV/dt noise.
* res_xhigh_po body TC restored. Run it on its own:
* Run: make block B=hb_start_pd

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/build/xschem/hb_core.spice
.include $ROOT/build/xschem/hb_start.spice
.option gmin=1e-15 abstol=1e-16
.param vsup=1.8

vdd VDD 0 pwl(0 0 1u {vsup})
vds VDS 0 pwl(0 0 1u {vsup})
vss VSSS 0 0
vpdb PDB 0 pwl(0 0 1m 0 1.001m {vsup})
* PD control for the stand-in switches: high while PDB is low
epd PD 0 VDD PDB 1
.model swpd sw vt={vsup/2} vh=0.1 ron=1k roff=1e15
s1 VDD VBPP PD 0 swpd
s2 VDD VBPC PD 0 swpd
s3 VBNP 0 PD 0 swpd
s4 VCD 0 PD 0 swpd

x1 VDD 0 VBPP VBPC VBNP VCD hb_core
x2 VDS VSSS PDB VBPP VBNP hb_start

.save v(x2.S) v(x2.INJ) v(PDB) v(VBPP) v(VBNP) i(vds) i(vss) i(vpdb)
.save @m.x1.xmp2_1.msky130_fd_pr__pfet_01v8[id] @m.x1.xmp6_1.msky130_fd_pr__pfet_01v8[id]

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
option temp=27
tran 0.1u 2.2m 0 2u uic
let ip = abs(@m.x1.xmp2_1.msky130_fd_pr__pfet_01v8[id]) * 4e9
let ic = abs(@m.x1.xmp6_1.msky130_fd_pr__pfet_01v8[id]) * 6e9
let idd_start = -i(vds) * 1e9
let iss_start = i(vss) * 1e9
meas tran s_pd_v find v(x2.S) at=0.95m
meas tran idd_start_pd_na avg idd_start from=0.85m to=0.95m
meas tran iss_start_pd_na avg iss_start from=0.85m to=0.95m
meas tran ip_pd_na find ip at=0.95m
meas tran t_release_us trig v(PDB) val=0.9 rise=1 targ v(x2.S) val=0.9 fall=1
meas tran ip_na find ip at=2.1m
meas tran ic_na find ic at=2.1m
meas tran s_v find v(x2.S) at=2.1m
meas tran idd_start_na avg idd_start from=2.0m to=2.1m
meas tran iss_start_na avg iss_start from=2.0m to=2.1m
let ipdb_pin = i(vpdb) * 1e9
meas tran ipdb_pin_na avg ipdb_pin from=2.0m to=2.1m
meas tran vbpp_min_v min v(VBPP) from=1m to=2.1m
let t_release = t_release_us * 1e6
print t_release
.endc
.end
