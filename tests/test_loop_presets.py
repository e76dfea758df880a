"""Band choice of the loop bench's trials."""

import importlib.util
from pathlib import Path

import pytest

from pll.ngspice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("loop_bench_presets", ROOT / "benches" / "loop.py")
loop_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop_bench)
band_candidates = loop_bench.band_candidates

TARGET = 4.0e9


def frequencies(codes, top=4.3e9, step=40e6):
    return {code: top - step * code for code in codes}


def test_bracketed_by_neighbours_needs_no_more():
    # 4.3 GHz less 40 MHz a code crosses 4.0 GHz between codes 7 and 8
    assert band_candidates(frequencies([6, 7, 8]), TARGET) == []


def test_a_gap_is_filled_nearest_the_crossing_first():
    assert band_candidates(frequencies([2, 12]), TARGET) == [6, 7, 8]
    assert band_candidates(frequencies([2, 12]), TARGET, width=1) == [7]


def test_all_above_walks_up_and_all_below_walks_down():
    assert band_candidates(frequencies([1, 2, 3]), TARGET) == [4, 5, 6]
    assert band_candidates(frequencies([10, 11, 12]), TARGET) == [7, 8, 9]


def test_the_ends_of_the_bank_stop_the_walk():
    slow = {0: 3.9e9, 1: 3.86e9}
    assert band_candidates(slow, TARGET) == []
    fast = {14: 4.1e9, 15: 4.06e9}
    assert band_candidates(fast, TARGET) == []


def test_a_frequency_that_rises_with_the_code_fails():
    with pytest.raises(SimulationError):
        band_candidates({3: 3.9e9, 5: 4.1e9}, TARGET)
