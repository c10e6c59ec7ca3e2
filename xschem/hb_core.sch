v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/gen/hb_core.py; edit the script, not this file} -400 -700 0 0 0.3 0.3 {}
T {hb_core: subthreshold beta-multiplier PTAT (IP = UT ln8 / RP) and VGS-over-R CTAT (IC = VGS5 / RC)} 40 -500 0 0 0.3 0.3 {}
T {RP and RC are one res_xhigh_po unit segment (W 0.35, L 51.7): interleaved in one array, end dummies; L centres the crossings on the trim} 40 -440 0 0 0.3 0.3 {}
T {Every pfet is the unit W 2 L 5 that hb_sum legs copy: leg-to-diode ratios are counts, flat over temperature and corner} 40 -380 0 0 0.3 0.3 {}
T {MN1 and MN2 drawn common-centroid with dummies; MN2 body is the substrate (VSS)} 40 -320 0 0 0.3 0.3 {}
T {Ccomp sits from VCD to VSS, not across MN5: gm6 above gm5 would make that worse} 40 -260 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=VBPP}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=VBPC}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=VBNP}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=VCD}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=MP2_1 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 130 0 1 {name=l1 lab=VBPP}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=VBPP}
C {lab_pin.sym} 220 70 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 220 100 0 1 {name=l4 lab=VDD}
T {VBPP diode, 20 units: legs copy one unit exactly} 290 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=MP2_2 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 130 0 1 {name=l5 lab=VBPP}
C {lab_pin.sym} 880 100 0 0 {name=l6 lab=VBPP}
C {lab_pin.sym} 920 70 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 920 100 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 100 0 0 {name=MP2_3 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 130 0 1 {name=l9 lab=VBPP}
C {lab_pin.sym} 1580 100 0 0 {name=l10 lab=VBPP}
C {lab_pin.sym} 1620 70 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 1620 100 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2300 100 0 0 {name=MP2_4 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 130 0 1 {name=l13 lab=VBPP}
C {lab_pin.sym} 2280 100 0 0 {name=l14 lab=VBPP}
C {lab_pin.sym} 2320 70 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 2320 100 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 360 0 0 {name=MP2_5 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 390 0 1 {name=l17 lab=VBPP}
C {lab_pin.sym} 180 360 0 0 {name=l18 lab=VBPP}
C {lab_pin.sym} 220 330 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 220 360 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 360 0 0 {name=MP2_6 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 390 0 1 {name=l21 lab=VBPP}
C {lab_pin.sym} 880 360 0 0 {name=l22 lab=VBPP}
C {lab_pin.sym} 920 330 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 920 360 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 360 0 0 {name=MP2_7 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 390 0 1 {name=l25 lab=VBPP}
C {lab_pin.sym} 1580 360 0 0 {name=l26 lab=VBPP}
C {lab_pin.sym} 1620 330 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1620 360 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2300 360 0 0 {name=MP2_8 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 390 0 1 {name=l29 lab=VBPP}
C {lab_pin.sym} 2280 360 0 0 {name=l30 lab=VBPP}
C {lab_pin.sym} 2320 330 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 2320 360 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 620 0 0 {name=MP2_9 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 650 0 1 {name=l33 lab=VBPP}
C {lab_pin.sym} 180 620 0 0 {name=l34 lab=VBPP}
C {lab_pin.sym} 220 590 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 220 620 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 620 0 0 {name=MP2_10 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 650 0 1 {name=l37 lab=VBPP}
C {lab_pin.sym} 880 620 0 0 {name=l38 lab=VBPP}
C {lab_pin.sym} 920 590 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 920 620 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 620 0 0 {name=MP2_11 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 650 0 1 {name=l41 lab=VBPP}
C {lab_pin.sym} 1580 620 0 0 {name=l42 lab=VBPP}
C {lab_pin.sym} 1620 590 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1620 620 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2300 620 0 0 {name=MP2_12 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 650 0 1 {name=l45 lab=VBPP}
C {lab_pin.sym} 2280 620 0 0 {name=l46 lab=VBPP}
C {lab_pin.sym} 2320 590 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 2320 620 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 880 0 0 {name=MP2_13 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 910 0 1 {name=l49 lab=VBPP}
C {lab_pin.sym} 180 880 0 0 {name=l50 lab=VBPP}
C {lab_pin.sym} 220 850 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 220 880 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 880 0 0 {name=MP2_14 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 910 0 1 {name=l53 lab=VBPP}
C {lab_pin.sym} 880 880 0 0 {name=l54 lab=VBPP}
C {lab_pin.sym} 920 850 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 920 880 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 880 0 0 {name=MP2_15 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 910 0 1 {name=l57 lab=VBPP}
C {lab_pin.sym} 1580 880 0 0 {name=l58 lab=VBPP}
C {lab_pin.sym} 1620 850 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1620 880 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2300 880 0 0 {name=MP2_16 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 910 0 1 {name=l61 lab=VBPP}
C {lab_pin.sym} 2280 880 0 0 {name=l62 lab=VBPP}
C {lab_pin.sym} 2320 850 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 2320 880 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 1140 0 0 {name=MP2_17 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l65 lab=VBPP}
C {lab_pin.sym} 180 1140 0 0 {name=l66 lab=VBPP}
C {lab_pin.sym} 220 1110 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 220 1140 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 1140 0 0 {name=MP2_18 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1170 0 1 {name=l69 lab=VBPP}
C {lab_pin.sym} 880 1140 0 0 {name=l70 lab=VBPP}
C {lab_pin.sym} 920 1110 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 920 1140 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1140 0 0 {name=MP2_19 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l73 lab=VBPP}
C {lab_pin.sym} 1580 1140 0 0 {name=l74 lab=VBPP}
C {lab_pin.sym} 1620 1110 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 1620 1140 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1140 0 0 {name=MP2_20 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1170 0 1 {name=l77 lab=VBPP}
C {lab_pin.sym} 2280 1140 0 0 {name=l78 lab=VBPP}
C {lab_pin.sym} 2320 1110 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 2320 1140 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 1400 0 0 {name=MP1_1 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1430 0 1 {name=l81 lab=VBNP}
C {lab_pin.sym} 180 1400 0 0 {name=l82 lab=VBPP}
C {lab_pin.sym} 220 1370 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 220 1400 0 1 {name=l84 lab=VDD}
T {1:1 copy into MN1} 290 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1400 0 0 {name=MP1_2 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1430 0 1 {name=l85 lab=VBNP}
C {lab_pin.sym} 880 1400 0 0 {name=l86 lab=VBPP}
C {lab_pin.sym} 920 1370 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 920 1400 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1400 0 0 {name=MP1_3 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1430 0 1 {name=l89 lab=VBNP}
C {lab_pin.sym} 1580 1400 0 0 {name=l90 lab=VBPP}
C {lab_pin.sym} 1620 1370 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 1620 1400 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1400 0 0 {name=MP1_4 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1430 0 1 {name=l93 lab=VBNP}
C {lab_pin.sym} 2280 1400 0 0 {name=l94 lab=VBPP}
C {lab_pin.sym} 2320 1370 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 2320 1400 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 1660 0 0 {name=MP1_5 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1690 0 1 {name=l97 lab=VBNP}
C {lab_pin.sym} 180 1660 0 0 {name=l98 lab=VBPP}
C {lab_pin.sym} 220 1630 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 220 1660 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 1660 0 0 {name=MP1_6 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1690 0 1 {name=l101 lab=VBNP}
C {lab_pin.sym} 880 1660 0 0 {name=l102 lab=VBPP}
C {lab_pin.sym} 920 1630 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 920 1660 0 1 {name=l104 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1660 0 0 {name=MP1_7 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1690 0 1 {name=l105 lab=VBNP}
C {lab_pin.sym} 1580 1660 0 0 {name=l106 lab=VBPP}
C {lab_pin.sym} 1620 1630 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 1620 1660 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1660 0 0 {name=MP1_8 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1690 0 1 {name=l109 lab=VBNP}
C {lab_pin.sym} 2280 1660 0 0 {name=l110 lab=VBPP}
C {lab_pin.sym} 2320 1630 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 2320 1660 0 1 {name=l112 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 1920 0 0 {name=MP1_9 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1950 0 1 {name=l113 lab=VBNP}
C {lab_pin.sym} 180 1920 0 0 {name=l114 lab=VBPP}
C {lab_pin.sym} 220 1890 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 220 1920 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 1920 0 0 {name=MP1_10 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1950 0 1 {name=l117 lab=VBNP}
C {lab_pin.sym} 880 1920 0 0 {name=l118 lab=VBPP}
C {lab_pin.sym} 920 1890 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 920 1920 0 1 {name=l120 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1920 0 0 {name=MP1_11 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1950 0 1 {name=l121 lab=VBNP}
C {lab_pin.sym} 1580 1920 0 0 {name=l122 lab=VBPP}
C {lab_pin.sym} 1620 1890 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 1620 1920 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1920 0 0 {name=MP1_12 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1950 0 1 {name=l125 lab=VBNP}
C {lab_pin.sym} 2280 1920 0 0 {name=l126 lab=VBPP}
C {lab_pin.sym} 2320 1890 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 2320 1920 0 1 {name=l128 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 2180 0 0 {name=MP1_13 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2210 0 1 {name=l129 lab=VBNP}
C {lab_pin.sym} 180 2180 0 0 {name=l130 lab=VBPP}
C {lab_pin.sym} 220 2150 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 220 2180 0 1 {name=l132 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 2180 0 0 {name=MP1_14 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2210 0 1 {name=l133 lab=VBNP}
C {lab_pin.sym} 880 2180 0 0 {name=l134 lab=VBPP}
C {lab_pin.sym} 920 2150 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} 920 2180 0 1 {name=l136 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2180 0 0 {name=MP1_15 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2210 0 1 {name=l137 lab=VBNP}
C {lab_pin.sym} 1580 2180 0 0 {name=l138 lab=VBPP}
C {lab_pin.sym} 1620 2150 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 1620 2180 0 1 {name=l140 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2300 2180 0 0 {name=MP1_16 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 2210 0 1 {name=l141 lab=VBNP}
C {lab_pin.sym} 2280 2180 0 0 {name=l142 lab=VBPP}
C {lab_pin.sym} 2320 2150 0 1 {name=l143 lab=VDD}
C {lab_pin.sym} 2320 2180 0 1 {name=l144 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 2440 0 0 {name=MP1_17 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2470 0 1 {name=l145 lab=VBNP}
C {lab_pin.sym} 180 2440 0 0 {name=l146 lab=VBPP}
C {lab_pin.sym} 220 2410 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} 220 2440 0 1 {name=l148 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 2440 0 0 {name=MP1_18 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2470 0 1 {name=l149 lab=VBNP}
C {lab_pin.sym} 880 2440 0 0 {name=l150 lab=VBPP}
C {lab_pin.sym} 920 2410 0 1 {name=l151 lab=VDD}
C {lab_pin.sym} 920 2440 0 1 {name=l152 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2440 0 0 {name=MP1_19 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2470 0 1 {name=l153 lab=VBNP}
C {lab_pin.sym} 1580 2440 0 0 {name=l154 lab=VBPP}
C {lab_pin.sym} 1620 2410 0 1 {name=l155 lab=VDD}
C {lab_pin.sym} 1620 2440 0 1 {name=l156 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2300 2440 0 0 {name=MP1_20 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 2470 0 1 {name=l157 lab=VBNP}
C {lab_pin.sym} 2280 2440 0 0 {name=l158 lab=VBPP}
C {lab_pin.sym} 2320 2410 0 1 {name=l159 lab=VDD}
C {lab_pin.sym} 2320 2440 0 1 {name=l160 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 2700 0 0 {name=MN1 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2670 0 1 {name=l161 lab=VBNP}
C {lab_pin.sym} 180 2700 0 0 {name=l162 lab=VBNP}
C {lab_pin.sym} 220 2730 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 220 2700 0 1 {name=l164 lab=VSS}
T {unit, weak inversion at 25 nA} 290 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2700 0 0 {name=MN2_1 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2670 0 1 {name=l165 lab=VBPP}
C {lab_pin.sym} 880 2700 0 0 {name=l166 lab=VBNP}
C {lab_pin.sym} 920 2730 0 1 {name=l167 lab=SP}
C {lab_pin.sym} 920 2700 0 1 {name=l168 lab=VSS}
T {K = 8 units} 990 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2700 0 0 {name=MN2_2 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2670 0 1 {name=l169 lab=VBPP}
C {lab_pin.sym} 1580 2700 0 0 {name=l170 lab=VBNP}
C {lab_pin.sym} 1620 2730 0 1 {name=l171 lab=SP}
C {lab_pin.sym} 1620 2700 0 1 {name=l172 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 2700 0 0 {name=MN2_3 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 2670 0 1 {name=l173 lab=VBPP}
C {lab_pin.sym} 2280 2700 0 0 {name=l174 lab=VBNP}
C {lab_pin.sym} 2320 2730 0 1 {name=l175 lab=SP}
C {lab_pin.sym} 2320 2700 0 1 {name=l176 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 2960 0 0 {name=MN2_4 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2930 0 1 {name=l177 lab=VBPP}
C {lab_pin.sym} 180 2960 0 0 {name=l178 lab=VBNP}
C {lab_pin.sym} 220 2990 0 1 {name=l179 lab=SP}
C {lab_pin.sym} 220 2960 0 1 {name=l180 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 2960 0 0 {name=MN2_5 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2930 0 1 {name=l181 lab=VBPP}
C {lab_pin.sym} 880 2960 0 0 {name=l182 lab=VBNP}
C {lab_pin.sym} 920 2990 0 1 {name=l183 lab=SP}
C {lab_pin.sym} 920 2960 0 1 {name=l184 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2960 0 0 {name=MN2_6 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2930 0 1 {name=l185 lab=VBPP}
C {lab_pin.sym} 1580 2960 0 0 {name=l186 lab=VBNP}
C {lab_pin.sym} 1620 2990 0 1 {name=l187 lab=SP}
C {lab_pin.sym} 1620 2960 0 1 {name=l188 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 2960 0 0 {name=MN2_7 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 2930 0 1 {name=l189 lab=VBPP}
C {lab_pin.sym} 2280 2960 0 0 {name=l190 lab=VBNP}
C {lab_pin.sym} 2320 2990 0 1 {name=l191 lab=SP}
C {lab_pin.sym} 2320 2960 0 1 {name=l192 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 3220 0 0 {name=MN2_8 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3190 0 1 {name=l193 lab=VBPP}
C {lab_pin.sym} 180 3220 0 0 {name=l194 lab=VBNP}
C {lab_pin.sym} 220 3250 0 1 {name=l195 lab=SP}
C {lab_pin.sym} 220 3220 0 1 {name=l196 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 900 3220 0 0 {name=RP_1 L=51.7 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 3190 0 1 {name=l197 lab=SP}
C {lab_pin.sym} 900 3250 0 1 {name=l198 lab=RP1}
C {lab_pin.sym} 880 3220 0 0 {name=l199 lab=VSS}
T {RP = 6 units: IP about 30 nA (IP RP = 2.6 UT simulated)} 990 3200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1600 3220 0 0 {name=RP_2 L=51.7 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 3190 0 1 {name=l200 lab=RP1}
C {lab_pin.sym} 1600 3250 0 1 {name=l201 lab=RP2}
C {lab_pin.sym} 1580 3220 0 0 {name=l202 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2300 3220 0 0 {name=RP_3 L=51.7 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2300 3190 0 1 {name=l203 lab=RP2}
C {lab_pin.sym} 2300 3250 0 1 {name=l204 lab=RP3}
C {lab_pin.sym} 2280 3220 0 0 {name=l205 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 3480 0 0 {name=RP_4 L=51.7 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 3450 0 1 {name=l206 lab=RP3}
C {lab_pin.sym} 200 3510 0 1 {name=l207 lab=RP4}
C {lab_pin.sym} 180 3480 0 0 {name=l208 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 900 3480 0 0 {name=RP_5 L=51.7 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 3450 0 1 {name=l209 lab=RP4}
C {lab_pin.sym} 900 3510 0 1 {name=l210 lab=RP5}
C {lab_pin.sym} 880 3480 0 0 {name=l211 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1600 3480 0 0 {name=RP_6 L=51.7 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 3450 0 1 {name=l212 lab=RP5}
C {lab_pin.sym} 1600 3510 0 1 {name=l213 lab=VSS}
C {lab_pin.sym} 1580 3480 0 0 {name=l214 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2300 3480 0 0 {name=MP5_1 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 3510 0 1 {name=l215 lab=VCD}
C {lab_pin.sym} 2280 3480 0 0 {name=l216 lab=VBPP}
C {lab_pin.sym} 2320 3450 0 1 {name=l217 lab=VDD}
C {lab_pin.sym} 2320 3480 0 1 {name=l218 lab=VDD}
T {IP/2 into MN5} 2390 3460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 3740 0 0 {name=MP5_2 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3770 0 1 {name=l219 lab=VCD}
C {lab_pin.sym} 180 3740 0 0 {name=l220 lab=VBPP}
C {lab_pin.sym} 220 3710 0 1 {name=l221 lab=VDD}
C {lab_pin.sym} 220 3740 0 1 {name=l222 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 3740 0 0 {name=MP5_3 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 3770 0 1 {name=l223 lab=VCD}
C {lab_pin.sym} 880 3740 0 0 {name=l224 lab=VBPP}
C {lab_pin.sym} 920 3710 0 1 {name=l225 lab=VDD}
C {lab_pin.sym} 920 3740 0 1 {name=l226 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 3740 0 0 {name=MP5_4 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 3770 0 1 {name=l227 lab=VCD}
C {lab_pin.sym} 1580 3740 0 0 {name=l228 lab=VBPP}
C {lab_pin.sym} 1620 3710 0 1 {name=l229 lab=VDD}
C {lab_pin.sym} 1620 3740 0 1 {name=l230 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2300 3740 0 0 {name=MP5_5 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 3770 0 1 {name=l231 lab=VCD}
C {lab_pin.sym} 2280 3740 0 0 {name=l232 lab=VBPP}
C {lab_pin.sym} 2320 3710 0 1 {name=l233 lab=VDD}
C {lab_pin.sym} 2320 3740 0 1 {name=l234 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 4000 0 0 {name=MP5_6 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 4030 0 1 {name=l235 lab=VCD}
C {lab_pin.sym} 180 4000 0 0 {name=l236 lab=VBPP}
C {lab_pin.sym} 220 3970 0 1 {name=l237 lab=VDD}
C {lab_pin.sym} 220 4000 0 1 {name=l238 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 4000 0 0 {name=MP5_7 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 4030 0 1 {name=l239 lab=VCD}
C {lab_pin.sym} 880 4000 0 0 {name=l240 lab=VBPP}
C {lab_pin.sym} 920 3970 0 1 {name=l241 lab=VDD}
C {lab_pin.sym} 920 4000 0 1 {name=l242 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 4000 0 0 {name=MP5_8 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 4030 0 1 {name=l243 lab=VCD}
C {lab_pin.sym} 1580 4000 0 0 {name=l244 lab=VBPP}
C {lab_pin.sym} 1620 3970 0 1 {name=l245 lab=VDD}
C {lab_pin.sym} 1620 4000 0 1 {name=l246 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2300 4000 0 0 {name=MP5_9 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 4030 0 1 {name=l247 lab=VCD}
C {lab_pin.sym} 2280 4000 0 0 {name=l248 lab=VBPP}
C {lab_pin.sym} 2320 3970 0 1 {name=l249 lab=VDD}
C {lab_pin.sym} 2320 4000 0 1 {name=l250 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 4260 0 0 {name=MP5_10 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 4290 0 1 {name=l251 lab=VCD}
C {lab_pin.sym} 180 4260 0 0 {name=l252 lab=VBPP}
C {lab_pin.sym} 220 4230 0 1 {name=l253 lab=VDD}
C {lab_pin.sym} 220 4260 0 1 {name=l254 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 4260 0 0 {name=MN5_1 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 4230 0 1 {name=l255 lab=VCD}
C {lab_pin.sym} 880 4260 0 0 {name=l256 lab=VX}
C {lab_pin.sym} 920 4290 0 1 {name=l257 lab=VSS}
C {lab_pin.sym} 920 4260 0 1 {name=l258 lab=VSS}
T {W/L 32, VGS5 near 0.3 V} 990 4240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 4260 0 0 {name=MN5_2 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 4230 0 1 {name=l259 lab=VCD}
C {lab_pin.sym} 1580 4260 0 0 {name=l260 lab=VX}
C {lab_pin.sym} 1620 4290 0 1 {name=l261 lab=VSS}
C {lab_pin.sym} 1620 4260 0 1 {name=l262 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 4260 0 0 {name=MN5_3 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 4230 0 1 {name=l263 lab=VCD}
C {lab_pin.sym} 2280 4260 0 0 {name=l264 lab=VX}
C {lab_pin.sym} 2320 4290 0 1 {name=l265 lab=VSS}
C {lab_pin.sym} 2320 4260 0 1 {name=l266 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 4520 0 0 {name=MN5_4 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 4490 0 1 {name=l267 lab=VCD}
C {lab_pin.sym} 180 4520 0 0 {name=l268 lab=VX}
C {lab_pin.sym} 220 4550 0 1 {name=l269 lab=VSS}
C {lab_pin.sym} 220 4520 0 1 {name=l270 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 4520 0 0 {name=MN6 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 4490 0 1 {name=l271 lab=VBPC}
C {lab_pin.sym} 880 4520 0 0 {name=l272 lab=VCD}
C {lab_pin.sym} 920 4550 0 1 {name=l273 lab=VX}
C {lab_pin.sym} 920 4520 0 1 {name=l274 lab=VSS}
T {follower, holds VX at VGS5} 990 4500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 4520 0 0 {name=MP6_1 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 4550 0 1 {name=l275 lab=VBPC}
C {lab_pin.sym} 1580 4520 0 0 {name=l276 lab=VBPC}
C {lab_pin.sym} 1620 4490 0 1 {name=l277 lab=VDD}
C {lab_pin.sym} 1620 4520 0 1 {name=l278 lab=VDD}
T {VBPC diode, 12 units} 1690 4500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 4520 0 0 {name=MP6_2 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 4550 0 1 {name=l279 lab=VBPC}
C {lab_pin.sym} 2280 4520 0 0 {name=l280 lab=VBPC}
C {lab_pin.sym} 2320 4490 0 1 {name=l281 lab=VDD}
C {lab_pin.sym} 2320 4520 0 1 {name=l282 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 4780 0 0 {name=MP6_3 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 4810 0 1 {name=l283 lab=VBPC}
C {lab_pin.sym} 180 4780 0 0 {name=l284 lab=VBPC}
C {lab_pin.sym} 220 4750 0 1 {name=l285 lab=VDD}
C {lab_pin.sym} 220 4780 0 1 {name=l286 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 4780 0 0 {name=MP6_4 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 4810 0 1 {name=l287 lab=VBPC}
C {lab_pin.sym} 880 4780 0 0 {name=l288 lab=VBPC}
C {lab_pin.sym} 920 4750 0 1 {name=l289 lab=VDD}
C {lab_pin.sym} 920 4780 0 1 {name=l290 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 4780 0 0 {name=MP6_5 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 4810 0 1 {name=l291 lab=VBPC}
C {lab_pin.sym} 1580 4780 0 0 {name=l292 lab=VBPC}
C {lab_pin.sym} 1620 4750 0 1 {name=l293 lab=VDD}
C {lab_pin.sym} 1620 4780 0 1 {name=l294 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2300 4780 0 0 {name=MP6_6 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 4810 0 1 {name=l295 lab=VBPC}
C {lab_pin.sym} 2280 4780 0 0 {name=l296 lab=VBPC}
C {lab_pin.sym} 2320 4750 0 1 {name=l297 lab=VDD}
C {lab_pin.sym} 2320 4780 0 1 {name=l298 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 5040 0 0 {name=MP6_7 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 5070 0 1 {name=l299 lab=VBPC}
C {lab_pin.sym} 180 5040 0 0 {name=l300 lab=VBPC}
C {lab_pin.sym} 220 5010 0 1 {name=l301 lab=VDD}
C {lab_pin.sym} 220 5040 0 1 {name=l302 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 5040 0 0 {name=MP6_8 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 5070 0 1 {name=l303 lab=VBPC}
C {lab_pin.sym} 880 5040 0 0 {name=l304 lab=VBPC}
C {lab_pin.sym} 920 5010 0 1 {name=l305 lab=VDD}
C {lab_pin.sym} 920 5040 0 1 {name=l306 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 5040 0 0 {name=MP6_9 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 5070 0 1 {name=l307 lab=VBPC}
C {lab_pin.sym} 1580 5040 0 0 {name=l308 lab=VBPC}
C {lab_pin.sym} 1620 5010 0 1 {name=l309 lab=VDD}
C {lab_pin.sym} 1620 5040 0 1 {name=l310 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2300 5040 0 0 {name=MP6_10 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 5070 0 1 {name=l311 lab=VBPC}
C {lab_pin.sym} 2280 5040 0 0 {name=l312 lab=VBPC}
C {lab_pin.sym} 2320 5010 0 1 {name=l313 lab=VDD}
C {lab_pin.sym} 2320 5040 0 1 {name=l314 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 5300 0 0 {name=MP6_11 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 5330 0 1 {name=l315 lab=VBPC}
C {lab_pin.sym} 180 5300 0 0 {name=l316 lab=VBPC}
C {lab_pin.sym} 220 5270 0 1 {name=l317 lab=VDD}
C {lab_pin.sym} 220 5300 0 1 {name=l318 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 5300 0 0 {name=MP6_12 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 5330 0 1 {name=l319 lab=VBPC}
C {lab_pin.sym} 880 5300 0 0 {name=l320 lab=VBPC}
C {lab_pin.sym} 920 5270 0 1 {name=l321 lab=VDD}
C {lab_pin.sym} 920 5300 0 1 {name=l322 lab=VDD}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1600 5300 0 0 {name=RC_1 L=51.7 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 5270 0 1 {name=l323 lab=VX}
C {lab_pin.sym} 1600 5330 0 1 {name=l324 lab=RC1}
C {lab_pin.sym} 1580 5300 0 0 {name=l325 lab=VSS}
T {RC = 15 units: IC about 52 nA; NUP over NUC sets the TC} 1690 5280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2300 5300 0 0 {name=RC_2 L=51.7 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2300 5270 0 1 {name=l326 lab=RC1}
C {lab_pin.sym} 2300 5330 0 1 {name=l327 lab=RC2}
C {lab_pin.sym} 2280 5300 0 0 {name=l328 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 5560 0 0 {name=RC_3 L=51.7 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 5530 0 1 {name=l329 lab=RC2}
C {lab_pin.sym} 200 5590 0 1 {name=l330 lab=RC3}
C {lab_pin.sym} 180 5560 0 0 {name=l331 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 900 5560 0 0 {name=RC_4 L=51.7 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 5530 0 1 {name=l332 lab=RC3}
C {lab_pin.sym} 900 5590 0 1 {name=l333 lab=RC4}
C {lab_pin.sym} 880 5560 0 0 {name=l334 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1600 5560 0 0 {name=RC_5 L=51.7 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 5530 0 1 {name=l335 lab=RC4}
C {lab_pin.sym} 1600 5590 0 1 {name=l336 lab=RC5}
C {lab_pin.sym} 1580 5560 0 0 {name=l337 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2300 5560 0 0 {name=RC_6 L=51.7 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2300 5530 0 1 {name=l338 lab=RC5}
C {lab_pin.sym} 2300 5590 0 1 {name=l339 lab=RC6}
C {lab_pin.sym} 2280 5560 0 0 {name=l340 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 5820 0 0 {name=RC_7 L=51.7 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 5790 0 1 {name=l341 lab=RC6}
C {lab_pin.sym} 200 5850 0 1 {name=l342 lab=RC7}
C {lab_pin.sym} 180 5820 0 0 {name=l343 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 900 5820 0 0 {name=RC_8 L=51.7 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 5790 0 1 {name=l344 lab=RC7}
C {lab_pin.sym} 900 5850 0 1 {name=l345 lab=RC8}
C {lab_pin.sym} 880 5820 0 0 {name=l346 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1600 5820 0 0 {name=RC_9 L=51.7 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 5790 0 1 {name=l347 lab=RC8}
C {lab_pin.sym} 1600 5850 0 1 {name=l348 lab=RC9}
C {lab_pin.sym} 1580 5820 0 0 {name=l349 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2300 5820 0 0 {name=RC_10 L=51.7 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2300 5790 0 1 {name=l350 lab=RC9}
C {lab_pin.sym} 2300 5850 0 1 {name=l351 lab=RC10}
C {lab_pin.sym} 2280 5820 0 0 {name=l352 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 6080 0 0 {name=RC_11 L=51.7 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 6050 0 1 {name=l353 lab=RC10}
C {lab_pin.sym} 200 6110 0 1 {name=l354 lab=RC11}
C {lab_pin.sym} 180 6080 0 0 {name=l355 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 900 6080 0 0 {name=RC_12 L=51.7 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 6050 0 1 {name=l356 lab=RC11}
C {lab_pin.sym} 900 6110 0 1 {name=l357 lab=RC12}
C {lab_pin.sym} 880 6080 0 0 {name=l358 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1600 6080 0 0 {name=RC_13 L=51.7 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 6050 0 1 {name=l359 lab=RC12}
C {lab_pin.sym} 1600 6110 0 1 {name=l360 lab=RC13}
C {lab_pin.sym} 1580 6080 0 0 {name=l361 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2300 6080 0 0 {name=RC_14 L=51.7 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2300 6050 0 1 {name=l362 lab=RC13}
C {lab_pin.sym} 2300 6110 0 1 {name=l363 lab=RC14}
C {lab_pin.sym} 2280 6080 0 0 {name=l364 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 6340 0 0 {name=RC_15 L=51.7 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 6310 0 1 {name=l365 lab=RC14}
C {lab_pin.sym} 200 6370 0 1 {name=l366 lab=VSS}
C {lab_pin.sym} 180 6340 0 0 {name=l367 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 900 6340 0 0 {name=RD_1 L=51.7 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 6310 0 1 {name=l368 lab=VSS}
C {lab_pin.sym} 900 6370 0 1 {name=l369 lab=VSS}
C {lab_pin.sym} 880 6340 0 0 {name=l370 lab=VSS}
T {end dummy, shorted} 990 6320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1600 6340 0 0 {name=RD_2 L=51.7 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 6310 0 1 {name=l371 lab=VSS}
C {lab_pin.sym} 1600 6370 0 1 {name=l372 lab=VSS}
C {lab_pin.sym} 1580 6340 0 0 {name=l373 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 6340 0 0 {name=MCC L=7 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 6310 0 1 {name=l374 lab=VSS}
C {lab_pin.sym} 2280 6340 0 0 {name=l375 lab=VCD}
C {lab_pin.sym} 2320 6370 0 1 {name=l376 lab=VSS}
C {lab_pin.sym} 2320 6340 0 1 {name=l377 lab=VSS}
T {about 0.3 pF, loop compensation} 2390 6320 0 0 0.2 0.2 {}
