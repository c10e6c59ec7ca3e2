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
T {master, diode taken at the cascode drain} 0 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MNC L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=ISUM}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=VCN}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=NM}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 150 0 0 {name=MNM L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 120 0 1 {name=l5 lab=NM}
C {lab_pin.sym} 80 150 0 0 {name=l6 lab=VBN}
C {lab_pin.sym} 120 180 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 120 150 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/res_generic_m1.sym} 300 0 0 0 {name=RTIE W=1 L=1 model=res_generic_m1 mult=1}
C {lab_pin.sym} 300 -30 0 1 {name=l9 lab=ISUM}
C {lab_pin.sym} 300 30 0 1 {name=l10 lab=VBN}
T {metal tie, VBN to ISUM} 330 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MOC0 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l11 lab=IOUT0}
C {lab_pin.sym} 580 0 0 0 {name=l12 lab=VCN}
C {lab_pin.sym} 620 30 0 1 {name=l13 lab=NO0}
C {lab_pin.sym} 620 0 0 1 {name=l14 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=MOM0A L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 120 0 1 {name=l15 lab=NO0}
C {lab_pin.sym} 580 150 0 0 {name=l16 lab=VBN}
C {lab_pin.sym} 620 180 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 620 150 0 1 {name=l18 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=MOM0B L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l19 lab=NO0}
C {lab_pin.sym} 580 250 0 0 {name=l20 lab=VBN}
C {lab_pin.sym} 620 280 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 620 250 0 1 {name=l22 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MOC1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l23 lab=IOUT1}
C {lab_pin.sym} 880 0 0 0 {name=l24 lab=VCN}
C {lab_pin.sym} 920 30 0 1 {name=l25 lab=NO1}
C {lab_pin.sym} 920 0 0 1 {name=l26 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 150 0 0 {name=MOM1A L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 120 0 1 {name=l27 lab=NO1}
C {lab_pin.sym} 880 150 0 0 {name=l28 lab=VBN}
C {lab_pin.sym} 920 180 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 920 150 0 1 {name=l30 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 250 0 0 {name=MOM1B L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 220 0 1 {name=l31 lab=NO1}
C {lab_pin.sym} 880 250 0 0 {name=l32 lab=VBN}
C {lab_pin.sym} 920 280 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 920 250 0 1 {name=l34 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MOC2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l35 lab=IOUT2}
C {lab_pin.sym} 1180 0 0 0 {name=l36 lab=VCN}
C {lab_pin.sym} 1220 30 0 1 {name=l37 lab=NO2}
C {lab_pin.sym} 1220 0 0 1 {name=l38 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=MOM2A L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 120 0 1 {name=l39 lab=NO2}
C {lab_pin.sym} 1180 150 0 0 {name=l40 lab=VBN}
C {lab_pin.sym} 1220 180 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 1220 150 0 1 {name=l42 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=MOM2B L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l43 lab=NO2}
C {lab_pin.sym} 1180 250 0 0 {name=l44 lab=VBN}
C {lab_pin.sym} 1220 280 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 1220 250 0 1 {name=l46 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MOC3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l47 lab=IOUT3}
C {lab_pin.sym} 1480 0 0 0 {name=l48 lab=VCN}
C {lab_pin.sym} 1520 30 0 1 {name=l49 lab=NO3}
C {lab_pin.sym} 1520 0 0 1 {name=l50 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 150 0 0 {name=MOM3A L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 120 0 1 {name=l51 lab=NO3}
C {lab_pin.sym} 1480 150 0 0 {name=l52 lab=VBN}
C {lab_pin.sym} 1520 180 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 1520 150 0 1 {name=l54 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 250 0 0 {name=MOM3B L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 220 0 1 {name=l55 lab=NO3}
C {lab_pin.sym} 1480 250 0 0 {name=l56 lab=VBN}
C {lab_pin.sym} 1520 280 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 1520 250 0 1 {name=l58 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MOC4 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l59 lab=IOUT4}
C {lab_pin.sym} 1780 0 0 0 {name=l60 lab=VCN}
C {lab_pin.sym} 1820 30 0 1 {name=l61 lab=NO4}
C {lab_pin.sym} 1820 0 0 1 {name=l62 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 150 0 0 {name=MOM4A L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 120 0 1 {name=l63 lab=NO4}
C {lab_pin.sym} 1780 150 0 0 {name=l64 lab=VBN}
C {lab_pin.sym} 1820 180 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 1820 150 0 1 {name=l66 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 250 0 0 {name=MOM4B L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 220 0 1 {name=l67 lab=NO4}
C {lab_pin.sym} 1780 250 0 0 {name=l68 lab=VBN}
C {lab_pin.sym} 1820 280 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 1820 250 0 1 {name=l70 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MOC5 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l71 lab=IOUT5}
C {lab_pin.sym} 2080 0 0 0 {name=l72 lab=VCN}
C {lab_pin.sym} 2120 30 0 1 {name=l73 lab=NO5}
C {lab_pin.sym} 2120 0 0 1 {name=l74 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 150 0 0 {name=MOM5A L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 120 0 1 {name=l75 lab=NO5}
C {lab_pin.sym} 2080 150 0 0 {name=l76 lab=VBN}
C {lab_pin.sym} 2120 180 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 2120 150 0 1 {name=l78 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 250 0 0 {name=MOM5B L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 220 0 1 {name=l79 lab=NO5}
C {lab_pin.sym} 2080 250 0 0 {name=l80 lab=VBN}
C {lab_pin.sym} 2120 280 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 2120 250 0 1 {name=l82 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MOC6 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l83 lab=IOUT6}
C {lab_pin.sym} 2380 0 0 0 {name=l84 lab=VCN}
C {lab_pin.sym} 2420 30 0 1 {name=l85 lab=NO6}
C {lab_pin.sym} 2420 0 0 1 {name=l86 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 150 0 0 {name=MOM6A L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 120 0 1 {name=l87 lab=NO6}
C {lab_pin.sym} 2380 150 0 0 {name=l88 lab=VBN}
C {lab_pin.sym} 2420 180 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 2420 150 0 1 {name=l90 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 250 0 0 {name=MOM6B L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 220 0 1 {name=l91 lab=NO6}
C {lab_pin.sym} 2380 250 0 0 {name=l92 lab=VBN}
C {lab_pin.sym} 2420 280 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 2420 250 0 1 {name=l94 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=MOC7 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 1 {name=l95 lab=IOUT7}
C {lab_pin.sym} 2680 0 0 0 {name=l96 lab=VCN}
C {lab_pin.sym} 2720 30 0 1 {name=l97 lab=NO7}
C {lab_pin.sym} 2720 0 0 1 {name=l98 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2700 150 0 0 {name=MOM7A L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 120 0 1 {name=l99 lab=NO7}
C {lab_pin.sym} 2680 150 0 0 {name=l100 lab=VBN}
C {lab_pin.sym} 2720 180 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 2720 150 0 1 {name=l102 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2700 250 0 0 {name=MOM7B L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 220 0 1 {name=l103 lab=NO7}
C {lab_pin.sym} 2680 250 0 0 {name=l104 lab=VBN}
C {lab_pin.sym} 2720 280 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 2720 250 0 1 {name=l106 lab=VSS}
T {VCN diode stack, fed by ICB} 0 340 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_generic_m1.sym} 300 400 0 0 {name=RTIEC W=1 L=1 model=res_generic_m1 mult=1}
C {lab_pin.sym} 300 370 0 1 {name=l107 lab=ICB}
C {lab_pin.sym} 300 430 0 1 {name=l108 lab=VCN}
T {metal tie, VCN to ICB} 330 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 500 0 0 {name=MNS0 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 470 0 1 {name=l109 lab=VCN}
C {lab_pin.sym} 80 500 0 0 {name=l110 lab=VCN}
C {lab_pin.sym} 120 530 0 1 {name=l111 lab=NS1}
C {lab_pin.sym} 120 500 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 600 0 0 {name=MNS1 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 570 0 1 {name=l113 lab=NS1}
C {lab_pin.sym} 80 600 0 0 {name=l114 lab=VCN}
C {lab_pin.sym} 120 630 0 1 {name=l115 lab=NS2}
C {lab_pin.sym} 120 600 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 700 0 0 {name=MNS2 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 670 0 1 {name=l117 lab=NS2}
C {lab_pin.sym} 80 700 0 0 {name=l118 lab=VCN}
C {lab_pin.sym} 120 730 0 1 {name=l119 lab=NS3}
C {lab_pin.sym} 120 700 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 800 0 0 {name=MNS3 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 770 0 1 {name=l121 lab=NS3}
C {lab_pin.sym} 80 800 0 0 {name=l122 lab=VCN}
C {lab_pin.sym} 120 830 0 1 {name=l123 lab=NS4}
C {lab_pin.sym} 120 800 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 900 0 0 {name=MNS4 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 870 0 1 {name=l125 lab=NS4}
C {lab_pin.sym} 80 900 0 0 {name=l126 lab=VCN}
C {lab_pin.sym} 120 930 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 120 900 0 1 {name=l128 lab=VSS}
