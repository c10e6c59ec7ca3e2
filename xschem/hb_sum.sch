v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/gen/hb_sum_dist.py; edit the script, not this file} -400 -700 0 0 0.3 0.3 {}
T {hb_sum.sch  summing mirror, trim legs, cascode-bias leg} -300 -500 0 0 0.4 0.4 {}
T {Every pfet is the core diodes' unit, W 2 L 5 (hb_core: 20 units on VBPP, 12 on VBPC), so each leg-to-diode ratio is a count} -300 -440 0 0 0.25 0.25 {}
T {and stays flat over temperature and corner. One device carries 4 unit legs (IP/20 on VBPP, IC/12 on VBPC);} -300 -410 0 0 0.25 0.25 {}
T {stacks of 2 and 4 identical devices give the 1/2 and 1/4 fractions (legs 1 and 0, and 3 of the base leg's 27).} -300 -380 0 0 0.25 0.25 {}
T {Base leg 27 unit legs, trim legs 1, 2, 4, 8: s/B = 1/27, reach +-21.7 %, steps 2.90 %, for the untrimmed spread over process and passives} -300 -350 0 0 0.25 0.25 {}
T {nfet switches into ISUM (about 0.55 V): gate drive at least 0.3 V over VT at 1.62 V, no well on a leg node} -300 -320 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=PDD}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=VBPP}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=VBPC}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=TRIM3}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=TRIM2}
C {devices/iopin.sym} -300 280 0 0 {name=p8 lab=TRIM1}
C {devices/iopin.sym} -300 320 0 0 {name=p9 lab=TRIM0}
C {devices/iopin.sym} -300 360 0 0 {name=p10 lab=ISUM}
C {devices/iopin.sym} -300 400 0 0 {name=p11 lab=ICB}
T {leg B: 27 unit leg(s); PTAT and CTAT each 6 x 1 + 1 x 2 + 1 x 4 (copies x devices in series, W 2 L 5)} 0 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MPPB_0A L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 30 0 1 {name=l1 lab=LEGB}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=VBPP}
C {lab_pin.sym} 120 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 250 0 0 0 {name=MPPB_1A L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 30 0 1 {name=l5 lab=LEGB}
C {lab_pin.sym} 230 0 0 0 {name=l6 lab=VBPP}
C {lab_pin.sym} 270 -30 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 270 0 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPPB_2A L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l9 lab=LEGB}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=VBPP}
C {lab_pin.sym} 420 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 550 0 0 0 {name=MPPB_3A L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 30 0 1 {name=l13 lab=LEGB}
C {lab_pin.sym} 530 0 0 0 {name=l14 lab=VBPP}
C {lab_pin.sym} 570 -30 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 570 0 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MPPB_4A L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 30 0 1 {name=l17 lab=LEGB}
C {lab_pin.sym} 680 0 0 0 {name=l18 lab=VBPP}
C {lab_pin.sym} 720 -30 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 720 0 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 850 0 0 0 {name=MPPB_5A L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 30 0 1 {name=l21 lab=LEGB}
C {lab_pin.sym} 830 0 0 0 {name=l22 lab=VBPP}
C {lab_pin.sym} 870 -30 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 870 0 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPPB_6A L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l25 lab=NPB_6A}
C {lab_pin.sym} 980 0 0 0 {name=l26 lab=VBPP}
C {lab_pin.sym} 1020 -30 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1020 0 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 100 0 0 {name=MPPB_6B L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 130 0 1 {name=l29 lab=LEGB}
C {lab_pin.sym} 980 100 0 0 {name=l30 lab=VBPP}
C {lab_pin.sym} 1020 70 0 1 {name=l31 lab=NPB_6A}
C {lab_pin.sym} 1020 100 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1150 0 0 0 {name=MPPB_7A L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1170 30 0 1 {name=l33 lab=NPB_7A}
C {lab_pin.sym} 1130 0 0 0 {name=l34 lab=VBPP}
C {lab_pin.sym} 1170 -30 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 1170 0 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1150 100 0 0 {name=MPPB_7B L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1170 130 0 1 {name=l37 lab=NPB_7B}
C {lab_pin.sym} 1130 100 0 0 {name=l38 lab=VBPP}
C {lab_pin.sym} 1170 70 0 1 {name=l39 lab=NPB_7A}
C {lab_pin.sym} 1170 100 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1150 200 0 0 {name=MPPB_7C L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1170 230 0 1 {name=l41 lab=NPB_7C}
C {lab_pin.sym} 1130 200 0 0 {name=l42 lab=VBPP}
C {lab_pin.sym} 1170 170 0 1 {name=l43 lab=NPB_7B}
C {lab_pin.sym} 1170 200 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1150 300 0 0 {name=MPPB_7D L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1170 330 0 1 {name=l45 lab=LEGB}
C {lab_pin.sym} 1130 300 0 0 {name=l46 lab=VBPP}
C {lab_pin.sym} 1170 270 0 1 {name=l47 lab=NPB_7C}
C {lab_pin.sym} 1170 300 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MPCB_0A L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 30 0 1 {name=l49 lab=LEGB}
C {lab_pin.sym} 1280 0 0 0 {name=l50 lab=VBPC}
C {lab_pin.sym} 1320 -30 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1320 0 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1450 0 0 0 {name=MPCB_1A L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 30 0 1 {name=l53 lab=LEGB}
C {lab_pin.sym} 1430 0 0 0 {name=l54 lab=VBPC}
C {lab_pin.sym} 1470 -30 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 1470 0 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MPCB_2A L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l57 lab=LEGB}
C {lab_pin.sym} 1580 0 0 0 {name=l58 lab=VBPC}
C {lab_pin.sym} 1620 -30 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1620 0 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1750 0 0 0 {name=MPCB_3A L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 30 0 1 {name=l61 lab=LEGB}
C {lab_pin.sym} 1730 0 0 0 {name=l62 lab=VBPC}
C {lab_pin.sym} 1770 -30 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 1770 0 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=MPCB_4A L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 30 0 1 {name=l65 lab=LEGB}
C {lab_pin.sym} 1880 0 0 0 {name=l66 lab=VBPC}
C {lab_pin.sym} 1920 -30 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 1920 0 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2050 0 0 0 {name=MPCB_5A L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2070 30 0 1 {name=l69 lab=LEGB}
C {lab_pin.sym} 2030 0 0 0 {name=l70 lab=VBPC}
C {lab_pin.sym} 2070 -30 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 2070 0 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=MPCB_6A L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 30 0 1 {name=l73 lab=NCB_6A}
C {lab_pin.sym} 2180 0 0 0 {name=l74 lab=VBPC}
C {lab_pin.sym} 2220 -30 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 2220 0 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2200 100 0 0 {name=MPCB_6B L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 130 0 1 {name=l77 lab=LEGB}
C {lab_pin.sym} 2180 100 0 0 {name=l78 lab=VBPC}
C {lab_pin.sym} 2220 70 0 1 {name=l79 lab=NCB_6A}
C {lab_pin.sym} 2220 100 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2350 0 0 0 {name=MPCB_7A L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2370 30 0 1 {name=l81 lab=NCB_7A}
C {lab_pin.sym} 2330 0 0 0 {name=l82 lab=VBPC}
C {lab_pin.sym} 2370 -30 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 2370 0 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2350 100 0 0 {name=MPCB_7B L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2370 130 0 1 {name=l85 lab=NCB_7B}
C {lab_pin.sym} 2330 100 0 0 {name=l86 lab=VBPC}
C {lab_pin.sym} 2370 70 0 1 {name=l87 lab=NCB_7A}
C {lab_pin.sym} 2370 100 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2350 200 0 0 {name=MPCB_7C L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2370 230 0 1 {name=l89 lab=NCB_7C}
C {lab_pin.sym} 2330 200 0 0 {name=l90 lab=VBPC}
C {lab_pin.sym} 2370 170 0 1 {name=l91 lab=NCB_7B}
C {lab_pin.sym} 2370 200 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2350 300 0 0 {name=MPCB_7D L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2370 330 0 1 {name=l93 lab=LEGB}
C {lab_pin.sym} 2330 300 0 0 {name=l94 lab=VBPC}
C {lab_pin.sym} 2370 270 0 1 {name=l95 lab=NCB_7C}
C {lab_pin.sym} 2370 300 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 0 0 0 {name=MSWB L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l97 lab=LEGB}
C {lab_pin.sym} 2580 0 0 0 {name=l98 lab=VDD}
C {lab_pin.sym} 2620 30 0 1 {name=l99 lab=ISUM}
C {lab_pin.sym} 2620 0 0 1 {name=l100 lab=VSS}
T {base switch, always on: every leg sees the same drop} 2660 40 0 0 0.2 0.2 {}
T {leg 0: 1 unit leg(s); PTAT and CTAT each 1 x 4 (copies x devices in series, W 2 L 5)} 0 540 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 600 0 0 {name=MPP0_0A L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 630 0 1 {name=l101 lab=NP0_0A}
C {lab_pin.sym} 80 600 0 0 {name=l102 lab=VBPP}
C {lab_pin.sym} 120 570 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 120 600 0 1 {name=l104 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 700 0 0 {name=MPP0_0B L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 730 0 1 {name=l105 lab=NP0_0B}
C {lab_pin.sym} 80 700 0 0 {name=l106 lab=VBPP}
C {lab_pin.sym} 120 670 0 1 {name=l107 lab=NP0_0A}
C {lab_pin.sym} 120 700 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 800 0 0 {name=MPP0_0C L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 830 0 1 {name=l109 lab=NP0_0C}
C {lab_pin.sym} 80 800 0 0 {name=l110 lab=VBPP}
C {lab_pin.sym} 120 770 0 1 {name=l111 lab=NP0_0B}
C {lab_pin.sym} 120 800 0 1 {name=l112 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 900 0 0 {name=MPP0_0D L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 930 0 1 {name=l113 lab=LEG0}
C {lab_pin.sym} 80 900 0 0 {name=l114 lab=VBPP}
C {lab_pin.sym} 120 870 0 1 {name=l115 lab=NP0_0C}
C {lab_pin.sym} 120 900 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 600 0 0 {name=MPC0_0A L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 630 0 1 {name=l117 lab=NC0_0A}
C {lab_pin.sym} 1280 600 0 0 {name=l118 lab=VBPC}
C {lab_pin.sym} 1320 570 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 1320 600 0 1 {name=l120 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 700 0 0 {name=MPC0_0B L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 730 0 1 {name=l121 lab=NC0_0B}
C {lab_pin.sym} 1280 700 0 0 {name=l122 lab=VBPC}
C {lab_pin.sym} 1320 670 0 1 {name=l123 lab=NC0_0A}
C {lab_pin.sym} 1320 700 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 800 0 0 {name=MPC0_0C L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 830 0 1 {name=l125 lab=NC0_0C}
C {lab_pin.sym} 1280 800 0 0 {name=l126 lab=VBPC}
C {lab_pin.sym} 1320 770 0 1 {name=l127 lab=NC0_0B}
C {lab_pin.sym} 1320 800 0 1 {name=l128 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 900 0 0 {name=MPC0_0D L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 930 0 1 {name=l129 lab=LEG0}
C {lab_pin.sym} 1280 900 0 0 {name=l130 lab=VBPC}
C {lab_pin.sym} 1320 870 0 1 {name=l131 lab=NC0_0C}
C {lab_pin.sym} 1320 900 0 1 {name=l132 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 600 0 0 {name=MSW0 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 570 0 1 {name=l133 lab=LEG0}
C {lab_pin.sym} 2580 600 0 0 {name=l134 lab=TRIMS0}
C {lab_pin.sym} 2620 630 0 1 {name=l135 lab=ISUM}
C {lab_pin.sym} 2620 600 0 1 {name=l136 lab=VSS}
T {switch, on for TRIM = 1} 2660 640 0 0 0.2 0.2 {}
T {leg 1: 2 unit leg(s); PTAT and CTAT each 1 x 2 (copies x devices in series, W 2 L 5)} 0 1140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1200 0 0 {name=MPP1_0A L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1230 0 1 {name=l137 lab=NP1_0A}
C {lab_pin.sym} 80 1200 0 0 {name=l138 lab=VBPP}
C {lab_pin.sym} 120 1170 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 120 1200 0 1 {name=l140 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 1300 0 0 {name=MPP1_0B L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1330 0 1 {name=l141 lab=LEG1}
C {lab_pin.sym} 80 1300 0 0 {name=l142 lab=VBPP}
C {lab_pin.sym} 120 1270 0 1 {name=l143 lab=NP1_0A}
C {lab_pin.sym} 120 1300 0 1 {name=l144 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1200 0 0 {name=MPC1_0A L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1230 0 1 {name=l145 lab=NC1_0A}
C {lab_pin.sym} 1280 1200 0 0 {name=l146 lab=VBPC}
C {lab_pin.sym} 1320 1170 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} 1320 1200 0 1 {name=l148 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1300 0 0 {name=MPC1_0B L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1330 0 1 {name=l149 lab=LEG1}
C {lab_pin.sym} 1280 1300 0 0 {name=l150 lab=VBPC}
C {lab_pin.sym} 1320 1270 0 1 {name=l151 lab=NC1_0A}
C {lab_pin.sym} 1320 1300 0 1 {name=l152 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1200 0 0 {name=MSW1 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 1170 0 1 {name=l153 lab=LEG1}
C {lab_pin.sym} 2580 1200 0 0 {name=l154 lab=TRIMS1}
C {lab_pin.sym} 2620 1230 0 1 {name=l155 lab=ISUM}
C {lab_pin.sym} 2620 1200 0 1 {name=l156 lab=VSS}
T {switch, on for TRIM = 1} 2660 1240 0 0 0.2 0.2 {}
T {leg 2: 4 unit leg(s); PTAT and CTAT each 1 x 1 (copies x devices in series, W 2 L 5)} 0 1740 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1800 0 0 {name=MPP2_0A L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1830 0 1 {name=l157 lab=LEG2}
C {lab_pin.sym} 80 1800 0 0 {name=l158 lab=VBPP}
C {lab_pin.sym} 120 1770 0 1 {name=l159 lab=VDD}
C {lab_pin.sym} 120 1800 0 1 {name=l160 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1800 0 0 {name=MPC2_0A L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1830 0 1 {name=l161 lab=LEG2}
C {lab_pin.sym} 1280 1800 0 0 {name=l162 lab=VBPC}
C {lab_pin.sym} 1320 1770 0 1 {name=l163 lab=VDD}
C {lab_pin.sym} 1320 1800 0 1 {name=l164 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1800 0 0 {name=MSW2 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 1770 0 1 {name=l165 lab=LEG2}
C {lab_pin.sym} 2580 1800 0 0 {name=l166 lab=TRIMS2}
C {lab_pin.sym} 2620 1830 0 1 {name=l167 lab=ISUM}
C {lab_pin.sym} 2620 1800 0 1 {name=l168 lab=VSS}
T {switch, on for TRIM = 1} 2660 1840 0 0 0.2 0.2 {}
T {leg 3: 8 unit leg(s); PTAT and CTAT each 2 x 1 (copies x devices in series, W 2 L 5)} 0 2340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2400 0 0 {name=MPP3_0A L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2430 0 1 {name=l169 lab=LEG3}
C {lab_pin.sym} 80 2400 0 0 {name=l170 lab=VBPP}
C {lab_pin.sym} 120 2370 0 1 {name=l171 lab=VDD}
C {lab_pin.sym} 120 2400 0 1 {name=l172 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 250 2400 0 0 {name=MPP3_1A L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 2430 0 1 {name=l173 lab=LEG3}
C {lab_pin.sym} 230 2400 0 0 {name=l174 lab=VBPP}
C {lab_pin.sym} 270 2370 0 1 {name=l175 lab=VDD}
C {lab_pin.sym} 270 2400 0 1 {name=l176 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 2400 0 0 {name=MPC3_0A L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 2430 0 1 {name=l177 lab=LEG3}
C {lab_pin.sym} 1280 2400 0 0 {name=l178 lab=VBPC}
C {lab_pin.sym} 1320 2370 0 1 {name=l179 lab=VDD}
C {lab_pin.sym} 1320 2400 0 1 {name=l180 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1450 2400 0 0 {name=MPC3_1A L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 2430 0 1 {name=l181 lab=LEG3}
C {lab_pin.sym} 1430 2400 0 0 {name=l182 lab=VBPC}
C {lab_pin.sym} 1470 2370 0 1 {name=l183 lab=VDD}
C {lab_pin.sym} 1470 2400 0 1 {name=l184 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 2400 0 0 {name=MSW3 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 2370 0 1 {name=l185 lab=LEG3}
C {lab_pin.sym} 2580 2400 0 0 {name=l186 lab=TRIMS3}
C {lab_pin.sym} 2620 2430 0 1 {name=l187 lab=ISUM}
C {lab_pin.sym} 2620 2400 0 1 {name=l188 lab=VSS}
T {switch, on for TRIM = 1} 2660 2440 0 0 0.2 0.2 {}
T {TRIM buffers, two inverters a bit, L 1 for low leakage, header off in power-down} 0 3040 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 3100 0 0 {name=MHDR L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 3130 0 1 {name=l189 lab=HDR}
C {lab_pin.sym} 80 3100 0 0 {name=l190 lab=PDD}
C {lab_pin.sym} 120 3070 0 1 {name=l191 lab=VDD}
C {lab_pin.sym} 120 3100 0 1 {name=l192 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 3100 0 0 {name=MIP0 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3130 0 1 {name=l193 lab=TRIMB0}
C {lab_pin.sym} 380 3100 0 0 {name=l194 lab=TRIM0}
C {lab_pin.sym} 420 3070 0 1 {name=l195 lab=HDR}
C {lab_pin.sym} 420 3100 0 1 {name=l196 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 3250 0 0 {name=MIN0 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3220 0 1 {name=l197 lab=TRIMB0}
C {lab_pin.sym} 380 3250 0 0 {name=l198 lab=TRIM0}
C {lab_pin.sym} 420 3280 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 420 3250 0 1 {name=l200 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 3100 0 0 {name=MJP0 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 3130 0 1 {name=l201 lab=TRIMS0}
C {lab_pin.sym} 580 3100 0 0 {name=l202 lab=TRIMB0}
C {lab_pin.sym} 620 3070 0 1 {name=l203 lab=HDR}
C {lab_pin.sym} 620 3100 0 1 {name=l204 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 3250 0 0 {name=MJN0 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 3220 0 1 {name=l205 lab=TRIMS0}
C {lab_pin.sym} 580 3250 0 0 {name=l206 lab=TRIMB0}
C {lab_pin.sym} 620 3280 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 620 3250 0 1 {name=l208 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 3100 0 0 {name=MIP1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 3130 0 1 {name=l209 lab=TRIMB1}
C {lab_pin.sym} 880 3100 0 0 {name=l210 lab=TRIM1}
C {lab_pin.sym} 920 3070 0 1 {name=l211 lab=HDR}
C {lab_pin.sym} 920 3100 0 1 {name=l212 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 3250 0 0 {name=MIN1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 3220 0 1 {name=l213 lab=TRIMB1}
C {lab_pin.sym} 880 3250 0 0 {name=l214 lab=TRIM1}
C {lab_pin.sym} 920 3280 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 920 3250 0 1 {name=l216 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 3100 0 0 {name=MJP1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 3130 0 1 {name=l217 lab=TRIMS1}
C {lab_pin.sym} 1080 3100 0 0 {name=l218 lab=TRIMB1}
C {lab_pin.sym} 1120 3070 0 1 {name=l219 lab=HDR}
C {lab_pin.sym} 1120 3100 0 1 {name=l220 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 3250 0 0 {name=MJN1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 3220 0 1 {name=l221 lab=TRIMS1}
C {lab_pin.sym} 1080 3250 0 0 {name=l222 lab=TRIMB1}
C {lab_pin.sym} 1120 3280 0 1 {name=l223 lab=VSS}
C {lab_pin.sym} 1120 3250 0 1 {name=l224 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 3100 0 0 {name=MIP2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 3130 0 1 {name=l225 lab=TRIMB2}
C {lab_pin.sym} 1380 3100 0 0 {name=l226 lab=TRIM2}
C {lab_pin.sym} 1420 3070 0 1 {name=l227 lab=HDR}
C {lab_pin.sym} 1420 3100 0 1 {name=l228 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 3250 0 0 {name=MIN2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 3220 0 1 {name=l229 lab=TRIMB2}
C {lab_pin.sym} 1380 3250 0 0 {name=l230 lab=TRIM2}
C {lab_pin.sym} 1420 3280 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 1420 3250 0 1 {name=l232 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 3100 0 0 {name=MJP2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 3130 0 1 {name=l233 lab=TRIMS2}
C {lab_pin.sym} 1580 3100 0 0 {name=l234 lab=TRIMB2}
C {lab_pin.sym} 1620 3070 0 1 {name=l235 lab=HDR}
C {lab_pin.sym} 1620 3100 0 1 {name=l236 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 3250 0 0 {name=MJN2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 3220 0 1 {name=l237 lab=TRIMS2}
C {lab_pin.sym} 1580 3250 0 0 {name=l238 lab=TRIMB2}
C {lab_pin.sym} 1620 3280 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 1620 3250 0 1 {name=l240 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1900 3100 0 0 {name=MIP3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 3130 0 1 {name=l241 lab=TRIMB3}
C {lab_pin.sym} 1880 3100 0 0 {name=l242 lab=TRIM3}
C {lab_pin.sym} 1920 3070 0 1 {name=l243 lab=HDR}
C {lab_pin.sym} 1920 3100 0 1 {name=l244 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1900 3250 0 0 {name=MIN3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 3220 0 1 {name=l245 lab=TRIMB3}
C {lab_pin.sym} 1880 3250 0 0 {name=l246 lab=TRIM3}
C {lab_pin.sym} 1920 3280 0 1 {name=l247 lab=VSS}
C {lab_pin.sym} 1920 3250 0 1 {name=l248 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 3100 0 0 {name=MJP3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 3130 0 1 {name=l249 lab=TRIMS3}
C {lab_pin.sym} 2080 3100 0 0 {name=l250 lab=TRIMB3}
C {lab_pin.sym} 2120 3070 0 1 {name=l251 lab=HDR}
C {lab_pin.sym} 2120 3100 0 1 {name=l252 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 3250 0 0 {name=MJN3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 3220 0 1 {name=l253 lab=TRIMS3}
C {lab_pin.sym} 2080 3250 0 0 {name=l254 lab=TRIMB3}
C {lab_pin.sym} 2120 3280 0 1 {name=l255 lab=VSS}
C {lab_pin.sym} 2120 3250 0 1 {name=l256 lab=VSS}
T {cascode-bias leg, no switch: 6 units on VBPC, ICB = IC/2} 0 3440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 3500 0 0 {name=MCB0 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 3530 0 1 {name=l257 lab=ICB}
C {lab_pin.sym} 80 3500 0 0 {name=l258 lab=VBPC}
C {lab_pin.sym} 120 3470 0 1 {name=l259 lab=VDD}
C {lab_pin.sym} 120 3500 0 1 {name=l260 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 250 3500 0 0 {name=MCB1 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 3530 0 1 {name=l261 lab=ICB}
C {lab_pin.sym} 230 3500 0 0 {name=l262 lab=VBPC}
C {lab_pin.sym} 270 3470 0 1 {name=l263 lab=VDD}
C {lab_pin.sym} 270 3500 0 1 {name=l264 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 3500 0 0 {name=MCB2 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3530 0 1 {name=l265 lab=ICB}
C {lab_pin.sym} 380 3500 0 0 {name=l266 lab=VBPC}
C {lab_pin.sym} 420 3470 0 1 {name=l267 lab=VDD}
C {lab_pin.sym} 420 3500 0 1 {name=l268 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 550 3500 0 0 {name=MCB3 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 3530 0 1 {name=l269 lab=ICB}
C {lab_pin.sym} 530 3500 0 0 {name=l270 lab=VBPC}
C {lab_pin.sym} 570 3470 0 1 {name=l271 lab=VDD}
C {lab_pin.sym} 570 3500 0 1 {name=l272 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 3500 0 0 {name=MCB4 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 3530 0 1 {name=l273 lab=ICB}
C {lab_pin.sym} 680 3500 0 0 {name=l274 lab=VBPC}
C {lab_pin.sym} 720 3470 0 1 {name=l275 lab=VDD}
C {lab_pin.sym} 720 3500 0 1 {name=l276 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 850 3500 0 0 {name=MCB5 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 3530 0 1 {name=l277 lab=ICB}
C {lab_pin.sym} 830 3500 0 0 {name=l278 lab=VBPC}
C {lab_pin.sym} 870 3470 0 1 {name=l279 lab=VDD}
C {lab_pin.sym} 870 3500 0 1 {name=l280 lab=VDD}
