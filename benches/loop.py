#!/usr/bin/env python3
"""Closed-loop bench"""

import argparse
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import blocks as model_blocks  # noqa: E402
from model import corner as model_corner  # noqa: E402
from model.fits import FitError  # noqa: E402
from model.loop import Loop, ModelError, phase_step  # noqa: E402
from pll import ngspice, waveform  # noqa: E402
import vco  # noqa: E402

REFERENCE_HZ = 125e6
PERIOD = 1 / REFERENCE_HZ
DIVIDER = 32
TARGET_HZ = REFERENCE_HZ * DIVIDER
VMID = 0.85
FREQUENCY_TOLERANCE = 1.5e6   # about 2 mV of vtune at the oscillator's gain
KVCO_GUESS = 0.75e9
GAIN_SPAN = 1e-3
GAIN_RANGE = (0.4e9, 1.6e9)
BEHAVIOURAL_KVCO = 500e6
BAND_SPAN = 4
LOCK_VOLTAGE_TRIALS = 8
PHASE_STEP = 1e-9
PLACEMENT_TOLERANCE = 0.02
STEP_TOLERANCE = 0.1
# ngspice cuts trtol from 7 to 1 for the whole deck where XSPICE devices are present. At 7 the
# 100-cycle run at ss_hot stopped on a time step too small at the first point of a reference
# ramp; 5 ran every corner at two reference placements 1 ps apart.
XTRTOL = 5
STEP = 5e-12
TRIAL_STOP = 12e-9
# vtune dips as the oscillation starts and C1 pulls it back over about 30 ns. With the pump
# started at 20 ns the loop began 20 mV below its lock voltage, about 17 MHz slow, so the
# first reference edge of the step now comes after 80 ns.
PUMP_START = 80e-9

# Preset correction and placement
PARKED = 1.0               # a timed source's delay until the placement moves it
SETTLE_FROM = 23e-9        # four divider edges from here give the frequency that vtune recovers to
CORRECT_AT = 55.5e-9       # end of the preset run
SERVO_TIME = 2.5e-9
SERVO_GAIN = 0.2           # S, against C1's 68 pF
PLACE_MARGIN = 11.5e-9     # the whole run's stop comes this long before the first reference edge
MOST_CORRECTION = 0.05
SERVO = [
    "* preset correction, idle until the whole run's stop sets it",
    f"vservo servo 0 pulse(0 1 {PARKED:g} 50p 50p {SERVO_TIME:g} 2)",
    "vzero_to zero_to 0 0",
    "vvctrl_to vctrl_to 0 0",
    f"bservo_zero 0 xpll.xfilter.zero i = v(servo)*{SERVO_GAIN:g}*(v(zero_to)-v(xpll.xfilter.zero))",
    f"bservo_vctrl 0 xpll.vctrl i = v(servo)*{SERVO_GAIN:g}*(v(vctrl_to)-v(xpll.vctrl))",
]
SET_AMPLITUDE = 0.8
# pump code 1, 186 uA at 1.8 V
ICP_CODE = 1
GATES = ("xpll.xvco.xvaractor.gate_p", "xpll.xvco.xvaractor.gate_n")
VARACTOR_WELLS = ("xpll.xvco.xvaractor.xvar_p.p2", "xpll.xvco.xvaractor.xvar_n.p2")   # inside the kit's model
GATE_OFFSET = 0.3   # vbias_var above vmid, a starting guess only

# Cut points of the development runs: everything from this block on is behavioural
CUTS = ("vco", "div2", "buffer", "div16")
REMOVED = {
    "vco": ("xvco", "xdiv2", "xbuf_out", "xbuf_fb", "xdiv16"),
    "div2": ("xdiv2", "xbuf_out", "xbuf_fb", "xdiv16"),
    "buffer": ("xbuf_fb", "xdiv16"),
    "div16": ("xdiv16",),
}


def behavioural(cut, vdd, f_free, kvco, v_free):
    """Stand-ins for the development runs only; none of this is signed off."""
    if cut == "vco":
        # Phase-integrating oscillator with a linear gain, divided in the same expression
        return ("* behavioural oscillator and dividers\n"
                f"bexcess 0 excess i = {kvco:g}*(v(xpll.vtune)-{v_free:g})\n"
                "cexcess excess 0 1\n"
                f"boutp xpll.outp 0 v = 0.65 + 0.4*sin(2*pi*({f_free:g}*time + v(excess)))\n"
                f"boutn xpll.outn 0 v = 0.65 - 0.4*sin(2*pi*({f_free:g}*time + v(excess)))\n"
                f"bfdiv fdiv 0 v = {vdd / 2:g}*(1 + tanh(6*sin(2*pi*({f_free:g}*time + v(excess))/{DIVIDER})))\n"
                "bct xpll.ct 0 v = 0.65\n"
                "xc3 xpll.vtune 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25\n")

    # Toggle flip-flops counting the first transistor stage's output
    source, stages = {"div2": ("v(xpll.outp)-v(xpll.outn)", 5), "buffer": ("v(xpll.q_p)-v(xpll.q_n)", 4),
                      "div16": (f"v(xpll.fb_clk)-{vdd / 2:g}", 4)}[cut]
    lines = ["* behavioural dividers",
             f"bdiv_in div_in 0 v = {source}",
             "adiv_in [div_in] [div_0] div_in_bridge",
             "aone one div_one", "azero zero div_zero",
             ".model div_in_bridge adc_bridge(in_low=-0.02 in_high=0.02 rise_delay=1e-12 fall_delay=1e-12)",
             ".model div_one d_pullup(load=1e-15)", ".model div_zero d_pulldown(load=1e-15)",
             ".model div_toggle d_tff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)",
             f".model div_out_bridge dac_bridge(out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} t_rise=50e-12 t_fall=50e-12)"]
    lines += [f"adiv{k} one div_{k} zero zero div_{k + 1} div_{k + 1}b div_toggle" for k in range(stages)]
    lines.append(f"adiv_out [div_{stages}] [fdiv] div_out_bridge")
    return "\n".join(lines) + "\n"


