#!/usr/bin/env python3
"""Oscillator bench."""

import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pll import ngspice, waveform  # noqa: E402

VMID = 0.85
VBIAS_VAR = VMID + 0.4  # the kit's varactor is centred on vmid 0.4 V below its gates
WINDOW = (0.45, VMID, 1.25)
CORE_CURRENT = 2.8e-3
GM_ALL = 15
STEP = 5e-12
STOP = 12e-9
MEASURE = 4e-9
C3_FREQUENCY = 3e6
WORKERS = 2


def _bits(code, count=4):
    return [(code >> bit) & 1 for bit in reversed(range(count))]


def deck(vdd, vcore, band, vtune, gm_code=GM_ALL, core_current=CORE_CURRENT, core_bias=None):
    """Circuit lines of the oscillator with its loads and bias, for one operating point.

    The core tail is set either by core_current (core_bias tied to fixed_bias, which is fed
    core_current / 100) or, when core_bias is a voltage, by driving core_bias directly.
    """
    band_pins = " ".join(f"band{bit}" for bit in (3, 2, 1, 0))
    gm_pins = " ".join(f"gm_en{bit}" for bit in (3, 2, 1, 0))
    core_node = "fixed_bias" if core_bias is None else "core_bias"
    fixed_sink = CORE_CURRENT / 100 if core_bias is not None else core_current / 100
    lines = [
        f".include {ROOT / 'spice' / 'vco.sp'}",
        # give every node a DC path for the operating point; the varactor model keeps its
        # charge on an internal node, which 1e12 Ohm already discharges visibly
        ".option method=trap rshunt=1e15",
        f"xvco outp outn ct vtune vbias_var precharge {core_node} cell_bias fixed_bias {gm_pins} {band_pins} vcore vdd 0 vco",
        f"vsupply vdd 0 {vdd}",
        "vprecharge precharge 0 0",
        f"vcore vcore 0 {vcore}",
        f"vtune vtune 0 dc {vtune} ac 0",
        f"vbias_var vbias_var 0 {VBIAS_VAR}",
        f"ifixed fixed_bias 0 {fixed_sink:.6g}",
        "icell cell_bias 0 40u",
    ]
    if core_bias is not None:
        lines.append(f"vcore_bias core_bias 0 {core_bias}")
    for bit, level in zip((3, 2, 1, 0), _bits(band)):
        lines.append(f"vband{bit} band{bit} 0 {level * vdd}")
    for bit, level in zip((3, 2, 1, 0), _bits(gm_code)):
        lines.append(f"vgm_en{bit} gm_en{bit} 0 {level * vdd}")

    # divider input through its coupling capacitor, biased near 1.0 V
    lines += [
        "vdivider_bias divider_bias 0 1.0",
        "xdivider_cap_p outp divider_p sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8 mf=1",
        "xdivider_cap_n outn divider_n sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8 mf=1",
        "xdivider_res_p divider_bias divider_p 0 sky130_fd_pr__res_high_po w=0.35 l=20",
        "xdivider_res_n divider_bias divider_n 0 sky130_fd_pr__res_high_po w=0.35 l=20",
        "xdivider_gate_p 0 divider_p 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "xdivider_gate_n 0 divider_n 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
    ]

    # peak detector follower gates and wiring
    lines += [
        "xdetector_p 0 outp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xdetector_n 0 outn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "cw_load_p outp 0 5f",
        "cw_load_n outn 0 5f",
    ]
    return "\n".join(lines)


