"""Block measurements for the model at one corner."""

import inspect
import math
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model import fits
from model.params import DIVIDER, REFERENCE_HZ, validate
from pll import ngspice, waveform

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT / "benches") not in sys.path:
    sys.path.append(str(ROOT / "benches"))
import vco  # noqa: E402

VMID = 0.85
TARGET_HZ = REFERENCE_HZ * DIVIDER
TEMPERATURES = (-40.0, 27.0, 125.0)
BIT_BANDS = (0, 1, 2, 4, 8)
TUNING = (0.3, 0.45, 0.65, 0.8, VMID, 0.9, 1.05, 1.25, 1.4)
# the other temperatures' tables serve the ramps, which stay near the lock voltage
SIDE_TUNING = (0.45, 0.65, 0.8, VMID, 0.9, 1.05, 1.25)
WINDOW = (0.45, 1.25)
KIT_VARACTOR_NODE = "p2"   # internal node of the kit's varactor model, near the well's voltage
SET_AMPLITUDE = 0.8
SEARCH_BAND = 8
SEARCH_CODES = (0b0000, 0b0001, 0b0011, 0b0111, 0b1111)
PUMP_CODE = 1
AC_FREQUENCIES = "dec 8 1e3 1e9"
# the varactor's series loss shows above 100 MHz, where the loop has no gain
VARACTOR_FREQUENCIES = "dec 8 1e3 1e8"
PFD_STEP = 2e-12
# The plant's PFD and pump-start runs step at 10 ps: at tt the overlap moved by 0.3 ps and no
# start share by more than 4e-4, at a quarter to a third of the CPU.
PLANT_STEP = 10e-12
PUMP_START_CYCLES = 12
DIVIDER_STEP = 2e-12
DIVIDER_STOP = 30e-9
_RUNS = {}
TANK_SWING = 0.4       # a side, half the set differential peak
# The varactor sees vtune less the gates' mean, so a run whose gates end r away from vbias_var
# stands for vtune - r exactly. Each run is corrected by its own r, and the gates need only come
# near enough that the C-V curve is straight over r.
SETTLE_TOLERANCE = 12e-3
# The amplitude moves by about 0.5 mV a mV of gate offset, and at tt the search's code 3 ends
# within 4 mV of the set amplitude, so a search run near it settles as tightly as they always did.
SEARCH_TOLERANCE = 2e-3
SEARCH_MARGIN = 10e-3  # a search run this near the set amplitude settles to SEARCH_TOLERANCE
SETTLE_TRIALS = 6
SETTLE_GAIN = 1.17     # gate offset per volt of preset, from the tt search runs
SETTLE_OFFSET = 0.035  # preset above vbias_var on Gm code 0, the first run of every search
BAND_WEIGHT = 0.00144  # (1 GHz / f)^2 per band code at tt, for the first prediction only
BAND_MARGIN = 0.25     # of a band step: a neighbour predicted closer than this is run
KVCO_GUESS = 800e6
KVCO_STEP = 0.05
LOCK_TRIALS = 4
# A vtune step on the oscillating tank, after the regular run's window. The loop crosses unity at
# a few MHz, far above the gates' pole near 36 kHz, so its gain is the one with the gates free. The
# read starts once the amplitude has settled from the step and ends long before the gates' pole.
STEP_AT = vco.STOP
STEP_SIZE = 0.06       # split -30 and +30 mV about the lock voltage
STEP_READ = (8e-9, 28e-9)
STEP_TRIALS = 3


# netlist helpers

def subckt_ports(netlist_text, cell):
    """Port names of a subcircuit, continuation lines included."""
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+((?:.*)(?:\n\+.*)*)", netlist_text)
    if not match:
        raise ngspice.SimulationError(f"subcircuit {cell} is not in the netlist")
    return [word for word in match[1].replace("\n+", " ").split() if "=" not in word]


def top_connections(instance):
    """Node names that spice/pll.sp gives each port of one of its instances."""
    text = (ROOT / "spice" / "pll.sp").read_text()
    match = re.search(rf"(?im)^{re.escape(instance)}\s+((?:.*)(?:\n\+.*)*)", text)
    if not match:
        raise ngspice.SimulationError(f"pll.sp has no instance {instance}")
    words = match[1].replace("\n+", " ").split()
    cell, nodes = words[-1], words[:-1]
    ports = subckt_ports((ROOT / "spice" / f"{cell}.sp").read_text(), cell)
    if len(ports) != len(nodes):
        raise ngspice.SimulationError(f"{instance} in pll.sp has {len(nodes)} nodes for {len(ports)} ports of {cell}")
    return cell, dict(zip(ports, nodes))


def place(instance, rename=None, name=None):
    """An instance of pll.sp at the top level, with vss on ground and some nodes renamed."""
    cell, nodes = top_connections(instance)
    rename = {"vss": "0", **(rename or {})}
    unknown = set(rename) - set(nodes.values()) - {"vss"}
    if unknown:
        raise ngspice.SimulationError(f"{instance} has no node {', '.join(sorted(unknown))}")
    return " ".join([name or instance] + [rename.get(node, node) for node in nodes.values()] + [cell])


def bias_lines(vdd):
    """The bias block enabled at the supply, as pll.sp connects it."""
    return [f"vvdd vdd 0 {vdd:g}", place("xbias", {"core_enable": "vdd"})]