def top_netlist(cut, vdd, f_free=TARGET_HZ, kvco=BEHAVIOURAL_KVCO, v_free=VMID):
    """pll.sp as drawn, less the instances that a development run replaces."""
    text = (ROOT / "spice" / "pll.sp").read_text()
    if cut is None:
        return text, ""
    for instance in REMOVED[cut]:
        text, count = re.subn(rf"(?im)^{instance}\s.*(\n\+.*)*\n", "", text)
        if count != 1:
            raise ngspice.SimulationError(f"pll.sp has no single instance {instance}")
    return text, behavioural(cut, vdd, f_free, kvco, v_free)


def transistors(text, top="pll"):
    """MOSFETs in the flattened subcircuit top, counted from the netlist texts."""
    bodies, current = {}, None
    # Join continuation lines first, so that an instance whose model sits on a + line is counted
    text = re.sub(r"\n\+", " ", text)
    for line in text.split("\n"):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            bodies[current] = []
        elif words[0].lower() == ".ends":
            current = None
        elif current and words[0][0].lower() == "x":
            model = [word for word in words[1:] if "=" not in word][-1].lower()
            bodies[current].append(model)

    def count(name, depth=0):
        if depth > 20:
            raise ngspice.SimulationError("subcircuits nest too deep")
        total = 0
        for model in bodies.get(name, []):
            if re.match(r"sky130_fd_pr__[np]fet", model):
                total += 1
            elif model in bodies:
                total += count(model, depth + 1)
        return total

    return count(top)


