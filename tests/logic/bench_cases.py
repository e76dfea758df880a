"""Self-checking cases of pll_ctrl around the phase-domain model."""

import math
import os
from pathlib import Path

import cocotb
from cocotb.triggers import ClockCycles

from closure import PERIOD_PS, locked
from closure import bring_up as closure_bring_up
from model.plant import Plant, load_params

ROOT = Path(__file__).resolve().parents[2]
PARAMETERS = Path(os.environ.get("LOGIC_PARAMETERS", ROOT / "tests" / "cases" / "model_tt.json"))
PARAMS = load_params(PARAMETERS)
TEMPERATURE = float(os.environ.get("LOGIC_TEMPERATURE", PARAMS.get("temperature_c", 27.0)))
TARGET_HZ = 4.0e9
PERIOD = PERIOD_PS * 1e-12

# Bias wait of 2 x 16 cycles and the default detector wait, for every case but the cold start
SHORT_TIMING = (2 << 4) | 8

CALIBRATION_CYCLES = 4000
HOLD_CYCLES = 400
SETTLED_CYCLES = 100
GM_CELLS = (1, 3, 4)
PHASE_LIMIT_S = 50e-12
BEYOND_HZ = 100e6


def thermometer(cells):
    return (1 << cells) - 1


def cells(gm_en):
    return bin(gm_en).count("1")


def tank_for(cells_needed):
    """Tank resistance (ohm) midway between the thresholds of cells_needed - 1 and cells_needed cells."""
    amplitude = PARAMS["amplitude"]

    def threshold(count):
        return amplitude["set_v"] * math.pi / 2 / (amplitude["core_a"] + count * amplitude["cell_a"])

    return (threshold(cells_needed) + threshold(cells_needed - 1)) / 2


def lossy_tank():
    """Tank resistance (ohm) at which every cell and the amplifier's top current leave the peak 20% below the check tap."""
    amplitude = PARAMS["amplitude"]
    current = amplitude["core_max_a"] + 4 * amplitude["cell_a"]
    return 0.8 * amplitude["check_fraction"] * amplitude["set_v"] * math.pi / 2 / current


def band_frequency(band, vctrl=None):
    """Band frequency (Hz) of the plant at vctrl, at vmid by default."""
    plant = Plant(PARAMS, temperature_c=TEMPERATURE)
    vctrl = PARAMS["bias"]["vmid_v"] if vctrl is None else vctrl
    return plant.loop.frequency(band, vctrl, TEMPERATURE)[0]


def expected_cells(overrides=None):
    """Fewest cells with the peak above the reference, strobed through a fresh plant."""
    for count in range(4):
        plant = Plant(PARAMS, temperature_c=TEMPERATURE, overrides=overrides)
        controls = {"band": 8, "gm_code": thermometer(count), "core_enable": True, "clamp": True}
        for _ in range(40):
            plant.step(**controls)
        if plant.step(**controls, strobe=True).comparator:
            return count
    return 4


def expected_band(offset_hz=0.0):
    """Band whose frequency at vmid is nearest 4.0 GHz."""
    return min(range(16), key=lambda band: abs(band_frequency(band) + offset_hz - TARGET_HZ))


async def bring_up(dut, overrides=None, timing=SHORT_TIMING, writes=()):
    plant = Plant(PARAMS, temperature_c=TEMPERATURE, seed=1, overrides=overrides)
    return await closure_bring_up(dut, plant, timing, writes)


def strobes(closure, start=0):
    return sum(row["cmp_clk"] for row in closure.controls[start:])


async def hold(closure, cycles=HOLD_CYCLES):
    """Run on; return the cycles without lock and the largest phase error (s) over the last SETTLED_CYCLES."""
    first = len(closure.observations)
    unlocked = 0
    for _ in range(cycles):
        await ClockCycles(closure.dut.ref_in, 1)
        unlocked += not locked(closure)
    errors = [abs(row.phase_error_s) for row in closure.observations[first:][-SETTLED_CYCLES:]]
    return unlocked, max(errors)


@cocotb.test()
async def cold_start_to_lock(dut):
    """Default registers from reset to lock, then a held lock."""
    closure = await bring_up(dut, timing=None)
    cycles = await closure.run_until(locked, CALIBRATION_CYCLES + 2000)
    status = closure.status()
    dut._log.info(f"cold start: locked after {closure.since_release_us():.2f} us, band {int(dut.band.value)}, "
                  f"gm_en {int(dut.gm_en.value):04b}, status {status}")
    assert cycles is not None, "never locked"
    assert int(dut.band.value) == expected_band()
    assert cells(int(dut.gm_en.value)) == expected_cells()
    assert status["gm_lock"] and status["band_done"] and status["reference_good"]
    assert not (status["calibration_failure"] or status["band_failure"] or status["reference_timeout"])
    unlocked, error = await hold(closure)
    dut._log.info(f"held: {unlocked} cycles unlocked, largest phase error {error * 1e12:.1f} ps "
                  f"over the last {SETTLED_CYCLES} cycles")
    assert unlocked == 0 and error < PHASE_LIMIT_S
    assert not closure.status()["loss_seen"]


