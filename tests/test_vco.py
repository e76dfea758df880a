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


def test_band_choice_settles_on_the_nearer_of_a_bracket():
    print("band nearest 4 GHz from the two bands around it")
    known = {0: 4.221e9, 8: 3.846e9, 4: 4.020e9, 5: 3.979e9}
    assert vco.band_choice(known) == (4, [])
    known[4] = 4.022e9
    assert vco.band_choice(known) == (5, [])


def test_band_choice_predicts_from_inverse_square():
    print("band choice asks for the pair where 1/f^2 meets the target")
    bands = {band: (1 / 4.22e9 ** 2 + band * 1.43e-21) ** -0.5 for band in range(16)}
    truth = min(bands, key=lambda band: abs(bands[band] - 4e9))
    band, wanted = vco.band_choice({0: bands[0], 8: bands[8]})
    assert band is None and truth in wanted and len(wanted) == 2
    assert vco.band_choice({band: bands[band] for band in [0, 8, *wanted]}) == (truth, [])


def test_band_choice_steps_when_the_prediction_misses():
    print("band choice walks on from a bracket that the fit did not find")
    known = {0: 4.22e9, 8: 3.85e9, 4: 4.05e9, 5: 4.01e9}
    band, wanted = vco.band_choice(known)
    assert band is None and wanted and all(other not in known for other in wanted)


def test_band_choice_at_the_range_ends():
    print("target beyond either end of the range settles on the end band")
    assert vco.band_choice({0: 3.9e9, 8: 3.6e9}) == (0, [])
    assert vco.band_choice({8: 4.6e9, 15: 4.3e9}) == (15, [])


def test_band_choice_refuses_a_reversed_bank():
    print("band choice refuses bands whose frequency rises with the code")
    with pytest.raises(waveform.MeasurementError):
        vco.band_choice({0: 3.9e9, 8: 4.1e9, 15: 4.05e9})
    with pytest.raises(waveform.MeasurementError):
        vco.band_choice({8: 3.9e9})


def test_predicted_shift_linear_in_band():
    print("gates' shift interpolated and extrapolated along the band")
    shifts = {(0.85, 8, 3): -0.094, (0.85, 9, 3): -0.093}
    assert vco.predicted_shift(shifts, 10, 0.85, 3) == pytest.approx(-0.092)
    assert vco.predicted_shift(shifts, 7, 0.85, 3) == pytest.approx(-0.095)


def test_predicted_shift_borrows_the_band_trend():
    print("one band known at a vtune takes the trend of the nearest vtune")
    shifts = {(0.85, 8, 3): -0.094, (0.85, 7, 3): -0.097, (0.45, 8, 3): -0.086}
    assert vco.predicted_shift(shifts, 7, 0.45, 3) == pytest.approx(-0.089)
    assert vco.predicted_shift(shifts, 8, 1.25, 3) == pytest.approx(-0.094)
    assert vco.predicted_shift({}, 8, 1.25, 3) == 0.0
    assert vco.predicted_shift({(0.85, 8, 1): -0.068}, 8, 0.85, 3) == pytest.approx(-0.068)


def test_operating_point_reads_node_voltages(tmp_path):
    print("operating point keeps node voltages and drops branch currents")
    path = tmp_path / "op.txt"
    path.write_text(" time  vmid  xvco.xcore.tail  vsupply#branch  time\n"
                    " 0.0  8.5829e-01  2.1e-01  -3.8e-03  0.0\n 5e-16  8.6e-01  2.2e-01  -3.9e-03  5e-16\n")
    assert vco.operating_point(path) == {"vmid": 0.85829, "xvco.xcore.tail": 0.21}
    path.write_text("nothing here\n")
    with pytest.raises(Exception):
        vco.operating_point(path)


def test_predicted_shift_across_codes():
    print("gates' shift of the next Gm code from the codes before it")
    shifts = {(0.85, 8, 0): -0.034, (0.85, 8, 1): -0.068}
    assert vco.predicted_shift(shifts, 8, 0.85, 3) == pytest.approx(-0.085)
    assert vco.predicted_shift({(0.85, 8, 0): -0.034}, 8, 0.85, 1) == pytest.approx(-0.034)


def test_decided_only_outside_the_span():
    print("an unsettled search peak settles the comparison only when clearly on one side")
    assert vco.decided(0.501, -0.0409) is False
    assert vco.decided(0.843, -0.067) is None
    assert vco.decided(0.950, -0.030) is True
    assert vco.decided(0.800, 0.0) is None


@pytest.mark.parametrize("name", ["oscillator", "ripple"])
def test_split_benches_load_with_the_shared_helpers(name):
    print(f"{name} bench loads and reaches the vco bench's helpers")
    path = Path(__file__).resolve().parents[1] / "benches" / f"{name}.py"
    spec = importlib.util.spec_from_file_location(f"{name}_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    assert callable(module.main)
    assert module.vco.Bench.nearest_band and module.vco.Bench.lock_point


def test_deck_leaves_out_the_converters_only_when_asked():
    print("oscillator deck keeps the divider and drops its converters on request")
    full = vco.deck(1.8, 1.5, 8, 0.85, gate_preset=1.25, guess={"vbias_var": 1.16})
    bare = vco.deck(1.8, 1.5, 8, 0.85, gate_preset=1.25, guess={"vbias_var": 1.16}, converters=False)
    assert "xbuf_out" in full and "xbuf_fb" in full
    assert "xbuf_out" not in bare and "xbuf_fb" not in bare and "xdiv2" in bare
    carried = vco.deck(1.8, 1.5, 8, 0.85, gate_preset=1.25, operating={"xdiv2.ck_p": 1.2, "xvco.xcore.bank_p3": 0.3})
    assert "v(xdiv2.ck_p)=1.2" in carried and "bank_p3)=0.3" not in carried
