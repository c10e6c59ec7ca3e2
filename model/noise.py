# ---------------------------------------------------------------------------
# noise.py  output current noise of one output, from .noise
# ---------------------------------------------------------------------------
"""Current noise of output 0 at the working point, 1 Hz to 10 MHz.

An estimate from ngspice's .noise (benches/noise.sp), in two runs:

1. the circuit alone (benches/noise_circuit.inc), for the listing that names
   every res_xhigh_po body of the netlist actually simulated;
2. the noise deck: the working point (written whole and checked as the other
   benches do, measure.working_state), the output density, every generator
   integrated over BAND_HZ, and one AC transfer a body.

ngspice models each res_xhigh_po body as a B-source, which makes no noise;
only the two heads of about 112 ohm do. Each body's thermal noise is added
by hand:

    S_body(f) = 4 k T / R * |H(f)|^2

with R = V/I of the body at the working point (chord value; the body's
voltage coefficient is under 0.1% at these drops), T the run's temperature
and H the transfer from a current across the body to the output current. I is
read in the body's first head: a B-source's own current (@b...[i]) leaves out
the TC factor that the restore puts on it. The kit gives the bodies no
flicker noise, so none is added. The output is i(vm0), the current in output
0's load diode, read by a noiseless CCVS of 1 V per A.

Every run is checked: the solver (Sparse; KLU refuses .noise), one
temperature for every analysis, the working state, the listing's bodies in
both runs, the MOS devices' flicker and thermal noise in the .noise output,
and the band integral against ngspice's own. Any failure raises NoiseError.
"""

import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import measure  # noqa: E402
import restore_tc  # noqa: E402
import trim_bench  # noqa: E402

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
POINTS_PER_DECADE = 20
SPAN_HZ = (1.0, 10e6)
# The bias of a comparator or an LDO's amplifier: below 10 Hz the output's
# movement is drift (the tc and line figures), above 100 kHz lies past such
# loops and the load diode's own pole (gm over 2 pF, about 200 kHz).
BAND_HZ = (10.0, 100e3)
REPORT_HZ = (10.0, 1e3)          # spot densities
TRANSRESISTANCE = 1.0            # ohm, hhb_out of benches/noise_circuit.inc
LARGEST = 3
BODY_RATIO = (0.5, 2.0)          # R = V/I over the listing's nominal body value
INTEGRAL_AGREEMENT = 0.01        # own band integral against ngspice's
SUM_AGREEMENT = 1e-6             # generators' sum against ngspice's total
BASIS = ("estimate from ngspice .noise at the working point, with each res_xhigh_po body's"
         " 4kT/R added by hand through its simulated transfer")

OUTPUT = "hb_nout"
INJECTOR = "ihb_nb"
DECK = "noise.sp"
CIRCUIT = "noise_circuit.inc"
SPECTRUM = "noise_spectrum.txt"
GENERATORS = "noise_band.raw"
STATE = "hb_state.raw"
ANALYSIS = re.compile(r"Doing analysis at TEMP = (\S+)")
SOLVER = re.compile(r"Using (.+?) as Direct Linear Solver")
LISTING_ONLY = ".control\n* the listing alone: batch mode ends in an error when no analysis runs\nquit 0\n.endc\n"
ELEMENT = re.compile(r"^\s*(?:\d+\s*:\s*)?([a-z]\S*)\s", re.M | re.I)


class NoiseError(Exception):
    pass


# ---- sweeps --------------------------------------------------------------------

def _spice_number(value):
    for scale, suffix in ((1e6, "meg"), (1e3, "k"), (1.0, "")):
        if value >= scale and float(value / scale).is_integer():
            return f"{int(value / scale)}{suffix}"
    raise NoiseError(f"{value:g} Hz is no whole number of Hz, kHz or MHz")


def sweep(low, high):
    """An ngspice decade sweep from low to high."""
    return f"dec {POINTS_PER_DECADE} {_spice_number(low)} {_spice_number(high)}"


def grid(low=SPAN_HZ[0], high=SPAN_HZ[1]):
    """The frequencies ngspice steps through for sweep(low, high)."""
    decades = math.log10(high / low)
    return low * 10.0 ** (np.arange(round(decades * POINTS_PER_DECADE) + 1) / POINTS_PER_DECADE)


# ---- densities -------------------------------------------------------------------

