#!/usr/bin/env python3
"""Oscillator bench."""

import math
import re
import resource
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pll import netlist as netlists, ngspice, waveform  # noqa: E402

VMID = 0.85
WINDOW_LOW, WINDOW_HIGH = 0.45, 1.25
TARGET_HZ = 4.0e9
SET_AMPLITUDE = 0.8
SEARCH_BAND = 8
SEARCH_CODES = (0b0000, 0b0001, 0b0011, 0b0111, 0b1111)
GM_ALL = 15
CORE_CURRENT = 2.8e-3
CELL_CURRENT = 0.6e-3
STEP = 5e-12
STOP = 12e-9
MEASURE = 4e-9
C3_FREQUENCY = 3e6
NOISE_OFFSET = 1e6
GATE_TOLERANCE = 2e-3
SWEEP_TOLERANCE = 3e-3
GATE_TRIALS = 6
LOCK_TOLERANCE = 2e6
LOCK_TRIALS = 6
KVCO_STEP = 0.05
RIPPLE_V = 10e-3
RIPPLE_HZ = 1e6
RIPPLE_STEP = 8e-12
RIPPLE_STOP = 1.15e-6
RIPPLE_SKIP = 0.12e-6
RIPPLE_CORNERS = ("tt",)
WORKERS = 2
GATES = ("xvco.xvaractor.gate_p", "xvco.xvaractor.gate_n")
GATE_GUESS = VMID + 0.3
BIAS_NODES = ("vmid", "vbias_var", "vset", "fixed_bias", "cell_bias")
REPLICAS = {"fixed": "fixed_bias", "cell": "cell_bias"}


def _bits(code, count=4):
    return [(code >> bit) & 1 for bit in reversed(range(count))]


BIAS_LOADS = [
    "xbias ibias_cp ibias_div ibias_det ibias_amp fixed_bias cell_bias vmid vmid_clamp vbias_var vset vref",
    "+ ref_good vdd vdd 0 bias",
    "xpump_input ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16",
    "xamp_input ibias_amp ibias_amp 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=20 ad=1.45 as=1.595 pd=15.8 ps=17.38",
]
GUESSES = {}
GUESS_LOCK = threading.Lock()


def bias_guess(header, netlist, vdd, folder, temperature=None):
    """Node voltages of the bias block alone, as the oscillator decks' starting guess.

    With the oscillator attached, the operating point failed at ff_cold from the default
    guess, and its fallbacks either printed overflow errors from the varactor's model or
    stopped short of the filters' settled levels. The bias block alone converges.
    """
    key = (str(header), str(netlist), vdd, temperature)
    # one run a key, under the lock, since threads of one bench share the run folder
    with GUESS_LOCK:
        if key not in GUESSES:
            GUESSES[key] = _bias_guess(header, netlist, vdd, folder, temperature)
        return GUESSES[key]


def _run_label(header, temperature):
    """A deck name's suffix that tells apart the headers and temperatures of one run folder."""
    return Path(header).stem + ("" if temperature is None else f"_t{temperature:g}")


def _bias_guess(header, netlist, vdd, folder, temperature):
    body = "\n".join(BIAS_LOADS + [
        f"vsupply vdd 0 {vdd:g}",
        "xfixed_load fixed_bias fixed_bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "xcell_load cell_bias cell_bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16",
        "xdiv_load ibias_div ibias_div 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16",
        "xdet_load ibias_det ibias_det 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=20 ad=1.45 as=1.595 pd=15.8 ps=17.38",
        ".option rshunt=1e15",
        "" if temperature is None else f".temp {temperature:g}",
    ])
    _, text = ngspice.run(f"bias_guess_{_run_label(header, temperature)}", body, folder, ["v(vmid)"], "op",
                          includes=[header, netlist], control="print all\nac dec 1 1e3 1e4")
    guess = {}
    for name, value in re.findall(rf"(?m)^(\S+) = ({ngspice.NUMBER.pattern})$", text):
        if name.startswith("xbias.") or name in ("vmid", "vbias_var", "vset", "vref", "vmid_clamp", "ref_good"):
            guess[name] = float(value)
    if "vbias_var" not in guess or "vmid" not in guess:
        raise ngspice.SimulationError("bias guess: the bias block's outputs are missing from the log")
    return guess


