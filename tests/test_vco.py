"""Oscillator bench measurements"""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from pll import waveform

SPEC = importlib.util.spec_from_file_location("vco_bench", Path(__file__).resolve().parents[1] / "benches" / "vco.py")
vco = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(vco)


def fm_edges(carrier, deviation, tone, stop, drift=0.0, settling=0.0):
    """Rising-edge times of a carrier frequency-modulated by a sine, with a linear drift and a 30 ns settling."""
    time = np.linspace(0, stop, int(stop * carrier * 40))
    frequency = carrier + deviation * np.sin(2 * math.pi * tone * time) + drift * time / stop
    frequency -= settling * np.exp(-time / 30e-9)
    phase = np.concatenate([[0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(time))])
    return waveform.crossings(time, np.sin(2 * math.pi * phase), 0.0, "rise")


def test_tone_deviation_known_answer():
    print("tone deviation of 100 kHz on 4 GHz at 1 MHz, with 2 MHz of drift")
    edges = fm_edges(4e9, 100e3, 1e6, 1.1e-6, drift=2e6)
    assert vco.tone_deviation(edges, 1e6, start=0.05e-6) == pytest.approx(100e3, rel=0.05)


def test_tone_deviation_scales():
    print("tone deviation doubles with the modulation")
    small = vco.tone_deviation(fm_edges(4e9, 50e3, 1e6, 1.1e-6), 1e6)
    large = vco.tone_deviation(fm_edges(4e9, 100e3, 1e6, 1.1e-6), 1e6)
    assert large / small == pytest.approx(2, rel=0.05)


def test_tone_deviation_reference_removes_settling():
    print("tone deviation with a start-up settling, against the same run without the tone")
    with_tone = fm_edges(4e9, 50e3, 1e6, 1.1e-6, settling=20e6)
    without = fm_edges(4e9, 0.0, 1e6, 1.1e-6, settling=20e6)
    assert vco.tone_deviation(with_tone, 1e6, start=0.05e-6, reference=without) == pytest.approx(50e3, rel=0.05)
    assert vco.tone_deviation(without, 1e6, start=0.05e-6, reference=without) == 0.0


def test_tone_deviation_short_record_fails():
    print("tone deviation refuses less than one tone period")
    with pytest.raises(waveform.MeasurementError):
        vco.tone_deviation(fm_edges(4e9, 100e3, 1e6, 0.5e-6), 1e6)


def test_tone_deviation_garbled_edges_fail():
    print("tone deviation refuses edges out of order or not finite")
    edges = fm_edges(4e9, 100e3, 1e6, 1.1e-6)
    with pytest.raises(waveform.MeasurementError):
        vco.tone_deviation(edges[::-1], 1e6)
    edges[10] = np.nan
    with pytest.raises(waveform.MeasurementError):
        vco.tone_deviation(edges, 1e6)


def test_search_stops_at_first_code_above_set():
    print("Gm search stops at the first code whose peak reaches the set value")
    peaks = {0: 0.45, 1: 0.62, 3: 0.81, 7: 0.90, 15: 0.99}
    assert vco.search_code(peaks) == (3, True)
    peaks = {0: 0.45, 1: 0.82, 3: 0.78, 7: 0.90, 15: 0.99}
    assert vco.search_code(peaks) == (1, True)


def test_search_ends_on_every_cell_when_short():
    print("Gm search ends on every cell, flagged, when no code reaches the set value")
    assert vco.search_code({0: 0.03, 1: 0.37, 3: 0.56, 7: 0.70, 15: 0.79}) == (15, False)


def test_search_missing_or_garbled_peak_fails():
    print("Gm search refuses a missing or non-finite peak")
    with pytest.raises(waveform.MeasurementError):
        vco.search_code({0: 0.4, 1: 0.6, 3: 0.7, 15: 0.9})
    with pytest.raises(waveform.MeasurementError):
        vco.search_code({0: 0.4, 1: math.nan, 3: 0.7, 7: 0.8, 15: 0.9})


def test_band_figures_known_answer():
    print("band step and overlap of three bands")
    middle = {0: 4.10e9, 1: 4.00e9, 2: 3.95e9}
    top = {0: 4.30e9, 1: 4.20e9, 2: 4.15e9}
    bottom = {0: 3.90e9, 1: 3.80e9, 2: 3.75e9}
    step, overlap = vco.band_figures(middle, top, bottom)
    assert step == pytest.approx(100e6)
    assert overlap == pytest.approx(300.0)


def test_band_figures_worst_in_either_order():
    print("the largest step and smallest overlap are found wherever they lie")
    bottom = {0: 3.90e9, 1: 3.80e9, 2: 3.75e9}
    top = {0: 4.30e9, 1: 4.20e9, 2: 4.15e9}
    first = vco.band_figures({0: 4.10e9, 1: 4.00e9, 2: 3.95e9}, top, bottom)
    second = vco.band_figures({0: 4.05e9, 1: 4.00e9, 2: 3.90e9}, top, bottom)
    assert first[0] == pytest.approx(100e6) and second[0] == pytest.approx(100e6)
    assert first[1] == pytest.approx(300.0) and second[1] == pytest.approx(350.0)


def test_band_figures_reversed_step_counts_negative():
    print("a higher code that does not lower the frequency counts as -100%")
    middle = {0: 4.00e9, 1: 4.05e9}
    assert vco.band_figures(middle, {0: 4.2e9, 1: 4.2e9}, {0: 3.8e9, 1: 3.8e9})[1] == -100.0


def test_band_figures_missing_band_fails():
    print("band figures refuse a missing band")
    with pytest.raises(waveform.MeasurementError):
        vco.band_figures({0: 4.1e9, 2: 3.9e9}, {0: 4.2e9, 2: 4.0e9}, {0: 4.0e9, 2: 3.8e9})


def test_phase_noise_known_answer():
    print("phase noise of 1 nV/rtHz at 1 GHz/V, 1 MHz offset")
    # 1 Hz/rtHz of frequency noise gives 1 / (2 * 1e12), -123.0 dBc/Hz
    assert vco.phase_noise_dbc(1e9, 1e-9) == pytest.approx(-123.01, abs=0.01)
    assert vco.phase_noise_dbc(2e9, 1e-9) == pytest.approx(-123.01 + 6.02, abs=0.01)


def test_phase_noise_bad_input_fails():
    print("phase noise refuses a zero or negative density")
    with pytest.raises(waveform.MeasurementError):
        vco.phase_noise_dbc(1e9, 0.0)
    with pytest.raises(waveform.MeasurementError):
        vco.phase_noise_dbc(-1e9, 1e-9)
