"""Sequencer unit tests."""

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge

# The sequencer's core-start and hand-over waits
CORE_START_CYCLES = 42
HANDOVER_CYCLES = 100

OUTPUTS = ["precharge", "core_enable", "amp_enable", "sel_check", "cmp_clk", "clamp", "cp_enable",
           "detector_run", "gm_clear", "gm_run", "band_clear", "band_run", "gm_lock", "calibration_failure",
           "band_complete", "band_failed", "loss_seen", "reference_timeout"]


class Stubs:
    """Searches that finish after a fixed time, a comparator and a lock detector."""

    def __init__(self, dut, above=1, band_failure=0, gm_cycles=20, band_cycles=30):
        self.dut = dut
        self.above = above
        self.band_failure = band_failure
        self.gm_cycles = gm_cycles
        self.band_cycles = band_cycles
        self.loss = 0
        self.trace = []

    async def run(self):
        gm_time = band_time = 0
        while True:
            await FallingEdge(self.dut.ref_clk)
            row = {name: int(getattr(self.dut, name).value) for name in OUTPUTS}
            self.trace.append(row)
            gm_time = gm_time + 1 if row["gm_run"] else 0
            band_time = band_time + 1 if row["band_run"] else 0
            self.dut.gm_strobe.value = int(row["gm_run"] and gm_time % 10 == 5)
            self.dut.gm_done.value = int(gm_time >= self.gm_cycles)
            self.dut.band_done.value = int(band_time >= self.band_cycles)
            self.dut.band_failure.value = self.band_failure if band_time >= self.band_cycles else 0
            self.dut.above.value = self.above
            self.dut.loss_of_lock.value = self.loss if row["detector_run"] else 0

    def first(self, name, value=1, start=0):
        for index in range(start, len(self.trace)):
            if self.trace[index][name] == value:
                return index
        return None

    def ever(self, name, value=1):
        return any(row[name] == value for row in self.trace)


async def start(dut, stubs, good_after=50, bias_wait=2, recalibrate=0, auto=1, band_override=0, gm_override=0):
    cocotb.start_soon(Clock(dut.ref_clk, 8, unit="ns").start())
    dut.reset_n.value = 0
    dut.enable.value = 1
    dut.auto_calibration.value = auto
    dut.recalibrate.value = recalibrate
    dut.band_override.value = band_override
    dut.gm_override.value = gm_override
    dut.bias_wait.value = bias_wait
    dut.detector_wait.value = 8
    dut.reference_good.value = 0
    for name in ("above", "gm_strobe", "gm_done", "band_done", "band_failure", "loss_of_lock"):
        getattr(dut, name).value = 0
    await ClockCycles(dut.ref_clk, 2)
    dut.reset_n.value = 1
    cocotb.start_soon(stubs.run())
    if good_after is not None:
        await ClockCycles(dut.ref_clk, good_after)
        dut.reference_good.value = 1


@cocotb.test()
async def calibration_in_order(dut):
    stubs = Stubs(dut)
    await start(dut, stubs)
    await ClockCycles(dut.ref_clk, 400)
    trace = stubs.trace

    # Core off and gates precharged through the bias wait
    core_on = stubs.first("core_enable")
    dut._log.info(f"core enabled at cycle {core_on}")
    assert 50 + 32 <= core_on <= 50 + 32 + 4
    assert all(row["precharge"] == 1 for row in trace[:core_on])
    assert trace[core_on]["precharge"] == 0

    # Gm search with the amplifier off, the clamp on and the pump off
    gm_start = stubs.first("gm_run")
    dut._log.info(f"Gm search from cycle {gm_start}, {gm_start - core_on} cycles after the core start")
    assert gm_start - core_on == CORE_START_CYCLES - 1
    gm_end = stubs.first("gm_run", 0, gm_start)
    assert all(row["amp_enable"] == 0 and row["clamp"] == 1 and row["cp_enable"] == 0
               for row in trace[gm_start:gm_end])
    strobes = sum(row["cmp_clk"] for row in trace[gm_start:gm_end + 2])
    assert strobes == 2

    # Hand-over, then the check after the hand-over wait
    amp_on = stubs.first("amp_enable")
    check = stubs.first("sel_check")
    dut._log.info(f"amplifier enabled at {amp_on}, check tap selected at {check}")
    assert check - amp_on == HANDOVER_CYCLES
    check_end = stubs.first("sel_check", 0, check)
    assert sum(row["cmp_clk"] for row in trace[check:check_end]) == 1

    # Band search with the clamp on, then the loop closes
    band_start = stubs.first("band_run")
    lock = stubs.first("cp_enable")
    assert band_start >= check_end - 1 and lock > band_start
    assert all(row["clamp"] == 1 for row in trace[:lock])
    assert trace[lock]["clamp"] == 0 and trace[lock]["detector_run"] == 1
    assert trace[-1]["gm_lock"] == 1 and trace[-1]["band_complete"] == 1
    assert trace[-1]["calibration_failure"] == 0 and trace[-1]["reference_timeout"] == 0


