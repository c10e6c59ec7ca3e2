v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/gen/hb_start.py; edit the script, not this file} -400 -700 0 0 0.3 0.3 {}
T {hb_start: injects on VBPP while S is high; an MN1 copy on VBNP pulls S low once MP1 really drives MN1} 40 -560 0 0 0.3 0.3 {}
T {S pull-up: MPA (VBPP copy, IP/16) is the designed current when running; MPF is an always-on fallback} 40 -500 0 0 0.3 0.3 {}
T {mirrored from a PDB-gated diode stack: it only has to beat the sense copy zero-state leakage} 40 -440 0 0 0.3 0.3 {}
T {MCU couples S up with a VDD ramp; in power-down MPPD holds S at inject and MNIP, MNR4 cut all paths} 40 -380 0 0 0.3 0.3 {}
T {Hysteresis: MNS2 doubles the sense once released; no internal stack node can float above VDD} 40 -320 0 0 0.3 0.3 {}
T {Logic and switches small in area: the kit models gate tunnelling, about 0.2 nA per um2 at 1.8 V} 40 -260 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=PDB}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=VBPP}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=VBNP}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MNS L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=S}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=VBNP}
C {lab_pin.sym} 220 130 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 220 100 0 1 {name=l4 lab=VSS}
T {sense: MN1 unit copy, about IP} 290 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=MPA L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 130 0 1 {name=l5 lab=S}
C {lab_pin.sym} 880 100 0 0 {name=l6 lab=VBPP}
C {lab_pin.sym} 920 70 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 920 100 0 1 {name=l8 lab=VDD}
T {pull-up: IP/16 when running} 990 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 100 0 0 {name=MPR L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 130 0 1 {name=l9 lab=FB}
C {lab_pin.sym} 1580 100 0 0 {name=l10 lab=FB}
C {lab_pin.sym} 1620 70 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 1620 100 0 1 {name=l12 lab=VDD}
T {fallback ref: tens of pA} 1690 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 100 0 0 {name=MNR1 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 70 0 1 {name=l13 lab=FB}
C {lab_pin.sym} 2280 100 0 0 {name=l14 lab=FB}
C {lab_pin.sym} 2320 130 0 1 {name=l15 lab=R1}
C {lab_pin.sym} 2320 100 0 1 {name=l16 lab=VSS}
T {diode stack} 2390 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 360 0 0 {name=MNR2 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 330 0 1 {name=l17 lab=R1}
C {lab_pin.sym} 180 360 0 0 {name=l18 lab=R1}
C {lab_pin.sym} 220 390 0 1 {name=l19 lab=R2}
C {lab_pin.sym} 220 360 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 360 0 0 {name=MNR3 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 330 0 1 {name=l21 lab=R2}
C {lab_pin.sym} 880 360 0 0 {name=l22 lab=R2}
C {lab_pin.sym} 920 390 0 1 {name=l23 lab=R3}
C {lab_pin.sym} 920 360 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 360 0 0 {name=MNR4 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 330 0 1 {name=l25 lab=R3}
C {lab_pin.sym} 1580 360 0 0 {name=l26 lab=PDB}
C {lab_pin.sym} 1620 390 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1620 360 0 1 {name=l28 lab=VSS}
T {cut in power-down} 1690 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 360 0 0 {name=MPF_1 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 390 0 1 {name=l29 lab=S}
C {lab_pin.sym} 2280 360 0 0 {name=l30 lab=FB}
C {lab_pin.sym} 2320 330 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 2320 360 0 1 {name=l32 lab=VDD}
T {fallback x4: beats zero-state leak} 2390 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 620 0 0 {name=MPF_2 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 650 0 1 {name=l33 lab=S}
C {lab_pin.sym} 180 620 0 0 {name=l34 lab=FB}
C {lab_pin.sym} 220 590 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 220 620 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 620 0 0 {name=MPF_3 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 650 0 1 {name=l37 lab=S}
C {lab_pin.sym} 880 620 0 0 {name=l38 lab=FB}
C {lab_pin.sym} 920 590 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 920 620 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 620 0 0 {name=MPF_4 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 650 0 1 {name=l41 lab=S}
C {lab_pin.sym} 1580 620 0 0 {name=l42 lab=FB}
C {lab_pin.sym} 1620 590 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1620 620 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2300 620 0 0 {name=MCU L=5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 650 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 2280 620 0 0 {name=l46 lab=S}
C {lab_pin.sym} 2320 590 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 2320 620 0 1 {name=l48 lab=VDD}
T {lifts S with VDD ramp} 2390 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 880 0 0 {name=MPPD L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 910 0 1 {name=l49 lab=S}
C {lab_pin.sym} 180 880 0 0 {name=l50 lab=PDB}
C {lab_pin.sym} 220 850 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 220 880 0 1 {name=l52 lab=VDD}
T {PD: S held at inject} 290 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 880 0 0 {name=MI1P L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 910 0 1 {name=l53 lab=SB}
C {lab_pin.sym} 880 880 0 0 {name=l54 lab=S}
C {lab_pin.sym} 920 850 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 920 880 0 1 {name=l56 lab=VDD}
T {small gate area: tunnelling} 990 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 880 0 0 {name=MI1N L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 850 0 1 {name=l57 lab=SB}
C {lab_pin.sym} 1580 880 0 0 {name=l58 lab=S}
C {lab_pin.sym} 1620 910 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1620 880 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 880 0 0 {name=MNH L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 850 0 1 {name=l61 lab=S}
C {lab_pin.sym} 2280 880 0 0 {name=l62 lab=SB}
C {lab_pin.sym} 2320 910 0 1 {name=l63 lab=H1}
C {lab_pin.sym} 2320 880 0 1 {name=l64 lab=VSS}
T {hysteresis switch} 2390 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1140 0 0 {name=MNS2 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1110 0 1 {name=l65 lab=H1}
C {lab_pin.sym} 180 1140 0 0 {name=l66 lab=VBNP}
C {lab_pin.sym} 220 1170 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 220 1140 0 1 {name=l68 lab=VSS}
T {sense x2 once released} 290 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1140 0 0 {name=MIP L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1170 0 1 {name=l69 lab=INJ}
C {lab_pin.sym} 880 1140 0 0 {name=l70 lab=SB}
C {lab_pin.sym} 920 1110 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 920 1140 0 1 {name=l72 lab=VDD}
T {INJ high = inject} 990 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1140 0 0 {name=MIN L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1110 0 1 {name=l73 lab=INJ}
C {lab_pin.sym} 1580 1140 0 0 {name=l74 lab=SB}
C {lab_pin.sym} 1620 1170 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1620 1140 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1140 0 0 {name=MNI L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1110 0 1 {name=l77 lab=VBPP}
C {lab_pin.sym} 2280 1140 0 0 {name=l78 lab=INJ}
C {lab_pin.sym} 2320 1170 0 1 {name=l79 lab=NI}
C {lab_pin.sym} 2320 1140 0 1 {name=l80 lab=VSS}
T {injector, some uA} 2390 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1400 0 0 {name=MNIP L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1370 0 1 {name=l81 lab=NI}
C {lab_pin.sym} 180 1400 0 0 {name=l82 lab=PDB}
C {lab_pin.sym} 220 1430 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 220 1400 0 1 {name=l84 lab=VSS}
T {blocked in power-down} 290 1380 0 0 0.2 0.2 {}
