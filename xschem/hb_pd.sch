v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hb_pd.sch  PD buffers, rail switches, wake kick one-shot} 100 -760 0 0 0.4 0.4 {}
T {Power-down: PDB and PDD pull every bias rail to its off state (pfet switches to VDD, nfet switches to VSS); logic small and L 1 against leakage} 100 -700 0 0 0.25 0.25 {}
T {Wake: PD falling lets T charge through the R chain from PDB; while T is low the Schmitt holds ST high and KICK pulses: the VBN and VCN rails get extra copies and extra master units,} 100 -670 0 0 0.25 0.25 {}
T {VCD gets a precharge current and VBPC a limited pull-down and extra diode units. PD rising ends the kick at once (NAND on PDB) and MR re-arms T in ns} 100 -640 0 0 0.25 0.25 {}
C {devices/iopin.sym} 100 -400 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 100 400 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 100 0 0 0 {name=p3 lab=PD}
C {devices/opin.sym} 100 100 0 1 {name=p4 lab=PDB}
C {devices/opin.sym} 100 140 0 1 {name=p5 lab=PDD}
C {devices/iopin.sym} 100 200 0 1 {name=p6 lab=VBPP}
C {devices/iopin.sym} 100 240 0 1 {name=p7 lab=VBPC}
C {devices/iopin.sym} 100 280 0 1 {name=p8 lab=VBNP}
C {devices/iopin.sym} 100 320 0 1 {name=p9 lab=VCD}
C {devices/iopin.sym} 100 -200 0 1 {name=p10 lab=VBN}
C {devices/iopin.sym} 100 -160 0 1 {name=p11 lab=VCN}
N 100 -400 3620 -400 {}
N 100 400 3620 400 {}
T {PD buffers} 260 -500 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MP1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MN1 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 320 -400 320 -330 {}
N 320 -330 320 -300 {}
N 320 330 320 400 {}
N 320 300 320 330 {}
N 320 -270 320 270 {}
N 280 -300 260 -300 {}
N 260 -300 260 300 {}
N 260 300 280 300 {}
N 100 0 260 0 {}
T {PD buffer,
L=1 for leakage} 340 -270 0 0 0.2 0.2 {}
N 320 0 520 0 {}
C {lab_pin.sym} 440 0 0 0 {name=l1 lab=PDB}
C {sky130_fd_pr/pfet_01v8.sym} 560 -300 0 0 {name=MP2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 300 0 0 {name=MN2 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 580 -400 580 -330 {}
N 580 -330 580 -300 {}
N 580 330 580 400 {}
N 580 300 580 330 {}
N 580 -270 580 270 {}
N 540 -300 520 -300 {}
N 520 -300 520 300 {}
N 520 300 540 300 {}
N 580 0 680 0 {}
C {lab_pin.sym} 680 0 0 1 {name=l2 lab=PDF}
T {PDF driver,
L=1} 600 -270 0 0 0.2 0.2 {}
T {rail switches, on in power-down} 820 -500 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 850 -300 0 0 {name=MS1 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 870 -400 870 -330 {}
N 870 -330 870 -300 {}
N 790 -300 830 -300 {}
C {lab_pin.sym} 790 -300 0 0 {name=l3 lab=PDRB}
N 870 -270 870 -200 {}
C {lab_pin.sym} 870 -200 0 1 {name=l4 lab=VBPP}
T {VBPP to VDD in PD} 890 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -300 0 0 {name=MS2 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1120 -400 1120 -330 {}
N 1120 -330 1120 -300 {}
N 1040 -300 1080 -300 {}
C {lab_pin.sym} 1040 -300 0 0 {name=l5 lab=PDRB}
N 1120 -270 1120 -200 {}
C {lab_pin.sym} 1120 -200 0 1 {name=l6 lab=VBPC}
T {VBPC to VDD in PD} 1140 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 850 300 0 0 {name=MS3 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 870 330 870 400 {}
N 870 300 870 330 {}
N 790 300 830 300 {}
C {lab_pin.sym} 790 300 0 0 {name=l7 lab=PDD}
N 870 270 870 200 {}
C {lab_pin.sym} 870 200 0 1 {name=l8 lab=VBNP}
T {VBNP to VSS in PD} 890 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=MS4 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1120 330 1120 400 {}
N 1120 300 1120 330 {}
N 1040 300 1080 300 {}
C {lab_pin.sym} 1040 300 0 0 {name=l9 lab=PDD}
N 1120 270 1120 200 {}
C {lab_pin.sym} 1120 200 0 1 {name=l10 lab=VCD}
T {VCD to VSS in PD} 1140 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 300 0 0 {name=MS5 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1370 330 1370 400 {}
N 1370 300 1370 330 {}
N 1290 300 1330 300 {}
C {lab_pin.sym} 1290 300 0 0 {name=l11 lab=PDD}
N 1370 270 1370 200 {}
C {lab_pin.sym} 1370 200 0 1 {name=l12 lab=VBN}
T {VBN to VSS in PD} 1390 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MS6 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1620 330 1620 400 {}
N 1620 300 1620 330 {}
N 1540 300 1580 300 {}
C {lab_pin.sym} 1540 300 0 0 {name=l13 lab=PDD}
N 1620 270 1620 200 {}
C {lab_pin.sym} 1620 200 0 1 {name=l14 lab=VCN}
T {VCN to VSS in PD} 1640 230 0 0 0.2 0.2 {}
T {one-shot: R from PDB, MOS capacitor,
strong reset from PDD} 1760 -500 0 0 0.25 0.25 {}
N 1900 -320 1900 -350 {}
C {lab_pin.sym} 1900 -350 0 0 {name=l15 lab=PDB}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1900 -290 0 0 {name=R1 L=215 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 1900 -260 1900 -240 {}
C {lab_pin.sym} 1900 -250 0 0 {name=l16 lab=TR1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1900 -210 0 0 {name=R2 L=215 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 1900 -180 1900 -160 {}
C {lab_pin.sym} 1900 -170 0 0 {name=l17 lab=TR2}
N 1900 -100 1900 -80 {}
C {lab_pin.sym} 1900 -90 0 0 {name=l18 lab=TR2}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1900 -50 0 0 {name=R3 L=215 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 1880 -290 1820 -290 {}
N 1880 -210 1820 -210 {}
N 1880 -50 1820 -50 {}
N 1820 -290 1820 400 {}
T {timing R, 3 in series,
fed from PDB: no PD current} 2040 -190 0 0 0.2 0.2 {}
N 1900 -20 1900 60 {}
N 1900 60 2540 60 {}
C {lab_pin.sym} 2160 60 0 0 {name=l19 lab=T}
C {sky130_fd_pr/nfet_01v8.sym} 2050 200 0 0 {name=MC[1..2] L=10 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2030 200 2000 200 {}
N 2000 200 2000 60 {}
N 2070 170 2070 400 {}
T {timing MOS capacitor} 2090 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 200 0 0 {name=MR L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2320 170 2320 60 {}
N 2240 200 2280 200 {}
C {lab_pin.sym} 2240 200 0 0 {name=l20 lab=PDF}
N 2320 230 2320 400 {}
N 2320 200 2320 230 {}
T {strong reset from PD:
re-arms in ns} 2340 240 0 0 0.2 0.2 {}
T {Schmitt inverter T to ST
(ST high while T low)} 2520 -500 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -300 0 0 {name=MT4 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2620 -400 2620 -330 {}
N 2620 -330 2620 -300 {}
N 2620 -270 2620 -190 {}
C {lab_pin.sym} 2620 -250 0 0 {name=l21 lab=TP}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -160 0 0 {name=MT5 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2620 -160 2700 -160 {}
C {lab_pin.sym} 2700 -160 0 1 {name=l22 lab=VDD}
N 2620 -130 2620 130 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 160 0 0 {name=MT2 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2620 160 2700 160 {}
C {lab_pin.sym} 2700 160 0 1 {name=l23 lab=VSS}
N 2620 190 2620 270 {}
C {lab_pin.sym} 2620 250 0 0 {name=l24 lab=TN}
C {sky130_fd_pr/nfet_01v8.sym} 2600 300 0 0 {name=MT1 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2580 -300 2540 -300 {}
N 2580 -160 2540 -160 {}
N 2580 160 2540 160 {}
N 2580 300 2540 300 {}
N 2540 -300 2540 300 {}
T {Schmitt, L=4 limits crowbar} 2450 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -200 0 0 {name=MT6 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2620 -230 2820 -230 {}
N 2820 -170 2820 -140 {}
C {lab_pin.sym} 2820 -140 0 1 {name=l25 lab=VSS}
N 2820 -200 2900 -200 {}
C {lab_pin.sym} 2900 -200 0 1 {name=l26 lab=VDD}
T {hysteresis feedback} 2840 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 200 0 0 {name=MT3 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2620 230 2820 230 {}
N 2820 170 2820 140 {}
C {lab_pin.sym} 2820 140 0 1 {name=l27 lab=VDD}
N 2820 200 2900 200 {}
C {lab_pin.sym} 2900 200 0 1 {name=l28 lab=VSS}
T {hysteresis feedback} 2840 250 0 0 0.2 0.2 {}
N 2760 -200 2780 -200 {}
N 2760 200 2780 200 {}
N 2760 -200 2760 200 {}
N 2620 0 2760 0 {}
N 2760 0 3140 0 {}
C {lab_pin.sym} 3000 0 0 0 {name=l29 lab=ST}
T {KICKB = NAND(ST, PDB), KICK = not KICKB} 3140 -500 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -300 0 0 {name=MG3 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -300 0 0 {name=MG4 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3220 -400 3220 -330 {}
N 3220 -330 3220 -300 {}
N 3420 -400 3420 -330 {}
N 3420 -330 3420 -300 {}
N 3220 -270 3220 70 {}
N 3420 -270 3420 -200 {}
N 3220 -200 3420 -200 {}
N 3340 -300 3380 -300 {}
C {lab_pin.sym} 3340 -300 0 0 {name=l30 lab=PDB}
C {sky130_fd_pr/nfet_01v8.sym} 3200 100 0 0 {name=MG1 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3220 100 3300 100 {}
C {lab_pin.sym} 3300 100 0 1 {name=l31 lab=VSS}
N 3220 130 3220 200 {}
C {lab_pin.sym} 3220 165 0 0 {name=l32 lab=GN}
C {sky130_fd_pr/nfet_01v8.sym} 3200 230 0 0 {name=MG2 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3220 260 3220 400 {}
N 3220 230 3220 260 {}
N 3100 230 3180 230 {}
C {lab_pin.sym} 3100 230 0 0 {name=l33 lab=PDB}
N 3180 -300 3140 -300 {}
N 3140 -300 3140 100 {}
N 3140 100 3180 100 {}
T {NAND: PD ends
the kick at once} 3240 130 0 0 0.2 0.2 {}
N 3420 -200 3540 -200 {}
C {lab_pin.sym} 3510 -200 0 0 {name=l34 lab=KICKB}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -300 0 0 {name=MG5 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3600 230 0 0 {name=MG6 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3620 -400 3620 -330 {}
N 3620 -330 3620 -300 {}
N 3620 260 3620 400 {}
N 3620 230 3620 260 {}
N 3580 -300 3540 -300 {}
N 3540 -300 3540 230 {}
N 3540 230 3580 230 {}
N 3620 -270 3620 200 {}
N 3620 -20 3720 -20 {}
C {lab_pin.sym} 3720 -20 0 1 {name=l35 lab=KICK}
T {kick driver} 3640 -270 0 0 0.2 0.2 {}
N 100 700 2920 700 {}
C {lab_pin.sym} 100 700 0 0 {name=l36 lab=VDD}
N 100 1600 2520 1600 {}
C {lab_pin.sym} 100 1600 0 0 {name=l37 lab=VSS}
T {VBN kick: 3 extra sum copies
and 3 extra master units, one of three drawn} 220 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 800 0 0 {name=MKP[1..3] L=1 W=0.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 320 700 320 770 {}
N 320 770 320 800 {}
N 240 800 280 800 {}
C {lab_pin.sym} 240 800 0 0 {name=l38 lab=VBPP}
T {copy of 10.5 nA,
small for VBPP} 140 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 800 0 0 {name=MKC[1..3] L=1 W=2.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 560 700 560 770 {}
N 560 770 560 800 {}
N 480 800 520 800 {}
C {lab_pin.sym} 480 800 0 0 {name=l39 lab=VBPC}
T {copy of 39.5 nA,
small for VBPC} 580 840 0 0 0.2 0.2 {}
N 320 830 320 880 {}
N 560 830 560 880 {}
N 320 880 560 880 {}
C {lab_pin.sym} 520 880 0 1 {name=l40 lab=KN[1..3]}
C {sky130_fd_pr/pfet_01v8.sym} 420 950 0 0 {name=MKS[1..3] L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 440 880 440 920 {}
N 360 950 400 950 {}
C {lab_pin.sym} 360 950 0 0 {name=l41 lab=KICKB}
N 440 950 520 950 {}
C {lab_pin.sym} 520 950 0 1 {name=l42 lab=VDD}
T {kick switch, small: low injection} 580 960 0 0 0.2 0.2 {}
N 440 980 440 1060 {}
C {lab_pin.sym} 440 1020 0 0 {name=l43 lab=VBN}
C {sky130_fd_pr/nfet_01v8.sym} 420 1090 2 1 {name=MUS[1..3] L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 360 1090 400 1090 {}
C {lab_pin.sym} 360 1090 0 0 {name=l44 lab=KICK}
N 440 1090 520 1090 {}
C {lab_pin.sym} 520 1090 0 1 {name=l45 lab=VSS}
T {kick switch, cancels pfet injection} 580 1080 0 0 0.2 0.2 {}
N 440 1120 440 1160 {}
C {lab_pin.sym} 440 1140 0 0 {name=l46 lab=UT[1..3]}
C {sky130_fd_pr/nfet_01v8.sym} 420 1190 0 0 {name=MUC[1..3] L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 360 1190 400 1190 {}
C {lab_pin.sym} 360 1190 0 0 {name=l47 lab=VCN}
N 440 1190 520 1190 {}
C {lab_pin.sym} 520 1190 0 1 {name=l48 lab=VSS}
T {cascode as in master} 580 1200 0 0 0.2 0.2 {}
N 440 1220 440 1260 {}
C {lab_pin.sym} 440 1240 0 0 {name=l49 lab=UM[1..3]}
C {sky130_fd_pr/nfet_01v8.sym} 420 1290 0 0 {name=MUM[1..3] L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 360 1290 400 1290 {}
C {lab_pin.sym} 360 1290 0 0 {name=l50 lab=VBN}
N 440 1320 440 1600 {}
N 440 1290 440 1320 {}
T {extra master unit W=1 L=20} 580 1300 0 0 0.2 0.2 {}
T {VCN kick: 3 extra copies of 25 nA
and 3 extra VCN stack units, one of three drawn} 1000 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 800 0 0 {name=MVP[1..3] L=2 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1120 700 1120 770 {}
N 1120 770 1120 800 {}
N 1040 800 1080 800 {}
C {lab_pin.sym} 1040 800 0 0 {name=l51 lab=VBPP}
T {copy of 5 nA} 960 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 800 0 0 {name=MVC[1..3] L=1 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1360 700 1360 770 {}
N 1360 770 1360 800 {}
N 1280 800 1320 800 {}
C {lab_pin.sym} 1280 800 0 0 {name=l52 lab=VBPC}
T {copy of 20 nA} 1380 840 0 0 0.2 0.2 {}
N 1120 830 1120 880 {}
N 1360 830 1360 880 {}
N 1120 880 1360 880 {}
C {lab_pin.sym} 1320 880 0 1 {name=l53 lab=KV[1..3]}
C {sky130_fd_pr/pfet_01v8.sym} 1220 950 0 0 {name=MVS[1..3] L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1240 880 1240 920 {}
N 1160 950 1200 950 {}
C {lab_pin.sym} 1160 950 0 0 {name=l54 lab=KICKB}
N 1240 950 1320 950 {}
C {lab_pin.sym} 1320 950 0 1 {name=l55 lab=VDD}
T {kick switch} 1380 960 0 0 0.2 0.2 {}
N 1240 980 1240 1060 {}
C {lab_pin.sym} 1240 1020 0 0 {name=l56 lab=VCN}
C {sky130_fd_pr/nfet_01v8.sym} 1220 1090 2 1 {name=MWS[1..3] L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1160 1090 1200 1090 {}
C {lab_pin.sym} 1160 1090 0 0 {name=l57 lab=KICK}
N 1240 1090 1320 1090 {}
C {lab_pin.sym} 1320 1090 0 1 {name=l58 lab=VSS}
T {kick switch} 1380 1080 0 0 0.2 0.2 {}
N 1240 1120 1240 1160 {}
C {lab_pin.sym} 1240 1140 0 1 {name=l59 lab=VT[1..3]_0}
C {sky130_fd_pr/nfet_01v8.sym} 1220 1190 0 0 {name=MWU[1..3]_0 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1240 1220 1240 1260 {}
C {lab_pin.sym} 1240 1240 0 1 {name=l60 lab=VT[1..3]_1}
C {sky130_fd_pr/nfet_01v8.sym} 1220 1290 0 0 {name=MWU[1..3]_1 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1240 1320 1240 1360 {}
C {lab_pin.sym} 1240 1340 0 1 {name=l61 lab=VT[1..3]_2}
C {sky130_fd_pr/nfet_01v8.sym} 1220 1390 0 0 {name=MWU[1..3]_2 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1240 1420 1240 1460 {}
C {lab_pin.sym} 1240 1440 0 1 {name=l62 lab=VT[1..3]_3}
C {sky130_fd_pr/nfet_01v8.sym} 1220 1490 0 0 {name=MWU[1..3]_3 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1240 1520 1240 1600 {}
N 1200 1190 1180 1190 {}
N 1200 1290 1180 1290 {}
N 1200 1390 1180 1390 {}
N 1200 1490 1180 1490 {}
N 1180 1190 1180 1490 {}
C {lab_pin.sym} 1180 1340 0 0 {name=l63 lab=VCN}
N 1240 1190 1320 1190 {}
C {lab_pin.sym} 1320 1190 0 1 {name=l64 lab=VSS}
N 1240 1290 1320 1290 {}
C {lab_pin.sym} 1320 1290 0 1 {name=l65 lab=VSS}
N 1240 1390 1320 1390 {}
C {lab_pin.sym} 1320 1390 0 1 {name=l66 lab=VSS}
N 1240 1490 1320 1490 {}
C {lab_pin.sym} 1320 1490 0 1 {name=l67 lab=VSS}
T {extra VCN stack units,
4 in series as the VCN stack} 1380 1530 0 0 0.2 0.2 {}
T {CTAT precharge:
current into VCD} 1720 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 800 0 0 {name=MDP L=1 W=4.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1820 700 1820 770 {}
N 1820 770 1820 800 {}
N 1740 800 1780 800 {}
C {lab_pin.sym} 1740 800 0 0 {name=l68 lab=VBPP}
T {about 6 IP into VCD} 1840 840 0 0 0.2 0.2 {}
N 1820 830 1820 920 {}
C {lab_pin.sym} 1820 890 0 0 {name=l69 lab=KD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 950 0 0 {name=MDS L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1740 950 1780 950 {}
C {lab_pin.sym} 1740 950 0 0 {name=l70 lab=KICKB}
N 1820 950 1900 950 {}
C {lab_pin.sym} 1900 950 0 1 {name=l71 lab=VDD}
T {kick switch} 1840 990 0 0 0.2 0.2 {}
N 1820 980 1820 1060 {}
C {lab_pin.sym} 1820 1060 0 1 {name=l72 lab=VCD}
T {VBPC sink: limited pull-down on VBPC} 2140 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 800 0 0 {name=MBP L=1 W=3.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2220 700 2220 770 {}
N 2220 770 2220 800 {}
N 2140 800 2180 800 {}
C {lab_pin.sym} 2140 800 0 0 {name=l73 lab=VBPP}
T {about 50 nA feed} 2240 840 0 0 0.2 0.2 {}
N 2220 830 2220 920 {}
C {lab_pin.sym} 2220 890 0 0 {name=l74 lab=KB1}
C {sky130_fd_pr/pfet_01v8.sym} 2200 950 0 0 {name=MBS L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2140 950 2180 950 {}
C {lab_pin.sym} 2140 950 0 0 {name=l75 lab=KICKB}
N 2220 950 2300 950 {}
C {lab_pin.sym} 2300 950 0 1 {name=l76 lab=VDD}
T {kick switch} 2240 990 0 0 0.2 0.2 {}
N 2220 980 2220 1260 {}
C {lab_pin.sym} 2220 1100 0 0 {name=l77 lab=NB}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1290 0 1 {name=MBD L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2220 1200 2300 1200 {}
N 2300 1200 2300 1290 {}
N 2260 1290 2480 1290 {}
N 2220 1320 2220 1600 {}
N 2220 1290 2220 1320 {}
T {diode for the VBPC sink} 2000 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1290 0 0 {name=MBM[1..6] L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2520 1320 2520 1600 {}
N 2520 1290 2520 1320 {}
T {VBPC sink,
6 x 50 nA = 7.5 IC} 2560 1330 0 0 0.2 0.2 {}
N 2520 1220 2520 1260 {}
C {lab_pin.sym} 2520 1240 0 0 {name=l78 lab=NBX[1..6]}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1190 0 0 {name=MBX[1..6] L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2440 1190 2480 1190 {}
C {lab_pin.sym} 2440 1190 0 0 {name=l79 lab=KICK}
N 2520 1190 2600 1190 {}
C {lab_pin.sym} 2600 1190 0 1 {name=l80 lab=VSS}
N 2520 1160 2520 1100 {}
C {lab_pin.sym} 2520 1100 0 1 {name=l81 lab=VBPC}
T {kick switch} 2560 1220 0 0 0.2 0.2 {}
T {VBPC extra diode} 2840 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 800 0 0 {name=MXD L=1 W=18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2920 700 2920 770 {}
N 2920 770 2920 800 {}
N 2840 800 2880 800 {}
C {lab_pin.sym} 2840 800 0 0 {name=l82 lab=VBPC}
T {7.5 extra VBPC diode units, short L} 2940 840 0 0 0.2 0.2 {}
N 2920 830 2920 920 {}
C {lab_pin.sym} 2920 890 0 0 {name=l83 lab=XD}
C {sky130_fd_pr/pfet_01v8.sym} 2900 950 0 0 {name=MXS L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2840 950 2880 950 {}
C {lab_pin.sym} 2840 950 0 0 {name=l84 lab=KICKB}
N 2920 950 3000 950 {}
C {lab_pin.sym} 3000 950 0 1 {name=l85 lab=VDD}
T {kick switch} 2940 990 0 0 0.2 0.2 {}
N 2920 980 2920 1060 {}
C {lab_pin.sym} 2920 1060 0 1 {name=l86 lab=VBPC}
N 2620 300 2700 300 {}
C {lab_pin.sym} 2700 300 0 1 {name=l701 lab=VSS}
N 2620 330 2620 350 {}
C {lab_pin.sym} 2620 350 0 0 {name=l702 lab=TSN}
N 3700 -400 4500 -400 {}
C {lab_pin.sym} 3700 -400 0 0 {name=l703 lab=VDD}
N 3700 400 4500 400 {}
C {lab_pin.sym} 3700 400 0 0 {name=l704 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3760 250 0 0 {name=MTSN L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3780 220 3780 200 {}
C {lab_pin.sym} 3780 200 0 1 {name=l705 lab=TSN}
N 3780 280 3780 400 {}
N 3740 250 3720 250 {}
C {lab_pin.sym} 3720 250 0 0 {name=l706 lab=VDD}
N 3780 250 3820 250 {}
C {lab_pin.sym} 3820 250 0 1 {name=l707 lab=VSS}
T {Schmitt starved: about 2 uA at most while T ramps} 3800 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3900 -200 0 0 {name=RDL L=215 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 3900 -230 3900 -260 {}
C {lab_pin.sym} 3900 -260 0 1 {name=l708 lab=PDF}
N 3880 -200 3860 -200 {}
C {lab_pin.sym} 3860 -200 0 0 {name=l709 lab=VSS}
N 3900 -170 3900 -70 {}
N 3900 -70 3920 -70 {}
C {lab_pin.sym} 3900 -120 0 0 {name=l710 lab=PDX}
C {sky130_fd_pr/nfet_01v8.sym} 3940 -70 0 0 {name=MCX L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3960 -100 3960 400 {}
T {rail PD asserted about 0.1 us after PD, released at once:} 3620 -340 0 0 0.2 0.2 {}
T {a PD pulse too short to reset the timer never reaches the rails} 3620 -315 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4100 -300 0 0 {name=MRA1 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4220 -300 0 0 {name=MRA2 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4100 100 0 0 {name=MRN1 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4100 220 0 0 {name=MRN2 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 4120 -330 4120 -400 {}
N 4240 -330 4240 -400 {}
N 4120 -270 4120 0 {}
N 4240 -270 4240 0 {}
N 4120 0 4240 0 {}
N 4120 0 4120 70 {}
N 4120 130 4120 190 {}
C {lab_pin.sym} 4120 160 0 1 {name=l712 lab=RN}
N 4120 250 4120 400 {}
N 4120 -300 4160 -300 {}
C {lab_pin.sym} 4160 -300 0 1 {name=l713 lab=VDD}
N 4240 -300 4280 -300 {}
C {lab_pin.sym} 4280 -300 0 1 {name=l714 lab=VDD}
N 4120 100 4160 100 {}
C {lab_pin.sym} 4160 100 0 1 {name=l715 lab=VSS}
N 4120 220 4160 220 {}
C {lab_pin.sym} 4160 220 0 1 {name=l716 lab=VSS}
N 4080 -300 4040 -300 {}
C {lab_pin.sym} 4040 -300 0 0 {name=l717 lab=PDF}
N 4080 100 4040 100 {}
C {lab_pin.sym} 4040 100 0 0 {name=l718 lab=PDF}
N 4200 -300 4200 -240 {}
N 4200 -240 4000 -240 {}
N 4000 -240 4000 220 {}
N 4000 220 4080 220 {}
C {lab_pin.sym} 4000 -100 0 0 {name=l719 lab=PDX}
C {lab_pin.sym} 4240 -30 0 1 {name=l720 lab=PDRB}
C {sky130_fd_pr/pfet_01v8.sym} 4400 -300 0 0 {name=MRIP L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4400 300 0 0 {name=MRIN L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 4420 -330 4420 -400 {}
N 4420 330 4420 400 {}
N 4420 -270 4420 270 {}
N 4420 -300 4460 -300 {}
C {lab_pin.sym} 4460 -300 0 1 {name=l721 lab=VDD}
N 4420 300 4460 300 {}
C {lab_pin.sym} 4460 300 0 1 {name=l722 lab=VSS}
N 4380 -300 4360 -300 {}
N 4360 -300 4360 300 {}
N 4360 300 4380 300 {}
N 4240 0 4360 0 {}
N 4420 0 4480 0 {}
C {lab_pin.sym} 4480 0 0 1 {name=l723 lab=PDD}
T {rail PD driver} 4300 340 0 0 0.2 0.2 {}