def bias_output(corner, header, node):
    """One output of the bias block at its operating point, with the block alone."""
    lines = bias_lines(corner["vdd"]) + ["vsweep sweep 0 0", ".options method=gear"]
    name = f"model_bias_{Path(header).stem}"
    data, _ = ngspice.run(name, "\n".join(lines), corner["dir"], [f"v({node})"], "dc vsweep 0 1e-3 1e-3",
                          includes=[header, corner["netlist"]])
    value = float(data[f"v({node})"][0])
    if not 0 < value < corner["vdd"]:
        raise ngspice.SimulationError(f"bias block's {node} reads {value:.3f} V, outside the supply")
    return value


def header_at(header, temperature, folder):
    """A copy of the corner's header with its .temp line set to temperature."""
    text = Path(header).read_text()
    text, count = re.subn(r"(?im)^\.temp\s+\S+", f".temp {temperature:g}", text)
    if count != 1:
        raise ngspice.SimulationError(f"{header} has {count} .temp lines, expected one")
    path = Path(folder) / f"header_{temperature:g}.spice"
    path.write_text(text)
    return str(path)


# oscillator

def _oscillate(corner, band, vtune, temperature, gm_code, hint=None):
    key = (str(corner["dir"]), band, round(vtune, 4), temperature, gm_code)
    if key in _RUNS:
        return _RUNS[key], hint
    options = {}
    header = corner["header"] if temperature == corner["temp"] else header_at(corner["header"], temperature, corner["dir"])
    accepted = inspect.signature(vco.oscillate).parameters
    if hint and "gate_preset" in accepted:
        options["gate_preset"], options["vbias_var"] = hint
    elif "vbias_var" in accepted:
        options["vbias_var"] = bias_output(corner, header, "vbias_var")
    name = f"model_osc_t{temperature:g}_b{band}_v{vtune:.3f}_g{gm_code}"
    result = vco.oscillate(header, corner["netlist"], corner["vdd"], corner["vcore"], corner["dir"],
                           band, vtune, gm_code=gm_code, name=name, **options)
    if "gate_preset_v" in result:
        hint = (result["gate_preset_v"], result["vbias_var_v"])
    print(f"  {temperature:5.0f} C band {band:2d} gm {gm_code:2d} vtune {vtune:.2f} V: "
          f"{result['frequency_hz'] / 1e9:.4f} GHz, {result['amplitude_v'] * 1e3:.0f} mV", flush=True)
    _RUNS[key] = result
    return result, hint


class Oscillator:
    """Oscillator runs at one corner, each preset from the finished run nearest to it.

    A run is repeated with its preset moved until the gates' mean is within SETTLE_TOLERANCE
    of vbias_var, and its vtune_v is the tuning voltage corrected by the gates' offset, which
    acts on the varactor as an equal and opposite change of vtune.
    """

    def __init__(self, corner, log=print):
        self.corner, self.log = corner, log
        self.lock = threading.Lock()
        self.results, self.offsets, self.bias, self.operating = {}, {}, {}, {}
        self.simulations = 0
        self.carry_operating = "operating" in inspect.signature(vco.oscillate).parameters
        self.no_operating = set()

    def vbias_var(self, temperature):
        with self.lock:
            if temperature not in self.bias:
                self.bias[temperature] = bias_output(self.corner, self.header(temperature), "vbias_var")
            return self.bias[temperature]

    def header(self, temperature):
        corner = self.corner
        return corner["header"] if temperature == corner["temp"] else header_at(corner["header"], temperature, corner["dir"])

    def _offset(self, temperature, band, vtune, gm_code):
        """Preset above vbias_var of the nearest settled run, the same temperature first."""
        with self.lock:
            known = list(self.offsets.items())
        if not known:
            return SETTLE_OFFSET

        # the search's next code, from the trend of the offset with the cells on
        cells = bin(gm_code).count("1")
        same = sorted((bin(other[3]).count("1"), offset) for other, offset in known
                      if other[:3] == (temperature, band, round(vtune, 4)) and other[3] != gm_code)
        if len(same) >= 2 and cells > same[-1][0]:
            (n0, o0), (n1, o1) = same[-2], same[-1]
            return o1 + (o1 - o0) / (n1 - n0) * (cells - n1)
        nearest = min(known, key=lambda item: (item[0][0] != temperature, item[0][3] != gm_code,
                                               10 * abs(item[0][2] - vtune) + 0.1 * abs(item[0][1] - band)))
        return nearest[1]

    def _operating(self, temperature, band, vtune, gm_code):
        """Node voltages of the nearest finished run at this temperature, to start the operating point."""
        with self.lock:
            known = [(key, value) for key, value in self.operating.items() if key[0] == temperature]
        if not known:
            return {}
        return min(known, key=lambda item: (item[0][3] != gm_code, abs(item[0][1] - band), abs(item[0][2] - vtune)))[1]

    def run(self, band, vtune, temperature, gm_code, tolerance=SETTLE_TOLERANCE):
        key = (temperature, band, round(vtune, 4), gm_code)
        with self.lock:
            known = self.results.get(key)
        if known is not None and abs(known["gate_residual_v"]) <= tolerance:
            return known
        corner = self.corner
        header = self.header(temperature)
        bias = self.vbias_var(temperature)
        preset = bias + self._offset(temperature, band, vtune, gm_code)
        tried = []
        name = f"osc_t{temperature:g}_b{band}_v{vtune:.4f}_g{gm_code}"
        options = {}
        if self.carry_operating and temperature not in self.no_operating:
            options["operating"] = self._operating(temperature, band, vtune, gm_code)
        for trial in range(SETTLE_TRIALS):
            arguments = (header, corner["netlist"], corner["vdd"], corner["vcore"], corner["dir"], band, vtune)
            settings = {"gm_code": gm_code, "name": f"{name}_{trial}", "gate_preset": preset, "vbias_var": bias,
                        "settle": False}
            try:
                result = vco.oscillate(*arguments, **settings, **options)
            except ngspice.SimulationError as error:
                if not options:
                    raise

                # The separate operating point holds no gate preset, and at ff_cold its gmin
                # stepping overflowed the varactor's model, so the temperature goes without one.
                self.log(f"  {name}: {error}; run again without the carried operating point", flush=True)
                with self.lock:
                    self.no_operating.add(temperature)
                    self.simulations += 1
                options = {}
                result = vco.oscillate(*arguments, **settings)
            if options:
                options["operating"] = result["operating"]
            with self.lock:
                self.simulations += 1
            residual = result["gate_residual_v"]
            tried.append((preset, residual))
            if abs(residual) <= tolerance:
                break

            # secant on the preset once two runs are known
            if len(tried) > 1 and tried[-1][1] != tried[-2][1]:
                (p0, r0), (p1, r1) = tried[-2], tried[-1]
                preset = p1 - r1 * (p1 - p0) / (r1 - r0)
            else:
                preset -= residual / SETTLE_GAIN
        else:
            raise ngspice.SimulationError(f"{name}: the gates stayed {residual * 1e3:.1f} mV from vbias_var "
                                          f"after {SETTLE_TRIALS} runs")
        result = dict(result, vtune_v=vtune - residual, trials=len(tried))
        self.log(f"  {temperature:5.0f} C band {band:2d} gm {gm_code:2d} vtune {vtune:.4f} V: "
                 f"{result['frequency_hz'] / 1e9:.4f} GHz, {result['amplitude_v'] * 1e3:.0f} mV, "
                 f"gates {residual * 1e3:+.1f} mV after {len(tried)} runs", flush=True)
        with self.lock:
            self.offsets[key] = preset - residual / SETTLE_GAIN - bias
            self.results[key] = result
            if "operating" in result:
                self.operating[key] = result["operating"]
        return result


