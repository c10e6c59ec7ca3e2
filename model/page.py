# ---------------------------------------------------------------------------
# page.py  doc/model.md, the record figures and the datasheet plots
# ---------------------------------------------------------------------------
"""Writes doc/model.md and the PNG plots of doc/img from the record runs.

Reads build/model_records/record.json (model bench at every corner),
mc.json (Monte Carlo) and the waveforms runs (wake, startup, compliance,
brown-out at the locked corners). A missing run or file fails.
"""

import json
import sys
from pathlib import Path

import numpy as np

from . import circuit, mismatch, records, waveforms  # noqa: E402
from .records import ROOT, RecordError  # noqa: E402

sys.path.insert(0, str(ROOT / "tools"))
import measure  # noqa: E402

IMAGES = ROOT / "doc" / "img"
DOC = ROOT / "doc" / "model.md"
FIGURES_JSON = ROOT / records.WORK / "figures.json"
LOCKED = ("tt", "ss_cold", "ff_hot")
STYLE = {"tt": "C0", "ss_cold": "C1", "ff_hot": "C3"}
SIZE = (5.2, 3.2)
COMPLIANCE_RISE_S = 1.2e-3         # benches/compliance.sp: vout rises from here


def _pyplot():
    """matplotlib on its file backend, loaded for the plots only: the page's text does not need it."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def _save(figure, name):
    IMAGES.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(IMAGES / name, dpi=110)
    _pyplot().close(figure)


def _wave(bench, corner, name):
    path = ROOT / records.WAVE_RUNS / "spec" / bench / corner / name
    try:
        return measure.read_wrdata(path)
    except measure.MeasureError as error:
        raise RecordError(str(error)) from None


def _finals(bench, corner, name, samples):
    """Each output's mean over the last samples of a reference run."""
    reference = _wave(bench, corner, name)
    return [float(np.mean(y[-samples:])) for y in measure.output_columns(reference)]


def _mean(table):
    return np.mean([np.asarray(y) for y in measure.output_columns(table)], axis=0)


def _mean_sink(table):
    """Mean of the outputs' sink currents: each load diode's current less its capacitor's."""
    return np.mean([measure.column(table, f"sink{k}") for k in range(8)], axis=0)


# ---- figures of the waveform runs ---------------------------------------------------------

def startup_figures(corner):
    finals = _finals("startup", corner, "startup_ref.txt", 20)
    out = {}
    for ramp in ("1u", "1m"):
        table = _wave("startup", corner, f"startup_{ramp}.txt")
        time = measure.column(table, "time")
        ratio, above, at = waveforms.overshoot(time, _mean_sink(table), float(np.mean(finals)), 0.0)
        settle, settled = waveforms.recovery(time, measure.output_columns(table), finals, 0.0)
        out[ramp] = {"peak_ratio": ratio, "above_twice_us": 1e6 * above, "peak_us": 1e6 * at,
                     "settle_us": 1e6 * settle, "settled": settled}
    return out


def wake_figures(corner):
    """Overshoot after the first release, up to the next power-down pulse."""
    finals = _finals("wake", corner, "wake_ref.txt", 50)
    table = _wave("wake", corner, "wake.txt")
    time, pd = measure.column(table, "time"), measure.column(table, "v(pd)")
    threshold = 0.5 * float(np.max(measure.column(table, "v(vdd)")))
    rising, falling = measure.edges(time, pd, threshold)
    release = falling[0]
    end = min([edge for edge in rising if edge > release], default=float(time[-1]))
    window = time <= end
    ratio, above, at = waveforms.overshoot(time[window], _mean(table)[window], float(np.mean(finals)), release)
    return {"release_us": 1e6 * release, "peak_ratio": ratio, "above_twice_us": 1e6 * above,
            "peak_after_us": 1e6 * (at - release)}


def brownout_figures(corner):
    finals = _finals("brownout", corner, "brownout_ref.txt", 50)
    out = {}
    for level in ("0", "0.5", "1.0"):
        table = _wave("brownout", corner, f"brownout_{level}.txt")
        time = measure.column(table, "time")
        settle, settled = waveforms.recovery(time, measure.output_columns(table), finals, 72e-6)
        out[level] = {"recovery_us": 1e6 * settle, "settled": settled}
    return out


