"""Gm search unit tests."""

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge

THERMOMETER = [0b0000, 0b0001, 0b0011, 0b0111, 0b1111]


async def start(dut, detector_wait=8):
    cocotb.start_soon(Clock(dut.ref_clk, 8, unit="ns").start())
    dut.reset_n.value = 0
    dut.clear.value = 0
    dut.run.value = 0
    dut.above.value = 0
    dut.detector_wait.value = detector_wait
    await ClockCycles(dut.ref_clk, 3)
    dut.reset_n.value = 1
    await ClockCycles(dut.ref_clk, 2)


async def search(dut, cells_needed, limit=400):
    """Run one search against a comparator that reads above once enough cells are on."""
    strobes, first_strobe = 0, None
    dut.clear.value = 1
    await RisingEdge(dut.ref_clk)
    dut.clear.value = 0
    dut.run.value = 1
    for cycle in range(limit):
        await FallingEdge(dut.ref_clk)
        code = int(dut.gm_en.value)
        assert code in THERMOMETER, f"gm_en {code:04b} is not a thermometer code"
        dut.above.value = int(THERMOMETER.index(code) >= cells_needed)
        if int(dut.strobe.value):
            strobes += 1
            first_strobe = cycle if first_strobe is None else first_strobe
        if int(dut.done.value):
            dut.run.value = 0
            return code, strobes, first_strobe
    raise AssertionError(f"no done within {limit} cycles")


@cocotb.test()
async def stops_on_first_cell_above(dut):
    await start(dut)
    for needed in range(5):
        code, strobes, _ = await search(dut, needed)
        dut._log.info(f"{needed} cells needed: gm_en {code:04b}, {strobes} strobes")
        assert code == THERMOMETER[needed]
        assert strobes == min(needed + 1, 4)


@cocotb.test()
async def stops_with_every_cell_on(dut):
    await start(dut)
    code, strobes, _ = await search(dut, 9)
    assert code == 0b1111 and strobes == 4


@cocotb.test()
async def waits_for_the_detector(dut):
    # The first strobe moves by exactly the change of the wait
    await start(dut, detector_wait=2)
    _, _, short = await search(dut, 0)
    dut.detector_wait.value = 12
    await ClockCycles(dut.ref_clk, 2)
    _, _, long = await search(dut, 0)
    dut._log.info(f"first strobe after {short} and {long} cycles")
    assert long - short == 10


@cocotb.test()
async def clear_returns_to_no_cells(dut):
    await start(dut)
    await search(dut, 3)
    assert int(dut.gm_en.value) == 0b0111
    dut.clear.value = 1
    await RisingEdge(dut.ref_clk)
    await FallingEdge(dut.ref_clk)
    assert int(dut.gm_en.value) == 0 and int(dut.done.value) == 0
