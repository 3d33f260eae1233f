"""Bit-by-bit model of the lane from transmitter to the four 4 GBd streams and data_250."""
from dataclasses import dataclass

import numpy as np
from numba import njit
from scipy.signal import oaconvolve

from model import pulse as pulses
from model.parameters import BANDS, CHANNELS, CTLE_CODES, OFFSET_CODES, RANGES, RING_FINE_POINTS
from model.transmitter import JITTER_RMS, UNIT_INTERVAL, prbs

PATTERNS = {"prbs7": 7, "prbs31": 31, "none": None}
FINE_CODES = 64
OFFSET_PIN_LIMIT = 31

# clk_250 is the ring over 32, and a word leaves the deserialiser this many clk_250 periods after its last bit
RING_CYCLES_A_WORD = 32
PIPELINE_WORDS = 2
RING_CYCLES_A_LATCH = 8

# UI slot 4m + r of a word comes from bit m of branch BRANCH_OF_SLOT[r]
BRANCH_OF_SLOT = (1, 0, 3, 2)
BRANCH_BITS = 16

BLOCK_BITS = 1 << 16
QUEUE_SIZE = 256

# integer state of the kernel
QUARTER, D_I, E_Q, D_IB, E_QB, EARLY_HALF, LATE_HALF = range(7)
PD_EARLY, PD_LATE, RING_EARLY, RING_LATE, LATCH_EARLY, LATCH_LATE = range(7, 13)
SLOT, WORDS_DONE, QUEUE_HEAD, QUEUE_COUNT, ERRORS, SAMPLES = range(13, 19)
INTEGER_STATE = 19

# float state of the kernel
TIME, FRACTION = range(2)


@dataclass(frozen=True)
class Codes:
    range: int = 0
    band: int = 16
    fine: int = 32
    ctle: int = 8
    offset_i: int = 0
    offset_ib: int = 0

    def check(self):
        limits = {"range": RANGES, "band": BANDS, "fine": FINE_CODES, "ctle": CTLE_CODES}
        for name, count in limits.items():
            value = getattr(self, name)
            if int(value) != value or not 0 <= value < count:
                raise ValueError(f"{name} code {value} outside 0..{count - 1}")
        for name in ("offset_i", "offset_ib"):
            value = getattr(self, name)
            if int(value) != value or abs(value) > OFFSET_PIN_LIMIT:
                raise ValueError(f"{name} {value} outside -{OFFSET_PIN_LIMIT}..{OFFSET_PIN_LIMIT}")
        return self


@dataclass
class Chunk:
    edge_times: np.ndarray
    words: list
    early: bool
    late: bool
    ring_hz: float


@dataclass
class Margins:
    """One row a data decision: margin (V, linear domain, noise and random jitter left out),
    rms of the random jitter's part at that instant (V), sampling phase against the eye
    (UI from the main cursor's peak) and whether the decision was wrong."""
    margin_v: np.ndarray
    jitter_rms_v: np.ndarray
    phase_ui: np.ndarray
    wrong: np.ndarray


def ring_frequency(parameters, codes, ring_scale=1.0, temperature_c=None):
    """Quadratic through the ring's frequency at fine codes 0, 32 and 63 of the band, at the
    corner's temperature or at another die temperature, between the simulated ones."""
    if temperature_c is None:
        points = np.asarray(parameters.ring_hz)[codes.range, codes.band]
    else:
        temperatures = np.asarray(parameters.ring_drift_c)
        if not (np.isfinite(temperature_c) and temperatures[0] <= temperature_c <= temperatures[-1]):
            raise ValueError(f"die temperature {temperature_c} outside the simulated {temperatures[0]:g} to "
                             f"{temperatures[-1]:g} C")
        tables = np.asarray(parameters.ring_drift_hz)[:, codes.range, codes.band]
        points = np.array([np.interp(temperature_c, temperatures, tables[:, column])
                           for column in range(tables.shape[1])])
    weights = np.polyfit(RING_FINE_POINTS, points, 2)
    return float(np.polyval(weights, codes.fine)) * ring_scale