def _checked(freq, density):
    freq, density = np.asarray(freq, float), np.asarray(density, float)
    if freq.ndim != 1 or freq.shape != density.shape or freq.size < 2:
        raise NoiseError("a density needs two or more frequencies, one value each")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise NoiseError("a density holds a non-finite value")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0) or np.any(density < 0):
        raise NoiseError("frequencies must rise from above 0 Hz and densities be 0 or more")
    return freq, density


def density_at(freq, density, at):
    """A density at one frequency, log-log between points."""
    freq, density = _checked(freq, density)
    if not freq[0] <= at <= freq[-1]:
        raise NoiseError(f"{at:g} Hz lies outside {freq[0]:g} .. {freq[-1]:g} Hz")
    k = min(max(int(np.searchsorted(freq, at)), 1), freq.size - 1)
    (f1, f2), (s1, s2) = freq[k - 1:k + 1], density[k - 1:k + 1]
    if s1 <= 0 or s2 <= 0:
        return float(s1 + (s2 - s1) * (at - f1) / (f2 - f1))
    return float(s1 * (s2 / s1) ** (math.log(at / f1) / math.log(f2 / f1)))


def _segment(f1, f2, s1, s2):
    """Integral of a power law through (f1, s1) and (f2, s2)."""
    if s1 <= 0 or s2 <= 0:
        return 0.5 * (s1 + s2) * (f2 - f1)
    ratio = f2 / f1
    slope = math.log(s2 / s1) / math.log(ratio)
    if abs(slope + 1) < 1e-9:
        return s1 * f1 * math.log(ratio)
    return s1 * f1 / (slope + 1) * (ratio ** (slope + 1) - 1)


def band_integral(freq, density, low=BAND_HZ[0], high=BAND_HZ[1]):
    """Integral of a density (A^2/Hz) over low .. high in A^2, a power law between points."""
    freq, density = _checked(freq, density)
    if not freq[0] <= low < high <= freq[-1]:
        raise NoiseError(f"band {low:g} .. {high:g} Hz lies outside {freq[0]:g} .. {freq[-1]:g} Hz")
    inside = (freq > low) & (freq < high)
    f = np.concatenate(([low], freq[inside], [high]))
    s = np.concatenate(([density_at(freq, density, low)], density[inside], [density_at(freq, density, high)]))
    return float(sum(_segment(f[k], f[k + 1], s[k], s[k + 1]) for k in range(f.size - 1)))


def thermal_current(temp_c, resistance):
    """4kT/R of a resistor, A^2/Hz."""
    if not (resistance > 0 and math.isfinite(resistance)):
        raise NoiseError(f"resistance {resistance!r} ohm")
    return 4 * BOLTZMANN * (temp_c + KELVIN) / resistance


def body_densities(temp_c, resistances, transfers):
    """Each body's density at the output, 4kT/R * |H|^2, by name."""
    if set(resistances) != set(transfers):
        raise NoiseError("bodies with a resistance and bodies with a transfer differ")
    return {name: thermal_current(temp_c, resistances[name]) * np.abs(np.asarray(transfers[name])) ** 2
            for name in resistances}


def spectrum_figures(freq, mos_heads, temp_c, resistances, transfers):
    """The output's figures from .noise's density (MOS and heads) and the bodies.

    total = .noise + sum of 4kT/R * |H|^2 over the bodies, T the run's own
    temperature. Densities in A^2/Hz, spot values in pA/rtHz, band rms in pA.
    """
    freq, mos_heads = _checked(freq, mos_heads)
    per_body = body_densities(temp_c, resistances, transfers)
    if not per_body or any(np.shape(density) != freq.shape for density in per_body.values()):
        raise NoiseError("every body needs a transfer on the spectrum's frequencies")
    bodies = np.sum(list(per_body.values()), axis=0)
    total = mos_heads + bodies

    def rms_pa(density):
        return 1e12 * math.sqrt(band_integral(freq, density))

    return {
        "temp_c": temp_c,
        "band_hz": BAND_HZ,
        "freq_hz": freq,
        "total": total,
        "mos_heads": mos_heads,
        "bodies": bodies,
        "density_10hz_pa": 1e12 * math.sqrt(density_at(freq, total, REPORT_HZ[0])),
        "density_1khz_pa": 1e12 * math.sqrt(density_at(freq, total, REPORT_HZ[1])),
        "rms_pa": rms_pa(total),
        "rms_mos_heads_pa": rms_pa(mos_heads),
        "rms_bodies_pa": rms_pa(bodies),
        "largest_bodies": [(name, rms_pa(per_body[name])) for name, _ in
                           largest({name: band_integral(freq, density) for name, density in per_body.items()})],
        "resistances": resistances,
    }


