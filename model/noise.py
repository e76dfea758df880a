"""Noise budget of the loop, an estimate"""

import math
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
for path in (ROOT, ROOT / "benches"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

from pll import ladder, ngspice, waveform  # noqa: E402
import vco  # noqa: E402

BOLTZMANN = 1.380649e-23
BAND = (10e3, 40e6)
OFFSET = 1e6
REFERENCE_HZ = 125e6
DIVIDER = 32
TARGET_HZ = REFERENCE_HZ * DIVIDER
VMID = 0.85
SET_AMPLITUDE = 0.8
ICP_CODE = 1

# Reference phase noise floor taken for a clean 125 MHz crystal oscillator; not simulated
REFERENCE_FLOOR_DBC = -150.0

# Design values of the loop filter, used when no measured loop is passed in
FILTER = {"r1": 3.9e3, "c1": 68e-12, "c2": 0.6e-12, "r3": 500.0}

# Kick transient
KICK_STEP = 1.25e-12
KICK_SETTLE = 10e-9
KICK_GAP = 16
KICK_CHARGE = 20e-15
KICK_WIDTH = 5e-12
KICKS_OUTP = 24
KICKS_CT = 12
HARMONICS_OUTP = 6
HARMONICS_CT = 4
SKIP_EDGES = 8
FITTED_EDGES = 7

# First inverter of the feedback converter, self-biased at its trip point
CONVERTER_NODE = "a1"

# Bias points of the cycle for .noise
POINTS = 24
WHITE_HZ = 1e9

# Spectrum grid for shaping and integration
GRID = np.unique(np.concatenate([np.logspace(3, 9, 241), [BAND[0], OFFSET, BAND[1]]]))


class NoiseError(ValueError):
    pass


# Spectra and jitter

def _spectrum(frequency, psd, name="spectrum"):
    frequency, psd = np.asarray(frequency, float), np.asarray(psd, float)
    if frequency.ndim != 1 or frequency.shape != psd.shape or frequency.size < 2:
        raise NoiseError(f"{name}: frequency and density must be equal one-dimensional arrays of two points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(psd))):
        raise NoiseError(f"{name}: holds a value that is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{name}: frequencies must be positive and increasing")
    if np.any(psd < 0):
        raise NoiseError(f"{name}: a density is negative")
    return frequency, psd


def interpolate(frequency, psd, onto):
    """Density at the frequencies onto, linear in log-log between points; no extrapolation."""
    frequency, psd = _spectrum(frequency, psd)
    onto = np.asarray(onto, float)
    if onto.min() < frequency[0] * (1 - 1e-9) or onto.max() > frequency[-1] * (1 + 1e-9):
        raise NoiseError(f"{onto.min():g} to {onto.max():g} Hz lies outside the spectrum's "
                         f"{frequency[0]:g} to {frequency[-1]:g} Hz")
    floor = np.finfo(float).tiny
    return np.exp(np.interp(np.log(onto), np.log(frequency), np.log(np.maximum(psd, floor))))


def integrate(frequency, psd, low=BAND[0], high=BAND[1]):
    """Integral of a density from low to high, each segment taken as a power law.

    The power law is exact for flat and 1/f^n stretches, so a coarse grid loses nothing there.
    """
    frequency, psd = _spectrum(frequency, psd)
    if not (frequency[0] <= low < high <= frequency[-1]):
        raise NoiseError(f"band {low:g} to {high:g} Hz lies outside the spectrum's {frequency[0]:g} to {frequency[-1]:g} Hz")

    # cut the spectrum to the band
    inside = (frequency > low) & (frequency < high)
    f = np.concatenate([[low], frequency[inside], [high]])
    s = np.concatenate([interpolate(frequency, psd, [low]), psd[inside], interpolate(frequency, psd, [high])])

    # sum power-law segments, linear where a point is zero
    total = 0.0
    for f0, f1, s0, s1 in zip(f[:-1], f[1:], s[:-1], s[1:]):
        if s0 <= 0 or s1 <= 0:
            total += 0.5 * (s0 + s1) * (f1 - f0)
            continue
        slope = math.log(s1 / s0) / math.log(f1 / f0)
        if abs(slope + 1) < 1e-9:
            total += s0 * f0 * math.log(f1 / f0)
        else:
            total += s0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    return total


def jitter(frequency, phase_psd, carrier=TARGET_HZ, low=BAND[0], high=BAND[1]):
    """rms jitter in seconds from a one-sided phase density S_phi (rad^2/Hz), 2 L(f) in linear terms."""
    if not (math.isfinite(carrier) and carrier > 0):
        raise NoiseError(f"carrier {carrier!r} Hz is not positive")
    return float(math.sqrt(integrate(frequency, phase_psd, low, high)) / (2 * math.pi * carrier))


def dbc(phase_psd):
    """L(f) in dBc/Hz from a one-sided phase density."""
    return 10 * np.log10(np.asarray(phase_psd, float) / 2)


# Impulse sensitivity

def fourier_fit(phase, values, harmonics):
    """Least-squares Fourier series through samples at arbitrary phases; returns the series as a function."""
    phase, values = np.asarray(phase, float), np.asarray(values, float)
    if phase.ndim != 1 or phase.shape != values.shape:
        raise NoiseError("phases and values must be equal one-dimensional arrays")
    if phase.size < 2 * harmonics + 2:
        raise NoiseError(f"{phase.size} samples cannot fit {harmonics} harmonics")
    if not (np.all(np.isfinite(phase)) and np.all(np.isfinite(values))):
        raise NoiseError("a sample of the sensitivity is not finite")

    def basis(x):
        x = np.asarray(x, float)
        columns = [np.ones_like(x)]
        for n in range(1, harmonics + 1):
            columns += [np.cos(n * x), np.sin(n * x)]
        return np.stack(columns, axis=-1)

    coefficients, *_ = np.linalg.lstsq(basis(phase), values, rcond=None)
    return lambda x: basis(x) @ coefficients


def isf_phase_psd(frequency, sensitivity, white, excess=None):
    """One-sided phase density of an oscillator from one node's sensitivity and its noise over the cycle.

    sensitivity holds dphi/dq (rad/C) on a uniform grid of phases over one cycle, white the
    node's white current density (A^2/Hz) at the same phases, and excess the density above
    white at each phase (rows) and offset in frequency (columns). White noise folds in from
    every harmonic through the mean of h^2 S. The excess is slow noise that the cycle
    modulates, so it enters through the cycle's DC term, the square of the mean of h sqrt(S).
    """
    frequency = np.atleast_1d(np.asarray(frequency, float))
    sensitivity, white = np.asarray(sensitivity, float), np.asarray(white, float)
    excess = np.zeros((white.size, frequency.size)) if excess is None else np.asarray(excess, float)
    if not (sensitivity.ndim == 1 and sensitivity.shape == white.shape and sensitivity.size >= 4):
        raise NoiseError("sensitivity and white must be equal arrays of four phases or more")
    if excess.shape != (white.size, frequency.size):
        raise NoiseError(f"excess must hold {white.size} phases by {frequency.size} offsets")
    for name, array in (("frequency", frequency), ("sensitivity", sensitivity), ("white", white), ("excess", excess)):
        if not np.all(np.isfinite(array)):
            raise NoiseError(f"{name} holds a value that is not finite")
    if np.any(white < 0) or np.any(excess < 0):
        raise NoiseError("a noise density is negative")
    if np.any(frequency <= 0):
        raise NoiseError("offsets must be positive")
    white_term = np.mean(sensitivity ** 2 * white)
    slow_term = np.mean(sensitivity[:, None] * np.sqrt(excess), axis=0) ** 2
    return (white_term + slow_term) / (2 * np.pi * frequency) ** 2


def kick_response(time_reference, reference, time_kicked, kicked, kick_times, skip=SKIP_EDGES, fitted=FITTED_EDGES):
    """Phase of each kick within its cycle and the phase step it leaves, from two runs.

    reference and kicked are the differential outputs of the same deck without and with the
    kicks. The edge delay between the runs is fitted with a line over the last fitted rising
    zero crossings of each gap, after skip crossings for the amplitude to recover. The step
    of kick k is the jump between the lines before and after it at the kick's time, so a
    slow frequency change that a kick leaves behind is kept out of the step. Phase is
    measured from the kicked run's rising crossing before the kick; a later edge means a
    negative step. Returns the phases, the steps and each kick's frequency change (Hz).
    """
    edges_reference = waveform.crossings(time_reference, reference, 0.0, "rise")
    edges_kicked = waveform.crossings(time_kicked, kicked, 0.0, "rise")
    count = min(edges_reference.size, edges_kicked.size)
    kick_times = np.asarray(kick_times, float)
    if kick_times.ndim != 1 or kick_times.size == 0 or np.any(np.diff(kick_times) <= 0):
        raise NoiseError("kick times must be a non-empty increasing list")
    if count < fitted + 2:
        raise NoiseError(f"only {count} rising edges in the runs")
    edges_reference, edges_kicked = edges_reference[:count], edges_kicked[:count]
    delay = edges_kicked - edges_reference
    period = np.median(np.diff(edges_reference))
    if np.max(np.abs(delay)) > 0.25 * period:
        raise NoiseError("the kicked run slipped more than a quarter cycle from the reference run")

    # delay lines before the first kick and after each kick
    bounds = np.concatenate([kick_times, [edges_kicked[-1] + period]])
    lines = []
    for number, bound in enumerate(bounds):
        window = np.nonzero(edges_kicked < bound - 0.05 * period)[0][-fitted:]
        if number and (window.size < fitted or edges_kicked[window[0]] < bounds[number - 1] + skip * period):
            raise NoiseError(f"fewer than {skip + fitted} edges between kicks {number} and {number + 1}")
        if window.size < 2:
            raise NoiseError("fewer than two edges before the first kick")
        lines.append(np.polyfit(edges_kicked[window] - edges_kicked[window[0]], delay[window], 1))
        lines[-1] = (edges_kicked[window[0]], lines[-1])
    jump = np.array([np.polyval(after[1], time - after[0]) - np.polyval(before[1], time - before[0])
                     for time, before, after in zip(kick_times, lines[:-1], lines[1:])])
    slope = np.array([after[1][0] - before[1][0] for before, after in zip(lines[:-1], lines[1:])])

    # phase within the cycle
    index = np.searchsorted(edges_kicked, kick_times) - 1
    if np.any(index < 0) or np.any(index + 1 >= count):
        raise NoiseError("a kick lies outside the run's edges")
    phase = 2 * np.pi * (kick_times - edges_kicked[index]) / period
    return phase, -2 * np.pi * jump / period, -slope / period


# Loop shaping

def as_loop(loop):
    """A pll.ladder.Loop from itself or from a dict of its fields."""
    if isinstance(loop, ladder.Loop):
        return loop
    try:
        return ladder.Loop(**dict(loop))
    except TypeError as error:
        raise NoiseError(f"loop: {error}") from None


def closed_loop(frequency, loop):
    """Magnitudes of 1/(1 + G) and G/(1 + G) from the exact ladder."""
    gain = ladder.open_loop(frequency, loop)
    return np.abs(1 / (1 + gain)), np.abs(gain / (1 + gain))


def shaped(frequency, loop, oscillator=None, tune=None, pump=None, reference=None):
    """Output phase densities (rad^2/Hz at the oscillator) from each kind of source.

    oscillator is the free-running phase density, tune the open-loop frequency density
    (Hz^2/Hz) of the tuning path, pump the current density into vctrl (A^2/Hz) and
    reference the reference clock's phase density. Each is None or an array on frequency.
    """
    loop = as_loop(loop)
    high_pass, low_pass = closed_loop(frequency, loop)
    out = {}
    if oscillator is not None:
        out["oscillator"] = np.asarray(oscillator) * high_pass ** 2
    if tune is not None:
        out["tune"] = np.asarray(tune) / np.asarray(frequency) ** 2 * high_pass ** 2
    if pump is not None:
        out["pump"] = np.asarray(pump) * (2 * np.pi * loop.divider / loop.icp) ** 2 * low_pass ** 2
    if reference is not None:
        out["reference"] = np.asarray(reference) * loop.divider ** 2 * low_pass ** 2
    return out


# Deck helpers

def read_spectra(path):
    """Columns of a noise wrdata file written with 'all', whose scale column may repeat."""
    try:
        lines = [line for line in Path(path).read_text().split("\n") if line.strip()]
    except OSError as error:
        raise NoiseError(f"{path}: {error.strerror}") from None
    if len(lines) < 3:
        raise NoiseError(f"{path}: fewer than two rows of data")
    names = lines[0].split()
    if not names or names[0] != "frequency" or any(ngspice.NUMBER.fullmatch(name) for name in names):
        raise NoiseError(f"{path}: first line holds no vector names")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise NoiseError(f"{path}: unparsed line ({error})") from None
    if table.ndim != 2 or table.shape[1] != len(names):
        raise NoiseError(f"{path}: expected {len(names)} columns on every line")
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path}: holds a value that is not finite")
    columns = {}
    for index, name in enumerate(names):
        columns.setdefault(name, table[:, index])
    if "onoise_spectrum" not in columns:
        raise NoiseError(f"{path}: no onoise_spectrum")
    return columns


def split_density(frequency, density, offsets):
    """White level (the density at WHITE_HZ) and the excess over it at each offset, zero past the sweep."""
    frequency, density = _spectrum(frequency, density)
    if frequency[-1] < WHITE_HZ * (1 - 1e-9):
        raise NoiseError(f"the sweep ends at {frequency[-1]:g} Hz, below {WHITE_HZ:g} Hz")
    white = interpolate(frequency, density, [WHITE_HZ])[0]
    offsets = np.asarray(offsets, float)
    inside = offsets <= frequency[-1]
    excess = np.zeros(offsets.size)
    excess[inside] = np.maximum(interpolate(frequency, density, offsets[inside]) - white, 0)
    return white, excess


def instance(text, name):
    """One instance line of a parent netlist, continuations joined."""
    match = re.search(rf"(?im)^{re.escape(name)}\s.*(?:\n\+.*)*", text)
    if not match:
        raise NoiseError(f"no instance {name}")
    return re.sub(r"\n\+", " ", match[0])


def rename(line, old, new):
    words = line.split()
    return " ".join([words[0]] + [new if word == old else word for word in words[1:]])


def pll_instances(*names):
    text = (ROOT / "spice" / "pll.sp").read_text()
    return [instance(text, name) for name in names]


def bias_loads(vdd, keep=()):
    """The bias block's instance, and outside-world ties for the current outputs that a deck leaves unused."""
    line = pll_instances("xbias")[0]
    ties = [f"vcore_enable core_enable 0 {vdd:g}"]
    for node in line.split()[1:-1]:
        if node.startswith("ibias") and node not in keep:
            ties.append(f"vtie_{node} {node} 0 0.8")
    return line, ties


def codes(vdd, band, gm_code):
    lines = [f"vband{k} band{k} 0 {vdd * ((band >> k) & 1):g}" for k in range(4)]
    lines += [f"vgm_en{k} gm_en{k} 0 {vdd * ((gm_code >> k) & 1):g}" for k in range(4)]
    return lines


# Runs

def operating_point(corner, blocks):
    """Gm code, band, lock voltage and gate preset near 4.0 GHz by the loop bench's rules.

    What blocks gives is used as it is. Kvco comes from the secant's last two points, and
    the varactor gates' preset from the vco bench's settling runs at the lock voltage.
    """
    keys = ("band", "gm_code", "vtune", "kvco", "gate_preset", "vbias_var")
    if all(key in blocks for key in keys):
        return {key: blocks[key] for key in keys}
    folder, vdd, vcore = corner["dir"], corner["vdd"], corner["vcore"]
    includes = (corner["header"], corner["netlist"])

    def trial(name, band, gm_code, vtune, settle=False):
        result = vco.oscillate(*includes, vdd, vcore, folder, band, vtune, gm_code, name=name, settle=settle)
        print(f"  band {band:2d} gm {gm_code:2d} vtune {vtune:.4f} V: {result['frequency_hz'] / 1e9:.4f} GHz, "
              f"{result['amplitude_v'] * 1e3:.0f} mV", flush=True)
        return result

    # settle the gates at a given lock point
    if all(key in blocks for key in keys[:4]):
        result = trial("noise_lock", int(blocks["band"]), int(blocks["gm_code"]), float(blocks["vtune"]), settle=True)
        found = {"gate_preset": result["gate_preset_v"], "vbias_var": result["vbias_var_v"]}
        return found | {key: blocks[key] for key in keys if key in blocks}

    # Gm code by the search's rule at the search band
    band = int(blocks.get("band", vco.SEARCH_BAND))
    if "gm_code" in blocks:
        gm_code = int(blocks["gm_code"])
        result = trial(f"noise_gm{gm_code}", band, gm_code, VMID)
    else:
        peaks = {}
        for gm_code in vco.SEARCH_CODES:
            result = trial(f"noise_gm{gm_code}", band, gm_code, VMID)
            peaks[gm_code] = result["amplitude_v"]
            if result["amplitude_v"] >= SET_AMPLITUDE:
                break
        peaks |= {code: 0.0 for code in vco.SEARCH_CODES if code not in peaks}
        gm_code, _ = vco.search_code(peaks)

    # nearest band at vmid
    tried = {band: result["frequency_hz"]}
    if "band" not in blocks:
        for _ in range(16):
            step = 1 if tried[band] > TARGET_HZ else -1
            if not 0 <= band + step <= 15 or band + step in tried:
                break
            band += step
            tried[band] = trial(f"noise_band{band}", band, gm_code, VMID)["frequency_hz"]
            if (tried[band] > TARGET_HZ) != (tried[band - step] > TARGET_HZ):
                break
        band = min(tried, key=lambda code: abs(tried[code] - TARGET_HZ))

    # secant on vtune with the gates settled
    vtune = float(blocks.get("vtune", VMID))
    result = trial("noise_lock0", band, gm_code, vtune, settle=True)
    points = [(vtune, result["frequency_hz"])]
    vtune += 0.05 if result["frequency_hz"] < TARGET_HZ else -0.05
    for attempt in range(1, 6):
        result = trial(f"noise_lock{attempt}", band, gm_code, vtune, settle=True)
        points.append((vtune, result["frequency_hz"]))
        (v0, f0), (v1, f1) = points[-2], points[-1]
        if f1 == f0:
            raise NoiseError("the oscillator does not tune")
        kvco = (f1 - f0) / (v1 - v0)
        if abs(f1 - TARGET_HZ) < 5e6:
            break
        vtune = float(np.clip(v1 + (TARGET_HZ - f1) / kvco, 0.3, vdd - 0.3))
    else:
        raise NoiseError("no lock voltage within 5 MHz of 4.0 GHz after five runs")
    found = {"band": band, "gm_code": gm_code, "vtune": vtune, "kvco": abs(kvco),
             "gate_preset": result["gate_preset_v"], "vbias_var": result["vbias_var_v"]}
    return found | {key: blocks[key] for key in keys if key in blocks}


def kick_deck(corner, point, kicks=()):
    guess = vco.bias_guess(corner["header"], corner["netlist"], corner["vdd"], corner["dir"])
    body = vco.deck(corner["vdd"], corner["vcore"], point["band"], point["vtune"], point["gm_code"],
                    gate_preset=point["gate_preset"], guess=guess)
    for node in ("outp", "ct"):
        times = [t for t, where in kicks if where == node]
        if not times:
            continue
        peak = 2 * KICK_CHARGE / KICK_WIDTH
        pwl = ["0 0"]
        for t in times:
            pwl.append(f"{t - KICK_WIDTH / 2:.6e} 0 {t:.6e} {peak:.6g} {t + KICK_WIDTH / 2:.6e} 0")
        body += f"\n* charge kicks of {KICK_CHARGE * 1e15:g} fC into {node}\nikick_{node} 0 {node} pwl({' '.join(pwl)})"
    return body


def sensitivity(corner, point):
    """Impulse sensitivity of outp and ct from one reference run and one kicked run."""
    folder = corner["dir"]
    includes = (corner["header"], corner["netlist"])
    count = KICKS_OUTP + KICKS_CT
    period = 1 / TARGET_HZ
    stop = KICK_SETTLE + (count + 1) * KICK_GAP * period + 2 * period
    analysis = f"tran {KICK_STEP:g} {stop:g} 0 {KICK_STEP:g}"
    vectors = ["v(outp)", "v(outn)", "v(ct)", "v(q_p)", "v(q_n)", f"v(xbuf_fb.{CONVERTER_NODE})"]

    # reference run
    reference, _ = ngspice.run("noise_isf_reference", kick_deck(corner, point), folder, vectors, analysis, includes=includes)
    time_reference = reference["time"]
    differential = reference["v(outp)"] - reference["v(outn)"]
    edges = waveform.crossings(time_reference, differential, 0.0, "rise")
    first = np.searchsorted(edges, KICK_SETTLE)
    needed = first + count * KICK_GAP + 2
    if edges.size < needed:
        raise NoiseError(f"the reference run has {edges.size} rising edges, {needed} needed")

    # kicks at spread phases, each in its own gap
    targets = [(2 * np.pi * (k + 0.5) / KICKS_OUTP, "outp") for k in range(KICKS_OUTP)]
    targets += [(2 * np.pi * (k + 0.25) / KICKS_CT, "ct") for k in range(KICKS_CT)]
    kicks = []
    for k, (phase, node) in enumerate(targets):
        edge = first + k * KICK_GAP + 1
        kicks.append((edges[edge] + phase / (2 * np.pi) * (edges[edge + 1] - edges[edge]), node))
    kicked, _ = ngspice.run("noise_isf_kicked", kick_deck(corner, point, kicks), folder, vectors[:2], analysis,
                            includes=includes)
    phase, steps, drift = kick_response(time_reference, differential, kicked["time"],
                                        kicked["v(outp)"] - kicked["v(outn)"], [t for t, _ in kicks])
    where = np.array([node for _, node in kicks])
    sensitivity_outp = fourier_fit(phase[where == "outp"], steps[where == "outp"] / KICK_CHARGE, HARMONICS_OUTP)
    sensitivity_ct = fourier_fit(phase[where == "ct"], steps[where == "ct"] / KICK_CHARGE, HARMONICS_CT)

    # bias points over the cycle before the first kick
    start, end = edges[first - 1], edges[first]
    times = start + (end - start) * np.arange(POINTS) / POINTS
    bias = {node: np.interp(times, time_reference, reference[f"v({node})"]) for node in ("outp", "outn", "ct")}
    frequency = (needed - 1 - first) / (edges[needed - 1] - edges[first])

    # levels for the tuning path and the feedback converter
    settled = time_reference >= KICK_SETTLE
    return {"phase": phase, "steps": steps, "drift": drift, "where": where, "outp": sensitivity_outp, "ct": sensitivity_ct,
            "bias": bias, "frequency": frequency,
            "tank_level": float(np.mean(0.5 * (reference["v(outp)"] + reference["v(outn)"])[settled])),
            "amplitude": 0.5 * float(np.ptp(differential[settled])),
            "converter_level": float(np.mean(0.5 * (reference["v(q_p)"] + reference["v(q_n)"])[settled])),
            "converter_wave": (time_reference[settled], reference[f"v(xbuf_fb.{CONVERTER_NODE})"][settled])}


def core_noise(corner, point, bias, real_bias):
    """White current densities into outp, outn and ct at each bias point of the cycle, and the excess over them, from .noise.

    The three nodes are held by sources whose currents are read through unit transresistances,
    so each reads the short-circuit noise of the devices on that node. With real_bias the
    tail's mirror is fed from the bias block, otherwise from an ideal sink as in the vco bench.
    """
    vdd = corner["vdd"]
    core = rename(instance((ROOT / "spice" / "vco.sp").read_text(), "xcore"), "core_bias", "fixed_bias")
    core = rename(core, "vss", "0")
    lines = [f".include {ROOT / 'spice' / 'vco.sp'}", ".options method=trap rshunt=1e15", core,
             f"vsupply vdd 0 {vdd:g}", f"vcore vcore 0 {corner['vcore']:g}"] + codes(vdd, point["band"], point["gm_code"])
    if real_bias:
        line, ties = bias_loads(vdd)
        lines += [rename(line, "vss", "0")] + ties
    else:
        # replicas at a hundredth of the core and a tenth of a cell
        lines += [f"ifixed fixed_bias 0 {vco.CORE_CURRENT / 100:.6g}", f"icell cell_bias 0 {vco.CELL_CURRENT / 10:.6g}"]
    for node in ("outp", "outn", "ct"):
        lines += [f"vforce_{node} {node} 0 dc {bias[node][0]:.5f} ac 1", f"hsense_{node} sense_{node} 0 vforce_{node} 1"]

    label = "real" if real_bias else "ideal"
    folder = Path(corner["dir"]).resolve()
    # each noise run adds a spectrum plot and a summary plot, numbered in order
    control, run = [], 0
    for index in range(POINTS):
        for node in ("outp", "outn", "ct"):
            control.append(f"alter vforce_{node} dc = {bias[node][index]:.5f}")
        for node in ("outp", "outn", "ct"):
            run += 1
            control.append(f"noise v(sense_{node}) vforce_{node} dec 4 1e3 1e9")
            control.append(f"setplot noise{2 * run - 1}")
            control.append(f"wrdata {folder / f'noise_core_{label}_{node}_{index:02d}.dat'} onoise_spectrum")
    ngspice.run(f"noise_core_{label}", "\n".join(lines), folder, ["onoise_spectrum"], "op",
                includes=(corner["header"], corner["netlist"]), control="\n".join(control))

    white = {node: np.zeros(POINTS) for node in ("outp", "outn", "ct")}
    excess = {node: np.zeros((POINTS, GRID.size)) for node in ("outp", "outn", "ct")}
    for index in range(POINTS):
        for node in ("outp", "outn", "ct"):
            data = ngspice.read_wrdata(folder / f"noise_core_{label}_{node}_{index:02d}.dat")
            white[node][index], excess[node][index] = split_density(data["frequency"], data["onoise_spectrum"] ** 2, GRID)
    return white, excess


def groups(columns, names):
    """Sum of squared per-device densities whose vector name holds each instance path.

    ngspice writes a device's total (onoise.m.PATH or onoise_r.PATH) and its parts under
    longer names, so a vector whose name continues another's is a part and is skipped.
    """
    vectors = {name for name in columns if name.startswith(("onoise.", "onoise_")) and name != "onoise_spectrum"}
    sums = {name: np.zeros_like(columns["frequency"]) for name in names}
    for vector in sorted(vectors):
        if any(vector[:index] in vectors for index, character in enumerate(vector) if character in "._"):
            continue
        for name, paths in names.items():
            if any(path in vector.lower() for path in paths):
                sums[name] += columns[vector] ** 2
                break
    return sums


def tuning_noise(corner, point, tank_level):
    """Open-loop frequency density of the tuning path, split into filter, varactor and bias.

    The output is Kvco (vtune - mean gate level), because the varactor follows its
    gate-to-well voltage. The tank stands as a source at its mean level, because below
    40 MHz the coil ties both outputs to the centre tap. vctrl is held at the lock voltage
    through a noiseless 1 GOhm resistor that stands for the loop's DC action.
    """
    vdd = corner["vdd"]
    bias, ties = bias_loads(vdd)
    filter_line = pll_instances("xfilter")[0]
    varactor = instance((ROOT / "spice" / "vco.sp").read_text(), "xvaractor")
    for node in ("outp", "outn"):
        varactor = rename(varactor, node, "tank")
    lines = [".options method=trap rshunt=1e15", rename(bias, "vss", "0"), rename(filter_line, "vss", "0"), rename(varactor, "vss", "0"),
             f"vsupply vdd 0 {vdd:g}", f"vcore vcore 0 {corner['vcore']:g}", "vclamp clamp 0 0",
             "vprecharge precharge 0 0", f"vtank tank 0 {tank_level:.4f}", f"vhold hold 0 dc {point['vtune']:.4f} ac 1",
             "rhold hold vctrl 1e9 noisy=0",
             f"bfm fm 0 v = {point['kvco']:.6g} * (v(vtune) - 0.5 * v(xvaractor.gate_p) - 0.5 * v(xvaractor.gate_n))"]
    lines += ties

    # Start from the bias block's own operating point, the gates at vbias_var and the varactors'
    # inner nodes at vtune, because from the default guess the operating point's fallbacks
    # stray to voltages that the varactor model's cosh rejects.
    guess = vco.bias_guess(corner["header"], corner["netlist"], vdd, corner["dir"])
    vtune = point["vtune"]
    guess |= {"vctrl": vtune, "vtune": vtune, "xvaractor.xvar_p.p2": vtune, "xvaractor.xvar_n.p2": vtune,
              "xvaractor.gate_p": guess["vbias_var"], "xvaractor.gate_n": guess["vbias_var"]}
    lines += vco.nodeset(guess)
    folder = Path(corner["dir"]).resolve()
    path = folder / "noise_tuning_all.dat"
    control = f"setplot noise1\nwrdata {path} all"
    ngspice.run("noise_tuning", "\n".join(lines), folder, ["onoise_spectrum"], "noise v(fm) vhold dec 10 1e3 1e9 1",
                includes=(corner["header"], corner["netlist"]), control=control)
    columns = read_spectra(path)
    parts = groups(columns, {"filter": (".xfilter.",), "varactor": (".xvaractor.",), "bias": (".xbias.",)})
    total = columns["onoise_spectrum"] ** 2
    parts["other"] = np.maximum(total - sum(parts.values()), 0)
    return columns["frequency"], parts, total


def divider_noise(corner, level, wave):
    """Edge jitter (s rms) of the feedback converter's first inverter, from .noise at its trip point.

    The first inverter is self-biased at its trip point, so with the inputs balanced its
    output sits where its edges cross. Its noise there, integrated to 100 GHz and divided
    by the edge's slope in the oscillating run, is taken for each fb_clk edge. That bounds it
    from above, because the inverter's whole low-frequency gain acts on the noise. The later
    inverters and the TSPC stages, which are larger and faster, are not counted.
    """
    vdd = corner["vdd"]
    node = f"xbuf_fb.{CONVERTER_NODE}"
    converter, divider = (rename(line, "vss", "0") for line in pll_instances("xbuf_fb", "xdiv16"))
    lines = [".options method=trap", converter, divider, f"vsupply vdd 0 {vdd:g}", f"vq_p q_p 0 dc {level:.4f} ac 1", f"vq_n q_n 0 dc {level:.4f}"]
    control = "\n".join([f"print v({node})", f"noise v({node}) vq_p dec 10 1e3 1e11", "setplot noise1"])
    data, text = ngspice.run("noise_divider", "\n".join(lines), corner["dir"], ["onoise_spectrum"], "op",
                             includes=(corner["header"], corner["netlist"]), control=control)
    match = re.search(rf"(?im)^v\({re.escape(node)}\)\s*=\s*({ngspice.NUMBER.pattern})", text)
    if not match:
        raise NoiseError("the converter's operating point is missing from the log")
    trip = float(match[1])

    # slope where the oscillating run crosses the trip point
    time_, value = wave
    if not value.min() < trip < value.max():
        raise NoiseError(f"the converter's first inverter never crosses its trip point {trip:.3f} V")
    rising = waveform.crossings(time_, value, trip, "rise")
    if rising.size < 4:
        raise NoiseError("the converter's first inverter gave fewer than four edges")
    slew = float(np.median(np.interp(rising, time_, np.gradient(value, time_))))
    if not slew > 0:
        raise NoiseError("the converter's edge slope is not positive")
    variance = integrate(data["frequency"], data["onoise_spectrum"] ** 2, 1e3, 1e11)
    return math.sqrt(variance) / slew, trip


def tank_loss(corner, point, carrier, tank_level):
    """Tank's differential parallel resistance at the lock point and the control node's capacitance, by AC.

    As in the vco bench, the pair's operating-point gm is added back to the admittance at
    resonance. tank_level (V), the outputs' mean while oscillating, starts the operating point.
    """
    guess = vco.bias_guess(corner["header"], corner["netlist"], corner["vdd"], corner["dir"])
    body = vco.deck(corner["vdd"], corner["vcore"], point["band"], point["vtune"], point["gm_code"], guess=guess)
    body = re.sub(r"(?m)^ikick .*$", "iprobe outn outp dc 0 ac 1", body)
    body = re.sub(r"(?m)^vtune vtune 0 .*$", f"vtune vtune 0 dc {point['vtune']:.6g} ac 0", body)
    # as in the vco bench's AC runs: a small gmin keeps the varactor's model out of gmin stepping
    body = body.replace("rshunt=1e15", "rshunt=1e12 gmin=1e-15 itl1=1000")
    # Start the tank's nodes at their level: from the bias guess alone Newton fell back to gmin
    # stepping at tt, where the varactor's model overflowed (cosh) and failed the run
    body += "\n" + " ".join([".nodeset"] + [f"v({node})={tank_level:.4f}" for node in ("outp", "outn", "ct")])
    gm_sum = " + ".join(f"@{device}[gm]" for device in vco.pair_devices(corner["netlist"]))
    control = "\n".join([
        f"let gm_pairs = {gm_sum}", "print gm_pairs",
        "alter iprobe acmag=0", "alter vtune acmag=1", "ac lin 1 3e6 3e6",
        "let c_tune = imag(-i(vtune)) / (2 * pi * 3e6)", "print c_tune",
        "alter vtune acmag=0", "alter iprobe acmag=1",
        f"ac lin 401 {0.8 * carrier:g} {1.2 * carrier:g}",
        "let yr = real(1 / (v(outp) - v(outn)))", "let yi = imag(1 / (v(outp) - v(outn)))",
        "meas ac g_resonance find yr when yi=0",
    ])
    _, text = ngspice.run("noise_tank", body, corner["dir"], ["yr", "yi"], "op",
                          includes=(corner["header"], corner["netlist"]), control=control)
    found = ngspice.measures(text, ["g_resonance", "gm_pairs", "c_tune"])
    conductance = found["g_resonance"] + found["gm_pairs"] / 4
    if conductance <= 0 or found["c_tune"] <= 0:
        raise NoiseError(f"tank conductance {conductance:g} S or control capacitance {found['c_tune']:g} F is not positive")
    return {"rp_ohm": 1 / conductance, "c3_f": found["c_tune"]}


def pump_noise(corner, point):
    """Current density into vctrl with both pump currents steered there, and the pump current.

    Returns frequency, density (A^2/Hz) and the up current alone.
    """
    vdd = corner["vdd"]
    bias, ties = bias_loads(vdd, keep=("ibias_cp",))
    pump = rename(pll_instances("xcp")[0], "vss", "0")
    lines = [".options method=trap", rename(bias, "vss", "0"), pump, f"vsupply vdd 0 {vdd:g}", f"vcore vcore 0 {corner['vcore']:g}",
             f"vcp_enable cp_enable 0 {vdd:g}",
             f"vicp1 icp_code1 0 {vdd * ((ICP_CODE >> 1) & 1):g}", f"vicp0 icp_code0 0 {vdd * (ICP_CODE & 1):g}",
             f"vup up 0 {vdd:g}", "vupb upb 0 0", "vdn dn 0 0", f"vdnb dnb 0 {vdd:g}",
             f"vforce vctrl 0 dc {point['vtune']:.4f} ac 1", "hsense sense 0 vforce 1"] + ties
    folder = Path(corner["dir"]).resolve()
    control = "\n".join(["let icp_up = i(vforce)", "print icp_up",
                         f"alter vdn dc = {vdd:g}", "alter vdnb dc = 0",
                         "noise v(sense) vforce dec 10 1e3 1e9", "setplot noise1"])
    data, text = ngspice.run("noise_pump", "\n".join(lines), folder, ["onoise_spectrum"], "op",
                             includes=(corner["header"], corner["netlist"]), control=control)
    icp = ngspice.measures(text, ["icp_up"])["icp_up"]
    if not 50e-6 < icp < 1e-3:
        raise NoiseError(f"pump up current {icp * 1e6:.1f} uA is outside 50 to 1000 uA")
    return data["frequency"], data["onoise_spectrum"] ** 2, icp


def pump_duty(corner, point):
    """Fraction of the reference period with both pump currents on at zero phase error."""
    vdd = corner["vdd"]
    bias, ties = bias_loads(vdd, keep=("ibias_cp",))
    pfd, pump = (rename(line, "vss", "0") for line in pll_instances("xpfd", "xcp"))
    period = 1 / REFERENCE_HZ
    lines = [rename(bias, "vss", "0"), pfd, pump, f"vsupply vdd 0 {vdd:g}", f"vcore vcore 0 {corner['vcore']:g}",
             f"vcp_enable cp_enable 0 {vdd:g}",
             f"vicp1 icp_code1 0 {vdd * ((ICP_CODE >> 1) & 1):g}", f"vicp0 icp_code0 0 {vdd * (ICP_CODE & 1):g}",
             "* reference and divider edges together, each through a source resistance",
             f"vref_src ref_src 0 pulse(0 {vdd:g} 1n 50p 50p {period / 2 - 50e-12:g} {period:g})", "rref ref_src ref_in 50",
             f"vfdiv_src fdiv_src 0 pulse(0 {vdd:g} 1n 50p 50p {period / 2 - 50e-12:g} {period:g})", "rfdiv fdiv_src fdiv 50",
             "vwide_clear wide_clear 0 0", f"vvctrl vctrl 0 {point['vtune']:.4f}", ".options method=trap"] + ties
    stop = 4 * period
    data, _ = ngspice.run("noise_pump_duty", "\n".join(lines), corner["dir"], ["v(up)", "v(dn)"],
                          f"tran 2p {stop:g} 0 5p", includes=(corner["header"], corner["netlist"]))
    t = data["time"]
    both = ((data["v(up)"] > vdd / 2) & (data["v(dn)"] > vdd / 2)).astype(float)
    window = (stop - 2 * period, stop)
    duty = waveform.average(t, both, *window)
    if not 0 < duty < 0.2:
        raise NoiseError(f"pump overlap duty {duty:.4f} is not between 0 and 0.2")
    return duty


# Budget

def noise_budget(corner, blocks=None, loop=None, log=print):
    """Random jitter and oscillator phase noise at one corner, an estimate.

    corner is the dict of pll.ngspice.corner(). blocks may give the lock point (band,
    gm_code, vtune in V, kvco in Hz/V, and gate_preset and vbias_var in V) and pump_duty,
    as the model's block benches measured them; what it lacks is measured here. loop is a
    pll.ladder.Loop (or its fields as a dict) of the linear model; without it one is built
    from the measured Kvco, Icp and C3 with the filter's design values.

    The spectra are also written to noise_spectra.csv in the corner's folder. Returns a dict with rj_ps, pn_1mhz_dbc and reference_rj_ps, table_ps (ps rms by
    source), pn_1mhz_by_source_dbc, frequency and spectra (one-sided phase densities at the
    oscillator, rad^2/Hz, closed loop except the free-running oscillator's), and the
    operating figures behind them.
    """
    blocks = dict(blocks or {})
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + resource.getrusage(resource.RUSAGE_SELF).ru_utime
    wall = time.time()
    temperature = corner["temp"] + 273.15

    # operating point
    log(f"noise budget at {corner['name']}: operating point", flush=True)
    point = operating_point(corner, blocks)
    log(f"  band {point['band']}, gm code {point['gm_code']}, vtune {point['vtune']:.4f} V, "
        f"Kvco {point['kvco'] / 1e6:.0f} MHz/V", flush=True)

    # oscillator sensitivity and its sources
    log("  impulse sensitivity from charge kicks", flush=True)
    isf = sensitivity(corner, point)
    carrier = isf["frequency"]
    grid = 2 * np.pi * np.arange(POINTS) / POINTS
    h = {"outp": isf["outp"](grid), "outn": isf["outp"](grid + np.pi), "ct": isf["ct"](grid)}
    log(f"  {carrier / 1e9:.4f} GHz, {isf['amplitude'] * 1e3:.0f} mV peak, rms sensitivity "
        f"{np.sqrt(np.mean(h['outp'] ** 2)) * 1e-12:.4g} rad/pC at outp and {np.sqrt(np.mean(h['ct'] ** 2)) * 1e-12:.4g} at ct",
        flush=True)
    log("  .noise at the cycle's bias points", flush=True)
    white, excess = core_noise(corner, point, isf["bias"], real_bias=False)
    white_real, excess_real = core_noise(corner, point, isf["bias"], real_bias=True)
    log("  tank loss by AC", flush=True)
    tank = tank_loss(corner, point, carrier, isf["tank_level"])

    offsets = GRID
    spectra = {}
    spectra["core"] = sum(isf_phase_psd(offsets, h[node], white[node], excess[node]) for node in h)
    real = sum(isf_phase_psd(offsets, h[node], white_real[node], excess_real[node]) for node in h)
    spectra["core_bias"] = np.maximum(real - spectra["core"], 0)
    differential = h["outp"] - h["outn"]
    spectra["tank"] = isf_phase_psd(offsets, differential, np.full(POINTS, 4 * BOLTZMANN * temperature / tank["rp_ohm"]))

    # tuning path: varactor gates and bias reach the oscillator, the filter's resistors reach vtune
    log("  .noise of the tuning path", flush=True)
    tune_frequency, tune_parts, _ = tuning_noise(corner, point, isf["tank_level"])
    frequency_density = {name: interpolate(tune_frequency, part, offsets) for name, part in tune_parts.items()}
    spectra["varactor"] = frequency_density["varactor"] / offsets ** 2
    spectra["vbias_var"] = frequency_density["bias"] / offsets ** 2
    oscillator = spectra["core"] + spectra["core_bias"] + spectra["tank"] + spectra["varactor"] + spectra["vbias_var"]

    # pump
    log("  .noise of the charge pump and its overlap", flush=True)
    pump_frequency, pump_density, icp = pump_noise(corner, point)
    duty = blocks.get("pump_duty") or pump_duty(corner, point)
    # white noise is gated by the overlap, slow noise averaged over it
    pump_white, pump_excess = split_density(pump_frequency, pump_density, offsets)
    pump_current = duty * pump_white + duty ** 2 * pump_excess

    # feedback converter edges, sampled once a reference cycle
    log("  .noise of the feedback converter", flush=True)
    edge_jitter, _ = divider_noise(corner, isf["converter_level"], isf["converter_wave"])
    divider = np.full(offsets.size, (2 * np.pi * REFERENCE_HZ * edge_jitter) ** 2 / (REFERENCE_HZ / 2))

    # loop
    if loop is None:
        loop = ladder.Loop(icp=icp, c3=tank["c3_f"], kvco=point["kvco"], divider=DIVIDER,
                           reference_period=1 / REFERENCE_HZ, **FILTER)
    loop = as_loop(loop)
    bandwidth, margin = ladder.unity_gain(loop)
    reference = np.full(offsets.size, 2 * 10 ** (REFERENCE_FLOOR_DBC / 10))
    out = shaped(offsets, loop, oscillator=oscillator, pump=pump_current, reference=reference)
    high_pass, _ = closed_loop(offsets, loop)
    free = {
        "oscillator core": spectra["core"],
        "tank loss": spectra["tank"],
        "varactor gate bias": spectra["varactor"],
        "bias, tail mirror": spectra["core_bias"],
        "bias, vbias_var": spectra["vbias_var"],
    }
    sources = {name: density * high_pass ** 2 for name, density in free.items()}
    sources["filter resistors"] = frequency_density["filter"] / offsets ** 2 * high_pass ** 2
    sources["charge pump"] = out["pump"]
    sources["feedback converter, bound"] = shaped(offsets, loop, reference=divider)["reference"]
    other = frequency_density["other"] / offsets ** 2 * high_pass ** 2
    if jitter(offsets, other, carrier) > 1e-15:
        sources["other tuning devices"] = other

    # figures
    table = {name: float(jitter(offsets, density, carrier) * 1e12) for name, density in sources.items()}
    total = sum(sources.values())
    free_running = interpolate(offsets, oscillator, [OFFSET])[0]
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + resource.getrusage(resource.RUSAGE_SELF).ru_utime - started
    result = {
        "rj_ps": float(jitter(offsets, total, carrier) * 1e12),
        "pn_1mhz_dbc": float(dbc(free_running)),
        "reference_rj_ps": float(jitter(offsets, out["reference"], carrier) * 1e12),
        "table_ps": table,
        "pn_1mhz_by_source_dbc": {name: float(dbc(interpolate(offsets, density, [OFFSET])[0])) for name, density in free.items()},
        "frequency": offsets,
        "spectra": sources | {"reference": out["reference"], "free-running oscillator": oscillator},
        "carrier_hz": carrier,
        "point": point,
        "icp_a": icp,
        "pump_duty": duty,
        "divider_edge_fs": edge_jitter * 1e15,
        "rp_ohm": tank["rp_ohm"],
        "c3_f": tank["c3_f"],
        "loop_bandwidth_hz": bandwidth,
        "loop_margin_deg": margin,
        "cpu_s": cpu,
        "wall_s": time.time() - wall,
    }
    save(result, Path(corner["dir"]) / "noise_spectra.csv")
    return result


def save(result, path):
    """Spectra of a budget as CSV, one column a source, for the plot script."""
    names = list(result["spectra"])
    header = "frequency_hz," + ",".join(name.replace(",", ";") for name in names)
    table = np.column_stack([result["frequency"]] + [result["spectra"][name] for name in names])
    np.savetxt(path, table, delimiter=",", header=header, comments="", fmt="%.6e")


def main():
    try:
        corner = ngspice.corner()
        result = noise_budget(corner)
    except (ngspice.SimulationError, waveform.MeasurementError, NoiseError, ladder.LoopError) as error:
        print(f"noise budget failed: {error}", file=sys.stderr)
        return 1
    print("  estimate from .noise and impulse sensitivity, not a noise simulation of the loop")
    print(f"  {'source':36s} ps rms, {BAND[0] / 1e3:g} kHz to {BAND[1] / 1e6:g} MHz")
    for name, value in result["table_ps"].items():
        print(f"  {name:36s} {value:.4f}")
    print("  free-running oscillator at 1 MHz, dBc/Hz")
    for name, value in result["pn_1mhz_by_source_dbc"].items():
        print(f"  {name:36s} {value:.1f}")
    print(f"  reference taken at {REFERENCE_FLOOR_DBC:g} dBc/Hz flat at {REFERENCE_HZ / 1e6:g} MHz, printed apart")
    figures = {
        "rj_ps": result["rj_ps"],
        "pn_1mhz_dbc": result["pn_1mhz_dbc"],
        "reference_rj_ps": result["reference_rj_ps"],
        "carrier_ghz": result["carrier_hz"] / 1e9,
        "icp_ua": result["icp_a"] * 1e6,
        "pump_duty_pct": result["pump_duty"] * 100,
        "divider_edge_fs": result["divider_edge_fs"],
        "rp_ohm": result["rp_ohm"],
        "loop_bandwidth_mhz": result["loop_bandwidth_hz"] / 1e6,
        "loop_margin_deg": result["loop_margin_deg"],
        "cpu_min": result["cpu_s"] / 60,
    }
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
