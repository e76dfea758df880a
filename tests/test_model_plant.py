"""Plant and parameter file tests."""

import json
import math

import numpy as np
import pytest

from model.params import ParameterError, load_params, nominal, save_params
from model.plant import Plant

CASE = "tests/cases/model_tt.json"
SEARCH = dict(band=8, gm_code=0, icp_code=1, cp_enable=False, clamp=True, amp_enable=False,
              core_enable=True, precharge=False)


def settle(plant, cycles, **controls):
    for _ in range(cycles):
        observation = plant.step(**controls)
    return observation


# parameter file

def test_case_file_loads_and_says_how_it_was_made():
    params = load_params(CASE)
    assert "generated" in params["generated"]
    assert Plant(params).step(**SEARCH).frequency_hz > 3e9


def test_parameter_file_refuses_missing_or_garbled_input(tmp_path):
    with pytest.raises(ParameterError):
        load_params(tmp_path / "missing.json")
    (tmp_path / "bad.json").write_text("{ not json")
    with pytest.raises(ParameterError):
        load_params(tmp_path / "bad.json")
    broken = nominal()
    del broken["pump"]
    (tmp_path / "broken.json").write_text(json.dumps(broken))
    with pytest.raises(ParameterError):
        load_params(tmp_path / "broken.json")
    broken = nominal()
    broken["filter"]["r1_ohm"] = "3.9k"
    with pytest.raises(ParameterError):
        save_params(broken, tmp_path / "out.json")


# interface

def test_observation_fields():
    plant = Plant(nominal())
    observation = plant.step(**SEARCH)
    for name in ("fdiv_edges", "wide", "comparator", "ref_good", "phase_error_s", "frequency_hz", "amplitude_v", "vctrl_v"):
        assert hasattr(observation, name)
    assert all(0 <= edge < 8e-9 for edge in observation.fdiv_edges)


def test_plant_refuses_unknown_overrides_and_codes():
    with pytest.raises(ValueError):
        Plant(nominal(), overrides={"tank_loss": 1})
    plant = Plant(nominal())
    with pytest.raises(ValueError):
        plant.step(**{**SEARCH, "band": 16})
    with pytest.raises(ValueError):
        plant.step(**{**SEARCH, "gm_code": -1})


def test_clamp_holds_vctrl_at_vmid_and_the_pump_moves_it_once_open():
    plant = Plant(nominal())
    observation = settle(plant, 200, **{**SEARCH, "band": 0})
    assert observation.vctrl_v == pytest.approx(0.85, abs=1e-6)
    observation = settle(plant, 50, **{**SEARCH, "clamp": False, "band": 0})
    assert observation.vctrl_v == pytest.approx(0.85, abs=1e-6)
    observation = settle(plant, 50, **{**SEARCH, "cp_enable": True, "clamp": False, "band": 0})
    assert observation.vctrl_v < 0.7


def test_reference_good_after_its_wait_or_never():
    params = nominal()
    wait = round(params["bias"]["ref_good_s"] * 125e6)
    plant = Plant(params)
    assert not settle(plant, wait - 2, **SEARCH).ref_good
    assert settle(plant, 3, **SEARCH).ref_good
    never = Plant(params, overrides={"reference_never_good": True})
    assert not settle(never, 2 * wait, **SEARCH).ref_good


# amplitude

@pytest.mark.parametrize("rp", [250.0, 320.0, 450.0])
def test_search_amplitude_follows_the_tank_resistance(rp):
    plant = Plant(nominal(), overrides={"tank_resistance_ohm": rp})
    for cells, code in enumerate((0, 1, 3, 7, 15)):
        observation = settle(plant, 20, **{**SEARCH, "gm_code": code})
        assert observation.amplitude_v == pytest.approx(2 / math.pi * (2.8e-3 + 0.6e-3 * cells) * rp, rel=0.01)
        observation = plant.step(**{**SEARCH, "gm_code": code}, strobe=True)
        assert observation.comparator == (observation.amplitude_v > 0.8)


def test_amplitude_loop_reaches_the_set_value_and_check_passes():
    plant = Plant(nominal(), overrides={"tank_resistance_ohm": 320.0})
    settle(plant, 20, **{**SEARCH, "gm_code": 3})
    observation = settle(plant, 200, **{**SEARCH, "gm_code": 3, "amp_enable": True})
    assert observation.amplitude_v == pytest.approx(0.8, rel=0.01)
    assert plant.step(**{**SEARCH, "gm_code": 3, "amp_enable": True}, strobe=True, sel_check=True).comparator


def test_lossy_tank_leaves_the_amplitude_loop_at_its_ceiling():
    plant = Plant(nominal(), overrides={"tank_resistance_ohm": 150.0})
    observation = settle(plant, 300, **{**SEARCH, "gm_code": 15, "amp_enable": True})
    assert observation.amplitude_v == pytest.approx(2 / math.pi * (4.5e-3 + 2.4e-3) * 150, rel=0.01)
    assert not plant.step(**{**SEARCH, "gm_code": 15, "amp_enable": True}, strobe=True, sel_check=True).comparator


# frequency

def fdiv_count(plant, band, cycles=256, **controls):
    return sum(len(plant.step(**{**SEARCH, "band": band, **controls}).fdiv_edges) for _ in range(cycles))


def test_fdiv_count_tells_the_bands_apart_in_order():
    plant = Plant(nominal())
    settle(plant, 50, **SEARCH)
    counts = [fdiv_count(plant, band) for band in (0, 6, 15)]
    assert counts[0] > 256 >= counts[1] - 1 and counts[1] > counts[2]


def test_offset_that_no_band_covers():
    plant = Plant(nominal(), overrides={"frequency_offset_hz": 1.5e9})
    settle(plant, 50, **SEARCH)
    assert fdiv_count(plant, 15) > 300


def test_slow_oscillator_after_lock():
    params = nominal()
    plant = Plant(params, overrides={"slow_after_s": 20e-6, "slow_offset_hz": -300e6})
    locked = dict(SEARCH, band=6, gm_code=3, cp_enable=True, clamp=False, amp_enable=True)
    observation = settle(plant, 2000, **locked)
    assert abs(observation.phase_error_s) < 20e-12
    wide = [plant.step(**locked).wide for _ in range(1000)]
    assert any(wide)


def test_loop_locks_from_vmid_on_the_nearest_band():
    plant = Plant(nominal(), temperature_c=27.0, seed=3)
    settle(plant, 50, **{**SEARCH, "band": 6, "gm_code": 3})
    controls = dict(SEARCH, band=6, gm_code=3, cp_enable=True, clamp=False, amp_enable=True)
    errors = [plant.step(**controls).phase_error_s for _ in range(600)]
    assert np.max(np.abs(errors[-50:])) < 5e-12
    assert not plant.step(**controls).wide


def test_pump_builds_up_after_its_enable():
    rises = []
    for shares in ([], [0.5, 0.5]):
        params = nominal()
        params["pump"]["start"] = shares
        plant = Plant(params, seed=2)
        settle(plant, 20, **{**SEARCH, "band": 0, "clamp": False})
        before = plant.step(**{**SEARCH, "band": 0, "clamp": False}).vctrl_v
        after = plant.step(**{**SEARCH, "band": 0, "clamp": False, "cp_enable": True}).vctrl_v
        rises.append(after - before)
    print(f"vctrl moved {rises[0] * 1e3:.1f} mV at full current, {rises[1] * 1e3:.1f} mV at half")
    assert rises[1] == pytest.approx(rises[0] / 2, rel=0.1)
