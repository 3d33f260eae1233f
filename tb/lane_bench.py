"""cocotb harness that runs rx_ctrl against the lane model, one model chunk a clk_ref cycle."""

from collections import deque
from dataclasses import dataclass, field

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import Event, FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

from model.lane import Codes, ring_frequency
from tb.checks import OFFSET_LIMIT, PrbsCounter, acquisition_time, offset_value, unpack_codes, word_errors

CLOCK_REF_PS = 8000
CHUNK_S = 8e-9
TARGET_HZ = 8e9

# the ring's frequency at the end of a drift, averaged over this many chunks
DRIFT_END_CHUNKS = 64

CONTROL, STATUS, CODES, ERROR_COUNT, WORD_COUNT, PROFILE_BOARD, PROFILE_PACKAGE, CLEAR, SEARCH_SPAN = range(9)
START, PACKAGE, PRBS31, USE_PROFILE = 1, 2, 4, 8
START_CYCLES = 16
DONE, TIMEOUT, CAL_FAIL, LOCKED, DESER_RESET = 1, 2, 4, 8, 16

OUTPUTS = ("reg_read_data", "ring_range", "ring_band", "ring_fine", "ctle_code", "offset_i", "offset_ib",
           "deser_reset", "word", "word_valid", "done", "timeout", "cal_fail", "locked")

# Data sampler I feeds branches 0 and 2, IB branches 1 and 3
SAMPLER_BITS = ((1 << 0) | (1 << 32), (1 << 16) | (1 << 48))


def level(handle):
    value = handle.value
    return int(value) if value.is_resolvable else 0


class ScenarioLane:
    """The lane model with CTLE codes remapped and eye edges placed by threshold.

    A window (low, high) in mV makes a data sampler fail whenever its threshold, its own
    offset plus the DAC's, leaves the window. The failure is a flipped bit in each of the
    sampler's two branches, delayed by injection_delay words like a decision in the pipeline.
    """

    def __init__(self, lane, thresholds_mv, own_offsets_mv=(0.0, 0.0), ctle_map=None, windows_mv=None,
                 injection_delay_words=8):
        self.lane = lane
        self.thresholds_mv = np.asarray(thresholds_mv, dtype=float)
        self.own_offsets_mv = own_offsets_mv
        self.ctle_map = ctle_map
        self.windows_mv = windows_mv or {}
        self.pending = deque([0] * injection_delay_words)

    def flips(self, codes):
        windows = self.windows_mv.get(codes.ctle)
        if windows is None:
            return 0
        mask = 0
        for sampler, (offset, window) in enumerate(zip((codes.offset_i, codes.offset_ib), windows)):
            if window is None:
                continue
            threshold = self.own_offsets_mv[sampler] + self.thresholds_mv[offset + OFFSET_LIMIT]
            if not window[0] <= threshold <= window[1]:
                mask |= SAMPLER_BITS[sampler]
        return mask

    def advance(self, codes, duration):
        physical = codes
        if self.ctle_map is not None:
            physical = Codes(range=codes.range, band=codes.band, fine=codes.fine, ctle=self.ctle_map[codes.ctle],
                             offset_i=codes.offset_i, offset_ib=codes.offset_ib)
        chunk = self.lane.advance(physical, duration)
        if not self.windows_mv:
            return chunk
        mask = self.flips(codes)
        words = []
        for word in chunk.words:
            self.pending.append(mask)
            words.append(word ^ self.pending.popleft())
        chunk.words = words
        return chunk


class DriftLane:
    """The lane model with its ring moved by the die temperature, which follows a ramp once begun.

    The ramp lists (microseconds after begin, die temperature in C) points joined by straight
    lines, and the temperature holds at the last point after it. Before begin the die sits at
    the ramp's first temperature, where the lane trains.
    """

    def __init__(self, lane, ramp):
        times = [float(point[0]) for point in ramp]
        if len(times) < 2 or times[0] != 0 or any(later <= earlier for earlier, later in zip(times, times[1:])):
            raise ValueError(f"a ramp starts at 0 us and rises in time, not {ramp!r}")
        self.lane = lane
        self.parameters = lane.parameters
        self.times_us = np.array(times)
        self.temperatures_c = np.array([float(point[1]) for point in ramp])
        for temperature in self.temperatures_c:
            ring_frequency(self.parameters, Codes(), temperature_c=temperature)
        self.began_s = None

    @property
    def duration_us(self):
        return float(self.times_us[-1])

    def begin(self):
        self.began_s = self.lane.time_s

    def temperature_c(self):
        if self.began_s is None:
            return float(self.temperatures_c[0])
        elapsed_us = (self.lane.time_s - self.began_s) * 1e6
        return float(np.interp(elapsed_us, self.times_us, self.temperatures_c))

    def advance(self, codes, duration):
        temperature = self.temperature_c()
        self.lane.temperature_c = None if temperature == self.parameters.temperature_c else temperature
        return self.lane.advance(codes, duration)


