"""Phase-domain loop."""

import math
import time

import numpy as np
from scipy.optimize import brentq

from model import kernel
from model.params import DIVIDER, PUMP_CODE_SCALE, REFERENCE_HZ, arrays, validate

PERIOD = 1 / REFERENCE_HZ
TARGET_HZ = REFERENCE_HZ * DIVIDER
RAMP_RATE = 2e3          # deg C/s, 2 deg C/ms
RAMP_LOW, RAMP_HIGH = -40.0, 125.0


class ModelError(ValueError):
    pass


class Loop:
    """The loop at one corner: filter state, PFD state and divided oscillator phase.

    Phase is kept in seconds of reference time: the phase error of a cycle is the time by
    which its fdiv edge lags its rising reference edge (positive: fdiv late, pump up).
    """

    def __init__(self, params):
        self.params = validate(params)
        self.data = arrays(params)
        self.state = np.zeros(kernel.STATE_SIZE)
        self.state[kernel.RESET_END] = -1.0
        self.state[kernel.PENDING:] = -1.0
        self.inputs = np.zeros(kernel.INPUT_SIZE)
        self.output = np.zeros(kernel.OUTPUT_SIZE)
        self.work = np.zeros(2 * kernel.NODES)
        self.set_inputs(band=0, temperature=params.get("temperature_c", 27.0))

    def _args(self):
        d = self.data
        return d["scalars"], d["modes"], d["pump"], d["coefficients"], d["temperatures"]

    def frequency(self, band, u, temperature):
        """Oscillator frequency (Hz) and slope (Hz/V) at tuning voltage u."""
        return kernel.tank(self.data["coefficients"], self.data["temperatures"], int(band), float(u), float(temperature))

    def nearest_band(self, temperature, vmid=None):
        """Band nearest 4.0 GHz at vmid, as the band search with its last comparison picks it."""
        vmid = self.params["bias"]["vmid_v"] if vmid is None else vmid
        return min(range(16), key=lambda band: abs(self.frequency(band, vmid, temperature)[0] - TARGET_HZ))

    def lock_voltage(self, band, temperature, target=TARGET_HZ):
        """Tuning voltage at which the band runs at target, within the supply."""
        high = self.params["bias"]["vdd_v"]
        low_f, high_f = self.frequency(band, 0.0, temperature)[0], self.frequency(band, high, temperature)[0]
        if not min(low_f, high_f) <= target <= max(low_f, high_f):
            raise ModelError(f"band {band} does not reach {target / 1e9:.4f} GHz at {temperature:g} C")
        return brentq(lambda u: self.frequency(band, u, temperature)[0] - target, 0.0, high, xtol=1e-9)

    def set_inputs(self, *, band=None, temperature=None, clamp=None, pump=None, icp_code=None,
                   running=None, offset_hz=None):
        values = {kernel.IN_BAND: band, kernel.IN_TEMPERATURE: temperature, kernel.IN_CLAMP: clamp,
                  kernel.IN_PUMP: pump, kernel.IN_RUNNING: running, kernel.IN_OFFSET_HZ: offset_hz}
        for index, value in values.items():
            if value is not None:
                self.inputs[index] = float(value)
        if icp_code is not None:
            if icp_code not in range(4):
                raise ModelError(f"pump code {icp_code!r} is not 0 to 3")
            self.inputs[kernel.IN_PUMP_SCALE] = PUMP_CODE_SCALE[icp_code]

    def preset(self, vtune, error=0.0, frequency=TARGET_HZ):
        """Filter nodes at vtune with the gates at rest, and the first fdiv edge `error` after the reference edge."""
        state = self.state
        state[:] = 0.0
        state[:3] = vtune
        state[kernel.RESET_END] = -1.0
        state[kernel.PENDING:] = -1.0
        state[kernel.UP_RISE] = state[kernel.DOWN_RISE] = -1.0
        delay = self.params["divider"]["delay_s"]
        if not -PERIOD < error < PERIOD:
            raise ModelError(f"preset error {error:g} s is not within one reference period")
        crossing = error - delay
        divided = frequency / DIVIDER
        if crossing >= 0:
            state[kernel.CROSSINGS] = -1.0
            state[kernel.PHASE] = 1.0 - crossing * divided
        else:
            state[kernel.PHASE] = -crossing * divided
            if error >= 0:
                state[kernel.PENDING] = error
            else:
                state[kernel.DOWN] = 1.0
                state[kernel.DOWN_RISE] = error

    def step(self):
        kernel.step(self.state, self.inputs, *self._args(), self.output, self.work)
        count = int(self.output[kernel.OUT_EDGE_COUNT])
        edges = [float(value) for value in self.output[kernel.OUT_EDGES:kernel.OUT_EDGES + min(count, kernel.EDGE_SLOTS)]]
        return {"error_s": float(self.output[kernel.OUT_ERROR]), "frequency_hz": float(self.output[kernel.OUT_FREQUENCY]),
                "wide": bool(self.output[kernel.OUT_WIDE] > 0.5), "edges": edges}

    def run(self, cycles):
        """Errors (s) and frequencies (Hz) of cycles steps at the present inputs."""
        return kernel.run(self.state, self.inputs, *self._args(), int(cycles))

    def start_pump(self, cycles):
        """Errors (s) of cycles steps from the pump's enable, its current building up as measured."""
        base = self.inputs[kernel.IN_PUMP_SCALE]
        shares = self.params["pump"]["start"][:int(cycles)]
        errors = []
        for share in shares:
            self.inputs[kernel.IN_PUMP_SCALE] = base * share
            errors.append(self.step()["error_s"])
        self.inputs[kernel.IN_PUMP_SCALE] = base
        rest, _ = self.run(int(cycles) - len(shares))
        return np.concatenate([errors, rest])

    @property
    def vctrl(self):
        return float(self.state[1])

    @property
    def vtune(self):
        return float(self.state[2])