def search_runs(runs):
    """Gm code at which the search stops at the corner's temperature, by its own rule."""
    for code in SEARCH_CODES:
        result = runs.run(SEARCH_BAND, VMID, runs.corner["temp"], code)
        if abs(result["amplitude_v"] - SET_AMPLITUDE) <= SEARCH_MARGIN:
            result = runs.run(SEARCH_BAND, VMID, runs.corner["temp"], code, SEARCH_TOLERANCE)
        if result["amplitude_v"] >= SET_AMPLITUDE:
            return code
    return SEARCH_CODES[-1]


def _at_vmid(result):
    """Frequency at vmid from a run whose gates left it a few mV away."""
    return result["frequency_hz"] + KVCO_GUESS * (VMID - result["vtune_v"])


def nearest_band(runs, gm_code):
    """Band nearest 4.0 GHz at vmid, predicted from runs with 1/f^2 linear in the band code.

    Every band taken is run, and so is its neighbour across 4.0 GHz unless the prediction
    puts that neighbour clearly farther away.
    """
    temperature = runs.corner["temp"]
    measured = {SEARCH_BAND: _at_vmid(runs.run(SEARCH_BAND, VMID, temperature, gm_code))}
    target_y = (1e9 / TARGET_HZ) ** 2
    for _ in range(16):
        y = {band: (1e9 / f) ** 2 for band, f in measured.items()}
        closest = sorted(y, key=lambda band: abs(y[band] - target_y))[:2]
        weight = BAND_WEIGHT if len(closest) < 2 else (y[closest[0]] - y[closest[1]]) / (closest[0] - closest[1])
        if not weight > 0:
            raise ngspice.SimulationError(f"the bands do not step down in frequency: {measured}")

        def predicted(band):
            if band in measured:
                return measured[band]
            return 1e9 / math.sqrt(y[closest[0]] + weight * (band - closest[0]))

        band = min(range(16), key=lambda code: abs(predicted(code) - TARGET_HZ))
        if band not in measured:
            measured[band] = _at_vmid(runs.run(band, VMID, temperature, gm_code))
            continue
        other = band + 1 if measured[band] > TARGET_HZ else band - 1
        step = abs(predicted(band + 1 if band < 15 else band - 1) - measured[band])
        if (0 <= other <= 15 and other not in measured
                and abs(predicted(other) - TARGET_HZ) < abs(measured[band] - TARGET_HZ) + BAND_MARGIN * step):
            measured[other] = _at_vmid(runs.run(other, VMID, temperature, gm_code))
            continue
        return band, measured
    raise ngspice.SimulationError(f"the band prediction did not settle: {measured}")