def nodeset(guess):
    """.nodeset lines, a few nodes to a line."""
    items = [f"v({name})={value:.5f}" for name, value in sorted(guess.items())]
    return [" ".join([".nodeset"] + items[start:start + 8]) for start in range(0, len(items), 8)]


def deck(vdd, vcore, band, vtune, gm_code=GM_ALL, core_current=None, core_bias=None,
         gate_preset=None, ripple=0.0, temperature=None, guess=None, vbias_var=None):
    """Circuit lines of the oscillator with the real bias block and its real loads.

    The core tail comes from the bias block's fixed_bias (the search current) unless
    core_current is given, which feeds the core's replica with core_current / 100 from an
    ideal sink, or core_bias is given as a voltage on the tail's gate. gate_preset sets the
    varactor gates' initial level, and vbias_var (the guess's when None) holds the bias
    block's output at its own operating point meanwhile, so that the preset does not pull
    that filtered node. ripple
    is the peak of a 1 MHz sine on vdd. guess holds node voltages for the operating point's
    start (see bias_guess).
    """
    band_pins = " ".join("vdd" if level else "0" for level in _bits(band))
    gm_pins = " ".join("vdd" if level else "0" for level in _bits(gm_code))
    if core_bias is not None:
        core_pins = "core_bias cell_bias fixed_bias"
    elif core_current is not None:
        core_pins = "replica_bias cell_bias replica_bias"
    else:
        core_pins = "fixed_bias cell_bias fixed_bias"
    supply = f"sin({vdd:g} {ripple:g} {RIPPLE_HZ:g})" if ripple else f"{vdd:g}"
    lines = [
        f".include {ROOT / 'spice' / 'vco.sp'}",
        # The kit's varactor keeps its charge on an internal node, which a shunt of 1e12 Ohm
        # already discharges visibly; 1e15 Ohm still gives every node a DC path
        ".option method=trap rshunt=1e15",
        f"vsupply vdd 0 {supply}",
        f"vcore vcore 0 {vcore:g}",
        f"vtune vtune 0 dc {vtune:.6g} ac 0",
        "vprecharge precharge 0 0",
        f"xvco outp outn ct vtune vbias_var precharge {core_pins} {gm_pins} {band_pins} vcore vdd 0 vco",

        # bias block, enabled, with the pump's and amplifier's inputs as its loads
        *BIAS_LOADS,

        # divider with both converters, as in the loop
        "xdiv2 outp outn i_p i_n q_p q_n ibias_div vdd 0 div2_cml",
        "xbuf_out i_p i_n clk_out_p clk_out_n vdd 0 cml_to_cmos",
        "xbuf_fb q_p q_n fb_clk fb_clkb vdd 0 cml_to_cmos",
        "cload_p clk_out_p 0 100f",
        "cload_n clk_out_n 0 100f",
        "cload_fb fb_clk 0 10f",

        # peak detector on the search's reference
        "xdetector outp outn ct 0 vset peak reference check cmp_ref ibias_det vdd 0 peak_detector",

        # start-up kick standing in for noise
        "ikick outn outp pulse(0 1m 10p 10p 10p 100p 1)",
    ]
    # Guess the bank's plates at their switches' levels and the varactors' inner node at vtune:
    # from the default guess the operating point failed at ff_cold with a bank bit on, and the
    # varactor's model overflowed (cosh) on the way
    lines.append(" ".join([".nodeset"] + [f"v(xvco.xcore.bank_{side}{bit})={0 if level else vdd:g}"
                                          for bit, level in zip((3, 2, 1, 0), _bits(band)) for side in "pn"]
                          + [f"v(xvco.xvaractor.xvar_{side}.p2)={vtune:.4f}" for side in "pn"]))
    if core_bias is not None:
        lines.append(f"vcore_bias core_bias 0 {core_bias:g}")
    elif core_current is not None:
        lines.append(f"ireplica replica_bias 0 {core_current / 100:.6g}")
    # Preset the gates, or guess them for the operating point: without a guess the varactor's
    # model overflows (cosh) in the first Newton steps at ff_cold
    if gate_preset is not None:
        vbias_var = (guess or {}).get("vbias_var") if vbias_var is None else vbias_var
        held = [] if vbias_var is None else [f"v(vbias_var)={vbias_var:.5f}"]
        lines.append(" ".join([".ic"] + [f"v({node})={gate_preset:.5f}" for node in GATES] + held))
    else:
        lines.append(" ".join([".nodeset"] + [f"v({node})={(guess or {}).get('vbias_var', GATE_GUESS):.4f}"
                                              for node in GATES]))
    lines += nodeset(guess or {})
    if temperature is not None:
        lines.append(f".temp {temperature:g}")
    return "\n".join(lines)


