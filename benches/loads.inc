* ----------------------------------------------------------------------------
* loads.inc  eight output loads on their own supply, TC restore
* ----------------------------------------------------------------------------
* Each output drives its next stage: a diode-connected pfet_01v8 (W=1 L=2, an
* LDO mirror input) to its own load supply VLD, with 2 pF. VLD is apart from
* the macro's VDD pin so that the pin current excludes the outputs; it follows
* VDD. vmK reads the current in output K's load diode.

.include restore_tc.inc

* Gear integration: with the default trapezoidal rule one supply ramp (tt, 70 C,
* 1.98 V) jumped to a false state with VX at -0.9 V and stayed there.
.option method=gear

* load supply
eld  VLD 0 VDD 0 1

* loads, typed out by benches/gen/fixtures.py loads
vm0  VLD   ls0  0
xl0  IOUT0 IOUT0 ls0 VLD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+     nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
cl0  IOUT0 0 2p
vm1  VLD   ls1  0
xl1  IOUT1 IOUT1 ls1 VLD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+     nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
cl1  IOUT1 0 2p
vm2  VLD   ls2  0
xl2  IOUT2 IOUT2 ls2 VLD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+     nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
cl2  IOUT2 0 2p
vm3  VLD   ls3  0
xl3  IOUT3 IOUT3 ls3 VLD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+     nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
cl3  IOUT3 0 2p
vm4  VLD   ls4  0
xl4  IOUT4 IOUT4 ls4 VLD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+     nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
cl4  IOUT4 0 2p
vm5  VLD   ls5  0
xl5  IOUT5 IOUT5 ls5 VLD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+     nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
cl5  IOUT5 0 2p
vm6  VLD   ls6  0
xl6  IOUT6 IOUT6 ls6 VLD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+     nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
cl6  IOUT6 0 2p
vm7  VLD   ls7  0
xl7  IOUT7 IOUT7 ls7 VLD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+     nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
cl7  IOUT7 0 2p
