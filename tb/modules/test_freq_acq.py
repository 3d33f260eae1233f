"""freq_acq against a behavioural ring that drives clk_250 at the codes' frequency."""
import math

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

TARGET_HZ = 8e9
DIVIDE = 32
# frequency acquisition must leave room for lock inside 50 us
CYCLE_LIMIT = 4000


class Ring:
    """Geometric bands in two ranges, with a linear fine code around 32."""

    def __init__(self, base_hz, band_ratio=1.025, fine_step=0.001):
        self.base_hz = base_hz
        self.band_ratio = band_ratio
        self.fine_step = fine_step

    def hz(self, ring_range, band, fine):
        return self.base_hz[ring_range] * self.band_ratio ** band * (1 + self.fine_step * (fine - 32))


def base_for(band, error, band_ratio=1.025):
    """Range base that puts this band, at fine 32, at the target times (1 + error)."""
    return TARGET_HZ * (1 + error) / band_ratio ** band


def overlap_ring(bottom_hz, top_over_bottom):
    """Range 1's band 0 at fine 32 runs at bottom_hz, and range 0's band 31 at fine 63 at
    top_over_bottom times that."""
    ring = Ring((1.0, bottom_hz))
    ring.base_hz = (bottom_hz * top_over_bottom / ring.hz(0, 31, 63), bottom_hz)
    return ring


async def drive_ring(dut, ring):
    level = 0
    edge_ps = get_sim_time(unit="ps")
    while True:
        codes = (dut.ring_range.value, dut.band.value, dut.fine.value)
        if all(code.is_resolvable for code in codes):
            hz = ring.hz(*(int(code) for code in codes))
        else:
            hz = TARGET_HZ
        edge_ps += DIVIDE / 2 / hz * 1e12
        dut.clk_250.value = level
        level ^= 1
        await Timer(max(1, round(edge_ps - get_sim_time(unit="ps"))), unit="ps")


async def acquire(dut, ring):
    """Run one acquisition; returns (outcome, range, band, fine, cycles)."""
    dut.start.value = 0
    dut.abort.value = 0
    dut.rst_n.value = 0
    dut.rst_250_n.value = 0
    Clock(dut.clk, 8, unit="ns").start()
    cocotb.start_soon(drive_ring(dut, ring))
    await ClockCycles(dut.clk, 4)
    dut.rst_n.value = 1
    dut.rst_250_n.value = 1
    await ClockCycles(dut.clk, 4)
    await FallingEdge(dut.clk)
    dut.start.value = 1
    await FallingEdge(dut.clk)
    dut.start.value = 0
    for cycle in range(1, 2 * CYCLE_LIMIT):
        await RisingEdge(dut.clk)
        await ReadOnly()
        if dut.done.value or dut.cal_fail.value:
            outcome = "done" if dut.done.value else "cal_fail"
            return outcome, int(dut.ring_range.value), int(dut.band.value), int(dut.fine.value), cycle
    return "hung", None, None, None, cycle


def nearest_band(ring, ring_range):
    errors = [abs(ring.hz(ring_range, band, 32) / TARGET_HZ - 1) for band in range(32)]
    return min(range(32), key=errors.__getitem__)


def check_locked_on(ring, result, expected_range, expected_band):
    outcome, ring_range, band, fine, cycles = result
    assert outcome == "done", result
    assert (ring_range, band) == (expected_range, expected_band), result
    assert 8 <= fine <= 55, result
    error = ring.hz(ring_range, band, fine) / TARGET_HZ - 1
    # one count in a 500-cycle window plus one fine step
    assert abs(error) <= 0.0021, (result, error)
    assert cycles <= CYCLE_LIMIT, result


@cocotb.test()
async def target_in_the_slow_range(dut):
    ring = Ring((5.3e9, 8.5e9))
    result = await acquire(dut, ring)
    check_locked_on(ring, result, 0, nearest_band(ring, 0))
    assert result[2] == 17


