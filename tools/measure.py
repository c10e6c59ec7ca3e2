#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# measure.py  figures computed from bench waveforms
# ---------------------------------------------------------------------------
"""Figures that ngspice's own measures do not give: settling of eight outputs
after a release, start-up error against a reference, trim reach and steps,
loop phase margin from two injections, box temperature coefficient, line
sensitivity. Each bench's post step calls `measure.py KIND FOLDER`, which reads
the files the deck wrote with wrdata and prints `name = number` lines.

Every bench that starts from an operating point writes that point with all
its nodes (hb_state*.raw), and mismatch, which starts from a supply ramp, its
reading window. The working-state check refuses either when a node lies
beyond a rail or the core carries under half its design current. The
core's currents are read from nets: IP = V(SP) / R(RP) and IC = V(VX) / R(RC),
with R from the bench's reference segment at the run's own corner and
temperature, scaled by the strings found in the simulated listing.

Any file that is missing, short or unreadable raises MeasureError, and the
command exits non-zero: a check that cannot run fails.
"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import restore_tc  # noqa: E402

BAND = 0.02                       # outputs within 2% of final
MIN_WINDOW = 50e-6                # a release counts as a wake-up case when PD then stays low this long
CHARGE_SPAN = 50e-6               # supply charge of a wake counted over this span after the release
DESIGN_NA = {"iout": 100.0, "ip": 25.0, "ic": 40.0}   # output, PTAT and CTAT design currents at tt
RAIL_MARGIN = 0.1                 # V beyond VSS or VDD that marks a false operating point
CORE = "xtop.xcore"               # hb_core in the benches
REFERENCE = "xhb_rref.x0"         # reference segment of benches/loads.inc
REFERENCE_NODE = "hb_rref"
REFERENCE_SOURCE = "vhb_rref"
LISTING = "hb_listing.txt"        # written by benches/restore_tc.inc in every run folder


class MeasureError(Exception):
    pass


def require_working_state(name, value_na, what=None):
    """A current under half its design value means the circuit sits off its working state."""
    design = DESIGN_NA[name]
    if not value_na >= 0.5 * design:
        raise MeasureError(f"{what or name} at {value_na:.1f} nA, under half of {design:g} nA: the operating point is not the working state")


# ---- input --------------------------------------------------------------------

def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds fewer than two rows")
    names = lines[0]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed number ({error})") from None
    if rows.shape[1] != len(names) or not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: {rows.shape[1]} columns under {len(names)} names, or a non-finite value")
    return {name.lower(): rows[:, k] for k, name in enumerate(names)}


def read_wrdata_single(path):
    """A file of one header line and one row, as echo writes it."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) != 2 or len(lines[0]) != len(lines[1]):
        raise MeasureError(f"{path} is not one header and one row")
    try:
        return {name.lower(): np.array([float(word)]) for name, word in zip(lines[0], lines[1])}
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed number ({error})") from None


def read_raw(path):
    """Vectors of a real ngspice raw file written as ascii (set filetype=ascii; write):
    one operating point, or the points of a transient's reading window.

    Returns {name: (kind, values)}, names in lower case, kind 'voltage' or 'current',
    values an array with one entry a point.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    header, k = {}, 0
    while k < len(lines) and lines[k].strip() != "Variables:":
        key, _, value = lines[k].partition(":")
        header[key.strip().lower()] = value.strip()
        k += 1
    try:
        count, points = int(header["no. variables"]), int(header["no. points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path} is not an ngspice ascii raw file") from None
    if points < 1 or header.get("flags") != "real":
        raise MeasureError(f"{path} holds {points} points, flags {header.get('flags')!r}: no real values")
    variables = [line.split() for line in lines[k + 1:k + 1 + count]]
    if len(variables) != count or any(len(words) != 3 for words in variables) or \
            len(lines) <= k + 1 + count or lines[k + 1 + count].strip() != "Values:":
        raise MeasureError(f"{path}: the variable list is cut or garbled")
    words = " ".join(lines[k + 2 + count:]).split()
    if len(words) != points * (count + 1):
        raise MeasureError(f"{path}: {len(words)} words for {points} points of {count} variables")
    table = np.array(words, dtype=object).reshape(points, count + 1)
    if list(table[:, 0]) != [str(point) for point in range(points)]:
        raise MeasureError(f"{path}: the points are not numbered 0 to {points - 1}")
    try:
        values = table[:, 1:].astype(float)
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed number ({error})") from None
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: a non-finite value")
    return {name.lower(): (kind.lower(), values[:, j]) for j, (_, name, kind) in enumerate(variables)}


def state_value(state, name, path="state"):
    """A vector's value at the last point."""
    if name not in state:
        raise MeasureError(f"{path} has no {name}")
    return float(state[name][1][-1])


