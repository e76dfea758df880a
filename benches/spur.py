#!/usr/bin/env python3
"""Reference spur bench"""

import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from pll import ngspice, waveform  # noqa: E402

REFERENCE_HZ = 125e6
PERIOD = 1 / REFERENCE_HZ
TARGET_HZ = 4.0e9
VMID = 0.85
SEARCH_BAND = 8
# (1 GHz / f)^2 per band code at tt, for the first prediction of the band only
BAND_WEIGHT = 0.00144
KVCO_GUESS = 800e6
# preset of the first run above vbias_var, since the swing pulls the gates' mean down by 92 to
# 109 mV at band 8 with every cell on
FIRST_PRESET = 0.1
LOCK_TRIALS = 4
KVCO_STEP = 0.05
ICP_CODE = 1

# clocks and the pump's start
EDGE = 50e-12
SOURCE_OHMS = 50
FIRST_EDGE = 4e-9
EXTRA_PULSE = 1e-9
ENABLE_AT = 5e-9

# Stand-in for the oscillator core at the reference frequency: the cross-coupled pair is a
# pair of diodes in common mode, so the tank's outputs sit on about 20 Ohm. The varactor's
# gates are AC-coupled, so the level only biases the coupling capacitors.
TANK_LEVEL = 0.7
CORE_OHMS = 20
GATE_GUESS = VMID + 0.4

# static offset search and ripple
SEARCH_CYCLES = 18
DRIFT_CYCLES = 6
FINAL_CYCLES = 24
OFFSET_TRIALS = 6
OFFSET_TOLERANCE = 0.5e-12
# the first two runs bracket the static offset at every corner (11 to 18 ps)
FIRST_OFFSET = 10e-12
FIRST_OFFSET_STEP = 10e-12
PERIODIC_TOLERANCE = 0.05
PERIODIC_FLOOR = 0.2e-6
EXTENSIONS = 2
HARMONICS = 8
POINTS_PER_CYCLE = 1024
STEP = 2e-12
MAX_STEP = 20e-12


def fit_cycles(time, value, frequency, start, cycles, harmonics=HARMONICS):
    """Drift and harmonics of a waveform over whole cycles from start.

    Returns the slope in units per second and the complex peak amplitudes of harmonics 1 to
    harmonics. The slope comes from the first and last cycles' means (or the ends of a single
    cycle), and is taken out before the transform, so a drift leaks into no harmonic.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise waveform.MeasurementError("time and value must be equal one-dimensional arrays of two samples or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise waveform.MeasurementError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise waveform.MeasurementError("time must increase")
    if not (np.isfinite(frequency) and frequency > 0) or int(cycles) != cycles or cycles < 1:
        raise waveform.MeasurementError(f"need a positive frequency and a whole number of cycles, not {frequency}, {cycles}")
    cycles = int(cycles)
    period = 1 / frequency
    stop = start + cycles * period
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise waveform.MeasurementError(f"window {start:g} to {stop:g} lies outside the run {time[0]:g} to {time[-1]:g}")

    # sample whole cycles on a uniform grid
    grid = start + np.arange(cycles * POINTS_PER_CYCLE) * period / POINTS_PER_CYCLE
    samples = np.interp(grid, time, value)

    # take out the drift
    if cycles > 1:
        means = samples.reshape(cycles, POINTS_PER_CYCLE).mean(axis=1)
        slope = (means[-1] - means[0]) / ((cycles - 1) * period)
    else:
        slope = (np.interp(stop, time, value) - samples[0]) / period
    samples = samples - slope * (grid - start)

    # harmonics by the discrete transform
    phase = 2 * np.pi * frequency * (grid - start)
    phasors = np.array([2 * np.mean(samples * np.exp(-1j * harmonic * phase)) for harmonic in range(1, harmonics + 1)])
    return float(slope), phasors


def spur_dbc(kvco, amplitude, reference_hz=REFERENCE_HZ):
    """Reference spur from the peak ripple on vtune at the reference frequency, narrowband FM."""
    values = np.array([kvco, amplitude, reference_hz], float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise waveform.MeasurementError(f"Kvco, ripple and reference must be positive, not {kvco}, {amplitude}, {reference_hz}")
    beta = kvco * amplitude / reference_hz
    return float(20 * np.log10(beta / 2))


def next_offset(points):
    """Offset of zero drift on the least-squares line through the (offset, drift) points."""
    offsets, drifts = np.array(points, float).T
    if offsets.size < 2 or not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(drifts))):
        raise waveform.MeasurementError(f"need two finite points or more, not {points}")
    slope, intercept = np.polyfit(offsets, drifts, 1)
    if not slope > 0:
        raise waveform.MeasurementError(f"the drift does not rise with fdiv's lag: {points}")
    return float(-intercept / slope)


def periodic(first, second, tolerance=PERIODIC_TOLERANCE, floor=PERIODIC_FLOOR):
    """Whether two cycles' fundamentals agree, relatively or within the floor."""
    return abs(first - second) <= max(tolerance * max(abs(first), abs(second)), floor)


