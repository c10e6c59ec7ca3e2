# ---------------------------------------------------------------------------
# fit.py  model parameters from the block simulations
# ---------------------------------------------------------------------------
"""Fits of the circuit parameters to the core and sum block runs.

The core run gives V(SP) = IP*RP and V(VX) = VGS5 at each temperature and
supply, and the reference segment's resistance. The sum run feeds hb_sum
from stand-in diodes at three pairs of rail currents (nominal, IC at 80%, IP
at 80%), which separates the PTAT and CTAT leg gains, and gives the output's
gain against ISUM.
"""

import numpy as np

from . import circuit

SUM_CASES = ("nominal", "ctat_low", "ptat_low")
CASE_SCALE = {"nominal": (1.0, 1.0), "ctat_low": (1.0, 0.8), "ptat_low": (0.8, 1.0)}


class FitError(Exception):
    pass


def _temperature_fit(temps, values, order):
    temps, values = np.asarray(temps, dtype=float), np.asarray(values, dtype=float)
    if temps.size < order + 2 or np.unique(temps).size < order + 2:
        raise FitError(f"a fit of order {order} needs {order + 2} temperatures or more, got {temps.size}")
    if not np.all(np.isfinite(values)):
        raise FitError("a fitted value is not finite")
    coefficients = np.polyfit(temps - circuit.FIT_TEMP, values, order)[::-1]
    residual = values - np.polyval(coefficients[::-1], temps - circuit.FIT_TEMP)
    return list(coefficients) + [0.0] * (3 - len(coefficients)), float(np.max(np.abs(residual)))


def _supply_slope(supplies, values):
    supplies, values = np.asarray(supplies, dtype=float), np.asarray(values, dtype=float)
    if np.unique(supplies).size < 2:
        raise FitError("a supply slope needs two supplies or more")
    return float(np.polyfit(supplies, values, 1)[0])


def linear(temps, values, supplies, supply_values, order=1):
    """A circuit.Linear from values over temperature (at the fit supply) and over supply (at 27 C)."""
    (p0, t1, t2), residual = _temperature_fit(temps, values, order)
    return circuit.Linear(p0, t1, t2, _supply_slope(supplies, supply_values)), residual


def split(rows, vdd_fit):
    """Rows at the fit supply (over temperature) and at 27 C (over supply)."""
    over_temp = [row for row in rows if abs(row["vdd"] - vdd_fit) < 1e-6]
    over_vdd = [row for row in rows if abs(row["temp"] - circuit.FIT_TEMP) < 1e-6]
    if not over_temp or not over_vdd:
        raise FitError(f"no rows at {vdd_fit:g} V or at {circuit.FIT_TEMP:g} C")
    return over_temp, over_vdd


def core(rows, vdd_fit):
    """kp and VGS5 from the core run's rows (temp, vdd, sp, vx)."""
    over_temp, over_vdd = split(rows, vdd_fit)

    def kp(row):
        return row["sp"] / float(circuit.thermal_voltage(row["temp"]))
    kp_fit, kp_residual = linear([r["temp"] for r in over_temp], [kp(r) for r in over_temp],
                                 [r["vdd"] for r in over_vdd], [kp(r) for r in over_vdd], order=1)
    vgs_fit, vgs_residual = linear([r["temp"] for r in over_temp], [r["vx"] for r in over_temp],
                                   [r["vdd"] for r in over_vdd], [r["vx"] for r in over_vdd], order=2)
    return kp_fit, vgs_fit, {"kp": kp_residual, "vgs5": vgs_residual}


def gains(cases, code):
    """gP, gC from ISUM at the three cases of one point, least squares.

    cases maps a case name to (ip, ic, isum): the diode currents fed in and
    the ISUM read. ISUM = units * (gP*ip/20 + gC*ic/12).
    """
    if set(cases) != set(SUM_CASES):
        raise FitError(f"the sum run needs the cases {SUM_CASES}, got {sorted(cases)}")
    units = circuit.leg_units(code)
    matrix = np.array([[units * cases[name][0] / circuit.PTAT_DIODE, units * cases[name][1] / circuit.CTAT_DIODE]
                       for name in SUM_CASES])
    isum = np.array([cases[name][2] for name in SUM_CASES])
    if not np.all(np.isfinite(matrix)) or not np.all(np.isfinite(isum)) or np.any(isum <= 0):
        raise FitError("a sum run read no positive ISUM")
    solution, *_ = np.linalg.lstsq(matrix, isum, rcond=None)
    residual = float(np.max(np.abs(matrix @ solution - isum) / isum))
    return float(solution[0]), float(solution[1]), residual


def sum_dist(rows, code, vdd_fit):
    """gP, gC and gD from the sum run's rows (temp, vdd, case, ip, ic, isum, imean)."""
    points = {}
    for row in rows:
        points.setdefault((row["temp"], row["vdd"]), {})[row["case"]] = row
    fitted, residual = [], 0.0
    for (temp, vdd), cases in sorted(points.items()):
        gain_p, gain_c, error = gains({name: (row["ip"], row["ic"], row["isum"]) for name, row in cases.items()}, code)
        nominal = cases["nominal"]
        gain_d = nominal["imean"] / (nominal["isum"] * circuit.OUTPUT_UNITS / circuit.MASTER_UNITS)
        fitted.append({"temp": temp, "vdd": vdd, "gain_p": gain_p, "gain_c": gain_c, "gain_d": gain_d})
        residual = max(residual, error)
    over_temp, over_vdd = split(fitted, vdd_fit)
    result = {}
    for name in ("gain_p", "gain_c", "gain_d"):
        result[name], _ = linear([r["temp"] for r in over_temp], [r[name] for r in over_temp],
                                 [r["vdd"] for r in over_vdd], [r[name] for r in over_vdd], order=1)
    return result, {"sum_cases": residual}, fitted


def build(core_rows, sum_rows, code, vdd_fit, rp27, rc27, tc1, tc2):
    kp, vgs5, residuals = core(core_rows, vdd_fit)
    mirror, sum_residual, _ = sum_dist(sum_rows, code, vdd_fit)
    model = circuit.Model(kp=kp, vgs5=vgs5, rp27=rp27, rc27=rc27, tc1=tc1, tc2=tc2, vdd_fit=vdd_fit, **mirror)
    return model, residuals | sum_residual
