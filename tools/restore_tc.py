#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# restore_tc.py  res_xhigh_po body TC that ngspice drops
# ---------------------------------------------------------------------------
"""Print the ngspice commands that put tc1 and tc2 back on every res_xhigh_po body.

ngspice turns the kit's res_xhigh_po body into a B-source (b.<path>.brbody) and loses the
body's temperature coefficient. A deck writes `listing e` to a file and runs

    listing e > hb_listing.txt
    setcs hb_restore = $ROOT/tools/restore_tc.py
    set hb_tc = ( `python3 $hb_restore hb_listing.txt run.sp` )
    foreach hb_cmd ...   (see benches/restore_tc.inc)

The script reads the expanded listing for the bodies and the deck (or its header) for the
kit's resistor corner, and prints one word list: tc1, tc2, dtemp, then every body's name. Every
body must come with its two heads and every head pair with its body, so a listing that lost
some lines is refused. When it finds no body, no corner, a body without its heads, or cannot
read a file, it prints a name that ngspice cannot alter, so the run stops with an error
instead of going on at a flat resistor.

The kit states the body's TC about tnom = 25 C. A B-source takes its TC about 27 C whatever
the circuit's tnom (ngspice's ASRCload uses 300.15 K), so its factor is
1 + tc1*d + tc2*d^2 with d = T + dtemp - 27; dtemp = 27 - 25 makes d = T - 25 exactly, at
every temperature, where tc1 and tc2 refitted about 27 C could not move the 25 C level.

The same listing gives the resistor strings of the core: `string_units` walks a series string
of segments from one net to another and returns its resistance in units of a reference
segment, from the nominal body values that the kit's expansion writes into each body.
"""

import os
import re
import sys
from pathlib import Path

# Kit model text (models_resistors.spice): tc1 = -1.47e-3 - 5e-7*Rs, tc2 = 2.7e-6
TC1_OFFSET = -1.47e-3
TC1_SLOPE = -5e-7
TC2 = 2.7e-6
KIT_TNOM = 25.0            # C, the body model's tnom
ASRC_TNOM = 27.0           # C, the B-source's fixed TC reference
DTEMP = ASRC_TNOM - KIT_TNOM

BODY = re.compile(r"^\s*(?:\d+\s*:\s*)?(b\.\S+\.brbody)\s", re.M | re.I)
SEGMENT_BODY = re.compile(r"^\s*(?:\d+\s*:\s*)?b\.(\S+)\.brbody\s+(\S+)\s+(\S+)(.*)$", re.M | re.I)
SEGMENT_HEAD = re.compile(r"^\s*(?:\d+\s*:\s*)?r\.(\S+)\.rend([12])\s+(\S+)\s+(\S+)", re.M | re.I)
NOMINAL = re.compile(r"i\s*=\s*v\([^)]*\)\s*/\s*\(\s*\(\s*\(\s*([-+\d.eE]+)\s*\)")
RES_FILE = re.compile(r"""^\s*\.include\s+['"]?(\S*parameters_res_(?:nom|low|high)\.spice)""", re.M | re.I)
LIB_CALL = re.compile(r"""^\s*\.lib\s+['"]?(\S+?)['"]?\s+(\w+)\s*$""", re.M | re.I)
RS_PARAM = re.compile(r"sw_sky130_fd_pr__res_xhigh_po_rs\s*=\s*\{\s*([-+\d.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+\d.eE]+)\s*\}")
FAIL_NAME = "error_no_res_xhigh_po_tc_restored"
KIT_LIBRARY = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"


class RestoreError(Exception):
    pass


def bodies(listing_text):
    names = list(dict.fromkeys(name.lower() for name in BODY.findall(listing_text)))
    if not names:
        raise RestoreError("no res_xhigh_po body (b.*.brbody) in the listing")
    segments(listing_text)
    return names


# ---- segments and strings ------------------------------------------------------