def oscillate(header, netlist, vdd, vcore, folder, band, vtune, gm_code=GM_ALL,
              core_current=None, core_bias=None, name=None, stop=STOP, temperature=None,
              gate_preset=None, settle=True, vbias_var=None, tolerance=GATE_TOLERANCE):
    """Run the oscillator at one point and return its frequency, amplitude and supply current.

    The varactor gates start from gate_preset, or from vbias_var when None. vbias_var is the
    bias block's output at its operating point, found by a run of its own when None. With
    settle, the run is repeated with the preset moved by the gates' measured offset until
    their mean over the window is within tolerance of vbias_var, which is where the
    0.5 MOhm bias resistors hold it once the swing has settled.

    Returns a dict: frequency_hz, amplitude_v (differential peak), supply_a (mean current
    from vcore, replicas included), power_w, tank_level_v (the outputs' mean), gate_preset_v,
    gate_residual_v (gates' mean minus vbias_var), vbias_var_v and runs, all over the last
    MEASURE of the run.
    """
    name = name or f"osc_b{band}_v{vtune:.3f}_g{gm_code}"
    vectors = ["v(outp)", "v(outn)", "i(vcore)", "v(vbias_var)"] + [f"v({node})" for node in GATES]
    start = stop - MEASURE
    guess = bias_guess(header, netlist, vdd, folder, temperature)
    if vbias_var is None:
        vbias_var = bias_point(header, netlist, vdd, vcore, folder, temperature)["v(vbias_var)"]
    preset = vbias_var if gate_preset is None else gate_preset
    for run in range(GATE_TRIALS):
        body = deck(vdd, vcore, band, vtune, gm_code, core_current, core_bias, preset, temperature=temperature,
                    guess=guess, vbias_var=vbias_var)
        data, _ = ngspice.run(f"{name}_{run}", body, folder, vectors, f"tran {STEP:g} {stop:g} 0 {STEP:g}",
                              includes=[header, netlist])
        time = data["time"]
        gate = 0.5 * (data[f"v({GATES[0]})"] + data[f"v({GATES[1]})"])
        residual = waveform.average(time, gate, start, stop) - vbias_var
        if not settle or abs(residual) <= tolerance:
            break
        preset -= residual
    else:
        raise ngspice.SimulationError(f"{name}: the gates stayed {residual * 1e3:.1f} mV from vbias_var "
                                      f"after {GATE_TRIALS} runs")

    differential = data["v(outp)"] - data["v(outn)"]
    frequency = waveform.frequency(time, differential, level=0.0, start=start, stop=stop)
    inside = time >= start
    amplitude = 0.5 * (differential[inside].max() - differential[inside].min())
    supply = -waveform.average(time, data["i(vcore)"], start, stop)
    level = waveform.average(time, 0.5 * (data["v(outp)"] + data["v(outn)"]), start, stop)
    return {"frequency_hz": float(frequency), "amplitude_v": float(amplitude),
            "supply_a": supply, "power_w": supply * vcore, "tank_level_v": level,
            "gate_preset_v": preset, "gate_residual_v": residual, "vbias_var_v": vbias_var, "runs": run + 1}


POINTS = {}
POINT_LOCK = threading.Lock()


def bias_point(header, netlist, vdd, vcore, folder, temperature=None):
    """Bias block's outputs and the core's replica currents at the operating point, once a setting."""
    # Threads that share a folder would write the same deck at once (the spur bench's two Kvco
    # runs did, and one ngspice read a deck half written), so the point runs once under a lock.
    key = (str(header), str(netlist), vdd, vcore, str(folder), temperature)
    with POINT_LOCK:
        if key not in POINTS:
            POINTS[key] = _bias_point(header, netlist, vdd, vcore, folder, temperature)
        return dict(POINTS[key])


