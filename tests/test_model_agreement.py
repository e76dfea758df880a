"""Loop bench comparison tests."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from pll.waveform import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
loop_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop_bench)


def test_difference_is_the_largest_gap_over_the_step():
    transistors = 1e-9 * np.exp(-np.arange(100) / 20)
    model = transistors.copy()
    model[7] += 0.15e-9
    model[40] -= 0.05e-9
    assert loop_bench.model_difference(model, transistors, 1e-9) == pytest.approx(0.15)
    assert loop_bench.model_difference(transistors, model, 1e-9) == pytest.approx(0.15)
    assert loop_bench.model_difference(model, transistors, 0.5e-9) == pytest.approx(0.30)


def test_difference_refuses_garbled_runs():
    run = np.ones(100) * 1e-12
    with pytest.raises(MeasurementError):
        loop_bench.model_difference(run[:99], run, 1e-9)
    broken = run.copy()
    broken[3] = np.nan
    with pytest.raises(MeasurementError):
        loop_bench.model_difference(broken, run, 1e-9)
    with pytest.raises(MeasurementError):
        loop_bench.model_difference([], [], 1e-9)


def test_placement_puts_the_reference_edge_at_first():
    timing = loop_bench.placement(41.3e-9, 100)
    period = 8e-9
    assert 0 <= timing["ref_delay"] < period
    assert (timing["ref_delay"] + 25e-12 - 41.3e-9) / period == pytest.approx(round((timing["ref_delay"] + 25e-12 - 41.3e-9) / period))
    assert timing["enable_at"] == pytest.approx(41.3e-9 - period / 2)
    assert timing["stop"] == pytest.approx(41.3e-9 + 100 * period + 0.5e-9)


def bank(code, vtune):
    """Oscillator whose 1/f^2 is linear in the code, with a gain of 700 MHz/V."""
    return (6.25e-20 + 0.19e-20 * (code - 6.3)) ** -0.5 + 0.7e9 * (vtune - 0.85)


class FakeDeck:
    cut = None
    corner = {"vdd": 1.8}


def fake_trial(calls):
    def trial(deck, name, band, gm_code, vtune, move_gates=True):
        calls.append((name, band, vtune, move_gates))
        # vtune sits 15 mV under its preset through the trial window
        measured = vtune - 0.015
        return bank(band, measured), 0.9, measured
    return trial


def test_two_band_trials_predict_the_band(monkeypatch):
    calls = []
    monkeypatch.setattr(loop_bench, "trial", fake_trial(calls))
    gm_code, band, vtune = loop_bench.presets(FakeDeck())
    names = [name for name, *_ in calls]
    assert gm_code == 0 and band == 6
    assert [name for name in names if name.startswith("trial_band")] == ["trial_band4", "trial_band6"]
    assert abs(bank(band, vtune) - loop_bench.TARGET_HZ) < loop_bench.FREQUENCY_TOLERANCE


def test_lock_voltage_trials_hold_the_gates_and_stop_on_the_frequency(monkeypatch):
    calls = []
    monkeypatch.setattr(loop_bench, "trial", fake_trial(calls))
    _, band, vtune = loop_bench.presets(FakeDeck())
    searched = [call for call in calls if call[0].startswith("trial_vtune")]
    assert searched and not any(move for *_, move in searched)
    assert all(move for name, *_, move in calls if not name.startswith("trial_vtune"))
    exact = 0.85 + (loop_bench.TARGET_HZ - bank(band, 0.85)) / 0.7e9
    assert abs(vtune - exact) < 2.2e-3


def test_predicted_band_is_clipped_to_the_bank():
    tried = {8: (bank(8, 0.85), 0.84), 12: (bank(12, 0.85), 0.84)}
    assert loop_bench.predict_band(tried) == 6
    low = {8: (3.0e9, 0.84), 12: (2.9e9, 0.84)}
    assert loop_bench.predict_band(low) == 0


def test_bands_that_do_not_tune_raise():
    with pytest.raises(loop_bench.ngspice.SimulationError):
        loop_bench.predict_band({8: (4.1e9, 0.84), 4: (4.0e9, 0.84)})


def test_analysis_time_comes_from_the_rusage_line():
    log = "Transient analysis time = 812.5\nTransient timepoints = 184450\n"
    assert loop_bench.analysis_seconds(log) == pytest.approx(812.5)
    with pytest.raises(loop_bench.ngspice.SimulationError):
        loop_bench.analysis_seconds("no such line")
