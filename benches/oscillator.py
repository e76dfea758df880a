#!/usr/bin/env python3
"""Oscillator bench at the band nearest 4.0 GHz."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import vco  # noqa: E402
from vco import ngspice, waveform  # noqa: E402


def main():
    setting = ngspice.corner()
    header, netlist, vdd, folder = (setting[key] for key in ("header", "netlist", "vdd", "dir"))
    print(f"oscillator bench at {setting['name']}: vdd {vdd} V, vcore {setting['vcore']} V, "
          f"coil Q {setting['coil_q']:g}", flush=True)
    bench = vco.Bench(setting)
    figures = {}

    # Bias block at its operating point
    bias = bench.bias()
    vmid = bias["v(vmid)"]
    replicas = bias["i_fixed"] + bias["i_cell"]
    figures |= {"vmid_v": vmid, "vbias_var_v": bench.vbias_var, "gate_offset_v": bench.vbias_var - vmid,
                "fixed_bias_ua": bias["i_fixed"] * 1e6, "cell_bias_ua": bias["i_cell"] * 1e6}

    # Run the Gm search over every code
    code, reached, searched = bench.search(vmid)
    chosen = searched[code]
    cells = bin(code).count("1")
    tail = chosen["supply_a"] - replicas
    figures |= {"gm_code_search": code, "gm_cells": cells, "gm_spare_cells": 4 - cells, "gm_search_met": int(reached)}
    figures |= {f"gm_peak_c{other}_mv": result["amplitude_v"] * 1e3 for other, result in searched.items()}
    figures |= {"search_amplitude_mv": chosen["amplitude_v"] * 1e3, "search_tail_ma": tail * 1e3,
                "rp_oscillating_ohm": math.pi * chosen["amplitude_v"] / (2 * tail)}

    # Find the band nearest 4.0 GHz and tune it across the window
    band = bench.nearest_band(vmid)
    tuning = bench.many([(band, vco.WINDOW_LOW), (band, vco.WINDOW_HIGH)])
    centre = bench.run(band, vmid)
    low, high = tuning[band, vco.WINDOW_LOW], tuning[band, vco.WINDOW_HIGH]
    kvco_mid = bench.gain(band, vmid)

    # Find the lock point and its gain
    lock_vtune, lock = bench.lock_point(band, vmid)
    kvco_lock = bench.gain(band, lock_vtune)
    print(f"  lock point: band {band}, vtune {lock_vtune:.4f} V, Kvco {kvco_lock / 1e6:.0f} MHz/V", flush=True)

    # Measure the control node and the gates' noise at the lock point
    print(f"  control node at band {band}", flush=True)
    c3 = vco.control_capacitance(header, netlist, vdd, folder, lock_vtune, lock["tank_level_v"])
    density = vco.gate_noise(header, netlist, vdd, folder, lock_vtune, lock["tank_level_v"])

    figures |= {
        "band_4g": band,
        "f_4g_ghz": centre["frequency_hz"] / 1e9,
        "amplitude_mv": centre["amplitude_v"] * 1e3,
        "tune_down_mhz": (centre["frequency_hz"] - low["frequency_hz"]) / 1e6,
        "tune_up_mhz": (high["frequency_hz"] - centre["frequency_hz"]) / 1e6,
        "kvco_mhz_per_v": kvco_mid / 1e6,
        "lock_vtune_v": lock_vtune,
        "kvco_lock_mhz_per_v": kvco_lock / 1e6,
        "c3_pf": c3 * 1e12,
        "rp_lock_ohm": math.pi * lock["amplitude_v"] / (2 * (lock["supply_a"] - replicas)),
        "gate_noise_nv": density * 1e9,
        "gate_noise_dbc": vco.phase_noise_dbc(kvco_lock, density),
        "gate_residual_max_mv": max(bench.residuals) * 1e3,
        "core_current_ma": centre["supply_a"] * 1e3,
        "power_mw": centre["power_w"] * 1e3,
        "simulations": bench.simulations,
        "cpu_min": vco.cpu_minutes(),
    }
    if math.isfinite(bench.band_margin):
        figures["band_margin_mhz"] = bench.band_margin / 1e6
    vco.report(figures)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, waveform.MeasurementError) as error:
        print(f"oscillator bench failed: {error}", file=sys.stderr)
        sys.exit(1)
