"""Fits of the block measurements."""

import math

import numpy as np
from scipy.optimize import least_squares

from pll import waveform


class FitError(ValueError):
    pass


def _finite(name, *arrays):
    result = []
    for array in arrays:
        array = np.asarray(array)
        if array.ndim != 1 or array.size == 0:
            raise FitError(f"{name}: expected a non-empty list of values")
        if not np.all(np.isfinite(array)):
            raise FitError(f"{name}: a value is not finite")
        result.append(array)
    if len({array.size for array in result}) != 1:
        raise FitError(f"{name}: lists of different lengths")
    return result


# oscillator

def tank_basis(band, u, centre, width):
    band = np.asarray(band, int)
    u = np.asarray(u, float)
    columns = [np.ones_like(u)] + [((band >> bit) & 1).astype(float) for bit in range(4)]
    columns += [np.tanh((u - centre) / width), u, u * u]
    return np.column_stack(columns)


def tank_value(row, band, u):
    """(1 GHz / f)^2 of a fitted row."""
    return tank_basis(band, u, row[6], row[7]) @ np.array([row[0], *row[1:6], row[8], row[9]])


def fit_tank(band, u, frequency, tolerance=0.002):
    """Row of the tank fit at one temperature from points (band, tuning voltage, frequency).

    (1 GHz / f)^2 is linear in the tank's capacitance, so it is fitted as an offset, one
    weight a band bit, and the varactor's C-V as a tanh plus a linear and a quadratic term
    (the quadratic takes up the bend of the extracted core's C-V at -40 C). The tanh's
    centre and width are found by least squares with the rest solved linearly at each try.
    A point off the fit by more than tolerance (relative frequency) fails the fit.
    """
    band, u, frequency = _finite("tank fit", band, u, frequency)
    if np.any(frequency <= 0):
        raise FitError("tank fit: a frequency is not positive")
    if np.any((band < 0) | (band > 15) | (band != np.round(band))):
        raise FitError("tank fit: a band is not 0 to 15")
    band = band.astype(int)
    bits = {bit for code in band for bit in range(4) if (code >> bit) & 1}
    if bits != {0, 1, 2, 3}:
        raise FitError("tank fit: every band bit must be set in some point")
    # six terms shape the curve in u (offset, tanh amplitude, centre and width, linear, quadratic)
    if np.unique(u).size < 7 or u.size < 12:
        raise FitError("tank fit: needs seven tuning voltages and twelve points or more")
    y = (1e9 / frequency) ** 2

    def solve(shape):
        basis = tank_basis(band, u, shape[0], shape[1])
        weights, *_ = np.linalg.lstsq(basis, y, rcond=None)
        return basis, weights

    def residual(shape):
        basis, weights = solve(shape)
        return (basis @ weights - y) / y

    best = None
    for centre in np.linspace(u.min(), u.max(), 5):
        for width in (0.15, 0.3, 0.6):
            result = least_squares(residual, [centre, width], bounds=([u.min() - 1, 0.05], [u.max() + 1, 3.0]))
            if best is None or result.cost < best.cost:
                best = result
    _, weights = solve(best.x)
    row = [weights[0], *weights[1:5], weights[5], best.x[0], best.x[1], weights[6], weights[7]]
    error = np.max(np.abs(np.sqrt(y / tank_value(row, band, u)) - 1))
    if not np.isfinite(error) or error > tolerance:
        raise FitError(f"tank fit: a point is off by {error * 100:.2f}% of its frequency")
    return [float(value) for value in row]


# filter

def _admittance_rc(f, r1, c1, c2):
    s = 2j * math.pi * f
    return s * c2 + 1 / (r1 + 1 / (s * c1))


def fit_filter(f, z_open, z_short, z_clamp):
    """R1, C1, C2, R3 and the clamp's resistance from three AC impedances at vctrl.

    z_open has vtune open, z_short has vtune held at AC ground and z_clamp has the clamp
    closed. The open case is C2 in parallel with R1 and C1; the other two add R3 and the
    clamp in parallel, read where they are real.
    """
    f, z_open, z_short, z_clamp = _finite("filter fit", f, z_open, z_short, z_clamp)
    if f.size < 6 or np.any(f <= 0):
        raise FitError("filter fit: needs six positive frequencies or more")
    y_open = 1 / z_open

    def residual(logs):
        model = _admittance_rc(f, *np.exp(logs))
        ratio = model / y_open - 1
        return np.concatenate([ratio.real, ratio.imag])

    # start from the low-frequency capacitance and the high-frequency resistance
    top = np.argmax(f)
    c_total = np.imag(y_open[np.argmin(f)]) / (2 * math.pi * f.min())
    c2 = max(np.imag(y_open[top]) / (2 * math.pi * f[top]) - 1e-15, 1e-15)
    r1 = 1 / max(np.real(y_open[top]), 1e-9)
    if not c_total > 0:
        raise FitError("filter fit: the open impedance is not capacitive at low frequency")
    result = least_squares(residual, np.log([r1, max(c_total - c2, 1e-15), c2]))
    r1, c1, c2 = np.exp(result.x)
    if np.max(np.abs(result.fun)) > 0.02:
        raise FitError(f"filter fit: the open impedance is off by {np.max(np.abs(result.fun)) * 100:.1f}%")
    r3 = 1 / np.median(np.real(1 / z_short - y_open))
    clamp = 1 / np.median(np.real(1 / z_clamp - y_open)[f <= np.median(f)])
    if not (r3 > 0 and clamp > 0 and math.isfinite(r3) and math.isfinite(clamp)):
        raise FitError("filter fit: R3 or the clamp does not read as a positive resistance")
    return {"r1_ohm": float(r1), "c1_f": float(c1), "c2_f": float(c2), "r3_ohm": float(r3), "clamp_ohm": float(clamp)}


