"""Model parameters."""

import json
import math
from pathlib import Path

import numpy as np
from scipy.linalg import eig

from model import kernel

REFERENCE_HZ = 125e6
DIVIDER = 32
# pump codes 0 to 3 give 124, 186, 248 and 310 uA; the pump is measured at code 1 and scaled
PUMP_CODE_SCALE = (2 / 3, 1.0, 4 / 3, 5 / 3)

SECTIONS = {
    "filter": ("r1_ohm", "c1_f", "c2_f", "r3_ohm", "clamp_ohm"),
    "varactor": ("c_well_f", "c_var_f", "c_couple_f", "r_gate_ohm", "tank_share"),
    "pump": ("up_a", "down_a", "start"),
    "pfd": ("reset_s", "wide_s"),
    "divider": ("delay_s",),
    "oscillator": ("temperatures_c", "rows"),
    "amplitude": ("rp_ohm", "core_a", "cell_a", "set_v", "check_fraction", "loop_hz",
                  "core_min_a", "core_max_a", "detector_s"),
    "bias": ("vmid_v", "vdd_v", "ref_good_s"),
}


class ParameterError(ValueError):
    pass


def nominal():
    """Design values of the plan, for tests that need a plant before any bench has run."""
    rows = []
    for shift in (-0.0008, 0.0, 0.0011):
        rows.append([0.0493 + shift, 0.0022, 0.0044, 0.0088, 0.0175, -0.0072, 0.85, 0.3, 0.0, 0.0])
    return {
        "generated": "design values of the plan (model.params.nominal), no simulation",
        "corner": "nominal",
        "temperature_c": 27.0,
        "filter": {"r1_ohm": 3.9e3, "c1_f": 68e-12, "c2_f": 0.6e-12, "r3_ohm": 500.0, "clamp_ohm": 800.0},
        "varactor": {"c_well_f": 0.3e-12, "c_var_f": 2.2e-12, "c_couple_f": 13e-12, "r_gate_ohm": 0.25e6,
                     "tank_share": 0.0},
        "pump": {"up_a": [186e-6, 0.0, 0.0], "down_a": [186e-6, 0.0, 0.0], "start": []},
        "pfd": {"reset_s": 270e-12, "wide_s": 0.5e-9},
        "divider": {"delay_s": 0.4e-9},
        "oscillator": {"temperatures_c": [-40.0, 27.0, 125.0], "rows": rows},
        "amplitude": {"rp_ohm": [340.0, 320.0, 290.0], "core_a": 2.8e-3, "cell_a": 0.6e-3, "set_v": 0.8,
                      "check_fraction": 0.9, "loop_hz": 1e6, "core_min_a": 1.5e-3, "core_max_a": 4.5e-3,
                      "detector_s": 10e-9},
        "bias": {"vmid_v": 0.85, "vdd_v": 1.8, "ref_good_s": 5e-6},
    }