def oscillate(header, netlist, vdd, vcore, folder, band, vtune, gm_code=GM_ALL,
              core_current=CORE_CURRENT, core_bias=None, name=None, stop=STOP):
    """Run the oscillator at one point and return its frequency, amplitude and supply current.

    Returns a dict: frequency_hz, amplitude_v (differential peak), supply_a (mean current
    from vcore, replicas included) and power_w, all over the last MEASURE of the run.
    """
    name = name or f"osc_b{band}_v{vtune:.3f}_g{gm_code}"
    body = deck(vdd, vcore, band, vtune, gm_code, core_current, core_bias)

    # kick the tank so that it starts within a few cycles
    body += "\n.ic v(outp)={0:.3f} v(outn)={1:.3f}".format(0.8 + 0.1, 0.8 - 0.1)
    data, _ = ngspice.run(name, body, folder, ["v(outp)", "v(outn)", "i(vcore)"],
                          f"tran {STEP:g} {stop:g} 0 {STEP:g}", includes=[header, netlist])
    time = data["time"]
    differential = data["v(outp)"] - data["v(outn)"]
    start = stop - MEASURE
    frequency = waveform.frequency(time, differential, level=0.0, start=start, stop=stop)
    inside = time >= start
    amplitude = 0.5 * (differential[inside].max() - differential[inside].min())
    supply = -waveform.average(time, data["i(vcore)"], start, stop)
    return {"frequency_hz": float(frequency), "amplitude_v": float(amplitude),
            "supply_a": supply, "power_w": supply * vcore}


def pair_devices(netlist):
    """Instance paths of the cross-coupled NMOS in vco_core, for their operating-point gm."""
    text = Path(netlist).read_text()
    body = re.search(r"(?ims)^\.subckt\s+vco_core\b(.*?)^\.ends", text)
    if not body:
        raise ngspice.SimulationError("vco_core is not in the netlist")
    devices = []
    for line in body[1].splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("x"):
            continue
        model = next((word for word in words[1:] if "nfet" in word.lower()), None)
        if model and {words[1].lower(), words[2].lower()} == {"outp", "outn"}:
            devices.append(f"m.xvco.xcore.{words[0].lower()}.m{model.lower()}")
    if not devices:
        raise ngspice.SimulationError("no cross-coupled NMOS found in vco_core")
    return devices


def small_signal(header, netlist, vdd, vcore, folder, band, frequency, gm_code=GM_ALL,
                 core_current=CORE_CURRENT, name=None):
    """Tank parallel resistance and control-node capacitance at vmid, from AC runs.

    The differential admittance at resonance holds the pair's -gm/4 for each device, so
    their operating-point gm is added back: what remains is the coil, bank, varactor,
    loads and the pair's output conductance.
    """
    name = name or f"ac_b{band}_g{gm_code}"
    devices = pair_devices(netlist)
    body = deck(vdd, vcore, band, VMID, gm_code, core_current)
    body += "\niprobe outn outp dc 0 ac 1"
    gm_sum = " + ".join(f"@{device}[gm]" for device in devices)
    control = "\n".join([
        f"let gm_pairs = {gm_sum}",
        "print gm_pairs",
        "alter iprobe acmag=0",
        "alter vtune acmag=1",
        f"ac lin 1 {C3_FREQUENCY:g} {C3_FREQUENCY:g}",
        f"let c_tune = imag(-i(vtune)) / (2 * 3.14159265 * {C3_FREQUENCY:g})",
        "print c_tune",
        "alter vtune acmag=0",
        "alter iprobe acmag=1",
        f"ac lin 401 {0.8 * frequency:g} {1.2 * frequency:g}",
        "let z = v(outp) - v(outn)",
        "let yr = real(1 / z)",
        "let yi = imag(1 / z)",
        "meas ac g_resonance find yr when yi=0",
        "meas ac f_resonance when yi=0",
    ])
    _, text = ngspice.run(name, body, folder, ["yr", "yi"], "op", includes=[header, netlist], control=control)
    found = ngspice.measures(text, ["g_resonance", "f_resonance", "gm_pairs", "c_tune"])
    conductance = found["g_resonance"] + found["gm_pairs"] / 4
    if conductance <= 0:
        raise ngspice.SimulationError(f"tank conductance {conductance:g} S is not positive")
    return {"rp_ohm": 1 / conductance, "f_resonance_hz": found["f_resonance"],
            "gm_pairs_s": found["gm_pairs"], "c3_f": found["c_tune"]}