def column(table, name, path="data"):
    if name not in table:
        raise MeasureError(f"{path} has no column {name}")
    return table[name]


def output_columns(table, count=8):
    return [column(table, f"i(vm{k})") for k in range(count)]


# ---- working state ----------------------------------------------------------------

def check_rails(state, margin=RAIL_MARGIN, path="state"):
    """Every node voltage within VSS - margin .. VDD + margin at every point;
    returns the lowest and highest node voltage."""
    if "v(vdd)" not in state:
        raise MeasureError(f"{path} has no v(vdd)")
    vdd = state["v(vdd)"][1]
    nodes = {name: values for name, (kind, values) in state.items() if kind == "voltage"}
    below = {name: float(np.max(-values)) for name, values in nodes.items()}
    above = {name: float(np.max(values - vdd)) for name, values in nodes.items()}
    low, high = max(below, key=below.get), max(above, key=above.get)
    for name, beyond in ((low, -nodes[low]), (high, nodes[high] - vdd)):
        if np.max(beyond) > margin:
            worst = float(nodes[name][np.argmax(beyond)])
            raise MeasureError(f"{path}: {name} at {worst:.4g} V lies beyond the rails 0 .. {float(np.max(vdd)):g} V:"
                               " a false operating point")
    return float(np.min(nodes[low])), float(np.max(nodes[high]))


def core_currents(values, listing_text, core=CORE):
    """IP and IC in amperes, from V(SP) and V(VX) over their strings' resistance.

    values holds v(CORE.sp), v(CORE.vx), and the reference segment's v(hb_rref) and
    i(vhb_rref); the strings' size in reference units comes from the listing.
    """
    def value(name):
        if name not in values:
            raise MeasureError(f"no {name} to read the core's currents from")
        return float(values[name])
    unit = value(f"v({REFERENCE_NODE})") / -value(f"i({REFERENCE_SOURCE})")
    if not (math.isfinite(unit) and unit > 0):
        raise MeasureError(f"reference segment reads {unit:g} ohm")
    currents = {}
    for name, net in (("ip", "sp"), ("ic", "vx")):
        try:
            units, count = restore_tc.string_units(listing_text, f"{core}.{net}", REFERENCE)
        except restore_tc.RestoreError as error:
            raise MeasureError(str(error)) from None
        currents[name] = value(f"v({core}.{net})") / (units * unit)
        currents[f"{name}_segments"] = count
    currents["unit_ohm"] = unit
    return currents


def read_listing(folder):
    path = Path(folder) / LISTING
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    return path.read_text(errors="replace")


def operating_point(folder, name="hb_state.raw", core=CORE, outputs=True):
    """Node range, core currents and mean output (nA) of one state file, checked.

    A block run without the macro's outputs (outputs=False) is checked on its
    rails and core currents alone.
    """
    path = Path(folder) / name
    state = read_raw(path)
    low, high = check_rails(state, path=path)
    currents = core_currents({key: values[-1] for key, (_, values) in state.items()}, read_listing(folder), core)
    point = {"low": low, "high": high, "ip_na": 1e9 * currents["ip"], "ic_na": 1e9 * currents["ic"],
             "ip_segments": currents["ip_segments"], "ic_segments": currents["ic_segments"],
             "unit_kohm": 1e-3 * currents["unit_ohm"]}
    require_working_state("ip", point["ip_na"], f"{name}: IP")
    require_working_state("ic", point["ic_na"], f"{name}: IC")
    if outputs:
        point["iout_na"] = 1e9 * float(np.mean([state_value(state, f"i(vm{k})", path) for k in range(8)]))
        require_working_state("iout", point["iout_na"], f"{name}: mean output")
    return point