def body(corner, offset, vtune, gates, stop):
    """Bias, PFD, pump, filter and varactor on the tank stand-in, clocks offset by offset."""
    vdd = corner["vdd"]
    high = PERIOD / 2 - EDGE
    codes = {"icp_code1": (ICP_CODE >> 1) & 1, "icp_code0": ICP_CODE & 1}
    ties = [f"v{name} {name} 0 {vdd * level:g}" for name, level in codes.items()]
    lines = [
        ".options method=trap reltol=1e-4 rshunt=1e13",
        f"vvdd vdd 0 {vdd:g}",
        f"vvcore vcore 0 {corner['vcore']:g}",

        # bias block with its other outputs loaded
        "xbias ibias_cp ibias_div ibias_det ibias_amp fixed_bias cell_bias vmid vmid_clamp vbias_var vset vref",
        "+ ref_good vdd vdd 0 bias",
        "xload_div ibias_div ibias_div 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=1.45 as=2.175 pd=12.58 ps=18.87",
        "xload_det ibias_det ibias_det 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xload_amp ibias_amp ibias_amp 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=20 ad=1.45 as=1.595 pd=15.8 ps=17.38",
        "xload_fix fixed_bias fixed_bias vcore vcore sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32",
        "xload_cel cell_bias cell_bias vcore vcore sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32",

        # Reference and fdiv through their source resistance. One extra reference pulse before
        # the first pair of edges leaves the PFD idle or in its up state, whichever it powered up
        # in, so each reference edge is paired with the fdiv edge next to it.
        f"vref ref_clock 0 pulse(0 {vdd:g} {FIRST_EDGE:.6e} {EDGE:g} {EDGE:g} {high:g} {PERIOD:g})",
        f"vref_extra ref_src ref_clock pulse(0 {vdd:g} {EXTRA_PULSE:.6e} {EDGE:g} {EDGE:g} 700p 1)",
        f"rref ref_src ref_in {SOURCE_OHMS}",
        f"vfdiv fdiv_src 0 pulse(0 {vdd:g} {FIRST_EDGE + offset:.6e} {EDGE:g} {EDGE:g} {high:g} {PERIOD:g})",
        f"rfdiv fdiv_src fdiv {SOURCE_OHMS}",
        "vwide_clear wide_clear 0 0",

        # loop at the loop's pump code, enabled once the PFD is paired
        *ties,
        f"vcp_enable cp_enable 0 pwl(0 0 {ENABLE_AT:.6e} 0 {ENABLE_AT + EDGE:.6e} {vdd:g})",
        "vclamp clamp 0 0",
        "xpfd ref_in fdiv up upb dn dnb wide wide_clear vdd 0 pfd",
        "xcp up upb dn dnb vctrl icp_code1 icp_code0 cp_enable ibias_cp vdd 0 charge_pump",
        "xfilter vctrl vtune clamp vmid_clamp vdd 0 loop_filter",
        "cw_vtune vtune 0 10f",

        # varactor on the tank stand-in
        "vprecharge precharge 0 0",
        "xvaractor outp outn vtune vbias_var precharge vdd 0 varactor",
        "xcoil outp outn ct 0 coil",
        f"vtank tank 0 {TANK_LEVEL:g}",
        f"rcore ct tank {CORE_OHMS}",

        f".ic v(vctrl)={vtune:.5f} v(vtune)={vtune:.5f} v(xfilter.zero)={vtune:.5f}",
        # Preset the varactor's gates: left to the operating point, the kit's model overflows
        # in the first Newton steps. Their 0.5 MOhm bias would take microseconds to settle them.
        f".ic v(xvaractor.gate_p)={gates:.5f} v(xvaractor.gate_n)={gates:.5f}",
    ]
    return "\n".join(lines)


