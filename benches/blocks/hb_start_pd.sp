* ----------------------------------------------------------------------------
* hb_start_pd.sp  power-down, then release: the injector fires, the core starts
* ----------------------------------------------------------------------------
* Hand-run: make block B=hb_start_pd CORNER=tt|ss|ff (VDD, TEMP to move the
* point); the run's header brings the kit's section, .temp and .param vdd.
* The supply ramps in 1 us; PDB = 0 until 1 ms, then rises in 1 us. Ideal
* switches stand in for hb_pd: in PD they pull VBPP and VBPC to VDD, VBNP and
* VCD to VSS. hb_start on its own VDD and VSS sources. Read: hb_start's pin
* currents in PD (at 0.95 ms), S in PD, the release time of S after PDB rises
* (both at half the supply), and the core's currents 1.1 ms after release
* (the run's last point is not read), IP in one of MP2's 20 equal units and
* IC in one of MP6's 12. Pin currents are averaged over 0.1 ms: single points
* carry C dV/dt noise. res_xhigh_po body TC restored.

.include $ROOT/benches/restore_tc.inc
.include $ROOT/build/xschem/hb_core.spice
.include $ROOT/build/xschem/hb_start.spice
.option gmin=1e-15 abstol=1e-16

vdd  VDD 0 pwl(0 0 1u {vdd})
vds  VDS 0 pwl(0 0 1u {vdd})
vss  VSSS 0 0
vpdb PDB 0 pwl(0 0 1m 0 1.001m {vdd})
* PD control for the stand-in switches: high while PDB is low
epd  PD 0 VDD PDB 1
.model swpd sw vt={vdd/2} vh=0.1 ron=1k roff=1e15
s1   VDD VBPP PD 0 swpd
s2   VDD VBPC PD 0 swpd
s3   VBNP 0 PD 0 swpd
s4   VCD 0 PD 0 swpd

x1   VDD 0 VBPP VBPC VBNP VCD hb_core
x2   VDS VSSS PDB VBPP VBNP hb_start

.save all v(VDD) v(x2.S) v(x2.INJ) v(PDB) v(VBPP) v(VBNP) i(vds) i(vss) i(vpdb)
.save @m.x1.xmp2_1.msky130_fd_pr__pfet_01v8[id] @m.x1.xmp6_1.msky130_fd_pr__pfet_01v8[id]

.control
set num_threads=1
let sim_temp_c = $temp
print sim_temp_c
tran 0.1u 2.2m 0 2u uic
.include $ROOT/benches/end_state.inc
let vhalf = v(VDD)[length(v(VDD)) - 1] / 2
let ip = abs(@m.x1.xmp2_1.msky130_fd_pr__pfet_01v8[id]) * 20e9
let ic = abs(@m.x1.xmp6_1.msky130_fd_pr__pfet_01v8[id]) * 12e9
let idd_start = -i(vds) * 1e9
let iss_start = i(vss) * 1e9
meas tran s_pd_v find v(x2.S) at=0.95m
meas tran idd_start_pd_na avg idd_start from=0.85m to=0.95m
meas tran iss_start_pd_na avg iss_start from=0.85m to=0.95m
meas tran ip_pd_na find ip at=0.95m
meas tran t_release trig v(PDB) val=$&vhalf rise=1 targ v(x2.S) val=$&vhalf fall=1
meas tran ip_na find ip at=2.1m
meas tran ic_na find ic at=2.1m
meas tran s_v find v(x2.S) at=2.1m
meas tran idd_start_na avg idd_start from=2.0m to=2.1m
meas tran iss_start_na avg iss_start from=2.0m to=2.1m
let ipdb_pin = i(vpdb) * 1e9
meas tran ipdb_pin_na avg ipdb_pin from=2.0m to=2.1m
meas tran vbpp_min_v min v(VBPP) from=1m to=2.1m
let t_release_us = t_release * 1e6
print t_release_us
.endc
.end