class Deck:
    """The loop's deck at one corner, with the settings that the trial runs vary."""

    def __init__(self, corner, cut, logic):
        self.corner, self.cut, self.logic = corner, cut, logic
        self.top, self.stand_ins = top_netlist(cut, corner["vdd"])
        self.includes = [corner["header"], corner["netlist"], ROOT / "spice" / "vco.sp"]
        self.gate_rest = None
        self.gate_preset = None
        self.bias_nodes = []
        self.vbias_var_hold = []
        if cut is None:
            # Start from the bias block's own operating point: with the whole loop attached, the
            # operating point at ff_cold searched for over 8 CPU minutes from the default guess
            guess = vco.bias_guess(corner["header"], corner["netlist"], corner["vdd"], corner["dir"])
            self.bias_nodes = vco.nodeset({f"xpll.{name}": value for name, value in guess.items()})
            self.vbias_var_hold = [f"v(xpll.vbias_var)={guess['vbias_var']:.5f}"]
            # The gates rest at vbias_var, since no DC current flows in their 0.5 MOhm resistors, so
            # the first trial holds them there too. Left to a nodeset, that trial's operating point
            # fell into gmin stepping at ff_cold, where the varactor's model overflowed (cosh).
            self.gate_rest = self.gate_preset = guess["vbias_var"]

    def body(self, *, band, gm_code, vtune, stop, ref_delay=None, enable_at=None):
        vdd = self.corner["vdd"]
        code = {f"band{k}": (band >> k) & 1 for k in range(4)} | {f"gm_en{k}": (gm_code >> k) & 1 for k in range(4)}
        code |= {f"icp_code{k}": (ICP_CODE >> k) & 1 for k in range(2)}
        ties = "\n".join(f"v{name} {name} 0 {vdd * level:g}" for name, level in code.items())
        placed = enable_at is None
        if placed:
            # Parked past the stop until the run's own placement moves them (see placing_run)
            enable_at = PARKED
            ref_delay = PARKED if ref_delay is None else ref_delay
        enable = f"pulse(0 {vdd:g} {enable_at:.6e} 50p 50p 1 2)" if placed or enable_at < stop else "0"

        # One extra reference pulse in the low half of the cycle before the pump starts. It leaves the
        # PFD idle or in its up state, whichever state it powered up in, so that each reference edge is
        # then paired with the fdiv edge after it and not with the one before.
        extra_at = enable_at - PERIOD + 1e-9
        extra = f"pulse(0 {vdd:g} {extra_at:.6e} 50p 50p 700p 1)" if placed or 0 < extra_at < stop else "0"
        lines = [
            self.top,
            self.stand_ins,
            "* supplies",
            f"vvdd vdd 0 {vdd:g}",
            "* reference clock through its source resistance",
            f"vref ref_clock 0 pulse(0 {vdd:g} {ref_delay:.6e} 50p 50p {PERIOD / 2 - 50e-12:g} {PERIOD:g})",
            f"vref_extra ref_src ref_clock {extra}",
            "rref ref_src ref_in 50",
            "* codes and controls",
            ties,
            "vclamp clamp 0 0",
            "vsel_check sel_check 0 0",
            "vcmp_clk cmp_clk 0 0",
            f"vcore_enable core_enable 0 {vdd:g}",
            "vprecharge precharge 0 0",
            f"vcp_enable cp_enable 0 {enable}",
            "* amplitude amplifier held at its hand-over state, following fixed_bias",
            "vamp_enable amp_enable 0 0",
            "* output clock loads",
            "cload_p clk_out_p 0 100f",
            "cload_n clk_out_n 0 100f",
            "xpll ref_in fdiv clk_out_p clk_out_n wide wide_clear cp_enable clamp amp_enable sel_check cmp_clk cmp_out",
            "+ core_enable precharge ref_good",
            "+ icp_code1 icp_code0 gm_en3 gm_en2 gm_en1 gm_en0 band3 band2 band1 band0 vdd 0 pll",
            "* start-up kick standing in for noise",
            "ikick xpll.outn xpll.outp pulse(0 1m 10p 10p 10p 100p 1)",
            f".ic v(xpll.vctrl)={vtune:.4f} v(xpll.vtune)={vtune:.4f} v(xpll.xfilter.zero)={vtune:.4f}",
            # vbias_var leaves the bias block through about 0.6 MOhm, so the gates' preset would pull it
            "" if self.gate_preset is None else " ".join([".ic"] + [f"v({node})={self.gate_preset:.4f}" for node in GATES]
                                                         + self.vbias_var_hold),
            # Guess the bank's plates at their switches' levels, as the vco bench does for ff_cold
            " ".join([".nodeset"] + [f"v(xpll.xvco.xcore.bank_{side}{bit})={0 if (band >> bit) & 1 else vdd:g}"
                                     for bit in range(4) for side in "pn"]),
            # The kit's varactor evaluates a cosh that overflows in the operating point's first
            # Newton steps from ground, so its gates and internal nodes start near their levels:
            # the wells are held at vtune through the operating point, as in the amplitude bench.
            " ".join([".nodeset"] + [f"v({node})={VMID + GATE_OFFSET:.3f}" for node in GATES]),
            " ".join([".ic"] + [f"v({node})={vtune:.4f}" for node in VARACTOR_WELLS]),
            # The PFD's reset latches start low; at ff_cold the operating point otherwise searched for
            # over 13 CPU minutes on one 12 ns trial
            ".nodeset v(xpll.xpfd.rq)=0 v(xpll.xpfd.vq)=0",
            *self.bias_nodes,
            self.logic(enable_at) if self.logic else "",
            "\n".join(SERVO) if placed else "",
            # The kit's varactor keeps its charge on an internal node. With the gates preset, the operating
            # point failed at ff_cold with shunts of 1e15 and 1e14 Ohm and converged with 1e13 Ohm. At the
            # default reltol every corner's whole run stopped on a time step too small at a falling
            # reference ramp about 21 cycles after the pump's start, and took more Newton iterations a
            # step than at 1e-4 until then. With the drawn core the operating point of the Gm search's
            # first trial at tt went to gmin stepping, where the varactor's model overflowed (cosh);
            # a gmin of 1e-15 S, as in the vco bench's AC runs.
            ".options method=trap rshunt=1e13 reltol=1e-4 gmin=1e-15",
        ]
        return "\n".join(lines)

    def simulate(self, name, vectors, stop, cancel=None, stages=None, **settings):
        body = self.body(stop=stop, **settings)
        text, stops = stages if stages else ("", None)
        analysis = f"set xtrtol={XTRTOL}\n" + (f"stop when {stops[0]}\n" if stops else "") + f"tran {STEP:g} {stop:g} 0 {STEP:g}"
        return ngspice.run(name, body, self.corner["dir"], vectors, analysis + text, includes=self.includes, cancel=cancel,
                           control="rusage trantime tranpoints traniter", save_only=True, stop_when=stops)