def lock_point(runs, band, gm_code):
    """Lock voltage and Kvco of band at the corner's temperature.

    A pair of runs KVCO_STEP either side of the predicted lock voltage must bracket 4.0 GHz; a
    parabola through the pair and the nearest other run gives the lock voltage and its slope.
    """
    temperature, vdd = runs.corner["temp"], runs.corner["vdd"]
    centre = runs.run(band, VMID, temperature, gm_code)
    points = {VMID: centre}
    vtune = VMID + (TARGET_HZ - centre["frequency_hz"]) / KVCO_GUESS
    for _ in range(LOCK_TRIALS):
        vtune = float(np.clip(vtune, 0.2 + KVCO_STEP, vdd - 0.2 - KVCO_STEP))
        pair = []
        for value in (vtune - KVCO_STEP, vtune + KVCO_STEP):
            points[value] = runs.run(band, value, temperature, gm_code)
            pair.append(points[value])
        low, high = pair
        slope = (high["frequency_hz"] - low["frequency_hz"]) / (high["vtune_v"] - low["vtune_v"])
        if not slope > 0:
            raise ngspice.SimulationError(f"band {band} does not tune up about {vtune:.3f} V")
        if low["frequency_hz"] <= TARGET_HZ <= high["frequency_hz"]:
            break
        vtune += (TARGET_HZ - 0.5 * (low["frequency_hz"] + high["frequency_hz"])) / slope
    else:
        raise ngspice.SimulationError(f"no pair of runs on band {band} brackets {TARGET_HZ / 1e9:g} GHz "
                                      f"after {LOCK_TRIALS} tries")
    middle = 0.5 * (low["vtune_v"] + high["vtune_v"])
    third = min((result for result in points.values() if result is not low and result is not high),
                key=lambda result: abs(result["vtune_v"] - middle))
    u = np.array([low["vtune_v"], high["vtune_v"], third["vtune_v"]])
    f = np.array([low["frequency_hz"], high["frequency_hz"], third["frequency_hz"]])
    curve = np.polynomial.Polynomial.fit(u, f, 2)
    roots = [root.real for root in (curve - TARGET_HZ).roots()
             if abs(root.imag) < 1e-9 and u[0] - 1e-9 <= root.real <= u[1] + 1e-9]
    if len(roots) != 1:
        raise ngspice.SimulationError(f"the parabola on band {band} crosses {TARGET_HZ / 1e9:g} GHz "
                                      f"{len(roots)} times between the pair")
    lock = float(roots[0])
    return {"band": band, "vtune_v": lock, "kvco_hz_per_v": float(curve.deriv()(lock)),
            "points": [(result["vtune_v"], result["frequency_hz"]) for result in points.values()]}


def stepped_gain(runs, band, vtune, gm_code):
    """The gates' share of a vtune step and the gain with the gates free, on the oscillating tank.

    Two runs start alike at vtune, preset as the nearest settled run, and step vtune down and up
    by half of STEP_SIZE. The varactor then sees vtune less the gates' share, which on the
    oscillating tank is smaller than at rest, because the tank's common mode moves against vtune
    and drags the gates through their coupling.
    """
    corner = runs.corner
    temperature = corner["temp"]
    header = runs.header(temperature)
    bias = runs.vbias_var(temperature)
    preset = bias + runs._offset(temperature, band, vtune, gm_code)
    guess = vco.bias_guess(header, corner["netlist"], corner["vdd"], corner["dir"])
    operating = None
    if runs.carry_operating and temperature not in runs.no_operating:
        operating = runs._operating(temperature, band, vtune, gm_code)
    gates = [f"v({node})" for node in vco.GATES]
    vectors = ["v(outp)", "v(outn)", "i(vtune)"] + gates
    stop = STEP_AT + STEP_READ[1]
    analysis = f"tran {vco.STEP:g} {stop:g} 0 {vco.STEP:g}"

    def one(trial, sign):
        name = f"step_t{temperature:g}_b{band}_v{vtune:.4f}_g{gm_code}_{'up' if sign > 0 else 'down'}_{trial}"
        body = vco.deck(corner["vdd"], corner["vcore"], band, vtune, gm_code, gate_preset=preset, guess=guess,
                        vbias_var=bias, operating=operating, vtune_step=(STEP_AT, sign * STEP_SIZE / 2))
        data, _ = ngspice.run(name, body, corner["dir"], vectors, analysis, includes=[header, corner["netlist"]])
        with runs.lock:
            runs.simulations += 1
        return {"time": data["time"], "differential": data["v(outp)"] - data["v(outn)"],
                "gates": 0.5 * (data[gates[0]] + data[gates[1]]), "tank": 0.5 * (data["v(outp)"] + data["v(outn)"]),
                "current": -data["i(vtune)"]}

    for trial in range(STEP_TRIALS):
        with ThreadPoolExecutor(max_workers=2) as pool:
            low, high = pool.map(lambda sign: one(trial, sign), (-1, 1))
        residual = waveform.average(low["time"], low["gates"], STEP_AT - vco.MEASURE, STEP_AT) - bias
        if abs(residual) <= SETTLE_TOLERANCE:
            break
        preset -= residual / SETTLE_GAIN
    else:
        raise ngspice.SimulationError(f"vtune step: the gates stayed {residual * 1e3:.1f} mV from vbias_var "
                                      f"after {STEP_TRIALS} pairs of runs")
    gain = fits.step_gain(low, high, STEP_SIZE, STEP_AT + STEP_READ[0], stop)
    runs.log(f"  vtune step of {STEP_SIZE * 1e3:.0f} mV about {vtune - residual:.4f} V: gates follow "
             f"{gain['share'] * 100:.2f}%, the tank's common mode {-gain['tank_share'] * 100:.2f}%, "
             f"{gain['gain_hz_per_v'] / 1e6:.1f} MHz/V with the gates free, {gain['load_f'] * 1e12:.3f} pF of load",
             flush=True)
    return dict(gain, vtune_v=vtune - residual, gate_residual_v=residual)