def _bias_point(header, netlist, vdd, vcore, folder, temperature):
    body = deck(vdd, vcore, SEARCH_BAND, VMID, 0, temperature=temperature,
                guess=bias_guess(header, netlist, vdd, folder, temperature))
    body = body.replace("vprecharge precharge 0 0", f"vprecharge precharge 0 {vdd:g}")
    prints = [f"print v({node})" for node in BIAS_NODES]
    prints += [f"let i_{key} = {replica_current(netlist, node)}" for key, node in REPLICAS.items()]
    prints += [f"print i_{key}" for key in REPLICAS]
    # two AC points after the prints, because wrdata needs two rows and an AC run reuses the point
    prints.append("ac dec 1 1e3 1e4")
    _, text = ngspice.run(f"bias_point_{_run_label(header, temperature)}", body, folder, ["v(vmid)"], "op",
                          includes=[header, netlist], control="\n".join(prints))
    found = {}
    for key in [f"v({node})" for node in BIAS_NODES] + [f"i_{key}" for key in REPLICAS]:
        match = re.search(rf"(?im)^{re.escape(key)}\s*=\s*({ngspice.NUMBER.pattern})", text)
        if not match:
            raise ngspice.SimulationError(f"bias point: {key} is missing from the log")
        found[key] = float(match[1])
    return found


def replica_current(netlist, node):
    """ngspice expression for the current of the core's diode-connected replica on node."""
    return netlists.current("xvco.xcore", netlists.mosfets(netlist, "vco_core", drain=node, gate=node))


def pair_devices(netlist):
    """Instance paths of the cross-coupled NMOS in vco_core, for their operating-point gm."""
    devices = [f"m.xvco.xcore.{instance}.m{kind}"
               for drain, gate in (("outp", "outn"), ("outn", "outp"))
               for instance, kind, _ in netlists.mosfets(netlist, "vco_core", drain=drain, gate=gate, model="nfet")]
    if not devices:
        raise ngspice.SimulationError("no cross-coupled NMOS found in vco_core")
    return devices


def control_capacitance(header, netlist, vdd, folder, vtune, tank_level, temperature=None):
    """Capacitance at vtune (F) at C3_FREQUENCY, from an AC run of the varactor on the bias block.

    The tank stands as a source at its mean level. An AC run of the whole oscillator gave the
    same figure where its operating point converged, but that point needed gmin stepping on
    some bands and corners, where the varactor's model overflowed (cosh).
    """
    guess = bias_guess(header, netlist, vdd, folder, temperature)
    body = "\n".join([
        f"vsupply vdd 0 {vdd:g}",
        f"vtune vtune 0 dc {vtune:.6g} ac 1",
        f"vtank tank 0 {tank_level:.4f}",
        "vprecharge precharge 0 0",
        "xvaractor tank tank vtune vbias_var precharge vdd 0 varactor",
        *BIAS_LOADS,
        "xfixed_load fixed_bias fixed_bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "xcell_load cell_bias cell_bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16",
        "xdiv_load ibias_div ibias_div 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16",
        "xdet_load ibias_det ibias_det 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=20 ad=1.45 as=1.595 pd=15.8 ps=17.38",
        *nodeset(guess | {"xvaractor.gate_p": guess["vbias_var"], "xvaractor.gate_n": guess["vbias_var"],
                          "xvaractor.xvar_p.p2": vtune, "xvaractor.xvar_n.p2": vtune}),
        ".option rshunt=1e15",
        "" if temperature is None else f".temp {temperature:g}",
    ])
    control = "let c_tune = imag(-i(vtune)) / (2 * 3.14159265 * frequency)\nlet c_first = c_tune[0]\nprint c_first"
    _, text = ngspice.run("control_capacitance", body, folder, ["vtune"], f"ac lin 3 {C3_FREQUENCY:g} {2 * C3_FREQUENCY:g}",
                          includes=[header, netlist], control=control)
    found = ngspice.measures(text, ["c_first"])
    if found["c_first"] <= 0:
        raise ngspice.SimulationError(f"control capacitance {found['c_first']:g} F is not positive")
    return found["c_first"]


