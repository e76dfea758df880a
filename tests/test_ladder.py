"""Exact-ladder loop gain tests."""

import math

import numpy as np
import pytest

from pll.ladder import Loop, LoopError, filter_impedance, open_loop, phase, unity_gain

OLD = dict(icp=200e-6, r1=7.9e3, c1=34e-12, c2=1.4e-12, r3=3e3, c3=1.3e-12, kvco=400e6, divider=32, reference_period=8e-9)
NEW = dict(icp=320e-6, r1=3.9e3, c1=68e-12, c2=0.6e-12, r3=500.0, c3=1.3e-12, kvco=400e6)


# known loops

def test_old_filter():
    f_unity, margin = unity_gain(OLD)
    assert f_unity == pytest.approx(2.78e6, abs=0.01e6)
    assert margin == pytest.approx(51.4, abs=0.1)
    assert f_unity == pytest.approx(2.7827e6, abs=0.0005e6)
    assert margin == pytest.approx(51.37, abs=0.01)


def test_new_filter():
    f_unity, margin = unity_gain(Loop(**NEW))
    assert f_unity == pytest.approx(2.47e6, abs=0.01e6)
    assert margin == pytest.approx(65.8, abs=0.1)


def test_new_filter_at_largest_varactor_and_gain():
    f_unity, margin = unity_gain({**NEW, "c3": 2.6e-12, "kvco": 600e6})
    assert f_unity == pytest.approx(3.47e6, abs=0.01e6)
    assert margin == pytest.approx(59.1, abs=0.1)


def test_gain_is_one_at_the_unity_frequency():
    f_unity, margin = unity_gain(OLD)
    gain = open_loop(f_unity, OLD)
    assert abs(gain) == pytest.approx(1.0, rel=1e-9)
    assert 180 + math.degrees(np.angle(gain)) == pytest.approx(margin, abs=1e-9)


def test_pump_current_moves_the_crossing():
    f_unity, margin = unity_gain(NEW)
    f_double, _ = unity_gain({**NEW, "icp": 2 * NEW["icp"]})
    f_half, _ = unity_gain({**NEW, "icp": NEW["icp"] / 2})
    assert f_double / f_unity > 1.5
    assert f_half / f_unity < 0.65
    assert abs(unity_gain({**NEW, "icp": 2 * NEW["icp"]})[1] - margin) > 2


# parts of the gain

def test_low_frequency_gain_is_a_double_integrator():
    f = 100.0
    total = NEW["c1"] + NEW["c2"] + NEW["c3"]
    expected = NEW["icp"] * NEW["kvco"] / (32 * total * (2 * math.pi * f) ** 2)
    assert abs(open_loop(f, NEW)) == pytest.approx(expected, rel=1e-3)
    assert phase(f, NEW) == pytest.approx(-180, abs=0.1)


def test_impedance_above_the_zero_is_r1_against_the_small_capacitors():
    f = 100e3
    s = 2j * math.pi * f
    small = 1 / (s * NEW["c2"] + 1 / (NEW["r3"] + 1 / (s * NEW["c3"])))
    expected = 1 / (1 / (NEW["r1"] + 1 / (s * NEW["c1"])) + 1 / small)
    assert filter_impedance(f, NEW) == pytest.approx(expected, rel=1e-12)
    assert abs(filter_impedance(1e3, NEW)) > abs(filter_impedance(1e6, NEW)) > abs(filter_impedance(1e9, NEW))


def test_delay_costs_half_a_reference_period():
    f_short, margin_short = unity_gain({**NEW, "reference_period": 8e-9})
    f_long, margin_long = unity_gain({**NEW, "reference_period": 16e-9})
    assert f_long == pytest.approx(f_short, rel=1e-9)
    assert margin_short - margin_long == pytest.approx(360 * f_short * (16e-9 - 8e-9) / 2, rel=1e-6)
    f_slow, margin_slow = unity_gain({**NEW, "reference_period": 1e-6})
    assert margin_slow == pytest.approx(margin_short - 360 * f_short * (1e-6 - 8e-9) / 2, rel=1e-6)
    assert margin_slow < -180


def test_phase_unwraps_past_minus_180():
    f = np.array([1e8, 1e9, 1e10])
    unwrapped = phase(f, NEW)
    assert np.all(np.diff(unwrapped) < 0)
    assert unwrapped[-1] < -360
    wrapped = np.degrees(np.angle(open_loop(f, NEW)))
    np.testing.assert_allclose(((unwrapped - wrapped + 180) % 360) - 180, 0, atol=1e-6)


def test_divider_scales_the_gain():
    f = np.array([1e5, 1e6, 1e7])
    np.testing.assert_allclose(open_loop(f, {**NEW, "divider": 64}), open_loop(f, NEW) / 2, rtol=1e-12)


# bad input

@pytest.mark.parametrize("name, value", [
    ("icp", 0.0), ("icp", -200e-6), ("r1", math.nan), ("c1", math.inf), ("c2", -1e-12),
    ("r3", 0), ("c3", "1.3p"), ("kvco", None), ("divider", 0), ("reference_period", -8e-9), ("kvco", True),
])
def test_bad_parameter_raises(name, value):
    with pytest.raises(LoopError):
        unity_gain({**NEW, name: value})


def test_missing_or_unknown_parameter_raises():
    incomplete = dict(NEW)
    del incomplete["kvco"]
    with pytest.raises(LoopError):
        unity_gain(incomplete)
    with pytest.raises(LoopError):
        unity_gain({**NEW, "r2": 1e3})


@pytest.mark.parametrize("f", [0.0, -1e6, math.nan, math.inf, []])
def test_bad_frequency_raises(f):
    with pytest.raises(LoopError):
        open_loop(f, NEW)


def test_loop_without_unity_crossing_raises():
    with pytest.raises(LoopError):
        unity_gain({**NEW, "icp": 1e-18})
    with pytest.raises(LoopError):
        unity_gain(NEW, low=1e8, high=1e10)
    with pytest.raises(LoopError):
        unity_gain(NEW, low=1e7, high=1e6)