def _rising_sweep(corner):
    """The rising part of the compliance run's output voltage, from 0 V up."""
    table = _wave("compliance", corner, "compliance.txt")
    time = measure.column(table, "time")
    rising = time >= COMPLIANCE_RISE_S
    vout, iout = measure.column(table, "vsweep")[rising], measure.column(table, "iout")[rising]
    keep = np.concatenate([[True], np.diff(vout) > 0])
    return vout[keep], iout[keep]


def compliance_figures(corner):
    vout, iout = _rising_sweep(corner)
    return {"compliance_v": waveforms.compliance(vout, iout, 1.2), "iout_1v2_na": 1e9 * float(np.interp(1.2, vout, iout))}


# ---- plots -----------------------------------------------------------------------------

def plot_trimmed(record):
    figure, axis = _pyplot().subplots(figsize=SIZE)
    for corner in LOCKED:
        data = record["corners"][corner]["model"]["compare"]
        axis.plot(data["temps"], data["circuit_na"], "o", color=STYLE[corner], label=f"{corner} transistors")
        axis.plot(data["temps"], data["model_na"], "-", color=STYLE[corner], label=f"{corner} model")
    axis.axhspan(95, 105, color="0.92", zorder=0)
    axis.set(xlabel="temperature (C)", ylabel="mean output (nA)", title="Trimmed mean output, code from the 27 C trim")
    axis.legend(fontsize=7, ncol=2)
    _save(figure, "trimmed_mean.png")


def plot_trim_transfer(record):
    figure, axis = _pyplot().subplots(figsize=SIZE)
    for corner in LOCKED:
        model = records.model_from(record["corners"][corner]["model"]["model"])
        axis.plot(list(circuit.CODES), model.code_table(27, 1.8) * 1e9, "o-", color=STYLE[corner], label=corner)
    axis.axhline(99, color="0.5", lw=0.8, ls="--")
    axis.set(xlabel="trim code", ylabel="mean output (nA)", title="Trim transfer at 27 C, 1.8 V (model)")
    axis.legend(fontsize=8)
    _save(figure, "trim_transfer.png")


def plot_startup_wake():
    figure, (left, right) = _pyplot().subplots(1, 2, figsize=(7.6, 3.0))
    for corner in LOCKED:
        table = _wave("startup", corner, "startup_1u.txt")
        time = measure.column(table, "time")
        left.semilogy(1e6 * time, 1e9 * np.maximum(_mean(table), 1e-12), color=STYLE[corner], label=corner)
        table = _wave("wake", corner, "wake.txt")
        time = measure.column(table, "time")
        window = time <= 120e-6
        right.plot(1e6 * time[window], 1e9 * _mean(table)[window], color=STYLE[corner], label=corner)
    left.set(xlabel="time after the supply ramp starts (us)", ylabel="mean output (nA)", xlim=(0, 60), ylim=(1, 1e4),
             title="Start-up, 1 us ramp")
    right.set(xlabel="time (us), PD released at 20 us", ylabel="mean output (nA)", title="Wake-up")
    left.legend(fontsize=7)
    _save(figure, "startup_wake.png")


def plot_compliance():
    figure, axis = _pyplot().subplots(figsize=SIZE)
    for corner in LOCKED:
        vout, iout = _rising_sweep(corner)
        axis.plot(vout, 1e9 * iout, color=STYLE[corner], label=corner)
    axis.set(xlabel="output voltage (V)", ylabel="output current (nA)", title="Output 0 against its voltage, code 8")
    axis.legend(fontsize=8)
    _save(figure, "compliance.png")


def plot_noise(record):
    data = record["corners"]["tt"]["model"]["noise"]
    freq = np.asarray(data["freq_hz"])
    figure, axis = _pyplot().subplots(figsize=SIZE)
    for name, label in (("total", "total"), ("mos_heads", ".noise (MOS, heads)"), ("bodies", "res_xhigh_po bodies")):
        axis.loglog(freq, 1e12 * np.sqrt(np.asarray(data[name])), label=label)
    low, high = data["band_hz"]
    axis.axvspan(low, high, color="0.93", zorder=0)
    axis.set(xlabel="frequency (Hz)", ylabel="pA/sqrt(Hz)", title="Output 0 current noise, tt 27 C (estimate)")
    axis.legend(fontsize=8)
    _save(figure, "noise_density.png")


