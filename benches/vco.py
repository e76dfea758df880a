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
PRESET_GAIN = 1.15
PEAK_SLOPES = (0.3, 1.2)
PEAK_MARGIN = 10e-3
LOCK_TOLERANCE = 2e6
TIE_MARGIN = 3e6
TIE_TOLERANCE = 0.5e-3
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
         gate_preset=None, ripple=0.0, temperature=None, guess=None, vbias_var=None, operating=None,
         converters=True, vtune_step=None):
    """Circuit lines of the oscillator with the real bias block and its real loads.

    The core tail comes from the bias block's fixed_bias (the search current) unless
    core_current is given, which feeds the core's replica with core_current / 100 from an
    ideal sink, or core_bias is given as a voltage on the tail's gate. gate_preset sets the
    varactor gates' initial level, and vbias_var (the guess's when None) holds the bias
    block's output at its own operating point meanwhile, so that the preset does not pull
    that filtered node. ripple
    is the peak of a 1 MHz sine on vdd. guess holds node voltages for the operating point's
    start (see bias_guess). operating, node voltages of a finished run's operating point,
    replaces the guess as .nodeset, so that the point converges in a few Newton steps where
    it otherwise falls back on gmin stepping. Without converters, the divider's outputs drive
    no CML-to-CMOS converter: the tank sees the same divider input, the 48 band points at tt
    moved by 0.04 MHz on average, and a run took about a fifth less CPU. vtune_step, a pair
    (time, volts), steps vtune by volts over 100 ps from that time.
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
        (f"vtune vtune 0 dc {vtune:.6g} ac 0" if vtune_step is None else
         f"vtune vtune 0 pwl(0 {vtune:.6g} {vtune_step[0]:g} {vtune:.6g} {vtune_step[0] + 100e-12:g} "
         f"{vtune + vtune_step[1]:.6g})"),
        "vprecharge precharge 0 0",
        f"xvco outp outn ct vtune vbias_var precharge {core_pins} {gm_pins} {band_pins} vcore vdd 0 vco",

        # bias block, enabled, with the pump's and amplifier's inputs as its loads
        *BIAS_LOADS,

        # divider, with both converters as in the loop unless left out
        "xdiv2 outp outn i_p i_n q_p q_n ibias_div vdd 0 div2_cml",
        *([
            "xbuf_out i_p i_n clk_out_p clk_out_n vdd 0 cml_to_cmos",
            "xbuf_fb q_p q_n fb_clk fb_clkb vdd 0 cml_to_cmos",
            "cload_p clk_out_p 0 100f",
            "cload_n clk_out_n 0 100f",
            "cload_fb fb_clk 0 10f",
        ] if converters else []),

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
    if operating:
        explicit = {f"xvco.xcore.bank_{side}{bit}" for bit in range(4) for side in "pn"}
        explicit |= {f"xvco.xvaractor.xvar_{side}.p2" for side in "pn"} | set(GATES) | {"vbias_var"}
        lines += nodeset({name: value for name, value in operating.items() if name not in explicit})
    else:
        lines += nodeset(guess or {})
    if temperature is not None:
        lines.append(f".temp {temperature:g}")
    return "\n".join(lines)


def oscillate(header, netlist, vdd, vcore, folder, band, vtune, gm_code=GM_ALL,
              core_current=None, core_bias=None, name=None, stop=STOP, temperature=None,
              gate_preset=None, settle=True, vbias_var=None, tolerance=GATE_TOLERANCE, operating=None,
              converters=True):
    """Run the oscillator at one point and return its frequency, amplitude and supply current.

    The varactor gates start from gate_preset, or from vbias_var when None. vbias_var is the
    bias block's output at its operating point, found by a run of its own when None. With
    settle, the run is repeated with the preset moved by the gates' measured offset until
    their mean over the window is within tolerance of vbias_var, which is where the
    0.5 MOhm bias resistors hold it once the swing has settled.

    Returns a dict: frequency_hz, amplitude_v (differential peak), supply_a (mean current
    from vcore, replicas included), power_w, tank_level_v (the outputs' mean), gate_preset_v,
    gate_residual_v (gates' mean minus vbias_var), vbias_var_v and runs, all over the last
    MEASURE of the run. With operating (a dict, empty for none yet), its node voltages start
    the operating point (see deck), and the result's operating holds this run's own.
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
                    guess=guess, vbias_var=vbias_var, operating=operating, converters=converters)
        analysis = f"tran {STEP:g} {stop:g} 0 {STEP:g}"

        # Record the operating point with a transient of one step, which holds the gates at their
        # .ic as the real run does: a plain op ignores .ic, and its gmin stepping overflowed (cosh)
        if operating is not None:
            analysis = f"tran {STEP:g} {STEP:g}\nwrdata {name}_{run}_op.txt all\n{analysis}"
        data, text = ngspice.run(f"{name}_{run}", body, folder, vectors, analysis, includes=[header, netlist])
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
    result = {"frequency_hz": float(frequency), "amplitude_v": float(amplitude),
              "supply_a": supply, "power_w": supply * vcore, "tank_level_v": level,
              "gate_preset_v": preset, "gate_residual_v": residual, "vbias_var_v": vbias_var, "runs": run + 1}
    if operating is not None:
        result["operating"] = operating_point(Path(folder) / f"{name}_{run}_op.txt")
        result["gmin_stepping"] = "gmin stepping" in text
    return result


def operating_point(path):
    """Node voltages at the first point of a transient written by 'wrdata all', without currents."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise ngspice.SimulationError(f"{path}: {error.strerror}") from None
    names, values = lines[0].split(), lines[1].split() if len(lines) > 1 else []
    if len(names) < 2 or len(values) != len(names):
        raise ngspice.SimulationError(f"{path}: no header and first row of node voltages")
    found = {}
    for name, value in zip(names[1:], values[1:]):
        if "#" not in name and "(" not in name and name != "time":
            found.setdefault(name, float(value))
    if not found:
        raise ngspice.SimulationError(f"{path}: no node voltage in the operating point")
    return found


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


def band_choice(frequencies, target=TARGET_HZ, count=16):
    """Band nearest target from the bands run so far, or the bands to run next.

    frequencies maps bands to their frequency at one vtune. The frequency falls as the code
    rises, so the answer is settled once the last band at or above target and the next band
    below it are both known, or target lies past an end of the range. Until then the next
    bands are the pair around the position where 1/f^2, close to linear in the code, meets
    target. Returns (band, []) or (None, bands).
    """
    if len(frequencies) < 2 or not all(math.isfinite(value) and value > 0 for value in frequencies.values()):
        raise waveform.MeasurementError("the band's position needs two bands or more with a frequency")
    ordered = [frequencies[band] for band in sorted(frequencies)]
    if any(slower >= faster for faster, slower in zip(ordered, ordered[1:])):
        raise waveform.MeasurementError(f"the frequency does not fall with the code over bands {sorted(frequencies)}")
    above = [band for band, value in frequencies.items() if value >= target]
    below = [band for band, value in frequencies.items() if value < target]
    high, low = max(above, default=None), min(below, default=None)
    if high is not None and low == high + 1:
        return (high if frequencies[high] - target <= target - frequencies[low] else low), []
    if low == 0:
        return 0, []
    if high == count - 1:
        return count - 1, []

    # fit 1/f^2 through the two bands nearest target
    first, second = sorted(frequencies, key=lambda band: abs(frequencies[band] - target))[:2]
    slope = (frequencies[second] ** -2 - frequencies[first] ** -2) / (second - first)
    position = first + (target ** -2 - frequencies[first] ** -2) / slope
    lower = int(np.clip(math.floor(position), 0, count - 2))
    wanted = [band for band in (lower, lower + 1) if band not in frequencies]
    if not wanted:
        wanted = [high + 1] if high is not None and high + 1 not in frequencies else [low - 1]
    return None, wanted


def predicted_shift(shifts, band, vtune, gm_code):
    """Gates' shift from preset to settled mean expected at a point, from finished runs.

    shifts maps (vtune, band, gm_code) to the shift. The shift is smooth in the band, so at a
    vtune with two bands known it is interpolated or extrapolated linearly in the band; with
    one band known, the band's trend is taken from the nearest vtune that has both bands.
    Otherwise the same band at the nearest vtune serves, then the same point at the code
    nearest in cells, then the nearest run of any code.
    Returns 0 with nothing known.
    """
    same = {other_band: shift for (other_vtune, other_band, code), shift in shifts.items()
            if code == gm_code and abs(other_vtune - vtune) < 1e-6}
    if len(same) >= 2:
        first, second = sorted(same, key=lambda other: (abs(other - band), other))[:2]
        return same[first] + (same[second] - same[first]) * (band - first) / (second - first)
    if same:
        (known, shift), = same.items()
        trends = [(abs(other_vtune - vtune), shifts[other_vtune, band, gm_code] - shifts[other_vtune, known, gm_code])
                  for other_vtune, other_band, code in shifts
                  if code == gm_code and other_band == band and (other_vtune, known, gm_code) in shifts]
        return shift + (min(trends)[1] if trends else 0.0)
    across = [(abs(other_vtune - vtune), shift) for (other_vtune, other_band, code), shift in shifts.items()
              if code == gm_code and other_band == band]
    if across:
        return min(across)[1]

    # Take other codes at the same point, where the next code's shift grows by about half the last step
    cells = {bin(code).count("1"): shift for (other_vtune, other_band, code), shift in shifts.items()
             if other_band == band and abs(other_vtune - vtune) < 1e-6}
    wanted = bin(gm_code).count("1")
    if cells:
        fewer = sorted(count for count in cells if count < wanted)
        if len(fewer) >= 2 and fewer[-1] == max(cells):
            return cells[fewer[-1]] + 0.5 * (cells[fewer[-1]] - cells[fewer[-2]])
        return cells[min(cells, key=lambda count: (abs(count - wanted), -count))]
    if not shifts:
        return 0.0
    nearest = min(shifts, key=lambda other: (10 * abs(other[0] - vtune) + 0.1 * abs(other[1] - band)
                                             + (other[2] != gm_code)))
    return shifts[nearest]


def decided(amplitude, residual, set_value=SET_AMPLITUDE):
    """Whether a peak measured with the gates residual away from vbias_var is above set_value, or None.

    The settled peak lies at amplitude + k * residual with k within PEAK_SLOPES (about 0.5 to
    0.9 at tt), and the answer stands only where that whole span, widened by PEAK_MARGIN, lies
    on one side of set_value.
    """
    ends = [amplitude + slope * residual for slope in PEAK_SLOPES]
    if max(ends) < set_value - PEAK_MARGIN:
        return False
    if min(ends) >= set_value + PEAK_MARGIN:
        return True
    return None


class Bench:
    """One corner's runs, with the gates' preset and the operating point carried from run to run."""

    def __init__(self, setting):
        self.setting = setting
        self.shifts = {}
        self.results = {}
        self.operating = {}
        self.residuals = []
        self.simulations = 0
        self.lock = threading.Lock()
        self.gm_code = GM_ALL
        self.vbias_var = None
        self.band_margin = math.inf
        self.carry = True
        self.converters = True

    def run(self, band, vtune, gm_code=None, name=None, tolerance=SWEEP_TOLERANCE):
        """Oscillate with the gates preset from the finished runs, until their mean is within tolerance.

        The preset moves by a secant on the gates' residual, and a point already run within
        tolerance is not run again.
        """
        gm_code = self.gm_code if gm_code is None else gm_code
        key = (band, round(vtune, 6), gm_code)
        with self.lock:
            if key in self.results and abs(self.results[key]["gate_residual_v"]) <= tolerance:
                return self.results[key]
            preset = self.vbias_var - predicted_shift(self.shifts, band, vtune, gm_code)
            start = min(self.operating.items(), default=(None, {}), key=lambda item: (
                item[0][2] != gm_code, abs(item[0][1] - band) + 10 * abs(item[0][0] - vtune)))[1]
            if not self.carry:
                start = None
        setting = self.setting
        name = name or f"osc_b{band}_v{vtune:.3f}_g{gm_code}"
        tried = []
        for trial in range(GATE_TRIALS):
            arguments = (setting["header"], setting["netlist"], setting["vdd"], setting["vcore"], setting["dir"],
                         band, vtune, gm_code)
            options = {"gate_preset": preset, "vbias_var": self.vbias_var, "settle": False,
                       "converters": self.converters}
            try:
                result = oscillate(*arguments, name=f"{name}_{trial}", operating=start, **options)
            except ngspice.SimulationError as error:
                if start is None:
                    raise

                # Run again from the bias block's guess, in case the carried point led Newton astray
                print(f"  {name}_{trial}: {error}; run again without the carried operating point", flush=True)
                with self.lock:
                    self.carry = False
                    self.simulations += 1
                start = None
                result = oscillate(*arguments, name=f"{name}_{trial}b", **options)
            # Stop carrying where a carried point still needs gmin stepping, since each run then pays it twice
            if start and result.get("gmin_stepping"):
                with self.lock:
                    self.carry = False
            start = result.get("operating") if self.carry else None
            residual = result["gate_residual_v"]
            tried.append((preset, residual))
            with self.lock:
                self.simulations += 1
                self.shifts[round(vtune, 6), band, gm_code] = self.vbias_var + residual - preset
                if start is not None:
                    self.operating[round(vtune, 6), band, gm_code] = start
            if abs(residual) <= tolerance:
                break
            gain = PRESET_GAIN
            if len(tried) > 1:
                (preset_0, residual_0), (preset_1, residual_1) = tried[-2:]
                if preset_1 != preset_0 and 0.3 < (residual_1 - residual_0) / (preset_1 - preset_0) < 3:
                    gain = (residual_1 - residual_0) / (preset_1 - preset_0)
            preset -= residual / gain
        else:
            raise ngspice.SimulationError(f"{name}: the gates stayed {residual * 1e3:.1f} mV from vbias_var "
                                          f"after {GATE_TRIALS} runs")
        result["runs"] = len(tried)
        with self.lock:
            self.results[key] = result
            if math.isfinite(tolerance):
                self.residuals.append(abs(residual))
        print(f"  band {band:2d} gm {gm_code:2d} vtune {vtune:.3f} V: {result['frequency_hz'] / 1e9:.4f} GHz, "
              f"{result['amplitude_v'] * 1e3:.0f} mV, gates {residual * 1e3:+.1f} mV "
              f"after {len(tried)} runs", flush=True)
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

    def bias(self):
        """Bias block's operating point, checked, with vbias_var kept for the runs' presets."""
        setting = self.setting
        point = bias_point(setting["header"], setting["netlist"], setting["vdd"], setting["vcore"], setting["dir"])
        vmid, self.vbias_var = point["v(vmid)"], point["v(vbias_var)"]
        if not 0.6 < vmid < 1.1:
            raise ngspice.SimulationError(f"vmid is {vmid:.3f} V: the bias block has not started")
        print(f"  bias: vmid {vmid:.4f} V, vbias_var {self.vbias_var:.4f} V, vset {point['v(vset)']:.4f} V, "
              f"replicas {point['i_fixed'] * 1e6:.1f} and {point['i_cell'] * 1e6:.1f} uA", flush=True)
        return point

    def search(self, vmid, every=True):
        """Gm search at SEARCH_BAND with vtune at vmid, one code at a time so that each presets the next.

        Without every, the codes after the first that reaches the set value are not run, since
        the search stops there, and a code whose first run settles the comparison either way is
        not run again (see decided). Sets gm_code and returns it, whether the set value was
        reached and the runs by code.
        """
        print(f"  Gm search at band {SEARCH_BAND}", flush=True)
        searched = {}
        for code in SEARCH_CODES:
            if every:
                searched[code] = self.run(SEARCH_BAND, vmid, code)
            else:
                first = self.run(SEARCH_BAND, vmid, code, tolerance=math.inf)
                if decided(first["amplitude_v"], first["gate_residual_v"]) is False:
                    searched[code] = first
                    continue
                searched[code] = self.run(SEARCH_BAND, vmid, code)
            if not every and searched[code]["amplitude_v"] >= SET_AMPLITUDE:
                break
        peaks = {code: result["amplitude_v"] for code, result in searched.items()}
        self.gm_code, reached = search_code(peaks, codes=tuple(searched))
        print(f"  Gm search stops at code {self.gm_code:04b}: " + ", ".join(
              f"{code:04b} {peak * 1e3:.0f} mV" for code, peak in peaks.items()), flush=True)
        return self.gm_code, reached, searched

    def sweep(self, bands, vtune):
        """Every band at one vtune, outward from SEARCH_BAND, the first alone so that it presets the rest."""
        order = sorted(bands, key=lambda band: (abs(band - SEARCH_BAND), band))
        results = {(order[0], vtune): self.run(order[0], vtune)}
        results |= self.many([(band, vtune) for band in order[1:]])
        return results

    def nearest_band(self, vmid):
        """Band whose frequency at vmid is nearest TARGET_HZ, from a few runs rather than every band.

        Where the two bands around TARGET_HZ lie within TIE_MARGIN of the same distance, both
        are run again with the gates settled to TIE_TOLERANCE, because the sweep's tolerance
        alone moves a band by up to 3 MHz and could pick either.
        """
        known = {SEARCH_BAND: self.run(SEARCH_BAND, vmid)["frequency_hz"]}
        known[15 if known[SEARCH_BAND] >= TARGET_HZ else 0] = None
        wanted = [band for band, value in known.items() if value is None]
        for _ in range(8):
            runs = self.many([(band, vmid) for band in wanted])
            known |= {band: result["frequency_hz"] for (band, _), result in runs.items()}
            band, wanted = band_choice(known)
            if band is not None:
                break
        else:
            raise ngspice.SimulationError(f"no band nearest {TARGET_HZ / 1e9:g} GHz settled from bands {sorted(known)}")

        # settle a near tie more tightly
        pair = [other for other in (band - 1, band, band + 1) if other in known]
        pair = sorted(pair, key=lambda other: abs(known[other] - TARGET_HZ))[:2]
        margin = abs(abs(known[pair[0]] - TARGET_HZ) - abs(known[pair[1]] - TARGET_HZ)) if len(pair) == 2 else math.inf
        if margin < TIE_MARGIN:
            runs = self.many([(other, vmid) for other in pair], tolerance=TIE_TOLERANCE)
            known |= {other: result["frequency_hz"] for (other, _), result in runs.items()}
            band = min(pair, key=lambda other: (abs(known[other] - TARGET_HZ), other))
            margin = abs(abs(known[pair[0]] - TARGET_HZ) - abs(known[pair[1]] - TARGET_HZ))
        self.band_margin = margin
        print(f"  band nearest {TARGET_HZ / 1e9:g} GHz: {band}, from bands {sorted(known)}, "
              f"{margin / 1e6:.2f} MHz nearer than the next", flush=True)
        return band

    def lock_point(self, band, vmid):
        """vtune where band runs at TARGET_HZ, by secant from vmid and the window's end on its side."""
        centre = self.run(band, vmid)
        side = WINDOW_HIGH if centre["frequency_hz"] < TARGET_HZ else WINDOW_LOW
        points = [(vmid, centre["frequency_hz"]), (side, self.run(band, side)["frequency_hz"])]
        vdd = self.setting["vdd"]
        for attempt in range(LOCK_TRIALS):
            (v0, f0), (v1, f1) = points[-2], points[-1]
            if f1 == f0:
                raise ngspice.SimulationError("the oscillator does not tune")
            vtune = float(np.clip(v1 + (TARGET_HZ - f1) * (v1 - v0) / (f1 - f0), 0.2, vdd - 0.2))
            lock = self.run(band, vtune, name=f"lock{attempt}", tolerance=GATE_TOLERANCE)
            points.append((vtune, lock["frequency_hz"]))
            if abs(lock["frequency_hz"] - TARGET_HZ) <= LOCK_TOLERANCE:
                return vtune, lock
        raise ngspice.SimulationError(f"no lock point within {LOCK_TOLERANCE / 1e6:.0f} MHz after {LOCK_TRIALS} runs")


def cpu_minutes():
    """CPU minutes of the simulators this process has run."""
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60


def report(figures):
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


def main():
    setting = ngspice.corner()
    print(f"vco bench at {setting['name']}: vdd {setting['vdd']} V, vcore {setting['vcore']} V, "
          f"coil Q {setting['coil_q']:g}", flush=True)
    bench = Bench(setting)
    vmid = bench.bias()["v(vmid)"]

    # Leave out the divider's converters, which load only its outputs and cost a fifth of each run
    bench.converters = False

    # Find the Gm code that the bands run at
    bench.search(vmid, every=False)

    # Run every band at the window's ends and middle
    window = (WINDOW_LOW, vmid, WINDOW_HIGH)
    results = {}
    for vtune in (vmid, WINDOW_LOW, WINDOW_HIGH):
        results |= bench.sweep(range(16), vtune)
    with open(setting["dir"] / "tuning.csv", "w") as table:
        table.write("band,vtune_v,frequency_hz,amplitude_v\n")
        for (band, vtune), result in sorted(results.items()):
            table.write(f"{band},{vtune:.4f},{result['frequency_hz']:.6e},{result['amplitude_v']:.4f}\n")
    middle = {band: results[band, vmid]["frequency_hz"] for band in range(16)}
    top = {band: max(results[band, v]["frequency_hz"] for v in window) for band in range(16)}
    bottom = {band: min(results[band, v]["frequency_hz"] for v in window) for band in range(16)}
    step_max, overlap = band_figures(middle, top, bottom)

    report({
        "f_low_ghz": min(bottom.values()) / 1e9,
        "f_high_ghz": max(top.values()) / 1e9,
        "overlap_pct": overlap,
        "step_max_mhz": step_max / 1e6,
        "gm_code_search": bench.gm_code,
        "amplitude_min_mv": min(result["amplitude_v"] for result in results.values()) * 1e3,
        "gate_residual_max_mv": max(bench.residuals) * 1e3,
        "simulations": bench.simulations,
        "cpu_min": cpu_minutes(),
    })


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
