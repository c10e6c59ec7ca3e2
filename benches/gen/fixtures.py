#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# fixtures.py  types out the regular parts of two bench files
# ---------------------------------------------------------------------------
"""Prints the eight output loads of benches/loads.inc (`loads`) or the trim-code
sources of benches/trimsweep.sp (`trimcodes`). The files hold the printed text
between their own lines; paste it back after a change here."""

import sys

WINDOW_US = 100      # each trim code holds this long
START_US = 100       # code 0 holds until START_US + WINDOW_US
EDGE_US = 0.01


def loads():
    lines = []
    for k in range(8):
        lines += [f"vm{k}  VLD   ls{k}  0",
                  f"xl{k}  IOUT{k} IOUT{k} ls{k} VLD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
                  "+     nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1",
                  f"cl{k}  IOUT{k} 0 2p"]
    return lines


def fold(line, width=100):
    out, current = [], ""
    for word in line.split(" "):
        if len(current) + len(word) > width:
            out.append(current)
            current = "+   " + word
        else:
            current = f"{current} {word}" if current else word
    return out + [current]


def trimcodes():
    lines = []
    for bit in (3, 2, 1, 0):
        points, level = ["0 0"], 0
        for code in range(1, 16):
            want, time = (code >> bit) & 1, START_US + code * WINDOW_US
            if want != level:
                before, after = ("{vdd}" if level else "0"), ("{vdd}" if want else "0")
                points += [f"{time}u {before}", f"{time + EDGE_US:g}u {after}"]
            level = want
        lines += fold(f"vt{bit}  TS{bit} 0 pwl(" + " ".join(points) + ")")
    return lines


if __name__ == "__main__":
    parts = {"loads": loads, "trimcodes": trimcodes}
    if len(sys.argv) != 2 or sys.argv[1] not in parts:
        print("usage: fixtures.py loads|trimcodes", file=sys.stderr)
        sys.exit(2)
    print("\n".join(parts[sys.argv[1]]()))
