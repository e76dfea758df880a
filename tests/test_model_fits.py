"""Block fit tests."""

import math

import numpy as np
import pytest

from model.fits import (FitError, fit_filter, fit_pump, fit_tank, fit_varactor, pulse_widths, stage_delay,
                        start_shares as fit_start,
                        step_gain, swing_varactor, tank_value, varactor_response)
from model.params import gate_share

ROW = [0.0493, 0.0022, 0.0044, 0.0088, 0.0175, -0.0072, 0.82, 0.28, 0.0015, -0.0006]
BANDS = [0, 1, 2, 4, 8] + [6] * 9
TUNING = [0.85] * 6 + [0.3, 0.45, 0.65, 0.8, 0.9, 1.05, 1.25, 1.4]


def tank_points(row=ROW):
    y = tank_value(row, BANDS, TUNING)
    return np.array(BANDS), np.array(TUNING), 1e9 / np.sqrt(y)


# oscillator

def test_tank_fit_recovers_a_known_tank():
    print("fitting a made-up tank")
    fitted = fit_tank(*tank_points())
    assert fitted[6] == pytest.approx(ROW[6], abs=1e-4)
    assert fitted[7] == pytest.approx(ROW[7], abs=1e-4)
    np.testing.assert_allclose(fitted, ROW, rtol=1e-3, atol=1e-6)


def test_tank_fit_slope_has_the_right_sign_and_size():
    band, u, f = tank_points()
    fitted = fit_tank(band, u, f)
    low, high = tank_value(fitted, [6], [0.84]), tank_value(fitted, [6], [0.86])
    kvco = (1e9 / math.sqrt(high[0]) - 1e9 / math.sqrt(low[0])) / 0.02
    assert 600e6 < kvco < 900e6
    assert 1e9 / math.sqrt(tank_value(fitted, [7], [0.85])[0]) < 1e9 / math.sqrt(tank_value(fitted, [6], [0.85])[0])


@pytest.mark.parametrize("garble", ["nan", "negative", "short", "no_bit3", "outlier", "band"])
def test_tank_fit_refuses_garbled_points(garble):
    band, u, f = tank_points()
    if garble == "nan":
        f[3] = math.nan
    elif garble == "negative":
        f[0] = -f[0]
    elif garble == "short":
        band, u, f = band[:10], u[:10], f[:10]
    elif garble == "no_bit3":
        band = np.where(band == 8, 0, band)
    elif garble == "outlier":
        f[9] *= 1.01
    elif garble == "band":
        band[0] = 16
    with pytest.raises(FitError):
        fit_tank(band, u, f)


# filter

FILTER = {"r1_ohm": 3.9e3, "c1_f": 68e-12, "c2_f": 0.6e-12, "r3_ohm": 500.0, "clamp_ohm": 450.0}


def filter_impedances(values=FILTER):
    f = np.logspace(4, 9, 41)
    s = 2j * math.pi * f
    y_open = s * values["c2_f"] + 1 / (values["r1_ohm"] + 1 / (s * values["c1_f"]))
    return f, 1 / y_open, 1 / (y_open + 1 / values["r3_ohm"]), 1 / (y_open + 1 / values["clamp_ohm"])


def test_filter_fit_recovers_known_values():
    print("fitting a made-up filter")
    fitted = fit_filter(*filter_impedances())
    for key, value in FILTER.items():
        assert fitted[key] == pytest.approx(value, rel=1e-3), key


def test_filter_fit_tells_c1_at_a_tenth():
    fitted = fit_filter(*filter_impedances({**FILTER, "c1_f": 6.8e-12}))
    assert fitted["c1_f"] == pytest.approx(6.8e-12, rel=1e-3)


def test_filter_fit_refuses_garbled_impedances():
    f, z_open, z_short, z_clamp = filter_impedances()
    with pytest.raises(FitError):
        fit_filter(f, -z_open, z_short, z_clamp)
    with pytest.raises(FitError):
        fit_filter(f[:4], z_open[:4], z_short[:4], z_clamp[:4])
    z_open[5] = math.nan
    with pytest.raises(FitError):
        fit_filter(f, z_open, z_short, z_clamp)


# varactor node