def small_signal(corner, log=print):
    """What the linearised loop needs at the corner's lock point, from short runs of the blocks."""
    log(f"model small-signal blocks at {corner['name']}: vdd {corner['vdd']} V, {corner['temp']:g} C", flush=True)
    runs = Oscillator(corner, log)
    gm_code = search_runs(runs)
    log(f"  Gm search stops on code {gm_code}", flush=True)
    band, _ = nearest_band(runs, gm_code)
    point = lock_point(runs, band, gm_code)
    log(f"  band {band} locks at {point['vtune_v']:.4f} V, Kvco {point['kvco_hz_per_v'] / 1e6:.1f} MHz/V, "
        f"{runs.simulations} oscillator runs", flush=True)
    vtune = point["vtune_v"]
    step = stepped_gain(runs, band, vtune, gm_code)
    resting = varactor_node(corner, vtune)
    params = {"varactor": fits.swing_varactor(resting, step["share"], step["load_f"]), "filter": loop_filter(corner, vtune)}
    pump_figures = pump(corner)
    params["pump"] = {"up_a": pump_figures["up_a"], "down_a": pump_figures["down_a"]}
    return params, dict(point, gm_code=gm_code, oscillator_runs=runs.simulations, step=step, resting_varactor=resting)


def search(corner):
    """Gm code at which the search stops at the corner's temperature, by its own rule."""
    hint = None
    for code in SEARCH_CODES:
        result, hint = _oscillate(corner, SEARCH_BAND, VMID, corner["temp"], gm_code=code, hint=hint)
        if result["amplitude_v"] >= SET_AMPLITUDE:
            return code
    return SEARCH_CODES[-1]


def oscillator(corner, temperature, gm_code, runs=None, nearest=True):
    """Tank fit row, band nearest 4.0 GHz and amplitude figures at one temperature.

    With runs (an Oscillator) every point is taken at its corrected tuning voltage, and away from
    the nearest temperature the band is tuned over SIDE_TUNING and the core's bare current is not
    measured.
    """
    full = runs is None or nearest
    hint = None

    def run(band, vtune, code):
        nonlocal hint
        if runs is not None:
            result = runs.run(band, vtune, temperature, code)
            return result, result["vtune_v"]
        result, hint = _oscillate(corner, band, vtune, temperature, code, hint=hint)
        return result, vtune

    # one point a band bit at vmid, then the band nearest 4.0 GHz over the tuning range
    points = []
    for band in BIT_BANDS:
        result, u = run(band, VMID, gm_code)
        points.append((band, u, result["frequency_hz"]))
    y = {band: (1e9 / f) ** 2 for band, _, f in points}
    weights = [y[1 << bit] - y[0] for bit in range(4)]
    guess = min(range(16), key=lambda band: abs(
        1e9 / math.sqrt(y[0] + sum(w for bit, w in enumerate(weights) if (band >> bit) & 1)) - TARGET_HZ))
    for vtune in TUNING if full else SIDE_TUNING:
        result, u = run(guess, vtune, gm_code)
        points.append((guess, u, result["frequency_hz"]))
        if vtune == VMID:
            centre = result
    band, u, f = (np.array(column) for column in zip(*points))
    row = fits.fit_tank(band, u, f)

    # tank resistance at the search's amplitude, and the core's and cells' currents
    if centre["amplitude_v"] < 0.2:
        raise ngspice.SimulationError(f"the oscillator gave {centre['amplitude_v'] * 1e3:.0f} mV at {temperature:g} C "
                                      f"on code {gm_code}, too little for the tank resistance")
    rp = math.pi * centre["amplitude_v"] / (2 * centre["supply_a"])
    figures = {"row": row, "band": guess, "rp_ohm": rp, "amplitude_v": centre["amplitude_v"], "points": points}
    if not full:
        return figures
    core, _ = run(guess, VMID, 0)
    cells = bin(gm_code).count("1")
    if cells == 0:
        centre, _ = run(guess, VMID, 15)
        cells = 4
    return figures | {"core_a": core["supply_a"], "cell_a": (centre["supply_a"] - core["supply_a"]) / cells}


# varactor node

def varactor_node(corner, vtune):
    """Admittance at vtune and the gates' share, from an AC run of the varactor on the bias block."""
    text = Path(corner["netlist"]).read_text()
    ports = subckt_ports(text, "varactor")
    body = re.search(r"(?ims)^\.subckt\s+varactor\b.*?$(.*?)^\.ends", text)
    gates, devices = set(), []
    for line in body[1].splitlines():
        words = line.split()
        if words and any("cap_var" in word for word in words):
            gates |= {words[1], words[2]} - {"vtune", "vss"}
            devices.append(words[0])
    if not gates:
        raise ngspice.SimulationError("no varactor gate found in the varactor subcircuit")
    gate = sorted(gates)[0]
    nodes = {"outp": "tank", "outn": "tank", "vtune": "vtune", "vbias_var": "vbias_var",
             "precharge": "0", "vdd": "vdd", "vss": "0"}
    missing = set(ports) - set(nodes)
    if missing:
        raise ngspice.SimulationError(f"varactor port {', '.join(sorted(missing))} is not known to the model bench")
    guess = vco.bias_guess(corner["header"], corner["netlist"], corner["vdd"], corner["dir"])
    outputs = ("vmid", "vmid_clamp", "vbias_var", "vset", "vref", "ref_good")
    lines = bias_lines(corner["vdd"]) + [
        "vtank tank 0 0.7",
        f"vtune vtune 0 dc {vtune:.4f} ac 1",
        "xvar " + " ".join(nodes[port] for port in ports) + " varactor",
        # The kit's varactor evaluates a cosh that overflows when the operating point's first
        # Newton steps start from ground, so its gates and inner nodes start near their levels,
        # and the bias block from its own operating point: without the latter the point fell
        # back on gmin stepping at ss and -40 C, which overflowed.
        ".nodeset " + " ".join([f"v(xvar.{name})={guess['vbias_var']:.4f}" for name in sorted(gates)]
                               + [f"v(xvar.{device}.{KIT_VARACTOR_NODE})={vtune:.4f}" for device in devices]),
        *vco.nodeset({name: value for name, value in guess.items() if name.startswith("xbias.") or name in outputs}),
        ".options method=trap rshunt=1e15",
    ]
    control = "let admittance = -i(vtune)\nlet gate = v(xvar." + gate + ")"
    data, _ = ngspice.run("model_varactor", "\n".join(lines), corner["dir"], ["admittance", "gate"],
                          f"ac {VARACTOR_FREQUENCIES}", includes=[corner["header"], corner["netlist"]], control=control)
    return fits.fit_varactor(np.real(data["frequency"]), data["admittance"], data["gate"])