def working_state(folder, names=("hb_state.raw",), core=CORE):
    """Check each operating point a bench started from; returns comment lines."""
    lines = []
    for name in names:
        point = operating_point(folder, name, core)
        lines.append(f"* {name}: nodes {point['low']:.3f} to {point['high']:.3f} V,"
                     f" IP {point['ip_na']:.2f} nA over {point['ip_segments']} segments,"
                     f" IC {point['ic_na']:.2f} nA over {point['ic_segments']}, outputs {point['iout_na']:.2f} nA,"
                     f" segment {point['unit_kohm']:.1f} kohm")
    return lines


# ---- settling -------------------------------------------------------------------

def settle_time(time, value, final, start, end, band=BAND):
    """Time from start until value stays within band of final, up to end.

    Returns (seconds, settled). When the value is outside the band at end, the
    result is the whole window and settled is False.
    """
    if final <= 0:
        raise MeasureError(f"final value {final:g} is not positive")
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no samples between {start:g} and {end:g} s")
    t, y = time[inside], value[inside]
    off = np.abs(y - final) > band * final
    if off[-1]:
        return end - start, False
    if not off.any():
        return 0.0, True
    last = np.flatnonzero(off)[-1]
    # interpolate the band crossing between the last sample outside and the next
    edge = final * (1 + band * np.sign(y[last] - final))
    t0, t1, y0, y1 = t[last], t[last + 1], y[last], y[last + 1]
    crossing = t0 if y1 == y0 else t0 + (edge - y0) * (t1 - t0) / (y1 - y0)
    return float(min(max(crossing, t0), t1) - start), True


def edges(time, level, threshold):
    """(rising, falling) crossing times of level through threshold."""
    above = level > threshold
    change = np.flatnonzero(above[1:] != above[:-1])
    rising = [float(time[k + 1]) for k in change if above[k + 1]]
    falling = [float(time[k + 1]) for k in change if not above[k + 1]]
    return rising, falling


def reference_finals(time, outputs, start, end):
    """Mean of each output over a settled window of the reference run, which must
    carry at least half the design current (its start is checked by working_state)."""
    window = (time >= start) & (time <= end)
    if np.count_nonzero(window) < 2:
        raise MeasureError("the reference window holds no samples")
    finals = [float(np.mean(y[window])) for y in outputs]
    require_working_state("iout", 1e9 * float(np.mean(finals)), "reference mean")
    return finals


def wake_times(time, pd, outputs, finals, threshold, min_window=MIN_WINDOW):
    """For each release of PD followed by at least min_window of PD low: the
    time until every output stays within BAND of its final value, and whether
    every output was settled at the window's end."""
    rising, falling = edges(time, pd, threshold)
    cases = []
    for release in falling:
        after = [t for t in rising if t > release]
        end = after[0] if after else float(time[-1])
        if end - release < min_window:
            continue
        results = [settle_time(time, y, final, release, end) for y, final in zip(outputs, finals)]
        cases.append((release, max(seconds for seconds, _ in results), all(done for _, done in results)))
    if not cases:
        raise MeasureError("no release of PD followed by a long enough low")
    return cases


def peak_ratio(time, outputs, finals, start):
    """Largest value of any output from `start` on, over that output's own final value."""
    after = time >= start
    if not np.any(after):
        raise MeasureError(f"no samples after {1e6 * start:.2f} us")
    return max(float(np.max(y[after])) / final for y, final in zip(outputs, finals))


