#!/usr/bin/env python3
"""Peak detector on the oscillating tank."""

import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pll import ngspice, waveform  # noqa: E402

BAND = 8
VMID = 0.85
GM_CODE = 3
CORE_START = 2.8e-3
CORE_LIMITS = (0.5e-3, 6.0e-3)
STEP = 5e-12
START = 40e-9
REFINE = 45e-9
STOP = 150e-9
DETECTOR_WINDOW = 40e-9
AMPLITUDE_WINDOW = 20e-9
GATE_WINDOW = 10e-9
GATE_SHIFT_GUESS = -0.1
# peak - reference per volt of differential amplitude, from the detector bench
DETECTOR_GAIN = 0.77
BRACKET = 0.03
RUNS = 4
VECTORS = ["v(outp)", "v(outn)", "v(ct)", "v(peak)", "v(reference)", "v(vset)", "i(vvcore)"]
HOLDS = {"peak": "peak", "trough": "xdet.trough", "shift": "xdet.shift"}
GATES = ("xvco.xvaractor.gate_p", "xvco.xvaractor.gate_n")
PRESET_VECTORS = VECTORS + [f"v({node})" for node in [HOLDS["trough"], HOLDS["shift"], *GATES]]


BIAS = [
    "xbias ibias_cp ibias_div ibias_det ibias_amp fixed_bias cell_bias vmid vmid_clamp vbias_var vset vref ref_good",
    "+ core_enable vdd 0 bias",
    "xpump_mirror ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
]


def bias_guess(setting):
    """Node voltages of the bias block alone, at its operating point.

    With the oscillator attached, the operating point at -40 C overflowed the varactor's
    model (cosh) from the default guess. The bias block alone converges.
    """
    vdd = setting["vdd"]
    body = "\n".join(BIAS + [
        f"vvdd vdd 0 {vdd:g}",
        f"vcore_enable core_enable 0 {vdd:g}",
        "xfixed_load fixed_bias fixed_bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "xcell_load cell_bias cell_bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58",
        "xdiv_load ibias_div ibias_div 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16",
        "xdet_load ibias_det ibias_det 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=20 ad=1.45 as=1.595 pd=15.8 ps=17.38",
        "xamp_load ibias_amp ibias_amp 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=20 ad=1.45 as=1.595 pd=15.8 ps=17.38",
        ".option rshunt=1e15",
    ])
    _, text = ngspice.run("bias_guess", body, setting["dir"], ["v(vmid)"], "op",
                          includes=[setting["header"], setting["netlist"]], control="print all\nac dec 1 1e3 1e4")
    guess = {name: float(value) for name, value in re.findall(rf"(?m)^(\S+) = ({ngspice.NUMBER.pattern})$", text)
             if name.startswith("xbias.") or name in ("vmid", "vmid_clamp", "vbias_var", "vset", "vref", "ref_good")}
    if "vmid_clamp" not in guess or "vbias_var" not in guess:
        raise ngspice.SimulationError("bias guess: vmid_clamp and vbias_var are missing from the log")
    return guess