def trial(deck, name, band, gm_code, vtune, move_gates=True):
    """Oscillator frequency, amplitude and mean vtune with the pump off and the filter preset to vtune.

    vtune itself dips by tens of millivolts as the oscillation starts, because the varactor
    couples the swing's start into its wells, and C1 pulls it back over about 30 ns. The
    frequency is therefore paired with the vtune measured over the same window.

    Each trial also moves the varactor gates' preset, so that the gates' mean level stays at
    its rest value once the tank swings: the swing would otherwise shift it and the bias
    resistors would pull it back, moving the frequency by tens of MHz. The lock voltage's
    trials hold it, so that their points lie on one tuning curve.
    """
    vectors = ["v(xpll.outp)", "v(xpll.outn)", "v(xpll.vtune)"] + [f"v({node})" for node in GATES]
    data, _ = deck.simulate(name, vectors, TRIAL_STOP, band=band, gm_code=gm_code, vtune=vtune,
                            ref_delay=1e-9, enable_at=1.0)
    time_, differential = data["time"], data["v(xpll.outp)"] - data["v(xpll.outn)"]
    start = TRIAL_STOP / 2
    frequency = waveform.frequency(time_, differential, 0.0, start=start)
    window = time_ >= start
    amplitude = 0.5 * (differential[window].max() - differential[window].min())
    measured = waveform.average(time_, data["v(xpll.vtune)"], start, TRIAL_STOP)
    gate = np.mean([data[f"v({node})"] for node in GATES], axis=0)
    if deck.gate_rest is None:
        deck.gate_rest = float(gate[0])
    shift = waveform.average(time_, gate, start, TRIAL_STOP) - deck.gate_rest
    if move_gates:
        deck.gate_preset = (deck.gate_rest if deck.gate_preset is None else deck.gate_preset) - shift
    print(f"  band {band:2d} gm {gm_code:2d} vtune {vtune:.4f} V (measured {measured:.4f} V): {frequency / 1e9:.4f} GHz, "
          f"{amplitude * 1e3:.0f} mV peak, gate shift {shift * 1e3:+.0f} mV", flush=True)
    return frequency, amplitude, measured


def presets(deck):
    """Gm code, band and lock voltage as the calibration would leave them, and the tuning gain there."""
    if deck.cut == "vco":
        return 0b1111, 8, VMID, BEHAVIOURAL_KVCO
    band = 8

    # Enable cells until the amplitude reaches the set value or all are on, as the Gm search does
    for gm_code in (0b0000, 0b0001, 0b0011, 0b0111, 0b1111):
        frequency, amplitude, measured = trial(deck, f"trial_gm{gm_code}", band, gm_code, VMID)
        if amplitude >= SET_AMPLITUDE:
            break
    else:
        print(f"  every cell on gives {amplitude * 1e3:.0f} mV, under the set value; the amplitude loop would raise the tail", flush=True)

    # Predict the band from two trials, since 1/f^2 is close to linear in the bank code; a higher
    # code adds capacitance
    tried = {band: (frequency, measured)}
    other = band + (BAND_SPAN if frequency > TARGET_HZ else -BAND_SPAN)
    frequency, _, measured = trial(deck, f"trial_band{other}", other, gm_code, VMID)
    tried[other] = (frequency, measured)
    for _ in range(2):
        band = predict_band(tried)
        if band in tried:
            break
        frequency, _, measured = trial(deck, f"trial_band{band}", band, gm_code, VMID)
        tried[band] = (frequency, measured)
    band = min(tried, key=lambda code: abs(tried[code][0] - TARGET_HZ))
    print(f"  band {band} chosen from trials at {sorted(tried)}", flush=True)

    # Secant search on the measured vtune; the lock voltage is where C1 settles, so it is also the preset.
    # The search stops on the frequency itself: a stop on the step in vtune passed trials 4 MHz off at
    # ss_hot where a slope from trials at two gates' presets read several times the oscillator's gain.
    points = [(tried[band][1], tried[band][0])]
    vtune = VMID + float(np.clip((TARGET_HZ - tried[band][0]) / KVCO_GUESS, -0.2, 0.2))
    for attempt in range(LOCK_VOLTAGE_TRIALS):
        frequency, _, measured = trial(deck, f"trial_vtune{attempt}", band, gm_code, vtune, move_gates=False)
        if abs(frequency - TARGET_HZ) < FREQUENCY_TOLERANCE:
            return gm_code, band, measured, tuning_gain(points[-1], (measured, frequency))
        points.append((measured, frequency))
        (v0, f0), (v1, f1) = points[-2], points[-1]
        if f1 == f0 or v1 == v0:
            raise ngspice.SimulationError("the oscillator does not tune")
        estimate = v1 + (TARGET_HZ - f1) * (v1 - v0) / (f1 - f0)

        # Aim the next trial so that its measured vtune lands on the estimate. vtune sits below its
        # preset through the trial window, by 19 mV at ss_hot, and a trial preset at the estimate
        # itself never converged there. The lock voltage returned is the measured one, where C1 settles.
        vtune = float(np.clip(estimate + (vtune - v1), 0.2, deck.corner["vdd"] - 0.2))
    raise ngspice.SimulationError(f"no trial within {FREQUENCY_TOLERANCE / 1e6:.1f} MHz of "
                                  f"{TARGET_HZ / 1e9:.1f} GHz after {LOCK_VOLTAGE_TRIALS} trials")


def tuning_gain(before, after):
    """Oscillator gain from two lock-voltage trials, or the guess where they lie too close."""
    (v0, f0), (v1, f1) = before, after
    if abs(v1 - v0) < GAIN_SPAN:
        return KVCO_GUESS
    return float(np.clip((f1 - f0) / (v1 - v0), *GAIN_RANGE))