VARACTOR = {"c_well_f": 0.05e-12, "c_var_f": 2.3e-12, "c_couple_f": 13e-12, "r_gate_ohm": 250e3}


def test_varactor_fit_recovers_known_values():
    print("fitting a made-up varactor node")
    f = np.logspace(3, 8, 41)
    admittance, gate = varactor_response(f, **VARACTOR)
    fitted = fit_varactor(f, admittance, gate)
    for key in ("c_var_f", "c_couple_f", "r_gate_ohm"):
        assert fitted[key] == pytest.approx(VARACTOR[key], rel=1e-3), key
    assert fitted["c_well_f"] == pytest.approx(VARACTOR["c_well_f"], rel=2e-2)


def test_varactor_share_at_high_frequency():
    _, gate = varactor_response([1e9], **VARACTOR)
    assert abs(gate[0]) == pytest.approx(2.3 / 15.3, rel=1e-3)


def test_varactor_fit_refuses_garbled_data():
    f = np.logspace(3, 8, 41)
    admittance, gate = varactor_response(f, **VARACTOR)
    with pytest.raises(FitError):
        fit_varactor(f, admittance, 10 * gate)
    with pytest.raises(FitError):
        fit_varactor(f, -admittance, gate)
    with pytest.raises(FitError):
        fit_varactor(f[:3], admittance[:3], gate[:3])


# varactor in the oscillating tank

STEP = {"at": 12e-9, "size": 0.06, "share": 0.07, "tank_share": 0.065, "load_f": 2.1e-12, "gain_hz_per_v": 900e6}


def stepped_run(step, f0=4.0e9):
    """A made-up oscillating tank whose vtune steps by step volts at 12 ns, sampled every 1 ps."""
    time = np.arange(0, 40e-9, 1e-12)
    after = time > STEP["at"]
    frequency = f0 + after * STEP["gain_hz_per_v"] * step
    phase = 2 * math.pi * np.concatenate(([0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(time))))
    ripple = np.cos(2 * phase)
    charge = STEP["load_f"] * step * 0.5 * (1 + np.tanh((time - STEP["at"] - 50e-12) / 20e-12))
    current = np.gradient(charge, time) + 1e-3 * np.sin(phase)
    return {"time": time, "differential": 0.8 * np.sin(phase),
            "gates": 1.15 + STEP["share"] * step * after + 0.05 * ripple,
            "tank": 0.68 - STEP["tank_share"] * step * after + 0.02 * ripple, "current": current}


def test_step_gain_of_a_known_step():
    print("reading a made-up vtune step against its twin")
    low, high = stepped_run(-0.03), stepped_run(0.03)
    gain = step_gain(low, high, 0.06, 20e-9, 40e-9)
    for key in ("share", "tank_share", "load_f", "gain_hz_per_v"):
        assert gain[key] == pytest.approx(STEP[key], rel=0.01), key


def test_step_gain_in_either_order():
    low, high = stepped_run(-0.03), stepped_run(0.03)
    forward = step_gain(low, high, 0.06, 20e-9, 40e-9)
    backward = step_gain(high, low, -0.06, 20e-9, 40e-9)
    for key in forward:
        assert backward[key] == pytest.approx(forward[key], rel=1e-9), key


def test_step_gain_refuses_garbled_runs():
    low, high = stepped_run(-0.03), stepped_run(0.03)
    with pytest.raises(FitError):
        step_gain(low, high, 0.0, 20e-9, 40e-9)
    with pytest.raises(FitError):
        step_gain(low, {key: value for key, value in high.items() if key != "tank"}, 0.06, 20e-9, 40e-9)
    with pytest.raises(FitError):
        step_gain(low, dict(high, gates=high["gates"][:-5]), 0.06, 20e-9, 40e-9)
    nan = high["gates"].copy()
    nan[100] = math.nan
    with pytest.raises(FitError):
        step_gain(low, dict(high, gates=nan), 0.06, 20e-9, 40e-9)
    with pytest.raises(FitError):
        step_gain(low, high, 0.06, 39e-9, 40e-9)