def deck(vdd, vcore, core_current, levels=None, presets=None, amplifier=True):
    """Circuit lines: the oscillator on the real bias, loaded by the divider and the detector.

    levels holds the bias block's node voltages from bias_guess, or None. presets holds the
    detector's hold nodes (peak, trough, shift) and the varactor gates (gates) at their
    starting levels, or None for the plain operating point with the gates at vbias_var.
    Without amplifier, amp_enable is low and the amplitude amplifier leaves peak alone.
    """
    levels = levels or {}
    presets = presets or {}
    bits = {f"band{k}": (BAND >> k) & 1 for k in range(4)} | {f"gm_en{k}": (GM_CODE >> k) & 1 for k in range(4)}
    lines = [
        f".include {ROOT / 'spice' / 'vco.sp'}",
        # the kit's varactor keeps its charge on an internal node, so every node gets a DC path
        ".options method=trap rshunt=1e13 reltol=1e-4",
        "* supplies and controls",
        f"vvdd vdd 0 {vdd:g}",
        f"vvcore vcore 0 {vcore:g}",
        f"vcore_enable core_enable 0 {vdd:g}",
        "vprecharge precharge 0 0",
        "vsel_check sel_check 0 0",
        "vcmp_clk cmp_clk 0 0",
        f"vamp_enable amp_enable 0 {vdd if amplifier else 0:g}",
        *(f"v{name} {name} 0 {level * vdd:g}" for name, level in bits.items()),
        "* bias, with the pump's mirror as the load of its output",
        *BIAS,
        "* core tail set through a replica of one tail finger, standing for the amplitude amplifier",
        "xtail_replica core_bias core_bias vcore vcore sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        f"itail core_bias 0 {core_current / 100:.6g}",
        "* oscillator with vtune on the clamp's vmid",
        "xvco outp outn ct vmid_clamp vbias_var precharge core_bias cell_bias fixed_bias gm_en3 gm_en2 gm_en1 gm_en0",
        "+ band3 band2 band1 band0 vcore vdd 0 vco",
        "* divider and the converters' inputs",
        "xdiv2 outp outn i_p i_n q_p q_n ibias_div vdd 0 div2_cml",
        "ci_p i_p 0 10f",
        "ci_n i_n 0 10f",
        "cq_p q_p 0 10f",
        "cq_n q_n 0 10f",
        "* detector with the comparator and the amplitude amplifier on its outputs",
        "xdet outp outn ct sel_check vset peak reference check cmp_ref ibias_det vdd 0 peak_detector",
        "xcmp peak cmp_ref cmp_clk cmp_out vdd 0 comparator",
        "xamp peak reference amp_enable fixed_bias amp_out ibias_amp vdd 0 amplitude_amp",
        "camp_out amp_out 0 1p",
        "* start-up kick standing in for noise",
        "ikick outn outp pulse(0 1m 10p 10p 10p 100p 1)",
    ]

    # Guess the bank's plates at their switches' levels, and hold the varactors' gates and inner
    # nodes at their DC levels from the bias block's own operating point: from the default guess
    # the varactor's model overflows (cosh) in the first Newton steps at some corners. The held
    # levels are the nodes' DC values, so nothing jumps when the transient starts.
    plates = [f"v(xvco.xcore.bank_{side}{bit})={0 if level else vdd:g}"
              for bit, level in ((k, (BAND >> k) & 1) for k in range(4)) for side in "pn"]
    lines.append(" ".join([".nodeset"] + plates))
    if levels:
        vmid, vbias_var = levels["vmid_clamp"], levels["vbias_var"]
        held = [f"v(xvco.xvaractor.xvar_{side}.p2)={vmid:.5f}" for side in "pn"]
        held += [f"v({node})={presets.get('gates', vbias_var):.5f}" for node in GATES]
        held += [f"v(vmid_clamp)={vmid:.5f}", f"v(vbias_var)={vbias_var:.5f}"]
        lines.append(" ".join([".ic"] + held))

    # Start the hold nodes where the swing holds them, so that the operating point puts the
    # taps, the shift amplifier and the amplitude amplifier at their settled levels
    if "peak" in presets:
        lines.append(" ".join([".ic"] + [f"v({node})={presets[name]:.5f}" for name, node in HOLDS.items()]))
    guessed = [f"v({name})={value:.5f}" for name, value in sorted(levels.items()) if name not in ("vmid_clamp", "vbias_var")]
    lines += [" ".join([".nodeset"] + guessed[start:start + 8]) for start in range(0, len(guessed), 8)]
    return "\n".join(lines)


def measure(data, stop=STOP):
    """Figures of one run from its vectors, over the windows at the end of the run."""
    missing = [name for name in ["time"] + VECTORS if name not in data]
    if missing:
        raise waveform.MeasurementError(f"vectors missing from the run: {', '.join(missing)}")
    time = data["time"]
    if time[-1] < stop * (1 - 1e-6):
        raise waveform.MeasurementError(f"run ended at {time[-1]:g} s, before {stop:g} s")
    start = stop - AMPLITUDE_WINDOW
    inside = time >= start
    if np.count_nonzero(inside) < 20:
        raise waveform.MeasurementError("too few samples in the amplitude window")
    differential = data["v(outp)"] - data["v(outn)"]
    frequency = waveform.frequency(time, differential, level=0.0, start=start, stop=stop)
    amplitude = differential_peak(differential[inside])
    centre = waveform.average(time, data["v(ct)"], start, stop)
    crest = max(data["v(outp)"][inside].max(), data["v(outn)"][inside].max())
    detector = stop - DETECTOR_WINDOW
    return {
        "frequency_hz": frequency,
        "amplitude_v": amplitude,
        "difference_v": waveform.average(time, data["v(peak)"] - data["v(reference)"], detector, stop),
        "peak_v": waveform.average(time, data["v(peak)"], detector, stop),
        "reference_v": waveform.average(time, data["v(reference)"], detector, stop),
        "vset_v": waveform.average(time, data["v(vset)"], detector, stop),
        "ct_v": centre,
        "crest_ratio": (crest - centre) / (amplitude / 2),
        "supply_a": -waveform.average(time, data["i(vvcore)"], start, stop),
    }