# filter

def loop_filter(corner, vtune):
    """R1, C1, C2, R3 and the clamp from AC runs of three copies of the filter."""
    lines = bias_lines(corner["vdd"]) + [
        f"vhold hold 0 {vtune:.4f}",
        "vclamp_on clamp_on 0 {0}".format(corner["vdd"]),
        "vclamp_off clamp_off 0 0",
        # the open and shorted copies get their DC level through 10 GOhm, far above C1's impedance at 1 kHz
        place("xfilter", {"vctrl": "ctrl_open", "vtune": "tune_open", "clamp": "clamp_off"}, "xopen"),
        "ropen ctrl_open hold 1e10",
        "iopen 0 ctrl_open dc 0 ac 1",
        place("xfilter", {"vctrl": "ctrl_short", "vtune": "tune_short", "clamp": "clamp_off"}, "xshort"),
        "rshort ctrl_short hold 1e10",
        f"vshort tune_short 0 {vtune:.4f}",
        "ishort 0 ctrl_short dc 0 ac 1",
        place("xfilter", {"vctrl": "ctrl_clamp", "vtune": "tune_clamp", "clamp": "clamp_on"}, "xclamped"),
        "iclamp 0 ctrl_clamp dc 0 ac 1",
        ".options method=trap",
    ]
    data, _ = ngspice.run("model_filter", "\n".join(lines), corner["dir"],
                          ["v(ctrl_open)", "v(ctrl_short)", "v(ctrl_clamp)"], f"ac {AC_FREQUENCIES}",
                          includes=[corner["header"], corner["netlist"]])
    frequency = np.real(data["frequency"])
    keep = frequency >= 1e4
    return fits.fit_filter(frequency[keep], data["v(ctrl_open)"][keep], data["v(ctrl_short)"][keep],
                           data["v(ctrl_clamp)"][keep])


# pump

def pump(corner):
    """Up and down currents over the control window at the loop's code, fed by the bias block."""
    vdd = corner["vdd"]
    code = {f"icp_code{bit}": vdd * ((PUMP_CODE >> bit) & 1) for bit in range(2)}
    lines = bias_lines(vdd) + [place("xcp", {})] + [f"v{name} {name} 0 {level:g}" for name, level in code.items()] + [
        f"vcp_enable cp_enable 0 {vdd:g}",
        f"vup up 0 {vdd:g}", "vupb upb 0 0", "vdn dn 0 0", f"vdnb dnb 0 {vdd:g}",
        f"vc vctrl 0 {VMID:g}",
        ".options method=gear",
    ]
    control = "\n".join([
        "let iup = i(vc)",
        "alter vup dc = 0", f"alter vupb dc = {vdd:g}", f"alter vdn dc = {vdd:g}", "alter vdnb dc = 0",
        f"dc vc {WINDOW[0]:g} {WINDOW[1]:g} 0.05",
        "let idn = -i(vc)",
        "let iupsweep = dc1.iup",
    ])
    data, _ = ngspice.run("model_pump", "\n".join(lines), corner["dir"], ["iupsweep", "idn"],
                          f"dc vc {WINDOW[0]:g} {WINDOW[1]:g} 0.05", includes=[corner["header"], corner["netlist"]],
                          control=control)
    vctrl = data["v(v-sweep)"] if "v(v-sweep)" in data else next(iter(data.values()))
    return {"up_a": fits.fit_pump(vctrl, data["iupsweep"]), "down_a": fits.fit_pump(vctrl, data["idn"]),
            "vctrl_v": vctrl, "up_sweep_a": data["iupsweep"], "down_sweep_a": data["idn"]}


# PFD