def largest(contributions, count=LARGEST):
    """The count largest (name, value) pairs, largest first."""
    ranked = sorted(contributions.items(), key=lambda item: (-item[1], item[0]))
    if len(ranked) < count:
        raise NoiseError(f"{len(ranked)} contributions, fewer than {count}")
    return ranked[:count]


# ---- run files ---------------------------------------------------------------------

def _table(path, names):
    try:
        table = measure.read_wrdata(path)
        return [measure.column(table, name, path) for name in names]
    except measure.MeasureError as error:
        raise NoiseError(str(error)) from None


def _same_grid(path, freq, expected):
    if freq.size != expected.size or not np.allclose(freq, expected, rtol=1e-8, atol=0):
        raise NoiseError(f"{path}: {freq.size} frequencies, not the {expected.size} of {sweep(*SPAN_HZ)}")


def read_spectrum(path, expected=None):
    """Frequencies and density (A^2/Hz) of the output, from the deck's wrdata file."""
    freq, density = _table(path, ("frequency", "onoise_spectrum"))
    _same_grid(path, freq, grid() if expected is None else expected)
    if np.any(density <= 0):
        raise NoiseError(f"{path}: a density of 0 or less")
    return freq, density / TRANSRESISTANCE ** 2


def read_transfer(path, expected=None):
    """Output current over the injected current, complex, from one transfer file."""
    freq, real, imag = _table(path, ("frequency", "hb_re", "hb_im"))
    _same_grid(path, freq, grid() if expected is None else expected)
    return (real + 1j * imag) / TRANSRESISTANCE


def read_generators(path):
    """Every .noise generator integrated over the band (A^2), by ngspice's name."""
    path = Path(path)
    try:
        state = measure.read_raw(path)
    except measure.MeasureError as error:
        raise NoiseError(str(error)) from None
    plot = re.search(r"(?m)^Plotname:\s*(.*)$", path.read_text(errors="replace"))
    if not plot or not plot[1].startswith("Integrated Noise"):
        raise NoiseError(f"{path} is not an integrated-noise plot")
    return {name: float(values[0]) / TRANSRESISTANCE ** 2 for name, (kind, values) in state.items()
            if name.startswith("onoise_total")}


def analysis_temperature(log, count):
    """The one temperature of the run's count analyses, read from its log."""
    found = ANALYSIS.findall(log)
    if len(found) != count:
        raise NoiseError(f"the log states {len(found)} analyses, not {count}")
    try:
        temps = {float(value) for value in found}
    except ValueError:
        raise NoiseError("an analysis temperature is not a number") from None
    if len(temps) != 1:
        raise NoiseError(f"the analyses ran at {sorted(temps)} C")
    return temps.pop()


def check_solver(log, count):
    """Every analysis on Sparse 1.3: KLU refuses .noise, and the AC runs must solve alike."""
    found = SOLVER.findall(log)
    if len(found) != count or set(found) != {"SPARSE 1.3"}:
        raise NoiseError(f"solvers {sorted(set(found))} over {len(found)} analyses, not Sparse 1.3 over {count}")


def elements(listing):
    return set(name.lower() for name in ELEMENT.findall(listing))


def check_generators(generators, listing, bodies):
    """MOS devices make flicker and thermal noise; heads are there, bodies are not.

    Returns (flicker, thermal) of all MOS devices over the band, A^2.
    """
    names = elements(listing)
    mos = sorted(name for name in names if name.startswith("m."))
    heads = sorted(name for name in names if re.match(r"r\..*\.rend[12]$", name))
    if not mos or len(heads) != 2 * len(bodies):
        raise NoiseError(f"the listing holds {len(mos)} MOS devices and {len(heads)} heads for {len(bodies)} bodies")
    missing = [f"{name}.{kind}" for name in mos for kind in ("1overf", "id")
               if f"onoise_total.{name}.{kind}" not in generators]
    missing += [name for name in heads if f"onoise_total_{name}_thermal" not in generators]
    if missing:
        raise NoiseError(f"{len(missing)} generators missing from the .noise output, first {missing[0]}")
    counted = [body for body in bodies if f"onoise_total.{body}" in generators or f"onoise_total_{body}" in generators]
    if counted:
        raise NoiseError(f"body {counted[0]} makes noise in .noise: adding 4kT/R would count it twice")
    flicker = sum(generators[f"onoise_total.{name}.1overf"] for name in mos)
    thermal = sum(generators[f"onoise_total.{name}.id"] for name in mos)
    if not (flicker > 0 and thermal > 0):
        raise NoiseError(f"MOS flicker {flicker:g} A^2 and thermal {thermal:g} A^2 over the band: the models make no noise")
    if "onoise_total" not in generators:
        raise NoiseError("no onoise_total in the integrated noise")
    devices = sum(value for name in names for key in (f"onoise_total.{name}", f"onoise_total_{name}")
                  for value in [generators.get(key)] if value is not None)
    total = generators["onoise_total"]
    if not abs(devices - total) <= SUM_AGREEMENT * total:
        raise NoiseError(f"the devices' noise sums to {devices:g} A^2 against a total of {total:g} A^2")
    return flicker, thermal


