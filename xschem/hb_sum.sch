v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/gen/hb_sum_dist.py; edit the script, not this file} -400 -700 0 0 0.3 0.3 {}
T {hb_sum.sch  summing mirror, trim legs, cascode-bias leg} -300 -500 0 0 0.4 0.4 {}
T {Every pfet is the core diodes' unit, W 2 L 5 (hb_core: 20 units on VBPP, 12 on VBPC), so each leg-to-diode ratio is a count} -300 -440 0 0 0.25 0.25 {}
T {and stays flat over temperature and corner. A unit on VBPP carries IP/20, on VBPC IC/12: four unit legs.} -300 -410 0 0 0.25 0.25 {}
T {Quarter rails VBPPQ and VBPCQ: one unit copy into a 1:1 nfet mirror and a 4-unit diode, so a unit there is one unit leg.} -300 -380 0 0 0.25 0.25 {}
T {Series stacks do not divide (2 in series carry 0.60 of one, 4 carry 0.33), parallel units do.} -300 -350 0 0 0.25 0.25 {}
T {Base leg 27 unit legs, trim legs 1, 2, 4, 8: s/B = 1/27, reach +-21.7 %, steps 2.90 %, for the untrimmed spread over process and passives} -300 -320 0 0 0.25 0.25 {}
T {nfet switches into ISUM (about 0.55 V): gate drive at least 0.3 V over VT at 1.62 V, no well on a leg node} -300 -290 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=PDD}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=VBPP}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=VBPC}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=TRIM3}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=TRIM2}
C {devices/iopin.sym} -300 280 0 0 {name=p8 lab=TRIM1}
C {devices/iopin.sym} -300 320 0 0 {name=p9 lab=TRIM0}
C {devices/iopin.sym} -300 360 0 0 {name=p10 lab=ISUM}
C {devices/iopin.sym} -300 400 0 0 {name=p11 lab=ICB}
T {quarter rails: unit copy, 1:1 nfet mirror of 4 in series (W 1 L 20 each: DIBL of one device at 1.07 V read 6.5 %), 4-unit diode} 0 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MQP L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 30 0 1 {name=l1 lab=NQP}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=VBPP}
C {lab_pin.sym} 120 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 150 0 0 {name=MQPNA0 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 120 0 1 {name=l5 lab=NQP}
C {lab_pin.sym} 80 150 0 0 {name=l6 lab=NQP}
C {lab_pin.sym} 120 180 0 1 {name=l7 lab=NQPA1}
C {lab_pin.sym} 120 150 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 250 0 0 {name=MQPNA1 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 220 0 1 {name=l9 lab=NQPA1}
C {lab_pin.sym} 80 250 0 0 {name=l10 lab=NQP}
C {lab_pin.sym} 120 280 0 1 {name=l11 lab=NQPA2}
C {lab_pin.sym} 120 250 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 350 0 0 {name=MQPNA2 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 320 0 1 {name=l13 lab=NQPA2}
C {lab_pin.sym} 80 350 0 0 {name=l14 lab=NQP}
C {lab_pin.sym} 120 380 0 1 {name=l15 lab=NQPA3}
C {lab_pin.sym} 120 350 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 450 0 0 {name=MQPNA3 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 420 0 1 {name=l17 lab=NQPA3}
C {lab_pin.sym} 80 450 0 0 {name=l18 lab=NQP}
C {lab_pin.sym} 120 480 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 120 450 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 250 150 0 0 {name=MQPNB0 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 120 0 1 {name=l21 lab=VBPPQ}
C {lab_pin.sym} 230 150 0 0 {name=l22 lab=NQP}
C {lab_pin.sym} 270 180 0 1 {name=l23 lab=NQPB1}
C {lab_pin.sym} 270 150 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 250 250 0 0 {name=MQPNB1 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 220 0 1 {name=l25 lab=NQPB1}
C {lab_pin.sym} 230 250 0 0 {name=l26 lab=NQP}
C {lab_pin.sym} 270 280 0 1 {name=l27 lab=NQPB2}
C {lab_pin.sym} 270 250 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 250 350 0 0 {name=MQPNB2 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 320 0 1 {name=l29 lab=NQPB2}
C {lab_pin.sym} 230 350 0 0 {name=l30 lab=NQP}
C {lab_pin.sym} 270 380 0 1 {name=l31 lab=NQPB3}
C {lab_pin.sym} 270 350 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 250 450 0 0 {name=MQPNB3 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 420 0 1 {name=l33 lab=NQPB3}
C {lab_pin.sym} 230 450 0 0 {name=l34 lab=NQP}
C {lab_pin.sym} 270 480 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 270 450 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MQPD0 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l37 lab=VBPPQ}
C {lab_pin.sym} 380 0 0 0 {name=l38 lab=VBPPQ}
C {lab_pin.sym} 420 -30 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 420 0 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 550 0 0 0 {name=MQPD1 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 30 0 1 {name=l41 lab=VBPPQ}
C {lab_pin.sym} 530 0 0 0 {name=l42 lab=VBPPQ}
C {lab_pin.sym} 570 -30 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 570 0 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MQPD2 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 30 0 1 {name=l45 lab=VBPPQ}
C {lab_pin.sym} 680 0 0 0 {name=l46 lab=VBPPQ}
C {lab_pin.sym} 720 -30 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 720 0 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 850 0 0 0 {name=MQPD3 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 30 0 1 {name=l49 lab=VBPPQ}
C {lab_pin.sym} 830 0 0 0 {name=l50 lab=VBPPQ}
C {lab_pin.sym} 870 -30 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 870 0 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MQC L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 30 0 1 {name=l53 lab=NQC}
C {lab_pin.sym} 1280 0 0 0 {name=l54 lab=VBPC}
C {lab_pin.sym} 1320 -30 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 1320 0 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 150 0 0 {name=MQCNA0 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 120 0 1 {name=l57 lab=NQC}
C {lab_pin.sym} 1280 150 0 0 {name=l58 lab=NQC}
C {lab_pin.sym} 1320 180 0 1 {name=l59 lab=NQCA1}
C {lab_pin.sym} 1320 150 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 250 0 0 {name=MQCNA1 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 220 0 1 {name=l61 lab=NQCA1}
C {lab_pin.sym} 1280 250 0 0 {name=l62 lab=NQC}
C {lab_pin.sym} 1320 280 0 1 {name=l63 lab=NQCA2}
C {lab_pin.sym} 1320 250 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 350 0 0 {name=MQCNA2 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 320 0 1 {name=l65 lab=NQCA2}
C {lab_pin.sym} 1280 350 0 0 {name=l66 lab=NQC}
C {lab_pin.sym} 1320 380 0 1 {name=l67 lab=NQCA3}
C {lab_pin.sym} 1320 350 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 450 0 0 {name=MQCNA3 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 420 0 1 {name=l69 lab=NQCA3}
C {lab_pin.sym} 1280 450 0 0 {name=l70 lab=NQC}
C {lab_pin.sym} 1320 480 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1320 450 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1450 150 0 0 {name=MQCNB0 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 120 0 1 {name=l73 lab=VBPCQ}
C {lab_pin.sym} 1430 150 0 0 {name=l74 lab=NQC}
C {lab_pin.sym} 1470 180 0 1 {name=l75 lab=NQCB1}
C {lab_pin.sym} 1470 150 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1450 250 0 0 {name=MQCNB1 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 220 0 1 {name=l77 lab=NQCB1}
C {lab_pin.sym} 1430 250 0 0 {name=l78 lab=NQC}
C {lab_pin.sym} 1470 280 0 1 {name=l79 lab=NQCB2}
C {lab_pin.sym} 1470 250 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1450 350 0 0 {name=MQCNB2 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 320 0 1 {name=l81 lab=NQCB2}
C {lab_pin.sym} 1430 350 0 0 {name=l82 lab=NQC}
C {lab_pin.sym} 1470 380 0 1 {name=l83 lab=NQCB3}
C {lab_pin.sym} 1470 350 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1450 450 0 0 {name=MQCNB3 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 420 0 1 {name=l85 lab=NQCB3}
C {lab_pin.sym} 1430 450 0 0 {name=l86 lab=NQC}
C {lab_pin.sym} 1470 480 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1470 450 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MQCD0 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l89 lab=VBPCQ}
C {lab_pin.sym} 1580 0 0 0 {name=l90 lab=VBPCQ}
C {lab_pin.sym} 1620 -30 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 1620 0 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1750 0 0 0 {name=MQCD1 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 30 0 1 {name=l93 lab=VBPCQ}
C {lab_pin.sym} 1730 0 0 0 {name=l94 lab=VBPCQ}
C {lab_pin.sym} 1770 -30 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 1770 0 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=MQCD2 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 30 0 1 {name=l97 lab=VBPCQ}
C {lab_pin.sym} 1880 0 0 0 {name=l98 lab=VBPCQ}
C {lab_pin.sym} 1920 -30 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 1920 0 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2050 0 0 0 {name=MQCD3 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2070 30 0 1 {name=l101 lab=VBPCQ}
C {lab_pin.sym} 2030 0 0 0 {name=l102 lab=VBPCQ}
C {lab_pin.sym} 2070 -30 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 2070 0 0 1 {name=l104 lab=VDD}
T {leg B: 27 unit leg(s); PTAT and CTAT each 6 unit(s) on the main rail and 3 on the quarter rail (W 2 L 5)} 0 740 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 800 0 0 {name=MPPB_0 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 830 0 1 {name=l105 lab=LEGB}
C {lab_pin.sym} 80 800 0 0 {name=l106 lab=VBPP}
C {lab_pin.sym} 120 770 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 120 800 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 250 800 0 0 {name=MPPB_1 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 830 0 1 {name=l109 lab=LEGB}
C {lab_pin.sym} 230 800 0 0 {name=l110 lab=VBPP}
C {lab_pin.sym} 270 770 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 270 800 0 1 {name=l112 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=MPPB_2 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 830 0 1 {name=l113 lab=LEGB}
C {lab_pin.sym} 380 800 0 0 {name=l114 lab=VBPP}
C {lab_pin.sym} 420 770 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 420 800 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 550 800 0 0 {name=MPPB_3 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 830 0 1 {name=l117 lab=LEGB}
C {lab_pin.sym} 530 800 0 0 {name=l118 lab=VBPP}
C {lab_pin.sym} 570 770 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 570 800 0 1 {name=l120 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 800 0 0 {name=MPPB_4 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 830 0 1 {name=l121 lab=LEGB}
C {lab_pin.sym} 680 800 0 0 {name=l122 lab=VBPP}
C {lab_pin.sym} 720 770 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 720 800 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 850 800 0 0 {name=MPPB_5 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 830 0 1 {name=l125 lab=LEGB}
C {lab_pin.sym} 830 800 0 0 {name=l126 lab=VBPP}
C {lab_pin.sym} 870 770 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 870 800 0 1 {name=l128 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 800 0 0 {name=MPPB_6 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 830 0 1 {name=l129 lab=LEGB}
C {lab_pin.sym} 980 800 0 0 {name=l130 lab=VBPPQ}
C {lab_pin.sym} 1020 770 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 1020 800 0 1 {name=l132 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1150 800 0 0 {name=MPPB_7 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1170 830 0 1 {name=l133 lab=LEGB}
C {lab_pin.sym} 1130 800 0 0 {name=l134 lab=VBPPQ}
C {lab_pin.sym} 1170 770 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} 1170 800 0 1 {name=l136 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 800 0 0 {name=MPPB_8 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 830 0 1 {name=l137 lab=LEGB}
C {lab_pin.sym} 1280 800 0 0 {name=l138 lab=VBPPQ}
C {lab_pin.sym} 1320 770 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 1320 800 0 1 {name=l140 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1700 800 0 0 {name=MPCB_0 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 830 0 1 {name=l141 lab=LEGB}
C {lab_pin.sym} 1680 800 0 0 {name=l142 lab=VBPC}
C {lab_pin.sym} 1720 770 0 1 {name=l143 lab=VDD}
C {lab_pin.sym} 1720 800 0 1 {name=l144 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1850 800 0 0 {name=MPCB_1 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1870 830 0 1 {name=l145 lab=LEGB}
C {lab_pin.sym} 1830 800 0 0 {name=l146 lab=VBPC}
C {lab_pin.sym} 1870 770 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} 1870 800 0 1 {name=l148 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 800 0 0 {name=MPCB_2 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 830 0 1 {name=l149 lab=LEGB}
C {lab_pin.sym} 1980 800 0 0 {name=l150 lab=VBPC}
C {lab_pin.sym} 2020 770 0 1 {name=l151 lab=VDD}
C {lab_pin.sym} 2020 800 0 1 {name=l152 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2150 800 0 0 {name=MPCB_3 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2170 830 0 1 {name=l153 lab=LEGB}
C {lab_pin.sym} 2130 800 0 0 {name=l154 lab=VBPC}
C {lab_pin.sym} 2170 770 0 1 {name=l155 lab=VDD}
C {lab_pin.sym} 2170 800 0 1 {name=l156 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2300 800 0 0 {name=MPCB_4 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 830 0 1 {name=l157 lab=LEGB}
C {lab_pin.sym} 2280 800 0 0 {name=l158 lab=VBPC}
C {lab_pin.sym} 2320 770 0 1 {name=l159 lab=VDD}
C {lab_pin.sym} 2320 800 0 1 {name=l160 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2450 800 0 0 {name=MPCB_5 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2470 830 0 1 {name=l161 lab=LEGB}
C {lab_pin.sym} 2430 800 0 0 {name=l162 lab=VBPC}
C {lab_pin.sym} 2470 770 0 1 {name=l163 lab=VDD}
C {lab_pin.sym} 2470 800 0 1 {name=l164 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2600 800 0 0 {name=MPCB_6 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 830 0 1 {name=l165 lab=LEGB}
C {lab_pin.sym} 2580 800 0 0 {name=l166 lab=VBPCQ}
C {lab_pin.sym} 2620 770 0 1 {name=l167 lab=VDD}
C {lab_pin.sym} 2620 800 0 1 {name=l168 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2750 800 0 0 {name=MPCB_7 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2770 830 0 1 {name=l169 lab=LEGB}
C {lab_pin.sym} 2730 800 0 0 {name=l170 lab=VBPCQ}
C {lab_pin.sym} 2770 770 0 1 {name=l171 lab=VDD}
C {lab_pin.sym} 2770 800 0 1 {name=l172 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2900 800 0 0 {name=MPCB_8 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 830 0 1 {name=l173 lab=LEGB}
C {lab_pin.sym} 2880 800 0 0 {name=l174 lab=VBPCQ}
C {lab_pin.sym} 2920 770 0 1 {name=l175 lab=VDD}
C {lab_pin.sym} 2920 800 0 1 {name=l176 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3300 800 0 0 {name=MSWB L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 770 0 1 {name=l177 lab=LEGB}
C {lab_pin.sym} 3280 800 0 0 {name=l178 lab=VDD}
C {lab_pin.sym} 3320 830 0 1 {name=l179 lab=ISUM}
C {lab_pin.sym} 3320 800 0 1 {name=l180 lab=VSS}
T {base switch, always on: every leg sees the same drop} 3360 840 0 0 0.2 0.2 {}
T {leg 0: 1 unit leg(s); PTAT and CTAT each 0 unit(s) on the main rail and 1 on the quarter rail (W 2 L 5)} 0 1140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1200 0 0 {name=MPP0_0 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1230 0 1 {name=l181 lab=LEG0}
C {lab_pin.sym} 80 1200 0 0 {name=l182 lab=VBPPQ}
C {lab_pin.sym} 120 1170 0 1 {name=l183 lab=VDD}
C {lab_pin.sym} 120 1200 0 1 {name=l184 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1200 0 0 {name=MPC0_0 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1230 0 1 {name=l185 lab=LEG0}
C {lab_pin.sym} 1680 1200 0 0 {name=l186 lab=VBPCQ}
C {lab_pin.sym} 1720 1170 0 1 {name=l187 lab=VDD}
C {lab_pin.sym} 1720 1200 0 1 {name=l188 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3300 1200 0 0 {name=MSW0 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 1170 0 1 {name=l189 lab=LEG0}
C {lab_pin.sym} 3280 1200 0 0 {name=l190 lab=TRIMS0}
C {lab_pin.sym} 3320 1230 0 1 {name=l191 lab=ISUM}
C {lab_pin.sym} 3320 1200 0 1 {name=l192 lab=VSS}
T {switch, on for TRIM = 1} 3360 1240 0 0 0.2 0.2 {}
T {leg 1: 2 unit leg(s); PTAT and CTAT each 0 unit(s) on the main rail and 2 on the quarter rail (W 2 L 5)} 0 1540 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1600 0 0 {name=MPP1_0 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1630 0 1 {name=l193 lab=LEG1}
C {lab_pin.sym} 80 1600 0 0 {name=l194 lab=VBPPQ}
C {lab_pin.sym} 120 1570 0 1 {name=l195 lab=VDD}
C {lab_pin.sym} 120 1600 0 1 {name=l196 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 250 1600 0 0 {name=MPP1_1 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 1630 0 1 {name=l197 lab=LEG1}
C {lab_pin.sym} 230 1600 0 0 {name=l198 lab=VBPPQ}
C {lab_pin.sym} 270 1570 0 1 {name=l199 lab=VDD}
C {lab_pin.sym} 270 1600 0 1 {name=l200 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1600 0 0 {name=MPC1_0 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1630 0 1 {name=l201 lab=LEG1}
C {lab_pin.sym} 1680 1600 0 0 {name=l202 lab=VBPCQ}
C {lab_pin.sym} 1720 1570 0 1 {name=l203 lab=VDD}
C {lab_pin.sym} 1720 1600 0 1 {name=l204 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1850 1600 0 0 {name=MPC1_1 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1870 1630 0 1 {name=l205 lab=LEG1}
C {lab_pin.sym} 1830 1600 0 0 {name=l206 lab=VBPCQ}
C {lab_pin.sym} 1870 1570 0 1 {name=l207 lab=VDD}
C {lab_pin.sym} 1870 1600 0 1 {name=l208 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3300 1600 0 0 {name=MSW1 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 1570 0 1 {name=l209 lab=LEG1}
C {lab_pin.sym} 3280 1600 0 0 {name=l210 lab=TRIMS1}
C {lab_pin.sym} 3320 1630 0 1 {name=l211 lab=ISUM}
C {lab_pin.sym} 3320 1600 0 1 {name=l212 lab=VSS}
T {switch, on for TRIM = 1} 3360 1640 0 0 0.2 0.2 {}
T {leg 2: 4 unit leg(s); PTAT and CTAT each 1 unit(s) on the main rail and 0 on the quarter rail (W 2 L 5)} 0 1940 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2000 0 0 {name=MPP2_0 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2030 0 1 {name=l213 lab=LEG2}
C {lab_pin.sym} 80 2000 0 0 {name=l214 lab=VBPP}
C {lab_pin.sym} 120 1970 0 1 {name=l215 lab=VDD}
C {lab_pin.sym} 120 2000 0 1 {name=l216 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1700 2000 0 0 {name=MPC2_0 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 2030 0 1 {name=l217 lab=LEG2}
C {lab_pin.sym} 1680 2000 0 0 {name=l218 lab=VBPC}
C {lab_pin.sym} 1720 1970 0 1 {name=l219 lab=VDD}
C {lab_pin.sym} 1720 2000 0 1 {name=l220 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3300 2000 0 0 {name=MSW2 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 1970 0 1 {name=l221 lab=LEG2}
C {lab_pin.sym} 3280 2000 0 0 {name=l222 lab=TRIMS2}
C {lab_pin.sym} 3320 2030 0 1 {name=l223 lab=ISUM}
C {lab_pin.sym} 3320 2000 0 1 {name=l224 lab=VSS}
T {switch, on for TRIM = 1} 3360 2040 0 0 0.2 0.2 {}
T {leg 3: 8 unit leg(s); PTAT and CTAT each 2 unit(s) on the main rail and 0 on the quarter rail (W 2 L 5)} 0 2340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2400 0 0 {name=MPP3_0 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2430 0 1 {name=l225 lab=LEG3}
C {lab_pin.sym} 80 2400 0 0 {name=l226 lab=VBPP}
C {lab_pin.sym} 120 2370 0 1 {name=l227 lab=VDD}
C {lab_pin.sym} 120 2400 0 1 {name=l228 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 250 2400 0 0 {name=MPP3_1 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 2430 0 1 {name=l229 lab=LEG3}
C {lab_pin.sym} 230 2400 0 0 {name=l230 lab=VBPP}
C {lab_pin.sym} 270 2370 0 1 {name=l231 lab=VDD}
C {lab_pin.sym} 270 2400 0 1 {name=l232 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1700 2400 0 0 {name=MPC3_0 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 2430 0 1 {name=l233 lab=LEG3}
C {lab_pin.sym} 1680 2400 0 0 {name=l234 lab=VBPC}
C {lab_pin.sym} 1720 2370 0 1 {name=l235 lab=VDD}
C {lab_pin.sym} 1720 2400 0 1 {name=l236 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1850 2400 0 0 {name=MPC3_1 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1870 2430 0 1 {name=l237 lab=LEG3}
C {lab_pin.sym} 1830 2400 0 0 {name=l238 lab=VBPC}
C {lab_pin.sym} 1870 2370 0 1 {name=l239 lab=VDD}
C {lab_pin.sym} 1870 2400 0 1 {name=l240 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3300 2400 0 0 {name=MSW3 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 2370 0 1 {name=l241 lab=LEG3}
C {lab_pin.sym} 3280 2400 0 0 {name=l242 lab=TRIMS3}
C {lab_pin.sym} 3320 2430 0 1 {name=l243 lab=ISUM}
C {lab_pin.sym} 3320 2400 0 1 {name=l244 lab=VSS}
T {switch, on for TRIM = 1} 3360 2440 0 0 0.2 0.2 {}
T {TRIM buffers, two inverters a bit, L 1 for low leakage, header off in power-down} 0 2840 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2900 0 0 {name=MHDR L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2930 0 1 {name=l245 lab=HDR}
C {lab_pin.sym} 80 2900 0 0 {name=l246 lab=PDD}
C {lab_pin.sym} 120 2870 0 1 {name=l247 lab=VDD}
C {lab_pin.sym} 120 2900 0 1 {name=l248 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 2900 0 0 {name=MIP0 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2930 0 1 {name=l249 lab=TRIMB0}
C {lab_pin.sym} 380 2900 0 0 {name=l250 lab=TRIM0}
C {lab_pin.sym} 420 2870 0 1 {name=l251 lab=HDR}
C {lab_pin.sym} 420 2900 0 1 {name=l252 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 3050 0 0 {name=MIN0 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3020 0 1 {name=l253 lab=TRIMB0}
C {lab_pin.sym} 380 3050 0 0 {name=l254 lab=TRIM0}
C {lab_pin.sym} 420 3080 0 1 {name=l255 lab=VSS}
C {lab_pin.sym} 420 3050 0 1 {name=l256 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 2900 0 0 {name=MJP0 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2930 0 1 {name=l257 lab=TRIMS0}
C {lab_pin.sym} 580 2900 0 0 {name=l258 lab=TRIMB0}
C {lab_pin.sym} 620 2870 0 1 {name=l259 lab=HDR}
C {lab_pin.sym} 620 2900 0 1 {name=l260 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 3050 0 0 {name=MJN0 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 3020 0 1 {name=l261 lab=TRIMS0}
C {lab_pin.sym} 580 3050 0 0 {name=l262 lab=TRIMB0}
C {lab_pin.sym} 620 3080 0 1 {name=l263 lab=VSS}
C {lab_pin.sym} 620 3050 0 1 {name=l264 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 2900 0 0 {name=MIP1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2930 0 1 {name=l265 lab=TRIMB1}
C {lab_pin.sym} 880 2900 0 0 {name=l266 lab=TRIM1}
C {lab_pin.sym} 920 2870 0 1 {name=l267 lab=HDR}
C {lab_pin.sym} 920 2900 0 1 {name=l268 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 3050 0 0 {name=MIN1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 3020 0 1 {name=l269 lab=TRIMB1}
C {lab_pin.sym} 880 3050 0 0 {name=l270 lab=TRIM1}
C {lab_pin.sym} 920 3080 0 1 {name=l271 lab=VSS}
C {lab_pin.sym} 920 3050 0 1 {name=l272 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 2900 0 0 {name=MJP1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 2930 0 1 {name=l273 lab=TRIMS1}
C {lab_pin.sym} 1080 2900 0 0 {name=l274 lab=TRIMB1}
C {lab_pin.sym} 1120 2870 0 1 {name=l275 lab=HDR}
C {lab_pin.sym} 1120 2900 0 1 {name=l276 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 3050 0 0 {name=MJN1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 3020 0 1 {name=l277 lab=TRIMS1}
C {lab_pin.sym} 1080 3050 0 0 {name=l278 lab=TRIMB1}
C {lab_pin.sym} 1120 3080 0 1 {name=l279 lab=VSS}
C {lab_pin.sym} 1120 3050 0 1 {name=l280 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2900 0 0 {name=MIP2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2930 0 1 {name=l281 lab=TRIMB2}
C {lab_pin.sym} 1380 2900 0 0 {name=l282 lab=TRIM2}
C {lab_pin.sym} 1420 2870 0 1 {name=l283 lab=HDR}
C {lab_pin.sym} 1420 2900 0 1 {name=l284 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 3050 0 0 {name=MIN2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 3020 0 1 {name=l285 lab=TRIMB2}
C {lab_pin.sym} 1380 3050 0 0 {name=l286 lab=TRIM2}
C {lab_pin.sym} 1420 3080 0 1 {name=l287 lab=VSS}
C {lab_pin.sym} 1420 3050 0 1 {name=l288 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2900 0 0 {name=MJP2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2930 0 1 {name=l289 lab=TRIMS2}
C {lab_pin.sym} 1580 2900 0 0 {name=l290 lab=TRIMB2}
C {lab_pin.sym} 1620 2870 0 1 {name=l291 lab=HDR}
C {lab_pin.sym} 1620 2900 0 1 {name=l292 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 3050 0 0 {name=MJN2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 3020 0 1 {name=l293 lab=TRIMS2}
C {lab_pin.sym} 1580 3050 0 0 {name=l294 lab=TRIMB2}
C {lab_pin.sym} 1620 3080 0 1 {name=l295 lab=VSS}
C {lab_pin.sym} 1620 3050 0 1 {name=l296 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1900 2900 0 0 {name=MIP3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 2930 0 1 {name=l297 lab=TRIMB3}
C {lab_pin.sym} 1880 2900 0 0 {name=l298 lab=TRIM3}
C {lab_pin.sym} 1920 2870 0 1 {name=l299 lab=HDR}
C {lab_pin.sym} 1920 2900 0 1 {name=l300 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1900 3050 0 0 {name=MIN3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 3020 0 1 {name=l301 lab=TRIMB3}
C {lab_pin.sym} 1880 3050 0 0 {name=l302 lab=TRIM3}
C {lab_pin.sym} 1920 3080 0 1 {name=l303 lab=VSS}
C {lab_pin.sym} 1920 3050 0 1 {name=l304 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2900 0 0 {name=MJP3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2930 0 1 {name=l305 lab=TRIMS3}
C {lab_pin.sym} 2080 2900 0 0 {name=l306 lab=TRIMB3}
C {lab_pin.sym} 2120 2870 0 1 {name=l307 lab=HDR}
C {lab_pin.sym} 2120 2900 0 1 {name=l308 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 3050 0 0 {name=MJN3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 3020 0 1 {name=l309 lab=TRIMS3}
C {lab_pin.sym} 2080 3050 0 0 {name=l310 lab=TRIMB3}
C {lab_pin.sym} 2120 3080 0 1 {name=l311 lab=VSS}
C {lab_pin.sym} 2120 3050 0 1 {name=l312 lab=VSS}
T {cascode-bias leg, no switch: 6 units on VBPC, ICB = IC/2} 0 3240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 3300 0 0 {name=MCB0 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 3330 0 1 {name=l313 lab=ICB}
C {lab_pin.sym} 80 3300 0 0 {name=l314 lab=VBPC}
C {lab_pin.sym} 120 3270 0 1 {name=l315 lab=VDD}
C {lab_pin.sym} 120 3300 0 1 {name=l316 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 250 3300 0 0 {name=MCB1 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 3330 0 1 {name=l317 lab=ICB}
C {lab_pin.sym} 230 3300 0 0 {name=l318 lab=VBPC}
C {lab_pin.sym} 270 3270 0 1 {name=l319 lab=VDD}
C {lab_pin.sym} 270 3300 0 1 {name=l320 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 3300 0 0 {name=MCB2 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3330 0 1 {name=l321 lab=ICB}
C {lab_pin.sym} 380 3300 0 0 {name=l322 lab=VBPC}
C {lab_pin.sym} 420 3270 0 1 {name=l323 lab=VDD}
C {lab_pin.sym} 420 3300 0 1 {name=l324 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 550 3300 0 0 {name=MCB3 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 3330 0 1 {name=l325 lab=ICB}
C {lab_pin.sym} 530 3300 0 0 {name=l326 lab=VBPC}
C {lab_pin.sym} 570 3270 0 1 {name=l327 lab=VDD}
C {lab_pin.sym} 570 3300 0 1 {name=l328 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 3300 0 0 {name=MCB4 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 3330 0 1 {name=l329 lab=ICB}
C {lab_pin.sym} 680 3300 0 0 {name=l330 lab=VBPC}
C {lab_pin.sym} 720 3270 0 1 {name=l331 lab=VDD}
C {lab_pin.sym} 720 3300 0 1 {name=l332 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 850 3300 0 0 {name=MCB5 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 3330 0 1 {name=l333 lab=ICB}
C {lab_pin.sym} 830 3300 0 0 {name=l334 lab=VBPC}
C {lab_pin.sym} 870 3270 0 1 {name=l335 lab=VDD}
C {lab_pin.sym} 870 3300 0 1 {name=l336 lab=VDD}