def test_swing_varactor_recovers_the_network():
    print("varactor and tank share from a made-up step")
    node = {"c_well_f": 0.02e-12, "c_var_f": 2.5e-12, "c_couple_f": 15.7e-12, "r_gate_ohm": 1e6}
    c_var, tank_share = 2.25e-12, 0.062
    share = (c_var - tank_share * node["c_couple_f"]) / (node["c_couple_f"] + c_var)
    load = node["c_well_f"] + c_var * (1 - share)
    swing = swing_varactor(node, share, load)
    assert swing["c_var_f"] == pytest.approx(c_var, rel=1e-9)
    assert swing["tank_share"] == pytest.approx(tank_share, rel=1e-9)
    assert swing["c_couple_f"] == node["c_couple_f"] and swing["r_gate_ohm"] == node["r_gate_ohm"]
    assert gate_share({"varactor": swing}) == pytest.approx(share, rel=1e-9)


def test_swing_varactor_refuses_impossible_steps():
    node = {"c_well_f": 0.02e-12, "c_var_f": 2.5e-12, "c_couple_f": 15.7e-12, "r_gate_ohm": 1e6}
    for share, load in ((0.0, 2e-12), (1.0, 2e-12), (0.07, 0.01e-12), (0.07, math.nan), (0.07, 1e-9)):
        with pytest.raises(FitError):
            swing_varactor(node, share, load)


# pump

def test_pump_fit_recovers_a_quadratic():
    v = np.linspace(0.45, 1.25, 17)
    current = 240e-6 + 5e-6 * v - 4e-6 * v ** 2
    np.testing.assert_allclose(fit_pump(v, current), [240e-6, 5e-6, -4e-6], rtol=1e-6, atol=1e-12)


def test_pump_fit_refuses_wrong_sign_short_or_noisy_sweeps():
    v = np.linspace(0.45, 1.25, 17)
    with pytest.raises(FitError):
        fit_pump(v, -240e-6 * np.ones_like(v))
    with pytest.raises(FitError):
        fit_pump(v[:3], 240e-6 * np.ones(3))
    with pytest.raises(FitError):
        fit_pump(v, 240e-6 * (1 + 0.1 * np.sin(40 * v)))


# edges

def test_pulse_widths_of_known_pulses():
    time = np.linspace(0, 10e-9, 10001)
    signal = ((time > 1e-9) & (time < 1.15e-9)) | ((time > 5e-9) & (time < 5.3e-9))
    widths = pulse_widths(time, signal * 1.8, 0.9)
    np.testing.assert_allclose(widths, [0.15e-9, 0.3e-9], atol=2e-12)
    with pytest.raises(FitError):
        pulse_widths(time, np.zeros_like(time), 0.9)


def test_stage_delay_of_known_edges_in_both_orders():
    inputs = np.arange(20) * 250e-12
    assert stage_delay(inputs, inputs[1::2] + 60e-12, 250e-12) == pytest.approx(60e-12)
    assert stage_delay(inputs, inputs[::2] + 130e-12, 250e-12) == pytest.approx(130e-12)


def test_stage_delay_refuses_a_delay_near_the_period():
    inputs = np.arange(20) * 250e-12
    with pytest.raises(FitError):
        stage_delay(inputs, inputs[2:] + 240e-12, 250e-12)
    with pytest.raises(FitError):
        stage_delay(inputs[::-1], inputs[2:] + 40e-12, 250e-12)


# pump start

def test_start_shares_of_a_known_build_up():
    charges = [120e-15, 100e-15, 125e-15, 170e-15, 215e-15, 228e-15, 231e-15, 235e-15, 234e-15, 236e-15]
    shares = fit_start(charges)
    assert shares[0] == pytest.approx(120 / 235, rel=1e-3)
    assert len(shares) == 6
    assert fit_start([235e-15] * 6) == []


def test_start_shares_refuse_garbled_charges():
    with pytest.raises(FitError):
        fit_start([100e-15, 150e-15, 200e-15, 250e-15, 300e-15, 350e-15])
    with pytest.raises(FitError):
        fit_start([-235e-15] * 6)
    with pytest.raises(FitError):
        fit_start([235e-15, math.nan, 235e-15, 235e-15, 235e-15])
    with pytest.raises(FitError):
        fit_start([235e-15] * 3)