def differential_peak(differential):
    """Half the peak-to-peak of outp - outn: the differential peak amplitude."""
    differential = np.asarray(differential, float)
    if differential.size < 2 or not np.all(np.isfinite(differential)):
        raise waveform.MeasurementError("no finite differential samples")
    return 0.5 * float(differential.max() - differential.min())


def balance(points):
    """Differential amplitude at which peak equals reference, by linear interpolation.

    points holds (amplitude, peak - reference) pairs. The two nearest points on either side
    of the balance are used, so the balance must be bracketed.
    """
    points = sorted((float(a), float(d)) for a, d in points)
    if len(points) < 2 or not all(map(math.isfinite, (v for p in points for v in p))):
        raise waveform.MeasurementError("two finite points or more are needed")
    below = [p for p in points if p[1] < 0]
    above = [p for p in points if p[1] >= 0]
    if not below or not above:
        raise waveform.MeasurementError("the points do not bracket the balance")
    (a0, d0), (a1, d1) = max(below, key=lambda p: p[1]), min(above, key=lambda p: p[1])
    if a1 == a0:
        raise waveform.MeasurementError("bracketing points share one amplitude")
    slope = (d1 - d0) / (a1 - a0)
    if slope <= 0:
        raise waveform.MeasurementError("peak - reference does not rise with the amplitude")
    return a0 - d0 / slope


def next_current(core_current, result, target):
    """Core current expected to move the differential amplitude to target.

    The whole tail (core and cells, the vcore supply) scales with the amplitude.
    """
    supply = result["supply_a"]
    if supply <= 0 or result["amplitude_v"] <= 0:
        raise waveform.MeasurementError("no supply current or no swing to scale from")
    wanted = core_current + supply * (target / result["amplitude_v"] - 1)
    return min(max(wanted, CORE_LIMITS[0]), CORE_LIMITS[1])


def settled(first, second, third):
    """Level that three equally spaced samples of an exponential approach head for (Aitken).

    An approach that does not shrink steadily keeps its last sample.
    """
    step, last = second - first, third - second
    if step * last <= 0 or abs(last) >= 0.9 * abs(step):
        return third
    return third + last * last / (step - last)


def cycle_mean(time, value, end, period):
    return waveform.average(time, value, end - period, end)


def hold_levels(data, stop, vbias_var, gates):
    """Presets for the next run from this one: hold levels, gates, and the gates' residual.

    Each hold node is averaged over the cycle before a third, two thirds and all of the run,
    and Aitken's rule gives the level it approaches. The gates' mean over the last
    GATE_WINDOW, less vbias_var, moves their preset the other way.
    """
    time = data["time"]
    stop = min(stop, time[-1])
    differential = data["v(outp)"] - data["v(outn)"]
    period = 1 / waveform.frequency(time, differential, level=0.0, start=stop - GATE_WINDOW, stop=stop)
    presets = {}
    for name, node in HOLDS.items():
        samples = [cycle_mean(time, data[f"v({node})"], stop * (share / 3), period) for share in (1, 2, 3)]
        presets[name] = settled(*samples)

    mean = sum(waveform.average(time, data[f"v({node})"], stop - GATE_WINDOW, stop) for node in GATES) / len(GATES)
    residual = mean - vbias_var
    presets["gates"] = gates - residual
    return presets, residual


def moved(presets, change):
    """Presets for a run whose differential amplitude is change higher, at the same common mode."""
    return presets | {"peak": presets["peak"] + change / 2, "trough": presets["trough"] - change / 2,
                      "shift": presets["shift"] - change / 2}


