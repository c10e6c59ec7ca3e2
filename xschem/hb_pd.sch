v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/gen/hb_pd.py; edit the script, not this file} -400 -700 0 0 0.3 0.3 {}
C {iopin.sym} 40 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} 40 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} 40 -360 0 0 {name=p3 lab=PD}
C {opin.sym} 40 -340 0 0 {name=p4 lab=PDB}
C {opin.sym} 40 -320 0 0 {name=p5 lab=PDD}
C {iopin.sym} 40 -300 0 0 {name=p6 lab=VBPP}
C {iopin.sym} 40 -280 0 0 {name=p7 lab=VBPC}
C {iopin.sym} 40 -260 0 0 {name=p8 lab=VBNP}
C {iopin.sym} 40 -240 0 0 {name=p9 lab=VCD}
C {iopin.sym} 40 -220 0 0 {name=p10 lab=VBN}
C {iopin.sym} 40 -200 0 0 {name=p11 lab=VCN}
T {hb_pd: PD buffers, rail switches, wake kick one-shot} 0 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MP1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l1 lab=PDB}
C {lab_pin.sym} 180 200 0 0 {name=l2 lab=PD}
C {lab_pin.sym} 220 170 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 220 200 0 0 {name=l4 lab=VDD}
T {PD buffer, L=1 for leakage} 240 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 200 0 0 {name=MN1 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 170 0 0 {name=l5 lab=PDB}
C {lab_pin.sym} 440 200 0 0 {name=l6 lab=PD}
C {lab_pin.sym} 480 230 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 480 200 0 0 {name=l8 lab=VSS}
T {PD buffer, L=1 for leakage} 500 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 200 0 0 {name=MP2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 230 0 0 {name=l9 lab=PDD}
C {lab_pin.sym} 700 200 0 0 {name=l10 lab=PDB}
C {lab_pin.sym} 740 170 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 740 200 0 0 {name=l12 lab=VDD}
T {PDD driver, L=1} 760 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 200 0 0 {name=MN2 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 170 0 0 {name=l13 lab=PDD}
C {lab_pin.sym} 960 200 0 0 {name=l14 lab=PDB}
C {lab_pin.sym} 1000 230 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1000 200 0 0 {name=l16 lab=VSS}
T {PDD driver, L=1} 1020 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 200 0 0 {name=MS1 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 230 0 0 {name=l17 lab=VBPP}
C {lab_pin.sym} 1220 200 0 0 {name=l18 lab=PDB}
C {lab_pin.sym} 1260 170 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1260 200 0 0 {name=l20 lab=VDD}
T {VBPP to VDD in PD} 1280 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 200 0 0 {name=MS2 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 230 0 0 {name=l21 lab=VBPC}
C {lab_pin.sym} 1480 200 0 0 {name=l22 lab=PDB}
C {lab_pin.sym} 1520 170 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 1520 200 0 0 {name=l24 lab=VDD}
T {VBPC to VDD in PD} 1540 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 200 0 0 {name=MS3 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 170 0 0 {name=l25 lab=VBNP}
C {lab_pin.sym} 1740 200 0 0 {name=l26 lab=PDD}
C {lab_pin.sym} 1780 230 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 1780 200 0 0 {name=l28 lab=VSS}
T {VBNP to VSS in PD} 1800 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 200 0 0 {name=MS4 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 170 0 0 {name=l29 lab=VCD}
C {lab_pin.sym} 2000 200 0 0 {name=l30 lab=PDD}
C {lab_pin.sym} 2040 230 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 2040 200 0 0 {name=l32 lab=VSS}
T {VCD to VSS in PD} 2060 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 360 0 0 {name=MS5 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 330 0 0 {name=l33 lab=VBN}
C {lab_pin.sym} 180 360 0 0 {name=l34 lab=PDD}
C {lab_pin.sym} 220 390 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 220 360 0 0 {name=l36 lab=VSS}
T {VBN to VSS in PD} 240 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 360 0 0 {name=MS6 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 330 0 0 {name=l37 lab=VCN}
C {lab_pin.sym} 440 360 0 0 {name=l38 lab=PDD}
C {lab_pin.sym} 480 390 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 480 360 0 0 {name=l40 lab=VSS}
T {VCN to VSS in PD} 500 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 720 360 0 0 {name=R1 L=215 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 720 330 0 0 {name=l41 lab=PDB}
C {lab_pin.sym} 720 390 0 0 {name=l42 lab=TR1}
C {lab_pin.sym} 700 360 0 0 {name=l43 lab=VSS}
T {timing R, fed from PDB: no PD current} 740 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 980 360 0 0 {name=R2 L=215 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 980 330 0 0 {name=l44 lab=TR1}
C {lab_pin.sym} 980 390 0 0 {name=l45 lab=TR2}
C {lab_pin.sym} 960 360 0 0 {name=l46 lab=VSS}
T {timing R, fed from PDB: no PD current} 1000 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1240 360 0 0 {name=R3 L=215 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1240 330 0 0 {name=l47 lab=TR2}
C {lab_pin.sym} 1240 390 0 0 {name=l48 lab=TR3}
C {lab_pin.sym} 1220 360 0 0 {name=l49 lab=VSS}
T {timing R, fed from PDB: no PD current} 1260 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1500 360 0 0 {name=R4 L=215 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 330 0 0 {name=l50 lab=TR3}
C {lab_pin.sym} 1500 390 0 0 {name=l51 lab=T}
C {lab_pin.sym} 1480 360 0 0 {name=l52 lab=VSS}
T {timing R, fed from PDB: no PD current} 1520 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 360 0 0 {name=MC1 L=10 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 330 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 1740 360 0 0 {name=l54 lab=T}
C {lab_pin.sym} 1780 390 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1780 360 0 0 {name=l56 lab=VSS}
T {timing MOS capacitor} 1800 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 360 0 0 {name=MC2 L=10 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 330 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 2000 360 0 0 {name=l58 lab=T}
C {lab_pin.sym} 2040 390 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 2040 360 0 0 {name=l60 lab=VSS}
T {timing MOS capacitor} 2060 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 520 0 0 {name=MR L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 490 0 0 {name=l61 lab=T}
C {lab_pin.sym} 180 520 0 0 {name=l62 lab=PDD}
C {lab_pin.sym} 220 550 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 220 520 0 0 {name=l64 lab=VSS}
T {strong reset from PD: re-arms in ns} 240 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 520 0 0 {name=MT1 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 490 0 0 {name=l65 lab=TN}
C {lab_pin.sym} 440 520 0 0 {name=l66 lab=T}
C {lab_pin.sym} 480 550 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 480 520 0 0 {name=l68 lab=VSS}
T {Schmitt, L=4 limits crowbar} 500 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 520 0 0 {name=MT2 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 490 0 0 {name=l69 lab=ST}
C {lab_pin.sym} 700 520 0 0 {name=l70 lab=T}
C {lab_pin.sym} 740 550 0 0 {name=l71 lab=TN}
C {lab_pin.sym} 740 520 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 520 0 0 {name=MT3 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 490 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 960 520 0 0 {name=l74 lab=ST}
C {lab_pin.sym} 1000 550 0 0 {name=l75 lab=TN}
C {lab_pin.sym} 1000 520 0 0 {name=l76 lab=VSS}
T {hysteresis feedback} 1020 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 520 0 0 {name=MT4 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 550 0 0 {name=l77 lab=TP}
C {lab_pin.sym} 1220 520 0 0 {name=l78 lab=T}
C {lab_pin.sym} 1260 490 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 1260 520 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 520 0 0 {name=MT5 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 550 0 0 {name=l81 lab=ST}
C {lab_pin.sym} 1480 520 0 0 {name=l82 lab=T}
C {lab_pin.sym} 1520 490 0 0 {name=l83 lab=TP}
C {lab_pin.sym} 1520 520 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1760 520 0 0 {name=MT6 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 550 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 1740 520 0 0 {name=l86 lab=ST}
C {lab_pin.sym} 1780 490 0 0 {name=l87 lab=TP}
C {lab_pin.sym} 1780 520 0 0 {name=l88 lab=VDD}
T {hysteresis feedback} 1800 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 520 0 0 {name=MG1 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 490 0 0 {name=l89 lab=KICKB}
C {lab_pin.sym} 2000 520 0 0 {name=l90 lab=ST}
C {lab_pin.sym} 2040 550 0 0 {name=l91 lab=GN}
C {lab_pin.sym} 2040 520 0 0 {name=l92 lab=VSS}
T {NAND: PD ends the kick at once} 2060 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 680 0 0 {name=MG2 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 650 0 0 {name=l93 lab=GN}
C {lab_pin.sym} 180 680 0 0 {name=l94 lab=PDB}
C {lab_pin.sym} 220 710 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 220 680 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 460 680 0 0 {name=MG3 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 710 0 0 {name=l97 lab=KICKB}
C {lab_pin.sym} 440 680 0 0 {name=l98 lab=ST}
C {lab_pin.sym} 480 650 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 480 680 0 0 {name=l100 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 680 0 0 {name=MG4 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 710 0 0 {name=l101 lab=KICKB}
C {lab_pin.sym} 700 680 0 0 {name=l102 lab=PDB}
C {lab_pin.sym} 740 650 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 740 680 0 0 {name=l104 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 980 680 0 0 {name=MG5 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 710 0 0 {name=l105 lab=KICK}
C {lab_pin.sym} 960 680 0 0 {name=l106 lab=KICKB}
C {lab_pin.sym} 1000 650 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 1000 680 0 0 {name=l108 lab=VDD}
T {kick driver} 1020 715 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 680 0 0 {name=MG6 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 650 0 0 {name=l109 lab=KICK}
C {lab_pin.sym} 1220 680 0 0 {name=l110 lab=KICKB}
C {lab_pin.sym} 1260 710 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 1260 680 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 680 0 0 {name=MKP1 L=1 W=0.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 710 0 0 {name=l113 lab=KN1}
C {lab_pin.sym} 1480 680 0 0 {name=l114 lab=VBPP}
C {lab_pin.sym} 1520 650 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 1520 680 0 0 {name=l116 lab=VDD}
T {copy of 10.5 nA, small for VBPP} 1540 715 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 680 0 0 {name=MKC1 L=1 W=2.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 710 0 0 {name=l117 lab=KN1}
C {lab_pin.sym} 1740 680 0 0 {name=l118 lab=VBPC}
C {lab_pin.sym} 1780 650 0 0 {name=l119 lab=VDD}
C {lab_pin.sym} 1780 680 0 0 {name=l120 lab=VDD}
T {copy of 39.5 nA, small for VBPC} 1800 715 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 680 0 0 {name=MKS1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 710 0 0 {name=l121 lab=VBN}
C {lab_pin.sym} 2000 680 0 0 {name=l122 lab=KICKB}
C {lab_pin.sym} 2040 650 0 0 {name=l123 lab=KN1}
C {lab_pin.sym} 2040 680 0 0 {name=l124 lab=VDD}
T {kick switch, small: low injection} 2060 715 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 840 0 0 {name=MUS1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 810 0 0 {name=l125 lab=UT1}
C {lab_pin.sym} 180 840 0 0 {name=l126 lab=KICK}
C {lab_pin.sym} 220 870 0 0 {name=l127 lab=VBN}
C {lab_pin.sym} 220 840 0 0 {name=l128 lab=VSS}
T {kick switch, cancels pfet injection} 240 875 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 840 0 0 {name=MUC1 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 810 0 0 {name=l129 lab=UT1}
C {lab_pin.sym} 440 840 0 0 {name=l130 lab=VCN}
C {lab_pin.sym} 480 870 0 0 {name=l131 lab=UM1}
C {lab_pin.sym} 480 840 0 0 {name=l132 lab=VSS}
T {cascode as in master} 500 875 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 840 0 0 {name=MUM1 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 810 0 0 {name=l133 lab=UM1}
C {lab_pin.sym} 700 840 0 0 {name=l134 lab=VBN}
C {lab_pin.sym} 740 870 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 740 840 0 0 {name=l136 lab=VSS}
T {extra master unit W=1 L=20} 760 875 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 840 0 0 {name=MKP2 L=1 W=0.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 870 0 0 {name=l137 lab=KN2}
C {lab_pin.sym} 960 840 0 0 {name=l138 lab=VBPP}
C {lab_pin.sym} 1000 810 0 0 {name=l139 lab=VDD}
C {lab_pin.sym} 1000 840 0 0 {name=l140 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1240 840 0 0 {name=MKC2 L=1 W=2.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 870 0 0 {name=l141 lab=KN2}
C {lab_pin.sym} 1220 840 0 0 {name=l142 lab=VBPC}
C {lab_pin.sym} 1260 810 0 0 {name=l143 lab=VDD}
C {lab_pin.sym} 1260 840 0 0 {name=l144 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 840 0 0 {name=MKS2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 870 0 0 {name=l145 lab=VBN}
C {lab_pin.sym} 1480 840 0 0 {name=l146 lab=KICKB}
C {lab_pin.sym} 1520 810 0 0 {name=l147 lab=KN2}
C {lab_pin.sym} 1520 840 0 0 {name=l148 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1760 840 0 0 {name=MUS2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 810 0 0 {name=l149 lab=UT2}
C {lab_pin.sym} 1740 840 0 0 {name=l150 lab=KICK}
C {lab_pin.sym} 1780 870 0 0 {name=l151 lab=VBN}
C {lab_pin.sym} 1780 840 0 0 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2020 840 0 0 {name=MUC2 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 810 0 0 {name=l153 lab=UT2}
C {lab_pin.sym} 2000 840 0 0 {name=l154 lab=VCN}
C {lab_pin.sym} 2040 870 0 0 {name=l155 lab=UM2}
C {lab_pin.sym} 2040 840 0 0 {name=l156 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=MUM2 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l157 lab=UM2}
C {lab_pin.sym} 180 1000 0 0 {name=l158 lab=VBN}
C {lab_pin.sym} 220 1030 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 220 1000 0 0 {name=l160 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 460 1000 0 0 {name=MKP3 L=1 W=0.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1030 0 0 {name=l161 lab=KN3}
C {lab_pin.sym} 440 1000 0 0 {name=l162 lab=VBPP}
C {lab_pin.sym} 480 970 0 0 {name=l163 lab=VDD}
C {lab_pin.sym} 480 1000 0 0 {name=l164 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 1000 0 0 {name=MKC3 L=1 W=2.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1030 0 0 {name=l165 lab=KN3}
C {lab_pin.sym} 700 1000 0 0 {name=l166 lab=VBPC}
C {lab_pin.sym} 740 970 0 0 {name=l167 lab=VDD}
C {lab_pin.sym} 740 1000 0 0 {name=l168 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 980 1000 0 0 {name=MKS3 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 1030 0 0 {name=l169 lab=VBN}
C {lab_pin.sym} 960 1000 0 0 {name=l170 lab=KICKB}
C {lab_pin.sym} 1000 970 0 0 {name=l171 lab=KN3}
C {lab_pin.sym} 1000 1000 0 0 {name=l172 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1000 0 0 {name=MUS3 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 970 0 0 {name=l173 lab=UT3}
C {lab_pin.sym} 1220 1000 0 0 {name=l174 lab=KICK}
C {lab_pin.sym} 1260 1030 0 0 {name=l175 lab=VBN}
C {lab_pin.sym} 1260 1000 0 0 {name=l176 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1000 0 0 {name=MUC3 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 970 0 0 {name=l177 lab=UT3}
C {lab_pin.sym} 1480 1000 0 0 {name=l178 lab=VCN}
C {lab_pin.sym} 1520 1030 0 0 {name=l179 lab=UM3}
C {lab_pin.sym} 1520 1000 0 0 {name=l180 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1000 0 0 {name=MUM3 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 970 0 0 {name=l181 lab=UM3}
C {lab_pin.sym} 1740 1000 0 0 {name=l182 lab=VBN}
C {lab_pin.sym} 1780 1030 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 1780 1000 0 0 {name=l184 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2020 1000 0 0 {name=MVP1 L=2 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 1030 0 0 {name=l185 lab=KV1}
C {lab_pin.sym} 2000 1000 0 0 {name=l186 lab=VBPP}
C {lab_pin.sym} 2040 970 0 0 {name=l187 lab=VDD}
C {lab_pin.sym} 2040 1000 0 0 {name=l188 lab=VDD}
T {copy of 5 nA} 2060 1035 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1160 0 0 {name=MVC1 L=1 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1190 0 0 {name=l189 lab=KV1}
C {lab_pin.sym} 180 1160 0 0 {name=l190 lab=VBPC}
C {lab_pin.sym} 220 1130 0 0 {name=l191 lab=VDD}
C {lab_pin.sym} 220 1160 0 0 {name=l192 lab=VDD}
T {copy of 20 nA} 240 1195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 1160 0 0 {name=MVS1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1190 0 0 {name=l193 lab=VCN}
C {lab_pin.sym} 440 1160 0 0 {name=l194 lab=KICKB}
C {lab_pin.sym} 480 1130 0 0 {name=l195 lab=KV1}
C {lab_pin.sym} 480 1160 0 0 {name=l196 lab=VDD}
T {kick switch} 500 1195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1160 0 0 {name=MWS1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1130 0 0 {name=l197 lab=VT1_0}
C {lab_pin.sym} 700 1160 0 0 {name=l198 lab=KICK}
C {lab_pin.sym} 740 1190 0 0 {name=l199 lab=VCN}
C {lab_pin.sym} 740 1160 0 0 {name=l200 lab=VSS}
T {kick switch} 760 1195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 1160 0 0 {name=MWU1_0 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 1130 0 0 {name=l201 lab=VT1_0}
C {lab_pin.sym} 960 1160 0 0 {name=l202 lab=VCN}
C {lab_pin.sym} 1000 1190 0 0 {name=l203 lab=VT1_1}
C {lab_pin.sym} 1000 1160 0 0 {name=l204 lab=VSS}
T {extra VCN stack unit} 1020 1195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1160 0 0 {name=MWU1_1 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1130 0 0 {name=l205 lab=VT1_1}
C {lab_pin.sym} 1220 1160 0 0 {name=l206 lab=VCN}
C {lab_pin.sym} 1260 1190 0 0 {name=l207 lab=VT1_2}
C {lab_pin.sym} 1260 1160 0 0 {name=l208 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1160 0 0 {name=MWU1_2 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1130 0 0 {name=l209 lab=VT1_2}
C {lab_pin.sym} 1480 1160 0 0 {name=l210 lab=VCN}
C {lab_pin.sym} 1520 1190 0 0 {name=l211 lab=VT1_3}
C {lab_pin.sym} 1520 1160 0 0 {name=l212 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1160 0 0 {name=MWU1_3 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1130 0 0 {name=l213 lab=VT1_3}
C {lab_pin.sym} 1740 1160 0 0 {name=l214 lab=VCN}
C {lab_pin.sym} 1780 1190 0 0 {name=l215 lab=VSS}
C {lab_pin.sym} 1780 1160 0 0 {name=l216 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2020 1160 0 0 {name=MVP2 L=2 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 1190 0 0 {name=l217 lab=KV2}
C {lab_pin.sym} 2000 1160 0 0 {name=l218 lab=VBPP}
C {lab_pin.sym} 2040 1130 0 0 {name=l219 lab=VDD}
C {lab_pin.sym} 2040 1160 0 0 {name=l220 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 1320 0 0 {name=MVC2 L=1 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1350 0 0 {name=l221 lab=KV2}
C {lab_pin.sym} 180 1320 0 0 {name=l222 lab=VBPC}
C {lab_pin.sym} 220 1290 0 0 {name=l223 lab=VDD}
C {lab_pin.sym} 220 1320 0 0 {name=l224 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 460 1320 0 0 {name=MVS2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1350 0 0 {name=l225 lab=VCN}
C {lab_pin.sym} 440 1320 0 0 {name=l226 lab=KICKB}
C {lab_pin.sym} 480 1290 0 0 {name=l227 lab=KV2}
C {lab_pin.sym} 480 1320 0 0 {name=l228 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 1320 0 0 {name=MWS2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1290 0 0 {name=l229 lab=VT2_0}
C {lab_pin.sym} 700 1320 0 0 {name=l230 lab=KICK}
C {lab_pin.sym} 740 1350 0 0 {name=l231 lab=VCN}
C {lab_pin.sym} 740 1320 0 0 {name=l232 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 1320 0 0 {name=MWU2_0 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 1290 0 0 {name=l233 lab=VT2_0}
C {lab_pin.sym} 960 1320 0 0 {name=l234 lab=VCN}
C {lab_pin.sym} 1000 1350 0 0 {name=l235 lab=VT2_1}
C {lab_pin.sym} 1000 1320 0 0 {name=l236 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1320 0 0 {name=MWU2_1 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1290 0 0 {name=l237 lab=VT2_1}
C {lab_pin.sym} 1220 1320 0 0 {name=l238 lab=VCN}
C {lab_pin.sym} 1260 1350 0 0 {name=l239 lab=VT2_2}
C {lab_pin.sym} 1260 1320 0 0 {name=l240 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1320 0 0 {name=MWU2_2 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1290 0 0 {name=l241 lab=VT2_2}
C {lab_pin.sym} 1480 1320 0 0 {name=l242 lab=VCN}
C {lab_pin.sym} 1520 1350 0 0 {name=l243 lab=VT2_3}
C {lab_pin.sym} 1520 1320 0 0 {name=l244 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1320 0 0 {name=MWU2_3 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1290 0 0 {name=l245 lab=VT2_3}
C {lab_pin.sym} 1740 1320 0 0 {name=l246 lab=VCN}
C {lab_pin.sym} 1780 1350 0 0 {name=l247 lab=VSS}
C {lab_pin.sym} 1780 1320 0 0 {name=l248 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2020 1320 0 0 {name=MVP3 L=2 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 1350 0 0 {name=l249 lab=KV3}
C {lab_pin.sym} 2000 1320 0 0 {name=l250 lab=VBPP}
C {lab_pin.sym} 2040 1290 0 0 {name=l251 lab=VDD}
C {lab_pin.sym} 2040 1320 0 0 {name=l252 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 1480 0 0 {name=MVC3 L=1 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1510 0 0 {name=l253 lab=KV3}
C {lab_pin.sym} 180 1480 0 0 {name=l254 lab=VBPC}
C {lab_pin.sym} 220 1450 0 0 {name=l255 lab=VDD}
C {lab_pin.sym} 220 1480 0 0 {name=l256 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 460 1480 0 0 {name=MVS3 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1510 0 0 {name=l257 lab=VCN}
C {lab_pin.sym} 440 1480 0 0 {name=l258 lab=KICKB}
C {lab_pin.sym} 480 1450 0 0 {name=l259 lab=KV3}
C {lab_pin.sym} 480 1480 0 0 {name=l260 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 1480 0 0 {name=MWS3 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1450 0 0 {name=l261 lab=VT3_0}
C {lab_pin.sym} 700 1480 0 0 {name=l262 lab=KICK}
C {lab_pin.sym} 740 1510 0 0 {name=l263 lab=VCN}
C {lab_pin.sym} 740 1480 0 0 {name=l264 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 1480 0 0 {name=MWU3_0 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 1450 0 0 {name=l265 lab=VT3_0}
C {lab_pin.sym} 960 1480 0 0 {name=l266 lab=VCN}
C {lab_pin.sym} 1000 1510 0 0 {name=l267 lab=VT3_1}
C {lab_pin.sym} 1000 1480 0 0 {name=l268 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1480 0 0 {name=MWU3_1 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1450 0 0 {name=l269 lab=VT3_1}
C {lab_pin.sym} 1220 1480 0 0 {name=l270 lab=VCN}
C {lab_pin.sym} 1260 1510 0 0 {name=l271 lab=VT3_2}
C {lab_pin.sym} 1260 1480 0 0 {name=l272 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1480 0 0 {name=MWU3_2 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1450 0 0 {name=l273 lab=VT3_2}
C {lab_pin.sym} 1480 1480 0 0 {name=l274 lab=VCN}
C {lab_pin.sym} 1520 1510 0 0 {name=l275 lab=VT3_3}
C {lab_pin.sym} 1520 1480 0 0 {name=l276 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1480 0 0 {name=MWU3_3 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1450 0 0 {name=l277 lab=VT3_3}
C {lab_pin.sym} 1740 1480 0 0 {name=l278 lab=VCN}
C {lab_pin.sym} 1780 1510 0 0 {name=l279 lab=VSS}
C {lab_pin.sym} 1780 1480 0 0 {name=l280 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2020 1480 0 0 {name=MDP L=1 W=4.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 1510 0 0 {name=l281 lab=KD}
C {lab_pin.sym} 2000 1480 0 0 {name=l282 lab=VBPP}
C {lab_pin.sym} 2040 1450 0 0 {name=l283 lab=VDD}
C {lab_pin.sym} 2040 1480 0 0 {name=l284 lab=VDD}
T {about 6 IP into VCD} 2060 1515 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1640 0 0 {name=MDS L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1670 0 0 {name=l285 lab=VCD}
C {lab_pin.sym} 180 1640 0 0 {name=l286 lab=KICKB}
C {lab_pin.sym} 220 1610 0 0 {name=l287 lab=KD}
C {lab_pin.sym} 220 1640 0 0 {name=l288 lab=VDD}
T {kick switch} 240 1675 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 1640 0 0 {name=MBP L=1 W=3.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1670 0 0 {name=l289 lab=KB1}
C {lab_pin.sym} 440 1640 0 0 {name=l290 lab=VBPP}
C {lab_pin.sym} 480 1610 0 0 {name=l291 lab=VDD}
C {lab_pin.sym} 480 1640 0 0 {name=l292 lab=VDD}
T {about 50 nA feed} 500 1675 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1640 0 0 {name=MBS L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1670 0 0 {name=l293 lab=NB}
C {lab_pin.sym} 700 1640 0 0 {name=l294 lab=KICKB}
C {lab_pin.sym} 740 1610 0 0 {name=l295 lab=KB1}
C {lab_pin.sym} 740 1640 0 0 {name=l296 lab=VDD}
T {kick switch} 760 1675 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 1640 0 0 {name=MBD L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 1610 0 0 {name=l297 lab=NB}
C {lab_pin.sym} 960 1640 0 0 {name=l298 lab=NB}
C {lab_pin.sym} 1000 1670 0 0 {name=l299 lab=VSS}
C {lab_pin.sym} 1000 1640 0 0 {name=l300 lab=VSS}
T {diode for the VBPC sink} 1020 1675 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1640 0 0 {name=MBM1 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1610 0 0 {name=l301 lab=NBX1}
C {lab_pin.sym} 1220 1640 0 0 {name=l302 lab=NB}
C {lab_pin.sym} 1260 1670 0 0 {name=l303 lab=VSS}
C {lab_pin.sym} 1260 1640 0 0 {name=l304 lab=VSS}
T {VBPC sink, 6 x 50 nA = 7.5 IC} 1280 1675 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1640 0 0 {name=MBX1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1610 0 0 {name=l305 lab=VBPC}
C {lab_pin.sym} 1480 1640 0 0 {name=l306 lab=KICK}
C {lab_pin.sym} 1520 1670 0 0 {name=l307 lab=NBX1}
C {lab_pin.sym} 1520 1640 0 0 {name=l308 lab=VSS}
T {kick switch} 1540 1675 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1640 0 0 {name=MBM2 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1610 0 0 {name=l309 lab=NBX2}
C {lab_pin.sym} 1740 1640 0 0 {name=l310 lab=NB}
C {lab_pin.sym} 1780 1670 0 0 {name=l311 lab=VSS}
C {lab_pin.sym} 1780 1640 0 0 {name=l312 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2020 1640 0 0 {name=MBX2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 1610 0 0 {name=l313 lab=VBPC}
C {lab_pin.sym} 2000 1640 0 0 {name=l314 lab=KICK}
C {lab_pin.sym} 2040 1670 0 0 {name=l315 lab=NBX2}
C {lab_pin.sym} 2040 1640 0 0 {name=l316 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 1800 0 0 {name=MBM3 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1770 0 0 {name=l317 lab=NBX3}
C {lab_pin.sym} 180 1800 0 0 {name=l318 lab=NB}
C {lab_pin.sym} 220 1830 0 0 {name=l319 lab=VSS}
C {lab_pin.sym} 220 1800 0 0 {name=l320 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 460 1800 0 0 {name=MBX3 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1770 0 0 {name=l321 lab=VBPC}
C {lab_pin.sym} 440 1800 0 0 {name=l322 lab=KICK}
C {lab_pin.sym} 480 1830 0 0 {name=l323 lab=NBX3}
C {lab_pin.sym} 480 1800 0 0 {name=l324 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 1800 0 0 {name=MBM4 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1770 0 0 {name=l325 lab=NBX4}
C {lab_pin.sym} 700 1800 0 0 {name=l326 lab=NB}
C {lab_pin.sym} 740 1830 0 0 {name=l327 lab=VSS}
C {lab_pin.sym} 740 1800 0 0 {name=l328 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 1800 0 0 {name=MBX4 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 1770 0 0 {name=l329 lab=VBPC}
C {lab_pin.sym} 960 1800 0 0 {name=l330 lab=KICK}
C {lab_pin.sym} 1000 1830 0 0 {name=l331 lab=NBX4}
C {lab_pin.sym} 1000 1800 0 0 {name=l332 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1800 0 0 {name=MBM5 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1770 0 0 {name=l333 lab=NBX5}
C {lab_pin.sym} 1220 1800 0 0 {name=l334 lab=NB}
C {lab_pin.sym} 1260 1830 0 0 {name=l335 lab=VSS}
C {lab_pin.sym} 1260 1800 0 0 {name=l336 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1800 0 0 {name=MBX5 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1770 0 0 {name=l337 lab=VBPC}
C {lab_pin.sym} 1480 1800 0 0 {name=l338 lab=KICK}
C {lab_pin.sym} 1520 1830 0 0 {name=l339 lab=NBX5}
C {lab_pin.sym} 1520 1800 0 0 {name=l340 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1800 0 0 {name=MBM6 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1770 0 0 {name=l341 lab=NBX6}
C {lab_pin.sym} 1740 1800 0 0 {name=l342 lab=NB}
C {lab_pin.sym} 1780 1830 0 0 {name=l343 lab=VSS}
C {lab_pin.sym} 1780 1800 0 0 {name=l344 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2020 1800 0 0 {name=MBX6 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 1770 0 0 {name=l345 lab=VBPC}
C {lab_pin.sym} 2000 1800 0 0 {name=l346 lab=KICK}
C {lab_pin.sym} 2040 1830 0 0 {name=l347 lab=NBX6}
C {lab_pin.sym} 2040 1800 0 0 {name=l348 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 1960 0 0 {name=MXD L=1 W=18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1990 0 0 {name=l349 lab=XD}
C {lab_pin.sym} 180 1960 0 0 {name=l350 lab=VBPC}
C {lab_pin.sym} 220 1930 0 0 {name=l351 lab=VDD}
C {lab_pin.sym} 220 1960 0 0 {name=l352 lab=VDD}
T {7.5 extra VBPC diode units, short L} 240 1995 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 1960 0 0 {name=MXS L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1990 0 0 {name=l353 lab=VBPC}
C {lab_pin.sym} 440 1960 0 0 {name=l354 lab=KICKB}
C {lab_pin.sym} 480 1930 0 0 {name=l355 lab=XD}
C {lab_pin.sym} 480 1960 0 0 {name=l356 lab=VDD}
T {kick switch} 500 1995 0 0 0.2 0.2 {}
