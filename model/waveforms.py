# ---------------------------------------------------------------------------
# waveforms.py  overshoot, brown-out recovery and compliance figures
# ---------------------------------------------------------------------------
"""Figures of the datasheet's record runs, read from the decks' wrdata files.

    overshoot(time, mean, final, start)     peak of the mean output after start,
                                            as a multiple of its final value, and the
                                            time it stays above twice the final
    recovery(time, outputs, finals, start)  time from start until every output stays
                                            within 2% of its final value
    compliance(vout, iout, at)              lowest output voltage at which the current
                                            is within 1% of its value at `at`
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import measure  # noqa: E402

BAND = measure.BAND
COMPLIANCE_BAND = 0.01


class WaveformError(Exception):
    pass


def _window(time, value, start):
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.size != value.size or time.size < 2:
        raise WaveformError("a waveform needs two or more samples and as many times")
    after = time >= start
    if np.count_nonzero(after) < 2:
        raise WaveformError(f"no samples after {start:g} s")
    return time[after], value[after]


def overshoot(time, mean, final, start):
    """(peak / final, seconds above twice final, time of the peak)."""
    if not final > 0:
        raise WaveformError(f"final value {final:g} is not positive")
    t, y = _window(time, mean, start)
    peak = int(np.argmax(y))
    above = y > 2 * final
    if above.any():
        last = np.flatnonzero(above)[-1]
        first = np.flatnonzero(above)[0]
        duration = float(t[min(last + 1, t.size - 1)] - t[first])
    else:
        duration = 0.0
    return float(y[peak] / final), duration, float(t[peak])


def recovery(time, outputs, finals, start, end=None):
    """(seconds, settled): every output within BAND of its final, from start."""
    if len(outputs) != len(finals) or not len(outputs):
        raise WaveformError("outputs and finals differ in number")
    time = np.asarray(time, dtype=float)
    end = float(time[-1]) if end is None else end
    try:
        results = [measure.settle_time(time, np.asarray(y, dtype=float), final, start, end)
                   for y, final in zip(outputs, finals)]
    except measure.MeasureError as error:
        raise WaveformError(str(error)) from None
    return max(seconds for seconds, _ in results), all(done for _, done in results)


def compliance(vout, iout, at):
    """Lowest vout from which the current stays within 1% of its value at `at`."""
    vout, iout = np.asarray(vout, dtype=float), np.asarray(iout, dtype=float)
    if vout.size != iout.size or vout.size < 3 or np.any(np.diff(vout) <= 0):
        raise WaveformError("a compliance sweep needs rising voltages and as many currents")
    if not vout[0] <= at <= vout[-1]:
        raise WaveformError(f"{at:g} V lies outside the sweep")
    reference = float(np.interp(at, vout, iout))
    if not reference > 0:
        raise WaveformError("the output carries no current at the reference voltage")
    off = np.abs(iout - reference) > COMPLIANCE_BAND * reference
    below = off & (vout <= at)
    if not below.any():
        return float(vout[0])
    last = np.flatnonzero(below)[-1]
    # crossing of the band between the last sample outside it and the next
    edge = reference * (1 + COMPLIANCE_BAND * np.sign(iout[last] - reference))
    v0, v1, i0, i1 = vout[last], vout[last + 1], iout[last], iout[last + 1]
    return float(v0 if i1 == i0 else v0 + (edge - i0) * (v1 - v0) / (i1 - i0))


# ---- tables of the record figures ------------------------------------------------------
# (label, path into a corner's figures, format), shared by doc/model.md and the datasheet

RECORD_ROWS = (
    ("start-up, 1 us ramp: peak mean sink current (x final)", ("startup", "1u", "peak_ratio"), "{:.1f}"),
    ("start-up, 1 us ramp: time above twice final (us)", ("startup", "1u", "above_twice_us"), "{:.1f}"),
    ("start-up, 1 us ramp: every output within 2%, from the ramp's start (us)", ("startup", "1u", "settle_us"), "{:.1f}"),
    ("start-up, 1 ms ramp: peak mean sink current (x final)", ("startup", "1m", "peak_ratio"), "{:.2f}"),
    ("start-up, 1 ms ramp: every output within 2%, from the ramp's start (us)", ("startup", "1m", "settle_us"), "{:.0f}"),
    ("wake-up after a long power-down: peak (x final)", ("wake", "peak_ratio"), "{:.2f}"),
    ("wake-up: time above twice final (us)", ("wake", "above_twice_us"), "{:.1f}"),
    ("supply drop to 0 V: within 2% again, from the supply's return (us)", ("brownout", "0", "recovery_us"), "{:.1f}"),
    ("supply drop to 0.5 V: recovery within 2% (us)", ("brownout", "0.5", "recovery_us"), "{:.1f}"),
    ("supply drop to 1.0 V: recovery within 2% (us)", ("brownout", "1.0", "recovery_us"), "{:.1f}"),
)
COMPLIANCE_ROWS = (
    ("output current at 1.2 V (nA)", ("compliance", "iout_1v2_na"), "{:.2f}"),
    ("lowest output voltage within 1% of that (V)", ("compliance", "compliance_v"), "{:.3f}"),
)


def figure_table(figures, corners, rows):
    """A markdown table: one row a figure, one column a corner."""
    out = ["| figure | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
    for label, path, form in rows:
        cells = []
        for corner in corners:
            value = figures[corner]
            for key in path:
                value = value[key]
            cells.append(form.format(value))
        out.append(f"| {label} | " + " | ".join(cells) + " |")
    return out
