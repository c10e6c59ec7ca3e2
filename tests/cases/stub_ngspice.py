#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# stub_ngspice.py  stand-in for ngspice in the trim search tests
# ---------------------------------------------------------------------------
"""Reads the deck as ngspice would for temperature and supply (the last .temp
and .param vdd lines win), prints what ngspice and the search deck print, and
writes the files that the deck writes: 16 code means (90 + 1.4 nA a code), the
working state and listing of tests/cases. For the temperature sweep it writes
a mean of 100 nA and the working state at each temperature of the deck's loop;
STUB_FALSE_TEMP names one whose state has VX at -0.99 V, STUB_LOST_TEMP one
whose state file is not written."""

import os
import re
import shutil
import sys
from pathlib import Path

CASES = Path(__file__).resolve().parent

deck = Path(sys.argv[-1]).read_text()
temp = float(re.findall(r"(?m)^\.temp\s+(\S+)", deck)[-1])
vdd = float(re.findall(r"(?m)^\.param\s+vdd\s*=\s*(\S+)", deck)[-1])

shutil.copy(CASES / "listing_core.txt", "hb_listing.txt")
if re.search(r"(?m)^write hb_state\.raw", deck):
    shutil.copy(CASES / "state_working.raw", "hb_state.raw")
print(f"Doing analysis at TEMP = {temp:f} and TNOM = 27.000000")
if re.search(r"(?m)^print sim_temp_c sim_vdd_v", deck):
    print(f"sim_temp_c = {temp:e}")
    print(f"sim_vdd_v = {vdd:e}")
print(f"Doing analysis at TEMP = {temp:f} and TNOM = 27.000000")
Path("codes.txt").write_text("code imean\n" + "".join(f"{code} {(90 + 1.4 * code) * 1e-9:e}\n" for code in range(16)))

sweep = re.search(r"(?m)^foreach hb_temp\s+(.*)$", deck)
if sweep:
    temps = sweep[1].split()
    Path("temps.txt").write_text("temp imean\n" + "".join(f"{temp} 1e-07\n" for temp in temps))
    state = (CASES / "state_working.raw").read_text()
    for temp in temps:
        if temp == os.environ.get("STUB_LOST_TEMP"):
            continue
        text = state.replace("\t4.000000000000000e-02", "\t-9.900000000000000e-01") \
            if temp == os.environ.get("STUB_FALSE_TEMP") else state
        Path(f"hb_state_{temp}.raw").write_text(text)
