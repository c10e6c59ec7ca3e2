v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hb_start.sch  start-up: sense, release logic and injector on VBPP} 40 -780 0 0 0.4 0.4 {}
T {Injects on VBPP while S is high, through MNG until VBPP reaches its working level (MPD over the RD reference); an MN1 copy on VBNP (MNS) pulls S low once MP1 really drives MN1} 40 -720 0 0 0.25 0.25 {}
T {S pull-up: MPA (VBPP copy, IP/16) is the designed current when running; MPF is an always-on fallback,} 40 -690 0 0 0.25 0.25 {}
T {mirrored from a PDB-gated diode stack (MPR over MNR1 to MNR3): it only has to beat the sense copy's zero-state leakage} 40 -660 0 0 0.25 0.25 {}
T {MCU couples S up with a VDD ramp; in power-down MPPD holds S at inject and MNIP, MNR4 cut all paths} 40 -630 0 0 0.25 0.25 {}
T {Hysteresis: MNS2 doubles the sense once released, so it scales with IP; no internal stack node can float above VDD} 40 -600 0 0 0.25 0.25 {}
T {Reference RD: its foot DR8 is NAND(INJ, PDB), at VSS only while injecting; MPDP holds D at VDD in PD, so no res_xhigh_po end is open} 40 -540 0 0 0.25 0.25 {}
T {Logic and switches small in area: the kit models gate tunnelling, about 0.2 nA per um2 at 1.8 V} 40 -570 0 0 0.25 0.25 {}
C {devices/iopin.sym} 120 -400 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 120 300 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} 40 130 0 1 {name=p3 lab=PDB}
C {devices/iopin.sym} 2260 -250 0 0 {name=p4 lab=VBPP}
C {devices/iopin.sym} 40 230 0 1 {name=p5 lab=VBNP}
N 120 -400 1770 -400 {}
N 120 300 2080 300 {}
T {fallback reference} 130 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 -300 0 1 {name=MPR L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 220 -400 220 -330 {}
N 220 -330 220 -300 {}
N 260 -300 480 -300 {}
N 220 -240 320 -240 {}
N 320 -240 320 -300 {}
N 220 -270 220 -200 {}
T {fallback ref: tens of pA} 40 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -170 0 0 {name=MNR1 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 180 -170 160 -170 {}
N 160 -170 160 -220 {}
N 160 -220 220 -220 {}
C {lab_pin.sym} 160 -220 0 0 {name=l1 lab=FB}
N 220 -170 300 -170 {}
C {lab_pin.sym} 300 -170 0 1 {name=l2 lab=VSS}
T {diode stack} 240 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -70 0 0 {name=MNR2 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 220 -140 220 -100 {}
N 180 -70 160 -70 {}
N 160 -70 160 -120 {}
N 160 -120 220 -120 {}
C {lab_pin.sym} 160 -120 0 0 {name=l3 lab=R1}
N 220 -70 300 -70 {}
C {lab_pin.sym} 300 -70 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 30 0 0 {name=MNR3 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 220 -40 220 0 {}
N 180 30 160 30 {}
N 160 30 160 -20 {}
N 160 -20 220 -20 {}
C {lab_pin.sym} 160 -20 0 0 {name=l5 lab=R2}
N 220 30 300 30 {}
C {lab_pin.sym} 300 30 0 1 {name=l6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 130 0 0 {name=MNR4 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 220 60 220 100 {}
C {lab_pin.sym} 220 80 0 0 {name=l7 lab=R3}
N 40 130 180 130 {}
N 220 160 220 300 {}
N 220 130 220 160 {}
T {cut in power-down} 240 170 0 0 0.2 0.2 {}
T {sense and pull-ups on S} 480 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=MPF_[1..4] L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 520 -400 520 -330 {}
N 520 -330 520 -300 {}
N 520 -270 520 -30 {}
T {fallback x4: beats
zero-state leak} 540 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MNS L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 440 0 480 0 {}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=VBNP}
N 520 30 520 300 {}
N 520 0 520 30 {}
T {sense: MN1 unit copy,
about IP} 540 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 -300 0 0 {name=MPA L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 780 -400 780 -330 {}
N 780 -330 780 -300 {}
N 700 -300 740 -300 {}
C {lab_pin.sym} 700 -300 0 0 {name=l9 lab=VBPP}
N 780 -270 780 -30 {}
T {pull-up: IP/16
when running} 800 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 0 0 0 {name=MNH L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 700 0 740 0 {}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=SB}
N 780 0 860 0 {}
C {lab_pin.sym} 860 0 0 1 {name=l11 lab=VSS}
N 780 30 780 90 {}
C {lab_pin.sym} 780 60 0 1 {name=l12 lab=H1}
T {hysteresis switch} 900 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 120 0 0 {name=MNS2 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 700 120 740 120 {}
C {lab_pin.sym} 700 120 0 0 {name=l13 lab=VBNP}
N 780 150 780 300 {}
N 780 120 780 150 {}
T {sense x2 once released} 800 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -300 0 0 {name=MPPD L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1040 -400 1040 -330 {}
N 1040 -330 1040 -300 {}
N 960 -300 1000 -300 {}
C {lab_pin.sym} 960 -300 0 0 {name=l14 lab=PDB}
N 1040 -270 1040 -150 {}
T {PD: S held at inject} 1060 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -300 0 0 {name=MCU L=5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1280 -400 1280 -270 {}
N 1240 -300 1220 -300 {}
N 1220 -300 1220 -150 {}
T {lifts S with VDD ramp} 1300 -270 0 0 0.2 0.2 {}
N 520 -150 780 -150 {}
N 780 -150 1040 -150 {}
N 1040 -150 1220 -150 {}
N 1220 -150 1400 -150 {}
C {lab_pin.sym} 650 -150 0 0 {name=l15 lab=S}
T {release logic: inverters S to SB to INJ} 1380 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1450 -300 0 0 {name=MI1P L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1450 0 0 0 {name=MI1N L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1470 -400 1470 -330 {}
N 1470 -330 1470 -300 {}
N 1470 30 1470 300 {}
N 1470 0 1470 30 {}
N 1470 -270 1470 -30 {}
N 1430 -300 1400 -300 {}
N 1400 -300 1400 0 {}
N 1400 0 1430 0 {}
T {small gate area: tunnelling} 1490 -270 0 0 0.2 0.2 {}
N 1470 -150 1700 -150 {}
C {lab_pin.sym} 1620 -150 0 0 {name=l16 lab=SB}
C {sky130_fd_pr/pfet_01v8.sym} 1750 -300 0 0 {name=MIP L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1750 0 0 0 {name=MIN L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1770 -400 1770 -330 {}
N 1770 -330 1770 -300 {}
N 1770 30 1770 300 {}
N 1770 0 1770 30 {}
N 1770 -270 1770 -30 {}
N 1730 -300 1700 -300 {}
N 1700 -300 1700 0 {}
N 1700 0 1730 0 {}
N 1770 -150 1880 -150 {}
C {lab_pin.sym} 1880 -150 0 1 {name=l17 lab=INJ}
T {INJ high = inject} 1790 -270 0 0 0.2 0.2 {}
T {injector on VBPP} 1980 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2060 -100 0 0 {name=MNI L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2000 -100 2040 -100 {}
C {lab_pin.sym} 2000 -100 0 0 {name=l18 lab=INJ}
N 2080 -100 2160 -100 {}
C {lab_pin.sym} 2160 -100 0 1 {name=l19 lab=VSS}
N 2080 -130 2080 -160 {}
C {lab_pin.sym} 2080 -145 0 0 {name=l699 lab=NG}
N 2080 -220 2080 -250 {}
N 2080 -250 2260 -250 {}
N 2080 -70 2080 0 {}
C {lab_pin.sym} 2080 -35 0 0 {name=l20 lab=NI}
T {injector switch} 2100 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2060 30 0 0 {name=MNIP L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2000 30 2040 30 {}
C {lab_pin.sym} 2000 30 0 0 {name=l21 lab=PDB}
N 2080 60 2080 300 {}
N 2080 30 2080 60 {}
T {blocked in power-down} 2100 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2060 -190 0 0 {name=MNG L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2040 -190 2000 -190 {}
C {lab_pin.sym} 2000 -190 0 0 {name=l601 lab=G}
N 2080 -190 2160 -190 {}
C {lab_pin.sym} 2160 -190 0 1 {name=l602 lab=VSS}
T {clamp: off once VBPP is down to its working level} 2100 -215 0 0 0.2 0.2 {}
N 2380 -400 2860 -400 {}
C {lab_pin.sym} 2380 -400 0 0 {name=l603 lab=VDD}
N 2380 300 2860 300 {}
C {lab_pin.sym} 2380 300 0 0 {name=l604 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2420 -320 0 0 {name=MPD[1..4] L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2440 -350 2440 -400 {}
N 2400 -320 2360 -320 {}
C {lab_pin.sym} 2360 -320 0 0 {name=l605 lab=VBPP}
N 2440 -320 2480 -320 {}
C {lab_pin.sym} 2480 -320 0 1 {name=l606 lab=VDD}
N 2440 -290 2440 -250 {}
C {lab_pin.sym} 2440 -270 0 0 {name=l607 lab=D}
T {VBPP detector: 4 x W20 L2 carries the reference} 2500 -370 0 0 0.2 0.2 {}
T {(about 90 nA) at the working VSG of the core units} 2500 -345 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2440 -220 0 0 {name=RD1 L=215 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 2420 -220 2400 -220 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2440 -140 0 0 {name=RD2 L=215 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 2420 -140 2400 -140 {}
N 2440 -190 2440 -170 {}
C {lab_pin.sym} 2440 -180 0 0 {name=l608 lab=DR1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2440 -60 0 0 {name=RD3 L=215 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 2420 -60 2400 -60 {}
N 2440 -110 2440 -90 {}
C {lab_pin.sym} 2440 -100 0 0 {name=l609 lab=DR2}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2440 20 0 0 {name=RD4 L=215 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 2420 20 2400 20 {}
N 2440 -30 2440 -10 {}
C {lab_pin.sym} 2440 -20 0 0 {name=l610 lab=DR3}
N 2400 -220 2400 300 {}
N 2440 50 2440 80 {}
C {lab_pin.sym} 2440 65 0 0 {name=l611 lab=DR4}
N 2440 80 2600 80 {}
N 2600 80 2600 50 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2600 20 0 0 {name=RD5 L=215 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 2580 20 2560 20 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2600 -60 0 0 {name=RD6 L=215 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 2580 -60 2560 -60 {}
N 2600 -30 2600 -10 {}
C {lab_pin.sym} 2600 -20 0 1 {name=l612 lab=DR5}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2600 -140 0 0 {name=RD7 L=215 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 2580 -140 2560 -140 {}
N 2600 -110 2600 -90 {}
C {lab_pin.sym} 2600 -100 0 1 {name=l613 lab=DR6}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2600 -220 0 0 {name=RD8 L=215 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 2580 -220 2560 -220 {}
N 2600 -190 2600 -170 {}
C {lab_pin.sym} 2600 -180 0 1 {name=l614 lab=DR7}
N 2560 -220 2560 300 {}
T {reference: 8 x 215 um, about 10 Mohm} 2460 110 0 0 0.2 0.2 {}
N 2600 -250 2600 -270 {}
C {lab_pin.sym} 2600 -260 0 1 {name=l615 lab=DR8}
C {sky130_fd_pr/nfet_01v8.sym} 2680 -300 0 0 {name=MNRS L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2700 -330 2700 -350 {}
C {lab_pin.sym} 2700 -350 0 1 {name=l616 lab=DR8}
N 2660 -300 2640 -300 {}
C {lab_pin.sym} 2640 -300 0 0 {name=l617 lab=INJ}
N 2700 -270 2700 -250 {}
C {lab_pin.sym} 2700 -250 0 1 {name=l618 lab=NR}
N 2700 -300 2740 -300 {}
C {lab_pin.sym} 2740 -300 0 1 {name=l619 lab=VSS}
T {reference cut once released or in PD} 2720 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2960 -300 0 0 {name=MPRS L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2980 -330 2980 -350 {}
C {lab_pin.sym} 2980 -350 0 1 {name=l624 lab=VDD}
N 2940 -300 2920 -300 {}
C {lab_pin.sym} 2920 -300 0 0 {name=l625 lab=INJ}
N 2980 -300 3020 -300 {}
C {lab_pin.sym} 3020 -300 0 1 {name=l626 lab=VDD}
N 2980 -270 2980 -250 {}
C {lab_pin.sym} 2980 -250 0 1 {name=l627 lab=DR8}
T {ties the cut end to VDD:} 3000 -230 0 0 0.2 0.2 {}
T {no string node left open} 3000 -210 0 0 0.2 0.2 {}
T {MNRS size: leaks pA, carries nothing} 3000 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2780 -120 0 0 {name=MGP L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2780 0 0 0 {name=MGN L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2800 -150 2800 -400 {}
N 2800 30 2800 300 {}
N 2800 -90 2800 -30 {}
N 2760 -120 2740 -120 {}
N 2740 -120 2740 0 {}
N 2740 0 2760 0 {}
N 2740 -60 2700 -60 {}
C {lab_pin.sym} 2700 -60 0 0 {name=l620 lab=D}
N 2800 -60 2860 -60 {}
C {lab_pin.sym} 2860 -60 0 1 {name=l621 lab=G}
N 2800 -120 2840 -120 {}
C {lab_pin.sym} 2840 -120 0 1 {name=l622 lab=VDD}
N 2800 0 2840 0 {}
C {lab_pin.sym} 2840 0 0 1 {name=l623 lab=VSS}
T {L 4: draws only while injecting} 2820 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2220 60 0 0 {name=MNGR L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2240 30 2280 30 {}
C {lab_pin.sym} 2280 30 0 1 {name=l801 lab=NG}
N 2240 90 2280 90 {}
C {lab_pin.sym} 2280 90 0 1 {name=l802 lab=VSS}
N 2200 60 2160 60 {}
C {lab_pin.sym} 2160 60 0 0 {name=l803 lab=SB}
N 2240 60 2280 60 {}
C {lab_pin.sym} 2280 60 0 1 {name=l804 lab=VSS}
T {ties NG once released} 2170 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2680 -150 0 0 {name=MNRP L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2700 -180 2700 -200 {}
C {lab_pin.sym} 2700 -200 0 1 {name=l901 lab=NR}
N 2660 -150 2640 -150 {}
C {lab_pin.sym} 2640 -150 0 0 {name=l902 lab=PDB}
N 2700 -150 2740 -150 {}
C {lab_pin.sym} 2740 -150 0 1 {name=l903 lab=VSS}
N 2700 -120 2700 -100 {}
C {lab_pin.sym} 2700 -100 0 1 {name=l904 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3260 -300 0 0 {name=MPRP L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3280 -330 3280 -350 {}
C {lab_pin.sym} 3280 -350 0 1 {name=l905 lab=VDD}
N 3240 -300 3220 -300 {}
C {lab_pin.sym} 3220 -300 0 0 {name=l906 lab=PDB}
N 3280 -300 3320 -300 {}
C {lab_pin.sym} 3320 -300 0 1 {name=l907 lab=VDD}
N 3280 -270 3280 -250 {}
C {lab_pin.sym} 3280 -250 0 1 {name=l908 lab=DR8}
C {sky130_fd_pr/pfet_01v8.sym} 3460 -300 0 0 {name=MPDP L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3480 -330 3480 -350 {}
C {lab_pin.sym} 3480 -350 0 1 {name=l909 lab=VDD}
N 3440 -300 3420 -300 {}
C {lab_pin.sym} 3420 -300 0 0 {name=l910 lab=PDB}
N 3480 -300 3520 -300 {}
C {lab_pin.sym} 3520 -300 0 1 {name=l911 lab=VDD}
N 3480 -270 3480 -250 {}
C {lab_pin.sym} 3480 -250 0 1 {name=l912 lab=D}
T {MNRP, MPRP: the foot's NAND with PDB} 3240 -210 0 0 0.2 0.2 {}
T {MPDP: D at VDD in PD, the string at VDD} 3240 -190 0 0 0.2 0.2 {}
T {at both ends, no current; a PD glitch} 3240 -170 0 0 0.2 0.2 {}
T {holds the clamp off. Logic size, pA off} 3240 -150 0 0 0.2 0.2 {}