class Loop:
    """The pump, filter and varactor deck at one corner."""

    def __init__(self, corner, vtune):
        self.corner, self.vtune, self.runs = corner, vtune, 0
        self.gates = GATE_GUESS

    def read_gate_level(self):
        """Bias block's gate level for the presets, from a short run before the pump starts."""
        self.run(0.0, 0, stop=2e-9)

    def run(self, offset, cycles, stop=None):
        stop = stop or FIRST_EDGE + cycles * PERIOD
        name = f"loop{self.runs}"
        self.runs += 1
        data, _ = ngspice.run(name, body(self.corner, offset, self.vtune, self.gates, stop), self.corner["dir"],
                              ["v(vtune)", "v(vctrl)", "v(xfilter.zero)", "v(vbias_var)"],
                              f"tran {STEP:g} {stop:g} 0 {MAX_STEP:g}",
                              includes=[self.corner["header"], self.corner["netlist"]])

        # preset the next run's gates to the bias block's level
        self.gates = float(data["v(vbias_var)"][-1])
        return data

    def drift(self, data, cycles):
        """Slope of C1's voltage over the last DRIFT_CYCLES, in volts per reference cycle."""
        start = FIRST_EDGE + (cycles - DRIFT_CYCLES) * PERIOD
        slope, _ = fit_cycles(data["time"], data["v(xfilter.zero)"], REFERENCE_HZ, start, DRIFT_CYCLES)
        return slope * PERIOD


def static_offset(loop):
    """fdiv's lag behind the reference at which the pump's charge per cycle is zero.

    Each run's C1 drift over its last cycles is one point, and the next offset is the zero of
    the line fitted through all points so far.
    """
    loop.read_gate_level()
    points = []
    offset = FIRST_OFFSET
    for _ in range(OFFSET_TRIALS):
        data = loop.run(offset, SEARCH_CYCLES)
        drift = loop.drift(data, SEARCH_CYCLES)
        points.append((offset, drift))
        print(f"  offset {offset * 1e12:8.3f} ps: C1 drifts {drift * 1e6:9.3f} uV a cycle", flush=True)
        following = offset + FIRST_OFFSET_STEP if len(points) < 2 else next_offset(points)
        if len(points) >= 2 and abs(following - offset) <= OFFSET_TOLERANCE:
            return following, points
        offset = following
    raise ngspice.SimulationError(f"no static offset within {OFFSET_TOLERANCE * 1e12:g} ps after {OFFSET_TRIALS} runs")


def ripple(loop, offset):
    """Fundamental of vtune at the reference frequency, once two cycles in a row agree."""
    cycles = FINAL_CYCLES
    for _ in range(EXTENSIONS + 1):
        data = loop.run(offset, cycles)
        time, vtune = data["time"], data["v(vtune)"]
        end = FIRST_EDGE + cycles * PERIOD
        _, last = fit_cycles(time, vtune, REFERENCE_HZ, end - PERIOD, 1)
        _, before = fit_cycles(time, vtune, REFERENCE_HZ, end - 2 * PERIOD, 1)
        last, before, second = last[0], before[0], last[1]
        drift = loop.drift(data, cycles)
        print(f"  {cycles} cycles: vtune fundamental {abs(before) * 1e6:.3f} then {abs(last) * 1e6:.3f} uV, "
              f"C1 drifts {drift * 1e6:.3f} uV a cycle", flush=True)
        if periodic(abs(before), abs(last)):
            inside = time >= end - PERIOD
            return {"amplitude_v": abs(last), "second_v": abs(second), "peak_to_peak_v": float(np.ptp(vtune[inside])),
                    "vtune_v": float(np.mean(vtune[inside])), "drift_v": drift, "cycles": cycles}
        cycles *= 2
    raise ngspice.SimulationError(f"vtune's ripple did not repeat within {cycles // 2} cycles")


def band_pair(band, frequency, target=TARGET_HZ, weight=BAND_WEIGHT):
    """The two adjacent bands around target, predicted from one band with 1/f^2 linear in the code."""
    if not (frequency > 0 and weight > 0):
        raise waveform.MeasurementError(f"need a positive frequency and weight, not {frequency}, {weight}")
    position = band + ((1e9 / target) ** 2 - (1e9 / frequency) ** 2) / weight
    lower = int(np.clip(np.floor(position), 0, 14))
    return lower, lower + 1


def lock_from_runs(points, target=TARGET_HZ):
    """Lock voltage and Kvco from a parabola through three (vtune, frequency) points.

    The first two must bracket target, and the lock voltage is the parabola's crossing between them.
    """
    u, f = (np.array(column, float) for column in zip(*points))
    if u.size != 3 or not (np.all(np.isfinite(u)) and np.all(np.isfinite(f))) or len(set(u)) != 3:
        raise waveform.MeasurementError(f"need three finite points at different vtune, not {points}")
    low, high = sorted(u[:2])
    curve = np.polynomial.Polynomial.fit(u, f, 2)
    roots = [root.real for root in (curve - target).roots()
             if abs(root.imag) < 1e-9 and low - 1e-9 <= root.real <= high + 1e-9]
    if len(roots) != 1:
        raise waveform.MeasurementError(f"the parabola crosses {target / 1e9:g} GHz {len(roots)} times "
                                        f"between {low:.4f} and {high:.4f} V")
    lock = float(roots[0])
    return lock, float(curve.deriv()(lock))