def pfd(corner, vtune, step=PFD_STEP):
    """Reset overlap: up and dn widths with ref_in and fdiv on the same edge, PFD loaded by the pump."""
    vdd = corner["vdd"]
    period = 1 / REFERENCE_HZ
    code = {f"icp_code{bit}": vdd * ((PUMP_CODE >> bit) & 1) for bit in range(2)}
    clock = f"pulse(0 {vdd:g} 2n 50p 50p {period / 2 - 50e-12:g} {period:g})"
    lines = bias_lines(vdd) + [place("xpfd", {}), place("xcp", {})] + [
        f"v{name} {name} 0 {level:g}" for name, level in code.items()] + [
        f"vcp_enable cp_enable 0 {vdd:g}",
        f"vref_src ref_src 0 {clock}", "rref ref_src ref_in 50",
        f"vfdiv_src fdiv_src 0 {clock}", "rfdiv fdiv_src fdiv 50",
        f"vclear wide_clear 0 pulse(0 {vdd:g} 6n 50p 50p 1n {period:g})",
        f"vc vctrl 0 {vtune:.4f}",
        ".options method=trap",
    ]
    stop = 2e-9 + 5 * period
    data, _ = ngspice.run("model_pfd", "\n".join(lines), corner["dir"], ["v(up)", "v(dn)"],
                          f"tran {step:g} {stop:g} 0 {step:g}", includes=[corner["header"], corner["netlist"]])
    keep = data["time"] > 2e-9 + period
    up = fits.pulse_widths(data["time"][keep], data["v(up)"][keep], vdd / 2)
    down = fits.pulse_widths(data["time"][keep], data["v(dn)"][keep], vdd / 2)
    return {"reset_s": float(0.5 * (np.median(up) + np.median(down))), "up_s": float(np.median(up)),
            "down_s": float(np.median(down))}


def pump_start(corner, vtune, cycles=PUMP_START_CYCLES, step=PFD_STEP):
    """Charge of each 1 ns pulse after the pump's enable, as a share of the settled charge.

    The enable rises half a reference period before the first reference edge, as in the
    loop bench, with fdiv 1 ns late every cycle and vctrl held at vtune.
    """
    vdd = corner["vdd"]
    period = 1 / REFERENCE_HZ
    first = 2e-9 + 2 * period
    code = {f"icp_code{bit}": vdd * ((PUMP_CODE >> bit) & 1) for bit in range(2)}
    clock = f"pulse(0 {vdd:g} 2n 50p 50p {period / 2 - 50e-12:g} {period:g})"
    late = f"pulse(0 {vdd:g} 3n 50p 50p {period / 2 - 50e-12:g} {period:g})"
    lines = bias_lines(vdd) + [place("xpfd", {}), place("xcp", {"vctrl": "pump_out"})] + [
        f"v{name} {name} 0 {level:g}" for name, level in code.items()] + [
        f"vcp_enable cp_enable 0 pwl(0 0 {first - period / 2:g} 0 {first - period / 2 + 50e-12:g} {vdd:g})",
        # one extra reference pulse first, so that each reference edge pairs with the fdiv edge after it
        f"vref_clock ref_clock 0 {clock}", f"vref_extra ref_src ref_clock pulse(0 {vdd:g} 0.3n 50p 50p 700p 1)",
        "rref ref_src ref_in 50",
        f"vfdiv_src fdiv_src 0 {late}", "rfdiv fdiv_src fdiv 50",
        "vclear wide_clear 0 0",
        "vprobe pump_out vctrl 0",
        f"vc vctrl 0 {vtune:.4f}",
        ".options method=trap",
    ]
    stop = first + cycles * period
    data, _ = ngspice.run("model_pump_start", "\n".join(lines), corner["dir"], ["i(vprobe)"],
                          f"tran {step:g} {stop:g} 0 {step:g}", includes=[corner["header"], corner["netlist"]])
    time, current = data["time"], data["i(vprobe)"]
    charges = []
    for cycle in range(cycles):
        window = (time > first + (cycle - 0.25) * period) & (time < first + (cycle + 0.75) * period)
        charges.append(float(np.trapezoid(current[window], time[window])))
    return fits.start_shares(charges)


# dividers

def ripple_clocks(netlist_text):
    """Internal clocks of the TSPC chain (ck2, ck3, ...), in order."""
    body = re.search(r"(?ims)^\.subckt\s+div16_tspc\b(.*?)^\.ends", netlist_text)
    if not body:
        raise ngspice.SimulationError("div16_tspc is not in the netlist")
    names = set(re.findall(r"(?i)\b(ck\d+)\b", body[1]))
    return sorted(names, key=lambda name: int(name[2:]))


def dividers(corner):
    """Delay from the tank's rising crossing to fdiv, stage by stage, with a 4.0 GHz tank sine.

    Each stage's delay is read from its clock's rising edge to its output's rising edge,
    so every one is well inside its input period and none can be taken for a later edge.
    """
    vdd = corner["vdd"]
    clocks = ripple_clocks(Path(corner["netlist"]).read_text())
    if not clocks:
        raise ngspice.SimulationError("div16_tspc has no ripple clocks named ck2, ck3, ...")
    probes = [f"v(xdiv16.{name})" for name in clocks]
    lines = bias_lines(vdd) + [
        place("xdiv2", {}), place("xbuf_out", {}), place("xbuf_fb", {}), place("xdiv16", {}),
        "cload_p clk_out_p 0 100f", "cload_n clk_out_n 0 100f",
        f"vtank_p tank_p 0 sin(0.7 {TANK_SWING:g} {TARGET_HZ:g})",
        f"vtank_n tank_n 0 sin(0.7 {-TANK_SWING:g} {TARGET_HZ:g})",
        # the tank's source impedance, about half its parallel resistance a side
        "rtank_p tank_p outp 150", "rtank_n tank_n outn 150",
        "* start-up kick standing in for noise",
        "ikick q_p q_n pulse(0 100u 10p 10p 10p 100p 1)",
        ".options method=trap",
    ]
    data, _ = ngspice.run("model_dividers", "\n".join(lines), corner["dir"],
                          ["v(outp)", "v(outn)", "v(q_p)", "v(q_n)", "v(fb_clk)", "v(fdiv)"] + probes,
                          f"tran {DIVIDER_STEP:g} {DIVIDER_STOP:g} 0 {DIVIDER_STEP:g}",
                          includes=[corner["header"], corner["netlist"]])
    time = data["time"]
    start = DIVIDER_STOP / 3
    tank = waveform.crossings(time, data["v(outp)"] - data["v(outn)"], 0.0, "rise")
    q = waveform.crossings(time, data["v(q_p)"] - data["v(q_n)"], 0.0, "rise")
    stages = [fits.stage_delay(tank, q[q > start], 1 / TARGET_HZ)]
    clock = waveform.crossings(time, data["v(fb_clk)"], vdd / 2, "rise")
    stages.append(fits.stage_delay(q, clock[clock > start], 2 / TARGET_HZ))

    # each TSPC stage toggles on its clock's rising edge; fdiv rises through rising ripple clocks
    period = 2 / TARGET_HZ
    for probe in probes + ["v(fdiv)"]:
        rising = waveform.crossings(time, data[probe], vdd / 2, "rise")
        stages.append(fits.stage_delay(clock, rising[rising > start], period))
        clock, period = rising, 2 * period
    fdiv = waveform.crossings(time, data["v(fdiv)"], vdd / 2, "rise")
    if fdiv[fdiv > start].size < 2:
        raise ngspice.SimulationError("the dividers gave fewer than two fdiv edges")
    return {"delay_s": float(sum(stages)), "stages_s": stages}


