"""Linearised loop at the lock point."""

import math

import numpy as np
from scipy.optimize import brentq

from pll import ladder
from model.params import DIVIDER, REFERENCE_HZ, gate_share, network


def _tuning(f, params):
    """Tuning voltage across the varactor per ampere into vctrl (V/A), from the node network."""
    c, g = network(params)
    b = np.zeros(4)
    b[1] = 1.0
    result = []
    for frequency in np.atleast_1d(f):
        x = np.linalg.solve(2j * math.pi * frequency * c + g, b)
        result.append(x[2] - x[3])
    return np.array(result)


def equivalent_ladder(params, icp, kvco):
    """The ladder of pll.ladder above the doublet: C3 and Kvco with the gates held by their coupling."""
    fil, var = params["filter"], params["varactor"]
    share = 1 - gate_share(params)
    return ladder.Loop(icp=icp, r1=fil["r1_ohm"], c1=fil["c1_f"], c2=fil["c2_f"], r3=fil["r3_ohm"],
                       c3=var["c_well_f"] + var["c_var_f"] * share, kvco=kvco * share,
                       divider=DIVIDER, reference_period=1 / REFERENCE_HZ)


def open_loop(f, params, icp, kvco):
    """Open-loop gain with the gate bias doublet and half a reference period of delay.

    kvco is the slope of the measured f(vtune) with the gates at their bias (Hz/V), icp the
    mean of the up and down currents (A).
    """
    f = np.atleast_1d(np.asarray(f, float))
    if f.size == 0 or not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise ladder.LoopError("frequencies must be positive and finite")
    for name, value in (("icp", icp), ("kvco", kvco)):
        if not (math.isfinite(value) and value > 0):
            raise ladder.LoopError(f"{name} must be positive and finite, not {value!r}")
    s = 2j * math.pi * f
    return icp / (2 * math.pi) * _tuning(f, params) * 2 * math.pi * kvco / (s * DIVIDER) * np.exp(-s / (2 * REFERENCE_HZ))


def doublet(f, params, icp, kvco):
    """Ratio of the full open loop to the equivalent ladder's."""
    return open_loop(f, params, icp, kvco) / ladder.open_loop(f, equivalent_ladder(params, icp, kvco))


def unity_gain(params, icp, kvco):
    """Bandwidth (open-loop unity-gain frequency, Hz) and phase margin (degrees).

    The equivalent ladder's crossing brackets the search, and the doublet's phase is added
    to the ladder's unwrapped phase, which stays exact past -180 degrees.
    """
    equivalent = equivalent_ladder(params, icp, kvco)
    start, _ = ladder.unity_gain(equivalent)
    level = lambda f: math.log(abs(open_loop(f, params, icp, kvco)[0]))
    low, high = start / 2, start * 2
    for _ in range(20):
        if level(low) > 0 > level(high):
            break
        low, high = low / 2, high * 2
    else:
        raise ladder.LoopError("the open loop does not cross unity near the ladder's crossing")
    f_unity = brentq(level, low, high, xtol=1e-6, rtol=1e-12)
    margin = 180 + float(ladder.phase(f_unity, equivalent)) + math.degrees(np.angle(doublet(f_unity, params, icp, kvco)[0]))
    return float(f_unity), float(margin)


def closed_loop(f, params, icp, kvco):
    """Error transfer 1/(1 + G) and tracking transfer G/(1 + G) of the full open loop."""
    gain = open_loop(f, params, icp, kvco)
    return 1 / (1 + gain), gain / (1 + gain)
