* ----------------------------------------------------------------------------
* hb_start_block.sp  start-up injector with the core it starts
* ----------------------------------------------------------------------------
* The supply ramps in 1 us from zero (uic) in power-down: PDB low blocks the
* injector, and copies of hb_pd's rail switches (MS1, MS3) hold VBPP at VDD
* and VBNP at VSS, so the core stays in its zero state. PD and PDB are
* released at 50 us through 10 kohm with 20 ns edges. The injector must
* start the core and let go: S falls once the sense copy on VBNP conducts.
* hb_start has its own VDD and VSS sources, and the larger pin current,
* averaged over 0.4 to 0.5 ms, is the figure. A core that never starts leaves S high, the release
* measure fails and the run is void. VBPP carries the gate area that hb_sum
* and hb_pd hang on it (about 180 um2, as one pfet) and the top cell's wire
* loads. res_xhigh_po body TC restored in hb_core.

.include $ROOT/benches/restore_tc.inc
.include $ROOT/build/xschem/hb_core.spice

* supplies: core, and hb_start apart
vdd   VDD  0 pwl(0 0 1u {vdd})
vds   VDS  0 pwl(0 0 1u {vdd})
vss   VSSS 0 0

* PDB: low until 50 us, then a 20 ns edge through 10 kohm
vpdb  PDBS 0 pwl(0 0 50u 0 50.02u {vdd})
rpdb  PDBS PDB 10k
vpd   PDS  0 pwl(0 0 1u {vdd} 50u {vdd} 50.02u 0)
rpd   PDS  PD  10k

* hb_pd's rail switches on VBPP and VBNP
xms1  VBPP PDB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+     nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xms3  VBNP PD  0   0   sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+     nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

x1    VDD 0 VBPP VBPC VBNP VCD    hb_core
x2    VDS VSSS PDB VBPP VBNP      hb_start

* loads: sum and kick gates on VBPP, wires as in the top cell
xgl   VDD VBPP VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=18 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+     nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
cw_vbpp  VBPP 0 30f
cw_vbnp  VBNP 0 10f
cw_pdb   PDB  0 20f

.control
set num_threads=1
save all v(VDD) v(PDB) v(VBNP) v(VBPP) v(x2.s) v(x2.inj) i(vds) i(vss)
tran 0.1u 500u 0 1u uic
.include $ROOT/benches/end_state.inc
let vhalf = v(VDD)[length(v(VDD)) - 1] / 2
meas tran t_release trig v(PDB) val=$&vhalf rise=1 targ v(x2.s) val=$&vhalf fall=1
meas tran vbnp_pd_v find v(VBNP) at=49u
meas tran vbpp_min_v min v(VBPP) from=50u to=100u
meas tran inj_max_v max v(x2.inj) from=50u to=100u
meas tran vbnp_v find v(VBNP) at=500u
meas tran idd_a avg i(vds) from=400u to=500u
meas tran iss_a avg i(vss) from=400u to=500u
let t_release_us = t_release * 1e6
let pins = vector(2)
let pins[0] = abs(idd_a)
let pins[1] = abs(iss_a)
let iinj_na = 1e9 * vecmax(pins)
print t_release_us vbnp_pd_v vbpp_min_v inj_max_v vbnp_v
print iinj_na
.endc
.end
