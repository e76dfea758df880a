"""Detector-on-tank bench measurements"""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from pll import waveform

SPEC = importlib.util.spec_from_file_location("detector_tank", Path(__file__).resolve().parents[1] / "benches" / "detector_tank.py")
tank = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(tank)

FREQUENCY = 4e9


def tank_run(amplitude=0.8, dip=0.075, stop=tank.STOP, peak=0.41, reference=0.40, supply=4e-3):
    """Vectors of a run: outp and outn around 0.7 V with a common-mode dip at each crest."""
    time = np.linspace(0, stop, int(stop * FREQUENCY * 64) + 1)
    phase = 2 * math.pi * FREQUENCY * time
    half = amplitude / 2
    common = 0.7 + dip * half * np.cos(2 * phase)
    return {
        "time": time,
        "v(outp)": common + half * np.sin(phase),
        "v(outn)": common - half * np.sin(phase),
        "v(ct)": np.full(time.size, 0.7),
        "v(peak)": np.full(time.size, peak),
        "v(reference)": np.full(time.size, reference),
        "v(vset)": np.full(time.size, 0.4),
        "i(vvcore)": np.full(time.size, -supply),
    }


# balance

def test_balance_on_a_line():
    print("balance of peak - reference = 0.78 (A - 0.8) is 0.8 V, points in either order")
    points = [(0.79, 0.78 * (0.79 - 0.8)), (0.82, 0.78 * (0.82 - 0.8))]
    assert tank.balance(points) == pytest.approx(0.8, abs=1e-12)
    assert tank.balance(points[::-1]) == pytest.approx(0.8, abs=1e-12)


def test_balance_uses_the_nearest_bracket():
    print("a far point off the line does not move the balance")
    points = [(0.70, -0.2), (0.79, -0.0078), (0.82, 0.0156), (0.95, 0.5)]
    assert tank.balance(points) == pytest.approx(0.8, abs=1e-9)
    assert tank.balance(points[::-1]) == pytest.approx(0.8, abs=1e-9)


def test_balance_needs_a_bracket():
    print("points on one side of the balance fail")
    with pytest.raises(waveform.MeasurementError):
        tank.balance([(0.79, -0.01), (0.80, -0.002)])
    with pytest.raises(waveform.MeasurementError):
        tank.balance([(0.79, -0.01)])


def test_balance_refuses_a_falling_or_garbled_detector():
    print("a detector that falls with amplitude, or a NaN, fails")
    with pytest.raises(waveform.MeasurementError):
        tank.balance([(0.79, 0.01), (0.82, -0.02)])
    with pytest.raises(waveform.MeasurementError):
        tank.balance([(0.79, -0.01), (float("nan"), 0.02)])


# one run

def test_measure_known_tank():
    print("0.8 V differential with a 7.5% common-mode dip at the crests")
    result = tank.measure(tank_run())
    assert result["amplitude_v"] == pytest.approx(0.8, rel=1e-3)
    assert result["crest_ratio"] == pytest.approx(0.925, abs=2e-3)
    assert result["difference_v"] == pytest.approx(0.01, abs=1e-9)
    assert result["frequency_hz"] == pytest.approx(FREQUENCY, rel=1e-4)
    assert result["supply_a"] == pytest.approx(4e-3, rel=1e-9)
    assert result["vset_v"] == pytest.approx(0.4, rel=1e-9)


def test_measure_sign_of_difference():
    print("peak below reference reads negative")
    assert tank.measure(tank_run(peak=0.39, reference=0.40))["difference_v"] == pytest.approx(-0.01, abs=1e-9)


def test_measure_short_or_incomplete_run_fails():
    print("a run that stopped early or lost a vector fails")
    with pytest.raises(waveform.MeasurementError):
        tank.measure(tank_run(stop=tank.STOP / 2))
    data = tank_run()
    del data["v(reference)"]
    with pytest.raises(waveform.MeasurementError):
        tank.measure(data)


def test_differential_peak_is_half_the_swing():
    print("differential peak of a 0.8 V sine on any common mode")
    time = np.linspace(0, 1e-9, 4001)
    differential = 0.8 * np.sin(2 * math.pi * FREQUENCY * time)
    assert tank.differential_peak(differential + 0.3) == pytest.approx(0.8, rel=1e-6)
    with pytest.raises(waveform.MeasurementError):
        tank.differential_peak([])


# next run

def test_next_current_scales_the_whole_tail():
    print("4 mA of tail at 0.79 V, aimed at 0.82 V")
    result = {"supply_a": 4e-3, "amplitude_v": 0.79}
    assert tank.next_current(2.8e-3, result, 0.82) == pytest.approx(2.8e-3 + 4e-3 * (0.82 / 0.79 - 1), rel=1e-12)
    assert tank.next_current(2.8e-3, result, 0.70) < 2.8e-3
    assert tank.next_current(2.8e-3, result, 5.0) == tank.CORE_LIMITS[1]
    with pytest.raises(waveform.MeasurementError):
        tank.next_current(2.8e-3, {"supply_a": 0.0, "amplitude_v": 0.79}, 0.82)


def test_settled_finds_the_level_of_an_exponential_approach():
    level, start, ratio = 0.43, 0.40, 0.6
    samples = [level - (level - start) * ratio ** k for k in (1, 2, 3)]
    assert tank.settled(*samples) == pytest.approx(level, abs=1e-12)


def test_settled_keeps_the_last_sample_when_the_approach_does_not_shrink():
    assert tank.settled(0.40, 0.41, 0.425) == 0.425
    assert tank.settled(0.40, 0.41, 0.405) == 0.405


def test_moved_opens_peak_and_trough_about_their_common_mode():
    presets = {"peak": 0.45, "trough": 0.05, "shift": 0.30, "gates": 1.1}
    moved = tank.moved(presets, 0.02)
    assert moved["peak"] - moved["trough"] == pytest.approx(0.42)
    assert moved["shift"] == pytest.approx(0.29)
    assert moved["gates"] == 1.1
