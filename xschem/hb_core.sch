v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/gen/hb_core.py; edit the script, not this file} -400 -700 0 0 0.3 0.3 {}
T {hb_core: subthreshold beta-multiplier PTAT (IP = UT ln8 / RP) and VGS-over-R CTAT (IC = VGS5 / RC)} 40 -440 0 0 0.3 0.3 {}
T {RP and RC are one res_xhigh_po unit segment (W 0.35, L 73): interleaved in one array, end dummies} 40 -380 0 0 0.3 0.3 {}
T {MN1 and MN2 drawn common-centroid with dummies; MN2 body is the substrate (VSS)} 40 -320 0 0 0.3 0.3 {}
T {Ccomp sits from VCD to VSS, not across MN5: gm6 above gm5 would make that worse} 40 -260 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=VBPP}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=VBPC}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=VBNP}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=VCD}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=MP2_1 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 130 0 1 {name=l1 lab=VBPP}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=VBPP}
C {lab_pin.sym} 220 70 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 220 100 0 1 {name=l4 lab=VDD}
T {VBPP diode, fixed} 290 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=MP2_2 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 130 0 1 {name=l5 lab=VBPP}
C {lab_pin.sym} 880 100 0 0 {name=l6 lab=VBPP}
C {lab_pin.sym} 920 70 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 920 100 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 100 0 0 {name=MP2_3 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 130 0 1 {name=l9 lab=VBPP}
C {lab_pin.sym} 1580 100 0 0 {name=l10 lab=VBPP}
C {lab_pin.sym} 1620 70 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 1620 100 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2300 100 0 0 {name=MP2_4 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 130 0 1 {name=l13 lab=VBPP}
C {lab_pin.sym} 2280 100 0 0 {name=l14 lab=VBPP}
C {lab_pin.sym} 2320 70 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 2320 100 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 360 0 0 {name=MP1_1 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 390 0 1 {name=l17 lab=VBNP}
C {lab_pin.sym} 180 360 0 0 {name=l18 lab=VBPP}
C {lab_pin.sym} 220 330 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 220 360 0 1 {name=l20 lab=VDD}
T {1:1 copy into MN1} 290 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 360 0 0 {name=MP1_2 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 390 0 1 {name=l21 lab=VBNP}
C {lab_pin.sym} 880 360 0 0 {name=l22 lab=VBPP}
C {lab_pin.sym} 920 330 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 920 360 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 360 0 0 {name=MP1_3 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 390 0 1 {name=l25 lab=VBNP}
C {lab_pin.sym} 1580 360 0 0 {name=l26 lab=VBPP}
C {lab_pin.sym} 1620 330 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1620 360 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2300 360 0 0 {name=MP1_4 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 390 0 1 {name=l29 lab=VBNP}
C {lab_pin.sym} 2280 360 0 0 {name=l30 lab=VBPP}
C {lab_pin.sym} 2320 330 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 2320 360 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 620 0 0 {name=MN1 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 590 0 1 {name=l33 lab=VBNP}
C {lab_pin.sym} 180 620 0 0 {name=l34 lab=VBNP}
C {lab_pin.sym} 220 650 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 220 620 0 1 {name=l36 lab=VSS}
T {unit, weak inversion at 25 nA} 290 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 620 0 0 {name=MN2_1 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 590 0 1 {name=l37 lab=VBPP}
C {lab_pin.sym} 880 620 0 0 {name=l38 lab=VBNP}
C {lab_pin.sym} 920 650 0 1 {name=l39 lab=SP}
C {lab_pin.sym} 920 620 0 1 {name=l40 lab=VSS}
T {K = 8 units} 990 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 620 0 0 {name=MN2_2 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 590 0 1 {name=l41 lab=VBPP}
C {lab_pin.sym} 1580 620 0 0 {name=l42 lab=VBNP}
C {lab_pin.sym} 1620 650 0 1 {name=l43 lab=SP}
C {lab_pin.sym} 1620 620 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 620 0 0 {name=MN2_3 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 590 0 1 {name=l45 lab=VBPP}
C {lab_pin.sym} 2280 620 0 0 {name=l46 lab=VBNP}
C {lab_pin.sym} 2320 650 0 1 {name=l47 lab=SP}
C {lab_pin.sym} 2320 620 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 880 0 0 {name=MN2_4 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 850 0 1 {name=l49 lab=VBPP}
C {lab_pin.sym} 180 880 0 0 {name=l50 lab=VBNP}
C {lab_pin.sym} 220 910 0 1 {name=l51 lab=SP}
C {lab_pin.sym} 220 880 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 880 0 0 {name=MN2_5 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 850 0 1 {name=l53 lab=VBPP}
C {lab_pin.sym} 880 880 0 0 {name=l54 lab=VBNP}
C {lab_pin.sym} 920 910 0 1 {name=l55 lab=SP}
C {lab_pin.sym} 920 880 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 880 0 0 {name=MN2_6 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 850 0 1 {name=l57 lab=VBPP}
C {lab_pin.sym} 1580 880 0 0 {name=l58 lab=VBNP}
C {lab_pin.sym} 1620 910 0 1 {name=l59 lab=SP}
C {lab_pin.sym} 1620 880 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 880 0 0 {name=MN2_7 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 850 0 1 {name=l61 lab=VBPP}
C {lab_pin.sym} 2280 880 0 0 {name=l62 lab=VBNP}
C {lab_pin.sym} 2320 910 0 1 {name=l63 lab=SP}
C {lab_pin.sym} 2320 880 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 1140 0 0 {name=MN2_8 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1110 0 1 {name=l65 lab=VBPP}
C {lab_pin.sym} 180 1140 0 0 {name=l66 lab=VBNP}
C {lab_pin.sym} 220 1170 0 1 {name=l67 lab=SP}
C {lab_pin.sym} 220 1140 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 900 1140 0 0 {name=RP_1 L=73 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 1110 0 1 {name=l69 lab=SP}
C {lab_pin.sym} 900 1170 0 1 {name=l70 lab=RP1}
C {lab_pin.sym} 880 1140 0 0 {name=l71 lab=VSS}
T {RP = 5 units, 2.69 Mohm: IP RP = 2.63 UT simulated} 990 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1600 1140 0 0 {name=RP_2 L=73 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1110 0 1 {name=l72 lab=RP1}
C {lab_pin.sym} 1600 1170 0 1 {name=l73 lab=RP2}
C {lab_pin.sym} 1580 1140 0 0 {name=l74 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2300 1140 0 0 {name=RP_3 L=73 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2300 1110 0 1 {name=l75 lab=RP2}
C {lab_pin.sym} 2300 1170 0 1 {name=l76 lab=RP3}
C {lab_pin.sym} 2280 1140 0 0 {name=l77 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 1400 0 0 {name=RP_4 L=73 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 1370 0 1 {name=l78 lab=RP3}
C {lab_pin.sym} 200 1430 0 1 {name=l79 lab=RP4}
C {lab_pin.sym} 180 1400 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 900 1400 0 0 {name=RP_5 L=73 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 1370 0 1 {name=l81 lab=RP4}
C {lab_pin.sym} 900 1430 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 880 1400 0 0 {name=l83 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1400 0 0 {name=MP5_1 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1430 0 1 {name=l84 lab=VCD}
C {lab_pin.sym} 1580 1400 0 0 {name=l85 lab=VBPP}
C {lab_pin.sym} 1620 1370 0 1 {name=l86 lab=VDD}
C {lab_pin.sym} 1620 1400 0 1 {name=l87 lab=VDD}
T {IP/2 into MN5} 1690 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1400 0 0 {name=MP5_2 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1430 0 1 {name=l88 lab=VCD}
C {lab_pin.sym} 2280 1400 0 0 {name=l89 lab=VBPP}
C {lab_pin.sym} 2320 1370 0 1 {name=l90 lab=VDD}
C {lab_pin.sym} 2320 1400 0 1 {name=l91 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 1660 0 0 {name=MN5_1 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1630 0 1 {name=l92 lab=VCD}
C {lab_pin.sym} 180 1660 0 0 {name=l93 lab=VX}
C {lab_pin.sym} 220 1690 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 220 1660 0 1 {name=l95 lab=VSS}
T {W/L 32, VGS5 near 0.3 V} 290 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1660 0 0 {name=MN5_2 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1630 0 1 {name=l96 lab=VCD}
C {lab_pin.sym} 880 1660 0 0 {name=l97 lab=VX}
C {lab_pin.sym} 920 1690 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} 920 1660 0 1 {name=l99 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1660 0 0 {name=MN5_3 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1630 0 1 {name=l100 lab=VCD}
C {lab_pin.sym} 1580 1660 0 0 {name=l101 lab=VX}
C {lab_pin.sym} 1620 1690 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 1620 1660 0 1 {name=l103 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1660 0 0 {name=MN5_4 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1630 0 1 {name=l104 lab=VCD}
C {lab_pin.sym} 2280 1660 0 0 {name=l105 lab=VX}
C {lab_pin.sym} 2320 1690 0 1 {name=l106 lab=VSS}
C {lab_pin.sym} 2320 1660 0 1 {name=l107 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 1920 0 0 {name=MN6 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1890 0 1 {name=l108 lab=VBPC}
C {lab_pin.sym} 180 1920 0 0 {name=l109 lab=VCD}
C {lab_pin.sym} 220 1950 0 1 {name=l110 lab=VX}
C {lab_pin.sym} 220 1920 0 1 {name=l111 lab=VSS}
T {follower, holds VX at VGS5} 290 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1920 0 0 {name=MP6_1 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1950 0 1 {name=l112 lab=VBPC}
C {lab_pin.sym} 880 1920 0 0 {name=l113 lab=VBPC}
C {lab_pin.sym} 920 1890 0 1 {name=l114 lab=VDD}
C {lab_pin.sym} 920 1920 0 1 {name=l115 lab=VDD}
T {VBPC diode, fixed} 990 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1920 0 0 {name=MP6_2 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1950 0 1 {name=l116 lab=VBPC}
C {lab_pin.sym} 1580 1920 0 0 {name=l117 lab=VBPC}
C {lab_pin.sym} 1620 1890 0 1 {name=l118 lab=VDD}
C {lab_pin.sym} 1620 1920 0 1 {name=l119 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1920 0 0 {name=MP6_3 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1950 0 1 {name=l120 lab=VBPC}
C {lab_pin.sym} 2280 1920 0 0 {name=l121 lab=VBPC}
C {lab_pin.sym} 2320 1890 0 1 {name=l122 lab=VDD}
C {lab_pin.sym} 2320 1920 0 1 {name=l123 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 2180 0 0 {name=MP6_4 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2210 0 1 {name=l124 lab=VBPC}
C {lab_pin.sym} 180 2180 0 0 {name=l125 lab=VBPC}
C {lab_pin.sym} 220 2150 0 1 {name=l126 lab=VDD}
C {lab_pin.sym} 220 2180 0 1 {name=l127 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 2180 0 0 {name=MP6_5 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2210 0 1 {name=l128 lab=VBPC}
C {lab_pin.sym} 880 2180 0 0 {name=l129 lab=VBPC}
C {lab_pin.sym} 920 2150 0 1 {name=l130 lab=VDD}
C {lab_pin.sym} 920 2180 0 1 {name=l131 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2180 0 0 {name=MP6_6 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2210 0 1 {name=l132 lab=VBPC}
C {lab_pin.sym} 1580 2180 0 0 {name=l133 lab=VBPC}
C {lab_pin.sym} 1620 2150 0 1 {name=l134 lab=VDD}
C {lab_pin.sym} 1620 2180 0 1 {name=l135 lab=VDD}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2300 2180 0 0 {name=RC_1 L=73 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2300 2150 0 1 {name=l136 lab=VX}
C {lab_pin.sym} 2300 2210 0 1 {name=l137 lab=RC1}
C {lab_pin.sym} 2280 2180 0 0 {name=l138 lab=VSS}
T {RC = 14 units, 7.5 Mohm} 2390 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 2440 0 0 {name=RC_2 L=73 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 2410 0 1 {name=l139 lab=RC1}
C {lab_pin.sym} 200 2470 0 1 {name=l140 lab=RC2}
C {lab_pin.sym} 180 2440 0 0 {name=l141 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 900 2440 0 0 {name=RC_3 L=73 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 2410 0 1 {name=l142 lab=RC2}
C {lab_pin.sym} 900 2470 0 1 {name=l143 lab=RC3}
C {lab_pin.sym} 880 2440 0 0 {name=l144 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1600 2440 0 0 {name=RC_4 L=73 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 2410 0 1 {name=l145 lab=RC3}
C {lab_pin.sym} 1600 2470 0 1 {name=l146 lab=RC4}
C {lab_pin.sym} 1580 2440 0 0 {name=l147 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2300 2440 0 0 {name=RC_5 L=73 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2300 2410 0 1 {name=l148 lab=RC4}
C {lab_pin.sym} 2300 2470 0 1 {name=l149 lab=RC5}
C {lab_pin.sym} 2280 2440 0 0 {name=l150 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 2700 0 0 {name=RC_6 L=73 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 2670 0 1 {name=l151 lab=RC5}
C {lab_pin.sym} 200 2730 0 1 {name=l152 lab=RC6}
C {lab_pin.sym} 180 2700 0 0 {name=l153 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 900 2700 0 0 {name=RC_7 L=73 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 2670 0 1 {name=l154 lab=RC6}
C {lab_pin.sym} 900 2730 0 1 {name=l155 lab=RC7}
C {lab_pin.sym} 880 2700 0 0 {name=l156 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1600 2700 0 0 {name=RC_8 L=73 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 2670 0 1 {name=l157 lab=RC7}
C {lab_pin.sym} 1600 2730 0 1 {name=l158 lab=RC8}
C {lab_pin.sym} 1580 2700 0 0 {name=l159 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2300 2700 0 0 {name=RC_9 L=73 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2300 2670 0 1 {name=l160 lab=RC8}
C {lab_pin.sym} 2300 2730 0 1 {name=l161 lab=RC9}
C {lab_pin.sym} 2280 2700 0 0 {name=l162 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 2960 0 0 {name=RC_10 L=73 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 2930 0 1 {name=l163 lab=RC9}
C {lab_pin.sym} 200 2990 0 1 {name=l164 lab=RC10}
C {lab_pin.sym} 180 2960 0 0 {name=l165 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 900 2960 0 0 {name=RC_11 L=73 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 2930 0 1 {name=l166 lab=RC10}
C {lab_pin.sym} 900 2990 0 1 {name=l167 lab=RC11}
C {lab_pin.sym} 880 2960 0 0 {name=l168 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1600 2960 0 0 {name=RC_12 L=73 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 2930 0 1 {name=l169 lab=RC11}
C {lab_pin.sym} 1600 2990 0 1 {name=l170 lab=RC12}
C {lab_pin.sym} 1580 2960 0 0 {name=l171 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2300 2960 0 0 {name=RC_13 L=73 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2300 2930 0 1 {name=l172 lab=RC12}
C {lab_pin.sym} 2300 2990 0 1 {name=l173 lab=RC13}
C {lab_pin.sym} 2280 2960 0 0 {name=l174 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 3220 0 0 {name=RC_14 L=73 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 3190 0 1 {name=l175 lab=RC13}
C {lab_pin.sym} 200 3250 0 1 {name=l176 lab=VSS}
C {lab_pin.sym} 180 3220 0 0 {name=l177 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 900 3220 0 0 {name=RD_1 L=73 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 3190 0 1 {name=l178 lab=VSS}
C {lab_pin.sym} 900 3250 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 880 3220 0 0 {name=l180 lab=VSS}
T {end dummy, shorted} 990 3200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1600 3220 0 0 {name=RD_2 L=73 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 3190 0 1 {name=l181 lab=VSS}
C {lab_pin.sym} 1600 3250 0 1 {name=l182 lab=VSS}
C {lab_pin.sym} 1580 3220 0 0 {name=l183 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 3220 0 0 {name=MCC L=7 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 3190 0 1 {name=l184 lab=VSS}
C {lab_pin.sym} 2280 3220 0 0 {name=l185 lab=VCD}
C {lab_pin.sym} 2320 3250 0 1 {name=l186 lab=VSS}
C {lab_pin.sym} 2320 3220 0 1 {name=l187 lab=VSS}
T {about 0.3 pF, loop compensation} 2390 3200 0 0 0.2 0.2 {}