def plot_mc(mc):
    rows = mc["rows"]
    figure, (left, right) = _pyplot().subplots(1, 2, figsize=(7.6, 3.0))
    left.bar(list(circuit.CODES), [mc["summary"]["codes"].get(str(code), 0) for code in circuit.CODES])
    left.set(xlabel="code chosen at 27 C", ylabel="dies", title="Trim codes")
    right.hist([row["low_na"] for row in rows], bins=40, alpha=0.7, label="least, 0-70 C, 1.62-1.98 V")
    right.hist([row["high_na"] for row in rows], bins=40, alpha=0.7, label="greatest")
    for edge in records.WINDOW:
        right.axvline(edge, color="0.3", lw=0.8, ls="--")
    right.set(xlabel="trimmed mean (nA)", ylabel="dies", title=f"Monte Carlo, {len(rows)} dies (model)")
    right.legend(fontsize=7)
    _save(figure, "model_mc.png")


# ---- page -------------------------------------------------------------------------------

def fmt(value, digits=2):
    return "-" if value is None else f"{value:.{digits}f}"


def write(record):
    mc_path = ROOT / records.WORK / "mc.json"
    if not mc_path.is_file():
        raise RecordError(f"{mc_path} is missing: run `python3 -m model.records mc` first")
    mc = json.loads(mc_path.read_text())
    wave_run = json.loads((ROOT / records.WORK / "waveforms.json").read_text())
    figures = {corner: {"startup": startup_figures(corner), "wake": wake_figures(corner),
                        "brownout": brownout_figures(corner), "compliance": compliance_figures(corner)}
               for corner in LOCKED}
    FIGURES_JSON.write_text(json.dumps(figures, indent=1))
    plot_trimmed(record)
    plot_trim_transfer(record)
    plot_startup_wake()
    plot_compliance()
    plot_noise(record)
    plot_mc(mc)
    DOC.write_text(page_text(record, mc, figures, wave_run))


def agreement_lines(record):
    """Section 1's table, a row a corner, and the largest difference over the corners."""
    lines = ["| corner | supply (V) | code | model err (%) | model box TC (ppm/C) | untrimmed, code 8 (nA) | trimmed at 27 C (nA) | status |",
             "|---|---|---|---|---|---|---|---|"]
    worst = 0.0
    for name, result in record["corners"].items():
        figures_of = result["model"]["figures"]
        worst = max(worst, figures_of["err_pct"])
        status = "met" if figures_of["err_pct"] <= 2 else "missed"
        lines.append(f"| {name} | {result['corner']['vdd']:g} | {figures_of['code']} | {figures_of['err_pct']:.3f} | "
                     f"{figures_of['tc_ppm']:.1f} | {figures_of['untrimmed_na']:.2f} | {figures_of['trimmed_27_na']:.2f} | {status} |")
    return lines + ["", f"Largest difference over the {len(record['corners'])} corners: {worst:.3f}% (limit 2%).", ""]


