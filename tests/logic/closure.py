"""pll_ctrl closed around the phase-domain plant in cocotb."""

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge, Timer

PERIOD_PS = 8000
FDIV_HIGH_PS = 2000
WIDE_SET_PS = 1000
REGISTERS = {"control": 0, "band": 1, "gm": 2, "pump": 3, "lock": 4, "status": 5, "codes": 6, "timing": 7}
STATUS_BITS = ["locked", "gm_lock", "calibration_failure", "band_done", "band_failure", "loss_seen",
               "reference_good", "reference_timeout"]


class Closure:
    """Steps the plant once a reference cycle from the logic's outputs, and drives the logic's inputs.

    The plant is stepped at the falling reference edge with the controls that the logic registered
    on the rising edge before, for the cycle that begins at the next rising edge. Its fdiv edges
    lie within that cycle, so they can all be scheduled ahead, and the analog controls reach the
    plant one reference cycle late.
    """

    def __init__(self, dut, plant):
        self.dut = dut
        self.plant = plant
        self.cycle = 0
        self.release_cycle = None
        self.observations = []
        self.controls = []
        self.keep = False
        self.comparator = 0
        self.tasks = []
        self.stopped = False

    # Drive the reference and apply reset
    async def start(self, reset_cycles=4):
        dut = self.dut
        dut.rst_n.value = 0
        dut.fdiv.value = 0
        dut.wide.value = 0
        dut.cmp_out.value = 0
        dut.ref_good.value = 0
        dut.reg_address.value = 0
        dut.reg_write_data.value = 0
        dut.reg_write_enable.value = 0
        self.tasks = [cocotb.start_soon(Clock(dut.ref_in, PERIOD_PS, unit="ps").start()),
                      cocotb.start_soon(self._wide_clear()),
                      cocotb.start_soon(self._cycles())]
        await ClockCycles(dut.ref_in, reset_cycles)
        await FallingEdge(dut.ref_in)
        dut.rst_n.value = 1
        self.release_cycle = self.cycle

    def stop(self):
        """End this closure's clock and plant, so that a case can start a new one."""
        self.stopped = True
        for task in self.tasks:
            if not task.done():
                task.cancel()
        self.tasks = []

    def read_controls(self):
        dut = self.dut
        return {"band": int(dut.band.value), "gm_en": int(dut.gm_en.value), "icp_code": int(dut.icp_code.value),
                "cp_enable": int(dut.cp_enable.value), "clamp": int(dut.clamp.value),
                "amp_enable": int(dut.amp_enable.value), "core_enable": int(dut.core_enable.value),
                "precharge": int(dut.precharge.value), "sel_check": int(dut.sel_check.value),
                "cmp_clk": int(dut.cmp_clk.value), "locked": int(dut.locked.value), "status": int(dut.status.value)}

    # Step the plant once a reference cycle
    async def _cycles(self):
        dut = self.dut
        while True:
            await FallingEdge(dut.ref_in)
            self.cycle += 1
            controls = self.read_controls()
            observation = self.plant.step(
                band=controls["band"], gm_code=controls["gm_en"], icp_code=controls["icp_code"],
                cp_enable=bool(controls["cp_enable"]), clamp=bool(controls["clamp"]),
                amp_enable=bool(controls["amp_enable"]), core_enable=bool(controls["core_enable"]),
                precharge=bool(controls["precharge"]), sel_check=bool(controls["sel_check"]),
                strobe=bool(controls["cmp_clk"]))

            # The comparator's SR latch holds its last decision between strobes
            if controls["cmp_clk"]:
                self.comparator = int(bool(observation.comparator))
            dut.cmp_out.value = self.comparator
            dut.ref_good.value = int(bool(observation.ref_good))

            # Schedule this cycle's fdiv edges and wide flag from the next rising edge
            edges = sorted(float(time) for time in observation.fdiv_edges)
            for index, time in enumerate(edges):
                if not 0.0 <= time < PERIOD_PS * 1e-12:
                    raise ValueError(f"fdiv edge at {time} s is outside the reference cycle")
                delay = PERIOD_PS // 2 + max(1, round(time * 1e12))
                following = edges[index + 1] * 1e12 if index + 1 < len(edges) else None
                high = FDIV_HIGH_PS if following is None else min(FDIV_HIGH_PS, int((following - time * 1e12) / 2))
                cocotb.start_soon(self._fdiv_pulse(delay, max(1, high)))
            if observation.wide:
                cocotb.start_soon(self._wide_set(PERIOD_PS // 2 + WIDE_SET_PS))

            if self.keep:
                self.controls.append(controls)
                self.observations.append(observation)
            self.last_controls = controls
            self.last_observation = observation

    async def _fdiv_pulse(self, delay, high):
        await Timer(delay, unit="ps")
        if self.stopped:
            return
        self.dut.fdiv.value = 1
        await Timer(high, unit="ps")
        self.dut.fdiv.value = 0

    # Model the PFD's set-dominant sticky latch
    async def _wide_set(self, delay):
        await Timer(delay, unit="ps")
        if not self.stopped:
            self.dut.wide.value = 1

    async def _wide_clear(self):
        while True:
            await RisingEdge(self.dut.wide_clear)
            self.dut.wide.value = 0

    # Register port
    async def write(self, name, value):
        dut = self.dut
        await FallingEdge(dut.ref_in)
        dut.reg_address.value = REGISTERS[name]
        dut.reg_write_data.value = value
        dut.reg_write_enable.value = 1
        await FallingEdge(dut.ref_in)
        dut.reg_write_enable.value = 0

    async def read(self, name):
        dut = self.dut
        await FallingEdge(dut.ref_in)
        dut.reg_address.value = REGISTERS[name]
        await RisingEdge(dut.ref_in)
        await FallingEdge(dut.ref_in)
        return int(dut.reg_read_data.value)

    def status(self):
        word = int(self.dut.status.value)
        return {name: (word >> bit) & 1 for bit, name in enumerate(STATUS_BITS)}

    async def run_until(self, condition, limit):
        """Run until condition(closure) holds at a falling edge, for at most limit cycles; return the cycles run."""
        for count in range(limit):
            await FallingEdge(self.dut.ref_in)
            if condition(self):
                return count
        return None

    def since_release_us(self):
        return (self.cycle - self.release_cycle) * PERIOD_PS * 1e-6


RUNNING = []


async def bring_up(dut, plant, timing=None, writes=()):
    """Stop any earlier closure, reset the logic around plant, and write the registers during the reference wait."""
    while RUNNING:
        RUNNING.pop().stop()
    await Timer(2 * PERIOD_PS, unit="ps")
    closure = Closure(dut, plant)
    RUNNING.append(closure)
    closure.keep = True
    await closure.start()

    # Wait out the logic's two-flip-flop reset release, which would swallow an earlier write
    await ClockCycles(dut.ref_in, 3)
    if timing is not None:
        writes = [("timing", timing), *writes]
    for name, value in writes:
        await closure.write(name, value)
        readback = await closure.read(name)
        if readback != value:
            raise AssertionError(f"register {name} reads 0x{readback:x} after writing 0x{value:x}")
    return closure


def locked(closure):
    return int(closure.dut.locked.value) == 1