def excess_charge(time, current, steady, start, span):
    """Charge that `current` carries beyond `steady` from `start` for `span`
    seconds; the samples must cover the whole window."""
    end = start + span
    if time[0] > start or time[-1] < end:
        raise MeasureError(f"the samples do not cover {1e6 * start:.2f} to {1e6 * end:.2f} us")
    grid = np.union1d(time[(time > start) & (time < end)], [start, end])
    return float(np.trapezoid(np.interp(grid, time, current) - steady, grid))


def startup_error(reference, readings):
    """Largest distance of any reading from its output's reference, in percent."""
    if len(reference) != len(readings) or not reference:
        raise MeasureError("reference and readings differ in length")
    return max(100.0 * abs(value - final) / final for value, final in zip(readings, reference))


# ---- trim -----------------------------------------------------------------------

def trim_figures(means):
    """Reach below and above mid-scale (mean of codes 7 and 8) and the largest step, in percent."""
    means = [float(value) for value in means]
    if len(means) != 16 or min(means) <= 0:
        raise MeasureError("trim needs 16 positive code means")
    mid = 0.5 * (means[7] + means[8])
    low = 100.0 * (1 - means[0] / mid)
    high = 100.0 * (means[15] / mid - 1)
    step = max(100.0 * abs(b - a) / mid for a, b in zip(means, means[1:]))
    return low, high, step


def choose_code(means, target):
    """The code whose mean lies nearest the target; the lower code on a tie."""
    if len(means) != 16:
        raise MeasureError("trim needs 16 code means")
    return int(min(range(16), key=lambda code: (abs(means[code] - target), code)))


# ---- loops ----------------------------------------------------------------------

def loop_file(path):
    """Return ratio and frequencies of a loop written by the stab deck."""
    table = read_wrdata(path)
    forward = column(table, "re_fwd", path) + 1j * column(table, "im_fwd", path)
    back = column(table, "re_back", path) + 1j * column(table, "im_back", path)
    return column(table, "frequency", path), loop_gain(forward, back)


def positive_loop_gain(gain):
    """Largest magnitude over frequency of a positive loop's gain (the return
    ratio's negative); it must be positive at the lowest frequency."""
    gain = -np.asarray(gain)
    if not np.real(gain[0]) > 0:
        raise MeasureError(f"loop gain {np.real(gain[0]):.3g} at the lowest frequency: not a positive loop")
    return float(np.max(np.abs(gain)))


def loop_gain(h_forward, h_back):
    """Return ratio of a unilateral two-node loop: the product of the two
    injected transfers, sign turned so that negative feedback is positive at DC."""
    return -np.asarray(h_forward) * np.asarray(h_back)


def phase_margin(freq, gain):
    """(crossover frequency, phase margin in degrees) of a return ratio that starts above 1."""
    freq, gain = np.asarray(freq), np.asarray(gain)
    magnitude = np.abs(gain)
    if np.real(gain[0]) <= 0:
        raise MeasureError("the return ratio is not positive at the lowest frequency: positive feedback")
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain {magnitude[0]:.3g} at {freq[0]:g} Hz: the loop does not cross 0 dB")
    below = np.flatnonzero(magnitude <= 1)
    if not below.size:
        raise MeasureError("the loop gain stays above 1 over the whole sweep")
    k = below[0]
    # log-linear interpolation of the crossing
    a, b = math.log(magnitude[k - 1]), math.log(magnitude[k])
    share = a / (a - b)
    crossover = math.exp(math.log(freq[k - 1]) + share * (math.log(freq[k]) - math.log(freq[k - 1])))
    phase = np.unwrap(np.angle(gain[: k + 1]))
    phase -= 2 * math.pi * round(phase[0] / (2 * math.pi))
    at = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return crossover, 180.0 + math.degrees(at)


# ---- temperature and supply -----------------------------------------------------------

def box_tc_ppm(temps, values):
    """Box-method temperature coefficient: (max - min) / (mean * span), in ppm/C."""
    temps, values = np.asarray(temps, float), np.asarray(values, float)
    if temps.size < 2 or temps.size != values.size or np.ptp(temps) <= 0 or np.min(values) <= 0:
        raise MeasureError("box TC needs two or more temperatures and positive values")
    return 1e6 * float(np.ptp(values)) / (float(np.mean(values)) * float(np.ptp(temps)))


