"""Waveform measurement tests."""

import numpy as np
import pytest

from pll.waveform import MeasurementError, average, crossings, frequency, phase_errors, worst_magnitude

PERIOD = 250e-12


def uneven_time(stop, smallest=2e-12, largest=8e-12, seed=7):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(smallest, largest, int(stop / smallest) + 2)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def triangle(time, period, low=0.0, high=1.0):
    phase = (time / period) % 1.0
    return low + (high - low) * np.where(phase < 0.5, 2 * phase, 2 - 2 * phase)


# crossings

def test_sine_crossings_land_on_known_times():
    time = uneven_time(10.1e-9)
    value = np.sin(2 * np.pi * time / PERIOD + 0.3)
    offset = -0.3 / (2 * np.pi) * PERIOD
    rise = crossings(time, value, 0.0, "rise")
    fall = crossings(time, value, 0.0, "fall")
    expected_rise = offset + PERIOD * np.arange(1, 41)
    expected_fall = offset + PERIOD * (np.arange(1, 41) - 0.5)
    assert rise.size == 40 and fall.size == 40
    np.testing.assert_allclose(rise, expected_rise, rtol=0, atol=0.2e-12)
    np.testing.assert_allclose(fall, expected_fall, rtol=0, atol=0.2e-12)


def test_rising_list_holds_no_falling_edge():
    time = np.linspace(0, 4e-9, 401)
    value = triangle(time, 1e-9)
    rise = crossings(time, value, 0.5, "rise")
    fall = crossings(time, value, 0.5, "fall")
    both = crossings(time, value, 0.5, "both")
    np.testing.assert_allclose(rise, [0.25e-9, 1.25e-9, 2.25e-9, 3.25e-9], atol=1e-15)
    np.testing.assert_allclose(fall, [0.75e-9, 1.75e-9, 2.75e-9, 3.75e-9], atol=1e-15)
    np.testing.assert_allclose(both, np.sort(np.concatenate((rise, fall))), atol=1e-15)


def test_crossing_interpolates_between_samples():
    time = [0.0, 1e-9, 3e-9]
    value = [0.0, 0.2, 1.0]
    assert crossings(time, value, 0.6, "rise") == pytest.approx([2e-9], abs=1e-18)
    assert crossings(time, value, 0.6, "fall").size == 0
    assert crossings([0.0, 2e-9, 3e-9], [1.0, 0.2, 0.0], 0.6, "fall") == pytest.approx([1e-9], abs=1e-18)


def test_sample_on_the_level_counts_once():
    time = [0.0, 1.0, 2.0, 3.0]
    value = [0.0, 0.5, 1.0, 0.0]
    assert crossings(time, value, 0.5, "rise") == pytest.approx([1.0])
    assert crossings(time, value, 0.5, "both") == pytest.approx([1.0, 2.5])


@pytest.mark.parametrize("time, value", [
    ([], []),
    ([0.0], [1.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]),
    ([0.0, np.inf, 2.0], [0.0, 0.5, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 0.5, 1.0]),
    ([[0.0, 1.0], [2.0, 3.0]], [[0.0, 1.0], [0.0, 1.0]]),
])
def test_crossings_reject_bad_waveforms(time, value):
    with pytest.raises(MeasurementError):
        crossings(time, value, 0.5)


def test_crossings_reject_bad_level_and_direction():
    with pytest.raises(MeasurementError):
        crossings([0.0, 1.0], [0.0, 1.0], np.nan)
    with pytest.raises(MeasurementError):
        crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")


# frequency

def test_uneven_sine_gives_four_gigahertz():
    time = uneven_time(10e-9)
    value = 0.9 + 0.4 * np.sin(2 * np.pi * 4.0e9 * time)
    assert frequency(time, value) == pytest.approx(4.0e9, rel=1e-4)
    assert frequency(time, value, level=0.9, start=2e-9, stop=8e-9) == pytest.approx(4.0e9, rel=1e-4)


def test_window_selects_its_own_frequency():
    time = uneven_time(20e-9)
    cycles = np.where(time < 10e-9, 2.0e9 * time, 20.0 + 4.0e9 * (time - 10e-9))
    value = np.sin(2 * np.pi * cycles)
    assert frequency(time, value, 0.0, start=1e-9, stop=9.9e-9) == pytest.approx(2.0e9, rel=1e-4)
    assert frequency(time, value, 0.0, start=10.1e-9, stop=19.9e-9) == pytest.approx(4.0e9, rel=1e-4)


def test_default_level_follows_the_window():
    time = uneven_time(12e-9)
    settle = np.clip(time / 2e-9, 0, 1)
    value = settle * (0.9 + 0.2 * np.sin(2 * np.pi * 4.0e9 * time))
    assert frequency(time, value, start=4e-9, stop=12e-9) == pytest.approx(4.0e9, rel=1e-4)


def test_frequency_counts_whole_cycles_only():
    time = np.linspace(0, 3.6e-9, 3601)
    value = triangle(time, 1e-9)
    assert frequency(time, value, 0.5) == pytest.approx(1e9, rel=1e-9)