def predict_band(tried):
    """Bank code nearest 4.0 GHz from a line through 1/f^2 of the two trials nearest it."""
    nearest = sorted(tried, key=lambda code: abs(tried[code][0] - TARGET_HZ))[:2]
    (c0, c1), (f0, f1) = nearest, [tried[code][0] for code in nearest]
    slope = (f1 ** -2 - f0 ** -2) / (c1 - c0)
    if slope <= 0:
        raise ngspice.SimulationError(f"the bands do not tune: {f0 / 1e9:.4f} GHz at code {c0}, {f1 / 1e9:.4f} GHz at {c1}")
    return int(np.clip(round(c0 + (TARGET_HZ ** -2 - f0 ** -2) / slope), 0, 15))


def regulated_vcore(corner):
    """vcore from the regulator with the core at the search current and one cell on, an operating point."""
    vdd = corner["vdd"]
    band = " ".join(f"v(xcore.bank_{side}{bit})={0 if (vco.SEARCH_BAND >> bit) & 1 else vdd:g}" for bit in range(4) for side in "pn")
    body = "\n".join(vco.BIAS_LOADS + [
        f"vvdd vdd 0 {vdd:g}",
        "xdiv_load ibias_div ibias_div 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=1.45 as=2.175 pd=12.58 ps=18.87",
        "xdet_load ibias_det ibias_det 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xldo vdd vcore vref 0 ldo",
        # the tank shorted, so the core draws its DC current without oscillating
        "xcoil outp outn ct 0 coil",
        "xcore outp outn ct fixed_bias cell_bias fixed_bias 0 0 0 vdd vdd 0 0 0 vcore vdd 0 vco_core",
        "rshort outp outn 10",
        f".nodeset {band}",
        ".option rshunt=1e15",
    ])
    _, text = ngspice.run("regulated_vcore", body, corner["dir"], ["v(vcore)"], "op",
                          includes=[corner["header"], corner["netlist"]],
                          control="print v(vcore)\nac dec 1 1e3 1e4")
    found = re.search(rf"(?m)^v\(vcore\) = ({ngspice.NUMBER.pattern})$", text)
    if not found:
        raise ngspice.SimulationError("regulated_vcore: the log holds no v(vcore)")
    return float(found.group(1))


def run(cut, cycles, preset_offset=0.0):
    corner = ngspice.corner()
    label = "development run, behavioural from " + cut + ", not signed off" if cut else "whole loop on transistors"
    print(f"loop bench at {corner['name']}: {label}", flush=True)
    deck = Deck(corner, cut, build_logic(corner["dir"]))

    # The blocks for the model's own step are measured beside the loop's runs, in a thread of their
    # own: they share nothing with the loop's decks but the corner, and the loop run is the longest
    # of CI's runs, so its bench ends sooner on a second core.
    pool = ThreadPoolExecutor(max_workers=1)
    # The step runs at the corner's temperature, so the oscillator is measured there alone, and
    # on the supply that the regulator gives it in the loop, not on the corner's bench supply.
    blocks = None
    if cut is None:
        supplied = dict(corner, vcore=regulated_vcore(corner))
        print(f"  model blocks on the regulated vcore, {supplied['vcore']:.4f} V", flush=True)
        # Carry the gates' presets from run to run, as the plant bench does
        blocks = pool.submit(model_corner.characterise, supplied, every_temperature=False,
                             runs=model_blocks.Oscillator(supplied))
    try:
        return loop_and_model(deck, corner, cut, cycles, blocks, preset_offset)
    finally:
        pool.shutdown(wait=True, cancel_futures=True)