def line_pct_per_volt(vdd_low, i_low, vdd_high, i_high):
    if vdd_high == vdd_low or min(i_low, i_high) <= 0:
        raise MeasureError("line sensitivity needs two supplies and positive currents")
    return 100.0 * abs(i_high - i_low) / (0.5 * (i_high + i_low)) / abs(vdd_high - vdd_low)


# ---- bench entries --------------------------------------------------------------------

def wake_bench(folder):
    """Each release's wake time; the largest output over its final value from the
    first release on, every case included; and the supply charge beyond the
    steady current over CHARGE_SPAN after the first release, which ends the
    long power-down that the run starts in."""
    lines = working_state(folder)
    reference = read_wrdata(Path(folder) / "wake_ref.txt")
    time = column(reference, "time")
    settled = time >= time[-1] - 50e-6
    finals = reference_finals(time, output_columns(reference), time[-1] - 50e-6, time[-1])
    steady = -float(np.mean(column(reference, "i(vdd)")[settled]))
    table = read_wrdata(Path(folder) / "wake.txt")
    time, pd = column(table, "time"), column(table, "v(pd)")
    threshold = 0.5 * float(np.max(column(table, "v(vdd)")))
    outputs = output_columns(table)
    for release, seconds, done in wake_times(time, pd, outputs, finals, threshold):
        note = "" if done else ", not settled: the figure is the whole window"
        lines.append(f"* release at {1e6 * release:.2f} us{note}")
        lines.append(f"twake_us = {1e6 * seconds:.3f}")
    if not pd[0] > threshold:
        raise MeasureError("the run does not start in power-down")
    first = edges(time, pd, threshold)[1][0]
    charge = excess_charge(time, -column(table, "i(vdd)"), steady, first, CHARGE_SPAN)
    lines.append(f"* steady supply current {1e9 * steady:.2f} nA; first release at {1e6 * first:.2f} us")
    lines.append(f"overshoot = {peak_ratio(time, outputs, finals, first):.4f}")
    lines.append(f"charge_pc = {1e12 * charge:.3f}")
    return lines


def startup_bench(folder):
    lines, worst, peak = working_state(folder), 0.0, 0.0
    reference = read_wrdata(Path(folder) / "startup_ref.txt")
    time = column(reference, "time")
    finals = reference_finals(time, output_columns(reference), time[-1] - 20e-6, time[-1])
    for name in ("startup_1u.txt", "startup_1m.txt"):
        table = read_wrdata(Path(folder) / name)
        time = column(table, "time")
        readings = [float(y[-1]) for y in output_columns(table)]
        error = startup_error(finals, readings)
        released = float(column(table, "released")[-1]) > 0.5
        lines.append(f"* {name}: error {error:.3f} %, injector {'released' if released else 'still injecting'}")
        worst = max(worst, error if released else 100.0)
        sinks = [column(table, f"sink{k}") for k in range(len(finals))]
        peak = max(peak, peak_ratio(time, sinks, finals, float(time[0])))
    lines.append(f"err_pct = {worst:.4f}")
    lines.append(f"overshoot = {peak:.4f}")
    return lines


def trimsweep_bench(folder):
    lines = working_state(folder)
    table = read_wrdata(Path(folder) / "codes.txt")
    low, high, step = trim_figures(column(table, "imean"))
    return lines + [f"range_lo_pct = {low:.4f}", f"range_hi_pct = {high:.4f}", f"step_max_pct = {step:.4f}"]


