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
