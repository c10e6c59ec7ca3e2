#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# hb_core.py  types out the hb_core xschem schematic
# ---------------------------------------------------------------------------
"""Writes xschem/hb_core.sch and hb_core.sym. Run: python3 xschem/gen/hb_core.py"""
from cells import write_cell

P = dict(L=4, W=4)
RU = '73'    # unit segment length
devs = []
# PTAT pfet mirror, sized with hb_sum's legs
for i in range(4):
    devs.append(('p', 'MP2_%d' % (i + 1), dict(D='VBPP', G='VBPP', S='VDD', B='VDD'), P,
                 'VBPP diode, fixed' if i == 0 else ''))
for i in range(4):
    devs.append(('p', 'MP1_%d' % (i + 1), dict(D='VBNP', G='VBPP', S='VDD', B='VDD'), P,
                 '1:1 copy into MN1' if i == 0 else ''))
# nfet pair: MN1 one unit, MN2 eight units
devs.append(('n', 'MN1', dict(D='VBNP', G='VBNP', S='VSS', B='VSS'), dict(L=4, W=4),
             'unit, weak inversion at 25 nA'))
for i in range(8):
    devs.append(('n', 'MN2_%d' % (i + 1), dict(D='VBPP', G='VBNP', S='SP', B='VSS'), dict(L=4, W=4),
                 'K = 8 units' if i == 0 else ''))
# RP: 5 units
rp = ['SP', 'RP1', 'RP2', 'RP3', 'RP4', 'VSS']
for i in range(5):
    devs.append(('r', 'RP_%d' % (i + 1), dict(P=rp[i], M=rp[i + 1], B='VSS'), dict(L=RU),
                 'RP = 5 units, 2.69 Mohm: IP RP = 2.63 UT simulated' if i == 0 else ''))
# CTAT
for i in range(2):
    devs.append(('p', 'MP5_%d' % (i + 1), dict(D='VCD', G='VBPP', S='VDD', B='VDD'), P,
                 'IP/2 into MN5' if i == 0 else ''))
for i in range(4):
    devs.append(('n', 'MN5_%d' % (i + 1), dict(D='VCD', G='VX', S='VSS', B='VSS'), dict(L=2, W=16),
                 'W/L 32, VGS5 near 0.3 V' if i == 0 else ''))
devs.append(('n', 'MN6', dict(D='VBPC', G='VCD', S='VX', B='VSS'), dict(L=4, W=4), 'follower, holds VX at VGS5'))
for i in range(6):
    devs.append(('p', 'MP6_%d' % (i + 1), dict(D='VBPC', G='VBPC', S='VDD', B='VDD'), P,
                 'VBPC diode, fixed' if i == 0 else ''))
rc = ['VX'] + ['RC%d' % k for k in range(1, 14)] + ['VSS']
for i in range(14):
    devs.append(('r', 'RC_%d' % (i + 1), dict(P=rc[i], M=rc[i + 1], B='VSS'), dict(L=RU),
                 'RC = 14 units, 7.5 Mohm' if i == 0 else ''))
for i in range(2):
    devs.append(('r', 'RD_%d' % (i + 1), dict(P='VSS', M='VSS', B='VSS'), dict(L=RU),
                 'end dummy, shorted' if i == 0 else ''))
devs.append(('n', 'MCC', dict(D='VSS', G='VCD', S='VSS', B='VSS'), dict(L=7, W=7),
             'about 0.3 pF, loop compensation'))
notes = [
    'hb_core: subthreshold beta-multiplier PTAT (IP = UT ln8 / RP) and VGS-over-R CTAT (IC = VGS5 / RC)',
    'RP and RC are one res_xhigh_po unit segment (W 0.35, L 73): interleaved in one array, end dummies',
    'MN1 and MN2 drawn common-centroid with dummies; MN2 body is the substrate (VSS)',
    'Ccomp sits from VCD to VSS, not across MN5: gm6 above gm5 would make that worse',
]
write_cell('hb_core', ['VDD', 'VSS', 'VBPP', 'VBPC', 'VBNP', 'VCD'], devs, notes, __file__)