def stab_bench(folder):
    lines = working_state(folder)
    point = operating_point(folder)
    lines += [f"ip_na = {point['ip_na']:.3f}", f"ic_na = {point['ic_na']:.3f}", f"iout_na = {point['iout_na']:.3f}"]
    margins = []
    for loop in ("ctat", "master"):
        crossover, margin = phase_margin(*loop_file(Path(folder) / f"loop_{loop}.txt"))
        margins.append(margin)
        lines.append(f"* {loop} loop: crossover {crossover:.4g} Hz, margin {margin:.2f} deg")
    # positive loop: under 1 at every frequency keeps the working point
    _, beta = loop_file(Path(folder) / "loop_beta.txt")
    lines.append(f"beta_gain = {positive_loop_gain(beta):.4f}")
    lines.append(f"pm_deg = {min(margins):.3f}")
    return lines


def line_bench(folder):
    table = read_wrdata(Path(folder) / "line.txt")
    supply, mean = column(table, "vdd"), column(table, "imean")
    if supply.size != 2:
        raise MeasureError("line needs two supply points")
    lines = working_state(folder, [f"hb_state_{value:g}.raw" for value in supply])
    return lines + [f"* imean {1e9 * mean[0]:.3f} nA at {supply[0]:g} V, {1e9 * mean[1]:.3f} nA at {supply[1]:g} V",
                    f"line_pct_v = {line_pct_per_volt(supply[0], mean[0], supply[1], mean[1]):.4f}"]


def output_deviation(currents, first=0, last=7):
    """Difference of two outputs as a share of the mean of all, in percent (signed)."""
    currents = np.asarray(currents, float)
    mean = float(np.mean(currents))
    if mean <= 0:
        raise MeasureError("outputs carry no current")
    return 100.0 * (currents[last] - currents[first]) / mean


def mismatch_bench(folder):
    lines = working_state(folder)
    table = read_wrdata(Path(folder) / "outputs.txt")
    currents = column(table, "current")
    if currents.size != 8:
        raise MeasureError("mismatch needs eight outputs")
    mean_na = 1e9 * float(np.mean(currents))
    # a mismatch sample may move the mean across the function window's edge, not to half of it
    require_working_state("iout", mean_na, "mean output")
    return lines + [f"* imean {mean_na:.3f} nA", f"dev_pct = {output_deviation(currents):.4f}"]


def inj_bench(folder):
    """inj starts from a supply ramp, not from an operating point: the core's
    currents are read from nets over the same window as the pins."""
    table = read_wrdata_single(Path(folder) / "inj.txt")
    mean_na = 1e9 * float(column(table, "imean")[0])
    if mean_na < 0.5 * DESIGN_NA["iout"]:
        raise MeasureError(f"outputs at {mean_na:.1f} nA: the core does not conduct, so the injector was never due to release")
    names = {"vsp": "v(xcore.sp)", "vvx": "v(xcore.vx)", "vref": f"v({REFERENCE_NODE})", "iref": f"i({REFERENCE_SOURCE})"}
    currents = core_currents({net: float(column(table, name)[0]) for name, net in names.items()},
                             read_listing(folder), core="xcore")
    require_working_state("ip", 1e9 * currents["ip"], "IP")
    require_working_state("ic", 1e9 * currents["ic"], "IC")
    vdd_pin, vss_pin = (1e9 * abs(float(column(table, name)[0])) for name in ("ivdd", "ivss"))
    return [f"* start-up VDD pin {vdd_pin:.3f} nA, VSS pin {vss_pin:.3f} nA, outputs {mean_na:.2f} nA,"
            f" IP {1e9 * currents['ip']:.2f} nA, IC {1e9 * currents['ic']:.2f} nA",
            f"iinj_na = {max(vdd_pin, vss_pin):.4f}"]


BENCHES = {"wake": wake_bench, "inj": inj_bench, "line": line_bench, "mismatch": mismatch_bench, "startup": startup_bench, "trimsweep": trimsweep_bench, "stab": stab_bench}


def main(argv):
    if len(argv) != 3 or argv[1] not in BENCHES:
        print(f"Error: usage: measure.py {{{'|'.join(BENCHES)}}} FOLDER", file=sys.stderr)
        return 2
    try:
        for line in BENCHES[argv[1]](argv[2]):
            print(line)
    except MeasureError as error:
        print(f"Error: measure {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