def gate_noise(header, netlist, vdd, folder, vtune, tank_level, temperature=None):
    """Noise of the gates' mean level at NOISE_OFFSET, in V/rtHz, from the bias block and the gate network.

    The tank stands as a source at its mean level, because at this offset the coil ties
    both outputs to the centre tap.
    """
    guess = bias_guess(header, netlist, vdd, folder, temperature)
    body = "\n".join([
        f"vsupply vdd 0 {vdd:g}",
        f"vtune vtune 0 dc {vtune:.6g} ac 1",
        f"vtank tank 0 {tank_level:.4f}",
        "vprecharge precharge 0 0",
        "xvaractor tank tank vtune vbias_var precharge vdd 0 varactor",
        *BIAS_LOADS,
        "xfixed_load fixed_bias fixed_bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "xcell_load cell_bias cell_bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16",
        "xdiv_load ibias_div ibias_div 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16",
        "xdet_load ibias_det ibias_det 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=20 ad=1.45 as=1.595 pd=15.8 ps=17.38",
        "bgate_mean gate_mean 0 v = 0.5 * (v(xvaractor.gate_p) + v(xvaractor.gate_n))",
        *nodeset(guess | {"xvaractor.gate_p": guess["vbias_var"], "xvaractor.gate_n": guess["vbias_var"],
                          "xvaractor.xvar_p.p2": vtune, "xvaractor.xvar_n.p2": vtune}),
        ".option rshunt=1e15",
        "" if temperature is None else f".temp {temperature:g}",
    ])
    analysis = f"noise v(gate_mean) vtune dec 10 {NOISE_OFFSET:g} {2 * NOISE_OFFSET:g}"
    data, _ = ngspice.run("gate_noise", body, folder, ["onoise_spectrum"], analysis,
                          includes=[header, netlist], control="setplot noise1")
    density = np.abs(data["onoise_spectrum"])
    if abs(data["frequency"][0] - NOISE_OFFSET) > 1e-3 * NOISE_OFFSET or not np.all(density > 0):
        raise ngspice.SimulationError("gate noise: no positive noise density")
    return float(density[0])


def phase_noise_dbc(kvco, density, offset=NOISE_OFFSET):
    """Phase noise in dBc/Hz from a control node's noise density (V/rtHz) and its gain (Hz/V)."""
    if not (kvco > 0 and density > 0 and offset > 0):
        raise waveform.MeasurementError("gain, density and offset must be positive")
    return 10 * math.log10((kvco * density) ** 2 / (2 * offset ** 2))


def tone_deviation(edges, tone_hz, start=0.0, reference=None):
    """Peak frequency deviation at tone_hz from rising-edge times, after a quadratic trend.

    Each cycle's frequency is fitted to a quadratic in time plus a sine and a cosine at
    tone_hz, over edges at or after start, which must span one tone period and 40 cycles.
    With reference (the edges of the same run without the tone), the reference's sine and
    cosine are subtracted first, which removes what the start-up leaves in the fit.
    """
    def components(times):
        times = np.asarray(times, float)
        if times.ndim != 1 or not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
            raise waveform.MeasurementError("edges must be finite and increasing")
        times = times[times >= start]
        if times.size < 41 or times[-1] - times[0] < 1 / tone_hz:
            raise waveform.MeasurementError("fewer than 40 cycles or less than one tone period of edges")
        middle = 0.5 * (times[1:] + times[:-1])
        x = (middle - middle[0]) / (middle[-1] - middle[0]) - 0.5
        angle = 2 * math.pi * tone_hz * middle
        basis = np.column_stack([np.ones_like(x), x, x * x, np.sin(angle), np.cos(angle)])
        fit, *_ = np.linalg.lstsq(basis, 1 / np.diff(times), rcond=None)
        return fit[3:]

    sine, cosine = components(edges)
    if reference is not None:
        sine_0, cosine_0 = components(reference)
        sine, cosine = sine - sine_0, cosine - cosine_0
    return float(math.hypot(sine, cosine))


def search_code(peaks, set_value=SET_AMPLITUDE, codes=SEARCH_CODES):
    """Code at which the Gm search stops, and whether its peak reached set_value.

    peaks maps each code to its differential peak. The search enables cells in the order of
    codes and stops at the first whose peak reaches set_value, or at the last code.
    """
    missing = [code for code in codes if code not in peaks]
    if missing:
        raise waveform.MeasurementError(f"no peak for code {missing[0]}")
    for code in codes:
        if not math.isfinite(peaks[code]):
            raise waveform.MeasurementError(f"peak at code {code} is not finite")
        if peaks[code] >= set_value:
            return code, True
    return codes[-1], False


