"""Analog plant for the logic testbench."""

import math
from dataclasses import dataclass, field

import numpy as np

from model import kernel
from model.loop import PERIOD, Loop
from model.params import load_params, validate  # noqa: F401  (load_params is part of the interface)

# Overrides that a test case can give the plant
OVERRIDES = {
    "tank_resistance_ohm": "tank parallel resistance at every temperature, in place of the measured one",
    "reference_never_good": "True: the bias reference never reports good",
    "frequency_offset_hz": "added to every band's frequency from the first cycle, for an offset that no band covers",
    "slow_after_s": "time after which the oscillator is pushed down by slow_offset_hz",
    "slow_offset_hz": "frequency change from slow_after_s on (negative: slower)",
    "temperature_c": "die temperature, in place of the constructor's",
    "detector_offset_v": "added to the amplitude that the comparator compares",
}


@dataclass
class Observation:
    fdiv_edges: list = field(default_factory=list)   # s after this cycle's rising reference edge
    wide: bool = False            # an up or dn pulse over the wide threshold in this cycle
    comparator: bool = False      # latched at the last strobe
    ref_good: bool = False
    phase_error_s: float = 0.0    # nearest fdiv edge minus the reference edge, within half a period
    frequency_hz: float = 0.0
    amplitude_v: float = 0.0      # differential peak
    vctrl_v: float = 0.0


class Plant:
    """The loop of model.loop with the amplitude, bias and detector states that the logic sees.

    Each step is one reference cycle: it takes the logic's outputs for that cycle and returns
    what the logic reads back. seed sets the divided oscillator's phase at power-up.
    """

    def __init__(self, params, temperature_c=27.0, seed=1, overrides=None):
        self.params = validate(params)
        overrides = dict(overrides or {})
        unknown = sorted(set(overrides) - set(OVERRIDES))
        if unknown:
            raise ValueError(f"unknown plant overrides: {', '.join(unknown)}")
        self.overrides = overrides
        self.temperature_c = float(overrides.get("temperature_c", temperature_c))
        self.loop = Loop(params)
        self.cycle = 0
        self.amplitude_v = 0.0
        self.core_a = params["amplitude"]["core_a"]
        self.comparator = False
        self.pump_cycles = 0

        # power-up: filter at vmid, gates at rest, fdiv phase drawn from the seed
        vmid = params["bias"]["vmid_v"]
        self.loop.preset(vmid)
        rng = np.random.default_rng(seed)
        self.loop.state[kernel.PHASE] = rng.uniform(0.0, 1.0)
        self.loop.state[kernel.PENDING:] = -1.0

    # amplitude and bias

    def tank_resistance(self):
        if "tank_resistance_ohm" in self.overrides:
            return float(self.overrides["tank_resistance_ohm"])
        temperatures = self.params["oscillator"]["temperatures_c"]
        values = self.params["amplitude"]["rp_ohm"]
        return float(np.polyval(np.polyfit(temperatures, values, 2), self.temperature_c))

    def ref_good(self):
        if self.overrides.get("reference_never_good"):
            return False
        return self.cycle * PERIOD >= self.params["bias"]["ref_good_s"]

    def frequency_offset(self):
        offset = float(self.overrides.get("frequency_offset_hz", 0.0))
        if "slow_after_s" in self.overrides and self.cycle * PERIOD >= float(self.overrides["slow_after_s"]):
            offset += float(self.overrides.get("slow_offset_hz", 0.0))
        return offset

    def _amplitude(self, gm_code, amp_enable, core_enable):
        amp = self.params["amplitude"]
        rp = self.tank_resistance()
        cells = bin(gm_code).count("1") * amp["cell_a"]

        # the amplifier trims the core toward the set value, else the core follows fixed_bias
        if amp_enable:
            wanted = amp["set_v"] * math.pi / (2 * rp) - cells
            wanted = min(max(wanted, amp["core_min_a"]), amp["core_max_a"])
            self.core_a += (1 - math.exp(-2 * math.pi * amp["loop_hz"] * PERIOD)) * (wanted - self.core_a)
        else:
            self.core_a = amp["core_a"]
        target = 2 / math.pi * (self.core_a + cells) * rp if core_enable else 0.0
        self.amplitude_v += (1 - math.exp(-PERIOD / amp["detector_s"])) * (target - self.amplitude_v)

    # one reference cycle

    def step(self, *, band=0, gm_code=0, icp_code=1, cp_enable=False, clamp=False, amp_enable=False,
             core_enable=False, precharge=False, sel_check=False, strobe=False):
        for name, value, top in (("band", band, 15), ("gm_code", gm_code, 15), ("icp_code", icp_code, 3)):
            if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value <= top:
                raise ValueError(f"{name} {value!r} is not an integer 0 to {top}")
        self._amplitude(int(gm_code), bool(amp_enable), bool(core_enable))
        running = bool(core_enable) and self.amplitude_v > 0.0
        if precharge:
            self.loop.state[kernel.GATE] = 0.0
        self.loop.set_inputs(band=int(band), temperature=self.temperature_c, clamp=bool(clamp),
                             pump=bool(cp_enable), icp_code=int(icp_code), running=running,
                             offset_hz=self.frequency_offset())

        # the pump's current builds up over its first cycles after the enable
        self.pump_cycles = self.pump_cycles + 1 if cp_enable else 0
        shares = self.params["pump"]["start"]
        if 0 < self.pump_cycles <= len(shares):
            self.loop.inputs[kernel.IN_PUMP_SCALE] *= shares[self.pump_cycles - 1]
        result = self.loop.step()
        self.cycle += 1

        # comparator latches at the strobe and holds
        if strobe:
            amp = self.params["amplitude"]
            reference = amp["set_v"] * (amp["check_fraction"] if sel_check else 1.0)
            self.comparator = self.amplitude_v + float(self.overrides.get("detector_offset_v", 0.0)) > reference
        error = (result["error_s"] + PERIOD / 2) % PERIOD - PERIOD / 2
        return Observation(fdiv_edges=result["edges"], wide=result["wide"], comparator=self.comparator,
                           ref_good=self.ref_good(), phase_error_s=error, frequency_hz=result["frequency_hz"],
                           amplitude_v=self.amplitude_v, vctrl_v=self.loop.vctrl)