def page_text(record, mc, figures, wave_run):
    run = record["run"]
    state = "with uncommitted changes" if run["dirty"] else "clean"
    lines = ["# Model records", "",
             "The Python model of the macro (model/) and the records too long for CI. Generated by "
             "`make model-records` (model/records.py, model/page.py); do not edit by hand.", "",
             f"Model bench runs: `{run['command']}` on commit {run['revision']} ({state}), started {run['started']}, "
             f"exit {run['exit']}. Record benches: `{wave_run['command']}` on commit {wave_run['revision']} "
             f"({'with uncommitted changes' if wave_run['dirty'] else 'clean'}), started "
             f"{wave_run['started']}. Drawn blocks extracted, hb_dist schematic, as in the sign-off.", "",
             "## 1. Agreement at every corner", "",
             "The model is fitted to the core and sum block runs at each corner, trims itself at 27 C and 1.8 V, "
             "and its trimmed mean over 0 to 70 C on the corner's supply is compared with the whole circuit at the "
             "same code. The table lists each corner's figures.", "",
             *agreement_lines(record)]

    typical = record["corners"]["tt"]["model"]
    lines += ["## 2. Parameters at typical", "",
              "The fitted parameters at tt (27 C, 1.8 V), with their temperature and supply terms.", "",
              "| parameter | at 27 C | per C | per C² | per V |", "|---|---|---|---|---|"]
    for name in records.PARAMETERS:
        value = typical["model"][name]
        lines.append(f"| {name} | {value['p0']:.5g} | {value['t1']:.4g} | {value['t2']:.3g} | {value['v1']:.4g} |")
    lines += [f"| RP, RC at 27 C | {typical['model']['rp27'] / 1e6:.4f} MOhm, {typical['model']['rc27'] / 1e6:.4f} MOhm | "
              f"tc1 {typical['model']['tc1']:.4g} about 25 C | tc2 {typical['model']['tc2']:.3g} about 25 C | |", ""]

    lines += ["## 3. Mismatch", "",
              "Pelgrom coefficients from the kit's mismatch draws (100 copies of each group, seed 7) at typical, "
              "and the macro's sigmas from them.", "", "| group | A (pair) |", "|---|---|"]
    for name, value in typical["pelgrom"].items():
        unit = "mV·um" if "core" in name or "mn5" in name else "%·um"
        lines.append(f"| {name} | {value * (1e3 if unit == 'mV·um' else 100):.2f} {unit} |")
    lines += [""] + waveforms.figure_table({c: record["corners"][c]["model"]["figures"] for c in LOCKED}, LOCKED,
                                           [(label, (name,), "{:.2f}") for name, label in mismatch.FIGURE_LABELS])

    summary = mc["summary"]
    lines += ["", "## 4. Monte Carlo through the 27 C trim", "",
              f"{summary['samples']} dies (seed {mc['seed']}): process as three normal deviates with the kit's corners at "
              "three sigma, each parameter interpolated between the corner fits of section 1, and mismatch drawn "
              "with the sigmas of section 3. Each die is trimmed at 27 C and 1.8 V, then read at 0 to 70 C and "
              "1.62, 1.8 and 1.98 V.", "",
              "| figure | value |", "|---|---|",
              f"| untrimmed mean at code 8: least, mean, greatest (nA) | {summary['untrimmed_na'][0]:.1f}, {summary['untrimmed_na'][1]:.1f}, {summary['untrimmed_na'][2]:.1f} |",
              f"| dies at code 0 or 15 | {summary['at_code_ends']} |",
              f"| trimmed mean, least over all dies (nA) | {summary['trimmed_low_na'][0]:.2f} |",
              f"| trimmed mean, greatest over all dies (nA) | {summary['trimmed_high_na'][0]:.2f} |",
              f"| dies within 95 to 105 nA at every point | {summary['inside_window']} of {summary['samples']} |",
              f"| box TC at 1.8 V: median, 99th percentile, greatest (ppm/C) | {summary['tc_ppm'][0]:.0f}, {summary['tc_ppm'][1]:.0f}, {summary['tc_ppm'][2]:.0f} |",
              "", "![Monte Carlo](img/model_mc.png)", ""]

    noise = typical["noise"]
    lines += ["## 5. Output noise", "",
              f"Output 0 at tt, 27 C, code {typical['figures']['code']}: {noise['basis']}. "
              f"Band {noise['band_hz'][0]:g} Hz to {noise['band_hz'][1] / 1e3:g} kHz.", "",
              "| figure | value |", "|---|---|",
              f"| density at 10 Hz | {noise['density_10hz_pa']:.3f} pA/√Hz |",
              f"| density at 1 kHz | {noise['density_1khz_pa']:.3f} pA/√Hz |",
              f"| rms over the band | {noise['rms_pa']:.1f} pA |",
              "", "![Noise density](img/noise_density.png)", ""]

    lines += ["## 6. Start-up, wake-up, brown-out and compliance", "",
              "From the record benches at the locked corners (benches/startup.sp, wake.sp, brownout.sp, "
              "compliance.sp). Overshoot is the peak of the mean output over its final value; at start-up the mean of the sink currents, each load capacitor's charging current taken out.", ""]
    lines += waveforms.figure_table(figures, LOCKED, waveforms.RECORD_ROWS + waveforms.COMPLIANCE_ROWS)
    lines += ["", "![Start-up and wake-up](img/startup_wake.png) ![Compliance](img/compliance.png)", ""]
    return "\n".join(lines)