def _number(value, where, positive=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{where} must be a finite number, not {value!r}")
    if positive and value <= 0:
        raise ParameterError(f"{where} must be positive, not {value!r}")
    return float(value)


def validate(params):
    """Check every section and value, and return the parameters unchanged."""
    if not isinstance(params, dict):
        raise ParameterError("parameters must be a dict")
    for section, keys in SECTIONS.items():
        block = params.get(section)
        if not isinstance(block, dict):
            raise ParameterError(f"section {section} is missing")
        for key in keys:
            if key not in block:
                raise ParameterError(f"{section}.{key} is missing")
    for section in ("filter", "varactor", "pfd", "divider", "bias"):
        for key in SECTIONS[section]:
            _number(params[section][key], f"{section}.{key}", positive=(key not in ("c_well_f", "tank_share")))
    for key in ("up_a", "down_a"):
        poly = params["pump"][key]
        if not isinstance(poly, list) or len(poly) != 3:
            raise ParameterError(f"pump.{key} must be three polynomial coefficients")
        for k, value in enumerate(poly):
            _number(value, f"pump.{key}[{k}]", positive=(k == 0))
    start = params["pump"]["start"]
    if not isinstance(start, list):
        raise ParameterError("pump.start must be a list of shares")
    for value in start:
        _number(value, "pump.start", positive=False)
    amplitude = params["amplitude"]
    for key in SECTIONS["amplitude"]:
        if key != "rp_ohm":
            _number(amplitude[key], f"amplitude.{key}")
    oscillator = params["oscillator"]
    temperatures, rows = oscillator["temperatures_c"], oscillator["rows"]
    if not isinstance(temperatures, list) or len(temperatures) != 3:
        raise ParameterError("oscillator.temperatures_c must hold three temperatures")
    for value in temperatures:
        _number(value, "oscillator.temperatures_c", positive=False)
    if len(set(temperatures)) != 3:
        raise ParameterError("oscillator.temperatures_c must be three different temperatures")
    if not isinstance(rows, list) or len(rows) != 3 or any(not isinstance(row, list) or len(row) != 10 for row in rows):
        raise ParameterError("oscillator.rows must be three rows of ten coefficients")
    for row in rows:
        for value in row:
            _number(value, "oscillator.rows", positive=False)
        _number(row[7], "oscillator tanh width")
    rp = amplitude["rp_ohm"]
    if not isinstance(rp, list) or len(rp) != 3:
        raise ParameterError("amplitude.rp_ohm must hold one value a temperature")
    for value in rp:
        _number(value, "amplitude.rp_ohm")
    return params


def load_params(path):
    """Parameters from a JSON file written by the model bench."""
    try:
        params = json.loads(Path(path).read_text())
    except OSError as error:
        raise ParameterError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not JSON ({error})") from None
    return validate(params)


def save_params(params, path):
    Path(path).write_text(json.dumps(validate(params), indent=1) + "\n")


def network(params, clamp=False):
    """Capacitance and conductance matrices of the filter and varactor nodes.

    Nodes: zero (C1), vctrl (C2), vtune (the wells), gate deviation from its bias. The
    varactor lies between vtune and the gates, which are coupled to the tank and biased
    through the gate resistors. The tank's common mode falls by tank_share of a vtune change,
    a source inside the core, so the gates' row is not the transpose of vtune's.
    """
    fil, var = params["filter"], params["varactor"]
    c = np.zeros((4, 4))
    c[0, 0] = fil["c1_f"]
    c[1, 1] = fil["c2_f"]
    c[2, 2] = var["c_well_f"] + var["c_var_f"]
    c[3, 3] = var["c_couple_f"] + var["c_var_f"]
    c[2, 3] = -var["c_var_f"]
    c[3, 2] = var["tank_share"] * var["c_couple_f"] - var["c_var_f"]
    g = np.zeros((4, 4))
    for a, b, resistance in ((0, 1, fil["r1_ohm"]), (1, 2, fil["r3_ohm"])):
        g[a, a] += 1 / resistance
        g[b, b] += 1 / resistance
        g[a, b] -= 1 / resistance
        g[b, a] -= 1 / resistance
    g[3, 3] += 1 / var["r_gate_ohm"]
    if clamp:
        g[1, 1] += 1 / fil["clamp_ohm"]
    return c, g


def modes(params):
    """Two modal decompositions of the filter (clamp open, clamp closed) for the kernel."""
    blocks = []
    for clamp in (False, True):
        c, g = network(params, clamp)
        rates, vectors = eig(-np.linalg.solve(c, g))
        if np.max(np.abs(rates.imag)) > 1e-9 * np.max(np.abs(rates)) or np.max(np.abs(vectors.imag)) > 1e-9:
            raise ParameterError("the filter and varactor network has oscillating modes")
        vectors = vectors.real
        inverse = np.linalg.inv(vectors)
        block = np.zeros((11, 4))
        block[0] = rates.real
        block[1] = inverse @ np.linalg.solve(c, np.eye(4)[1])   # input current enters at vctrl
        block[2] = vectors[2] - vectors[3]                      # the varactor sees vtune less the gate deviation
        block[3:7] = vectors
        block[7:11] = inverse
        blocks.append(block)
    blocks = np.array(blocks)
    blocks[0, 0, np.abs(blocks[0, 0]) < 1e-3] = 0.0   # the integrator's mode
    return blocks


def gate_share(params):
    """Share of a fast vtune change that the gates follow, above their bias pole."""
    var = params["varactor"]
    return (var["c_var_f"] - var["tank_share"] * var["c_couple_f"]) / (var["c_couple_f"] + var["c_var_f"])


def arrays(params):
    """Everything the kernel needs, as numpy arrays."""
    validate(params)
    scalars = np.zeros(kernel.SCALAR_SIZE)
    scalars[kernel.P_PERIOD] = 1 / REFERENCE_HZ
    scalars[kernel.P_DIVIDER] = DIVIDER
    scalars[kernel.P_RESET] = params["pfd"]["reset_s"]
    scalars[kernel.P_WIDE] = params["pfd"]["wide_s"]
    scalars[kernel.P_DELAY] = params["divider"]["delay_s"]
    scalars[kernel.P_VMID] = params["bias"]["vmid_v"]
    scalars[kernel.P_CLAMP_G] = 1 / params["filter"]["clamp_ohm"]
    scalars[kernel.P_PULSE_STEP] = 0.25e-9
    scalars[kernel.P_VMIN] = 0.0
    scalars[kernel.P_VMAX] = params["bias"]["vdd_v"]
    pump = np.array([params["pump"]["up_a"], params["pump"]["down_a"]], float)
    coefficients = np.array(params["oscillator"]["rows"], float)
    temperatures = np.array(params["oscillator"]["temperatures_c"], float)
    return {"scalars": scalars, "modes": modes(params), "pump": pump,
            "coefficients": coefficients, "temperatures": temperatures}
