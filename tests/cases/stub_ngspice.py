#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# stub_ngspice.py  stand-in for ngspice in the trim search tests
# ---------------------------------------------------------------------------
"""Reads the deck as ngspice would for temperature and supply (the last .temp
and .param vdd lines win), prints what ngspice and the search deck print, and
writes the files that the deck writes: 16 code means (90 + 1.4 nA a code, or
the 16 values in nA of STUB_MEANS), the working state and listing of
tests/cases. A trimmed run (the func deck) prints imean_na, the mean of the
code that its last t0..t3 parameters set. For the temperature sweep it writes
a mean of 100 nA (with STUB_MEANS, the set code's mean, sloped by STUB_TC_PPM
about 35 C) and the working state at each temperature of the deck's loop;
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
means = [float(word) for word in os.environ["STUB_MEANS"].split()] if "STUB_MEANS" in os.environ \
    else [90 + 1.4 * code for code in range(16)]
Path("codes.txt").write_text("code imean\n" + "".join(f"{code} {mean * 1e-9:G}\n" for code, mean in enumerate(means)))

# the code set by the deck's last value of each trim parameter
bits = {}
for line in re.findall(r"(?m)^\.param\b.*$", deck):
    bits.update({int(bit): int(value) for bit, value in re.findall(r"\bt([0-3])\s*=\s*([01])\b", line)})
code = sum(value << bit for bit, value in bits.items())
if re.search(r"(?m)^print imean_na\b", deck) and len(bits) == 4:
    print(f"imean_na = {means[code]:e}")

sweep = re.search(r"(?m)^foreach hb_temp\s+(.*)$", deck)
if sweep:
    temps = sweep[1].split()
    slope = 1e-6 * float(os.environ.get("STUB_TC_PPM", "0"))
    level = means[code] if "STUB_MEANS" in os.environ else 100.0
    Path("temps.txt").write_text("temp imean\n" + "".join(f"{temp} {1e-9 * level * (1 + slope * (float(temp) - 35)):G}\n"
                                                          for temp in temps))
    state = (CASES / "state_working.raw").read_text()
    for temp in temps:
        if temp == os.environ.get("STUB_LOST_TEMP"):
            continue
        text = state.replace("\t4.000000000000000e-02", "\t-9.900000000000000e-01") \
            if temp == os.environ.get("STUB_FALSE_TEMP") else state
        Path(f"hb_state_{temp}.raw").write_text(text)
