* compliance: output 0's current against its voltage, code 8
* ----------------------------------------------------------------------------
* compliance.sp  output current over output voltage at the working point
* ----------------------------------------------------------------------------
* Outputs 1 to 7 drive the diode loads of the other benches; output 0 is
* held by vout through vmo. From the working point at 1.2 V (about a load's
* VDD - VSG), written whole (hb_state.raw) for the working-state check, vout
* falls to 0 in 1 ms and rises to the supply in 10 ms, slowly enough to read
* the rise as a DC sweep (a .dc sweep needed gmin stepping at every point).
* A record for the datasheet, not a sign-off bench.

.include restore_tc.inc
.include ../spice/hopbias.spice
.include trim_code.inc
.option method=gear

xtop VDD 0 PD TRIM3 TRIM2 TRIM1 TRIM0
+    IOUT7 IOUT6 IOUT5 IOUT4 IOUT3 IOUT2 IOUT1 IOUT0 hopbias

vdd  VDD 0 dc {vdd}
rpd  PD 0 10k

* output 0 held and read
vout VO 0 pwl(0 1.2 100u 1.2 1.1m 0 1.2m 0 11.2m {vdd})
vmo  VO IOUT0 0

* outputs 1 to 7: diode-connected pfet W 1 L 2 with 2 pF, on VDD
xl1  IOUT1 IOUT1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl2  IOUT2 IOUT2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl3  IOUT3 IOUT3 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl4  IOUT4 IOUT4 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl5  IOUT5 IOUT5 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl6  IOUT6 IOUT6 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl7  IOUT7 IOUT7 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cl1  IOUT1 0 2p
cl2  IOUT2 0 2p
cl3  IOUT3 0 2p
cl4  IOUT4 0 2p
cl5  IOUT5 0 2p
cl6  IOUT6 0 2p
cl7  IOUT7 0 2p

.include nodeset.inc
.include reference_segment.inc

.control
set filetype=ascii
set wr_singlescale
set wr_vecnames
op
write hb_state.raw
let hb_i = i(vmo)
echo "compliance: output 0 at 1.2 V carries $&hb_i A"
save all i(vmo) v(vo)
tran 10u 11.2m 0 10u
.include end_state.inc
let iout = i(vmo)
let vsweep = v(vo)
wrdata compliance.txt vsweep iout
meas tran iout_a find i(vmo) when v(vo)=1.2 cross=last
let iout_na = 1e9 * iout_a
print iout_na
.endc