def band_figures(middle, top, bottom):
    """Largest step and smallest overlap over adjacent codes.

    A higher code adds capacitance, so the overlap of codes k and k+1 is
    (f_max(k+1) - f_min(k)) / (f_mid(k) - f_mid(k+1)). A pair whose higher code does not
    lower the frequency counts as -100%.
    """
    codes = sorted(middle)
    if codes != list(range(len(codes))) or len(codes) < 2 or set(top) != set(codes) or set(bottom) != set(codes):
        raise waveform.MeasurementError("every band from 0 up needs its middle, top and bottom")
    steps, overlaps = [], []
    for faster, slower in zip(codes[:-1], codes[1:]):
        step = middle[faster] - middle[slower]
        steps.append(step)
        overlaps.append((top[slower] - bottom[faster]) / step * 100 if step > 0 else -100.0)
    return max(steps), min(overlaps)


class Bench:
    """One corner's runs, with the gates' preset carried from run to run."""

    def __init__(self, setting):
        self.setting = setting
        self.shifts = {}
        self.residuals = []
        self.lock = threading.Lock()
        self.gm_code = GM_ALL
        self.vbias_var = None

    def run(self, band, vtune, gm_code=None, name=None, tolerance=SWEEP_TOLERANCE):
        """Oscillate with the gates preset from the finished run nearest in vtune, band and code."""
        gm_code = self.gm_code if gm_code is None else gm_code
        with self.lock:
            nearest = min(self.shifts, default=None, key=lambda other: (
                10 * abs(other[0] - vtune) + 0.1 * abs(other[1] - band) + (other[2] != gm_code)))
            preset = None if nearest is None else self.vbias_var - self.shifts[nearest]
        setting = self.setting
        result = oscillate(setting["header"], setting["netlist"], setting["vdd"], setting["vcore"], setting["dir"],
                           band, vtune, gm_code, name=name, gate_preset=preset, vbias_var=self.vbias_var,
                           tolerance=tolerance)
        with self.lock:
            self.shifts[vtune, band, gm_code] = result["vbias_var_v"] + result["gate_residual_v"] - result["gate_preset_v"]
            self.residuals.append(abs(result["gate_residual_v"]))
        print(f"  band {band:2d} gm {gm_code:2d} vtune {vtune:.3f} V: {result['frequency_hz'] / 1e9:.4f} GHz, "
              f"{result['amplitude_v'] * 1e3:.0f} mV, gates {result['gate_residual_v'] * 1e3:+.1f} mV "
              f"after {result['runs']} runs", flush=True)
        return result

    def many(self, points, gm_code=None, tolerance=SWEEP_TOLERANCE):
        """Oscillate at every (band, vtune) point, two runs at a time."""
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            results = pool.map(lambda point: (point, self.run(*point, gm_code=gm_code, tolerance=tolerance)), points)
            return dict(results)

    def gain(self, band, vtune):
        """Kvco about vtune from runs KVCO_STEP either side.

        The gates' residual offset acts as an equal and opposite change of vtune on the
        varactor, so each run's vtune is corrected by it.
        """
        runs = self.many([(band, vtune - KVCO_STEP), (band, vtune + KVCO_STEP)], tolerance=GATE_TOLERANCE)
        low, high = runs[band, vtune - KVCO_STEP], runs[band, vtune + KVCO_STEP]
        span = 2 * KVCO_STEP - (high["gate_residual_v"] - low["gate_residual_v"])
        return (high["frequency_hz"] - low["frequency_hz"]) / span