def offset_index(value):
    # the DAC clamps magnitudes above OFFSET_CODES
    magnitude = min(abs(int(value)), OFFSET_CODES)
    return OFFSET_CODES + (magnitude if value >= 0 else -magnitude)


def word_bit(slot):
    """Bit of data_250 that carries UI slot `slot` (0 the earliest) of a word."""
    group, position = divmod(slot, len(BRANCH_OF_SLOT))
    return BRANCH_BITS * BRANCH_OF_SLOT[position] + group


SLOT_BITS = np.array([word_bit(slot) for slot in range(64)], dtype=np.int64)


@njit
def _sample(time, pulse, edge, start, step, span, levels, jitter, bit_base, tail_sums, tail_base, tail_first,
            sj_amplitude, sj_omega, phases):
    """Linear-domain voltage at one instant: data part, random jitter part and that part's rms a second of jitter."""
    # Sinusoidal jitter is far slower than the pulse is long, so it moves the whole
    # waveform and we shift the instant instead of each edge.
    shifted = time
    if sj_amplitude != 0.0:
        shifted = time - sj_amplitude * np.sin(sj_omega * time)

    # A bit is exactly `phases` table steps long, so every bit shares one interpolation weight.
    position = (shifted - start) / step
    newest = int(np.floor(position / phases))
    position -= newest * phases
    index = min(int(position), phases - 1)
    weight = position - index

    signal = 0.0
    jitter_part = 0.0
    jitter_variance = 0.0
    for age in range(span):
        bit = newest - age - bit_base
        at = index + age * phases
        level = levels[bit]
        if level != 0.0:
            signal += level * (pulse[at] + weight * (pulse[at + 1] - pulse[at]))
        change = level - levels[bit - 1]
        if change != 0.0:
            slope = change * (edge[at] + weight * (edge[at + 1] - edge[at]))
            jitter_part -= slope * jitter[bit]
            jitter_variance += slope * slope

    # older bits arrive through their sums over the tail, taken once a UI
    fraction = (index + weight) / phases
    here = newest - tail_base
    later = tail_sums[here + 1] - levels[newest + 1 - span - bit_base] * tail_first
    signal += (1.0 - fraction) * tail_sums[here] + fraction * later
    return signal, jitter_part, np.sqrt(jitter_variance), shifted