# varactor node

def varactor_response(f, c_well_f, c_var_f, c_couple_f, r_gate_ohm):
    """Admittance at vtune and the gates' share of a vtune change."""
    s = 2j * math.pi * np.asarray(f, float)
    gate = s * r_gate_ohm * c_var_f / (1 + s * r_gate_ohm * (c_couple_f + c_var_f))
    admittance = s * c_well_f + s * c_var_f * (1 - gate)
    return admittance, gate


def fit_varactor(f, admittance, gate):
    """Well, varactor and coupling capacitance and the gate resistance (both halves together).

    admittance is the current into vtune per volt, gate the gates' voltage per volt at vtune.
    """
    f, admittance, gate = _finite("varactor fit", f, admittance, gate)
    if f.size < 6 or np.any(f <= 0):
        raise FitError("varactor fit: needs six positive frequencies or more")
    c_low = np.imag(admittance[np.argmin(f)]) / (2 * math.pi * f.min())
    if not c_low > 0:
        raise FitError("varactor fit: the node is not capacitive at low frequency")
    share = np.abs(gate[np.argmax(f)])
    if not 0 < share < 1:
        raise FitError("varactor fit: the gates' share at high frequency is not between 0 and 1")
    corner = f[np.argmin(np.abs(np.abs(gate) - share / math.sqrt(2)))]
    c_var = 0.8 * c_low
    c_couple = c_var * (1 - share) / share
    start = np.log([0.2 * c_low, c_var, c_couple, 1 / (2 * math.pi * corner * (c_var + c_couple))])

    def residual(logs):
        model_y, model_gate = varactor_response(f, *np.exp(logs))
        ratio = model_y / admittance - 1
        return np.concatenate([ratio.real, ratio.imag, (model_gate - gate).real, (model_gate - gate).imag])

    result = least_squares(residual, start)
    if np.max(np.abs(result.fun)) > 0.03:
        raise FitError(f"varactor fit: off by {np.max(np.abs(result.fun)) * 100:.1f}%")
    c_well, c_var, c_couple, r_gate = np.exp(result.x)
    return {"c_well_f": float(c_well), "c_var_f": float(c_var), "c_couple_f": float(c_couple), "r_gate_ohm": float(r_gate)}


# varactor in the oscillating tank

def step_gain(low, high, step, start, stop):
    """What the loop sees of a vtune step on the oscillating tank, with the gates free.

    low and high are runs that differ only in a vtune step, high's being step volts above low's,
    each a dict of equal arrays: time, differential (outp - outn), gates (their mean), tank (the
    outputs' mean) and current (into the wells from vtune). Each run is read over whole cycles of
    its own between start and stop, so the ripple at the tank's harmonics averages out. Returns
    the gates' and the tank's shares of the step, the oscillator's gain and the charge per volt
    that vtune delivered.
    """
    if not (math.isfinite(step) and step != 0):
        raise FitError(f"step gain: the step must be finite and non-zero, not {step!r}")
    readings = []
    for run in (low, high):
        try:
            time, differential, gates, tank, current = _finite(
                "step gain", *(run[key] for key in ("time", "differential", "gates", "tank", "current")))
        except KeyError as missing:
            raise FitError(f"step gain: a run has no {missing.args[0]}") from None
        rising = waveform.crossings(time, differential, 0.0, "rise")
        rising = rising[(rising >= start) & (rising <= stop)]
        if rising.size < 9:
            raise FitError(f"step gain: {rising.size} rising crossings between {start:g} and {stop:g} s, 9 needed")
        charge = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))))
        window = rising[0], rising[-1]
        readings.append(((rising.size - 1) / (window[1] - window[0]), waveform.average(time, gates, *window),
                         waveform.average(time, tank, *window), waveform.average(time, charge, *window)))
    (f_low, g_low, t_low, q_low), (f_high, g_high, t_high, q_high) = readings
    return {"share": float((g_high - g_low) / step), "gain_hz_per_v": float((f_high - f_low) / step),
            "tank_share": float((t_low - t_high) / step), "load_f": float((q_high - q_low) / step)}


