"""Cold start of pll_ctrl around the phase-domain model, for the model bench."""

import json
import os

import cocotb

from closure import bring_up, locked
from model.plant import Plant, load_params

LIMIT_CYCLES = 40000


@cocotb.test()
async def cold_start(dut):
    """Default registers from reset through both calibrations to lock."""
    params = load_params(os.environ["LOGIC_PARAMETERS"])
    temperature = float(os.environ["LOGIC_TEMPERATURE"])
    plant = Plant(params, temperature_c=temperature, seed=1)
    closure = await bring_up(dut, plant)
    cycles = await closure.run_until(locked, LIMIT_CYCLES)
    status = closure.status()
    result = {"locked": cycles is not None, "lock_time_us": closure.since_release_us(), "status": status,
              "band": int(dut.band.value), "gm_en": int(dut.gm_en.value), "temperature_c": temperature}
    with open(os.environ["LOGIC_RESULT"], "w") as handle:
        json.dump(result, handle)
    dut._log.info(f"cold start at {temperature:g} C: {result}")
    assert cycles is not None, f"no lock within {LIMIT_CYCLES} reference cycles"
    assert not (status["calibration_failure"] or status["band_failure"] or status["reference_timeout"])