def drift_ramp(parameters, rate_c_per_us, ends=(105.0, -40.0), start_c=None):
    """A ramp from the training temperature (the corner's unless given) to each end in turn, at
    one rate; an end the ramp already sits at is left out."""
    if not rate_c_per_us > 0:
        raise ValueError(f"rate {rate_c_per_us} must be positive")
    points = [(0.0, float(parameters.temperature_c if start_c is None else start_c))]
    for end in ends:
        if end != points[-1][1]:
            points.append((points[-1][0] + abs(end - points[-1][1]) / rate_c_per_us, float(end)))
    if len(points) < 2:
        raise ValueError("the ramp goes nowhere")
    return points


@dataclass
class Sample:
    time_ps: int
    status: int          # -1 while another register is read
    flags: int
    codes: Codes
    ring_hz: float
    lane_errors: int


@dataclass
class Trace:
    samples: list = field(default_factory=list)

    def since(self, mark):
        return self.samples[mark:]


class Bench:
    def __init__(self, dut, lane, pattern="prbs7"):
        self.dut = dut
        self.lane = lane
        self.counter = PrbsCounter(pattern) if pattern != "none" else None
        self.trace = Trace()
        self.address = STATUS
        self.address_age = 0
        self.watch = None
        self.cycle = 0
        self.last_rise = None

    def use(self, lane, pattern="prbs7"):
        """Put another lane behind the logic, as a new channel or transmitter would be."""
        self.lane = lane
        self.counter = PrbsCounter(pattern) if pattern != "none" else None

    async def start(self):
        dut = self.dut
        for name in ("rst_n", "clk_250", "early", "late", "reg_write", "reg_write_data", "data_250"):
            getattr(dut, name).value = 0
        dut.reg_address.value = STATUS
        cocotb.start_soon(Clock(dut.clk_ref, CLOCK_REF_PS, unit="ps").start())
        cocotb.start_soon(self.run_lane())

    async def reset(self, cycles=8):
        self.dut.rst_n.value = 0
        await self.cycles(cycles)
        self.dut.rst_n.value = 1
        await self.cycles(4)

    async def cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.clk_ref)

    # Lane loop

    def codes(self):
        dut = self.dut
        return Codes(range=level(dut.ring_range), band=level(dut.ring_band), fine=level(dut.ring_fine),
                     ctle=level(dut.ctle_code), offset_i=offset_value(level(dut.offset_i)),
                     offset_ib=offset_value(level(dut.offset_ib)))

    def flags(self):
        dut = self.dut
        return level(dut.done) * DONE | level(dut.timeout) * TIMEOUT | level(dut.cal_fail) * CAL_FAIL \
            | level(dut.locked) * LOCKED | level(dut.deser_reset) * DESER_RESET

    def schedule(self, now, chunk):
        """Clock and data events of one chunk: data changes with the falling edge before each rise."""
        half = int(round(16.0 / chunk.ring_hz * 1e12)) if chunk.ring_hz > 0 else CLOCK_REF_PS
        events = []
        for edge_time, word in zip(chunk.edge_times, chunk.words):
            rise = now + max(1, int(round(edge_time * 1e12)))
            fall = now if self.last_rise is None else min(max(now, self.last_rise + half), rise - 1)
            events.append((fall, 0, word))
            events.append((rise, 1, None))
            self.last_rise = rise
        if self.last_rise is not None and self.last_rise + half < now + CLOCK_REF_PS:
            events.append((max(now, self.last_rise + half), 0, None))
        return sorted(events, key=lambda event: (event[0], event[1]))

    async def run_lane(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.clk_ref)
            now = get_sim_time("ps")
            codes = self.codes()
            chunk = self.lane.advance(codes, CHUNK_S)
            dut.early.value = int(bool(chunk.early))
            dut.late.value = int(bool(chunk.late))

            errors = word_errors(self.counter, chunk.words) if self.counter else 0
            status = level(dut.reg_read_data) if self.address == STATUS and self.address_age >= 2 else -1
            self.address_age += 1
            sample = Sample(now, status, self.flags(), codes, float(chunk.ring_hz), errors)
            self.trace.samples.append(sample)
            self.cycle += 1
            if self.watch is not None:
                predicate, deadline, event = self.watch
                if predicate(sample) or self.cycle >= deadline:
                    self.watch = None
                    event.set()

            for time_ps, clock, word in self.schedule(now, chunk):
                wait = time_ps - get_sim_time("ps")
                if wait > 0:
                    await Timer(wait, unit="ps")
                if word is not None:
                    dut.data_250.value = word
                if clock is not None:
                    dut.clk_250.value = clock

    async def until(self, predicate, cycles):
        """Wait until predicate(sample) holds or cycles have passed; returns the sample that ended it."""
        event = Event()
        self.watch = (predicate, self.cycle + cycles, event)
        await event.wait()
        return self.trace.samples[-1]

    # Registers

    def set_address(self, address):
        if address != self.address:
            self.address = address
            self.address_age = 0
            self.dut.reg_address.value = address

    async def write(self, address, data):
        await RisingEdge(self.dut.clk_ref)
        self.set_address(address)
        self.dut.reg_write_data.value = data
        self.dut.reg_write.value = 1
        await RisingEdge(self.dut.clk_ref)
        self.dut.reg_write.value = 0
        self.set_address(STATUS)

    async def read(self, address):
        await RisingEdge(self.dut.clk_ref)
        self.set_address(address)
        await RisingEdge(self.dut.clk_ref)
        await FallingEdge(self.dut.clk_ref)
        value = self.dut.reg_read_data.value
        self.set_address(STATUS)
        if not value.is_resolvable:
            raise AssertionError(f"register {address} reads {value}")
        return int(value)

    async def read_codes(self, address=CODES):
        return unpack_codes(await self.read(address))

    # Words at the output

    async def output_word_errors(self, pattern, words=8, limit_cycles=64):
        """PRBS errors inside each of several output words, read in time order with bit 0 first."""
        errors = 0
        seen = 0
        for _ in range(limit_cycles):
            await RisingEdge(self.dut.clk_250)
            if level(self.dut.word_valid):
                value = self.dut.word.value
                if not value.is_resolvable:
                    raise AssertionError(f"word reads {value}")
                errors += PrbsCounter(pattern).errors(int(value), 128)
                seen += 1
                if seen == words:
                    return errors
        raise AssertionError(f"only {seen} valid words in {limit_cycles} clk_250 cycles")


