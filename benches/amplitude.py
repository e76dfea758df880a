#!/usr/bin/env python3
"""Amplitude calibration bench"""

import argparse
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from pll import netlist, ngspice, waveform  # noqa: E402
from loop import transistors  # noqa: E402

PERIOD = 8e-9
TANK_PERIOD = 250e-12
STEPS_PER_CYCLE = 30
SET_PEAK = 0.8
VMID = 0.85
VBIAS_VAR = 1.25
# Reference edges and reset release as in the logic's timeline bench
REF_DELAY = 4e-9
RELEASE = 10e-9
# Amplitude loop length as the sequencer's hand-over wait and the settled window at its end, in reference cycles
LOOP_CYCLES = 100
SETTLED_CYCLES = 16
# The core has started once a reference cycle's mean tail current is within 2% of its mean in the cycle
# before the hand-over, the search current as the search ends
CORE_START_PCT = 2.0
# The hand-over has settled once every reference cycle's peak stays within 1% of the settled peak
SETTLE_PCT = 1.0
# Tail current around the hand-over: the mean over 10 ns before enable against 1 ns centred 5 ns after it
HANDOVER_BEFORE = 10e-9
HANDOVER_AFTER = 5e-9
HANDOVER_SPAN = 1e-9

# Blocks of pll.sp that take no part in the calibration. The two CML-to-CMOS buffers only load the
# divide-by-2's outputs, where their input pairs' gates stand in for them: 4.9 fF a pin, from an AC
# run of cml_to_cmos at tt with its inputs at the divider's 1.6 V level, 1 to 3 GHz. They held 40
# of the deck's transistors, switching rail to rail at 2 GHz.
UNUSED = ("xpfd", "xcp", "xdiv16", "xbuf_out", "xbuf_fb")
BUFFER_INPUT_LOAD = 4.9e-15
DIVIDER_OUTPUTS = ("i_p", "i_n", "q_p", "q_n")
GM_BITS = [f"gm_en{k}" for k in range(4)]

# Pins of pll that the logic drives, with their level while the logic is in reset
LOGIC_PINS = {"core_enable": 0, "precharge": 1, "amp_enable": 0, "sel_check": 0, "cmp_clk": 0, "clamp": 1,
              "cp_enable": 0, "icp_code1": 0, "icp_code0": 1, "gm_en3": 0, "gm_en2": 0, "gm_en1": 0, "gm_en0": 0,
              "band3": 1, "band2": 0, "band1": 0, "band0": 0}


# Measurements

