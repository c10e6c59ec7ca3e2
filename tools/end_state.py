#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# end_state.py  every node within the rails at a transient's end
# ---------------------------------------------------------------------------
"""Check the last point of a transient against the rails, from inside ngspice.

A deck saves every node (save all) and, after each transient, includes
benches/end_state.inc, which writes the plot as a binary raw file and runs

    set hb_end = ( `python3 $hb_endcheck hb_end.raw vdd` )

The script reads only the last point of the raw file, takes the top rail as the
highest of the named supply nodes there, and prints one word list: 1 when every
node voltage lies within VSS - 0.5 V .. twice the top rail, else 0, then the lowest
and highest node voltage and their nodes. It then removes the raw file, which
holds every node's waveform and is not kept. A real node can end a little outside
the rails: a floating diffusion coupled below VSS by an edge stays there until
its junction, forward-biased by about 0.5 V at fA, brings it back, and a floating
n+ node coupled upwards has no junction to stop it short of one edge's swing.
A res_xhigh_po string can settle in a false root at tens of kV; a figure read in
such a state is not the circuit's, so the deck stops with an error on 0. A missing, cut or garbled file, a supply node
that is not in it, or a non-finite value prints 0 and an Error line on stderr.
"""

import math
import struct
import sys
from pathlib import Path

BELOW = 0.5                       # V under VSS: a junction's forward drop at fA
ABOVE = 2.0                       # times the top rail: one rail-wide edge coupled onto a floating node


class EndStateError(Exception):
    pass


def read_header(stream, path):
    """Header fields, variables as (name, kind), and the section keyword, read line by line
    up to the Binary: or Values: line, so that the body is not read here."""
    header, variables = {}, []
    for raw in iter(stream.readline, b""):
        key, _, value = raw.decode("latin-1").partition(":")
        key = key.strip().lower()
        if key in ("binary", "values"):
            return header, variables, key
        if key != "variables":
            header[key] = value.strip()
            continue
        try:
            count = int(header["no. variables"])
        except (KeyError, ValueError):
            raise EndStateError(f"{path}: no variable count before the variable list") from None
        for _ in range(count):
            words = stream.readline().decode("latin-1").split()
            if len(words) < 3:
                raise EndStateError(f"{path}: the variable list is cut or garbled")
            variables.append((words[1].lower(), words[2].lower()))
    raise EndStateError(f"{path} has no Binary: or Values: section")


def read_last_point(path):
    """{name: (kind, value)} at the last point of an ngspice raw file, binary or ascii,
    real values only; names in lower case. A binary file's body is not read but for its
    last point, since it holds every node's waveform."""
    path = Path(path)
    if not path.is_file():
        raise EndStateError(f"{path} is missing")
    with path.open("rb") as stream:
        header, variables, section = read_header(stream, path)
        try:
            count, points = int(header["no. variables"]), int(header["no. points"])
        except (KeyError, ValueError):
            raise EndStateError(f"{path} is not an ngspice raw file") from None
        if header.get("flags", "").split()[:1] != ["real"]:
            raise EndStateError(f"{path}: flags {header.get('flags')!r}, not real values")
        if points < 1 or len(variables) != count:
            raise EndStateError(f"{path}: {points} points, {len(variables)} of {count} variables listed")
        if section == "binary":
            size = 8 * count
            body = path.stat().st_size - stream.tell()
            if body != size * points:
                raise EndStateError(f"{path}: {body} bytes for {points} points of {count} variables")
            stream.seek(-size, 2)
            values = struct.unpack(f"<{count}d", stream.read(size))
        else:
            words = stream.read().decode("latin-1").split()
            if len(words) != points * (count + 1):
                raise EndStateError(f"{path}: {len(words)} words for {points} points of {count} variables")
            try:
                values = [float(word) for word in words[-count:]]
            except ValueError as error:
                raise EndStateError(f"{path}: unparsed number ({error})") from None
            if words[-count - 1] != str(points - 1):
                raise EndStateError(f"{path}: the last point is not numbered {points - 1}")
    if not all(math.isfinite(value) for value in values):
        raise EndStateError(f"{path}: a non-finite value at the last point")
    return {name: (kind, value) for (name, kind), value in zip(variables, values)}


def check(point, supplies, below=BELOW, above=ABOVE):
    """(ok, lowest, highest, lowest node, highest node, top rail) of the node voltages at one point."""
    nodes = {name: value for name, (kind, value) in point.items() if kind == "voltage"}
    rails = []
    for supply in supplies:
        name = supply.lower() if supply.lower().startswith("v(") else f"v({supply.lower()})"
        if name not in nodes:
            raise EndStateError(f"no supply node {name} at the last point")
        rails.append(nodes[name])
    top = max(rails)
    low = min(nodes, key=nodes.get)
    high = max(nodes, key=nodes.get)
    ok = nodes[low] >= -below and nodes[high] <= above * top
    return ok, nodes[low], nodes[high], low, high, top


def main(argv):
    if len(argv) < 2:
        print("0 0 0 none none")
        print("Error: usage: end_state.py RAW [SUPPLY ...]", file=sys.stderr)
        return 2
    raw, supplies = Path(argv[1]), argv[2:] or ["vdd"]
    try:
        ok, low, high, low_node, high_node, top = check(read_last_point(raw), supplies)
    except (EndStateError, OSError) as error:
        print("0 0 0 none none")
        print(f"Error: end_state: {error}", file=sys.stderr)
        return 1
    finally:
        raw.unlink(missing_ok=True)
    print(f"{int(ok)} {low:.6g} {high:.6g} {low_node} {high_node}")
    if not ok:
        node, value = (low_node, low) if low < -BELOW else (high_node, high)
        print(f"Error: end_state: {node} at {value:.4g} V lies beyond {-BELOW:g} .. {ABOVE * top:.4g} V,"
              f" the rails 0 .. {top:.4g} V, at the end of the transient: a false state", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
