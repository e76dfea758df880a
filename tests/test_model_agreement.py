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


def geometric_edges(settled, offset, ratio, start=23.5e-9):
    """Four rising divider edges whose frequency approaches settled, offset below it at first, by a ratio a period."""
    frequencies = settled - offset * ratio ** np.arange(3)
    return start + np.concatenate([[0], np.cumsum(loop_bench.DIVIDER / frequencies)])


def test_recovery_finds_the_frequency_that_the_periods_approach():
    fit = loop_bench.recovery(geometric_edges(4.0034e9, 3e6, 0.5))
    assert fit["recovered"] == pytest.approx(4.0034e9, abs=1e3)
    assert fit["ratio"] == pytest.approx(0.5, rel=1e-3)
    assert loop_bench.remaining(fit, fit["at"] + fit["period"]) == pytest.approx(0.5 * (4.0034e9 - fit["last"]), rel=1e-3)


def test_recovery_without_a_trend_keeps_the_last_period():
    edges = 23.5e-9 + np.arange(4) * 8.001e-9
    fit = loop_bench.recovery(edges)
    assert fit["ratio"] == 0 and fit["recovered"] == pytest.approx(32 / 8.001e-9)
    assert loop_bench.remaining(fit, 80e-9) == 0
    with pytest.raises(loop_bench.ngspice.SimulationError):
        loop_bench.recovery(edges[:3])


def test_predicted_edge_follows_the_shifted_frequency():
    edges = 23.5e-9 + np.arange(4) * 8e-9
    fit = loop_bench.recovery(edges)
    assert loop_bench.predicted_edge(fit, 0.0, 80e-9) == pytest.approx(87.5e-9)
    # 4 MHz faster from the start moves the edge at 87.5 ns earlier by a thousandth of its time
    assert loop_bench.predicted_edge(fit, 4e6, 80e-9) == pytest.approx(87.5e-9 * (1 - 1e-3), rel=2e-5)


def test_placing_run_stops_once_between_reference_ramps():
    fit = loop_bench.recovery(geometric_edges(4.0034e9, 3e6, 0.5))
    text, stops = loop_bench.placing_run(1.8, 0.75e9, fit, 1.1e-9, 81.135e-9, -20e-12)
    assert len(stops) == 1
    stop_at = float(stops[0].split(">")[1])
    assert stop_at < 81.135e-9 - loop_bench.PLACE_MARGIN
    # halfway between a rising and a falling ramp of the reference
    assert ((stop_at - 1.1e-9) % 4e-9) == pytest.approx(2.05e-9, abs=1e-12)
    lines = text.strip().split("\n")
    assert lines.count("resume") == 1 and lines.count("delete all") == 1
    for source in ("vref", "vref_extra", "vcp_enable", "vrst_n", "vservo"):
        assert sum(line.startswith(f"alter @{source}[pulse]") for line in lines) == 1
    assert "let lp_first = lp_edge - 1e-09 + -2e-11" in lines
    assert "let lp_dv2 = (4e+09-lp_f6-lp_rest)/7.5e+08" in lines


def test_placing_figures_are_read_once_each():
    log = "\n".join(f"{name} = {index + 1}.5e-09" for index, name in enumerate(loop_bench.PLACING_FIGURES))
    figures = loop_bench.placing_figures(log + "\n")
    assert figures["lp_f6"] == pytest.approx(1.5e-9)
    assert figures["lp_enable"] == pytest.approx(5.5e-9)
    with pytest.raises(loop_bench.ngspice.SimulationError):
        loop_bench.placing_figures(log.replace("lp_first", "lp_other"))
    with pytest.raises(loop_bench.ngspice.SimulationError):
        loop_bench.placing_figures(log + "\nlp_dv2 = 0.002\n")


def test_tuning_gain_from_two_trials():
    assert loop_bench.tuning_gain((0.8108, 3.9933e9), (0.8148, 3.9976e9)) == pytest.approx(1.075e9)
    assert loop_bench.tuning_gain((0.8108, 3.9933e9), (0.8112, 3.9976e9)) == loop_bench.KVCO_GUESS
    assert loop_bench.tuning_gain((0.80, 3.99e9), (0.81, 4.10e9)) == loop_bench.GAIN_RANGE[1]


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
    gm_code, band, vtune, gain = loop_bench.presets(FakeDeck())
    names = [name for name, *_ in calls]
    assert gm_code == 0 and band == 6
    assert [name for name in names if name.startswith("trial_band")] == ["trial_band4", "trial_band6"]
    assert abs(bank(band, vtune) - loop_bench.TARGET_HZ) < loop_bench.FREQUENCY_TOLERANCE
    assert gain == pytest.approx(0.7e9, rel=0.01)


def test_lock_voltage_trials_hold_the_gates_and_stop_on_the_frequency(monkeypatch):
    calls = []
    monkeypatch.setattr(loop_bench, "trial", fake_trial(calls))
    _, band, vtune, _ = loop_bench.presets(FakeDeck())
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