def locked(params, temperature, icp_code=1, band=None):
    """A loop calibrated at temperature: nearest band at vmid, filter at the lock voltage, no error."""
    loop = Loop(params)
    band = loop.nearest_band(temperature) if band is None else band
    vtune = loop.lock_voltage(band, temperature)
    loop.set_inputs(band=band, temperature=temperature, clamp=0, pump=1, icp_code=icp_code, running=1, offset_hz=0.0)
    loop.preset(vtune)
    return loop, band, vtune


def phase_step(params, temperature, step_s, cycles, icp_code=1, band=None, vtune=None):
    """Errors (s) of the locked loop after the first fdiv edge is moved by step_s.

    The pump is enabled half a reference period before the step, as in the loop bench.
    """
    loop = Loop(params)
    band = loop.nearest_band(temperature) if band is None else band
    vtune = loop.lock_voltage(band, temperature) if vtune is None else vtune
    loop.set_inputs(band=band, temperature=temperature, clamp=0, pump=1, icp_code=icp_code, running=1, offset_hz=0.0)
    loop.preset(vtune, error=step_s, frequency=loop.frequency(band, vtune, temperature)[0])
    return loop.start_pump(cycles)


def temperature_ramp(params, start, stop, rate=RAMP_RATE, icp_code=1):
    """Slips over a ramp from start to stop, calibrated at start with the codes frozen.

    Returns slips, the largest error magnitude (s), the band, the lock voltage at start,
    the number of cycles and the run time (s).
    """
    table = params["oscillator"]["temperatures_c"]
    if not (rate > 0 and math.isfinite(rate)):
        raise ModelError(f"ramp rate {rate!r} C/s is not positive")
    for temperature in (start, stop):
        if not min(table) <= temperature <= max(table):
            raise ModelError(f"{temperature:g} C lies outside the tank fit's {min(table):g} to {max(table):g} C")
    loop, band, vtune = locked(params, start, icp_code)
    cycles = int(round(abs(stop - start) / rate / PERIOD))
    began = time.process_time()
    slips, worst, worst_cycle = kernel.ramp(loop.state, loop.inputs, *loop._args(), float(start), float(stop), float(rate), cycles)
    return {"slips": int(slips), "worst_error_s": float(worst), "worst_cycle": int(worst_cycle), "band": band, "vtune_v": vtune,
            "end_vtune_v": loop.vtune, "cycles": cycles, "seconds": time.process_time() - began}