def preset(setting, core_current, name, guess, presets, stop):
    """One run with the amplitude amplifier off, and the presets that it gives for the next.

    The amplifier's first stage settles over microseconds after its inputs move, and its input
    pair's gate capacitance then carries a current into peak that holds peak several
    millivolts low. With amp_enable low the pair sees fixed_bias, and peak is left alone.
    """
    body = deck(setting["vdd"], setting["vcore"], core_current, guess, presets, amplifier=False)
    data, _ = ngspice.run(name, body, setting["dir"], PRESET_VECTORS, f"tran {STEP:g} {stop:g} 0 {STEP:g}",
                          includes=[setting["header"], setting["netlist"]], save_only=True)
    gates = (presets or {}).get("gates", guess["vbias_var"])
    levels, residual = hold_levels(data, stop, guess["vbias_var"], gates)
    print("  presets " + ", ".join(f"{name} {value * 1e3:.2f}" for name, value in levels.items()) + " mV", flush=True)
    return levels, residual


def run(setting, core_current, index, guess, presets):
    """A measured run from the presets, with its figures and the presets for the next run."""
    body = deck(setting["vdd"], setting["vcore"], core_current, guess, presets)
    name = f"tank_{index}_{core_current * 1e6:.0f}ua"
    data, _ = ngspice.run(name, body, setting["dir"], PRESET_VECTORS, f"tran {STEP:g} {STOP:g} 0 {STEP:g}",
                          includes=[setting["header"], setting["netlist"]], save_only=True)
    result = measure(data)
    result["presets"], result["gate_residual_v"] = hold_levels(data, STOP, guess["vbias_var"], presets["gates"])
    print(f"  core {core_current * 1e3:.3f} mA: {result['amplitude_v'] * 1e3:.1f} mV differential, "
          f"peak - reference {result['difference_v'] * 1e3:+.2f} mV, "
          f"{result['frequency_hz'] / 1e9:.3f} GHz, gates {result['gate_residual_v'] * 1e3:+.1f} mV", flush=True)
    return result


def main():
    setting = ngspice.corner()
    print(f"detector on the tank at {setting['name']}, {setting['temp']:g} C: band {BAND}, Gm code {GM_CODE}", flush=True)

    guess = bias_guess(setting)

    # find the hold levels from the plain operating point
    current = CORE_START
    presets, residual = preset(setting, current, "start", guess, {"gates": guess["vbias_var"] - GATE_SHIFT_GUESS}, START)
    print(f"  start: gates {residual * 1e3:+.1f} mV from vbias_var", flush=True)

    # bracket the balance, each run aimed and preset from the last
    results = []
    for index in range(RUNS):
        presets, residual = preset(setting, current, f"refine_{index}", guess, presets, REFINE)
        result = run(setting, current, index, guess, presets)
        results.append(result)
        points = [(r["amplitude_v"], r["difference_v"]) for r in results]
        if any(d < 0 for _, d in points) and any(d >= 0 for _, d in points):
            break
        estimate = result["amplitude_v"] - result["difference_v"] / DETECTOR_GAIN
        side = 1 + BRACKET if result["difference_v"] < 0 else 1 - BRACKET
        current = next_current(current, result, estimate * side)
        presets = moved(result["presets"], estimate * side - result["amplitude_v"])
    else:
        raise waveform.MeasurementError(f"no bracket of the balance in {RUNS} runs")

    balanced = balance(points)
    nearest = min(results, key=lambda r: abs(r["difference_v"]))
    set_value = 2 * float(np.mean([r["vset_v"] for r in results]))
    figures = {
        "balance_mv": balanced * 1e3,
        "set_mv": set_value * 1e3,
        "tracking_pct": 100 * (balanced / set_value - 1),
        "crest_ratio": nearest["crest_ratio"],
        "ct_v": nearest["ct_v"],
        "peak_v": nearest["peak_v"],
        "reference_v": nearest["reference_v"],
        "frequency_ghz": nearest["frequency_hz"] / 1e9,
        "supply_ma": nearest["supply_a"] * 1e3,
        "runs": len(results),
    }
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, waveform.MeasurementError) as error:
        print(f"detector_tank bench failed: {error}", file=sys.stderr)
        sys.exit(1)
