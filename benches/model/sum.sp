* model sum: hb_sum and hb_dist fed from stand-in core diodes
* ----------------------------------------------------------------------------
* sum.sp  leg and output gains for the model's fit
* ----------------------------------------------------------------------------
* hb_sum's rails come from stand-ins of the core's diodes: 20 unit pfets
* (W 2 L 5) on VBPP and 12 on VBPC, each fed by a sink (ipn, icn) that the
* model's command sets to the core's IP and IC at each point. ISUM runs
* into hb_dist's master through vmi; the outputs drive the diode loads of
* loads.inc. PDD low through 10 kohm; trim code from t3..t0.

.include ../loads.inc
.include ../trim_code.inc
.option method=gear

* supply, power-down released
vdd   VDD  0  dc {vdd}
rpdd  PDD  0  10k

* core stand-in: diodes on the rails, sinks set per point
ipn  VBPP 0 dc 25n
icn  VBPC 0 dc 40n
xdp0  VBPP VBPP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xdp1  VBPP VBPP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xdp2  VBPP VBPP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xdp3  VBPP VBPP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xdp4  VBPP VBPP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xdp5  VBPP VBPP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xdp6  VBPP VBPP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xdp7  VBPP VBPP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xdp8  VBPP VBPP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xdp9  VBPP VBPP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xdp10 VBPP VBPP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xdp11 VBPP VBPP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xdp12 VBPP VBPP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xdp13 VBPP VBPP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xdp14 VBPP VBPP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xdp15 VBPP VBPP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xdp16 VBPP VBPP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xdp17 VBPP VBPP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xdp18 VBPP VBPP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xdp19 VBPP VBPP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xdc0  VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xdc1  VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xdc2  VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xdc3  VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xdc4  VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xdc5  VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xdc6  VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xdc7  VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xdc8  VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xdc9  VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xdc10 VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xdc11 VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* blocks as in the top cell; ISUM read on its way to the master
xsum   VDD 0 PDD VBPP VBPC TRIM3 TRIM2 TRIM1 TRIM0 ISUM ICB hb_sum
vmi    ISUM ISUMD 0
xdist  0 ISUMD ICB VBN VCN
+      IOUT0 IOUT1 IOUT2 IOUT3 IOUT4 IOUT5 IOUT6 IOUT7     hb_dist

* wire loads of the top cell
cw_vbpp  VBPP  0 30f
cw_vbpc  VBPC  0 25f
cw_isum  ISUMD 0 10f
cw_icb   ICB   0 10f
cw_vbn   VBN   0 40f
cw_vcn   VCN   0 40f

.include ../reference_segment.inc
