"""Model figures at one corner."""

import importlib
import json
import subprocess
import sys
from pathlib import Path

import numpy as np

from model import blocks, linear
from model.loop import RAMP_HIGH, RAMP_LOW, Loop, temperature_ramp
from model.params import gate_share, save_params

ROOT = Path(__file__).resolve().parents[1]
COLD_START = ROOT / "benches" / "cold_start.py"


def pump_current(params, vctrl):
    """Mean of the up and down currents at vctrl (A)."""
    up = np.polynomial.polynomial.polyval(vctrl, params["pump"]["up_a"])
    down = np.polynomial.polynomial.polyval(vctrl, params["pump"]["down_a"])
    return float(0.5 * (up + down))


def loop_figures(params, temperature, log=print):
    """Bandwidth and phase margin at the lock point, and both temperature ramps."""
    loop = Loop(params)
    band = loop.nearest_band(temperature)
    vtune = loop.lock_voltage(band, temperature)
    kvco = loop.frequency(band, vtune, temperature)[1]
    icp = pump_current(params, vtune)
    bandwidth, margin = linear.unity_gain(params, icp, kvco)
    log(f"  lock point: band {band}, {vtune:.4f} V, Kvco {kvco / 1e6:.1f} MHz/V, Icp {icp * 1e6:.1f} uA", flush=True)
    _log_network(params, log)

    ramps = {}
    for name, start, stop in (("heating", RAMP_LOW, RAMP_HIGH), ("cooling", RAMP_HIGH, RAMP_LOW)):
        result = temperature_ramp(params, start, stop)
        ramps[name] = result
        log(f"  {name} {start:g} to {stop:g} C at 2 C/ms: band {result['band']}, vtune {result['vtune_v']:.3f} to "
            f"{result['end_vtune_v']:.3f} V, {result['slips']} slips, largest error {result['worst_error_s'] * 1e12:.1f} ps, "
            f"{result['cycles']} cycles in {result['seconds']:.1f} s", flush=True)
    return {"band": band, "vtune_v": vtune, "kvco_hz_per_v": kvco, "icp_a": icp,
            "bandwidth_hz": bandwidth, "margin_deg": margin, "ramps": ramps}


def small_signal(corner, log=print):
    """Bandwidth and phase margin from short runs at the corner's lock point, without the plant's tables."""
    params, point = blocks.small_signal(corner, log)
    icp = pump_current(params, point["vtune_v"])
    bandwidth, margin = linear.unity_gain(params, icp, point["kvco_hz_per_v"])
    log(f"  lock point: band {point['band']}, {point['vtune_v']:.4f} V, Kvco {point['kvco_hz_per_v'] / 1e6:.1f} MHz/V, "
        f"Icp {icp * 1e6:.1f} uA", flush=True)
    _log_network(params, log)
    resting = point["resting_varactor"]
    gains = {"gate_share": point["step"]["share"],
             "gate_share_resting": resting["c_var_f"] / (resting["c_var_f"] + resting["c_couple_f"]),
             "kvco_free_hz_per_v": point["step"]["gain_hz_per_v"],
             "kvco_loop_hz_per_v": point["kvco_hz_per_v"] * (1 - gate_share(params))}
    return params, dict(point, icp_a=icp, bandwidth_hz=bandwidth, margin_deg=margin, **gains)


def _log_network(params, log):
    log(f"  filter: R1 {params['filter']['r1_ohm']:.0f} Ohm, C1 {params['filter']['c1_f'] * 1e12:.2f} pF, "
        f"C2 {params['filter']['c2_f'] * 1e12:.3f} pF, R3 {params['filter']['r3_ohm']:.0f} Ohm", flush=True)
    var = params["varactor"]
    log(f"  varactor node: well {var['c_well_f'] * 1e12:.3f} pF, varactor {var['c_var_f'] * 1e12:.3f} pF, "
        f"coupling {var['c_couple_f'] * 1e12:.2f} pF, gate bias {var['r_gate_ohm'] / 1e3:.0f} kOhm, "
        f"tank common mode {-var['tank_share'] * 100:.2f}% of vtune", flush=True)


def noise(corner, params, loop, gm_code):
    """The noise budget of model.noise at the lock point and Gm code, when that module is there; None otherwise."""
    try:
        module = importlib.import_module("model.noise")
    except ModuleNotFoundError as error:
        if error.name != "model.noise":
            raise
        return None
    point = {"band": loop["band"], "vtune": loop["vtune_v"], "kvco": loop["kvco_hz_per_v"],
             "gm_code": gm_code}
    return module.noise_budget(corner, point, linear.equivalent_ladder(params, loop["icp_a"], loop["kvco_hz_per_v"]))


def cold_start(params_path, temperature, folder, log=print):
    """Lock time (us) from the logic's cold-start bench around the plant; None when it is not there."""
    if not COLD_START.exists():
        return None
    command = [sys.executable, str(COLD_START), str(params_path), f"{temperature:g}", "--folder", str(Path(folder) / "cold_start")]
    log(f"  cold start: {' '.join(command[1:])}", flush=True)
    done = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    (Path(folder) / "cold_start.log").write_text(done.stdout + done.stderr)
    if done.returncode == 0:
        for line in done.stdout.splitlines():
            words = line.replace("=", " ").split()
            if len(words) == 2 and words[0] == "lock_time_us":
                return float(words[1])
    raise RuntimeError(f"the cold start gave no lock_time_us (exit {done.returncode}); see {folder}/cold_start.log")


def characterise(corner, log=print, every_temperature=True, runs=None):
    """Measure the blocks and write the corner's parameters to the run folder.

    runs (a model.blocks.Oscillator) carries the gates' presets from run to run, which the
    plant bench needs for its CPU budget; without it the oscillator runs as it always has.
    """
    params, figures = blocks.measure(corner, log, every_temperature, runs)
    path = corner["dir"] / "model_params.json"
    save_params(params, path)
    (corner["dir"] / "model_blocks.json").write_text(json.dumps(figures, indent=1, default=_plain) + "\n")
    log(f"  parameters written to {path}", flush=True)
    return params, figures, path


def _plain(value):
    if isinstance(value, np.ndarray):
        return value.tolist()
    if isinstance(value, (np.floating, np.integer)):
        return value.item()
    raise TypeError(f"{type(value).__name__} is not JSON")