def main():
    setting = ngspice.corner()
    header, netlist, vdd, vcore, folder = (setting[key] for key in ("header", "netlist", "vdd", "vcore", "dir"))
    print(f"vco bench at {setting['name']}: vdd {vdd} V, vcore {vcore} V, coil Q {setting['coil_q']:g}", flush=True)
    bench = Bench(setting)
    figures = {}

    # bias block at its operating point
    bias = bias_point(header, netlist, vdd, vcore, folder)
    vmid, bench.vbias_var = bias["v(vmid)"], bias["v(vbias_var)"]
    if not 0.6 < vmid < 1.1:
        raise ngspice.SimulationError(f"vmid is {vmid:.3f} V: the bias block has not started")
    replicas = bias["i_fixed"] + bias["i_cell"]
    print(f"  bias: vmid {vmid:.4f} V, vbias_var {bench.vbias_var:.4f} V, vset {bias['v(vset)']:.4f} V, "
          f"replicas {bias['i_fixed'] * 1e6:.1f} and {bias['i_cell'] * 1e6:.1f} uA", flush=True)
    figures |= {"vmid_v": vmid, "vbias_var_v": bench.vbias_var, "gate_offset_v": bench.vbias_var - vmid,
                "fixed_bias_ua": bias["i_fixed"] * 1e6, "cell_bias_ua": bias["i_cell"] * 1e6}

    # Gm search at the middle band with vctrl clamped at vmid
    print(f"  Gm search at band {SEARCH_BAND}", flush=True)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        searched = dict(zip(SEARCH_CODES, pool.map(lambda code: bench.run(SEARCH_BAND, vmid, code), SEARCH_CODES)))
    peaks = {code: result["amplitude_v"] for code, result in searched.items()}
    bench.gm_code, reached = search_code(peaks)
    chosen = searched[bench.gm_code]
    cells = bin(bench.gm_code).count("1")
    print(f"  Gm search stops at code {bench.gm_code:04b}: " + ", ".join(
          f"{code:04b} {peak * 1e3:.0f} mV" for code, peak in peaks.items()), flush=True)
    tail = chosen["supply_a"] - replicas
    figures |= {"gm_code_search": bench.gm_code, "gm_cells": cells, "gm_spare_cells": 4 - cells,
                "gm_search_met": int(reached)}
    figures |= {f"gm_peak_c{code}_mv": peak * 1e3 for code, peak in peaks.items()}
    figures |= {"search_amplitude_mv": chosen["amplitude_v"] * 1e3, "search_tail_ma": tail * 1e3,
                "rp_oscillating_ohm": math.pi * chosen["amplitude_v"] / (2 * tail)}

    # every band at the window's ends and middle
    window = (WINDOW_LOW, vmid, WINDOW_HIGH)
    results = bench.many([(band, vtune) for vtune in window for band in range(16)])
    with open(folder / "tuning.csv", "w") as table:
        table.write("band,vtune_v,frequency_hz,amplitude_v\n")
        for (band, vtune), result in sorted(results.items()):
            table.write(f"{band},{vtune:.4f},{result['frequency_hz']:.6e},{result['amplitude_v']:.4f}\n")
    middle = {band: results[band, vmid]["frequency_hz"] for band in range(16)}
    top = {band: max(results[band, v]["frequency_hz"] for v in window) for band in range(16)}
    bottom = {band: min(results[band, v]["frequency_hz"] for v in window) for band in range(16)}
    step_max, overlap = band_figures(middle, top, bottom)

    # tuning of the band nearest 4.0 GHz
    band_4g = min(range(16), key=lambda band: abs(middle[band] - TARGET_HZ))
    centre = results[band_4g, vmid]
    kvco_mid = bench.gain(band_4g, vmid)

    # lock point by secant on vtune, from the two sweep points around 4.0 GHz
    side = WINDOW_HIGH if centre["frequency_hz"] < TARGET_HZ else WINDOW_LOW
    points = [(vmid, centre["frequency_hz"]), (side, results[band_4g, side]["frequency_hz"])]
    for attempt in range(LOCK_TRIALS):
        (v0, f0), (v1, f1) = points[-2], points[-1]
        if f1 == f0:
            raise ngspice.SimulationError("the oscillator does not tune")
        lock_vtune = float(np.clip(v1 + (TARGET_HZ - f1) * (v1 - v0) / (f1 - f0), 0.2, vdd - 0.2))
        lock = bench.run(band_4g, lock_vtune, name=f"lock{attempt}", tolerance=GATE_TOLERANCE)
        points.append((lock_vtune, lock["frequency_hz"]))
        if abs(lock["frequency_hz"] - TARGET_HZ) <= LOCK_TOLERANCE:
            break
    else:
        raise ngspice.SimulationError(f"no lock point within {LOCK_TOLERANCE / 1e6:.0f} MHz after {LOCK_TRIALS} runs")
    kvco_lock = bench.gain(band_4g, lock_vtune)
    print(f"  lock point: band {band_4g}, vtune {lock_vtune:.4f} V, Kvco {kvco_lock / 1e6:.0f} MHz/V", flush=True)

    # control node capacitance at the lock point, varactor on the bias block
    print(f"  control node at band {band_4g}", flush=True)
    c3 = control_capacitance(header, netlist, vdd, folder, lock_vtune, lock["tank_level_v"])

    # gate network noise at the lock point
    density = gate_noise(header, netlist, vdd, folder, lock_vtune, lock["tank_level_v"])

    # 1 MHz ripple on vdd at the lock point, for the noise budget at typical
    if setting["name"] in RIPPLE_CORNERS:
        deviation = ripple(setting, band_4g, lock_vtune, bench.gm_code, lock["gate_preset_v"], bench.vbias_var)
        figures["ripple_dev_khz_per_mv"] = deviation / RIPPLE_V / 1e3 / 1e3

    figures |= {
        "f_low_ghz": min(bottom.values()) / 1e9,
        "f_high_ghz": max(top.values()) / 1e9,
        "overlap_pct": overlap,
        "step_max_mhz": step_max / 1e6,
        "kvco_mhz_per_v": kvco_mid / 1e6,
        "tune_down_mhz": (centre["frequency_hz"] - results[band_4g, WINDOW_LOW]["frequency_hz"]) / 1e6,
        "tune_up_mhz": (results[band_4g, WINDOW_HIGH]["frequency_hz"] - centre["frequency_hz"]) / 1e6,
        "band_4g": band_4g,
        "f_4g_ghz": centre["frequency_hz"] / 1e9,
        "amplitude_mv": centre["amplitude_v"] * 1e3,
        "amplitude_min_mv": min(result["amplitude_v"] for result in results.values()) * 1e3,
        "lock_vtune_v": lock_vtune,
        "kvco_lock_mhz_per_v": kvco_lock / 1e6,
        "c3_pf": c3 * 1e12,
        "rp_lock_ohm": math.pi * lock["amplitude_v"] / (2 * (lock["supply_a"] - replicas)),
        "gate_noise_nv": density * 1e9,
        "gate_noise_dbc": phase_noise_dbc(kvco_lock, density),
        "gate_residual_max_mv": max(bench.residuals) * 1e3,
        "core_current_ma": centre["supply_a"] * 1e3,
        "power_mw": centre["power_w"] * 1e3,
        "cpu_min": resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60,
    }
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


