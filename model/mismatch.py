# ---------------------------------------------------------------------------
# mismatch.py  Pelgrom coefficients and the macro's mismatch figures
# ---------------------------------------------------------------------------
"""Mismatch of the macro from the kit's per-device draws.

Each device group of the mismatch run is a set of copies at one bias: unit
pfets and distribution nfets as mirror copies (their currents spread),
core nfets and MN5 units as diodes on sinks of their own (their VGS spread),
res_xhigh_po segments at one voltage (their currents spread). The spread of
copies is one device's sigma; Pelgrom's coefficient is that of a pair,
A = sqrt(2) * sigma * sqrt(W*L).

The macro's figures, with eps the relative error of one unit current:
    IP:   dIP/IP = dVT(MN1-MN2)/(kp*UT) + eps(MP1:MP2)/kp + dRP/RP
    IC:   dIC/IC = dVT(MN5)/VGS5 + n*UT*eps(MP5:MP2)/VGS5 + dRC/RC
    legs: eps of (27+code) units against their diode's units, per rail
    dist: eps of an output's units against the master's
"""

import math

import numpy as np

from . import circuit

SLOPE_FACTOR = 1.3          # weak-inversion n of MN5, used only for the small MP5:MP2 term
GROUPS = {                  # name: (device, W, L, what spreads)
    "pfet_unit_ptat": ("pfet", 2.0, 5.0, "current"),
    "pfet_unit_ctat": ("pfet", 2.0, 5.0, "current"),
    "nfet_dist": ("nfet", 1.0, 20.0, "current"),
    "nfet_core": ("nfet", 4.0, 4.0, "vgs"),
    "nfet_mn5": ("nfet", 16.0, 2.0, "vgs"),
    "res_segment": ("res", 0.35, 51.7, "current"),
}
MIN_COPIES = 16
MN2_UNITS = 8
MN5_UNITS = 4
MP5_UNITS = 10
RP_SEGMENTS = 6
RC_SEGMENTS = 15


class MismatchError(Exception):
    pass


def spread(values, what):
    """One device's sigma: relative for currents, in volts for VGS."""
    values = np.asarray(values, dtype=float)
    if values.size < MIN_COPIES or not np.all(np.isfinite(values)):
        raise MismatchError(f"a mismatch group needs {MIN_COPIES} finite copies, got {values.size}")
    if what == "current":
        mean = np.mean(np.abs(values))
        if mean <= 0:
            raise MismatchError("a mismatch group carries no current")
        sigma = float(np.std(np.abs(values), ddof=1) / mean)
    elif what == "vgs":
        sigma = float(np.std(values, ddof=1))
    else:
        raise MismatchError(f"unknown spread {what}")
    if not sigma > 1e-9:
        raise MismatchError("a mismatch group shows no spread: the kit's mismatch draws are off")
    return sigma


def pelgrom(sigma, width, length):
    """Pair coefficient A = sqrt(2) * sigma * sqrt(W*L), sigma in the group's own unit."""
    return math.sqrt(2) * sigma * math.sqrt(width * length)


def figures(sigmas, model, code, temp_c=circuit.TNOM, vdd=None):
    """The macro's mismatch figures (percent) from one-device sigmas.

    sigmas holds each group's one-device sigma; model gives the working
    values (kp, UT, VGS5, the PTAT share) at temp_c.
    """
    missing = set(GROUPS) - set(sigmas)
    if missing:
        raise MismatchError(f"no sigma for {sorted(missing)}")
    vdd = model.vdd_fit if vdd is None else vdd
    ut = float(circuit.thermal_voltage(temp_c))
    kp = float(model.kp(temp_c, vdd, model.vdd_fit))
    vgs5 = float(model.vgs5(temp_c, vdd, model.vdd_fit))
    units = circuit.leg_units(code)
    sp, sc, sd = sigmas["pfet_unit_ptat"], sigmas["pfet_unit_ctat"], sigmas["nfet_dist"]

    ip = math.hypot(sigmas["nfet_core"] * math.sqrt(1 + 1 / MN2_UNITS) / (kp * ut),
                    sp * math.sqrt(2 / circuit.PTAT_DIODE) / kp,
                    sigmas["res_segment"] / math.sqrt(RP_SEGMENTS))
    ic = math.hypot(sigmas["nfet_mn5"] / math.sqrt(MN5_UNITS) / vgs5,
                    SLOPE_FACTOR * ut * sp * math.sqrt(1 / MP5_UNITS + 1 / circuit.PTAT_DIODE) / vgs5,
                    sigmas["res_segment"] / math.sqrt(RC_SEGMENTS))
    legs_p = sp * math.sqrt(1 / circuit.PTAT_DIODE + 1 / units)
    legs_c = sc * math.sqrt(1 / circuit.CTAT_DIODE + 1 / units)
    dist = sd * math.sqrt(1 / circuit.MASTER_UNITS + 1 / (8 * circuit.OUTPUT_UNITS))
    share = float(model.ptat_share(temp_c, vdd))
    mean = math.sqrt((share * math.hypot(ip, legs_p)) ** 2 + ((1 - share) * math.hypot(ic, legs_c)) ** 2 + dist ** 2)

    unit_p, unit_c = (float(value) for value in model.unit_currents(temp_c, vdd))
    step = math.sqrt(15) * math.hypot(unit_p * sp, unit_c * sc) / (unit_p + unit_c)
    nominal_step = 1 / units
    return {
        "sigma_out_pct": 100 * sd * math.sqrt(2 / circuit.OUTPUT_UNITS),
        "sigma_mean_pct": 100 * mean,
        "sigma_ip_pct": 100 * ip,
        "sigma_ic_pct": 100 * ic,
        "sigma_trimmed_pct": 100 * nominal_step / math.sqrt(12),
        "sigma_step78_pct": 100 * step,
    }
