#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# hb_pd.py  types out the hb_pd xschem schematic
# ---------------------------------------------------------------------------
"""Writes xschem/hb_pd.sch only; hb_pd.sym is kept by hand. Run: python3 xschem/gen/hb_pd.py
Sizes in P may be overridden as KEY=VALUE arguments, e.g. R_L=215 NC=2."""
import sys

from cells import XSCHEM, mark

P = dict(
  R_L=215, NR=4, C_W=10, C_L=10, NC=2,
  KP_W=0.68, KC_W=2.7,   # VBN kick copies, L=1
  VP_W=1.4, VP_L=2, VC_W=1.5,   # VCN kick copies
  DP_W=4.8,  # VCD precharge
  BP_W=3.25,  # VBPC pull-down feed
  CAS_W=1, XD_W=18, CAS_L=2, VU_N=4, VU_W=0.5, VU_L=20,
)
for a in sys.argv[1:]:
    k, v = a.split('='); P[k] = float(v) if '.' in v else int(v)

MOSP = ('nf=1 mult=1 ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'" '
        'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'" '
        'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')
out = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}',
       mark(__file__)]
nl = [0]
def lab(x, y, net):
    nl[0] += 1
    out.append(f'C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{nl[0]} lab={net}}}')
def txt(s, x, y):
    out.append(f'T {{{s}}} {x} {y} 0 0 0.2 0.2 {{}}')
