"""Lock point from short oscillator runs"""

import math

import pytest

from model import blocks
from pll.ngspice import SimulationError

CORNER = {"name": "tt", "temp": 27.0, "vdd": 1.8, "vcore": 1.5, "header": "header.spice", "netlist": "n.spice", "dir": "."}


def tank(band, vtune):
    """A made-up tank: 1/f^2 linear in the band code, a tanh C-V about 0.8 V."""
    y = 0.0563 + 0.00144 * band + 0.0060 * (1 - math.tanh((vtune - 0.8) / 0.35))
    return 1e9 / math.sqrt(y)


class FakeRuns:
    """Stand-in for blocks.Oscillator that counts the runs it is asked for."""

    def __init__(self, residual=0.0, amplitudes=None):
        self.corner = CORNER
        self.residual = residual
        self.amplitudes = amplitudes or {}
        self.asked = []

    def run(self, band, vtune, temperature, gm_code, tolerance=None):
        self.asked.append((band, round(vtune, 4), gm_code))
        effective = vtune - self.residual
        return {"frequency_hz": tank(band, effective), "vtune_v": effective,
                "amplitude_v": self.amplitudes.get(gm_code, 0.85)}


def brute_force_band():
    return min(range(16), key=lambda band: abs(tank(band, blocks.VMID) - blocks.TARGET_HZ))


def test_search_stops_at_the_first_code_over_the_set_amplitude():
    print("Gm search on made-up amplitudes")
    runs = FakeRuns(amplitudes={0: 0.46, 1: 0.64, 3: 0.80, 7: 0.95})
    assert blocks.search_runs(runs) == 3
    # code 3 lies within the margin, so it is asked for again at the search's tolerance
    assert [code for _, _, code in runs.asked] == [0, 1, 3, 3]


def test_nearest_band_matches_every_band_run():
    print("band prediction against a sweep of all sixteen bands")
    runs = FakeRuns()
    band, measured = blocks.nearest_band(runs, 3)
    assert band == brute_force_band()
    assert len(runs.asked) <= 4


def test_lock_point_finds_the_voltage_and_the_slope():
    print("lock voltage and Kvco on the made-up tank")
    for residual in (0.0, 0.01):
        runs = FakeRuns(residual=residual)
        band = brute_force_band()
        point = blocks.lock_point(runs, band, 3)
        assert tank(band, point["vtune_v"]) == pytest.approx(blocks.TARGET_HZ, abs=0.5e6)
        step = 1e-5
        slope = (tank(band, point["vtune_v"] + step) - tank(band, point["vtune_v"] - step)) / (2 * step)
        assert point["kvco_hz_per_v"] == pytest.approx(slope, rel=0.01)


def test_lock_point_fails_on_a_band_that_does_not_tune():
    print("a flat band must fail the lock point")

    class Flat(FakeRuns):
        def run(self, band, vtune, temperature, gm_code, tolerance=None):
            return {"frequency_hz": 3.9e9, "vtune_v": vtune, "amplitude_v": 0.85}

    with pytest.raises(SimulationError):
        blocks.lock_point(Flat(), 4, 3)


def test_oscillator_settles_and_corrects_vtune(monkeypatch):
    print("gate settling with a preset that starts 40 mV off")
    presets = []

    def oscillate(header, netlist, vdd, vcore, folder, band, vtune, gm_code, name, gate_preset, vbias_var, settle):
        presets.append(gate_preset)
        residual = 1.17 * (gate_preset - (vbias_var + 0.13))
        return {"frequency_hz": tank(band, vtune - residual), "amplitude_v": 0.85, "supply_a": 3e-3,
                "gate_residual_v": residual, "gate_preset_v": gate_preset, "vbias_var_v": vbias_var}

    monkeypatch.setattr(blocks.vco, "oscillate", oscillate)
    monkeypatch.setattr(blocks, "bias_output", lambda corner, header, node: 1.16)
    runs = blocks.Oscillator(CORNER, log=lambda *args, **kwargs: None)
    result = runs.run(4, 0.85, 27.0, 3)
    assert abs(result["gate_residual_v"]) <= blocks.SETTLE_TOLERANCE
    assert result["vtune_v"] == pytest.approx(0.85 - result["gate_residual_v"])
    assert len(presets) == 2

    # a second point starts from the first one's offset and needs one run
    runs.run(4, 0.80, 27.0, 3)
    assert len(presets) == 3 and runs.simulations == 3
    assert runs.run(4, 0.80, 27.0, 3) is runs.results[(27.0, 4, 0.8, 3)]


def test_search_presets_follow_the_cells_on(monkeypatch):
    print("preset of the search's next code from the last two")
    monkeypatch.setattr(blocks, "bias_output", lambda corner, header, node: 1.16)
    runs = blocks.Oscillator(CORNER, log=lambda *args, **kwargs: None)
    runs.offsets = {(27.0, 8, 0.85, 0): 0.033, (27.0, 8, 0.85, 1): 0.066, (27.0, 4, 0.85, 3): 0.2}
    assert runs._offset(27.0, 8, 0.85, 3) == pytest.approx(0.099)
    assert runs._offset(27.0, 4, 0.80, 3) == pytest.approx(0.2)


def test_a_failed_operating_point_is_run_again_without_it(monkeypatch):
    print("a run whose carried operating point fails is repeated without one")
    calls = []

    def oscillate(header, netlist, vdd, vcore, folder, band, vtune, gm_code, name, gate_preset, vbias_var, settle,
                  operating=None):
        calls.append(operating)
        if operating is not None:
            raise SimulationError("out of range for cosh")
        return {"frequency_hz": tank(band, vtune), "amplitude_v": 0.85, "supply_a": 3e-3,
                "gate_residual_v": 0.0, "gate_preset_v": gate_preset, "vbias_var_v": vbias_var}

    monkeypatch.setattr(blocks.vco, "oscillate", oscillate)
    monkeypatch.setattr(blocks, "bias_output", lambda corner, header, node: 1.16)
    runs = blocks.Oscillator(CORNER, log=lambda *args, **kwargs: None)
    runs.run(4, 0.85, 27.0, 3)
    runs.run(4, 0.80, 27.0, 3)
    assert calls == [{}, None, None]
    assert 27.0 in runs.no_operating