def sweep(setting, points):
    """Oscillate at every (band, vtune) point, two runs at a time."""
    def one(point):
        band, vtune = point
        result = oscillate(setting["header"], setting["netlist"], setting["vdd"], setting["vcore"],
                           setting["dir"], band, vtune)
        print(f"  band {band:2d} vtune {vtune:.2f} V: {result['frequency_hz'] / 1e9:.4f} GHz, "
              f"{result['amplitude_v'] * 1e3:.0f} mV", flush=True)
        return point, result
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return dict(pool.map(one, points))


def main():
    setting = ngspice.corner()
    print(f"vco bench at {setting['name']}: vdd {setting['vdd']} V, vcore {setting['vcore']} V, "
          f"coil Q {setting['coil_q']:g}", flush=True)

    # every band at the window's ends and middle
    results = sweep(setting, [(band, vtune) for band in range(16) for vtune in WINDOW])
    low, high = WINDOW[0], WINDOW[-1]
    middle = {band: results[band, VMID]["frequency_hz"] for band in range(16)}
    top = {band: max(results[band, v]["frequency_hz"] for v in WINDOW) for band in range(16)}
    bottom = {band: min(results[band, v]["frequency_hz"] for v in WINDOW) for band in range(16)}

    # Overlap of adjacent codes, as the band search steps through them: a higher code adds
    # capacitance, so (f_max(code k+1) - f_min(code k)) / (f_mid(code k) - f_mid(code k+1)).
    # A pair whose higher code does not lower the frequency counts as -100%.
    overlaps, steps = [], []
    for faster, slower in zip(range(15), range(1, 16)):
        step = middle[faster] - middle[slower]
        steps.append(step)
        overlaps.append((top[slower] - bottom[faster]) / step * 100 if step > 0 else -100.0)

    # gain and tuning of the band nearest 4.0 GHz
    band_4g = min(range(16), key=lambda band: abs(middle[band] - 4.0e9))
    near = sweep(setting, [(band_4g, VMID - 0.05), (band_4g, VMID + 0.05)])
    kvco = (near[band_4g, VMID + 0.05]["frequency_hz"] - near[band_4g, VMID - 0.05]["frequency_hz"]) / 0.1
    centre = results[band_4g, VMID]
    tune_down = centre["frequency_hz"] - results[band_4g, low]["frequency_hz"]
    tune_up = results[band_4g, high]["frequency_hz"] - centre["frequency_hz"]

    # tank loss and control node by AC at the same point
    print(f"  AC runs at band {band_4g}", flush=True)
    ac = small_signal(setting["header"], setting["netlist"], setting["vdd"], setting["vcore"],
                      setting["dir"], band_4g, centre["frequency_hz"])
    tail = CORE_CURRENT + 4 * 0.4e-3

    figures = {
        "f_low_ghz": min(bottom.values()) / 1e9,
        "f_high_ghz": max(top.values()) / 1e9,
        "overlap_pct": min(overlaps),
        "step_max_mhz": max(steps) / 1e6,
        "kvco_mhz_per_v": kvco / 1e6,
        "tune_down_mhz": tune_down / 1e6,
        "tune_up_mhz": tune_up / 1e6,
        "band_4g": band_4g,
        "f_4g_ghz": centre["frequency_hz"] / 1e9,
        "amplitude_mv": centre["amplitude_v"] * 1e3,
        "amplitude_min_mv": min(result["amplitude_v"] for result in results.values()) * 1e3,
        "rp_ohm": ac["rp_ohm"],
        "rp_oscillating_ohm": math.pi * centre["amplitude_v"] / (2 * tail),
        "c3_pf": ac["c3_f"] * 1e12,
        "core_current_ma": centre["supply_a"] * 1e3,
        "power_mw": centre["power_w"] * 1e3,
    }
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, waveform.MeasurementError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
