v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hb_sum.sch  summing mirror, trim legs, cascode-bias leg} 100 -800 0 0 0.4 0.4 {}
T {Every pfet is the core diodes' unit, W 2 L 5 (hb_core: 20 units on VBPP, 12 on VBPC), so each leg-to-diode ratio is a count and stays flat over temperature and corner.} 100 -740 0 0 0.25 0.25 {}
T {A unit on VBPP carries IP/20, on VBPC IC/12: one unit of each is one unit leg. Parallel units only: series stacks of this device do not divide (2 in series carry 0.60 of one, 4 carry 0.33).} 100 -710 0 0 0.25 0.25 {}
T {Base leg 27 unit legs, trim legs 1, 2, 4, 8: s/B = 1/27, reach +-21.7 %, steps 2.90 %; ISUM about 200 nA at code 8 (hb_dist halves it)} 100 -680 0 0 0.25 0.25 {}
T {nfet switches into ISUM (about 0.6 V): gate drive at least 0.3 V over VT at 1.62 V, no well on a leg node} 100 -650 0 0 0.25 0.25 {}
C {devices/iopin.sym} 100 -400 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 100 400 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} 100 -300 0 1 {name=p3 lab=PDD}
C {devices/iopin.sym} 100 220 0 1 {name=p4 lab=VBPP}
C {devices/iopin.sym} 100 260 0 1 {name=p5 lab=VBPC}
C {devices/iopin.sym} 100 -90 0 1 {name=p6 lab=TRIM3}
C {devices/iopin.sym} 100 -60 0 1 {name=p7 lab=TRIM2}
C {devices/iopin.sym} 100 -30 0 1 {name=p8 lab=TRIM1}
C {devices/iopin.sym} 100 0 0 1 {name=p9 lab=TRIM0}
C {devices/iopin.sym} 3600 150 0 0 {name=p10 lab=ISUM}
C {devices/iopin.sym} 3600 -200 0 0 {name=p11 lab=ICB}
N 100 -400 3320 -400 {}
N 100 400 620 400 {}
T {TRIM buffers, two inverters a bit,
L 1 for low leakage, header off in power-down} 200 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MHDR L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 220 -400 220 -330 {}
N 220 -330 220 -300 {}
N 100 -300 180 -300 {}
N 220 -270 220 -220 {}
N 220 -220 620 -220 {}
C {lab_pin.sym} 300 -220 0 0 {name=l1 lab=HDR}
T {header, off in power-down} 240 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 380 -120 0 0 {name=MIP[0..3] L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 380 60 0 0 {name=MIN[0..3] L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 400 -220 400 -150 {}
N 400 -120 470 -120 {}
C {lab_pin.sym} 470 -120 0 1 {name=l2 lab=VDD}
N 400 90 400 400 {}
N 400 60 400 90 {}
N 400 -90 400 30 {}
N 360 -120 340 -120 {}
N 340 -120 340 60 {}
N 340 60 360 60 {}
N 300 -30 340 -30 {}
C {lab_pin.sym} 300 -30 0 0 {name=l3 lab=TRIM[0..3]}
N 400 -30 560 -30 {}
C {lab_pin.sym} 550 -30 0 0 {name=l4 lab=TRIMB[0..3]}
C {sky130_fd_pr/pfet_01v8.sym} 600 -120 0 0 {name=MJP[0..3] L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 60 0 0 {name=MJN[0..3] L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 620 -220 620 -150 {}
N 620 -120 690 -120 {}
C {lab_pin.sym} 690 -120 0 1 {name=l5 lab=VDD}
N 620 90 620 400 {}
N 620 60 620 90 {}
N 620 -90 620 30 {}
N 580 -120 560 -120 {}
N 560 -120 560 60 {}
N 560 60 580 60 {}
N 620 -30 700 -30 {}
C {lab_pin.sym} 700 -30 0 1 {name=l6 lab=TRIMS[0..3]}
T {one bit of four drawn:
TRIMk to TRIMBk to TRIMSk} 420 130 0 0 0.2 0.2 {}
T {leg B: 27 unit legs, 27 units on VBPP and 27 on VBPC (W 2 L 5)} 840 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=MPPB_[0..26] L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 920 -400 920 -330 {}
N 920 -330 920 -300 {}
N 840 -300 880 -300 {}
C {lab_pin.sym} 840 -300 0 0 {name=l7 lab=VBPP}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -300 0 0 {name=MPCB_[0..26] L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1160 -400 1160 -330 {}
N 1160 -330 1160 -300 {}
N 1080 -300 1120 -300 {}
C {lab_pin.sym} 1080 -300 0 0 {name=l8 lab=VBPC}
N 920 -270 920 -200 {}
N 1160 -270 1160 -200 {}
N 920 -200 1160 -200 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 0 0 0 {name=MSWB L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1040 -200 1040 -30 {}
C {lab_pin.sym} 1040 -120 0 1 {name=l9 lab=LEGB}
N 960 0 1000 0 {}
C {lab_pin.sym} 960 0 0 0 {name=l10 lab=VDD}
N 1040 0 1120 0 {}
C {lab_pin.sym} 1120 0 0 1 {name=l11 lab=VSS}
N 1040 30 1040 150 {}
T {base switch, always on:
every leg sees the same drop} 1060 40 0 0 0.2 0.2 {}
T {leg 3: 8 unit legs, 8 units on each rail} 1320 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 -300 0 0 {name=MPP3_[0..7] L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1400 -400 1400 -330 {}
N 1400 -330 1400 -300 {}
N 1320 -300 1360 -300 {}
C {lab_pin.sym} 1320 -300 0 0 {name=l12 lab=VBPP}
C {sky130_fd_pr/pfet_01v8.sym} 1620 -300 0 0 {name=MPC3_[0..7] L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1640 -400 1640 -330 {}
N 1640 -330 1640 -300 {}
N 1560 -300 1600 -300 {}
C {lab_pin.sym} 1560 -300 0 0 {name=l13 lab=VBPC}
N 1400 -270 1400 -200 {}
N 1640 -270 1640 -200 {}
N 1400 -200 1640 -200 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MSW3 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1520 -200 1520 -30 {}
C {lab_pin.sym} 1520 -120 0 1 {name=l14 lab=LEG3}
N 1440 0 1480 0 {}
C {lab_pin.sym} 1440 0 0 0 {name=l15 lab=TRIMS3}
N 1520 0 1600 0 {}
C {lab_pin.sym} 1600 0 0 1 {name=l16 lab=VSS}
N 1520 30 1520 150 {}
T {switch, on for TRIM3 = 1} 1540 40 0 0 0.2 0.2 {}
T {leg 2: 4 unit legs} 1800 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 -300 0 0 {name=MPP2_[0..3] L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1880 -400 1880 -330 {}
N 1880 -330 1880 -300 {}
N 1800 -300 1840 -300 {}
C {lab_pin.sym} 1800 -300 0 0 {name=l17 lab=VBPP}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -300 0 0 {name=MPC2_[0..3] L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2120 -400 2120 -330 {}
N 2120 -330 2120 -300 {}
N 2040 -300 2080 -300 {}
C {lab_pin.sym} 2040 -300 0 0 {name=l18 lab=VBPC}
N 1880 -270 1880 -200 {}
N 2120 -270 2120 -200 {}
N 1880 -200 2120 -200 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 0 0 0 {name=MSW2 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2000 -200 2000 -30 {}
C {lab_pin.sym} 2000 -120 0 1 {name=l19 lab=LEG2}
N 1920 0 1960 0 {}
C {lab_pin.sym} 1920 0 0 0 {name=l20 lab=TRIMS2}
N 2000 0 2080 0 {}
C {lab_pin.sym} 2080 0 0 1 {name=l21 lab=VSS}
N 2000 30 2000 150 {}
T {switch, on for TRIM2 = 1} 2020 40 0 0 0.2 0.2 {}
T {leg 1: 2 unit legs} 2280 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 -300 0 0 {name=MPP1_[0..1] L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2360 -400 2360 -330 {}
N 2360 -330 2360 -300 {}
N 2280 -300 2320 -300 {}
C {lab_pin.sym} 2280 -300 0 0 {name=l22 lab=VBPP}
C {sky130_fd_pr/pfet_01v8.sym} 2580 -300 0 0 {name=MPC1_[0..1] L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2600 -400 2600 -330 {}
N 2600 -330 2600 -300 {}
N 2520 -300 2560 -300 {}
C {lab_pin.sym} 2520 -300 0 0 {name=l23 lab=VBPC}
N 2360 -270 2360 -200 {}
N 2600 -270 2600 -200 {}
N 2360 -200 2600 -200 {}
C {sky130_fd_pr/nfet_01v8.sym} 2460 0 0 0 {name=MSW1 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2480 -200 2480 -30 {}
C {lab_pin.sym} 2480 -120 0 1 {name=l24 lab=LEG1}
N 2400 0 2440 0 {}
C {lab_pin.sym} 2400 0 0 0 {name=l25 lab=TRIMS1}
N 2480 0 2560 0 {}
C {lab_pin.sym} 2560 0 0 1 {name=l26 lab=VSS}
N 2480 30 2480 150 {}
T {switch, on for TRIM1 = 1} 2500 40 0 0 0.2 0.2 {}
T {leg 0: 1 unit leg} 2760 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2820 -300 0 0 {name=MPP0_0 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2840 -400 2840 -330 {}
N 2840 -330 2840 -300 {}
N 2760 -300 2800 -300 {}
C {lab_pin.sym} 2760 -300 0 0 {name=l27 lab=VBPP}
C {sky130_fd_pr/pfet_01v8.sym} 3060 -300 0 0 {name=MPC0_0 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3080 -400 3080 -330 {}
N 3080 -330 3080 -300 {}
N 3000 -300 3040 -300 {}
C {lab_pin.sym} 3000 -300 0 0 {name=l28 lab=VBPC}
N 2840 -270 2840 -200 {}
N 3080 -270 3080 -200 {}
N 2840 -200 3080 -200 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 0 0 0 {name=MSW0 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2960 -200 2960 -30 {}
C {lab_pin.sym} 2960 -120 0 1 {name=l29 lab=LEG0}
N 2880 0 2920 0 {}
C {lab_pin.sym} 2880 0 0 0 {name=l30 lab=TRIMS0}
N 2960 0 3040 0 {}
C {lab_pin.sym} 3040 0 0 1 {name=l31 lab=VSS}
N 2960 30 2960 150 {}
T {switch, on for TRIM0 = 1} 2980 40 0 0 0.2 0.2 {}
N 1040 150 3600 150 {}
C {lab_pin.sym} 3400 150 0 0 {name=l32 lab=ISUM}
T {cascode-bias leg, no switch:
6 units on VBPC, ICB = IC/2} 3240 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -300 0 0 {name=MCB[0..5] L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3320 -400 3320 -330 {}
N 3320 -330 3320 -300 {}
N 3240 -300 3280 -300 {}
C {lab_pin.sym} 3240 -300 0 0 {name=l33 lab=VBPC}
N 3320 -270 3320 -200 {}
N 3320 -200 3600 -200 {}
