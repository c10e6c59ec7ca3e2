# ---------------------------------------------------------------------------
# cells.py  shared writers for the typed-out xschem cells
# ---------------------------------------------------------------------------
"""Repository paths, the "typed out by" mark, and write_cell: a leaf cell's
.sch and .sym from a port list and a device list laid out on a grid."""
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
XSCHEM = ROOT / "xschem"

MOSP = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'" '
        'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'" '
        'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')
# pin offsets from the symbol origin
PINS = {
    'n': {'D': (20, -30), 'G': (-20, 0), 'S': (20, 30), 'B': (20, 0)},
    'p': {'D': (20, 30), 'G': (-20, 0), 'S': (20, -30), 'B': (20, 0)},
    'r': {'P': (0, -30), 'M': (0, 30), 'B': (-20, 0)},
}


def mark(script):
    """Text element naming the script, top-left and clear of the drawing."""
    rel = Path(script).resolve().relative_to(ROOT).as_posix()
    return 'T {Typed out by %s; edit the script, not this file} -400 -700 0 0 0.3 0.3 {}' % rel


def write_cell(cell, ports, devs, notes, script):
    """Write xschem/<cell>.sch and xschem/<cell>.sym.

    devs: (kind, name, pins, par, note) with kind 'n', 'p' or 'r'."""
    out = ['v {xschem version=3.4.7 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}',
           mark(script)]
    y0 = -200
    tx = 40
    for i, line in enumerate(notes):
        out.append('T {%s} %d %d 0 0 0.3 0.3 {}' % (line, tx, y0 - 60 * (len(notes) - i)))
    for i, p in enumerate(ports):
        out.append('C {devices/iopin.sym} %d %d 0 0 {name=p%d lab=%s}' % (-200, i * 40, i + 1, p))
    lab = 0
    cols = 4
    for k, d in enumerate(devs):
        kind, name, pins, par, note = d
        x = 200 + (k % cols) * 700
        y = 100 + (k // cols) * 260
        if kind in 'np':
            model = 'nfet_01v8' if kind == 'n' else 'pfet_01v8'
            sym = 'sky130_fd_pr/%s.sym' % model
            attrs = 'name=%s L=%s W=%s nf=1 mult=1 %s model=%s spiceprefix=X' % (
                name, par['L'], par['W'], MOSP, model)
        else:
            model = par.get('model', 'res_xhigh_po_0p35')
            sym = 'sky130_fd_pr/%s.sym' % model
            attrs = 'name=%s L=%s model=%s spiceprefix=X mult=1' % (name, par['L'], model)
        out.append('C {%s} %d %d 0 0 {%s}' % (sym, x, y, attrs))
        for pin, (dx, dy) in PINS[kind].items():
            lab += 1
            out.append('C {lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}' % (
                x + dx, y + dy, 0 if dx < 0 else 1, lab, pins[pin]))
        if note:
            out.append('T {%s} %d %d 0 0 0.2 0.2 {}' % (note, x + 90, y - 20))
    (XSCHEM / f'{cell}.sch').write_text('\n'.join(out) + '\n')

    n = len(ports)
    h = 20 * n + 20
    sym = ['v {xschem version=3.4.7 file_version=1.2}', 'G {}',
           'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
           'V {}', 'S {}', 'E {}',
           'P 4 5 -100 -20 100 -20 100 %d -100 %d -100 -20 {}' % (h - 20, h - 20),
           'T {@symname} -60 -50 0 0 0.3 0.3 {}', 'T {@name} -60 %d 0 0 0.2 0.2 {}' % (h - 10)]
    for i, p in enumerate(ports):
        yy = i * 20
        sym.append('B 5 -122.5 %.1f -117.5 %.1f {name=%s dir=inout}' % (yy - 2.5, yy + 2.5, p))
        sym.append('L 4 -120 %d -100 %d {}' % (yy, yy))
        sym.append('T {%s} -95 %d 0 0 0.15 0.15 {}' % (p, yy - 6))
    (XSCHEM / f'{cell}.sym').write_text('\n'.join(sym) + '\n')