@cocotb.test()
async def gm_search_three_losses(dut):
    """The search stops on the fewest cells that lift the peak above the reference."""
    chosen = []
    for needed in GM_CELLS:
        resistance = tank_for(needed)
        overrides = {"tank_resistance_ohm": resistance}
        expected = expected_cells(overrides)
        closure = await bring_up(dut, overrides)
        cycles = await closure.run_until(lambda c: c.status()["gm_lock"], CALIBRATION_CYCLES)
        assert cycles is not None, f"no gm_lock with a {resistance:g} ohm tank"
        found = cells(int(dut.gm_en.value))
        dut._log.info(f"{resistance:.1f} ohm tank: search stopped on {found} cells, expected {expected}")
        chosen.append((found, expected, needed))
    assert all(found == expected == needed for found, expected, needed in chosen)


@cocotb.test()
async def calibration_cannot_succeed(dut):
    """A tank too lossy for every cell and the amplitude loop: flagged and never locked."""
    resistance = lossy_tank()
    closure = await bring_up(dut, {"tank_resistance_ohm": resistance})
    await closure.run_until(lambda c: c.status()["calibration_failure"], CALIBRATION_CYCLES)
    await ClockCycles(dut.ref_in, CALIBRATION_CYCLES // 2)
    status = closure.status()
    dut._log.info(f"{resistance:.1f} ohm tank: gm_en {int(dut.gm_en.value):04b}, peak "
                  f"{closure.last_observation.amplitude_v:.3f} V, status {status}")
    assert status["calibration_failure"] and status["gm_lock"]
    assert int(dut.gm_en.value) == 0b1111
    assert not any(row["locked"] or row["cp_enable"] for row in closure.controls)
    assert not status["band_done"]


@cocotb.test()
async def reference_never_good(dut):
    """No calibration without the reference, and the timeout flagged."""
    closure = await bring_up(dut, {"reference_never_good": True})
    cycles = await closure.run_until(lambda c: c.status()["reference_timeout"], 9000)
    dut._log.info(f"reference timeout after {closure.since_release_us():.2f} us, status {closure.status()}")
    assert cycles is not None and 8150 <= closure.cycle - closure.release_cycle <= 8250
    await ClockCycles(dut.ref_in, 200)
    assert not any(row["core_enable"] or row["cmp_clk"] or row["amp_enable"] or row["cp_enable"] or row["locked"]
                   for row in closure.controls)
    assert all(row["precharge"] and row["clamp"] for row in closure.controls)


@cocotb.test()
async def nearer_band(dut):
    """An offset oscillator: the extra count picks the nearer of the bracketing bands, on either side."""
    # Put 4.0 GHz a quarter of a step from one band and three quarters from the other
    nearest = min(expected_band(), 14)
    step = band_frequency(nearest) - band_frequency(nearest + 1)
    offsets = (TARGET_HZ - band_frequency(nearest) + step / 4, TARGET_HZ - band_frequency(nearest + 1) - step / 4)
    results = []
    for offset, wanted in zip(offsets, (nearest, nearest + 1)):
        expected = expected_band(offset)
        closure = await bring_up(dut, {"frequency_offset_hz": offset})
        cycles = await closure.run_until(locked, CALIBRATION_CYCLES)
        band = int(dut.band.value)
        dut._log.info(f"offset {offset / 1e6:+.1f} MHz: band {band}, expected {expected}, "
                      f"locked {cycles is not None}")
        results.append((band, expected, cycles is not None))
        assert expected == wanted
    assert all(band == expected and lock for band, expected, lock in results)
    assert results[0][1] != results[1][1]


@cocotb.test()
async def band_failure(dut):
    """An oscillator that no band brings to 4.0 GHz: band failure flagged and never locked."""
    results = []
    fast = TARGET_HZ - band_frequency(15) + BEYOND_HZ
    slow = TARGET_HZ - band_frequency(0) - BEYOND_HZ
    for offset, end in ((fast, 15), (slow, 0)):
        closure = await bring_up(dut, {"frequency_offset_hz": offset})
        await closure.run_until(lambda c: c.status()["band_done"], CALIBRATION_CYCLES)
        await ClockCycles(dut.ref_in, 500)
        status = closure.status()
        band = int(dut.band.value)
        dut._log.info(f"offset {offset / 1e6:+.0f} MHz: band {band}, status {status}")
        ever_locked = any(row["locked"] or row["cp_enable"] for row in closure.controls)
        results.append(status["band_failure"] and status["band_done"] and band == end and not ever_locked)
    assert all(results)


def slow_offsets():
    """Offsets (Hz) that put the lock on band 12, and then pull the oscillator below the varactor's reach."""
    base = TARGET_HZ - band_frequency(12)
    vmid, vdd = PARAMS["bias"]["vmid_v"], PARAMS["bias"]["vdd_v"]
    reach = max(band_frequency(12, vmid + (vdd - vmid) * k / 20) for k in range(21)) - band_frequency(12)
    return base, -(reach + BEYOND_HZ)


async def slow_oscillator(dut, recalibrate):
    """Lock, then pull the oscillator below the varactor's reach, so the reference leads."""
    base, slow = slow_offsets()
    writes = [("control", 0b111)] if recalibrate else []
    closure = await bring_up(dut, {"frequency_offset_hz": base}, writes=writes)
    assert await closure.run_until(locked, CALIBRATION_CYCLES) is not None, "never locked"
    await ClockCycles(dut.ref_in, 100)
    first_band = int(dut.band.value)
    plant = closure.plant
    plant.overrides["slow_after_s"] = (plant.cycle + 1) * PERIOD
    plant.overrides["slow_offset_hz"] = slow
    start = len(closure.controls)
    loss = await closure.run_until(lambda c: c.status()["loss_seen"], 200)
    dut._log.info(f"locked on band {first_band}, oscillator {-slow / 1e6:.0f} MHz slower: "
                  f"loss of lock seen after {loss} cycles")
    return closure, first_band, loss, start


@cocotb.test()
async def slow_oscillator_loss(dut):
    """Loss of lock without recalibration: flagged, and the band is kept."""
    closure, first_band, loss, start = await slow_oscillator(dut, recalibrate=False)
    await ClockCycles(dut.ref_in, CALIBRATION_CYCLES // 2)
    leads = sum(row.phase_error_s < -0.5e-9 for row in closure.observations[start:])
    dut._log.info(f"band {int(dut.band.value)}, reference leading by over 0.5 ns in {leads} cycles, "
                  f"status {closure.status()}")
    assert loss is not None and loss < 50
    assert leads > 0
    assert int(dut.band.value) == first_band
    assert not any(row["clamp"] for row in closure.controls[start:])
    assert closure.status()["loss_seen"] and not locked(closure)


@cocotb.test()
async def slow_oscillator_recalibration(dut):
    """Loss of lock with recalibration: the band search reruns and the loop locks on a faster band."""
    closure, first_band, loss, start = await slow_oscillator(dut, recalibrate=True)
    assert loss is not None and loss < 50
    relock = await closure.run_until(locked, CALIBRATION_CYCLES)
    band = int(dut.band.value)
    expected = expected_band(sum(slow_offsets()))
    dut._log.info(f"band {first_band} before, {band} after, expected {expected}, relocked after {relock} cycles")
    assert any(row["clamp"] and not row["cp_enable"] for row in closure.controls[start:])
    assert relock is not None and band == expected and band < first_band
    unlocked, error = await hold(closure)
    assert unlocked == 0 and error < PHASE_LIMIT_S


@cocotb.test()
async def register_overrides(dut):
    """Band, Gm and pump codes from the registers, with both searches skipped."""
    band = expected_band()
    gm_code = 0b0111
    writes = [("band", 0x10 | band), ("gm", 0x10 | gm_code), ("pump", 2)]
    closure = await bring_up(dut, writes=writes)
    written = len(closure.controls)
    cycles = await closure.run_until(locked, CALIBRATION_CYCLES)
    await ClockCycles(dut.ref_in, 100)
    codes = await closure.read("codes")
    status = closure.status()
    dut._log.info(f"overrides: locked after {cycles} cycles, codes register 0x{codes:02x}, status {status}")
    after = closure.controls[written:]
    assert cycles is not None
    assert all(row["band"] == band and row["gm_en"] == gm_code and row["icp_code"] == 2 for row in after)
    assert strobes(closure) == 1, "only the pass test may strobe the comparator"
    assert codes == (band << 4) | gm_code
    assert status["gm_lock"] and status["band_done"] and not status["calibration_failure"]
