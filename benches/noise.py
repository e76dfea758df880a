#!/usr/bin/env python3
"""Noise bench"""

import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import corner as model_corner  # noqa: E402
from model.fits import FitError  # noqa: E402
from model.noise import NoiseError  # noqa: E402
from pll import ladder, ngspice, waveform  # noqa: E402


def main():
    corner = ngspice.corner()
    params, loop = model_corner.small_signal(corner)

    # budget at the lock point, on the linearised loop of the model bench
    budget = model_corner.noise(corner, params, loop, loop["gm_code"])
    print("  estimate from .noise and impulse sensitivity, not a noise simulation of the loop")
    for name, value in budget["table_ps"].items():
        print(f"  {name:36s} {value:.4f} ps rms")
    for name, value in budget["pn_1mhz_by_source_dbc"].items():
        print(f"  {name:36s} {value:.1f} dBc/Hz at 1 MHz, free-running")
    print(f"  spectra written to {corner['dir'] / 'noise_spectra.csv'}", flush=True)
    report("rj_ps", budget["rj_ps"], "model estimate: random jitter, 10 kHz to 40 MHz, from .noise and impulse sensitivity")
    report("pn_1mhz_dbc", budget["pn_1mhz_dbc"], "model estimate: oscillator phase noise at 1 MHz offset")
    report("reference_rj_ps", budget["reference_rj_ps"], "model estimate: the reference's share, apart")
    report("kvco_mhz_per_v", loop["kvco_hz_per_v"] / 1e6)
    report("lock_vtune_v", loop["vtune_v"])
    report("icp_ua", loop["icp_a"] * 1e6)
    report("gm_code", loop["gm_code"])
    usage = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + resource.getrusage(resource.RUSAGE_SELF).ru_utime
    report("cpu_min", usage / 60)
    return 0


def report(key, value, label=None):
    if label:
        print(f"# {key}: {label}")
    print(f"{key} = {value:.6g}", flush=True)


if __name__ == "__main__":
    try:
        raise SystemExit(main())
    except (ngspice.SimulationError, waveform.MeasurementError, FitError, NoiseError, ladder.LoopError,
            RuntimeError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        raise SystemExit(1)