def swing_varactor(node, share, load):
    """The varactor node on the oscillating tank, from the resting fit and a vtune step.

    The step's load and the gates' share set the varactor's capacitance averaged over the swing
    and tank_share, the share of a vtune change by which the tank's common mode falls and drags
    the gates down through their coupling. Of the resting fit, the well and the coupling stay.
    """
    for name, value in (("share", share), ("load", load)):
        if not math.isfinite(value):
            raise FitError(f"swing varactor: the {name} is not finite")
    if not 0 < share < 1:
        raise FitError(f"swing varactor: the gates' share must lie between 0 and 1, not {share!r}")
    c_var = (load - node["c_well_f"]) / (1 - share)
    if not c_var > 0:
        raise FitError(f"swing varactor: a load of {load:g} F leaves the varactor no capacitance")
    tank_share = (c_var - share * (node["c_couple_f"] + c_var)) / node["c_couple_f"]
    if not -1 < tank_share < 1:
        raise FitError(f"swing varactor: the tank's common mode would follow vtune by {tank_share:g}")
    return dict(node, c_var_f=float(c_var), tank_share=float(tank_share))


# pump

def fit_pump(vctrl, current, tolerance=0.01):
    """Quadratic in vctrl (ascending coefficients) of a pump current over the control window."""
    vctrl, current = _finite("pump fit", vctrl, current)
    if vctrl.size < 5 or np.unique(vctrl).size < 5:
        raise FitError("pump fit: needs five control voltages or more")
    if np.any(current <= 0):
        raise FitError("pump fit: a current is not positive (wrong sign or pump off)")
    coefficients = np.polynomial.polynomial.polyfit(vctrl, current, 2)
    error = np.max(np.abs(np.polynomial.polynomial.polyval(vctrl, coefficients) / current - 1))
    if error > tolerance:
        raise FitError(f"pump fit: off by {error * 100:.1f}%")
    return [float(value) for value in coefficients]


# edges

def pulse_widths(time, signal, level):
    """Widths (s) of the complete high pulses of signal."""
    time, signal = _finite("pulse widths", time, signal)
    above = signal > level
    change = np.nonzero(above[1:] != above[:-1])[0]
    edges = []
    for index in change:
        t0, t1, v0, v1 = time[index], time[index + 1], signal[index], signal[index + 1]
        edges.append((t0 + (level - v0) * (t1 - t0) / (v1 - v0), bool(above[index + 1])))
    widths = [end - start for (start, rising), (end, falling) in zip(edges, edges[1:]) if rising and not falling]
    if not widths:
        raise FitError("pulse widths: no complete pulse")
    return np.array(widths)


def stage_delay(inputs, outputs, period):
    """Median time from each output edge back to the latest input edge before it.

    A delay of a period or more cannot be told from a shorter one and fails.
    """
    (inputs,) = _finite("stage delay inputs", inputs)
    (outputs,) = _finite("stage delay outputs", outputs)
    if np.any(np.diff(inputs) <= 0):
        raise FitError("stage delay: input edges are not in time order")
    index = np.searchsorted(inputs, outputs) - 1
    valid = index >= 0
    if not np.any(valid):
        raise FitError("stage delay: no output edge follows an input edge")
    delays = outputs[valid] - inputs[index[valid]]
    delay = float(np.median(delays))
    if not 0 < delay < 0.9 * period:
        raise FitError(f"stage delay: {delay * 1e12:.0f} ps is not within 0.9 of the input period")
    return delay


def start_shares(charges, settled=3, tolerance=0.05):
    """Each pulse's charge after the pump's enable as a share of the settled charge.

    The settled charge is the mean of the last `settled` pulses, which must agree within
    tolerance. Shares are cut after the first pulse within 2% of the settled charge.
    """
    (charges,) = _finite("pump start", charges)
    if charges.size < settled + 2:
        raise FitError("pump start: too few pulses")
    tail = charges[-settled:]
    level = float(np.mean(tail))
    if not level > 0:
        raise FitError("pump start: the settled charge is not positive (pump off or wrong sign)")
    if np.max(np.abs(tail / level - 1)) > tolerance:
        raise FitError("pump start: the last pulses have not settled")
    shares = charges / level
    if np.any(shares < -0.1) or np.any(shares > 1.5):
        raise FitError("pump start: a pulse's charge is outside the settled charge's range")
    close = np.nonzero(np.abs(shares - 1) < 0.02)[0]
    end = int(close[0]) if close.size else shares.size
    return [float(value) for value in shares[:end]]