def ripple(setting, band, vtune, gm_code, gate_preset, vbias_var):
    """Peak frequency deviation (Hz) with RIPPLE_V at RIPPLE_HZ on vdd, gates preset and not settled again.

    The same run without ripple is the reference that takes the start-up out of the fit.
    """
    print(f"  ripple runs: none and {RIPPLE_V * 1e3:.0f} mV at {RIPPLE_HZ / 1e6:.0f} MHz on vdd", flush=True)
    guess = bias_guess(setting["header"], setting["netlist"], setting["vdd"], setting["dir"])

    def edges(level):
        body = deck(setting["vdd"], setting["vcore"], band, vtune, gm_code, gate_preset=gate_preset, ripple=level,
                    guess=guess, vbias_var=vbias_var)
        data, _ = ngspice.run(f"ripple_{level * 1e3:g}mv", body, setting["dir"], ["v(outp)", "v(outn)"],
                              f"tran {RIPPLE_STEP:g} {RIPPLE_STOP:g} 0 {RIPPLE_STEP:g}",
                              includes=[setting["header"], setting["netlist"]])
        return waveform.crossings(data["time"], data["v(outp)"] - data["v(outn)"], 0.0, "rise")

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        reference, rippled = pool.map(edges, (0.0, RIPPLE_V))
    deviation = tone_deviation(rippled, RIPPLE_HZ, start=RIPPLE_SKIP, reference=reference)
    print(f"  ripple deviation {deviation / 1e3:.1f} kHz peak", flush=True)
    return deviation


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, waveform.MeasurementError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
