* ----------------------------------------------------------------------------
* hb_sum_stand.inc  hb_core's pfet diodes, the rails hb_sum copies
* ----------------------------------------------------------------------------
* hb_core's diodes as xschem nets them (build/xschem/hb_core.spice): the unit
* pfet W 2 L 5 of every leg, 20 units on VBPP (MP2) and 12 on VBPC (MP6), each
* its own instance so that a mismatch run draws each unit apart. The bench
* feeds VBPP and VBPC with ideal sinks of the core's IP and IC.
.subckt hb_sum_stand VDD VBPP VBPC
* VBPP: PTAT diode, IP over 20 units
xdp1 VBPP VBPP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xdp2 VBPP VBPP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xdp3 VBPP VBPP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xdp4 VBPP VBPP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xdp5 VBPP VBPP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xdp6 VBPP VBPP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xdp7 VBPP VBPP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xdp8 VBPP VBPP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xdp9 VBPP VBPP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xdp10 VBPP VBPP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xdp11 VBPP VBPP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xdp12 VBPP VBPP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xdp13 VBPP VBPP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xdp14 VBPP VBPP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xdp15 VBPP VBPP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xdp16 VBPP VBPP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xdp17 VBPP VBPP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xdp18 VBPP VBPP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xdp19 VBPP VBPP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xdp20 VBPP VBPP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
* VBPC: CTAT diode, IC over 12 units
xdc1 VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xdc2 VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xdc3 VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xdc4 VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xdc5 VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xdc6 VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xdc7 VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xdc8 VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xdc9 VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xdc10 VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xdc11 VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xdc12 VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
.ends hb_sum_stand
