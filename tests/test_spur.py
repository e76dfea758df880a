"""Reference spur measurement tests."""

import math

import numpy as np
import pytest

from benches.spur import band_pair, fit_cycles, lock_from_runs, next_offset, periodic, spur_dbc
from pll.waveform import MeasurementError

REFERENCE = 125e6
PERIOD = 1 / REFERENCE


def uneven_time(stop, smallest=2e-12, largest=40e-12, seed=11):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(smallest, largest, int(stop / smallest) + 2)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def ripple(time, first=1e-3, second=0.3e-3, drift=2e3):
    """vtune at 0.85 V with a drift (V/s) and two harmonics of the reference."""
    phase = 2 * np.pi * REFERENCE * time
    return 0.85 + drift * time + first * np.sin(phase + 0.4) + second * np.cos(2 * phase - 1.1)


# ripple fit

def test_fit_recovers_each_harmonic_and_the_drift():
    time = uneven_time(4 * PERIOD)
    slope, phasors = fit_cycles(time, ripple(time), REFERENCE, PERIOD, 2)
    assert abs(phasors[0]) == pytest.approx(1e-3, rel=1e-3)
    assert abs(phasors[1]) == pytest.approx(0.3e-3, rel=1e-3)
    assert slope == pytest.approx(2e3, rel=1e-2)
    assert np.all(np.abs(phasors[2:]) < 1e-6)


def test_drift_sign_is_kept():
    time = uneven_time(3 * PERIOD)
    slope, phasors = fit_cycles(time, ripple(time, drift=-5e3), REFERENCE, PERIOD, 1)
    assert slope == pytest.approx(-5e3, rel=1e-2)
    assert abs(phasors[0]) == pytest.approx(1e-3, rel=1e-3)


def test_pulse_train_fundamental_matches_its_series():
    # 200 ps pulses of 1 mV with 10 ps edges on a drift: the fundamental's peak is (2/pi) sin(pi d)
    # of the height, where a line fitted along with the harmonics would take part of the pulses
    corners = np.arange(3)[:, None] * PERIOD + np.array([0.0, 10e-12, 200e-12, 210e-12])
    time = np.unique(np.concatenate((uneven_time(3 * PERIOD), corners.ravel())))
    pulse = np.interp(time % PERIOD, [0.0, 10e-12, 200e-12, 210e-12, PERIOD], [0.0, 1e-3, 1e-3, 0.0, 0.0])
    slope, phasors = fit_cycles(time, pulse + 1e4 * time, REFERENCE, PERIOD, 2)
    duty = 200e-12 / PERIOD
    assert abs(phasors[0]) == pytest.approx(2 / math.pi * math.sin(math.pi * duty) * 1e-3, rel=1e-2)
    assert slope == pytest.approx(1e4, rel=1e-3)


