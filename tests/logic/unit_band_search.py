"""Band search unit tests."""

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge, Timer

REFERENCE_PS = 8000


class Oscillator:
    """Divided oscillator whose frequency follows the band code: f = top - band * step (GHz)."""

    def __init__(self, dut, top_ghz, step_ghz, phase_ps=1234):
        self.dut = dut
        self.top = top_ghz
        self.step = step_ghz
        self.phase = phase_ps

    def frequency(self, band):
        return self.top - band * self.step

    async def run(self):
        if self.phase:
            await Timer(self.phase, unit="ps")
        while True:
            period = round(REFERENCE_PS * 4.0 / self.frequency(int(self.dut.band.value)))
            self.dut.fdiv.value = 1
            await Timer(period // 2, unit="ps")
            self.dut.fdiv.value = 0
            await Timer(period - period // 2, unit="ps")

    def nearest(self):
        return min(range(16), key=lambda band: abs(self.frequency(band) - 4.0))


async def start(dut, oscillator):
    cocotb.start_soon(Clock(dut.ref_clk, REFERENCE_PS, unit="ps").start())
    dut.fdiv.value = 0
    dut.rst_n.value = 0
    dut.reset_n.value = 0
    dut.clear.value = 0
    dut.run.value = 0
    dut.detector_run.value = 0
    dut.wide.value = 0
    await ClockCycles(dut.ref_clk, 3)
    dut.rst_n.value = 1
    dut.reset_n.value = 1
    cocotb.start_soon(oscillator.run())
    await ClockCycles(dut.ref_clk, 2)


async def search(dut, limit=2000):
    """Run one search and return the band, the failure flag and the bands tried."""
    tried = []
    dut.clear.value = 1
    await RisingEdge(dut.ref_clk)
    dut.clear.value = 0
    dut.run.value = 1
    for _ in range(limit):
        await FallingEdge(dut.ref_clk)
        band = int(dut.band.value)
        if not tried or tried[-1] != band:
            tried.append(band)
        if int(dut.done.value):
            dut.run.value = 0
            return band, int(dut.failure.value), tried
    raise AssertionError(f"no done within {limit} cycles")


async def check(dut, top, step, expect_failure=0, expect_band=None):
    oscillator = Oscillator(dut, top, step)
    await start(dut, oscillator)
    band, failure, tried = await search(dut)
    expected = oscillator.nearest() if expect_band is None else expect_band
    dut._log.info(f"f = {top} - {step} * band GHz: bands tried {tried}, chose {band} "
                  f"({oscillator.frequency(band):.3f} GHz), failure {failure}, expected {expected}")
    assert tried[0] == 8
    assert band == expected
    assert failure == expect_failure


@cocotb.test()
async def nearer_band_below(dut):
    # Band 7 gives 4.04 GHz and band 8 3.98 GHz
    await check(dut, 4.46, 0.06)


@cocotb.test()
async def nearer_band_above(dut):
    # Band 7 gives 4.01 GHz and band 8 3.95 GHz
    await check(dut, 4.43, 0.06)


@cocotb.test()
async def lowest_code_covers(dut):
    await check(dut, 4.02, 0.06)


@cocotb.test()
async def highest_code_covers(dut):
    await check(dut, 4.9, 0.06)


@cocotb.test()
async def every_band_too_slow(dut):
    await check(dut, 3.85, 0.05, expect_failure=1, expect_band=0)


@cocotb.test()
async def every_band_too_fast(dut):
    await check(dut, 5.2, 0.05, expect_failure=1, expect_band=15)


@cocotb.test()
async def lock_detector_held_until_run(dut):
    # fdiv on the reference's rising edge at exactly 4.0 GHz / 32
    oscillator = Oscillator(dut, 4.0, 0.0, phase_ps=0)
    await start(dut, oscillator)
    await ClockCycles(dut.ref_clk, 40)
    assert int(dut.locked.value) == 0 and int(dut.wide_clear.value) == 0
    dut.detector_run.value = 1
    for cycle in range(40):
        await RisingEdge(dut.ref_clk)
        if int(dut.locked.value):
            break
    dut._log.info(f"locked {cycle} cycles after detector_run")
    assert int(dut.locked.value) == 1 and 16 <= cycle <= 24
