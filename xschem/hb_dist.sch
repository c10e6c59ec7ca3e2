v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hb_dist.sch  cascoded master and eight 100 nA sinks} 100 -720 0 0 0.4 0.4 {}
T {Lower devices L 20 for matching: 20 um2 a unit, 80 an output, 160 the master. An output is four W 1 units, not one W 4: master and outputs share one unit and one model bin (W 1 and W 2 differ in gain, 2.24 to 2.48)} 100 -660 0 0 0.25 0.25 {}
T {VCN: ICB into 5 series nfet W 0.5 L 20 (W 0.42 L 20 has a bad model bin at ss), lower devices at about 4.5 UT above saturation} 100 -630 0 0 0.25 0.25 {}
T {Cascodes W/L 2 and 4, weak inversion: outputs hold down to 0.25 V. 100 nA in each W 4 L 1 cascode, master and outputs alike, so NM and NO sit at one VDS} 100 -600 0 0 0.25 0.25 {}
C {devices/iopin.sym} 100 400 0 1 {name=p1 lab=VSS}
C {devices/iopin.sym} 100 -250 0 1 {name=p2 lab=ISUM}
C {devices/iopin.sym} 100 -350 0 1 {name=p3 lab=ICB}
C {devices/iopin.sym} 2000 60 0 0 {name=p4 lab=VBN}
C {devices/iopin.sym} 2000 100 0 0 {name=p5 lab=VCN}
C {devices/iopin.sym} 2000 -370 0 0 {name=p6 lab=IOUT0}
C {devices/iopin.sym} 2000 -340 0 0 {name=p7 lab=IOUT1}
C {devices/iopin.sym} 2000 -310 0 0 {name=p8 lab=IOUT2}
C {devices/iopin.sym} 2000 -280 0 0 {name=p9 lab=IOUT3}
C {devices/iopin.sym} 2000 -250 0 0 {name=p10 lab=IOUT4}
C {devices/iopin.sym} 2000 -220 0 0 {name=p11 lab=IOUT5}
C {devices/iopin.sym} 2000 -190 0 0 {name=p12 lab=IOUT6}
C {devices/iopin.sym} 2000 -160 0 0 {name=p13 lab=IOUT7}
N 100 400 1720 400 {}
T {master, diode taken at the cascode drain:
8 units for ISUM of 200 nA, each output 4 units;
8 and 4, not 4 and 2, for the output mismatch row} 160 -180 0 0 0.2 0.2 {}
N 100 -250 600 -250 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -100 0 1 {name=MNC[0..1] L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 480 -130 480 -250 {}
N 480 -100 400 -100 {}
C {lab_pin.sym} 400 -100 0 0 {name=l1 lab=VSS}
N 480 -70 480 70 {}
C {lab_pin.sym} 480 0 0 0 {name=l2 lab=NM}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 1 {name=MNM[0..7] L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 480 130 480 400 {}
N 480 100 480 130 {}
C {sky130_fd_pr/res_generic_m1.sym} 600 -220 0 0 {name=RTIE W=1 L=1 model=res_generic_m1 mult=1}
C {lab_pin.sym} 600 -190 0 1 {name=l3 lab=VBN}
T {metal tie, VBN to ISUM} 700 -215 0 0 0.2 0.2 {}
N 100 -350 900 -350 {}
N 900 -350 900 -310 {}
C {sky130_fd_pr/res_generic_m1.sym} 900 -280 0 0 {name=RTIEC W=1 L=1 model=res_generic_m1 mult=1}
N 900 -250 900 -100 {}
T {metal tie, VCN to ICB} 1000 -275 0 0 0.2 0.2 {}
N 520 -100 1080 -100 {}
C {lab_pin.sym} 1000 -100 0 0 {name=l4 lab=VCN}
N 520 100 1080 100 {}
C {lab_pin.sym} 640 100 0 1 {name=l5 lab=VBN}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MNS[0..4] L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 780 0 760 0 {}
N 760 0 760 -100 {}
C {lab_pin.sym} 820 -30 0 1 {name=l6 lab=VCN,NS[1..4]}
C {lab_pin.sym} 820 30 0 1 {name=l7 lab=NS[1..4],VSS}
N 820 0 900 0 {}
C {lab_pin.sym} 900 0 0 1 {name=l8 lab=VSS}
T {VCN diode stack fed by ICB:
5 in series, VCN to VSS} 760 50 0 0 0.2 0.2 {}
T {eight outputs, one slice drawn} 1080 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -100 0 0 {name=MOC[0..7] L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1120 -130 1120 -250 {}
N 1120 -250 1600 -250 {}
C {lab_pin.sym} 1600 -250 0 1 {name=l9 lab=IOUT[0..7]}
N 1120 -100 1200 -100 {}
C {lab_pin.sym} 1200 -100 0 1 {name=l10 lab=VSS}
T {output cascode} 1140 -70 0 0 0.2 0.2 {}
N 1120 -70 1120 70 {}
N 1720 0 1120 0 {}
C {lab_pin.sym} 1200 0 0 0 {name=l11 lab=NO[0..7]}
C {sky130_fd_pr/nfet_01v8.sym} 1100 100 0 0 {name=MOM[0..7]A L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1120 130 1120 400 {}
N 1120 100 1120 130 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=MOM[0..7]B L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1320 0 1320 70 {}
N 1240 100 1280 100 {}
C {lab_pin.sym} 1240 100 0 0 {name=l12 lab=VBN}
N 1320 130 1320 400 {}
N 1320 100 1320 130 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=MOM[0..7]C L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1520 0 1520 70 {}
N 1440 100 1480 100 {}
C {lab_pin.sym} 1440 100 0 0 {name=l21 lab=VBN}
N 1520 130 1520 400 {}
N 1520 100 1520 130 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 100 0 0 {name=MOM[0..7]D L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1720 0 1720 70 {}
N 1640 100 1680 100 {}
C {lab_pin.sym} 1640 100 0 0 {name=l22 lab=VBN}
N 1720 130 1720 400 {}
N 1720 100 1720 130 {}
T {four W 1 units an output, in parallel, each its own instance (own mismatch draw)} 1140 150 0 0 0.2 0.2 {}