def segments(listing_text):
    """Each res_xhigh_po segment of the listing: its body's nets, its two outer nets, its heads'
    nets in their listed order, and its nominal body value.

    Every body needs its two heads (r.*.rend1, rend2) and every head its body: a listing
    that lost lines fails here.
    """
    found = {}
    for prefix, top, bottom, rest in SEGMENT_BODY.findall(listing_text):
        nominal = NOMINAL.search(rest)
        found[prefix.lower()] = {"body": (top.lower(), bottom.lower()),
                                 "nominal": float(nominal[1]) if nominal else None}
    heads = {}
    for prefix, end, first, second in SEGMENT_HEAD.findall(listing_text):
        heads.setdefault(prefix.lower(), {})[end] = (first.lower(), second.lower())
    headless = sorted(set(found) - {name for name, ends in heads.items() if len(ends) == 2})
    bodiless = sorted(set(heads) - set(found))
    if headless or bodiless:
        raise RestoreError(f"{len(found)} bodies against {sum(len(ends) for ends in heads.values())} heads in the listing"
                           f" (no heads: {headless[:3]}, no body: {bodiless[:3]}): the listing is not whole")
    for prefix, segment in found.items():
        inner = set(segment["body"])
        ends = []
        for end in ("1", "2"):
            outer = [net for net in heads[prefix][end] if net not in inner]
            if len(outer) != 1:
                raise RestoreError(f"head rend{end} of {prefix} does not join its body to one outer net")
            ends.append(outer[0])
        segment["ends"] = tuple(ends)
        segment["heads"] = dict(heads[prefix])
    return found


def string_units(listing_text, top, reference, bottom="0"):
    """(units, count): a series string of segments from net top to net bottom, its
    resistance in units of the reference segment and its number of segments.

    The string must be a plain chain: no branch, no dead end, no loop.
    """
    found = segments(listing_text)
    top, bottom, reference = top.lower(), bottom.lower(), reference.lower()
    if reference not in found or not found[reference]["nominal"]:
        raise RestoreError(f"no nominal value for the reference segment {reference} in the listing")
    at = {}
    for prefix, segment in found.items():
        if prefix == reference or segment["ends"][0] == segment["ends"][1]:
            continue
        for net in segment["ends"]:
            at.setdefault(net, []).append(prefix)
    chain, net, came = [], top, None
    while net != bottom:
        onward = [prefix for prefix in at.get(net, []) if prefix != came]
        if len(onward) != 1:
            raise RestoreError(f"the string from {top} to {bottom} is not a plain series chain at net {net}"
                               f" ({len(at.get(net, []))} segments meet there)")
        came = onward[0]
        if came in chain:
            raise RestoreError(f"the string from {top} closes on itself at {came}")
        chain.append(came)
        first, second = found[came]["ends"]
        net = second if first == net else first
    nominals = [found[prefix]["nominal"] for prefix in chain]
    if None in nominals:
        raise RestoreError(f"a segment of the string from {top} has no nominal body value in the listing")
    return sum(nominals) / found[reference]["nominal"], len(chain)


def _library_section(path, section):
    text = Path(path).read_text(errors="replace")
    match = re.search(rf"(?ims)^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl", text)
    if not match:
        raise RestoreError(f"no section {section} in {path}")
    found = RES_FILE.findall(match[1])
    return [str(Path(path).parent / name) for name in found]


def resistor_files(deck_texts):
    found = []
    for text in deck_texts:
        found += [os.path.expandvars(name) for name in RES_FILE.findall(text)]
        for path, section in LIB_CALL.findall(text):
            if path.endswith("sky130.lib.spice"):
                found += _library_section(os.path.expandvars(path), section)
    found = list(dict.fromkeys(found))
    if len(found) != 1:
        raise RestoreError(f"expected one resistor corner file in the deck, found {len(found)}")
    return found[0]


def sheet_resistance(parameter_file, corner_factor=1.0):
    match = RS_PARAM.search(Path(parameter_file).read_text(errors="replace"))
    if not match:
        raise RestoreError(f"no res_xhigh_po sheet resistance in {parameter_file}")
    return float(match[1]) + corner_factor * float(match[2])


def coefficients(rs):
    return TC1_OFFSET + TC1_SLOPE * rs, TC2


def deck_text(source):
    """A deck or header file, or a bare section name of the kit's library (tt, ss_mm, ...)."""
    source = str(source)
    if re.fullmatch(r"(tt|ss|ff|sf|fs|ll|hh|hl|lh)(_mm)?", source):
        return f".lib {KIT_LIBRARY} {source}"
    return Path(source).read_text(errors="replace")


def words(listing, decks):
    names = bodies(Path(listing).read_text(errors="replace"))
    rs = sheet_resistance(resistor_files([deck_text(deck) for deck in decks]))
    tc1, tc2 = coefficients(rs)
    return [f"{tc1:.6e}", f"{tc2:.6e}", f"{DTEMP:.6e}", *names]


def main(argv):
    if len(argv) < 3:
        print(f"0 0 0 {FAIL_NAME}")
        print("Error: usage: restore_tc.py LISTING DECK|SECTION [...]", file=sys.stderr)
        return 2
    try:
        print(" ".join(words(argv[1], argv[2:])))
        return 0
    except (RestoreError, OSError) as error:
        print(f"0 0 0 {FAIL_NAME}")
        print(f"Error: restore_tc: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
