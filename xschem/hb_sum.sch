v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/gen/hb_sum_dist.py; edit the script, not this file} -400 -700 0 0 0.3 0.3 {}
T {hb_sum.sch  summing mirror, trim legs, cascode-bias leg} -300 -500 0 0 0.4 0.4 {}
T {Weight a is the L of the PTAT devices on VBPP (about 0.42 x IP at code 8), weight b the L of the CTAT devices on VBPC (about 0.99 x IC)} -300 -440 0 0 0.25 0.25 {}
T {CTAT part: one device a unit. PTAT part: one device for 4 units; legs 0 and 1 use stacks whose L was set in} -300 -410 0 0 0.25 0.25 {}
T {simulation to 1/4 and 1/2 of that device, because a stack of these devices is not L-additive. Retune all PTAT L together.} -300 -380 0 0 0.25 0.25 {}
T {Base leg 28 units, trim legs 1, 2, 4, 8 units: s/B = 1/28, trim +-21.1 %, steps 2.8 %} -300 -350 0 0 0.25 0.25 {}
T {Legs sized for rail wake, not matching. Keep W 0.6 and L 8 to 20: current scales as 1/L there, while narrower or shorter devices drift 30 % against the diodes over 0 to 70 C} -300 -320 0 0 0.25 0.25 {}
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
T {leg B: 28 unit(s); PTAT 7 x (1 in series, W 0.6 L 14.7), CTAT 28 x (W 0.6 L 16.7)} 0 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MPPB_0A L=14.7 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 30 0 1 {name=l1 lab=LEGB}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=VBPP}
C {lab_pin.sym} 120 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 250 0 0 0 {name=MPPB_1A L=14.7 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 30 0 1 {name=l5 lab=LEGB}
C {lab_pin.sym} 230 0 0 0 {name=l6 lab=VBPP}
C {lab_pin.sym} 270 -30 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 270 0 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPPB_2A L=14.7 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l9 lab=LEGB}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=VBPP}
C {lab_pin.sym} 420 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 550 0 0 0 {name=MPPB_3A L=14.7 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 30 0 1 {name=l13 lab=LEGB}
C {lab_pin.sym} 530 0 0 0 {name=l14 lab=VBPP}
C {lab_pin.sym} 570 -30 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 570 0 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MPPB_4A L=14.7 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 30 0 1 {name=l17 lab=LEGB}
C {lab_pin.sym} 680 0 0 0 {name=l18 lab=VBPP}
C {lab_pin.sym} 720 -30 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 720 0 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 850 0 0 0 {name=MPPB_5A L=14.7 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 30 0 1 {name=l21 lab=LEGB}
C {lab_pin.sym} 830 0 0 0 {name=l22 lab=VBPP}
C {lab_pin.sym} 870 -30 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 870 0 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPPB_6A L=14.7 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l25 lab=LEGB}
C {lab_pin.sym} 980 0 0 0 {name=l26 lab=VBPP}
C {lab_pin.sym} 1020 -30 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1020 0 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MPCB_0 L=16.7 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 30 0 1 {name=l29 lab=LEGB}
C {lab_pin.sym} 1280 0 0 0 {name=l30 lab=VBPC}
C {lab_pin.sym} 1320 -30 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 1320 0 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1450 0 0 0 {name=MPCB_1 L=16.7 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 30 0 1 {name=l33 lab=LEGB}
C {lab_pin.sym} 1430 0 0 0 {name=l34 lab=VBPC}
C {lab_pin.sym} 1470 -30 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 1470 0 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MPCB_2 L=16.7 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l37 lab=LEGB}
C {lab_pin.sym} 1580 0 0 0 {name=l38 lab=VBPC}
C {lab_pin.sym} 1620 -30 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 1620 0 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1750 0 0 0 {name=MPCB_3 L=16.7 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 30 0 1 {name=l41 lab=LEGB}
C {lab_pin.sym} 1730 0 0 0 {name=l42 lab=VBPC}
C {lab_pin.sym} 1770 -30 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1770 0 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=MPCB_4 L=16.7 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 30 0 1 {name=l45 lab=LEGB}
C {lab_pin.sym} 1880 0 0 0 {name=l46 lab=VBPC}
C {lab_pin.sym} 1920 -30 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1920 0 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2050 0 0 0 {name=MPCB_5 L=16.7 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2070 30 0 1 {name=l49 lab=LEGB}
C {lab_pin.sym} 2030 0 0 0 {name=l50 lab=VBPC}
C {lab_pin.sym} 2070 -30 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 2070 0 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=MPCB_6 L=16.7 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 30 0 1 {name=l53 lab=LEGB}
C {lab_pin.sym} 2180 0 0 0 {name=l54 lab=VBPC}
C {lab_pin.sym} 2220 -30 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 2220 0 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2350 0 0 0 {name=MPCB_7 L=16.7 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2370 30 0 1 {name=l57 lab=LEGB}
C {lab_pin.sym} 2330 0 0 0 {name=l58 lab=VBPC}
C {lab_pin.sym} 2370 -30 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 2370 0 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2500 0 0 0 {name=MPCB_8 L=16.7 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 30 0 1 {name=l61 lab=LEGB}
C {lab_pin.sym} 2480 0 0 0 {name=l62 lab=VBPC}
C {lab_pin.sym} 2520 -30 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 2520 0 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2650 0 0 0 {name=MPCB_9 L=16.7 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2670 30 0 1 {name=l65 lab=LEGB}
C {lab_pin.sym} 2630 0 0 0 {name=l66 lab=VBPC}
C {lab_pin.sym} 2670 -30 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 2670 0 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MPCB_10 L=16.7 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 30 0 1 {name=l69 lab=LEGB}
C {lab_pin.sym} 2780 0 0 0 {name=l70 lab=VBPC}
C {lab_pin.sym} 2820 -30 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 2820 0 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2950 0 0 0 {name=MPCB_11 L=16.7 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2970 30 0 1 {name=l73 lab=LEGB}
C {lab_pin.sym} 2930 0 0 0 {name=l74 lab=VBPC}
C {lab_pin.sym} 2970 -30 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 2970 0 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3100 0 0 0 {name=MPCB_12 L=16.7 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 30 0 1 {name=l77 lab=LEGB}
C {lab_pin.sym} 3080 0 0 0 {name=l78 lab=VBPC}
C {lab_pin.sym} 3120 -30 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 3120 0 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3250 0 0 0 {name=MPCB_13 L=16.7 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3270 30 0 1 {name=l81 lab=LEGB}
C {lab_pin.sym} 3230 0 0 0 {name=l82 lab=VBPC}
C {lab_pin.sym} 3270 -30 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 3270 0 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 100 0 0 {name=MPCB_14 L=16.7 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 130 0 1 {name=l85 lab=LEGB}
C {lab_pin.sym} 1280 100 0 0 {name=l86 lab=VBPC}
C {lab_pin.sym} 1320 70 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 1320 100 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1450 100 0 0 {name=MPCB_15 L=16.7 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 130 0 1 {name=l89 lab=LEGB}
C {lab_pin.sym} 1430 100 0 0 {name=l90 lab=VBPC}
C {lab_pin.sym} 1470 70 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 1470 100 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 100 0 0 {name=MPCB_16 L=16.7 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 130 0 1 {name=l93 lab=LEGB}
C {lab_pin.sym} 1580 100 0 0 {name=l94 lab=VBPC}
C {lab_pin.sym} 1620 70 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 1620 100 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1750 100 0 0 {name=MPCB_17 L=16.7 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 130 0 1 {name=l97 lab=LEGB}
C {lab_pin.sym} 1730 100 0 0 {name=l98 lab=VBPC}
C {lab_pin.sym} 1770 70 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 1770 100 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1900 100 0 0 {name=MPCB_18 L=16.7 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 130 0 1 {name=l101 lab=LEGB}
C {lab_pin.sym} 1880 100 0 0 {name=l102 lab=VBPC}
C {lab_pin.sym} 1920 70 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 1920 100 0 1 {name=l104 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2050 100 0 0 {name=MPCB_19 L=16.7 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2070 130 0 1 {name=l105 lab=LEGB}
C {lab_pin.sym} 2030 100 0 0 {name=l106 lab=VBPC}
C {lab_pin.sym} 2070 70 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 2070 100 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2200 100 0 0 {name=MPCB_20 L=16.7 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 130 0 1 {name=l109 lab=LEGB}
C {lab_pin.sym} 2180 100 0 0 {name=l110 lab=VBPC}
C {lab_pin.sym} 2220 70 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 2220 100 0 1 {name=l112 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2350 100 0 0 {name=MPCB_21 L=16.7 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2370 130 0 1 {name=l113 lab=LEGB}
C {lab_pin.sym} 2330 100 0 0 {name=l114 lab=VBPC}
C {lab_pin.sym} 2370 70 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 2370 100 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2500 100 0 0 {name=MPCB_22 L=16.7 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 130 0 1 {name=l117 lab=LEGB}
C {lab_pin.sym} 2480 100 0 0 {name=l118 lab=VBPC}
C {lab_pin.sym} 2520 70 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 2520 100 0 1 {name=l120 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2650 100 0 0 {name=MPCB_23 L=16.7 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2670 130 0 1 {name=l121 lab=LEGB}
C {lab_pin.sym} 2630 100 0 0 {name=l122 lab=VBPC}
C {lab_pin.sym} 2670 70 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 2670 100 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2800 100 0 0 {name=MPCB_24 L=16.7 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 130 0 1 {name=l125 lab=LEGB}
C {lab_pin.sym} 2780 100 0 0 {name=l126 lab=VBPC}
C {lab_pin.sym} 2820 70 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 2820 100 0 1 {name=l128 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2950 100 0 0 {name=MPCB_25 L=16.7 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2970 130 0 1 {name=l129 lab=LEGB}
C {lab_pin.sym} 2930 100 0 0 {name=l130 lab=VBPC}
C {lab_pin.sym} 2970 70 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 2970 100 0 1 {name=l132 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3100 100 0 0 {name=MPCB_26 L=16.7 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 130 0 1 {name=l133 lab=LEGB}
C {lab_pin.sym} 3080 100 0 0 {name=l134 lab=VBPC}
C {lab_pin.sym} 3120 70 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} 3120 100 0 1 {name=l136 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3250 100 0 0 {name=MPCB_27 L=16.7 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3270 130 0 1 {name=l137 lab=LEGB}
C {lab_pin.sym} 3230 100 0 0 {name=l138 lab=VBPC}
C {lab_pin.sym} 3270 70 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 3270 100 0 1 {name=l140 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=MSWB L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 30 0 1 {name=l141 lab=ISUM}
C {lab_pin.sym} 3580 0 0 0 {name=l142 lab=VSS}
C {lab_pin.sym} 3620 -30 0 1 {name=l143 lab=LEGB}
C {lab_pin.sym} 3620 0 0 1 {name=l144 lab=LEGB}
T {switch W 1 L 1, own nwell at its source: no body effect, low drop} 3660 40 0 0 0.2 0.2 {}
T {leg 0: 1 unit(s); PTAT 1 x (4 in series, W 0.6 L 19.7), CTAT 1 x (W 0.6 L 16.7)} 0 540 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 600 0 0 {name=MPP0_0A L=19.7 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 630 0 1 {name=l145 lab=NP0_0A}
C {lab_pin.sym} 80 600 0 0 {name=l146 lab=VBPP}
C {lab_pin.sym} 120 570 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} 120 600 0 1 {name=l148 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 700 0 0 {name=MPP0_0B L=19.7 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 730 0 1 {name=l149 lab=NP0_0B}
C {lab_pin.sym} 80 700 0 0 {name=l150 lab=VBPP}
C {lab_pin.sym} 120 670 0 1 {name=l151 lab=NP0_0A}
C {lab_pin.sym} 120 700 0 1 {name=l152 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 800 0 0 {name=MPP0_0C L=19.7 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 830 0 1 {name=l153 lab=NP0_0C}
C {lab_pin.sym} 80 800 0 0 {name=l154 lab=VBPP}
C {lab_pin.sym} 120 770 0 1 {name=l155 lab=NP0_0B}
C {lab_pin.sym} 120 800 0 1 {name=l156 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 900 0 0 {name=MPP0_0D L=19.7 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 930 0 1 {name=l157 lab=LEG0}
C {lab_pin.sym} 80 900 0 0 {name=l158 lab=VBPP}
C {lab_pin.sym} 120 870 0 1 {name=l159 lab=NP0_0C}
C {lab_pin.sym} 120 900 0 1 {name=l160 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 600 0 0 {name=MPC0_0 L=16.7 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 630 0 1 {name=l161 lab=LEG0}
C {lab_pin.sym} 1280 600 0 0 {name=l162 lab=VBPC}
C {lab_pin.sym} 1320 570 0 1 {name=l163 lab=VDD}
C {lab_pin.sym} 1320 600 0 1 {name=l164 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3600 600 0 0 {name=MSW0 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 630 0 1 {name=l165 lab=ISUM}
C {lab_pin.sym} 3580 600 0 0 {name=l166 lab=TRIMB0}
C {lab_pin.sym} 3620 570 0 1 {name=l167 lab=LEG0}
C {lab_pin.sym} 3620 600 0 1 {name=l168 lab=LEG0}
T {switch, on for TRIM = 1} 3660 640 0 0 0.2 0.2 {}
T {leg 1: 2 unit(s); PTAT 1 x (2 in series, W 0.6 L 17.4), CTAT 2 x (W 0.6 L 16.7)} 0 1140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1200 0 0 {name=MPP1_0A L=17.4 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1230 0 1 {name=l169 lab=NP1_0A}
C {lab_pin.sym} 80 1200 0 0 {name=l170 lab=VBPP}
C {lab_pin.sym} 120 1170 0 1 {name=l171 lab=VDD}
C {lab_pin.sym} 120 1200 0 1 {name=l172 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 1300 0 0 {name=MPP1_0B L=17.4 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1330 0 1 {name=l173 lab=LEG1}
C {lab_pin.sym} 80 1300 0 0 {name=l174 lab=VBPP}
C {lab_pin.sym} 120 1270 0 1 {name=l175 lab=NP1_0A}
C {lab_pin.sym} 120 1300 0 1 {name=l176 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1200 0 0 {name=MPC1_0 L=16.7 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1230 0 1 {name=l177 lab=LEG1}
C {lab_pin.sym} 1280 1200 0 0 {name=l178 lab=VBPC}
C {lab_pin.sym} 1320 1170 0 1 {name=l179 lab=VDD}
C {lab_pin.sym} 1320 1200 0 1 {name=l180 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1450 1200 0 0 {name=MPC1_1 L=16.7 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 1230 0 1 {name=l181 lab=LEG1}
C {lab_pin.sym} 1430 1200 0 0 {name=l182 lab=VBPC}
C {lab_pin.sym} 1470 1170 0 1 {name=l183 lab=VDD}
C {lab_pin.sym} 1470 1200 0 1 {name=l184 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3600 1200 0 0 {name=MSW1 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 1230 0 1 {name=l185 lab=ISUM}
C {lab_pin.sym} 3580 1200 0 0 {name=l186 lab=TRIMB1}
C {lab_pin.sym} 3620 1170 0 1 {name=l187 lab=LEG1}
C {lab_pin.sym} 3620 1200 0 1 {name=l188 lab=LEG1}
T {switch, on for TRIM = 1} 3660 1240 0 0 0.2 0.2 {}
T {leg 2: 4 unit(s); PTAT 1 x (1 in series, W 0.6 L 14.7), CTAT 4 x (W 0.6 L 16.7)} 0 1740 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1800 0 0 {name=MPP2_0A L=14.7 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1830 0 1 {name=l189 lab=LEG2}
C {lab_pin.sym} 80 1800 0 0 {name=l190 lab=VBPP}
C {lab_pin.sym} 120 1770 0 1 {name=l191 lab=VDD}
C {lab_pin.sym} 120 1800 0 1 {name=l192 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1800 0 0 {name=MPC2_0 L=16.7 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1830 0 1 {name=l193 lab=LEG2}
C {lab_pin.sym} 1280 1800 0 0 {name=l194 lab=VBPC}
C {lab_pin.sym} 1320 1770 0 1 {name=l195 lab=VDD}
C {lab_pin.sym} 1320 1800 0 1 {name=l196 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1450 1800 0 0 {name=MPC2_1 L=16.7 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 1830 0 1 {name=l197 lab=LEG2}
C {lab_pin.sym} 1430 1800 0 0 {name=l198 lab=VBPC}
C {lab_pin.sym} 1470 1770 0 1 {name=l199 lab=VDD}
C {lab_pin.sym} 1470 1800 0 1 {name=l200 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1800 0 0 {name=MPC2_2 L=16.7 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1830 0 1 {name=l201 lab=LEG2}
C {lab_pin.sym} 1580 1800 0 0 {name=l202 lab=VBPC}
C {lab_pin.sym} 1620 1770 0 1 {name=l203 lab=VDD}
C {lab_pin.sym} 1620 1800 0 1 {name=l204 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1750 1800 0 0 {name=MPC2_3 L=16.7 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 1830 0 1 {name=l205 lab=LEG2}
C {lab_pin.sym} 1730 1800 0 0 {name=l206 lab=VBPC}
C {lab_pin.sym} 1770 1770 0 1 {name=l207 lab=VDD}
C {lab_pin.sym} 1770 1800 0 1 {name=l208 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3600 1800 0 0 {name=MSW2 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 1830 0 1 {name=l209 lab=ISUM}
C {lab_pin.sym} 3580 1800 0 0 {name=l210 lab=TRIMB2}
C {lab_pin.sym} 3620 1770 0 1 {name=l211 lab=LEG2}
C {lab_pin.sym} 3620 1800 0 1 {name=l212 lab=LEG2}
T {switch, on for TRIM = 1} 3660 1840 0 0 0.2 0.2 {}
T {leg 3: 8 unit(s); PTAT 2 x (1 in series, W 0.6 L 14.7), CTAT 8 x (W 0.6 L 16.7)} 0 2340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2400 0 0 {name=MPP3_0A L=14.7 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2430 0 1 {name=l213 lab=LEG3}
C {lab_pin.sym} 80 2400 0 0 {name=l214 lab=VBPP}
C {lab_pin.sym} 120 2370 0 1 {name=l215 lab=VDD}
C {lab_pin.sym} 120 2400 0 1 {name=l216 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 250 2400 0 0 {name=MPP3_1A L=14.7 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 2430 0 1 {name=l217 lab=LEG3}
C {lab_pin.sym} 230 2400 0 0 {name=l218 lab=VBPP}
C {lab_pin.sym} 270 2370 0 1 {name=l219 lab=VDD}
C {lab_pin.sym} 270 2400 0 1 {name=l220 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 2400 0 0 {name=MPC3_0 L=16.7 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 2430 0 1 {name=l221 lab=LEG3}
C {lab_pin.sym} 1280 2400 0 0 {name=l222 lab=VBPC}
C {lab_pin.sym} 1320 2370 0 1 {name=l223 lab=VDD}
C {lab_pin.sym} 1320 2400 0 1 {name=l224 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1450 2400 0 0 {name=MPC3_1 L=16.7 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 2430 0 1 {name=l225 lab=LEG3}
C {lab_pin.sym} 1430 2400 0 0 {name=l226 lab=VBPC}
C {lab_pin.sym} 1470 2370 0 1 {name=l227 lab=VDD}
C {lab_pin.sym} 1470 2400 0 1 {name=l228 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2400 0 0 {name=MPC3_2 L=16.7 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2430 0 1 {name=l229 lab=LEG3}
C {lab_pin.sym} 1580 2400 0 0 {name=l230 lab=VBPC}
C {lab_pin.sym} 1620 2370 0 1 {name=l231 lab=VDD}
C {lab_pin.sym} 1620 2400 0 1 {name=l232 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1750 2400 0 0 {name=MPC3_3 L=16.7 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 2430 0 1 {name=l233 lab=LEG3}
C {lab_pin.sym} 1730 2400 0 0 {name=l234 lab=VBPC}
C {lab_pin.sym} 1770 2370 0 1 {name=l235 lab=VDD}
C {lab_pin.sym} 1770 2400 0 1 {name=l236 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1900 2400 0 0 {name=MPC3_4 L=16.7 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 2430 0 1 {name=l237 lab=LEG3}
C {lab_pin.sym} 1880 2400 0 0 {name=l238 lab=VBPC}
C {lab_pin.sym} 1920 2370 0 1 {name=l239 lab=VDD}
C {lab_pin.sym} 1920 2400 0 1 {name=l240 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2050 2400 0 0 {name=MPC3_5 L=16.7 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2070 2430 0 1 {name=l241 lab=LEG3}
C {lab_pin.sym} 2030 2400 0 0 {name=l242 lab=VBPC}
C {lab_pin.sym} 2070 2370 0 1 {name=l243 lab=VDD}
C {lab_pin.sym} 2070 2400 0 1 {name=l244 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2200 2400 0 0 {name=MPC3_6 L=16.7 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 2430 0 1 {name=l245 lab=LEG3}
C {lab_pin.sym} 2180 2400 0 0 {name=l246 lab=VBPC}
C {lab_pin.sym} 2220 2370 0 1 {name=l247 lab=VDD}
C {lab_pin.sym} 2220 2400 0 1 {name=l248 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2350 2400 0 0 {name=MPC3_7 L=16.7 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2370 2430 0 1 {name=l249 lab=LEG3}
C {lab_pin.sym} 2330 2400 0 0 {name=l250 lab=VBPC}
C {lab_pin.sym} 2370 2370 0 1 {name=l251 lab=VDD}
C {lab_pin.sym} 2370 2400 0 1 {name=l252 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3600 2400 0 0 {name=MSW3 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 2430 0 1 {name=l253 lab=ISUM}
C {lab_pin.sym} 3580 2400 0 0 {name=l254 lab=TRIMB3}
C {lab_pin.sym} 3620 2370 0 1 {name=l255 lab=LEG3}
C {lab_pin.sym} 3620 2400 0 1 {name=l256 lab=LEG3}
T {switch, on for TRIM = 1} 3660 2440 0 0 0.2 0.2 {}
T {TRIM inverters and their header, L 1 for low leakage, header off in power-down} 0 3040 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 3100 0 0 {name=MHDR L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 3130 0 1 {name=l257 lab=HDR}
C {lab_pin.sym} 80 3100 0 0 {name=l258 lab=PDD}
C {lab_pin.sym} 120 3070 0 1 {name=l259 lab=VDD}
C {lab_pin.sym} 120 3100 0 1 {name=l260 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 3100 0 0 {name=MIP0 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3130 0 1 {name=l261 lab=TRIMB0}
C {lab_pin.sym} 380 3100 0 0 {name=l262 lab=TRIM0}
C {lab_pin.sym} 420 3070 0 1 {name=l263 lab=HDR}
C {lab_pin.sym} 420 3100 0 1 {name=l264 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 3250 0 0 {name=MIN0 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3220 0 1 {name=l265 lab=TRIMB0}
C {lab_pin.sym} 380 3250 0 0 {name=l266 lab=TRIM0}
C {lab_pin.sym} 420 3280 0 1 {name=l267 lab=VSS}
C {lab_pin.sym} 420 3250 0 1 {name=l268 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 3100 0 0 {name=MIP1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 3130 0 1 {name=l269 lab=TRIMB1}
C {lab_pin.sym} 680 3100 0 0 {name=l270 lab=TRIM1}
C {lab_pin.sym} 720 3070 0 1 {name=l271 lab=HDR}
C {lab_pin.sym} 720 3100 0 1 {name=l272 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 3250 0 0 {name=MIN1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 3220 0 1 {name=l273 lab=TRIMB1}
C {lab_pin.sym} 680 3250 0 0 {name=l274 lab=TRIM1}
C {lab_pin.sym} 720 3280 0 1 {name=l275 lab=VSS}
C {lab_pin.sym} 720 3250 0 1 {name=l276 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 3100 0 0 {name=MIP2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 3130 0 1 {name=l277 lab=TRIMB2}
C {lab_pin.sym} 980 3100 0 0 {name=l278 lab=TRIM2}
C {lab_pin.sym} 1020 3070 0 1 {name=l279 lab=HDR}
C {lab_pin.sym} 1020 3100 0 1 {name=l280 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 3250 0 0 {name=MIN2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 3220 0 1 {name=l281 lab=TRIMB2}
C {lab_pin.sym} 980 3250 0 0 {name=l282 lab=TRIM2}
C {lab_pin.sym} 1020 3280 0 1 {name=l283 lab=VSS}
C {lab_pin.sym} 1020 3250 0 1 {name=l284 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 3100 0 0 {name=MIP3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 3130 0 1 {name=l285 lab=TRIMB3}
C {lab_pin.sym} 1280 3100 0 0 {name=l286 lab=TRIM3}
C {lab_pin.sym} 1320 3070 0 1 {name=l287 lab=HDR}
C {lab_pin.sym} 1320 3100 0 1 {name=l288 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 3250 0 0 {name=MIN3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 3220 0 1 {name=l289 lab=TRIMB3}
C {lab_pin.sym} 1280 3250 0 0 {name=l290 lab=TRIM3}
C {lab_pin.sym} 1320 3280 0 1 {name=l291 lab=VSS}
C {lab_pin.sym} 1320 3250 0 1 {name=l292 lab=VSS}
T {cascode-bias leg, no switch: 4 copies of a VBPC diode device, ICB = 4/6 x IC} 0 3440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 3500 0 0 {name=MCB0 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 3530 0 1 {name=l293 lab=ICB}
C {lab_pin.sym} 80 3500 0 0 {name=l294 lab=VBPC}
C {lab_pin.sym} 120 3470 0 1 {name=l295 lab=VDD}
C {lab_pin.sym} 120 3500 0 1 {name=l296 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 3500 0 0 {name=MCB1 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3530 0 1 {name=l297 lab=ICB}
C {lab_pin.sym} 380 3500 0 0 {name=l298 lab=VBPC}
C {lab_pin.sym} 420 3470 0 1 {name=l299 lab=VDD}
C {lab_pin.sym} 420 3500 0 1 {name=l300 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 3500 0 0 {name=MCB2 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 3530 0 1 {name=l301 lab=ICB}
C {lab_pin.sym} 680 3500 0 0 {name=l302 lab=VBPC}
C {lab_pin.sym} 720 3470 0 1 {name=l303 lab=VDD}
C {lab_pin.sym} 720 3500 0 1 {name=l304 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 3500 0 0 {name=MCB3 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 3530 0 1 {name=l305 lab=ICB}
C {lab_pin.sym} 980 3500 0 0 {name=l306 lab=VBPC}
C {lab_pin.sym} 1020 3470 0 1 {name=l307 lab=VDD}
C {lab_pin.sym} 1020 3500 0 1 {name=l308 lab=VDD}