@njit
def _run(stop, clock, state, ring_hz, prop_early, prop_late, latency,
         pulse, edge, start, step, peak, unit_interval, span,
         levels, jitter, bit_base, tail_sums, tail_base, tail_first, noise, noise_base, noise_step,
         sj_amplitude, sj_omega, thresholds, align, slot_bits,
         queue_time, queue_early, queue_late, pipeline, assembly,
         edge_times, words, record, margins, jitter_rms, eye_phases, wrong, phases):
    edge_count = 0
    record_count = 0
    word = assembly[0]
    time = clock[TIME]
    fraction = clock[FRACTION]

    while True:
        frequency = ring_hz * (1.0 + prop_early * state[RING_EARLY] + prop_late * state[RING_LATE])
        quarter_rate = 4.0 * frequency
        next_time = time + (1.0 - fraction) / quarter_rate

        # early and late reach the ring after the loop latency
        if state[QUEUE_COUNT] > 0:
            head = state[QUEUE_HEAD]
            change_time = max(queue_time[head], time)
            if change_time < next_time and change_time <= stop:
                fraction += (change_time - time) * quarter_rate
                time = change_time
                state[RING_EARLY] = queue_early[head]
                state[RING_LATE] = queue_late[head]
                state[QUEUE_HEAD] = (head + 1) % queue_time.size
                state[QUEUE_COUNT] -= 1
                continue

        if next_time > stop:
            fraction += (stop - time) * quarter_rate
            time = stop
            break
        time = next_time
        fraction = 0.0
        state[QUARTER] += 1
        kind = state[QUARTER] & 3
        cycle = state[QUARTER] >> 2

        # sampler input and decision
        signal, jitter_part, unit_rms, shifted = _sample(
            time, pulse, edge, start, step, span, levels, jitter, bit_base, tail_sums, tail_base, tail_first,
            sj_amplitude, sj_omega, phases)
        voltage = signal + jitter_part + noise[int(np.rint(time / noise_step)) - noise_base]
        decision = 1 if voltage > thresholds[kind] else 0

        if kind == 0 or kind == 2:
            eye = int(np.floor((shifted - peak) / unit_interval + 0.5))
            sent = 1 if levels[eye - bit_base] > 0.0 else 0
            state[SAMPLES] += 1
            if decision != sent:
                state[ERRORS] += 1
            if record:
                if record_count >= margins.size:
                    raise RuntimeError("more data decisions than the ring can make")
                sign = 1.0 if sent else -1.0
                margins[record_count] = (signal - thresholds[kind]) * sign
                jitter_rms[record_count] = unit_rms
                eye_phases[record_count] = (shifted - peak) / unit_interval - eye
                wrong[record_count] = decision != sent
                record_count += 1

        if kind == 0:
            # second half of the last ring period, then the detector's output for the whole period
            early = state[EARLY_HALF] | (state[E_QB] ^ decision)
            late = state[LATE_HALF] | (state[E_QB] ^ state[D_IB])
            state[PD_EARLY] = early
            state[PD_LATE] = late
            if state[QUEUE_COUNT] >= queue_time.size:
                raise RuntimeError("proportional path queue overflow")
            tail = (state[QUEUE_HEAD] + state[QUEUE_COUNT]) % queue_time.size
            queue_time[tail] = time + latency
            queue_early[tail] = early
            queue_late[tail] = late
            state[QUEUE_COUNT] += 1
            state[D_I] = decision
        elif kind == 1:
            state[E_Q] = decision
        elif kind == 2:
            state[EARLY_HALF] = state[E_Q] ^ decision
            state[LATE_HALF] = state[E_Q] ^ state[D_I]
            state[D_IB] = decision
        else:
            state[E_QB] = decision

        # words start with an IB decision and end with the I decision at a clk_250 edge
        if kind == 0 or kind == 2:
            if kind == 2 and (cycle - align) % RING_CYCLES_A_WORD == 0:
                word = np.uint64(0)
                state[SLOT] = 0
            if state[SLOT] < slot_bits.size:
                if decision:
                    word |= np.uint64(1) << np.uint64(slot_bits[state[SLOT]])
                state[SLOT] += 1

        if kind == 0 and (cycle - align) % RING_CYCLES_A_LATCH == 0:
            state[LATCH_EARLY] = state[PD_EARLY]
            state[LATCH_LATE] = state[PD_LATE]

        if kind == 0 and (cycle - align) % RING_CYCLES_A_WORD == 0:
            state[WORDS_DONE] += 1
            pipeline[state[WORDS_DONE] % pipeline.size] = word
            word = np.uint64(0)
            state[SLOT] = slot_bits.size
            if edge_count >= edge_times.size:
                raise RuntimeError("more clk_250 edges than the ring can make")
            edge_times[edge_count] = time
            words[edge_count] = pipeline[(state[WORDS_DONE] + 1) % pipeline.size]
            edge_count += 1

    assembly[0] = word
    clock[TIME] = time
    clock[FRACTION] = fraction
    return edge_count, record_count