pos = [0]
def place():
    i = pos[0]; pos[0] += 1
    return 200 + (i % 8) * 260, 200 + (i // 8) * 160
def nmos(name, W, L, d, g, s, b='VSS', why=''):
    x, y = place()
    out.append(f'C {{sky130_fd_pr/nfet_01v8.sym}} {x} {y} 0 0 {{name={name} L={L} W={W} {MOSP} model=nfet_01v8 spiceprefix=X}}')
    lab(x+20, y-30, d); lab(x-20, y, g); lab(x+20, y+30, s); lab(x+20, y, b)
    if why: txt(why, x+40, y+35)
def pmos(name, W, L, d, g, s, b='VDD', why=''):
    x, y = place()
    out.append(f'C {{sky130_fd_pr/pfet_01v8.sym}} {x} {y} 0 0 {{name={name} L={L} W={W} {MOSP} model=pfet_01v8 spiceprefix=X}}')
    lab(x+20, y+30, d); lab(x-20, y, g); lab(x+20, y-30, s); lab(x+20, y, b)
    if why: txt(why, x+40, y+35)
def res(name, L, p, m, why=''):
    x, y = place()
    out.append(f'C {{sky130_fd_pr/res_xhigh_po_0p35.sym}} {x} {y} 0 0 {{name={name} L={L} model=res_xhigh_po_0p35 spiceprefix=X mult=1}}')
    lab(x, y-30, p); lab(x, y+30, m); lab(x-20, y, 'VSS')
    if why: txt(why, x+20, y+35)

ports = [('VDD','iopin'),('VSS','iopin'),('PD','ipin'),('PDB','opin'),('PDD','opin'),('VBPP','iopin'),
         ('VBPC','iopin'),('VBNP','iopin'),('VCD','iopin'),('VBN','iopin'),('VCN','iopin')]
for i, (n, t) in enumerate(ports):
    out.append(f'C {{{t}.sym}} 40 {-400 + 20*i} 0 0 {{name=p{i+1} lab={n}}}')

txt('hb_pd: PD buffers, rail switches, wake kick one-shot', 0, -480)
# PD buffers
pmos('MP1', 2, 1, 'PDB', 'PD', 'VDD', why='PD buffer, L=1 for leakage')
nmos('MN1', 1, 1, 'PDB', 'PD', 'VSS', why='PD buffer, L=1 for leakage')
pmos('MP2', 2, 1, 'PDD', 'PDB', 'VDD', why='PDD driver, L=1')
nmos('MN2', 1, 1, 'PDD', 'PDB', 'VSS', why='PDD driver, L=1')
# rail switches
pmos('MS1', 1, 1, 'VBPP', 'PDB', 'VDD', why='VBPP to VDD in PD')
pmos('MS2', 1, 1, 'VBPC', 'PDB', 'VDD', why='VBPC to VDD in PD')
nmos('MS3', 1, 1, 'VBNP', 'PDD', 'VSS', why='VBNP to VSS in PD')
nmos('MS4', 1, 1, 'VCD', 'PDD', 'VSS', why='VCD to VSS in PD')
nmos('MS5', 1, 1, 'VBN', 'PDD', 'VSS', why='VBN to VSS in PD')
nmos('MS6', 1, 1, 'VCN', 'PDD', 'VSS', why='VCN to VSS in PD')
# one-shot: RC from PDB, strong reset from PDD
nr = P['NR']
for i in range(nr):
    a = 'PDB' if i == 0 else f'TR{i}'
    b = 'T' if i == nr-1 else f'TR{i+1}'
    res(f'R{i+1}', P['R_L'], a, b, why='timing R, fed from PDB: no PD current')
for i in range(P['NC']):
    nmos(f'MC{i+1}', P['C_W'], P['C_L'], 'VSS', 'T', 'VSS', why='timing MOS capacitor')
nmos('MR', 1, 1, 'T', 'PDD', 'VSS', why='strong reset from PD: re-arms in ns')
# Schmitt inverter T -> ST (high while T low)
nmos('MT1', 0.42, 4, 'TN', 'T', 'VSS', why='Schmitt, L=4 limits crowbar')
nmos('MT2', 0.42, 4, 'ST', 'T', 'TN')
nmos('MT3', 0.42, 4, 'VDD', 'ST', 'TN', why='hysteresis feedback')
pmos('MT4', 0.42, 4, 'TP', 'T', 'VDD')
pmos('MT5', 0.42, 4, 'ST', 'T', 'TP')
pmos('MT6', 0.42, 4, 'VSS', 'ST', 'TP', why='hysteresis feedback')
# gate by PDB: KICKB = NAND(ST, PDB), KICK = not KICKB
nmos('MG1', 1, 1, 'KICKB', 'ST', 'GN', why='NAND: PD ends the kick at once')
nmos('MG2', 1, 1, 'GN', 'PDB', 'VSS')
pmos('MG3', 1, 1, 'KICKB', 'ST', 'VDD')
pmos('MG4', 1, 1, 'KICKB', 'PDB', 'VDD')
pmos('MG5', 1, 1, 'KICK', 'KICKB', 'VDD', why='kick driver')
nmos('MG6', 1, 1, 'KICK', 'KICKB', 'VSS')
# VBN kick: 3 extra sum copies and 3 extra master units
SW = dict(W=0.42, L=0.5)
for i in range(1, 4):
    pmos(f'MKP{i}', P['KP_W'], 1, f'KN{i}', 'VBPP', 'VDD', why='copy of 10.5 nA, small for VBPP' if i == 1 else '')
    pmos(f'MKC{i}', P['KC_W'], 1, f'KN{i}', 'VBPC', 'VDD', why='copy of 39.5 nA, small for VBPC' if i == 1 else '')
    pmos(f'MKS{i}', SW['W'], SW['L'], 'VBN', 'KICKB', f'KN{i}', why='kick switch, small: low injection' if i == 1 else '')
    nmos(f'MUS{i}', SW['W'], SW['L'], f'UT{i}', 'KICK', 'VBN', why='kick switch, cancels pfet injection' if i == 1 else '')
    nmos(f'MUC{i}', P['CAS_W'], P['CAS_L'], f'UT{i}', 'VCN', f'UM{i}', why='cascode as in master' if i == 1 else '')
    nmos(f'MUM{i}', 1, 20, f'UM{i}', 'VBN', 'VSS', why='extra master unit W=1 L=20' if i == 1 else '')
# VCN kick: 3 extra copies of 25 nA and 3 extra VCN stack units
for i in range(1, 4):
    pmos(f'MVP{i}', P['VP_W'], P['VP_L'], f'KV{i}', 'VBPP', 'VDD', why='copy of 5 nA' if i == 1 else '')
    pmos(f'MVC{i}', P['VC_W'], 1, f'KV{i}', 'VBPC', 'VDD', why='copy of 20 nA' if i == 1 else '')
    pmos(f'MVS{i}', SW['W'], SW['L'], 'VCN', 'KICKB', f'KV{i}', why='kick switch' if i == 1 else '')
    nmos(f'MWS{i}', SW['W'], SW['L'], f'VT{i}_0', 'KICK', 'VCN', why='kick switch' if i == 1 else '')
    n = P['VU_N']
    for j in range(n):
        d = f'VT{i}_{j}'; s = 'VSS' if j == n-1 else f'VT{i}_{j+1}'
        nmos(f'MWU{i}_{j}', P['VU_W'], P['VU_L'], d, 'VCN', s, why='extra VCN stack unit' if (i == 1 and j == 0) else '')
# CTAT precharge: current into VCD, limited pull-down on VBPC
pmos('MDP', P['DP_W'], 1, 'KD', 'VBPP', 'VDD', why='about 6 IP into VCD')
pmos('MDS', SW['W'], SW['L'], 'VCD', 'KICKB', 'KD', why='kick switch')
pmos('MBP', P['BP_W'], 1, 'KB1', 'VBPP', 'VDD', why='about 50 nA feed')
pmos('MBS', SW['W'], SW['L'], 'NB', 'KICKB', 'KB1', why='kick switch')
nmos('MBD', 1, 4, 'NB', 'NB', 'VSS', why='diode for the VBPC sink')
for i in range(1, 7):
    nmos(f'MBM{i}', 1, 4, f'NBX{i}', 'NB', 'VSS', why='VBPC sink, 6 x 50 nA = 7.5 IC' if i == 1 else '')
    nmos(f'MBX{i}', SW['W'], SW['L'], 'VBPC', 'KICK', f'NBX{i}', why='kick switch' if i == 1 else '')
pmos('MXD', P['XD_W'], 1, 'XD', 'VBPC', 'VDD', why='7.5 extra VBPC diode units, short L')
pmos('MXS', SW['W'], SW['L'], 'VBPC', 'KICKB', 'XD', why='kick switch')
(XSCHEM / 'hb_pd.sch').write_text('\n'.join(out) + '\n')
