#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# hb_core.py  types out the hb_core xschem schematic
# ---------------------------------------------------------------------------
"""Writes xschem/hb_core.sch and hb_core.sym. Run: python3 xschem/gen/hb_core.py"""
from cells import write_cell

P = dict(L=5, W=2)   # the one pfet unit of the core diodes and of every hb_sum leg
NUP = 20             # VBPP diode units, 1.45 nA a unit
NUC = 12             # VBPC diode units, 4.2 nA a unit
RU = '51.7'          # resistor unit segment length: sets the level of IP and IC together
NRP = 6
NRC = 15
devs = []
# PTAT pfet mirror, one unit device with hb_sum's legs
for i in range(NUP):
    devs.append(('p', 'MP2_%d' % (i + 1), dict(D='VBPP', G='VBPP', S='VDD', B='VDD'), P,
                 'VBPP diode, 20 units: legs copy one unit exactly' if i == 0 else ''))
for i in range(NUP):
    devs.append(('p', 'MP1_%d' % (i + 1), dict(D='VBNP', G='VBPP', S='VDD', B='VDD'), P,
                 '1:1 copy into MN1' if i == 0 else ''))
# nfet pair: MN1 one unit, MN2 eight units
devs.append(('n', 'MN1', dict(D='VBNP', G='VBNP', S='VSS', B='VSS'), dict(L=4, W=4),
             'unit, weak inversion at 25 nA'))
for i in range(8):
    devs.append(('n', 'MN2_%d' % (i + 1), dict(D='VBPP', G='VBNP', S='SP', B='VSS'), dict(L=4, W=4),
                 'K = 8 units' if i == 0 else ''))
# RP
rp = ['SP'] + ['RP%d' % k for k in range(1, NRP)] + ['VSS']
for i in range(NRP):
    devs.append(('r', 'RP_%d' % (i + 1), dict(P=rp[i], M=rp[i + 1], B='VSS'), dict(L=RU),
                 'RP = 6 units: IP about 30 nA (IP RP = 2.6 UT simulated)' if i == 0 else ''))
# CTAT
for i in range(NUP // 2):
    devs.append(('p', 'MP5_%d' % (i + 1), dict(D='VCD', G='VBPP', S='VDD', B='VDD'), P,
                 'IP/2 into MN5' if i == 0 else ''))
for i in range(4):
    devs.append(('n', 'MN5_%d' % (i + 1), dict(D='VCD', G='VX', S='VSS', B='VSS'), dict(L=2, W=16),
                 'W/L 32, VGS5 near 0.3 V' if i == 0 else ''))
devs.append(('n', 'MN6', dict(D='VBPC', G='VCD', S='VX', B='VSS'), dict(L=4, W=4), 'follower, holds VX at VGS5'))
for i in range(NUC):
    devs.append(('p', 'MP6_%d' % (i + 1), dict(D='VBPC', G='VBPC', S='VDD', B='VDD'), P,
                 'VBPC diode, 12 units' if i == 0 else ''))
rc = ['VX'] + ['RC%d' % k for k in range(1, NRC)] + ['VSS']
for i in range(NRC):
    devs.append(('r', 'RC_%d' % (i + 1), dict(P=rc[i], M=rc[i + 1], B='VSS'), dict(L=RU),
                 'RC = 15 units: IC about 52 nA; NUP over NUC sets the TC' if i == 0 else ''))
for i in range(2):
    devs.append(('r', 'RD_%d' % (i + 1), dict(P='VSS', M='VSS', B='VSS'), dict(L=RU),
                 'end dummy, shorted' if i == 0 else ''))
devs.append(('n', 'MCC', dict(D='VSS', G='VCD', S='VSS', B='VSS'), dict(L=7, W=7),
             'about 0.3 pF, loop compensation'))
notes = [
    'hb_core: subthreshold beta-multiplier PTAT (IP = UT ln8 / RP) and VGS-over-R CTAT (IC = VGS5 / RC)',
    'RP and RC are one res_xhigh_po unit segment (W 0.35, L 51.7): interleaved in one array, end dummies; L centres the crossings on the trim',
    'Every pfet is the unit W 2 L 5 that hb_sum legs copy: leg-to-diode ratios are counts, flat over temperature and corner',
    'MN1 and MN2 drawn common-centroid with dummies; MN2 body is the substrate (VSS)',
    'Ccomp sits from VCD to VSS, not across MN5: gm6 above gm5 would make that worse',
]
write_cell('hb_core', ['VDD', 'VSS', 'VBPP', 'VBPC', 'VBNP', 'VCD'], devs, notes, __file__)
