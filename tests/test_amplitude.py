"""Amplitude bench measurement tests."""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches import amplitude
from pll.ngspice import SimulationError
from pll.waveform import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 250e-12
VDD = 1.8


def uneven_time(stop, smallest=2e-12, largest=6e-12, seed=3):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(smallest, largest, int(stop / smallest) + 2)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def tank(time, peak, second=0.0, offset=0.0):
    """Differential tank voltage with a second harmonic that shifts its crest and trough alike."""
    phase = 2 * np.pi * time / PERIOD
    return offset + peak * np.sin(phase) + second * np.cos(2 * phase)


# differential peak

def test_sine_gives_its_peak_not_twice_it():
    time = uneven_time(20e-9)
    assert amplitude.differential_peak(time, tank(time, 0.4), 2e-9, 20e-9) == pytest.approx(0.4, rel=1e-3)


def test_peak_ignores_offset_and_even_harmonic():
    time = uneven_time(20e-9)
    value = tank(time, 0.8, second=0.05, offset=-0.03)
    assert amplitude.differential_peak(time, value, 2e-9, 20e-9) == pytest.approx(0.8, rel=2e-3)


def test_vertex_recovers_a_crest_between_samples():
    time = np.arange(0, 20e-9, 5e-12)
    value = tank(time + 1.7e-12, 0.4)
    plain = 0.5 * (value.max() - value.min())
    assert plain < 0.4 * (1 - 1e-4)
    assert amplitude.differential_peak(time, value, 1e-9, 19e-9) == pytest.approx(0.4, rel=2e-5)


def test_vertex_of_an_exact_parabola():
    time = np.array([1.0, 2.0, 4.0])
    value = -(time - 2.5) ** 2 + 3.0
    assert amplitude._vertex(time, value, 1) == pytest.approx(3.0)


def test_too_few_cycles_fail():
    time = uneven_time(2e-9)
    with pytest.raises(MeasurementError):
        amplitude.differential_peak(time, tank(time, 0.4), 0.0, 2e-9)


def test_empty_window_fails():
    time = uneven_time(5e-9)
    with pytest.raises(MeasurementError):
        amplitude.differential_peak(time, tank(time, 0.4), 6e-9, 8e-9)


def test_error_against_the_set_value():
    assert amplitude.error_pct(0.88) == pytest.approx(10.0)
    assert amplitude.error_pct(0.72) == pytest.approx(-10.0)


# core start and settling

def test_core_start_counts_whole_cycles_to_the_search_current():
    time = np.linspace(0, 40 * amplitude.PERIOD, 40001)
    tail = 2.8e-3 * (1 - np.exp(-time / (4 * amplitude.PERIOD)))
    # 2% of the final current is reached after 4 ln 50 = 15.6 cycles, so the 17th cycle's mean is the first inside
    assert amplitude.core_start(time, tail, 0.0, 40 * amplitude.PERIOD) == 17


def test_core_start_needs_two_cycles():
    time = np.linspace(0, 2e-9, 101)
    with pytest.raises(MeasurementError):
        amplitude.core_start(time, np.ones_like(time), 0.0, 1e-9)


def test_settling_counts_the_last_cycle_outside():
    peaks = 0.8 * np.array([1.10, 1.05, 0.98, 1.012, 1.009, 1.0, 0.995])
    assert amplitude.settling(peaks, 0.8) == (4, pytest.approx(10.0))


def test_settling_of_a_settled_loop_is_zero():
    assert amplitude.settling(np.full(5, 0.8), 0.8) == (0, pytest.approx(0.0))


# hand-over and pins

def test_handover_step_has_its_sign():
    time = np.linspace(0, 40e-9, 4001)
    rising = np.where(time < 20e-9, 2.8e-3, 2.9e-3)
    falling = np.where(time < 20e-9, 2.9e-3, 2.8e-3)
    assert amplitude.handover_step(time, rising, 20e-9) == pytest.approx(100e-6, rel=1e-3)
    assert amplitude.handover_step(time, falling, 20e-9) == pytest.approx(-100e-6, rel=1e-3)


def test_handover_outside_the_run_fails():
    time = np.linspace(0, 40e-9, 401)
    with pytest.raises(MeasurementError):
        amplitude.handover_step(time, np.ones_like(time), 5e-9)


def pulses(time, starts, width):
    value = np.zeros_like(time)
    for start in starts:
        value[(time >= start) & (time < start + width)] = VDD
    return value


def test_single_edge_found_and_doubles_refused():
    time = np.linspace(0, 100e-9, 10001)
    assert amplitude.single_edge(time, pulses(time, [30e-9], 80e-9), VDD / 2, "pin") == pytest.approx(30e-9, abs=1e-11)
    with pytest.raises(MeasurementError):
        amplitude.single_edge(time, pulses(time, [30e-9, 60e-9], 8e-9), VDD / 2, "pin")
    with pytest.raises(MeasurementError):
        amplitude.single_edge(time, np.zeros_like(time), VDD / 2, "pin")