@cocotb.test()
async def reference_timeout(dut):
    stubs = Stubs(dut)
    await start(dut, stubs, good_after=None)
    await ClockCycles(dut.ref_clk, 8192 + 20)
    flagged = stubs.first("reference_timeout")
    dut._log.info(f"reference timeout flagged at cycle {flagged}")
    assert flagged is not None and 8190 <= flagged <= 8200
    assert not stubs.ever("core_enable") and not stubs.ever("gm_run")


@cocotb.test()
async def check_failure_halts(dut):
    stubs = Stubs(dut, above=0)
    await start(dut, stubs)
    await ClockCycles(dut.ref_clk, 400)
    assert stubs.trace[-1]["calibration_failure"] == 1
    assert not stubs.ever("band_run") and not stubs.ever("cp_enable")


@cocotb.test()
async def band_failure_halts(dut):
    stubs = Stubs(dut, band_failure=1)
    await start(dut, stubs)
    await ClockCycles(dut.ref_clk, 400)
    assert stubs.trace[-1]["band_failed"] == 1 and stubs.trace[-1]["band_complete"] == 1
    assert not stubs.ever("cp_enable")


@cocotb.test()
async def loss_without_recalibration(dut):
    stubs = Stubs(dut)
    await start(dut, stubs)
    await ClockCycles(dut.ref_clk, 400)
    stubs.loss = 1
    await ClockCycles(dut.ref_clk, 50)
    assert stubs.trace[-1]["loss_seen"] == 1 and stubs.trace[-1]["cp_enable"] == 1
    assert sum(row["band_run"] and not previous["band_run"]
               for previous, row in zip(stubs.trace, stubs.trace[1:])) == 1


@cocotb.test()
async def loss_with_recalibration(dut):
    stubs = Stubs(dut)
    await start(dut, stubs, recalibrate=1)
    await ClockCycles(dut.ref_clk, 400)
    stubs.loss = 1
    await ClockCycles(dut.ref_clk, 5)
    stubs.loss = 0
    await ClockCycles(dut.ref_clk, 100)
    starts = [index for index in range(1, len(stubs.trace))
              if stubs.trace[index]["band_run"] and not stubs.trace[index - 1]["band_run"]]
    dut._log.info(f"band search started at cycles {starts}")
    assert len(starts) == 2
    assert all(row["clamp"] == 1 and row["cp_enable"] == 0 for row in stubs.trace[starts[1] + 1:starts[1] + 30])
    assert stubs.trace[-1]["loss_seen"] == 1 and stubs.trace[-1]["cp_enable"] == 1


@cocotb.test()
async def overrides_skip_searches(dut):
    stubs = Stubs(dut)
    await start(dut, stubs, band_override=1, gm_override=1)
    await ClockCycles(dut.ref_clk, 400)
    assert not stubs.ever("gm_run") and not stubs.ever("band_run")
    assert not stubs.ever("gm_clear") and not stubs.ever("band_clear")
    assert stubs.ever("sel_check") and stubs.trace[-1]["cp_enable"] == 1
    assert stubs.trace[-1]["gm_lock"] == 1 and stubs.trace[-1]["band_complete"] == 1


@cocotb.test()
async def manual_mode_skips_searches(dut):
    stubs = Stubs(dut)
    await start(dut, stubs, auto=0)
    await ClockCycles(dut.ref_clk, 400)
    assert not stubs.ever("gm_run") and not stubs.ever("band_run")
    assert stubs.trace[-1]["cp_enable"] == 1


@cocotb.test()
async def disable_returns_to_start(dut):
    stubs = Stubs(dut)
    await start(dut, stubs)
    await ClockCycles(dut.ref_clk, 400)
    dut.enable.value = 0
    await ClockCycles(dut.ref_clk, 5)
    row = stubs.trace[-1]
    assert row["precharge"] == 1 and row["core_enable"] == 0 and row["cp_enable"] == 0 and row["clamp"] == 1
    assert row["amp_enable"] == 0
    dut.enable.value = 1
    await ClockCycles(dut.ref_clk, 400)
    assert stubs.trace[-1]["cp_enable"] == 1
