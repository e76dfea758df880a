#!/usr/bin/env python3
"""Supply ripple bench at the lock point."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import vco  # noqa: E402
from vco import ngspice, waveform  # noqa: E402


def main():
    setting = ngspice.corner()
    print(f"ripple bench at {setting['name']}: vdd {setting['vdd']} V, vcore {setting['vcore']} V, "
          f"coil Q {setting['coil_q']:g}", flush=True)
    bench = vco.Bench(setting)
    vmid = bench.bias()["v(vmid)"]

    # Find the lock point as the calibration leaves it
    bench.search(vmid, every=False)
    band = bench.nearest_band(vmid)
    lock_vtune, lock = bench.lock_point(band, vmid)
    print(f"  lock point: band {band}, vtune {lock_vtune:.4f} V", flush=True)

    # Run with and without ripple on vdd
    deviation = vco.ripple(setting, band, lock_vtune, bench.gm_code, lock["gate_preset_v"], bench.vbias_var)
    vco.report({
        "ripple_dev_khz_per_mv": deviation / vco.RIPPLE_V / 1e3 / 1e3,
        "band_4g": band,
        "gm_code_search": bench.gm_code,
        "lock_vtune_v": lock_vtune,
        "simulations": bench.simulations,
        "cpu_min": vco.cpu_minutes(),
    })


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, waveform.MeasurementError) as error:
        print(f"ripple bench failed: {error}", file=sys.stderr)
        sys.exit(1)
