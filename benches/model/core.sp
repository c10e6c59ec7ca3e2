* model core: hb_core and its start-up cell over temperature and supply
* ----------------------------------------------------------------------------
* core.sp  V(SP) and V(VX) of the core for the model's fit
* ----------------------------------------------------------------------------
* The core with its start-up cell, PDB high through 10 kohm, on the supply
* {vdd}; the sum's and power-down cell's gates on VBPP and VBPC draw no DC
* current and are left out, their wire loads kept. Each point is an
* operating point from the working-point hints; the model's command adds
* the points and writes each whole for the working-state check. V(SP) is
* IP*RP and V(VX) is VGS5; the reference segment gives the unit resistance.

.include ../restore_tc.inc
.option method=gear

* supply, power-down released
vdd   VDD  0  dc {vdd}
epdb  PDBS 0  VDD 0 1
rpdb  PDBS PDB 10k

* blocks as in the top cell
xcore  VDD 0 VBPP VBPC VBNP VCD  hb_core
xstart VDD 0 PDB VBPP VBNP       hb_start

* wire loads of the top cell
cw_vbpp  VBPP 0 30f
cw_vbpc  VBPC 0 25f
cw_vbnp  VBNP 0 10f
cw_vcd   VCD  0 5f

.nodeset v(vbpp)=1.2 v(vbpc)=1.2 v(vbnp)=0.45 v(vcd)=0.65

.include ../reference_segment.inc