# all blocks

def measure(corner, log=print, every_temperature=True, runs=None):
    """Every block at the corner, as the model's parameter dict, with the raw figures beside it.

    Without every_temperature the oscillator is measured at the corner's temperature alone and
    its row stands for the three, which serves runs at that temperature only: the rows are
    joined by interpolation through each temperature, so the corner's row is the same either way.
    With runs (an Oscillator) the gates' presets are carried from run to run, and the core's bare
    current is measured at the nearest temperature alone, the only one that the model reads.
    """
    log(f"model blocks at {corner['name']}: vdd {corner['vdd']} V, {corner['temp']:g} C", flush=True)
    gm_code = search(corner) if runs is None else search_runs(runs)
    log(f"  Gm search stops on code {gm_code}", flush=True)
    nearest = min(TEMPERATURES, key=lambda t: abs(t - corner["temp"]))
    # The temperatures share nothing but the corner, so each runs in a thread of its own
    temperatures = TEMPERATURES if every_temperature else (nearest,)
    with ThreadPoolExecutor(max_workers=len(temperatures)) as pool:
        tanks = dict(zip(temperatures, pool.map(
            lambda temperature: oscillator(corner, temperature, gm_code, runs, temperature == nearest),
            temperatures)))
    here = tanks[nearest]
    tanks = {t: tanks.get(t, here) for t in TEMPERATURES}
    rows = [tanks[t]["row"] for t in TEMPERATURES]

    # lock voltage of the nearest band at the corner's temperature, for the small-signal points
    from model.loop import Loop   # noqa: E402  (avoids a cycle at import)
    params = {
        "generated": f"model.blocks.measure at {corner['name']}",
        "corner": corner["name"],
        "temperature_c": corner["temp"],
        "oscillator": {"temperatures_c": list(TEMPERATURES), "rows": rows},
    }
    provisional = _provisional(params, corner)
    loop = Loop(provisional)
    band = loop.nearest_band(corner["temp"])
    vtune = loop.lock_voltage(band, corner["temp"])
    log(f"  band {band} locks at {vtune:.4f} V at {corner['temp']:g} C", flush=True)

    resting = varactor_node(corner, vtune)
    stepped = stepped_gain(runs or Oscillator(corner, log), band, vtune, gm_code)
    params["varactor"] = fits.swing_varactor(resting, stepped["share"], stepped["load_f"])
    params["filter"] = loop_filter(corner, vtune)
    pump_figures = pump(corner)
    step = PFD_STEP if runs is None else PLANT_STEP
    params["pump"] = {"up_a": pump_figures["up_a"], "down_a": pump_figures["down_a"],
                      "start": pump_start(corner, vtune, step=step)}
    pfd_figures = pfd(corner, vtune, step)
    params["pfd"] = {"reset_s": pfd_figures["reset_s"], "wide_s": 0.5e-9}
    divider_figures = dividers(corner)
    params["divider"] = {"delay_s": divider_figures["delay_s"]}
    params["amplitude"] = {
        "rp_ohm": [tanks[t]["rp_ohm"] for t in TEMPERATURES], "core_a": here["core_a"], "cell_a": here["cell_a"],
        "set_v": SET_AMPLITUDE, "check_fraction": 0.9, "loop_hz": 1e6, "core_min_a": 1.5e-3, "core_max_a": 4.5e-3,
        "detector_s": 10e-9,
    }
    params["bias"] = {"vmid_v": VMID, "vdd_v": corner["vdd"], "ref_good_s": 5e-6}
    validate(params)
    figures = {"band": band, "vtune_v": vtune, "gm_code": gm_code, "tanks": tanks, "pump": pump_figures, "pfd": pfd_figures,
               "dividers": divider_figures, "step": stepped, "resting_varactor": resting}
    return params, figures


def _provisional(params, corner):
    """Parameters with design values where a block is not measured yet, to find the lock point."""
    from model.params import nominal
    base = nominal()
    base.update({key: value for key, value in params.items() if key in base})
    base["bias"]["vdd_v"] = corner["vdd"]
    return base