def test_frequency_needs_enough_edges():
    time = np.linspace(0, 3.05e-9, 3051)
    value = np.sin(2 * np.pi * 1e9 * time - 0.5)
    with pytest.raises(MeasurementError):
        frequency(time, value, 0.0)
    assert frequency(time, value, 0.0, minimum_cycles=1) == pytest.approx(1e9, rel=1e-6)


def test_frequency_rejects_window_outside_run_and_flat_signal():
    time = np.linspace(0, 10e-9, 10001)
    value = np.sin(2 * np.pi * 1e9 * time)
    with pytest.raises(MeasurementError):
        frequency(time, value, start=20e-9, stop=30e-9)
    with pytest.raises(MeasurementError):
        frequency(time, value, 0.0, start=20e-9, stop=30e-9)
    with pytest.raises(MeasurementError):
        frequency(time, np.full_like(time, 0.9))
    with pytest.raises(MeasurementError):
        frequency(time, np.where(time > 5e-9, np.nan, value))


# phase errors

def test_late_feedback_is_positive_and_early_is_negative():
    reference = 8e-9 * np.arange(10) + 1e-9
    np.testing.assert_allclose(phase_errors(reference, reference + 100e-12), 100e-12, rtol=0, atol=1e-18)
    np.testing.assert_allclose(phase_errors(reference, reference - 100e-12), -100e-12, rtol=0, atol=1e-18)


def test_each_reference_edge_takes_its_nearest_feedback_edge():
    reference = 8e-9 * np.arange(5) + 1e-9
    shift = np.array([100e-12, -100e-12, 300e-12, -2e-9, 0.0])
    result = phase_errors(reference, reference + shift)
    np.testing.assert_allclose(result, shift, rtol=0, atol=1e-18)


def test_missing_feedback_edge_pairs_with_the_nearer_neighbour():
    reference = np.array([1e-9, 9e-9, 17e-9])
    feedback = np.array([1.1e-9, 16.5e-9])
    np.testing.assert_allclose(phase_errors(reference, feedback), [0.1e-9, 7.5e-9, -0.5e-9], rtol=0, atol=1e-18)


@pytest.mark.parametrize("reference, feedback", [
    ([], [1.0]),
    ([1.0], []),
    ([1.0, np.nan], [1.0, 2.0]),
    ([1.0, 2.0], [1.0, np.inf]),
    ([1.0, 2.0], [2.1, 1.1]),
    ([[1.0, 2.0]], [1.0, 2.0]),
])
def test_phase_errors_reject_bad_edge_lists(reference, feedback):
    with pytest.raises(MeasurementError):
        phase_errors(reference, feedback)


# worst magnitude

@pytest.mark.parametrize("values, worst", [
    ([-3, 2], -3),
    ([2, -3], -3),
    ([3, -2], 3),
    ([-2, 3], 3),
    ([0.5], 0.5),
    ([1e-12, -4e-12, 3e-12], -4e-12),
    ([[1.0, -5.0], [4.0, 2.0]], -5.0),
])
def test_worst_magnitude_keeps_sign(values, worst):
    assert worst_magnitude(values) == worst


@pytest.mark.parametrize("values", [[], [1.0, np.nan], [np.inf, 1.0]])
def test_worst_magnitude_rejects_bad_input(values):
    with pytest.raises(MeasurementError):
        worst_magnitude(values)


# average

SUPPLY_TIME = np.array([0.0, 0.7, 2.0, 2.1, 3.3, 5.0, 5.1, 8.0, 10.0]) * 1e-9
SUPPLY_CURRENT = np.array([1.0, 1.0, 1.0, 3.0, 3.0, 3.0, 1.0, 1.0, 1.0]) * 1e-3


def test_average_power_of_piecewise_current():
    power = 1.8 * average(SUPPLY_TIME, SUPPLY_CURRENT, 1e-9, 9e-9)
    assert power == pytest.approx(1.8 * 14.0e-3 / 8.0, rel=1e-12)


def test_average_window_inside_ramps():
    assert average(SUPPLY_TIME, SUPPLY_CURRENT, 2.05e-9, 5.05e-9) == pytest.approx(8.95e-3 / 3.0, rel=1e-12)
    assert average(SUPPLY_TIME, SUPPLY_CURRENT, 0.0, 10e-9) == pytest.approx(16.0e-3 / 10.0, rel=1e-12)


def test_average_of_sine_over_whole_periods_is_its_offset():
    time = uneven_time(10e-9)
    value = 2.0 + np.sin(2 * np.pi * time / PERIOD)
    assert average(time, value, 1e-9, 9e-9) == pytest.approx(2.0, abs=1e-4)


@pytest.mark.parametrize("start, stop", [(-1e-9, 5e-9), (5e-9, 11e-9), (6e-9, 5e-9), (5e-9, 5e-9), (np.nan, 5e-9)])
def test_average_rejects_window_outside_run(start, stop):
    with pytest.raises(MeasurementError):
        average(SUPPLY_TIME, SUPPLY_CURRENT, start, stop)


def test_average_rejects_bad_waveform():
    with pytest.raises(MeasurementError):
        average(SUPPLY_TIME, SUPPLY_CURRENT[:-1], 1e-9, 9e-9)
    with pytest.raises(MeasurementError):
        average(SUPPLY_TIME, np.where(SUPPLY_TIME > 4e-9, np.nan, SUPPLY_CURRENT), 1e-9, 9e-9)
