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
FIGURE_LABELS = (
    ("sigma_out_pct", "output to output, sigma of a difference (%)"),
    ("sigma_mean_pct", "untrimmed mean (%)"),
    ("sigma_trimmed_pct", "trimmed mean at 27 C, quantisation (%)"),
    ("sigma_step78_pct", "7-to-8 step, as a share of one step (%)"),
)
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


def sources(sigmas):
    """One-sigma error of each mismatch source of the macro, in the order a die draws them.

    dvt_core and dvt_mn5 are offsets in volts (they act through kp*UT and VGS5),
    mirror_mn5 is in units of UT (it acts as n*UT*eps on VGS5), units_p and
    units_c are one leg unit's relative error; the rest are relative errors.
    """
    missing = set(GROUPS) - set(sigmas)
    if missing:
        raise MismatchError(f"no sigma for {sorted(missing)}")
    sp, sc = sigmas["pfet_unit_ptat"], sigmas["pfet_unit_ctat"]
    return {
        "dvt_core": sigmas["nfet_core"] * math.sqrt(1 + 1 / MN2_UNITS),
        "mirror_core": sp * math.sqrt(2 / circuit.PTAT_DIODE),
        "rp": sigmas["res_segment"] / math.sqrt(RP_SEGMENTS),
        "dvt_mn5": sigmas["nfet_mn5"] / math.sqrt(MN5_UNITS),
        "mirror_mn5": SLOPE_FACTOR * sp * math.sqrt(1 / MP5_UNITS + 1 / circuit.PTAT_DIODE),
        "rc": sigmas["res_segment"] / math.sqrt(RC_SEGMENTS),
        "diode_p": sp / math.sqrt(circuit.PTAT_DIODE),
        "diode_c": sc / math.sqrt(circuit.CTAT_DIODE),
        "units_p": sp,
        "units_c": sc,
        "dist": sigmas["nfet_dist"] * math.sqrt(1 / circuit.MASTER_UNITS + 1 / (8 * circuit.OUTPUT_UNITS)),
    }


def figures(sigmas, model, code, temp_c=circuit.FIT_TEMP, vdd=None):
    """The macro's mismatch figures (percent) from one-device sigmas.

    sigmas holds each group's one-device sigma; model gives the working
    values (kp, UT, VGS5, the PTAT share) at temp_c.
    """
    error = sources(sigmas)
    vdd = model.vdd_fit if vdd is None else vdd
    ut = float(circuit.thermal_voltage(temp_c))
    kp = float(model.kp(temp_c, vdd, model.vdd_fit))
    vgs5 = float(model.vgs5(temp_c, vdd, model.vdd_fit))
    units = circuit.leg_units(code)
    sp, sc = error["units_p"], error["units_c"]

    ip = math.hypot(error["dvt_core"] / (kp * ut), error["mirror_core"] / kp, error["rp"])
    ic = math.hypot(error["dvt_mn5"] / vgs5, error["mirror_mn5"] * ut / vgs5, error["rc"])
    legs_p = math.hypot(error["diode_p"], sp / math.sqrt(units))
    legs_c = math.hypot(error["diode_c"], sc / math.sqrt(units))
    share = float(model.ptat_share(temp_c, vdd))
    mean = math.sqrt((share * math.hypot(ip, legs_p)) ** 2 + ((1 - share) * math.hypot(ic, legs_c)) ** 2
                     + error["dist"] ** 2)

    unit_p, unit_c = (float(value) for value in model.unit_currents(temp_c, vdd))
    step = math.sqrt(15) * math.hypot(unit_p * sp, unit_c * sc) / (unit_p + unit_c)
    nominal_step = 1 / units
    return {
        "sigma_out_pct": 100 * sigmas["nfet_dist"] * math.sqrt(2 / circuit.OUTPUT_UNITS),
        "sigma_mean_pct": 100 * mean,
        "sigma_ip_pct": 100 * ip,
        "sigma_ic_pct": 100 * ic,
        "sigma_trimmed_pct": 100 * nominal_step / math.sqrt(12),
        "sigma_step78_pct": 100 * step,
    }