def head_current(state, prefix, segment):
    """Current through a body from its first net to its second, read in the head on the first."""
    top = segment["body"][0]
    for end in ("1", "2"):
        first, second = segment["heads"][end]
        if top in (first, second):
            amps = measure.state_value(state, f"i(@r.{prefix}.rend{end}[i])")
            return amps if second == top else -amps
    raise NoiseError(f"no head of {prefix} meets its body at {top}")


# V and A under which a body counts as idle. The node shunt (1e15 ohm on every node)
# draws a few fA through a string held at one rail at both ends.
IDLE_VOLTS = 1e-6
IDLE_AMPS = 1e-14


def body_resistances(state, segments):
    """R = V/I of every body at the working point, by body name.

    A body with no voltage and no current (a dummy tied to VSS, or a string
    that only carries current in another mode, such as the injector clamp's
    reference or the rail PD's delay) takes its listing value, scaled as the
    measured bodies are; it carries no signal.
    """
    measured, idle = {}, []
    for prefix, segment in segments.items():
        name = f"b.{prefix}.brbody"
        top, bottom = segment["body"]
        volts = measure.state_value(state, f"v({top})") - measure.state_value(state, f"v({bottom})")
        amps = head_current(state, prefix, segment)
        if abs(volts) < IDLE_VOLTS and abs(amps) < IDLE_AMPS:
            idle.append(name)
            continue
        resistance = volts / amps if amps else math.inf
        nominal = segment["nominal"]
        if not (nominal and BODY_RATIO[0] <= resistance / nominal <= BODY_RATIO[1]):
            raise NoiseError(f"{name}: {volts:g} V over {amps:g} A is {resistance:g} ohm against a listing value of {nominal}")
        measured[name] = (resistance, nominal)
    if not measured:
        raise NoiseError("no body carries current at the working point")
    scale = float(np.median([resistance / nominal for resistance, nominal in measured.values()]))
    found = {name: resistance for name, (resistance, _) in measured.items()}
    for name in idle:
        found[name] = scale * segments[name[2:-len(".brbody")]]["nominal"]
    return found


# ---- decks -------------------------------------------------------------------------

def _segments(folder):
    try:
        return restore_tc.segments(measure.read_listing(folder))
    except (measure.MeasureError, restore_tc.RestoreError) as error:
        raise NoiseError(str(error)) from None


def transfer_text(segments):
    """One current source across each body, its current saved, and a transfer run each."""
    names = list(segments)
    lines = ["", "* one injector across each res_xhigh_po body, by model/noise.py"]
    for k, prefix in enumerate(names, 1):
        top, bottom = segments[prefix]["body"]
        lines.append(f"{INJECTOR}{k} {top} {bottom} dc 0 ac 0")
    heads = [f"@r.{prefix}.rend{end}[i]" for prefix in names for end in ("1", "2")]
    lines += [".save all" + "".join(f" {head}" for head in heads[k:k + 8]) for k in range(0, len(heads), 8)]
    lines += [".control", "* transfers: output 0 only, the supply's ac back to 0",
              "delete all", f"save {OUTPUT}", "alter @vdd[acmag] = 0"]
    for k, prefix in enumerate(names, 1):
        lines += [f"* b.{prefix}.brbody", f"alter @{INJECTOR}{k}[acmag] = 1", f"ac {sweep(*SPAN_HZ)}",
                  f"let hb_re = real(v({OUTPUT}))", f"let hb_im = imag(v({OUTPUT}))",
                  f"wrdata hb_h_{k}.txt hb_re hb_im", f"alter @{INJECTOR}{k}[acmag] = 0"]
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def deck_body():
    """benches/noise.sp, refused unless its sweeps are the model's."""
    text = trim_bench.body(DECK)
    for line in (f"noise v({OUTPUT}) vdd {sweep(*SPAN_HZ)}\n", f"noise v({OUTPUT}) vdd {sweep(*BAND_HZ)} 1\n"):
        if line not in text:
            raise NoiseError(f"benches/{DECK} has no line '{line.strip()}'")
    return text