def loop_and_model(deck, corner, cut, cycles, blocks, preset_offset):
    gm_code, band, searched, gain = presets(deck)
    vtune = searched
    print(f"  presets: gm code {gm_code}, band {band}, vtune {vtune:.4f} V, tuning gain {gain / 1e6:.0f} MHz/V", flush=True)
    if preset_offset:
        vtune += preset_offset
        print(f"  vtune preset moved by {preset_offset * 1e3:+.1f} mV to {vtune:.4f} V", flush=True)

    # Correct the preset from the frequency that vtune recovers to with the pump off, and predict
    # the divider's edges. A pull on vtune inside the whole run moves the varactor's gates through
    # their coupling capacitors by about a seventh of the step, and they take microseconds to
    # come back, so the whole run's own pull is kept small.
    settings = {"band": band, "gm_code": gm_code, "vtune": vtune}
    data, _ = deck.simulate("preset", ["v(fdiv)"], CORRECT_AT, **settings)
    edges = waveform.crossings(data["time"], data["v(fdiv)"], corner["vdd"] / 2, "rise")
    fit = recovery(edges[edges > SETTLE_FROM][:4])
    correction = float(np.clip((TARGET_HZ - fit["recovered"]) / gain, -MOST_CORRECTION, MOST_CORRECTION))
    settings["vtune"] = vtune = vtune + correction
    first = predicted_edge(fit, gain * correction, PUMP_START) - PHASE_STEP
    print(f"  preset run: recovers to {fit['recovered'] / 1e9:.5f} GHz, preset corrected by {correction * 1e3:+.2f} mV "
          f"to {vtune:.4f} V, first reference edge predicted at {first * 1e9:.3f} ns", flush=True)

    # The whole run corrects what is left of its preset and places its own reference, then checks
    # its first cycle. The pump's start and the extra reference pulse can move the first divider
    # edge against the prediction, so a first error off the step by more than 2% moves the
    # reference by that much and runs the whole deck once more, the same up to the placement.
    ref_delay = (first - 25e-12) % PERIOD
    vectors = ["v(ref_in)", "v(fdiv)", "v(locked)", "v(wide)", "v(xpll.vctrl)", "i(vvdd)", "v(xpll.vcore)",
               "v(xpll.xfilter.zero)"]
    adjust = 0.0
    for attempt in range(2):
        started = time.time()
        stop = first + adjust + cycles * PERIOD + 0.7e-9
        stages = placing_run(corner["vdd"], gain, fit, ref_delay, first, adjust)
        data, log = deck.simulate("loop" if attempt == 0 else "loop_placed", vectors, stop, stages=stages,
                                  ref_delay=ref_delay, **settings)
        placed = placing_figures(log)
        enable_at = placed["lp_enable"]
        print(f"  whole run at {placed['lp_f6'] / 1e9:.5f} GHz ({placed['lp_rest'] / 1e6:.2f} MHz to recover), "
              f"corrected by {placed['lp_dv2'] * 1e3:+.2f} mV; reference edge at {placed['lp_first'] * 1e9:.3f} ns, "
              f"pump enabled at {enable_at * 1e9:.3f} ns, stop {stop * 1e9:.1f} ns", flush=True)
        errors, reference = step_errors(data, corner["vdd"] / 2, enable_at, cycles)
        print(f"  whole run {attempt}: first error {errors[0] * 1e12:.1f} ps", flush=True)
        if abs(errors[0] - PHASE_STEP) < PLACEMENT_TOLERANCE * PHASE_STEP:
            break
        adjust -= PHASE_STEP - errors[0]
    wall = time.time() - started
    time_ = data["time"]
    threshold = corner["vdd"] / 2
    last = slice(cycles - 10, cycles)
    worst = waveform.worst_magnitude(errors[last])
    samples = np.interp(reference[last] + PERIOD / 2, time_, data["v(locked)"])
    locked = int(np.all(samples > threshold))
    window = (reference[cycles - 10], reference[cycles - 1] + PERIOD)
    settled = waveform.average(time_, data["v(xpll.vctrl)"], *window)
    supply = -waveform.average(time_, data["i(vvdd)"], *window)
    vcore = waveform.average(time_, data["v(xpll.vcore)"], *window)
    np.savetxt(corner["dir"] / "loop_cycles.csv", np.column_stack([np.arange(cycles), reference, errors,
               np.interp(reference, time_, data["v(xpll.vctrl)"])]), delimiter=",", header="cycle,ref_s,error_s,vctrl_v", comments="",
               fmt=["%d", "%.6e", "%.6e", "%.6f"])

    # Figures
    print(f"  phase error by cycle (ps): {np.array2string(errors[::10] * 1e12, precision=1)}")
    print(f"phase_error_ps = {abs(worst) * 1e12:.3f}")
    print(f"phase_error_signed_ps = {worst * 1e12:.3f}")
    print(f"locked = {locked}")
    # the regulator draws the core's current from vdd, so the one supply carries the whole IP
    print(f"power_mw = {supply * corner['vdd'] * 1e3:.3f}")
    print(f"vcore_v = {vcore:.4f}")
    print(f"band = {band}")
    print(f"gm_code = {gm_code}")
    print(f"icp_code = {ICP_CODE}")
    start = float(np.interp(enable_at, time_, data["v(xpll.vctrl)"]))
    print(f"lock_vtune_v = {searched:.4f}")
    print(f"preset_vtune_v = {vtune:.4f}")
    print(f"settled_vctrl_v = {settled:.4f}")
    print(f"preset_offset_mv = {(vtune - settled) * 1e3:.1f}")
    print(f"start_vctrl_v = {start:.4f}")
    print(f"start_offset_mv = {(start - settled) * 1e3:.1f}")
    print(f"steps = {time_.size}")
    print(f"transistors = {transistors(deck_text(deck))}")
    print(f"wall_min = {wall / 60:.2f}")
    print(f"whole_cpu_min = {analysis_seconds(log) / 60:.2f}")
    print(f"whole_runs = {attempt + 1}")
    first_error = errors[0]
    print(f"first_error_ps = {first_error * 1e12:.1f}")

    # The step that the model is compared on must be the one that was run
    if abs(first_error - PHASE_STEP) > STEP_TOLERANCE * PHASE_STEP:
        raise ngspice.SimulationError(f"the first cycle's error is {first_error * 1e12:.0f} ps, not within "
                                      f"{STEP_TOLERANCE * 100:.0f}% of the {PHASE_STEP * 1e12:.0f} ps step")

    # The model's own 1 ns step from the blocks measured at this corner, on the same band
    if cut is None:
        # Start the model as far from its own lock voltage as vctrl lay from where it settled when
        # the pump was enabled
        params, _, _ = blocks.result()
        model_lock = Loop(params).lock_voltage(band, corner["temp"])
        modelled = phase_step(params, corner["temp"], PHASE_STEP, cycles, band=band, vtune=model_lock + start - settled)
        print(f"  model preset {model_lock + start - settled:.4f} V, {(start - settled) * 1e3:+.1f} mV from its lock voltage",
              flush=True)
        difference = model_difference(modelled, errors, PHASE_STEP)
        np.savetxt(corner["dir"] / "model_cycles.csv", np.column_stack([np.arange(cycles), errors, modelled]),
                   delimiter=",", header="cycle,transistor_error_s,model_error_s", comments="", fmt=["%d", "%.6e", "%.6e"])
        print(f"  model phase error by cycle (ps): {np.array2string(modelled[::10] * 1e12, precision=1)}")
        print("# model_error_pct: largest difference of the model's phase error from the transistors', share of the step")
        print(f"model_error_pct = {difference * 100:.2f}")
    # every ngspice run of the bench, the block runs beside the loop's included
    print(f"cpu_min = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60:.2f}")
    return 0