class Run:
    def __init__(self, samples, end, limit_cycles):
        self.samples = samples
        self.end = end
        self.limit_cycles = limit_cycles

    def steps(self):
        return [sample.status >> 5 & 7 for sample in self.samples if sample.status >= 0]

    def ever(self, flag):
        return any(sample.flags & flag for sample in self.samples)

    def acquisition_s(self):
        """Start of frequency acquisition to locked, None when the run never locked after it."""
        known = [sample for sample in self.samples if sample.status >= 0]
        return acquisition_time([sample.time_ps * 1e-12 for sample in known],
                                [sample.status >> 5 & 7 for sample in known],
                                [bool(sample.flags & LOCKED) for sample in known])


async def train(bench, control, limit_us, start_codes=None, stop=DONE | TIMEOUT | CAL_FAIL):
    """Start a run (after writing start codes, if given) and wait for a stop flag or the limit."""
    if start_codes is not None:
        await bench.write(CODES, start_codes)
    mark = len(bench.trace.samples)
    await bench.write(CONTROL, control | START)
    # flags left from the run before drop once the sequencer takes the start
    await bench.until(lambda sample: not sample.flags & stop, START_CYCLES)
    cycles = int(round(limit_us * 1e6 / CLOCK_REF_PS))
    end = await bench.until(lambda sample: sample.flags & stop, cycles)
    return Run(bench.trace.since(mark), end, cycles)


def ring_codes_for(parameters, target_hz=TARGET_HZ, ring_scale=1.0):
    """Range, band and fine nearest the target from the model's ring table (quadratic over fine)."""
    table = np.asarray(parameters.ring_hz) * ring_scale
    fine = np.arange(64)
    best = None
    for range_bit in range(table.shape[0]):
        for band in range(table.shape[1]):
            curve = np.polyval(np.polyfit((0, 32, 63), table[range_bit, band], 2), fine)
            code = int(np.argmin(abs(curve - target_hz)))
            error = abs(curve[code] - target_hz) / target_hz + (0.01 if not 8 <= code <= 55 else 0.0)
            if best is None or error < best[0]:
                best = (error, range_bit, band, code)
    return best[1:]


async def drift_run(bench):
    """The trained lane while the die temperature follows the drift lane's ramp."""
    lane = bench.lane
    await bench.write(CLEAR, 1)
    await bench.cycles(4)
    mark = len(bench.trace.samples)
    lane.begin()
    cycles = int(round(lane.duration_us * 1e-6 / CHUNK_S)) + 1
    await bench.cycles(cycles)
    samples = bench.trace.since(mark)
    end = samples[-1]
    codes = [(sample.codes.range, sample.codes.band, sample.codes.fine) for sample in samples]
    ring = sum(sample.ring_hz for sample in samples[-DRIFT_END_CHUNKS:]) / DRIFT_END_CHUNKS
    return {
        "drift_errors": await bench.read(ERROR_COUNT),
        "drift_words": await bench.read(WORD_COUNT),
        "drift_lane_errors": sum(sample.lane_errors for sample in samples),
        "drift_flags": end.flags,
        "drift_ever_unlocked": any(not sample.flags & LOCKED for sample in samples),
        "drift_codes_first": list(codes[0]),
        "drift_codes_last": list(codes[-1]),
        "drift_codes_low": list(min(codes)),
        "drift_codes_high": list(max(codes)),
        "drift_ring_error_pct": (ring / TARGET_HZ - 1) * 100,
        "drift_end_c": lane.temperature_c(),
    }
