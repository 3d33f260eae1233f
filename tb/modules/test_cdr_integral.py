"""cdr_integral: sign of the fine steps, threshold, fast steps, freeze and enable."""
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, ReadOnly, RisingEdge, Timer

THRESHOLD = 16
FAST_THRESHOLD = 2


async def reset(dut):
    dut.enable.value = 0
    dut.freeze.value = 0
    dut.fast.value = 0
    dut.early.value = 0
    dut.late.value = 0
    dut.rst_n.value = 0
    Clock(dut.clk, 8, unit="ns").start()
    await ClockCycles(dut.clk, 3)
    dut.rst_n.value = 1
    await ClockCycles(dut.clk, 2)


async def drive(dut, cycles, early, late, freeze=0, enable=1):
    """Hold the inputs for some cycles and return the up and down pulse counts."""
    dut.early.value = early
    dut.late.value = late
    dut.freeze.value = freeze
    dut.enable.value = enable
    up = down = 0
    for _ in range(cycles):
        await RisingEdge(dut.clk)
        await ReadOnly()
        up += int(dut.fine_up.value)
        down += int(dut.fine_down.value)
    await Timer(1, unit="ns")
    return up, down


@cocotb.test()
async def late_raises_and_early_lowers(dut):
    await reset(dut)
    assert await drive(dut, 10 * THRESHOLD, early=0, late=1) == (10, 0)
    await drive(dut, 4, 0, 0, enable=0)
    assert await drive(dut, 10 * THRESHOLD, early=1, late=0) == (0, 10)


@cocotb.test()
async def both_or_neither_hold(dut):
    await reset(dut)
    assert await drive(dut, 200, early=1, late=1) == (0, 0)
    assert await drive(dut, 200, early=0, late=0) == (0, 0)


@cocotb.test()
async def threshold_is_exact(dut):
    """One sample short of the threshold gives no step, the next one gives it."""
    await reset(dut)
    assert await drive(dut, THRESHOLD - 1, early=0, late=1) == (0, 0)
    assert await drive(dut, 5, 0, 0) == (0, 0)
    assert await drive(dut, 1, early=0, late=1) == (1, 0)
    assert await drive(dut, THRESHOLD - 1, early=1, late=0) == (0, 0)
    assert await drive(dut, 1, early=1, late=0) == (0, 1)


@cocotb.test()
async def freeze_holds_the_accumulator(dut):
    await reset(dut)
    assert await drive(dut, 10, early=0, late=1) == (0, 0)
    assert await drive(dut, 300, early=1, late=0, freeze=1) == (0, 0)
    # the ten late samples from before the freeze still count
    assert await drive(dut, THRESHOLD - 10 - 1, early=0, late=1) == (0, 0)
    assert await drive(dut, 1, early=0, late=1) == (1, 0)


@cocotb.test()
async def disable_clears_the_accumulator(dut):
    await reset(dut)
    await drive(dut, 10, early=0, late=1)
    await drive(dut, 2, 0, 0, enable=0)
    assert await drive(dut, THRESHOLD - 1, early=0, late=1) == (0, 0)
    assert await drive(dut, 1, early=0, late=1) == (1, 0)


@cocotb.test()
async def fast_steps_after_a_hop(dut):
    await reset(dut)
    dut.fast.value = 1
    assert await drive(dut, 10 * FAST_THRESHOLD, early=0, late=1) == (10, 0)
    assert await drive(dut, 10 * FAST_THRESHOLD, early=1, late=0) == (0, 10)
    dut.fast.value = 0
    assert await drive(dut, THRESHOLD - 1, early=0, late=1) == (0, 0)
    assert await drive(dut, 1, early=0, late=1) == (1, 0)
