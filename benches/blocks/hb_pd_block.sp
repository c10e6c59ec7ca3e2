* ----------------------------------------------------------------------------
* hb_pd_block.sp  wake kick length after a long power-down
* ----------------------------------------------------------------------------
* PD is high for 20 us (the one-shot is reset), then falls through 10 kohm
* with a 20 ns edge. The figure is the time from PD's fall to KICK's fall,
* both at half the supply. hb_pd's rails carry the stand-ins of the diodes,
* master and capacitances that it switches and kicks (hb_pd_stand.inc), on
* their own supply. A kick that never starts or never ends fails the measure
* and voids the run. res_xhigh_po body TC restored on the timing resistors.

.include $ROOT/benches/restore_tc.inc
.include $ROOT/benches/blocks/hb_pd_stand.inc

vddp  vddp 0 {vdd}
vdds  vdds 0 {vdd}
vpd   pds  0 pwl(0 {vdd} 20u {vdd} 20.02u 0)
rpd   pds  pd 10k

x1    vddp 0 pd pdb pdd vbpp vbpc vbnp vcd vbn vcn  hb_pd
xs    vdds 0 pdb pdd vbpp vbpc vbnp vcd vbn vcn     hb_pd_stand

.control
set hb_rails = ( vddp vdds )
set num_threads=1
save all v(vddp) v(pd) v(x1.kick)
tran 20n 45u 0 50n
.include $ROOT/benches/end_state.inc
let vhalf = v(vddp)[length(v(vddp)) - 1] / 2
meas tran tkick trig v(pd) val=$&vhalf fall=1 targ v(x1.kick) val=$&vhalf fall=1
let tkick_us = tkick * 1e6
print tkick_us
.endc
.end
