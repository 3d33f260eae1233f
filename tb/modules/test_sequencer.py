"""sequencer: step order, deser_reset, watchdogs and flags."""
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge

IDLE, BIAS, ACQUISITION, LOCK, SEARCH, DONE, FAILED = range(7)
BIAS_CYCLES = 256
INPUTS = ("start", "use_profile", "acquisition_done", "acquisition_failed", "lock_done", "lock_failed", "probing",
          "search_done")
PULSES = ("abort", "acquisition_start", "lock_start", "search_start", "profile_load", "profile_save")


class Recorder:
    def __init__(self, dut):
        self.dut = dut
        self.cycle = 0
        self.events = []

    async def run(self):
        while True:
            await RisingEdge(self.dut.clk)
            await ReadOnly()
            self.cycle += 1
            for name in PULSES:
                if getattr(self.dut, name).value:
                    self.events.append((self.cycle, name))

    def first(self, name):
        return next(cycle for cycle, event in self.events if event == name)


async def begin(dut, use_profile=0):
    for name in INPUTS:
        getattr(dut, name).value = 0
    dut.rst_n.value = 0
    Clock(dut.clk, 8, unit="ns").start()
    await ClockCycles(dut.clk, 2)
    await ReadOnly()
    assert int(dut.deser_reset.value) == 1, "deser_reset must be high in reset"
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    recorder = Recorder(dut)
    cocotb.start_soon(recorder.run())
    await ClockCycles(dut.clk, 2)
    await FallingEdge(dut.clk)
    dut.use_profile.value = use_profile
    await pulse(dut, "start")
    return recorder


async def pulse(dut, name):
    getattr(dut, name).value = 1
    await FallingEdge(dut.clk)
    getattr(dut, name).value = 0


async def wait_pulse(dut, name, limit):
    for _ in range(limit):
        await RisingEdge(dut.clk)
        await ReadOnly()
        if getattr(dut, name).value:
            await FallingEdge(dut.clk)
            return
    raise AssertionError(f"no {name} within {limit} cycles")


def flags(dut):
    return {name: int(getattr(dut, name).value) for name in ("done", "timeout", "cal_fail", "locked", "step", "timeout_step")}


@cocotb.test()
async def full_training_sequence(dut):
    recorder = await begin(dut)
    assert int(dut.step.value) == BIAS and int(dut.deser_reset.value) == 1
    await wait_pulse(dut, "acquisition_start", BIAS_CYCLES + 4)
    assert int(dut.deser_reset.value) == 0 and int(dut.step.value) == ACQUISITION
    assert BIAS_CYCLES <= recorder.first("acquisition_start") - recorder.first("abort") <= BIAS_CYCLES + 2
    await ClockCycles(dut.clk, 100)
    await FallingEdge(dut.clk)
    await pulse(dut, "acquisition_done")
    assert recorder.events[-1] == (recorder.cycle, "lock_start"), recorder.events[-3:]
    await ClockCycles(dut.clk, 50)
    await FallingEdge(dut.clk)
    await pulse(dut, "lock_done")
    await FallingEdge(dut.clk)
    assert recorder.events[-1] == (recorder.cycle, "search_start"), recorder.events[-3:]
    assert flags(dut)["locked"] == 1 and int(dut.step.value) == SEARCH
    assert int(dut.acquisition_cycles.value) in range(150, 160)
    await pulse(dut, "search_done")
    assert recorder.events[-1] == (recorder.cycle, "profile_save"), recorder.events[-3:]
    assert flags(dut) == {"done": 1, "timeout": 0, "cal_fail": 0, "locked": 1, "step": DONE, "timeout_step": 0}


@cocotb.test()
async def profile_start_skips_the_search(dut):
    recorder = await begin(dut, use_profile=1)
    await wait_pulse(dut, "acquisition_start", BIAS_CYCLES + 4)
    assert recorder.first("profile_load") == recorder.first("abort")
    await pulse(dut, "acquisition_done")
    assert recorder.events[-1] == (recorder.cycle, "lock_start"), recorder.events[-3:]
    await pulse(dut, "lock_done")
    await ClockCycles(dut.clk, 3)
    assert flags(dut)["done"] == 1 and int(dut.step.value) == DONE
    names = [event for _, event in recorder.events]
    assert "search_start" not in names and "profile_save" not in names


@cocotb.test()
async def calibration_failure_is_its_own_flag(dut):
    await begin(dut)
    await wait_pulse(dut, "acquisition_start", BIAS_CYCLES + 4)
    await pulse(dut, "acquisition_failed")
    await ClockCycles(dut.clk, 2)
    assert flags(dut) == {"done": 0, "timeout": 0, "cal_fail": 1, "locked": 0, "step": FAILED, "timeout_step": 0}


@cocotb.test()
async def lock_failure_times_out_in_step_three(dut):
    await begin(dut)
    await wait_pulse(dut, "acquisition_start", BIAS_CYCLES + 4)
    await pulse(dut, "acquisition_done")
    await ClockCycles(dut.clk, 20)
    await FallingEdge(dut.clk)
    await pulse(dut, "lock_failed")
    await ClockCycles(dut.clk, 2)
    assert flags(dut) == {"done": 0, "timeout": 1, "cal_fail": 0, "locked": 0, "step": FAILED, "timeout_step": LOCK}


@cocotb.test()
async def acquisition_watchdog(dut):
    recorder = await begin(dut)
    await wait_pulse(dut, "acquisition_start", BIAS_CYCLES + 4)
    began = recorder.cycle
    await ClockCycles(dut.clk, 8190)
    assert flags(dut)["timeout"] == 0
    await ClockCycles(dut.clk, 4)
    assert flags(dut)["timeout"] == 1 and flags(dut)["timeout_step"] == ACQUISITION
    assert recorder.events[-1][1] == "abort" and recorder.events[-1][0] - began in range(8190, 8194)


@cocotb.test()
async def restart_clears_the_flags(dut):
    await begin(dut)
    await wait_pulse(dut, "acquisition_start", BIAS_CYCLES + 4)
    await pulse(dut, "acquisition_failed")
    await ClockCycles(dut.clk, 2)
    await FallingEdge(dut.clk)
    await pulse(dut, "start")
    await ClockCycles(dut.clk, 1)
    assert flags(dut) == {"done": 0, "timeout": 0, "cal_fail": 0, "locked": 0, "step": BIAS, "timeout_step": 0}
    assert int(dut.deser_reset.value) == 1


@cocotb.test()
async def search_waits_for_the_probe(dut):
    recorder = await begin(dut)
    await wait_pulse(dut, "acquisition_start", BIAS_CYCLES + 4)
    await pulse(dut, "acquisition_done")
    dut.probing.value = 1
    await pulse(dut, "lock_done")
    await ClockCycles(dut.clk, 300)
    await FallingEdge(dut.clk)
    assert flags(dut)["locked"] == 1 and int(dut.step.value) == LOCK
    assert "search_start" not in [event for _, event in recorder.events]
    dut.probing.value = 0
    await ClockCycles(dut.clk, 2)
    await FallingEdge(dut.clk)
    assert int(dut.step.value) == SEARCH
    assert [event for _, event in recorder.events].count("search_start") == 1