def step_errors(data, threshold, enable_at, cycles):
    """Phase errors of the reference cycles after the pump's start, and those reference edges."""
    reference = waveform.crossings(data["time"], data["v(ref_in)"], threshold, "rise")
    reference = reference[reference > enable_at][:cycles]
    if reference.size < cycles:
        raise ngspice.SimulationError(f"only {reference.size} reference edges after the pump was enabled")
    feedback = waveform.crossings(data["time"], data["v(fdiv)"], threshold, "rise")
    return waveform.phase_errors(reference, feedback), reference


def recovery(edges):
    """How the divider's frequency recovers with the pump off, from four rising edges.

    The periods' steps fall geometrically as vtune recovers: recovered is the frequency they
    approach, ratio the fall from one period to the next, and at and period the middle and
    length of the last period. A ratio outside 0 to 0.8 is taken as no trend.
    """
    if len(edges) != 4:
        raise ngspice.SimulationError(f"the preset run gave {len(edges)} divider edges after "
                                      f"{SETTLE_FROM * 1e9:.0f} ns, not four")
    f1, f2, f3 = DIVIDER / np.diff(edges)
    ratio = (f3 - f2) / (f2 - f1) if abs(f2 - f1) > 1e4 else 0.0
    if not 0 <= ratio <= 0.8:
        ratio = 0.0
    return {"recovered": float(f3 + (f3 - f2) * ratio / (1 - ratio)), "last": float(f3), "ratio": float(ratio),
            "at": float(0.5 * (edges[2] + edges[3])), "period": float(edges[3] - edges[2]), "edge": float(edges[3])}


def remaining(fit, at):
    """Frequency still to be recovered at a time after the last of the fit's periods."""
    if fit["ratio"] <= 0:
        return 0.0
    return (fit["recovered"] - fit["last"]) * fit["ratio"] ** ((at - fit["at"]) / fit["period"])


def predicted_edge(fit, shift, after):
    """First rising divider edge after a time, in a run whose frequency is shift above the fit's."""
    edge = fit["edge"] * (1 - shift / fit["recovered"])
    while edge <= after:
        edge += DIVIDER / (fit["recovered"] - remaining(fit, edge + 0.5 * PERIOD) + shift)
    return edge


