v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/gen/hb_sum_dist.py; edit the script, not this file} -400 -700 0 0 0.3 0.3 {}
T {hb_dist.sch  cascoded master and eight 100 nA sinks} -300 -400 0 0 0.4 0.4 {}
T {Lower devices L 20 for matching (W.L 20 and 40 um2). An output is two W 1 devices, not one W 2, because W 1 and W 2 fall in different model bins (gain 2.24 to 2.48)} -300 -340 0 0 0.25 0.25 {}
T {VCN: ICB into 5 series nfet W 0.5 L 20 (W 0.42 L 20 has a bad model bin at ss), lower devices at about 4.5 UT above saturation} -300 -310 0 0 0.25 0.25 {}
T {Cascodes W/L 2 and 4, weak inversion: outputs hold down to 0.25 V} -300 -280 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=VSS}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=ISUM}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=ICB}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=VBN}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=VCN}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=IOUT0}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=IOUT1}
C {devices/iopin.sym} -300 280 0 0 {name=p8 lab=IOUT2}
C {devices/iopin.sym} -300 320 0 0 {name=p9 lab=IOUT3}
C {devices/iopin.sym} -300 360 0 0 {name=p10 lab=IOUT4}
C {devices/iopin.sym} -300 400 0 0 {name=p11 lab=IOUT5}
C {devices/iopin.sym} -300 440 0 0 {name=p12 lab=IOUT6}
C {devices/iopin.sym} -300 480 0 0 {name=p13 lab=IOUT7}
T {master, diode taken at the cascode drain: 4 units for ISUM of 200 nA, each output 2 units} 0 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MNC0 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=ISUM}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=VCN}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=NM}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 250 0 0 0 {name=MNC1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -30 0 1 {name=l5 lab=ISUM}
C {lab_pin.sym} 230 0 0 0 {name=l6 lab=VCN}
C {lab_pin.sym} 270 30 0 1 {name=l7 lab=NM}
C {lab_pin.sym} 270 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 150 0 0 {name=MNM0 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 120 0 1 {name=l9 lab=NM}
C {lab_pin.sym} 80 150 0 0 {name=l10 lab=VBN}
C {lab_pin.sym} 120 180 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 120 150 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 250 150 0 0 {name=MNM1 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 120 0 1 {name=l13 lab=NM}
C {lab_pin.sym} 230 150 0 0 {name=l14 lab=VBN}
C {lab_pin.sym} 270 180 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 270 150 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 150 0 0 {name=MNM2 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 120 0 1 {name=l17 lab=NM}
C {lab_pin.sym} 380 150 0 0 {name=l18 lab=VBN}
C {lab_pin.sym} 420 180 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 420 150 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 550 150 0 0 {name=MNM3 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 120 0 1 {name=l21 lab=NM}
C {lab_pin.sym} 530 150 0 0 {name=l22 lab=VBN}
C {lab_pin.sym} 570 180 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 570 150 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/res_generic_m1.sym} 800 0 0 0 {name=RTIE W=1 L=1 model=res_generic_m1 mult=1}
C {lab_pin.sym} 800 -30 0 1 {name=l25 lab=ISUM}
C {lab_pin.sym} 800 30 0 1 {name=l26 lab=VBN}
T {metal tie, VBN to ISUM} 830 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=MOC0 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l27 lab=IOUT0}
C {lab_pin.sym} 1080 0 0 0 {name=l28 lab=VCN}
C {lab_pin.sym} 1120 30 0 1 {name=l29 lab=NO0}
C {lab_pin.sym} 1120 0 0 1 {name=l30 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 150 0 0 {name=MOM0A L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 120 0 1 {name=l31 lab=NO0}
C {lab_pin.sym} 1080 150 0 0 {name=l32 lab=VBN}
C {lab_pin.sym} 1120 180 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 1120 150 0 1 {name=l34 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 250 0 0 {name=MOM0B L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 220 0 1 {name=l35 lab=NO0}
C {lab_pin.sym} 1080 250 0 0 {name=l36 lab=VBN}
C {lab_pin.sym} 1120 280 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 1120 250 0 1 {name=l38 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MOC1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l39 lab=IOUT1}
C {lab_pin.sym} 1380 0 0 0 {name=l40 lab=VCN}
C {lab_pin.sym} 1420 30 0 1 {name=l41 lab=NO1}
C {lab_pin.sym} 1420 0 0 1 {name=l42 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 150 0 0 {name=MOM1A L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 120 0 1 {name=l43 lab=NO1}
C {lab_pin.sym} 1380 150 0 0 {name=l44 lab=VBN}
C {lab_pin.sym} 1420 180 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 1420 150 0 1 {name=l46 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 250 0 0 {name=MOM1B L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 220 0 1 {name=l47 lab=NO1}
C {lab_pin.sym} 1380 250 0 0 {name=l48 lab=VBN}
C {lab_pin.sym} 1420 280 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 1420 250 0 1 {name=l50 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=MOC2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l51 lab=IOUT2}
C {lab_pin.sym} 1680 0 0 0 {name=l52 lab=VCN}
C {lab_pin.sym} 1720 30 0 1 {name=l53 lab=NO2}
C {lab_pin.sym} 1720 0 0 1 {name=l54 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 150 0 0 {name=MOM2A L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 120 0 1 {name=l55 lab=NO2}
C {lab_pin.sym} 1680 150 0 0 {name=l56 lab=VBN}
C {lab_pin.sym} 1720 180 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 1720 150 0 1 {name=l58 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 250 0 0 {name=MOM2B L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 220 0 1 {name=l59 lab=NO2}
C {lab_pin.sym} 1680 250 0 0 {name=l60 lab=VBN}
C {lab_pin.sym} 1720 280 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 1720 250 0 1 {name=l62 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MOC3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l63 lab=IOUT3}
C {lab_pin.sym} 1980 0 0 0 {name=l64 lab=VCN}
C {lab_pin.sym} 2020 30 0 1 {name=l65 lab=NO3}
C {lab_pin.sym} 2020 0 0 1 {name=l66 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 150 0 0 {name=MOM3A L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 120 0 1 {name=l67 lab=NO3}
C {lab_pin.sym} 1980 150 0 0 {name=l68 lab=VBN}
C {lab_pin.sym} 2020 180 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 2020 150 0 1 {name=l70 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 250 0 0 {name=MOM3B L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 220 0 1 {name=l71 lab=NO3}
C {lab_pin.sym} 1980 250 0 0 {name=l72 lab=VBN}
C {lab_pin.sym} 2020 280 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 2020 250 0 1 {name=l74 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 0 0 0 {name=MOC4 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 1 {name=l75 lab=IOUT4}
C {lab_pin.sym} 2280 0 0 0 {name=l76 lab=VCN}
C {lab_pin.sym} 2320 30 0 1 {name=l77 lab=NO4}
C {lab_pin.sym} 2320 0 0 1 {name=l78 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 150 0 0 {name=MOM4A L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 120 0 1 {name=l79 lab=NO4}
C {lab_pin.sym} 2280 150 0 0 {name=l80 lab=VBN}
C {lab_pin.sym} 2320 180 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 2320 150 0 1 {name=l82 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 250 0 0 {name=MOM4B L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 220 0 1 {name=l83 lab=NO4}
C {lab_pin.sym} 2280 250 0 0 {name=l84 lab=VBN}
C {lab_pin.sym} 2320 280 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 2320 250 0 1 {name=l86 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 0 0 0 {name=MOC5 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l87 lab=IOUT5}
C {lab_pin.sym} 2580 0 0 0 {name=l88 lab=VCN}
C {lab_pin.sym} 2620 30 0 1 {name=l89 lab=NO5}
C {lab_pin.sym} 2620 0 0 1 {name=l90 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 150 0 0 {name=MOM5A L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 120 0 1 {name=l91 lab=NO5}
C {lab_pin.sym} 2580 150 0 0 {name=l92 lab=VBN}
C {lab_pin.sym} 2620 180 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 2620 150 0 1 {name=l94 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 250 0 0 {name=MOM5B L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 220 0 1 {name=l95 lab=NO5}
C {lab_pin.sym} 2580 250 0 0 {name=l96 lab=VBN}
C {lab_pin.sym} 2620 280 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 2620 250 0 1 {name=l98 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2900 0 0 0 {name=MOC6 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -30 0 1 {name=l99 lab=IOUT6}
C {lab_pin.sym} 2880 0 0 0 {name=l100 lab=VCN}
C {lab_pin.sym} 2920 30 0 1 {name=l101 lab=NO6}
C {lab_pin.sym} 2920 0 0 1 {name=l102 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2900 150 0 0 {name=MOM6A L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 120 0 1 {name=l103 lab=NO6}
C {lab_pin.sym} 2880 150 0 0 {name=l104 lab=VBN}
C {lab_pin.sym} 2920 180 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 2920 150 0 1 {name=l106 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2900 250 0 0 {name=MOM6B L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 220 0 1 {name=l107 lab=NO6}
C {lab_pin.sym} 2880 250 0 0 {name=l108 lab=VBN}
C {lab_pin.sym} 2920 280 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 2920 250 0 1 {name=l110 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3200 0 0 0 {name=MOC7 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 1 {name=l111 lab=IOUT7}
C {lab_pin.sym} 3180 0 0 0 {name=l112 lab=VCN}
C {lab_pin.sym} 3220 30 0 1 {name=l113 lab=NO7}
C {lab_pin.sym} 3220 0 0 1 {name=l114 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3200 150 0 0 {name=MOM7A L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 120 0 1 {name=l115 lab=NO7}
C {lab_pin.sym} 3180 150 0 0 {name=l116 lab=VBN}
C {lab_pin.sym} 3220 180 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 3220 150 0 1 {name=l118 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3200 250 0 0 {name=MOM7B L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 220 0 1 {name=l119 lab=NO7}
C {lab_pin.sym} 3180 250 0 0 {name=l120 lab=VBN}
C {lab_pin.sym} 3220 280 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 3220 250 0 1 {name=l122 lab=VSS}
T {VCN diode stack, fed by ICB} 0 340 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_generic_m1.sym} 300 400 0 0 {name=RTIEC W=1 L=1 model=res_generic_m1 mult=1}
C {lab_pin.sym} 300 370 0 1 {name=l123 lab=ICB}
C {lab_pin.sym} 300 430 0 1 {name=l124 lab=VCN}
T {metal tie, VCN to ICB} 330 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 500 0 0 {name=MNS0 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 470 0 1 {name=l125 lab=VCN}
C {lab_pin.sym} 80 500 0 0 {name=l126 lab=VCN}
C {lab_pin.sym} 120 530 0 1 {name=l127 lab=NS1}
C {lab_pin.sym} 120 500 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 600 0 0 {name=MNS1 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 570 0 1 {name=l129 lab=NS1}
C {lab_pin.sym} 80 600 0 0 {name=l130 lab=VCN}
C {lab_pin.sym} 120 630 0 1 {name=l131 lab=NS2}
C {lab_pin.sym} 120 600 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 700 0 0 {name=MNS2 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 670 0 1 {name=l133 lab=NS2}
C {lab_pin.sym} 80 700 0 0 {name=l134 lab=VCN}
C {lab_pin.sym} 120 730 0 1 {name=l135 lab=NS3}
C {lab_pin.sym} 120 700 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 800 0 0 {name=MNS3 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 770 0 1 {name=l137 lab=NS3}
C {lab_pin.sym} 80 800 0 0 {name=l138 lab=VCN}
C {lab_pin.sym} 120 830 0 1 {name=l139 lab=NS4}
C {lab_pin.sym} 120 800 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 900 0 0 {name=MNS4 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 870 0 1 {name=l141 lab=NS4}
C {lab_pin.sym} 80 900 0 0 {name=l142 lab=VCN}
C {lab_pin.sym} 120 930 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 120 900 0 1 {name=l144 lab=VSS}