@pytest.mark.parametrize("case", ["nan", "short", "fraction", "backwards", "frequency"])
def test_fit_rejects_a_bad_input(case):
    time = uneven_time(3 * PERIOD)
    value = ripple(time)
    start, cycles, frequency = PERIOD, 1, REFERENCE
    if case == "nan":
        value[len(value) // 2] = np.nan
    elif case == "short":
        cycles = 3
    elif case == "fraction":
        cycles = 1.5
    elif case == "backwards":
        time = time[::-1]
    elif case == "frequency":
        frequency = 0.0
    with pytest.raises(MeasurementError):
        fit_cycles(time, value, frequency, start, cycles)


# spur conversion

def test_known_ripple_gives_the_known_spur():
    # 500 MHz/V and 1 mV peak at 125 MHz: beta = 4e-3, the spur is 20 log10(2e-3)
    assert spur_dbc(500e6, 1e-3, REFERENCE) == pytest.approx(-53.979, abs=0.01)


def test_spur_follows_the_ripple_in_decibels():
    assert spur_dbc(770e6, 2e-4) - spur_dbc(770e6, 1e-4) == pytest.approx(6.021, abs=0.01)
    assert spur_dbc(770e6, 1e-4, 2 * REFERENCE) - spur_dbc(770e6, 1e-4) == pytest.approx(-6.021, abs=0.01)


def test_fitted_ripple_through_to_the_spur():
    # 81.17 uV peak with 770 MHz/V: beta = 5.0e-4, so -72.04 dBc
    time = uneven_time(3 * PERIOD)
    _, phasors = fit_cycles(time, ripple(time, first=81.17e-6, second=40e-6), REFERENCE, PERIOD, 2)
    assert spur_dbc(770e6, abs(phasors[0])) == pytest.approx(20 * math.log10(2.5e-4), abs=0.02)


@pytest.mark.parametrize("kvco, amplitude, reference", [
    (0.0, 1e-4, REFERENCE), (-770e6, 1e-4, REFERENCE), (770e6, 0.0, REFERENCE),
    (770e6, float("nan"), REFERENCE), (770e6, 1e-4, 0.0), (float("inf"), 1e-4, REFERENCE)])
def test_spur_rejects_a_bad_input(kvco, amplitude, reference):
    with pytest.raises(MeasurementError):
        spur_dbc(kvco, amplitude, reference)


# static offset search

def test_offset_lands_on_the_zero_of_a_line():
    def drift(offset):
        return 8e-6 / 1e-12 * (offset - 17e-12)
    points = [(0.0, drift(0.0)), (5e-12, drift(5e-12))]
    assert next_offset(points) == pytest.approx(17e-12, abs=1e-16)
    assert next_offset(points[::-1]) == pytest.approx(17e-12, abs=1e-16)
    assert next_offset(points + [(16e-12, drift(16e-12))]) == pytest.approx(17e-12, abs=1e-16)


def test_offset_search_rejects_a_falling_or_missing_line():
    with pytest.raises(MeasurementError):
        next_offset([(0.0, 1e-4), (5e-12, 0.5e-4)])
    with pytest.raises(MeasurementError):
        next_offset([(0.0, 1e-4)])
    with pytest.raises(MeasurementError):
        next_offset([(0.0, 1e-4), (5e-12, float("nan"))])


# periodic ripple

@pytest.mark.parametrize("first, second, expected", [
    (100e-6, 104e-6, True), (104e-6, 100e-6, True), (100e-6, 120e-6, False), (120e-6, 100e-6, False),
    (0.05e-6, 0.2e-6, True), (0.2e-6, 0.05e-6, True)])
def test_periodic_in_both_orders(first, second, expected):
    assert periodic(first, second) is expected


# band prediction and lock point

def bank(code, base=3.6e9, weight=0.00144):
    """Frequency of a band whose 1/f^2 is exactly linear in the code."""
    return 1e9 / math.sqrt((1e9 / base) ** 2 - weight * (15 - code))


@pytest.mark.parametrize("start", [0, 8, 15])
def test_band_pair_brackets_the_target_on_a_linear_bank(start):
    target = 0.5 * (bank(6) + bank(7))
    assert band_pair(start, bank(start), target) == (6, 7)


def test_band_pair_stays_inside_the_bank():
    assert band_pair(8, 10e9) == (14, 15)
    assert band_pair(8, 1e9) == (0, 1)


def test_band_pair_rejects_a_bad_input():
    with pytest.raises(MeasurementError):
        band_pair(8, 0.0)
    with pytest.raises(MeasurementError):
        band_pair(8, 4e9, weight=0.0)


def test_lock_from_runs_recovers_a_parabola():
    def frequency(u):
        return 4.0e9 + 800e6 * (u - 0.83) - 300e6 * (u - 0.83) ** 2
    points = [(0.78, frequency(0.78)), (0.88, frequency(0.88)), (0.85, frequency(0.85))]
    lock, kvco = lock_from_runs(points)
    assert lock == pytest.approx(0.83, abs=1e-9)
    assert kvco == pytest.approx(800e6, rel=1e-9)


def test_lock_from_runs_needs_a_bracket_and_three_points():
    with pytest.raises(MeasurementError):
        lock_from_runs([(0.78, 4.1e9), (0.88, 4.2e9), (0.85, 4.15e9)])
    with pytest.raises(MeasurementError):
        lock_from_runs([(0.78, 3.9e9), (0.88, 4.1e9)])
    with pytest.raises(MeasurementError):
        lock_from_runs([(0.78, 3.9e9), (0.88, 4.1e9), (0.88, 4.1e9)])