def placing_run(vdd, gain, fit, ref_delay, first, adjust):
    """Control lines and stop of a whole run that corrects what is left of its preset and places its reference.

    The run stops where the reference, running from ref_delay, is halfway between two ramps, before
    the extra pulse of the first reference edge predicted at first. Two divider edges give the
    frequency, less what the preset run's fit says is still to be recovered, and C1 and vctrl are
    pulled by what is left through the oscillator's gain. The reference is then moved by the
    prediction's error, and the extra pulse, the pump's enable and the detector's reset from
    where they were parked, to 1 ns ahead of the first divider edge after PUMP_START, plus adjust.
    """
    half = PERIOD / 2
    middles = ref_delay + 50e-12 + half / 2 + half * np.arange(2 * (first // PERIOD + 1))
    stop_at = float(f"{middles[middles < first - PLACE_MARGIN].max():g}")
    edge = f"v(fdiv)={vdd / 2:g}"
    rest = "0"
    if fit["ratio"] > 0:
        rest = (f"{fit['recovered'] - fit['last']:g}*exp({np.log(fit['ratio']):g}*((lp_e5+lp_e6)/2-{fit['at']:g})"
                f"/{fit['period']:g})")
    lines = [f"meas tran lp_e{k} when {edge} rise={k - 4} td={stop_at - 2 * PERIOD - 1e-9:g}" for k in (5, 6)]
    lines += [
        "let lp_period = lp_e6-lp_e5",
        f"let lp_f6 = {DIVIDER}/lp_period",
        f"let lp_rest = {rest}",
        f"let lp_dv2 = ({TARGET_HZ:g}-lp_f6-lp_rest)/{gain:g}",
        f"if lp_dv2 > {MOST_CORRECTION:g}", f"  let lp_dv2 = {MOST_CORRECTION:g}", "end",
        f"if lp_dv2 < {-MOST_CORRECTION:g}", f"  let lp_dv2 = {-MOST_CORRECTION:g}", "end",

        # pull C1 and vctrl
        "let lp_now = time[length(time)-1]",
        "let lp_zero_to = v(xpll.xfilter.zero)[length(time)-1] + lp_dv2",
        "let lp_vctrl_to = v(xpll.vctrl)[length(time)-1] + lp_dv2",
        "let lp_servo_at = lp_now + 10p",
        "alter vzero_to dc = $&lp_zero_to",
        "alter vvctrl_to dc = $&lp_vctrl_to",
        f"alter @vservo[pulse] = [ 0 1 $&lp_servo_at 50p 50p {SERVO_TIME:g} 2 ]",

        # place the reference
        "let lp_last = lp_e5 + floor((lp_now-lp_e5)/lp_period)*lp_period",
        f"let lp_next_period = {DIVIDER}/(lp_f6 + lp_rest/2 + {gain:g}*lp_dv2)",
        "let lp_next = lp_now + (1-(lp_now-lp_last)/lp_period)*lp_next_period",
        f"let lp_edge = lp_next + ceil(({PUMP_START:g}-lp_next)/lp_next_period)*lp_next_period",
        f"let lp_first = lp_edge - {PHASE_STEP:g} + {adjust:g}",
        f"let lp_ref_at = {ref_delay:g} + (lp_first - {first:g})",
        f"let lp_enable = lp_first - {half:g}",
        f"let lp_extra = lp_enable - {PERIOD:g} + 1n",
        f"alter @vref[pulse] = [ 0 {vdd:g} $&lp_ref_at 50p 50p {half - 50e-12:g} {PERIOD:g} ]",
        f"alter @vref_extra[pulse] = [ 0 {vdd:g} $&lp_extra 50p 50p 700p 1 ]",
        f"alter @vcp_enable[pulse] = [ 0 {vdd:g} $&lp_enable 50p 50p 1 2 ]",
        f"alter @vrst_n[pulse] = [ 0 {vdd:g} $&lp_enable 50p 50p 1 2 ]",
        "print " + " ".join(PLACING_FIGURES),
        "delete all",
        "resume",
    ]
    return "\n" + "\n".join(lines), (f"time > {stop_at:g}",)


PLACING_FIGURES = ("lp_f6", "lp_rest", "lp_dv2", "lp_first", "lp_enable", "lp_ref_at")


def placing_figures(log):
    """The placing run's printed figures, each once."""
    found = {}
    for name in PLACING_FIGURES:
        values = re.findall(rf"(?m)^{name} = ({ngspice.NUMBER.pattern})\s*$", log)
        if len(values) != 1:
            raise ngspice.SimulationError(f"the whole run's log holds {len(values)} values of {name}, not one")
        found[name] = float(values[0])
    return found


def analysis_seconds(log):
    """CPU seconds of a transient, from the rusage line of its log."""
    found = re.search(rf"(?m)^Transient analysis time = ({ngspice.NUMBER.pattern})", log)
    if not found:
        raise ngspice.SimulationError("the whole run's log holds no transient analysis time")
    return float(found.group(1))


def model_difference(model, transistors, step):
    """Largest difference of the model's errors from the transistors', as a share of the step."""
    model, transistors = np.asarray(model, float), np.asarray(transistors, float)
    if model.shape != transistors.shape or model.size == 0:
        raise waveform.MeasurementError("the model and the transistors ran different numbers of cycles")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistors))):
        raise waveform.MeasurementError("a phase error is not finite")
    return float(np.max(np.abs(model - transistors)) / abs(step))


def deck_text(deck):
    return "\n".join(Path(path).read_text() for path in deck.includes[1:]) + "\n" + deck.top


def build_logic(folder):
    """Compile the lock detector into the run folder; the deck names it by a relative path."""
    print("  iverilog lock_detector", flush=True)
    subprocess.run(["iverilog", "-g2012", "-o", str(Path(folder) / "lock_detector.vvp"), str(ROOT / "rtl" / "lock_detector.sv")],
                   check=True)
    fragment = (ROOT / "rtl" / "lock_detector_cosim.sp").read_text()
    fragment = fragment.replace("$ROOT/build/rtl/lock_detector.vvp", "./lock_detector.vvp")
    (Path(folder) / "lock_detector_cosim.sp").write_text(fragment)

    def lines(release_at):
        return (f".include lock_detector_cosim.sp\n"
                f"vrst_n rst_n 0 pulse(0 {{vdd}} {release_at:.6e} 50p 50p 1 2)\n"
                "xdetector ref_in rst_n fdiv wide locked loss_of_lock wide_clear lock_detector_cosim")
    return lines


def main():
    parser = argparse.ArgumentParser(description="closed-loop bench of alktankclock")
    parser.add_argument("--behavioural-from", choices=CUTS, help="development run: blocks from this one on are behavioural")
    parser.add_argument("--cycles", type=int, default=100)
    parser.add_argument("--preset-offset-mv", type=float, default=0.0,
                        help="move the vtune preset of the loop's runs from the lock voltage found, to test the rows' dependence on it")
    args = parser.parse_args()
    try:
        raise SystemExit(run(args.behavioural_from, args.cycles, args.preset_offset_mv * 1e-3))
    except (ngspice.SimulationError, waveform.MeasurementError, FitError, ModelError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        raise SystemExit(1)


if __name__ == "__main__":
    main()