def test_strobes_read_each_decision():
    time = np.linspace(0, 100e-9, 10001)
    clock = pulses(time, [10e-9, 40e-9, 70e-9], 8e-9)
    output = pulses(time, [45e-9], 20e-9)
    decisions = amplitude.strobes(time, clock, output, VDD)
    assert [above for _, above in decisions] == [0, 1, 0]
    np.testing.assert_allclose([at for at, _ in decisions], [10e-9, 40e-9, 70e-9], atol=1e-11)


def test_strobe_with_a_middle_level_fails():
    time = np.linspace(0, 100e-9, 10001)
    clock = pulses(time, [10e-9], 8e-9)
    with pytest.raises(MeasurementError):
        amplitude.strobes(time, clock, np.full_like(time, VDD / 2), VDD)


def test_unfinished_strobe_fails():
    time = np.linspace(0, 100e-9, 10001)
    with pytest.raises(MeasurementError):
        amplitude.strobes(time, pulses(time, [95e-9], 10e-9), np.zeros_like(time), VDD)


def test_tap_margin_is_read_before_the_strobe():
    time = np.linspace(0, 20e-9, 2001)
    peak = np.where(time < 10e-9, 0.40, 0.45)
    tap = np.full_like(time, 0.38)
    assert amplitude.tap_margin(time, peak, tap, 10.5e-9) == pytest.approx(0.02)
    assert amplitude.tap_margin(time, tap, peak, 10.5e-9) == pytest.approx(-0.02)


def logic_pins(finished, failure, gm_lock=1):
    time = np.linspace(0, 100e-9, 101)
    level = {name: np.full_like(time, value * VDD) for name, value in
             (("v(finished)", finished), ("v(calibration_failure)", failure), ("v(gm_lock)", gm_lock))}
    return time, level


def test_pass_flag_follows_the_logic():
    logic = object.__new__(amplitude.CosimLogic)
    assert logic.passed(*logic_pins(1, 0), VDD) == 1
    assert logic.passed(*logic_pins(1, 1), VDD) == 0


def test_unfinished_pass_test_fails():
    logic = object.__new__(amplitude.CosimLogic)
    with pytest.raises(MeasurementError):
        logic.passed(*logic_pins(0, 0), VDD)
    with pytest.raises(MeasurementError):
        logic.passed(*logic_pins(1, 0, gm_lock=0), VDD)


def test_missing_vector_fails():
    with pytest.raises(SimulationError):
        amplitude.report({"time": np.arange(3.0)}, VDD, amplitude.SourceSequence(2), 100, 0.0, 0.0)


# deck

def test_top_drops_the_unused_blocks_only():
    top = amplitude.analog_top()
    names = {line.split()[0] for line in top.split("\n") if line.lower().startswith("x")}
    assert not {"xpfd", "xcp", "xdiv16"} & names
    assert {"xbias", "xvco", "xdet", "xcmp", "xamp", "xdiv2", "xfilter"} <= names


def test_count_reaches_instances_on_continuation_lines():
    text = """.subckt leaf a b
xm1 a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xm2 a b 0 0
+ sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends leaf
.subckt top a b
xone a
+ b leaf
xtwo a b leaf
.ends top
"""
    assert amplitude.transistors(amplitude.joined(text), "top") == 4


def test_source_steps_follow_the_levels():
    text = amplitude.pwl([(0.0, 0), (1e-9, 1), (3e-9, 0)], VDD)
    numbers = [float(word) for word in text[4:-1].split()]
    assert numbers == pytest.approx([0, 0, 1e-9, 0, 1.05e-9, 1.8, 3e-9, 1.8, 3.05e-9, 0])


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")
@pytest.mark.parametrize("above_from, failure, code", [(0, 0, "0000"), (2, 0, "0011"), (5, 1, "1111")])
def test_logic_timeline(tmp_path, above_from, failure, code):
    sources = [ROOT / "tests" / "cases" / "amplitude_cosim_tb.sv"] + [ROOT / "rtl" / name for name in amplitude.CosimLogic.FILES]
    command = ["iverilog", "-g2012", "-s", "amplitude_cosim_tb", "-o", str(tmp_path / "tb.vvp")]
    subprocess.run(command + [str(path) for path in sources], check=True)
    out = subprocess.run(["vvp", "-n", str(tmp_path / "tb.vvp"), f"+above_from={above_from}"], capture_output=True, text=True,
                         check=True).stdout
    assert f"failure {failure} gm_lock 1" in out
    assert "no end of the pass test" not in out
    # The core starts within 30 cycles of reset, so the bias wait was shortened from its 12 us default
    core = int(out.split("core_enable at ")[1].split()[0])
    assert core < 30 * 8000
    # Each search step waits the logic's own detector wait
    strobes = [int(line.split(" at ")[1].split()[0]) for line in out.splitlines() if line.startswith("strobe")]
    assert len(strobes) == min(above_from + 1, 4) + 1
    if len(strobes) > 2:
        assert np.diff(strobes[:-1]).tolist() == [14 * 8000] * (len(strobes) - 2)
    assert f"gm {code} sel_check 1" in out
