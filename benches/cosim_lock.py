"""Lock detector co-simulation smoke test."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pll import ngspice, waveform  # noqa: E402

PERIOD = 8e-9
FIRST_EDGE = 4e-9
RESET_RELEASE = 18e-9
WIDE_FROM = 32
VDD = 1.8

# Drive the reference, the divider and reset through 100 ohm into 5 fF pins
SOURCES = f"""
.param vdd={VDD}
vref ref_src 0 pulse(0 {{vdd}} {FIRST_EDGE} 40p 40p 3.96n {PERIOD})
rref ref_src ref_clk 100
cref ref_clk 0 5f
vfdiv fdiv_src 0 pulse(0 {{vdd}} {FIRST_EDGE} 40p 40p 3.96n {PERIOD})
rfdiv fdiv_src fdiv 100
cfdiv fdiv 0 5f
vrst rst_n 0 pwl(0 0 {RESET_RELEASE} 0 {RESET_RELEASE + 40e-12} {{vdd}})
xdut ref_clk rst_n fdiv wide locked loss_of_lock wide_clear lock_detector_cosim
cl1 locked 0 5f
cl2 loss_of_lock 0 5f
cl3 wide_clear 0 5f
"""


def wide_source(first_cycle):
    """The latched flag as seen from the logic: set 0.5 ns after the reference edge, cleared after the falling edge."""
    start = FIRST_EDGE + PERIOD * first_cycle + 0.5e-9
    return f"vwide wide 0 pulse(0 {{vdd}} {start:.4g} 40p 40p 4.5n {PERIOD})\n"


def level(result, name, time):
    return float(np.interp(time, result["time"], result[f"v({name})"]))


def simulate(name, wide, cycles, folder, fragment):
    analysis = f"tran 10p {FIRST_EDGE + PERIOD * cycles:.4g} 0 20p"
    vectors = ["v(ref_clk)", "v(locked)", "v(loss_of_lock)", "v(wide_clear)", "v(wide)"]
    result, _ = ngspice.run(name, SOURCES + wide, folder, vectors, analysis, includes=[fragment])
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "dev" / "cosim_lock"))
    folder.mkdir(parents=True, exist_ok=True)

    # Build the logic as make rtl does, into this run's folder
    # ngspice lowers the case of a path in sim_args, so the path is relative to the run folder
    vvp = folder.resolve() / "lock_detector.vvp"
    print("iverilog lock_detector", flush=True)
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "rtl" / "lock_detector.sv")], check=True)
    fragment = folder / "lock_detector_cosim.sp"
    text = (ROOT / "rtl" / "lock_detector_cosim.sp").read_text().replace("$ROOT/build/rtl/lock_detector.vvp", "./lock_detector.vvp")
    fragment.write_text(text)

    # Lock, then hold the wide flag every cycle
    print(f"lock run: fdiv on the reference edge, wide set from cycle {WIDE_FROM}", flush=True)
    run = simulate("cosim_lock_in_lock", wide_source(WIDE_FROM), WIDE_FROM + 12, folder, fragment)
    time = run["time"]
    rises = waveform.crossings(time, run["v(locked)"], VDD / 2, "rise")
    if rises.size == 0:
        lock_cycles = -1
    else:
        lock_cycles = int(np.ceil((rises[0] - RESET_RELEASE) / PERIOD))
    locked_in_lock = int(level(run, "locked", FIRST_EDGE + PERIOD * (WIDE_FROM - 2)) > VDD / 2)
    loss_with_wide = int(level(run, "loss_of_lock", time[-1]) > VDD / 2)
    locked_after_wide = int(level(run, "locked", time[-1]) > VDD / 2)

    # Count clear pulses over 20 settled cycles
    window = (FIRST_EDGE + PERIOD * 5, FIRST_EDGE + PERIOD * 25)
    clear_rises = waveform.crossings(time, run["v(wide_clear)"], VDD / 2, "rise")
    clear_falls = waveform.crossings(time, run["v(wide_clear)"], VDD / 2, "fall")
    inside = clear_rises[(clear_rises >= window[0]) & (clear_rises < window[1])]
    widths = [clear_falls[clear_falls > rise][0] - rise for rise in inside if np.any(clear_falls > rise)]

    # Hold the wide flag from the start
    print("wide run: wide set every cycle from reset", flush=True)
    held = simulate("cosim_lock_with_wide", wide_source(0), 40, folder, fragment)
    locked_with_wide = int(np.max(held["v(locked)"]) > VDD / 2)

    print(f"lock_cycles = {lock_cycles}")
    print(f"locked_in_lock = {locked_in_lock}")
    print(f"loss_of_lock_with_wide = {loss_with_wide}")
    print(f"locked_after_wide = {locked_after_wide}")
    print(f"locked_with_wide = {locked_with_wide}")
    print(f"clear_pulses = {inside.size}")
    print(f"clear_cycles = {round((window[1] - window[0]) / PERIOD)}")
    print(f"clear_width_ns = {np.mean(widths) * 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, waveform.MeasurementError, subprocess.CalledProcessError) as error:
        print(f"cosim_lock failed: {error}", file=sys.stderr)
        sys.exit(1)
