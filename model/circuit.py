# ---------------------------------------------------------------------------
# circuit.py  hopbias output current from its circuit equations
# ---------------------------------------------------------------------------
"""The macro's mean output current as the circuit sets it.

    IP(T)   = kp(T) * UT(T) / RP(T)            beta-multiplier, kp = IP*RP/UT
    IC(T)   = VGS5(T) / RC(T)                  VGS-over-R branch
    R(T)    = R27 * r(T) / r(27),  r(T) = 1 + tc1*(T-25) + tc2*(T-25)^2
    ISUM    = (27 + code) * (gP*IP/20 + gC*IC/12)
    IOUT    = gD * ISUM * 2/4

An ideal beta-multiplier in weak inversion with its K = 8 has kp = ln 8; the
kit's devices give about 2.6, so kp is taken from simulation. gP and gC are
the sum legs' mirror gains against the core's diodes, gD the output's gain
against the distribution master, all near 1. Each parameter may move with
supply, linearly about the supply it was fitted at. Parameters are fitted, and
the macro trimmed, at 27 C; the kit states the resistor body's TC about 25 C,
and the strings are known by their value at 27 C.
"""

import math
from dataclasses import dataclass, field, replace

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
FIT_TEMP = 27.0            # C; fit and trim temperature
RES_TNOM = 25.0            # C; the kit's reference for the body TC

# unit counts
PTAT_DIODE = 20            # MP2, unit pfets on VBPP
CTAT_DIODE = 12            # MP6, unit pfets on VBPC
BASE_UNITS = 27            # base leg, on each rail
TRIM_UNITS = (1, 2, 4, 8)  # legs switched by TRIM0..TRIM3, on each rail
MASTER_UNITS = 8           # hb_dist master
OUTPUT_UNITS = 4           # each output
CODES = range(16)


def thermal_voltage(temp_c):
    return BOLTZMANN * (np.asarray(temp_c, dtype=float) + KELVIN) / CHARGE


def leg_units(code):
    """Units on each rail that the code connects to ISUM."""
    if code not in CODES:
        raise ValueError(f"trim code {code} is not 0 to 15")
    return BASE_UNITS + sum(units for bit, units in enumerate(TRIM_UNITS) if code >> bit & 1)


def resistance(r27, tc1, tc2, temp_c):
    """A resistor of r27 at 27 C at temp_c, its TC taken about the kit's 25 C."""
    def factor(temp):
        delta = np.asarray(temp, dtype=float) - RES_TNOM
        return 1 + tc1 * delta + tc2 * delta ** 2
    return r27 * factor(temp_c) / factor(FIT_TEMP)


@dataclass(frozen=True)
class Linear:
    """A parameter about 27 C and the fit supply: p0 + t1*dT + t2*dT^2 + v1*dV."""
    p0: float
    t1: float = 0.0
    t2: float = 0.0
    v1: float = 0.0

    def __call__(self, temp_c, vdd, vdd_fit):
        delta = np.asarray(temp_c, dtype=float) - FIT_TEMP
        return self.p0 + self.t1 * delta + self.t2 * delta ** 2 + self.v1 * (np.asarray(vdd, dtype=float) - vdd_fit)


@dataclass(frozen=True)
class Model:
    kp: Linear                 # IP*RP/UT
    vgs5: Linear               # V
    gain_p: Linear             # sum leg against PTAT diode
    gain_c: Linear             # sum leg against CTAT diode
    gain_d: Linear             # output against master
    rp27: float                # ohm, whole RP string at 27 C
    rc27: float                # ohm, whole RC string at 27 C
    tc1: float
    tc2: float
    vdd_fit: float = 1.8
    units: dict = field(default_factory=lambda: {"ptat_diode": PTAT_DIODE, "ctat_diode": CTAT_DIODE,
                                                 "master": MASTER_UNITS, "output": OUTPUT_UNITS})

    def ip(self, temp_c, vdd):
        rp = resistance(self.rp27, self.tc1, self.tc2, temp_c)
        return self.kp(temp_c, vdd, self.vdd_fit) * thermal_voltage(temp_c) / rp

    def ic(self, temp_c, vdd):
        rc = resistance(self.rc27, self.tc1, self.tc2, temp_c)
        return self.vgs5(temp_c, vdd, self.vdd_fit) / rc

    def unit_currents(self, temp_c, vdd):
        """Leg unit currents (A) on each rail: PTAT, CTAT."""
        unit_p = self.gain_p(temp_c, vdd, self.vdd_fit) * self.ip(temp_c, vdd) / self.units["ptat_diode"]
        unit_c = self.gain_c(temp_c, vdd, self.vdd_fit) * self.ic(temp_c, vdd) / self.units["ctat_diode"]
        return unit_p, unit_c

    def isum(self, code, temp_c, vdd):
        unit_p, unit_c = self.unit_currents(temp_c, vdd)
        return leg_units(code) * (unit_p + unit_c)

    def iout(self, code, temp_c, vdd):
        ratio = self.units["output"] / self.units["master"]
        return self.gain_d(temp_c, vdd, self.vdd_fit) * ratio * self.isum(code, temp_c, vdd)

    def ptat_share(self, temp_c=FIT_TEMP, vdd=None):
        unit_p, unit_c = self.unit_currents(temp_c, self.vdd_fit if vdd is None else vdd)
        return unit_p / (unit_p + unit_c)

    def code_table(self, temp_c=FIT_TEMP, vdd=1.8):
        return np.array([self.iout(code, temp_c, vdd) for code in CODES])

    def with_units(self, **units):
        return replace(self, units={**self.units, **units})


# ---- trim and drift -----------------------------------------------------------

def choose_code(means, target):
    """The code whose mean lies nearest the target; the lower code on a tie."""
    means = list(means)
    if len(means) != 16 or not all(math.isfinite(value) for value in means):
        raise ValueError("a code table needs 16 finite means")
    return min(CODES, key=lambda code: (abs(means[code] - target), code))


def trim(model, target, temp_c=FIT_TEMP, vdd=1.8):
    """The code a 27 C, 1.8 V trim picks, as production does it."""
    return choose_code(model.code_table(temp_c, vdd), target)


def box_tc_ppm(temps, values):
    """(max - min) / (mean * temperature span), in ppm/C."""
    temps, values = np.asarray(temps, dtype=float), np.asarray(values, dtype=float)
    if temps.size < 2 or temps.size != values.size or np.ptp(temps) <= 0:
        raise ValueError("a box TC needs two or more temperatures and as many values")
    return 1e6 * np.ptp(values) / (np.mean(values) * np.ptp(temps))


def first_order_null(tc_ptat, tc_ctat):
    """PTAT share of the sum that nulls the first-order TC: w*tcP + (1-w)*tcC = 0."""
    if tc_ptat <= 0 or tc_ctat >= 0:
        raise ValueError("the PTAT part needs a positive and the CTAT part a negative TC")
    return -tc_ctat / (tc_ptat - tc_ctat)
