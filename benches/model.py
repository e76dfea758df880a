#!/usr/bin/env python3
"""Model bench"""

import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import corner as model_corner  # noqa: E402
from model.fits import FitError  # noqa: E402
from pll import ladder, ngspice, waveform  # noqa: E402


def main():
    corner = ngspice.corner()
    params, loop = model_corner.small_signal(corner)

    print("model: linearised loop at the lock point", flush=True)
    report("bw_mhz", loop["bandwidth_hz"] / 1e6,
           "model: open-loop unity-gain frequency, linearised at the lock point with the gate-bias doublet")
    report("pm_deg", loop["margin_deg"], "model: phase margin at that frequency, half a reference period of delay included")
    report("kvco_mhz_per_v", loop["kvco_hz_per_v"] / 1e6, "oscillator runs either side of the lock voltage, gates at their bias")
    report("kvco_free_mhz_per_v", loop["kvco_free_hz_per_v"] / 1e6,
           "vtune step of 60 mV about the lock voltage on the oscillating tank, gates free, read 8 to 28 ns after it")
    report("kvco_loop_mhz_per_v", loop["kvco_loop_hz_per_v"] / 1e6,
           "the model's gain above the gates' pole: Kvco less the share that its node network gives the gates")
    report("step_gain_error_pct", 100 * (loop["kvco_loop_hz_per_v"] / loop["kvco_free_hz_per_v"] - 1),
           "the model's gain above the gates' pole against the stepped oscillator's")
    report("gate_share_pct", 100 * loop["gate_share"], "share of the vtune step that the gates follow, oscillating tank")
    report("gate_share_resting_pct", 100 * loop["gate_share_resting"], "the same share from the AC run on a resting tank")
    report("lock_vtune_v", loop["vtune_v"])
    report("band", loop["band"])
    report("icp_ua", loop["icp_a"] * 1e6)
    report("c1_pf", params["filter"]["c1_f"] * 1e12)
    report("gm_code", loop["gm_code"])
    report("oscillator_runs", loop["oscillator_runs"])
    report("cpu_min", cpu_minutes())
    return 0


def cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + resource.getrusage(resource.RUSAGE_SELF).ru_utime
    return usage / 60


def report(key, value, label=None):
    if label:
        print(f"# {key}: {label}")
    print(f"{key} = {value:.6g}", flush=True)


if __name__ == "__main__":
    try:
        raise SystemExit(main())
    except (ngspice.SimulationError, waveform.MeasurementError, FitError, ladder.LoopError, RuntimeError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        raise SystemExit(1)