def lock_point(corner):
    """Band nearest 4.0 GHz at vmid, the vtune that gives 4.0 GHz on it, and Kvco there.

    Every run's gates are preset from the runs before it, and a run whose gates end r from
    vbias_var stands for vtune - r.
    """
    # imported here, so the tests of this file need no oscillator bench
    import vco

    bench = vco.Bench(corner)
    bench.bias()
    bench.shifts[VMID, SEARCH_BAND, vco.GM_ALL] = -FIRST_PRESET

    def at(result, vtune):
        return vtune - result["gate_residual_v"], result["frequency_hz"]

    def at_vmid(result):
        return result["frequency_hz"] + KVCO_GUESS * result["gate_residual_v"]

    # Predict the band from band 8, then settle it on the pair around 4.0 GHz
    known = {SEARCH_BAND: at_vmid(bench.run(SEARCH_BAND, VMID))}
    wanted = [band for band in band_pair(SEARCH_BAND, known[SEARCH_BAND]) if band not in known]
    for _ in range(8):
        runs = bench.many([(band, VMID) for band in wanted])
        known |= {band: at_vmid(result) for (band, _), result in runs.items()}
        band, wanted = vco.band_choice(known)
        if band is not None:
            break
    else:
        raise ngspice.SimulationError(f"no band nearest {TARGET_HZ / 1e9:g} GHz settled from bands {sorted(known)}")
    print(f"  band {band} from bands {sorted(known)}", flush=True)

    # Aim a pair of runs KVCO_STEP either side of the lock voltage until it brackets 4.0 GHz
    centre = at(bench.run(band, VMID), VMID)
    vtune = VMID + (TARGET_HZ - centre[1]) / KVCO_GUESS
    tried = [centre]
    for _ in range(LOCK_TRIALS):
        vtune = float(np.clip(vtune, 0.3, corner["vdd"] - 0.3))
        points = [(band, vtune - KVCO_STEP), (band, vtune + KVCO_STEP)]
        runs = bench.many(points, tolerance=vco.GATE_TOLERANCE)
        low, high = (at(runs[point], point[1]) for point in points)
        tried += [low, high]
        slope = (high[1] - low[1]) / (high[0] - low[0])
        if not slope > 0:
            raise ngspice.SimulationError(f"band {band} does not tune up about {vtune:.3f} V")
        if low[1] <= TARGET_HZ <= high[1]:
            break
        vtune += (TARGET_HZ - 0.5 * (low[1] + high[1])) / slope
    else:
        raise ngspice.SimulationError(f"no pair of runs on band {band} brackets {TARGET_HZ / 1e9:g} GHz "
                                      f"after {LOCK_TRIALS} tries")
    third = min((point for point in tried if point not in (low, high)),
                key=lambda point: abs(point[0] - 0.5 * (low[0] + high[0])))
    vtune, kvco = lock_from_runs([low, high, third])
    if not kvco > 0:
        raise ngspice.SimulationError(f"Kvco {kvco / 1e6:.1f} MHz/V is not positive")
    return band, vtune, kvco, bench.simulations


def main():
    corner = ngspice.corner()
    print(f"spur bench at {corner['name']}: vdd {corner['vdd']} V, pump code {ICP_CODE}", flush=True)

    print("  lock point and Kvco", flush=True)
    band, vtune, kvco, simulations = lock_point(corner)
    print(f"  lock point: band {band}, vtune {vtune:.4f} V, Kvco {kvco / 1e6:.1f} MHz/V "
          f"after {simulations} oscillator runs", flush=True)

    print("  static offset", flush=True)
    loop = Loop(corner, vtune)
    offset, points = static_offset(loop)
    print(f"  static offset {offset * 1e12:.3f} ps after {len(points)} runs", flush=True)

    print("  ripple at the static offset", flush=True)
    result = ripple(loop, offset)
    dbc = spur_dbc(kvco, result["amplitude_v"])
    second = spur_dbc(kvco, result["second_v"], 2 * REFERENCE_HZ)

    figures = {
        "ref_dbc": dbc,
        "ref2_dbc": second,
        "ripple_uv": result["amplitude_v"] * 1e6,
        "ripple2_uv": result["second_v"] * 1e6,
        "ripple_pp_uv": result["peak_to_peak_v"] * 1e6,
        "static_offset_ps": offset * 1e12,
        "kvco_mhz_per_v": kvco / 1e6,
        "lock_vtune_v": vtune,
        "vtune_v": result["vtune_v"],
        "band": band,
        "drift_uv_per_cycle": result["drift_v"] * 1e6,
        "cycles": result["cycles"],
        "oscillator_runs": simulations,
        "loop_runs": loop.runs,
        "cpu_min": resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60,
    }
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, waveform.MeasurementError) as error:
        print(f"spur bench failed: {error}", file=sys.stderr)
        sys.exit(1)