class _Bits:
    """Sent levels (+1, -1, or 0 while idle) and the jitter of each bit's leading edge."""

    def __init__(self, pattern, jitter_rms, generator, first):
        self.order = PATTERNS[pattern]
        self.jitter_rms = jitter_rms
        self.generator = generator
        self.base = first
        self.levels = np.zeros(0)
        self.jitter = np.zeros(0)
        self.tiled = None
        self.phase = 0
        self.last = None

    def _block(self):
        if self.order is None:
            return np.zeros(BLOCK_BITS)

        # PRBS7 is tiled from one period, because prbs() steps only a few bits a loop
        period = (1 << self.order) - 1
        if period < BLOCK_BITS:
            if self.tiled is None:
                self.tiled = np.tile(prbs(self.order, period), BLOCK_BITS // period + 2)
            bits = self.tiled[self.phase:self.phase + BLOCK_BITS]
            self.phase = (self.phase + BLOCK_BITS) % period
        else:
            if self.last is None:
                bits = prbs(self.order, BLOCK_BITS)
            else:
                seed = sum(int(bit) << index for index, bit in enumerate(self.last[-self.order:]))
                bits = prbs(self.order, BLOCK_BITS + self.order, seed)[self.order:]
            self.last = bits
        return 2.0 * bits - 1.0

    def cover(self, first, last):
        if first < self.base:
            raise RuntimeError("sent bits are needed before the ones still held")
        drop = max(0, first - self.base - BLOCK_BITS)
        self.levels, self.jitter = self.levels[drop:], self.jitter[drop:]
        self.base += drop
        blocks = -(-(last + 1 - self.base - self.levels.size) // BLOCK_BITS)
        if blocks > 0:
            self.levels = np.concatenate([self.levels, *[self._block() for _ in range(blocks)]])
            self.jitter = np.concatenate([self.jitter, self.generator.normal(0.0, self.jitter_rms, blocks * BLOCK_BITS)])


class _Noise:
    """Input noise: independent samples at twice the noise band, filtered to the sampler input."""

    def __init__(self, rms_v, generator):
        self.rms_v = rms_v
        self.generator = generator
        self.white_base = -2 * pulses.NOISE_TAPS
        self.white = np.zeros(0)
        self.base = 0
        self.filtered = np.zeros(0)
        self.taps_key = None

    def _white(self, first, last):
        if first < self.white_base:
            raise RuntimeError("noise is needed before the samples still held")
        drop = max(0, first - self.white_base - BLOCK_BITS)
        self.white = self.white[drop:]
        self.white_base += drop
        blocks = -(-(last + 1 - self.white_base - self.white.size) // BLOCK_BITS)
        if blocks > 0:
            self.white = np.concatenate([self.white, self.generator.normal(0.0, self.rms_v, blocks * BLOCK_BITS)])
        return self.white[first - self.white_base:last + 1 - self.white_base]

    def cover(self, first, last, key, taps):
        held = self.taps_key == key and self.base <= first and last < self.base + self.filtered.size
        if held:
            return
        stop = max(last, first + BLOCK_BITS)
        history = self._white(first - taps.size + 1, stop)
        self.filtered = oaconvolve(history, taps, mode="valid")
        self.base = first
        self.taps_key = key


class Lane:
    """The lane from the bench transmitter to data_250, run one stretch of time at a time."""

    def __init__(self, parameters, channel="board", pattern="prbs7", seed=1,
                 noise_mv_rms=1.0, tx_jitter_ps_rms=JITTER_RMS * 1e12,
                 sampler_offsets_mv=(0.0, 0.0), ring_scale=1.0, sinusoidal_jitter=None):
        parameters.check()
        if channel not in CHANNELS:
            raise ValueError(f"no channel {channel!r}; have {list(CHANNELS)}")
        if pattern not in PATTERNS:
            raise ValueError(f"unknown pattern {pattern!r}; have {list(PATTERNS)}")
        numbers = [noise_mv_rms, tx_jitter_ps_rms, ring_scale, *sampler_offsets_mv]
        if len(sampler_offsets_mv) != 2 or not np.all(np.isfinite(numbers)):
            raise ValueError("noise, jitter, ring scale and two sampler offsets must be finite numbers")
        if noise_mv_rms < 0 or tx_jitter_ps_rms < 0 or ring_scale <= 0:
            raise ValueError("noise and jitter must not be negative, and the ring scale must be positive")
        sj_amplitude_uipp, sj_frequency = sinusoidal_jitter if sinusoidal_jitter is not None else (0.0, 1.0)
        if not (np.isfinite(sj_amplitude_uipp) and sj_amplitude_uipp >= 0 and np.isfinite(sj_frequency) and sj_frequency > 0):
            raise ValueError("sinusoidal jitter is (amplitude_uipp >= 0, frequency_hz > 0) or None")

        self.parameters = parameters
        self.channel = channel
        self.pattern = pattern
        self.sampler_offsets_mv = tuple(float(value) for value in sampler_offsets_mv)
        self.ring_scale = float(ring_scale)
        # None keeps the die at the corner's temperature
        self.temperature_c = None
        self.unit_interval = UNIT_INTERVAL
        self.sj_amplitude_s = sj_amplitude_uipp / 2 * UNIT_INTERVAL
        self.sj_omega = 2 * np.pi * sj_frequency
        self.limiter = pulses.limiter(parameters)
        self.responses = {}
        self.response(0)
        self.settings = {}

        jitter_stream, noise_stream, clock_stream = np.random.default_rng(seed).spawn(3)
        first_bit = -pulses.TAIL_UI - 4 * pulses.SPAN_UI - int(np.ceil(self.sj_amplitude_s / UNIT_INTERVAL))
        self.bits = _Bits(pattern, tx_jitter_ps_rms * 1e-12, jitter_stream, first=first_bit)
        self.noise = _Noise(noise_mv_rms * 1e-3, noise_stream)

        # the ring starts at a random phase against the data, the dividers at a random ring cycle
        start_quarters = 4 * clock_stream.random()
        self.align = int(clock_stream.integers(RING_CYCLES_A_WORD))
        self.clock = np.array([0.0, start_quarters % 1.0])
        self.state = np.zeros(INTEGER_STATE, dtype=np.int64)
        self.state[QUARTER] = int(start_quarters)
        self.queue_time = np.zeros(QUEUE_SIZE)
        self.queue_early = np.zeros(QUEUE_SIZE, dtype=np.int64)
        self.queue_late = np.zeros(QUEUE_SIZE, dtype=np.int64)
        self.pipeline = np.zeros(PIPELINE_WORDS + 1, dtype=np.uint64)
        self.assembly = np.zeros(1, dtype=np.uint64)
        self.ring_hz = None

    @property
    def time_s(self):
        return float(self.clock[TIME])

    @property
    def errors(self):
        """Data decisions that differ from the bit in whose eye they were taken, and all decisions."""
        return int(self.state[ERRORS]), int(self.state[SAMPLES])

    def response(self, ctle):
        if ctle not in self.responses:
            self.responses[ctle] = pulses.response(self.parameters, self.channel, ctle, self.unit_interval)
        return self.responses[ctle]

    def thresholds(self, codes):
        """Linear-domain thresholds of the I, Q, IB and QB samplers."""
        table = np.asarray(self.parameters.offset_threshold_mv)
        data = [1e-3 * (own + table[offset_index(code)])
                for own, code in zip(self.sampler_offsets_mv, (codes.offset_i, codes.offset_ib))]
        edge = self.limiter.inverse(0.0)
        return np.array([self.limiter.inverse(data[0]), edge, self.limiter.inverse(data[1]), edge])

    def tail_sums(self, response, first, last):
        """Sum over the tail for bits first..last: bit n gets levels[n - SPAN_UI - j] * tail[j] over j."""
        low = first - pulses.SPAN_UI - pulses.TAIL_UI + 1 - self.bits.base
        levels = self.bits.levels[low:last - pulses.SPAN_UI + 1 - self.bits.base]
        if levels.size > 8192:
            return oaconvolve(levels, response.tail, mode="valid")
        return np.convolve(levels, response.tail, mode="valid")

    def advance(self, codes, duration_s):
        chunk, _ = self._advance(codes, duration_s, record=False)
        return chunk

    def advance_with_margins(self, codes, duration_s):
        """advance, and the margin of every data decision taken on the way (see Margins)."""
        return self._advance(codes, duration_s, record=True)

    def _advance(self, codes, duration_s, record):
        codes.check()
        if not (np.isfinite(duration_s) and duration_s > 0):
            raise ValueError(f"duration {duration_s} must be positive")
        response = self.response(codes.ctle)
        if codes not in self.settings:
            self.settings[codes] = (ring_frequency(self.parameters, codes, self.ring_scale), self.thresholds(codes))
        ring_hz, thresholds = self.settings[codes]
        # the die temperature may move between stretches
        if self.temperature_c is not None:
            ring_hz = ring_frequency(self.parameters, codes, self.ring_scale, self.temperature_c)
        prop_early = self.parameters.prop_early_fraction
        prop_late = self.parameters.prop_late_fraction
        latency = self.parameters.loop_latency_ui * self.unit_interval
        start = self.time_s
        stop = start + duration_s

        # sent bits and noise that this stretch can reach
        reach = self.sj_amplitude_s + self.unit_interval
        first_bit = int(np.floor((start - reach - response.start_s) / self.unit_interval)) - pulses.SPAN_UI - 1
        last_bit = int(np.floor((stop + reach - response.start_s) / self.unit_interval)) + 1
        self.bits.cover(first_bit - pulses.SPAN_UI - pulses.TAIL_UI, last_bit + 1)
        tail_sums = self.tail_sums(response, first_bit, last_bit + 1)
        step = response.noise_step_s
        first_noise, last_noise = int(np.floor(start / step)) - 1, int(np.ceil(stop / step)) + 1
        if self.noise.rms_v > 0:
            self.noise.cover(first_noise, last_noise, codes.ctle, response.noise_taps)
            noise, noise_base = self.noise.filtered, self.noise.base
        else:
            noise, noise_base = np.zeros(last_noise - first_noise + 1), first_noise

        fastest = ring_hz * (1 + abs(prop_early) + abs(prop_late))
        edge_room = int(duration_s * fastest / RING_CYCLES_A_WORD) + 4
        record_room = int(2 * duration_s * fastest) + 4 if record else 0
        edge_times = np.zeros(edge_room)
        words = np.zeros(edge_room, dtype=np.uint64)
        margins, jitter_rms, phases = np.zeros(record_room), np.zeros(record_room), np.zeros(record_room)
        wrong = np.zeros(record_room, dtype=np.bool_)

        edge_count, record_count = _run(
            stop, self.clock, self.state, ring_hz, prop_early, prop_late, latency,
            response.pulse, response.edge, response.start_s, response.step_s, response.peak_s,
            self.unit_interval, pulses.SPAN_UI,
            self.bits.levels, self.bits.jitter, self.bits.base, tail_sums, first_bit, response.tail[0],
            noise, noise_base, step,
            self.sj_amplitude_s, self.sj_omega, thresholds, self.align, SLOT_BITS,
            self.queue_time, self.queue_early, self.queue_late, self.pipeline, self.assembly,
            edge_times, words, record, margins, jitter_rms, phases, wrong, pulses.PHASES)

        self.ring_hz = ring_hz * (1 + prop_early * self.state[RING_EARLY] + prop_late * self.state[RING_LATE])
        chunk = Chunk(
            edge_times=edge_times[:edge_count] - start,
            words=[int(word) for word in words[:edge_count]],
            early=bool(self.state[LATCH_EARLY]),
            late=bool(self.state[LATCH_LATE]),
            ring_hz=float(self.ring_hz),
        )
        margins_out = Margins(margins[:record_count], jitter_rms[:record_count],
                              phases[:record_count], wrong[:record_count])
        return chunk, margins_out