@cocotb.test()
async def target_in_both_ranges_takes_range_one(dut):
    """Range 0's band 17 and range 1's band 8 both reach the target, and range 1 is taken."""
    ring = Ring((5.3e9, 6.5e9))
    assert ring.hz(0, 31, 32) > TARGET_HZ
    result = await acquire(dut, ring)
    check_locked_on(ring, result, 1, nearest_band(ring, 1))
    assert result[2] == 8


@cocotb.test()
async def target_in_the_fast_range(dut):
    ring = Ring((3.6e9, 5.0e9))
    assert ring.hz(0, 31, 32) < TARGET_HZ
    result = await acquire(dut, ring)
    check_locked_on(ring, result, 1, nearest_band(ring, 1))
    assert result[2] == 19


@cocotb.test()
async def band_just_above_the_target_is_nearest(dut):
    """Band 12 reads 0.4 % fast and is rejected by the search, band 11 is 2 % slow."""
    ring = Ring((base_for(12, +0.004), 9e9))
    result = await acquire(dut, ring)
    check_locked_on(ring, result, 0, 12)
    assert result[3] < 32, result


@cocotb.test()
async def band_just_below_the_target_is_kept(dut):
    ring = Ring((base_for(12, -0.0015), 9e9))
    result = await acquire(dut, ring)
    check_locked_on(ring, result, 0, 12)
    assert result[3] >= 32, result


@cocotb.test()
async def reference_above_every_band(dut):
    ring = Ring((3.0e9, 3.5e9))
    assert ring.hz(1, 31, 63) < TARGET_HZ
    outcome, *_ , cycles = await acquire(dut, ring)
    assert outcome == "cal_fail" and cycles <= CYCLE_LIMIT


@cocotb.test()
async def reference_below_every_band(dut):
    ring = Ring((8.5e9, 9.5e9))
    outcome, *_ = await acquire(dut, ring)
    assert outcome == "cal_fail"


@cocotb.test()
async def fine_range_too_short_to_reach(dut):
    """Target midway between two bands, with a fine range of only 0.6 %."""
    ring = Ring((base_for(16, -(math.sqrt(1.025) - 1) / 1.0), 9e9), fine_step=0.0001)
    outcome, ring_range, band, fine, _ = await acquire(dut, ring)
    assert outcome == "cal_fail", (outcome, band, fine)
    assert fine < 8 or fine > 55


@cocotb.test()
async def range_one_near_the_target_on_a_cold_die(dut):
    """Range 1's bottom 0.6 % under the target and range 0's top 12 % over it: a slow die
    below 0 C, which only runs slower as it warms, takes range 1."""
    ring = overlap_ring(0.994 * TARGET_HZ, 1.12)
    result = await acquire(dut, ring)
    check_locked_on(ring, result, 1, 0)


@cocotb.test()
async def range_one_near_the_target_on_a_hot_die(dut):
    """The same bottom with range 0's top 2 % over it: a typical die near 105 C, which only
    runs faster as it cools, takes range 0 at its top band."""
    ring = overlap_ring(0.994 * TARGET_HZ, 1.02)
    result = await acquire(dut, ring)
    check_locked_on(ring, result, 0, 31)


@cocotb.test()
async def range_one_slow_takes_it_whatever_the_top(dut):
    """Range 1's bottom 5.5 % slow is taken even when range 0's top is level with it."""
    ring = overlap_ring(0.945 * TARGET_HZ, 1.0)
    result = await acquire(dut, ring)
    check_locked_on(ring, result, 1, nearest_band(ring, 1))


@cocotb.test()
async def range_one_fast_leaves_it_whatever_the_top(dut):
    """Range 1's bottom 3.5 % fast is left even when range 0's top shows a cold die."""
    ring = overlap_ring(1.035 * TARGET_HZ, 1.12)
    result = await acquire(dut, ring)
    check_locked_on(ring, result, 0, nearest_band(ring, 0))
