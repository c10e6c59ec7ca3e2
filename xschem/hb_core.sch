v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hb_core.sch  PTAT beta-multiplier and VGS-over-R CTAT core} 160 -760 0 0 0.4 0.4 {}
T {PTAT: MP1/MP2 mirror 1:1 over the MN1/MN2 pair (K = 8) and RP, subthreshold: IP = UT ln8 / RP} 160 -700 0 0 0.25 0.25 {}
T {CTAT: MN6 follows VCD and holds VX at VGS5 across RC, MP5 feeds MN5 with IP/2: IC = VGS5 / RC} 160 -670 0 0 0.25 0.25 {}
T {RP and RC are one res_xhigh_po unit segment (W 0.35, L 51.7) interleaved in one array with end dummies; L sets IP and IC together and centres the crossings on the trim} 160 -640 0 0 0.25 0.25 {}
T {Every pfet is the unit W 2 L 5 that hb_sum legs copy: leg-to-diode ratios are counts, flat over temperature and corner} 160 -610 0 0 0.25 0.25 {}
T {MN1 and MN2 drawn common-centroid with dummies; MN2 body is the substrate (VSS). Ccomp sits from VCD to VSS, not across MN5: gm6 above gm5 would make that worse} 160 -580 0 0 0.25 0.25 {}
C {devices/iopin.sym} 160 -400 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 160 260 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} 1760 -340 0 0 {name=p3 lab=VBPP}
C {devices/iopin.sym} 1760 -300 0 0 {name=p4 lab=VBPC}
C {devices/iopin.sym} 1760 -260 0 0 {name=p5 lab=VBNP}
C {devices/iopin.sym} 1760 -220 0 0 {name=p6 lab=VCD}
N 160 -400 1320 -400 {}
N 160 260 1500 260 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 1 {name=MP1_[1..20] L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 280 -400 280 -330 {}
N 280 -330 280 -300 {}
T {1:1 copy into MN1} 100 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MP2_[1..20] L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 620 -400 620 -330 {}
N 620 -330 620 -300 {}
T {VBPP diode, 20 units of about 1.45 nA:
hb_sum legs copy one unit exactly} 640 -270 0 0 0.2 0.2 {}
N 320 -300 580 -300 {}
N 540 -300 540 -230 {}
N 540 -230 620 -230 {}
N 620 -270 620 -30 {}
N 620 -230 940 -230 {}
N 940 -230 940 -300 {}
N 940 -300 980 -300 {}
C {lab_pin.sym} 800 -230 0 0 {name=l1 lab=VBPP}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 1 {name=MN1 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 280 -270 280 -30 {}
N 280 30 280 260 {}
N 280 0 280 30 {}
N 280 -60 360 -60 {}
N 360 -60 360 0 {}
N 320 0 580 0 {}
C {lab_pin.sym} 280 -150 0 0 {name=l2 lab=VBNP}
T {unit, weak inversion at 25 nA} 100 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN2_[1..8] L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 620 0 700 0 {}
C {lab_pin.sym} 700 0 0 1 {name=l3 lab=VSS}
T {K = 8 units} 700 30 0 0 0.2 0.2 {}
N 620 30 620 70 {}
C {lab_pin.sym} 620 70 0 0 {name=l4 lab=SP}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 620 140 0 0 {name=RP_[1..6] L=51.7 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 620 110 0 0 {name=l5 lab=SP,RP[1..5]}
C {lab_pin.sym} 620 170 0 0 {name=l6 lab=RP[1..5],VSS}
C {lab_pin.sym} 600 140 0 0 {name=l7 lab=VSS}
T {RP = 6 units in series, SP to VSS:
IP about 30 nA (IP RP = 2.6 UT simulated)} 640 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 -160 0 1 {name=MCC L=7 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 900 -160 1020 -160 {}
N 860 -190 860 260 {}
T {about 0.3 pF, loop compensation} 680 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=MP5_[1..10] L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1020 -400 1020 -330 {}
N 1020 -330 1020 -300 {}
T {IP/2 into MN5} 1040 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 1 {name=MN5_[1..4] L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1020 -270 1020 -30 {}
N 1020 30 1020 260 {}
N 1020 0 1020 30 {}
C {lab_pin.sym} 1020 -220 0 0 {name=l8 lab=VCD}
T {W/L 32, VGS5 near 0.3 V} 1070 20 0 0 0.2 0.2 {}
N 1020 -100 1280 -100 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -100 0 0 {name=MN6 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1320 -100 1400 -100 {}
C {lab_pin.sym} 1400 -100 0 1 {name=l9 lab=VSS}
T {follower, holds VX at VGS5} 1340 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -300 0 0 {name=MP6_[1..12] L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1320 -400 1320 -330 {}
N 1320 -330 1320 -300 {}
N 1240 -300 1280 -300 {}
N 1240 -300 1240 -220 {}
N 1240 -220 1320 -220 {}
N 1320 -270 1320 -130 {}
C {lab_pin.sym} 1320 -170 0 1 {name=l10 lab=VBPC}
T {VBPC diode, 12 units of about 4.2 nA} 1340 -270 0 0 0.2 0.2 {}
N 1320 -70 1320 70 {}
N 1060 0 1320 0 {}
C {lab_pin.sym} 1320 70 0 0 {name=l11 lab=VX}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1320 140 0 0 {name=RC_[1..15] L=51.7 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1320 110 0 0 {name=l12 lab=VX,RC[1..14]}
C {lab_pin.sym} 1320 170 0 0 {name=l13 lab=RC[1..14],VSS}
C {lab_pin.sym} 1300 140 0 0 {name=l14 lab=VSS}
T {RC = 15 units in series, VX to VSS:
IC about 52 nA; NUP over NUC sets the TC} 1340 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1500 140 0 0 {name=RD_[1..2] L=51.7 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 1500 170 1500 260 {}
N 1500 110 1500 90 {}
N 1500 90 1440 90 {}
N 1440 90 1440 260 {}
N 1480 140 1440 140 {}
T {end dummies, shorted} 1520 100 0 0 0.2 0.2 {}
