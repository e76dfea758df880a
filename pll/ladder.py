"""Loop gain from the exact filter ladder."""

import math
from dataclasses import dataclass, fields

import numpy as np
from scipy.optimize import brentq


class LoopError(ValueError):
    pass


@dataclass(frozen=True)
class Loop:
    """Charge-pump loop in SI units, with kvco in Hz/V and the divider as a plain ratio."""

    icp: float
    r1: float
    c1: float
    c2: float
    r3: float
    c3: float
    kvco: float
    divider: float = 32
    reference_period: float = 8e-9

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
                raise LoopError(f"{field.name} must be a number, not {value!r}")
            if not (math.isfinite(value) and value > 0):
                raise LoopError(f"{field.name} must be positive and finite, not {value!r}")


def _loop(params):
    if isinstance(params, Loop):
        return params
    try:
        return Loop(**params)
    except TypeError as error:
        raise LoopError(str(error)) from None


def _frequencies(f):
    f = np.asarray(f, float)
    if f.size == 0 or not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise LoopError("frequencies must be positive and finite")
    return f


def filter_impedance(f, params):
    """Impedance at vctrl: C2 in parallel with R1 + 1/(sC1) and with R3 + 1/(sC3)."""
    loop, f = _loop(params), _frequencies(f)
    s = 2j * np.pi * f
    admittance = s * loop.c2 + 1 / (loop.r1 + 1 / (s * loop.c1)) + 1 / (loop.r3 + 1 / (s * loop.c3))
    return 1 / admittance


def open_loop(f, params):
    """Complex open-loop gain G at frequency f (Hz), sampling delay included."""
    loop, f = _loop(params), _frequencies(f)
    s = 2j * np.pi * f
    tune = 1 / (1 + s * loop.r3 * loop.c3)
    oscillator = 2 * np.pi * loop.kvco / s / loop.divider
    delay = np.exp(-s * loop.reference_period / 2)
    return loop.icp / (2 * np.pi) * filter_impedance(f, loop) * tune * oscillator * delay


def phase(f, params):
    """Unwrapped phase of G in degrees.

    The terms are summed one by one so the delay's phase never wraps. The filter impedance
    and the R3 C3 section stay within -90 to 0 degrees, so their own angles are exact.
    """
    loop, f = _loop(params), _frequencies(f)
    s = 2j * np.pi * f
    ladder = np.angle(filter_impedance(f, loop)) + np.angle(1 / (1 + s * loop.r3 * loop.c3))
    return np.degrees(ladder) - 90 - 180 * f * loop.reference_period


def unity_gain(params, low=1.0, high=1e11, points_per_decade=20):
    """Unity-gain frequency (Hz) and phase margin (degrees) of the open loop.

    The first fall of |G| through 1 on a log grid from low to high is bracketed, then refined
    with brentq. A loop whose gain does not cross 1 inside the grid raises LoopError.
    """
    loop = _loop(params)
    if not (math.isfinite(low) and math.isfinite(high) and 0 < low < high):
        raise LoopError(f"search range {low!r} to {high!r} Hz is not valid")

    # bracket on a log grid
    decades = math.log10(high / low)
    grid = np.logspace(math.log10(low), math.log10(high), max(2, int(math.ceil(decades * points_per_decade)) + 1))
    with np.errstate(over="ignore", divide="ignore"):
        level = np.log(np.abs(open_loop(grid, loop)))
    falls = np.nonzero((level[:-1] > 0) & (level[1:] <= 0))[0]
    if falls.size == 0:
        raise LoopError(f"|G| does not cross 1 between {low:g} and {high:g} Hz")

    # refine and read the phase there
    index = falls[0]
    f_unity = brentq(lambda f: math.log(abs(open_loop(f, loop))), grid[index], grid[index + 1], xtol=1e-6, rtol=1e-12)
    return float(f_unity), float(180 + phase(f_unity, loop))