# ---- the figures ---------------------------------------------------------------------

def output_noise(folder, header_text, netlist_path, code):
    """Output 0's current noise at the working point with the trim code set.

    Writes its decks into folder/noise_listing and folder/noise, runs them,
    and returns a dict of figures (densities in A^2/Hz, spot values in
    pA/rtHz, band rms in pA). Raises NoiseError when a run fails or an
    output is missing or garbled; a run that cannot start or overruns
    raises OSError or subprocess.TimeoutExpired as trim_bench.run does.
    """
    if code not in range(16):
        raise NoiseError(f"trim code {code!r} is not 0 to 15")
    params = "\n" + trim_bench.code_params(code)
    try:
        place, _ = trim_bench.run(folder, header_text, netlist_path, trim_bench.body(CIRCUIT) + params + LISTING_ONLY,
                                  "noise_listing")
        segments = _segments(place)
        place, log = trim_bench.run(folder, header_text, netlist_path,
                                    deck_body() + params + transfer_text(segments), "noise")
    except trim_bench.BenchError as error:
        raise NoiseError(str(error)) from None
    if list(_segments(place)) != list(segments):
        raise NoiseError("the noise run's listing names other bodies than the listing run's")
    bodies = [f"b.{prefix}.brbody" for prefix in segments]
    count = 3 + len(bodies)                      # op, two noise runs, one AC run a body
    check_solver(log, count)
    temp = analysis_temperature(log, count)
    try:
        state_lines = measure.working_state(place)
        state = measure.read_raw(place / STATE)
    except measure.MeasureError as error:
        raise NoiseError(str(error)) from None

    freq, ngspice = read_spectrum(place / SPECTRUM)
    generators = read_generators(place / GENERATORS)
    flicker, thermal = check_generators(generators, measure.read_listing(place), bodies)
    own = band_integral(freq, ngspice)
    if not abs(own - generators["onoise_total"]) <= INTEGRAL_AGREEMENT * generators["onoise_total"]:
        raise NoiseError(f"band integral {own:g} A^2 against ngspice's {generators['onoise_total']:g} A^2")

    try:
        resistances = body_resistances(state, segments)
    except measure.MeasureError as error:
        raise NoiseError(str(error)) from None
    transfers = {name: read_transfer(place / f"hb_h_{k}.txt", freq) for k, name in enumerate(bodies, 1)}
    others = {name[len("onoise_total."):]: value for name, value in generators.items()
              if re.match(r"onoise_total\.m\..*\.(1overf|id)$", name) or re.match(r"onoise_total_r\..*_thermal$", name)}
    return {
        "basis": BASIS,
        "code": code,
        **spectrum_figures(freq, ngspice, temp, resistances, transfers),
        "mos_flicker_pa": 1e12 * math.sqrt(flicker),
        "mos_thermal_pa": 1e12 * math.sqrt(thermal),
        "largest_generators": [(name, 1e12 * math.sqrt(value)) for name, value in largest(others)],
        "state": state_lines,
    }


def report(figures):
    """Comment lines and `name = value` lines of the figures."""
    low, high = figures["band_hz"]
    lines = [f"* output 0 current noise, code {figures['code']}, {figures['temp_c']:g} C: {figures['basis']}"]
    lines += figures["state"]
    lines.append(f"* {len(figures['resistances'])} bodies added by hand; band {low:g} Hz to {high / 1e3:g} kHz:"
                 f" .noise (MOS and heads) {figures['rms_mos_heads_pa']:.2f} pA,"
                 f" bodies {figures['rms_bodies_pa']:.2f} pA;"
                 f" MOS flicker {figures['mos_flicker_pa']:.2f} pA, thermal {figures['mos_thermal_pa']:.2f} pA")
    lines += [f"* body {name}: {value:.3f} pA" for name, value in figures["largest_bodies"]]
    lines += [f"* generator {name}: {value:.3f} pA" for name, value in figures["largest_generators"]]
    lines += [f"noise_10hz_pa_rthz = {figures['density_10hz_pa']:.4f}",
              f"noise_1khz_pa_rthz = {figures['density_1khz_pa']:.4f}",
              f"noise_band_pa = {figures['rms_pa']:.4f}"]
    return lines
