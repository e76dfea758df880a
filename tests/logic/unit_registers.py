"""Register block unit tests."""

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge

RESET_VALUES = {0: 0x0003, 1: 0x0008, 2: 0x0000, 3: 0x0001, 4: 0x1210, 7: 0x03F8}


async def start(dut):
    cocotb.start_soon(Clock(dut.ref_clk, 8, unit="ns").start())
    dut.reset_n.value = 0
    dut.address.value = 0
    dut.write_data.value = 0
    dut.write_enable.value = 0
    dut.status.value = 0xA5
    dut.band.value = 0xC
    dut.gm_en.value = 0x3
    await ClockCycles(dut.ref_clk, 2)
    dut.reset_n.value = 1
    await ClockCycles(dut.ref_clk, 1)


async def write(dut, address, data):
    await FallingEdge(dut.ref_clk)
    dut.address.value = address
    dut.write_data.value = data
    dut.write_enable.value = 1
    await FallingEdge(dut.ref_clk)
    dut.write_enable.value = 0


async def read(dut, address):
    await FallingEdge(dut.ref_clk)
    dut.address.value = address
    await RisingEdge(dut.ref_clk)
    await FallingEdge(dut.ref_clk)
    return int(dut.read_data.value)


@cocotb.test()
async def reset_values(dut):
    await start(dut)
    for address, value in RESET_VALUES.items():
        read_value = await read(dut, address)
        dut._log.info(f"register {address} = 0x{read_value:04x}")
        assert read_value == value
    assert int(dut.enable.value) == 1 and int(dut.auto_calibration.value) == 1
    assert int(dut.recalibrate.value) == 0 and int(dut.icp_code.value) == 1
    assert int(dut.bias_wait.value) == 63 and int(dut.detector_wait.value) == 8


@cocotb.test()
async def fields_follow_writes(dut):
    await start(dut)
    await write(dut, 0, 0x0005)
    await write(dut, 1, 0x0013)
    await write(dut, 2, 0x0017)
    await write(dut, 3, 0x0002)
    await write(dut, 7, 0x0123)
    assert int(dut.enable.value) == 1 and int(dut.auto_calibration.value) == 0 and int(dut.recalibrate.value) == 1
    assert int(dut.band_override.value) == 1 and int(dut.band_override_code.value) == 3
    assert int(dut.gm_override.value) == 1 and int(dut.gm_override_code.value) == 7
    assert int(dut.icp_code.value) == 2
    assert int(dut.bias_wait.value) == 0x12 and int(dut.detector_wait.value) == 3
    for address, value in {0: 0x5, 1: 0x13, 2: 0x17, 3: 0x2, 7: 0x123}.items():
        assert await read(dut, address) == value


@cocotb.test()
async def status_and_codes_are_read_only(dut):
    await start(dut)
    for address in (4, 5, 6):
        await write(dut, address, 0xFFFF)
    assert await read(dut, 4) == RESET_VALUES[4]
    assert await read(dut, 5) == 0xA5
    assert await read(dut, 6) == 0xC3
    assert int(dut.enable.value) == 1 and int(dut.icp_code.value) == 1