def differential_peak(time_, value, start, stop, minimum_cycles=8):
    """Mean of half of crest minus trough over the whole cycles between start and stop.

    Each crest and trough is the vertex of the parabola through the extreme sample and
    its neighbours, so that the simulator's step does not clip the peak.
    """
    time_, value = np.asarray(time_, float), np.asarray(value, float)
    inside = (time_ >= start) & (time_ <= stop)
    if np.count_nonzero(inside) < 3:
        raise waveform.MeasurementError(f"no samples between {start:g} and {stop:g}")
    level = 0.5 * (value[inside].max() + value[inside].min())
    edges = waveform.crossings(time_, value, level, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < minimum_cycles + 1:
        raise waveform.MeasurementError(f"only {max(edges.size - 1, 0)} whole cycles between {start:g} and {stop:g}")
    halves = []
    for first, last in zip(edges[:-1], edges[1:]):
        index = np.nonzero((time_ > first) & (time_ < last))[0]
        if index.size < 4:
            raise waveform.MeasurementError(f"fewer than four samples in the cycle at {first:g}")
        crest = _vertex(time_, value, index[np.argmax(value[index])])
        trough = _vertex(time_, value, index[np.argmin(value[index])])
        halves.append(0.5 * (crest - trough))
    return float(np.mean(halves))


def _vertex(time_, value, index):
    """Extreme of the parabola through samples index - 1, index and index + 1."""
    if index == 0 or index == time_.size - 1:
        return float(value[index])
    t0, t1, t2 = time_[index - 1:index + 2] - time_[index]
    v0, v1, v2 = value[index - 1:index + 2]
    denominator = (t0 - t1) * (t0 - t2) * (t1 - t2)
    a = (t2 * (v1 - v0) + t1 * (v0 - v2) + t0 * (v2 - v1)) / denominator
    b = (t2 * t2 * (v0 - v1) + t1 * t1 * (v2 - v0) + t0 * t0 * (v1 - v2)) / denominator
    if a == 0:
        return float(v1)
    vertex = -b / (2 * a)
    if not t0 <= vertex <= t2:
        return float(v1)
    return float(v1 - b * b / (4 * a))


def single_edge(time_, value, threshold, name):
    """Time of the one rising edge of a control pin; none or several is an error."""
    edges = waveform.crossings(time_, value, threshold, "rise")
    if edges.size != 1:
        raise waveform.MeasurementError(f"{name} rose {edges.size} times, once expected")
    return float(edges[0])


def handover_step(time_, current, at):
    """Tail current just after the hand-over minus its mean just before."""
    before = waveform.average(time_, current, at - HANDOVER_BEFORE, at)
    after = waveform.average(time_, current, at + HANDOVER_AFTER - HANDOVER_SPAN / 2, at + HANDOVER_AFTER + HANDOVER_SPAN / 2)
    return after - before


def logic_level(time_, value, at, vdd, name):
    """0 or 1 for a logic pin at one instant; a level away from both rails is an error."""
    level = float(np.interp(at, time_, value))
    if level < 0.1 * vdd:
        return 0
    if level > 0.9 * vdd:
        return 1
    raise waveform.MeasurementError(f"{name} at {level:.3f} V at {at * 1e9:.2f} ns is neither low nor high")


def strobes(time_, clock, output, vdd):
    """Comparator decisions: (rising clock edge, output level at the clock's fall)."""
    rises = waveform.crossings(time_, clock, vdd / 2, "rise")
    falls = waveform.crossings(time_, clock, vdd / 2, "fall")
    decisions = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size == 0:
            raise waveform.MeasurementError(f"the strobe at {rise * 1e9:.2f} ns never ends")
        decisions.append((float(rise), logic_level(time_, output, later[0] - 20e-12, vdd, "cmp_out")))
    return decisions


def tap_margin(time_, peak, tap, at, lead=1e-9):
    """Peak minus the comparator's tap just before a strobe, ahead of the clock's kickback."""
    return float(np.interp(at - lead, time_, peak) - np.interp(at - lead, time_, tap))


def error_pct(peak):
    return 100 * (peak / SET_PEAK - 1)


def core_start(time_, tail, start, stop, tolerance=CORE_START_PCT):
    """Whole reference cycles from start until a cycle's mean tail is within tolerance (%) of the last cycle's before stop."""
    count = int(round((stop - start) / PERIOD))
    if count < 2:
        raise waveform.MeasurementError(f"fewer than two reference cycles between {start:g} and {stop:g}")
    means = np.array([waveform.average(time_, tail, start + k * PERIOD, start + (k + 1) * PERIOD) for k in range(count)])
    near = np.nonzero(np.abs(means / means[-1] - 1) <= tolerance / 100)[0]
    return int(near[0]) + 1


def cycle_peaks(time_, value, start, stop):
    """Differential peak in each whole reference cycle from start to stop."""
    count = int(round((stop - start) / PERIOD))
    return np.array([differential_peak(time_, value, start + k * PERIOD, start + (k + 1) * PERIOD) for k in range(count)])


def settling(peaks, settled, tolerance=SETTLE_PCT):
    """Reference cycles until every later cycle's peak stays within tolerance (%) of settled, and the largest deviation (%)."""
    deviation = 100 * (np.asarray(peaks) / settled - 1)
    away = np.nonzero(np.abs(deviation) > tolerance)[0]
    largest = deviation[np.argmax(np.abs(deviation))]
    return (int(away[-1]) + 1 if away.size else 0), float(largest)


# Deck

def analog_top():
    """pll.sp as drawn, less the blocks that the calibration does not use."""
    text = (ROOT / "spice" / "pll.sp").read_text()
    for instance in UNUSED:
        text, count = re.subn(rf"(?im)^{instance}\s.*(\n\+.*)*\n", "", text)
        if count != 1:
            raise ngspice.SimulationError(f"pll.sp has no single instance {instance}")
    return text


def joined(text):
    """Netlist text with continuation lines joined to their instance."""
    return re.sub(r"\n\+", " ", text)


def pwl(events, vdd, edge=50e-12):
    """Piecewise-linear source text for a list of (time, level) steps, starting at the first level."""
    points = [(0.0, events[0][1])]
    for at, level in events[1:]:
        points += [(at, points[-1][1]), (at + edge, level)]
    return "pwl(" + " ".join(f"{at:.6e} {level * vdd:g}" for at, level in points) + ")"


def edge(cycle):
    """Time of a rising reference edge, counted from the first."""
    return REF_DELAY + cycle * PERIOD


class CosimLogic:
    """pll_ctrl through d_cosim, inside the bench's own wrapper with the bias wait shortened."""

    FILES = ["amplitude_cosim.sv", "pll_ctrl.sv", "registers.sv", "sequencer.sv", "gm_search.sv", "band_search.sv",
             "lock_detector.sv"]
    VECTORS = ["v(finished)", "v(calibration_failure)", "v(gm_lock)"]

    def __init__(self, folder):
        folder = Path(folder).resolve()
        sources = [str(ROOT / "rtl" / name) for name in self.FILES]

        # Compile the wrapper into the run folder; ngspice lowers the case of sim_args, so its path is relative
        print("  iverilog amplitude_cosim", flush=True)
        compiled = subprocess.run(["iverilog", "-g2012", "-s", "amplitude_cosim", "-o", str(folder / "amplitude_cosim.vvp")]
                                  + sources, capture_output=True, text=True)
        if compiled.returncode:
            raise ngspice.SimulationError(f"iverilog failed: {compiled.stderr.strip()[:400]}")
        (folder / "amplitude_cosim.sp").write_text((ROOT / "rtl" / "amplitude_cosim.sp").read_text())

        # Take the run's length from the logic's own worst case, a search through every cell
        bench = folder / "amplitude_cosim_tb.vvp"
        compiled = subprocess.run(["iverilog", "-g2012", "-s", "amplitude_cosim_tb", "-o", str(bench),
                                   str(ROOT / "tests" / "cases" / "amplitude_cosim_tb.sv")] + sources,
                                  capture_output=True, text=True)
        if compiled.returncode:
            raise ngspice.SimulationError(f"iverilog failed on the timeline bench: {compiled.stderr.strip()[:400]}")
        timeline = subprocess.run(["vvp", "-n", str(bench), "+above_from=5"], capture_output=True, text=True, timeout=600)
        finished = re.search(r"finished at (\d+) ps", timeline.stdout)
        if timeline.returncode or not finished:
            raise ngspice.SimulationError(f"the logic's timeline bench gave no end of the pass test: {timeline.stdout[-300:]}")
        self.stop = int(finished[1]) * 1e-12 + 2 * PERIOD
        print(f"  the pass test ends by {int(finished[1]) / 1e3:.0f} ns when every cell is tried", flush=True)

    @staticmethod
    def stop_when(vdd):
        """The run ends where the logic raises finished, which is after the pass test's strobe."""
        return f"v(finished) > {0.95 * vdd:.4g}"

    def lines(self, vdd):
        pins = " ".join(LOGIC_PINS)
        return "\n".join([
            "* logic through d_cosim",
            ".include amplitude_cosim.sp",
            f"vrst_n rst_n 0 pwl(0 0 {RELEASE:.6e} 0 {RELEASE + 50e-12:.6e} {vdd:g})",
            "xlogic ref_in rst_n fdiv cmp_out ref_good",
            f"+ {pins} gm_lock calibration_failure finished amplitude_cosim",
        ])

    def passed(self, time_, data, vdd):
        if logic_level(time_, data["v(finished)"], time_[-1], vdd, "finished") != 1:
            raise waveform.MeasurementError("the logic did not finish the pass test within the run")
        if logic_level(time_, data["v(gm_lock)"], time_[-1], vdd, "gm_lock") != 1:
            raise waveform.MeasurementError("the logic did not assert gm_lock")
        return 1 - logic_level(time_, data["v(calibration_failure)"], time_[-1], vdd, "calibration_failure")


class SourceSequence:
    """The calibration sequence played by sources, for runs before the logic is co-simulated.

    The Gm steps are fixed in advance, so the comparator's decisions are only read back.
    """

    ENABLE = 4
    LAUNCH = 0.2e-9
    VECTORS = []

    def __init__(self, cells):
        self.cells = cells
        self.handover = self.ENABLE + 8 * (cells + 1) + 1
        self.stop = edge(self.handover + LOOP_CYCLES + 2) + 1e-9

    def lines(self, vdd):
        def at(cycle):
            return edge(cycle) + self.LAUNCH

        events = {name: [(0.0, level)] for name, level in LOGIC_PINS.items()}
        events["core_enable"].append((at(self.ENABLE), 1))
        events["precharge"].append((at(self.ENABLE), 0))
        for step in range(1, self.cells + 1):
            events[f"gm_en{step - 1}"].append((at(self.ENABLE + 8 * step), 1))
        for step in range(self.cells + 1):
            start = at(self.ENABLE + 8 * step + 7)
            events["cmp_clk"] += [(start, 1), (start + PERIOD / 2, 0)]
        events["amp_enable"].append((at(self.handover), 1))
        events["sel_check"].append((at(self.handover + LOOP_CYCLES), 1))
        start = at(self.handover + LOOP_CYCLES + 1)
        events["cmp_clk"] += [(start, 1), (start + PERIOD / 2, 0)]
        lines = ["* logic pins played by sources"]
        lines += [f"vlogic_{name} {name} 0 {pwl(steps, vdd)}" for name, steps in events.items()]
        return "\n".join(lines)

    def passed(self, time_, data, vdd):
        return None

    @staticmethod
    def stop_when(vdd):
        return None


def tail_devices(corner):
    """The core tail's devices, drain on ct and gate on core_bias, in the corner's netlist."""
    return netlist.mosfets(corner["netlist"], "vco_core", drain="ct", gate="core_bias")


def deck_body(corner, top, logic):
    vdd = corner["vdd"]
    tail = [f"@m.xpll.xvco.xcore.{instance}.m{kind}[id]" for instance, kind, _ in tail_devices(corner)]
    saves = ["v(xpll.outp)", "v(xpll.outn)", "v(cmp_out)", "v(cmp_clk)", "v(amp_enable)", "v(sel_check)", "v(core_enable)",
             "v(xpll.peak)", "v(xpll.reference)", "v(xpll.check)", "v(xpll.core_bias)", *tail, "v(xpll.vcore)"]
    saves += [f"v({bit})" for bit in GM_BITS] + logic.VECTORS
    lines = [
        top,
        "* supplies",
        f"vvdd vdd 0 {vdd:g}",
        "* reference clock through its source resistance",
        f"vref ref_clock 0 pulse(0 {vdd:g} {REF_DELAY - 25e-12:.6e} 50p 50p {PERIOD / 2 - 50e-12:g} {PERIOD:g})",
        "rref ref_clock ref_in 50",
        "cref ref_in 0 5f",
        "* pins of the blocks left out",
        "vwide wide 0 0",
        "vwide_clear wide_clear 0 0",
        "vfdiv fdiv 0 0",
        "* the buffers' input gates on the divide-by-2's outputs",
        *[f"cbuf_{pin} xpll.{pin} 0 {BUFFER_INPUT_LOAD:g}" for pin in DIVIDER_OUTPUTS],
        "xpll ref_in fdiv clk_out_p clk_out_n wide wide_clear cp_enable clamp amp_enable sel_check cmp_clk cmp_out",
        "+ core_enable precharge ref_good",
        "+ icp_code1 icp_code0 gm_en3 gm_en2 gm_en1 gm_en0 band3 band2 band1 band0 vdd 0 pll",
        "ccmp_out cmp_out 0 5f",
        logic.lines(vdd),
        # A small differential current at 3 GHz stands in for noise. It seeds the oscillation whenever the
        # core can start, and adds under 1 mV at the tank, away from its frequency.
        "iseed xpll.outn xpll.outp sin(0 10u 3e9)",
        # Preset the loop filter at the clamp level and the varactors at their precharged bias. Without the
        # varactors' own nodes held, gmin stepping drove the kit model's cosh out of range at ff_cold.
        f".ic v(xpll.vctrl)={VMID:g} v(xpll.vtune)={VMID:g} v(xpll.xfilter.zero)={VMID:g}",
        " ".join([".ic"] + [f"v(xpll.xvco.xvaractor.{node})={level:g}" for node, level in
                            (("gate_p", VBIAS_VAR), ("gate_n", VBIAS_VAR), ("xvar_p.p2", VMID), ("xvar_n.p2", VMID))]),
        # KLU took 17% off a 400 ns stretch of this deck, but one mismatch sample then stopped at
        # core_enable on a time step too small, after the varactor's model overflowed (cosh)
        ".options method=trap rshunt=1e13 reltol=1e-4",
        " ".join([".save"] + saves),
    ]
    return "\n".join(lines)


VECTORS = ["diff", "v(cmp_out)", "v(cmp_clk)", "v(amp_enable)", "v(sel_check)", "v(core_enable)", "v(xpll.peak)",
           "v(xpll.reference)", "v(xpll.check)", "v(xpll.core_bias)", "tail", "v(xpll.vcore)"]
VECTORS += [f"v({bit})" for bit in GM_BITS]


def run(args):
    corner = ngspice.corner()
    vdd = corner["vdd"]
    print(f"amplitude bench at {corner['name']}, seed {os.environ.get('SIGNOFF_SEED') or 'none'}", flush=True)
    top = analog_top()
    includes = [corner["header"], corner["netlist"], ROOT / "spice" / "vco.sp"]
    count = transistors(joined("\n".join(Path(path).read_text() for path in includes[1:]) + "\n" + top))

    if args.sources is None:
        logic = CosimLogic(corner["dir"])
    else:
        print(f"  development run, logic played by sources: the Gm search ends on {args.sources} cells", flush=True)
        logic = SourceSequence(args.sources)
    body = deck_body(corner, top, logic)

    # Whole run
    control = (f"let diff = v(xpll.outp) - v(xpll.outn)\n"
               f"let tail = {netlist.current('xpll.xvco.xcore', tail_devices(corner))}")
    # ngspice cuts trtol from 7 to 1 for the whole circuit when XSPICE devices are present, which made
    # 45% of the oscillator's steps shorter than the 5 ps limit. xtrtol keeps the default for the analog part.
    step = TANK_PERIOD / args.steps_per_cycle
    analysis = f"set xtrtol=7\ntran {step:.4g} {logic.stop:.6e} 0 {step:.4g}"
    started, cpu = time.time(), resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    data, _ = ngspice.run("amplitude", body, corner["dir"], VECTORS + logic.VECTORS, analysis, includes=includes,
                          control=control, stop_when=logic.stop_when(vdd))
    wall = time.time() - started
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - cpu
    return report(data, vdd, logic, count, wall, cpu)


def report(data, vdd, logic, count, wall, cpu):
    missing = [name for name in ["time"] + VECTORS + logic.VECTORS if name not in data]
    if missing:
        raise ngspice.SimulationError(f"the run wrote no {', '.join(missing)}")
    time_ = data["time"]

    # Sequence as the pins show it
    enabled = single_edge(time_, data["v(core_enable)"], vdd / 2, "core_enable")
    handover = single_edge(time_, data["v(amp_enable)"], vdd / 2, "amp_enable")
    check = single_edge(time_, data["v(sel_check)"], vdd / 2, "sel_check")
    decisions = strobes(time_, data["v(cmp_clk)"], data["v(cmp_out)"], vdd)
    search = [(at, above) for at, above in decisions if at < handover]
    final = [(at, above) for at, above in decisions if at > check]
    if not search or len(final) != 1:
        raise waveform.MeasurementError(f"{len(search)} strobes before the hand-over and {len(final)} after sel_check")
    for step, (at, above) in enumerate(search):
        code = sum(logic_level(time_, data[f"v({bit})"], at, vdd, bit) << k for k, bit in enumerate(GM_BITS))
        margin = tap_margin(time_, data["v(xpll.peak)"], data["v(xpll.reference)"], at)
        print(f"  strobe {step} at {at * 1e9:7.2f} ns, gm code {code:2d}: peak {margin * 1e3:+6.1f} mV from the reference, "
              f"read {'above' if above else 'below'}", flush=True)
    check_margin = tap_margin(time_, data["v(xpll.peak)"], data["v(xpll.check)"], final[0][0])
    gm_code = sum(logic_level(time_, data[f"v({bit})"], check, vdd, bit) << k for k, bit in enumerate(GM_BITS))

    # Settled amplitude over the loop's last cycles, and the cycles before them for the drift
    settled = differential_peak(time_, data["diff"], check - SETTLED_CYCLES * PERIOD, check)
    earlier = differential_peak(time_, data["diff"], check - 2 * SETTLED_CYCLES * PERIOD, check - SETTLED_CYCLES * PERIOD)
    at_handover = differential_peak(time_, data["diff"], handover - SETTLED_CYCLES * PERIOD, handover)
    core = waveform.average(time_, data["tail"], check - SETTLED_CYCLES * PERIOD, check)
    step = handover_step(time_, data["tail"], handover)
    vcore = waveform.average(time_, data["v(xpll.vcore)"], check - SETTLED_CYCLES * PERIOD, check)
    print(f"  peak before the hand-over {at_handover * 1e3:.1f} mV, settled {settled * 1e3:.1f} mV "
          f"({(settled - earlier) * 1e3:+.1f} mV over the last {SETTLED_CYCLES} cycles)", flush=True)

    # Core start and the loop's settling after the hand-over
    start = core_start(time_, data["tail"], enabled, handover)
    peaks = cycle_peaks(time_, data["diff"], handover - PERIOD, check)
    settle, largest = settling(peaks[1:], settled)
    print(f"  tail within {CORE_START_PCT:g}% of the search current {start} cycles after core_enable; "
          f"peak {100 * (peaks[0] / settled - 1):+.2f}% from settled in the cycle before the hand-over, "
          f"{largest:+.2f}% at most after it, within {SETTLE_PCT:g}% after {settle} cycles", flush=True)

    print(f"error_pct = {error_pct(settled):.3f}")
    print(f"peak_mv = {settled * 1e3:.2f}")
    print(f"drift_mv = {(settled - earlier) * 1e3:.2f}")
    print(f"drift_pct = {100 * (settled / earlier - 1):.3f}")
    print(f"core_start_cycles = {start}")
    print(f"handover_start_pct = {100 * (peaks[0] / settled - 1):.2f}")
    print(f"handover_largest_pct = {largest:.2f}")
    print(f"settle_cycles = {settle}")
    print(f"search_peak_mv = {at_handover * 1e3:.2f}")
    print(f"gm_code = {gm_code}")
    print(f"core_ma = {core * 1e3:.4f}")
    print(f"handover_ua = {step * 1e6:.2f}")
    print(f"vcore_v = {vcore:.4f}")
    # The logic's flag where it runs, else the comparator's own decision
    passed = logic.passed(time_, data, vdd)
    print(f"check_margin_mv = {check_margin * 1e3:.2f}")
    print(f"check_above = {final[0][1]}")
    print(f"passed = {final[0][1] if passed is None else passed}")
    print(f"steps = {time_.size}")
    print(f"transistors = {count}")
    print(f"transistor_steps_m = {count * time_.size / 1e6:.2f}")
    print(f"wall_min = {wall / 60:.2f}")
    print(f"cpu_min = {cpu / 60:.2f}")
    return 0


def main():
    parser = argparse.ArgumentParser(description="Gm search and amplitude loop of alktankclock from the logic's reset")
    parser.add_argument("--sources", type=int, choices=range(5),
                        help="development run: play the logic by sources, with the Gm search ending on this many cells")
    parser.add_argument("--steps-per-cycle", type=int, default=STEPS_PER_CYCLE,
                        help="development run: time steps a 4 GHz cycle, 50 unless a run at 50 shows the same amplitude")
    args = parser.parse_args()
    try:
        raise SystemExit(run(args))
    except (ngspice.SimulationError, waveform.MeasurementError) as error:
        print(f"amplitude bench failed: {error}", file=sys.stderr)
        raise SystemExit(1)


if __name__ == "__main__":
    main()
