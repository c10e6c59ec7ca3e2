#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# hb_start.py  types out the hb_start xschem schematic
# ---------------------------------------------------------------------------
"""Writes xschem/hb_start.sch and hb_start.sym. Run: python3 xschem/gen/hb_start.py"""
from cells import write_cell

LL = dict(W='0.5', L='20')
devs = [
    # sense and designed pull-up
    ('n', 'MNS', dict(D='S', G='VBNP', S='VSS', B='VSS'), dict(W=4, L=4), 'sense: MN1 unit copy, about IP'),
    ('p', 'MPA', dict(D='S', G='VBPP', S='VDD', B='VDD'), dict(W=2, L=8), 'pull-up: IP/16 when running'),
    # fallback reference: pfet diode over three nfet diodes, cut by PDB
    ('p', 'MPR', dict(D='FB', G='FB', S='VDD', B='VDD'), LL, 'fallback ref: tens of pA'),
    ('n', 'MNR1', dict(D='FB', G='FB', S='R1', B='VSS'), LL, 'diode stack'),
    ('n', 'MNR2', dict(D='R1', G='R1', S='R2', B='VSS'), LL, ''),
    ('n', 'MNR3', dict(D='R2', G='R2', S='R3', B='VSS'), LL, ''),
    ('n', 'MNR4', dict(D='R3', G='PDB', S='VSS', B='VSS'), dict(W='0.42', L='1'), 'cut in power-down'),
]
for i in range(4):
    devs.append(('p', 'MPF_%d' % (i + 1), dict(D='S', G='FB', S='VDD', B='VDD'), LL,
                 'fallback x4: beats zero-state leak' if i == 0 else ''))
devs += [
    ('p', 'MCU', dict(D='VDD', G='S', S='VDD', B='VDD'), dict(W=5, L=5), 'lifts S with VDD ramp'),
    ('p', 'MPPD', dict(D='S', G='PDB', S='VDD', B='VDD'), dict(W='0.42', L='1'), 'PD: S held at inject'),
    # inverter S -> SB, long devices (S swings rail to rail when settled)
    ('p', 'MI1P', dict(D='SB', G='S', S='VDD', B='VDD'), dict(W='0.42', L='1'), 'small gate area: tunnelling'),
    ('n', 'MI1N', dict(D='SB', G='S', S='VSS', B='VSS'), dict(W='0.42', L='1'), ''),
    # hysteresis: a second sense copy joins once released, so it scales with IP
    ('n', 'MNH', dict(D='S', G='SB', S='H1', B='VSS'), dict(W='0.42', L='1'), 'hysteresis switch'),
    ('n', 'MNS2', dict(D='H1', G='VBNP', S='VSS', B='VSS'), dict(W=4, L=4), 'sense x2 once released'),
    # inverter SB -> INJ
    ('p', 'MIP', dict(D='INJ', G='SB', S='VDD', B='VDD'), dict(W='0.42', L='1'), 'INJ high = inject'),
    ('n', 'MIN', dict(D='INJ', G='SB', S='VSS', B='VSS'), dict(W='0.42', L='1'), ''),
    # injector on VBPP, blocked by PDB
    ('n', 'MNI', dict(D='VBPP', G='INJ', S='NI', B='VSS'), dict(W='0.42', L='2'), 'injector, some uA'),
    ('n', 'MNIP', dict(D='NI', G='PDB', S='VSS', B='VSS'), dict(W='0.42', L='1'), 'blocked in power-down'),
]
notes = [
    'hb_start: injects on VBPP while S is high; an MN1 copy on VBNP pulls S low once MP1 really drives MN1',
    'S pull-up: MPA (VBPP copy, IP/16) is the designed current when running; MPF is an always-on fallback',
    'mirrored from a PDB-gated diode stack: it only has to beat the sense copy zero-state leakage',
    'MCU couples S up with a VDD ramp; in power-down MPPD holds S at inject and MNIP, MNR4 cut all paths',
    'Hysteresis: MNS2 doubles the sense once released; no internal stack node can float above VDD',
    'Logic and switches small in area: the kit models gate tunnelling, about 0.2 nA per um2 at 1.8 V',
]
write_cell('hb_start', ['VDD', 'VSS', 'PDB', 'VBPP', 'VBNP'], devs, notes, __file__)
