#!/usr/bin/env python3
"""Block simulations that give the lane model its parameters at one corner."""

import heapq
import itertools
import os
import re
import resource
import subprocess
import sys
import threading
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from contextlib import contextmanager
from dataclasses import replace
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import osc  # noqa: E402
from measure.bits import BitsError, clock_edges  # noqa: E402
from measure.spice_raw import RawError, read_raw  # noqa: E402
from model.parameters import (BANDS, CHANNELS, CTLE_CODES, OFFSET_CODES, RANGES, RING_FINE_POINTS,  # noqa: E402
                              LaneParameters, ParameterError, save)

UI = 62.5e-12
LANE = ROOT / "spice" / "lane.sp"
BUFFER = ROOT / "spice" / "buffer.sp"
BUFFER_WIRES = ROOT / "spice" / "buffer_wires.sp"

# AC grid of the model
FREQ_HZ = np.arange(1, 501) * 0.1e9

# buffer DC transfer
BUFFER_DC_SPAN = 0.6
BUFFER_DC_STEP = 0.025

# offset codes simulated, the rest read between them
OFFSET_MEASURED = (0, 1, 2, 4, 8, 16, 20)
OFFSET_CHECK = 12
NOMINAL_STEP = 4.6e-3

# Sampler transients follow the sampler bench: an 8 GHz clock of 18 ps edges,
# data changing halfway between rising edges, a decision after a 0 at the third
# edge and after a 1 at the fifth, each behind a value 40 mV beyond it.
CLOCK_PERIOD = 125e-12
DECIDING_EDGES = (2, 4)
DEPTHS = np.arange(8) * 7e-12
LINEAR = 0.02
STRONG_SLOPE = 30.0
NARROW = 20e-6
SEARCH_ROUNDS = 5
TESTS_PER_RUN = 3

# aperture scan, pulse centres against the clock crossing at the sampler
PULSE_MV = 10.0
PULSE_RAMP = 1.5e-12
# The window trails the clock edge by over 30 ps at ss_hot, where the latch regenerates slowly.
PULSE_OFFSETS = np.concatenate([[-42e-12, -33e-12, -26e-12, -20e-12, -15e-12], np.arange(-11e-12, 18.1e-12, 2e-12),
                                [21e-12, 25e-12, 30e-12, 36e-12]])

# Ring points each start from their own operating point, where bias_gen and the
# DAC have settled, and a push on one ring node starts the ring at once. The
# frequency is read at the end of each run, which lasts POINT_PERIODS periods of
# a cautious guess at the point's frequency. The slowest code runs first, for
# FIRST_STOP, and the others are guessed from it by DAC current to the power
# GUESS_EXPONENT, which stays below the simulated 1.1 to 1.2 (range 1 is guessed
# as slow as range 0). The prop path and the loop latency are then taken at the
# table's code for 8 GHz, where the loop runs.
TARGET_HZ = 8e9
FIRST_STOP = 1.6e-9
SAMPLES_PER_RANGE = 4
POINT_START = 0.15e-9
POINT_PERIODS = 5.5
POINT_STOP_MIN = 0.85e-9
GUESS_EXPONENT = 0.9
CHECK_STOP = 1.15e-9

# At ff_cold the ring decks find no operating point: alexander_pd has no DC
# solution that ngspice reaches at -40 C. Such a deck runs again from ngspice's
# transient operating point, a coarse transient from zero to OPTRAN_STOP that
# leaves bias_gen settled and the HBTs at nearly their own temperature. The
# supply ramp of the osc bench is kept as the last resort, with every time in it
# moved on by RAMP_START because bias_gen takes 4.5 ns to settle at ff_cold.
# It reads the ring 0.2 % (slowest code) to 0.9 % (fastest) fast at ff_cold,
# because the HBTs have not yet heated up (thermal time constant about 5 ns).
# The ring is also simulated at both ends of the temperature range, the corner's supplies
# and process kept, for the drift of a trained ring over temperature, and the model
# interpolates on straight lines between the simulated temperatures (at tt a line from
# -40 to 105 C passes 0.3 % off the ring at 27 C). No middle point is taken, because at
# ff the ring deck stops on a time step too small at 27 and 30 C from every start.
DRIFT_TEMPERATURES_C = (-40.0, 105.0)
# The ring may run a quarter slower there, so its runs are longer by this.
DRIFT_STOP_SCALE = 1.3
HEADER_TEMPERATURE = re.compile(r"(?im)^\.temp\s+(\S+)\s*$")
HEADER_SUPPLY = {name: re.compile(rf"(?im)^\.param\s+{name}\s*=\s*(\S+)\s*$") for name in ("vdd", "vcc")}
# The moved tables are pinned to the ring at these codes as well as at the 8 GHz code: the
# top of range 0 and range 1's bottom band at fine 32, where acquisition picks the range.
# How far range 1 lies above range 0 changes with the die's temperature (at tt range 0's top
# runs 6.9 % above range 1's bottom at 27 C and 1.8 % at 105 C, ring runs with bias_gen, the
# osc DAC and the lane's clock loads, development runs, schematic), which the DAC's currents
# alone do not show.
RANGE_ANCHORS = ((0, 31, 63), (1, 0, 32))
# Both supplies 5 % low and 5 % high, as the specification holds them, (vdd, vcc)
SUPPLY_ENDS = {"low": (1.14, 2.375), "high": (1.26, 2.625)}

STARTS = ("operating point", "transient operating point", "supply ramp")
OPTRAN_STEP = 200e-12
OPTRAN_STOP = 20e-9
RAMP_START = osc.START_FIRST
OPERATING_POINT_FAILED = re.compile(r"(?im)^error: (the operating point could not be simulated|"
                                    r"transient op failed)")

# Step run at the 8 GHz code: early asserted at STEP_TIME, then data steps at the
# samplers, far enough apart that each one's phase-detector output arrives before
# the next. The ring answers the early line in about 0.3 ns and then creeps for
# nanoseconds toward its settled frequency, so the equivalent step is fitted to
# the fast part.
STEP_TIME = 0.9e-9
STEP_BEFORE = (-0.65e-9, 0.0)
STEP_AFTER = (0.3e-9, 0.9e-9)
DATA_START = 1.9e-9
DATA_STEPS = 2
DATA_STEP_SPACING = 7.3 * UI
STEP_STOP = DATA_START + DATA_STEPS * DATA_STEP_SPACING
SELECT_RAMP = 20e-12
RING_STEP = osc.MAX_STEP

FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b(?!\s*=)|error:|simulation\(s\) aborted|interrupted due to error|"
                     r"timestep too small|no such vector|no such variable|can't open|unable to open|"
                     r"undefined parameter|no such command")

CPU_SECONDS = {}
CPU_LOCK = threading.Lock()


class BlockError(Exception):
    pass


class Abandoned(BlockError):
    """A run not started because another one of the same bench has failed."""


# parallel runs

def process_limit():
    import training

    return training.workers()


class Slots:
    """At most `limit` ngspice processes at once. A waiting run of lower rank starts
    first, and among equal ranks the earliest.

    A thread that holds a slot keeps it for every run it starts inside, so a serial
    chain of runs can keep its place in the queue."""

    def __init__(self, limit):
        if limit < 1:
            raise BlockError(f"{limit} parallel runs")
        self.limit = limit
        self.busy = 0
        self.waiting = []
        self.order = itertools.count()
        self.condition = threading.Condition()
        self.local = threading.local()
        self.stopped = threading.Event()

    def rank(self):
        return getattr(self.local, "rank", 1)

    @contextmanager
    def ranked(self, rank):
        saved = self.rank()
        self.local.rank = rank
        try:
            yield
        finally:
            self.local.rank = saved

    @contextmanager
    def held(self):
        if getattr(self.local, "holding", False):
            yield
            return
        ticket = (self.rank(), next(self.order))
        with self.condition:
            heapq.heappush(self.waiting, ticket)
            while self.busy >= self.limit or self.waiting[0] != ticket:
                self.condition.wait()
            heapq.heappop(self.waiting)
            self.busy += 1
            self.condition.notify_all()
        self.local.holding = True
        try:
            if self.stopped.is_set():
                raise Abandoned("another simulation of this bench has failed")
            yield
        finally:
            self.local.holding = False
            with self.condition:
                self.busy -= 1
                self.condition.notify_all()


SLOTS = Slots(process_limit())


def side_by_side(calls):
    """Results of the calls, each run in its own thread at the caller's rank.

    The first failure stops every run not yet started, and is raised once every
    call has ended, so no simulation is left running or skipped unseen."""
    rank = SLOTS.rank()

    def ranked(call):
        with SLOTS.ranked(rank):
            return call()

    with ThreadPoolExecutor(max_workers=max(1, len(calls))) as pool:
        futures = [pool.submit(ranked, call) for call in calls]
        done, _ = wait(futures, return_when=FIRST_EXCEPTION)
        if any(future.exception() for future in done):
            SLOTS.stopped.set()
    failures = [future.exception() for future in futures if future.exception()]
    if failures:
        raise next((error for error in failures if not isinstance(error, Abandoned)), failures[0])
    return [future.result() for future in futures]


def split(items, parts):
    """The items in at most `parts` runs of consecutive items, as even as can be."""
    items = list(items)
    if parts < 1 or not items:
        raise BlockError(f"{len(items)} items cannot be split into {parts} runs")
    parts = min(parts, len(items))
    size, extra = divmod(len(items), parts)
    bounds = np.cumsum([0] + [size + (index < extra) for index in range(parts)])
    return [items[low:high] for low, high in zip(bounds[:-1], bounds[1:])]


def joined(parts, expected):
    """The runs' results in order, which must hold exactly `expected` of them."""
    result = [item for part in parts for item in part]
    if len(result) != expected:
        raise BlockError(f"the parallel runs gave {len(result)} results, expected {expected}")
    return result


# ngspice

def run_folder(folder, name):
    return Path(folder) / name


def ngspice(folder, name, lines):
    """Run one deck in its own folder, folder/name. Every failure raises, and the CPU time is kept."""
    place = run_folder(folder, name)
    place.mkdir(parents=True, exist_ok=True)
    deck = place / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    for stale in place.glob("*.raw"):
        stale.unlink()
    log = place / f"{name}.log"
    with SLOTS.held(), log.open("w") as output:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=place, stdout=output, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        # Popen must not wait for the pid again, which another thread's child may own by then.
        process.returncode = os.waitstatus_to_exitcode(status)
    with CPU_LOCK:
        CPU_SECONDS[name] = CPU_SECONDS.get(name, 0.0) + usage.ru_utime + usage.ru_stime
    text = log.read_text(errors="replace")
    trouble = FAILURE.search(text)
    if process.returncode != 0 or trouble:
        reason = trouble[0].strip() if trouble else f"exit {process.returncode}"
        raise BlockError(f"ngspice failed on {deck} ({reason}), see {log}")
    return text


def raw(path):
    try:
        return read_raw(path)
    except RawError as error:
        raise BlockError(str(error)) from None


def logged(text, name):
    """A `name = value` line of an ngspice log."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise BlockError(f"{len(found)} lines of {name} in the ngspice output, expected one")
    try:
        value = float(found[0])
    except ValueError:
        raise BlockError(f"{name} = {found[0]!r} is not a number") from None
    if not np.isfinite(value):
        raise BlockError(f"{name} is {value}")
    return value


def preamble(title, header, netlist, extra=()):
    return [title, f".include {header}", f".include {netlist}", *[f".include {path}" for path in extra]]


def lane_blocks(netlist, cells):
    """The lane's own instances of these cells, nets named as in the lane, spare bias outputs parked."""
    text = Path(netlist).read_text() + BUFFER.read_text() + BUFFER_WIRES.read_text()
    chosen = [entry for entry in osc.lane_instances(LANE.read_text()) if entry[2] in cells]
    missing = set(cells) - {cell for _, _, cell, _ in chosen}
    if missing:
        raise BlockError(f"spice/lane.sp has no instance of {sorted(missing)}")
    try:
        parked = osc.park_bias_outputs(chosen, text)
    except osc.OscError as error:
        raise BlockError(str(error)) from None
    return [" ".join([name, *nets, cell, *parameters]) for name, nets, cell, parameters in parked]


# measurements

def transfer(plot, output, reference):
    """Differential transfer from the reference pair to the output pair of an AC plot."""
    numerator = plot[f"v({output[0]})"] - plot[f"v({output[1]})"]
    denominator = plot[f"v({reference[0]})"] - plot[f"v({reference[1]})"]
    if np.any(np.abs(denominator) == 0):
        raise BlockError(f"the reference pair {reference} carries no signal")
    result = np.asarray(numerator / denominator, dtype=complex)
    if not np.all(np.isfinite(result)):
        raise BlockError(f"non-finite transfer to {output}")
    return result


def on_grid(plot, expected=FREQ_HZ):
    freq = np.real(plot["frequency"])
    if freq.shape != expected.shape or np.max(np.abs(freq / expected - 1)) > 1e-6:
        raise BlockError(f"the AC sweep has {freq.size} points, not the model's grid of {expected.size}")
    return freq


def ring_frequency(time_s, signal, start, stop):
    """Settled frequency at the end of a segment, through the osc bench's own measurement."""
    try:
        return osc.segment_frequency(time_s, signal, start, stop, osc.PERIODS)
    except osc.OscError as error:
        raise BlockError(str(error)) from None


def step_delay(edges, step_time, before, after):
    """Delay from step_time to an instantaneous frequency step with the same effect, and
    that step's fractional frequency change.

    The edges before the step and those in the window after it each lie on a
    line against their index. The lines cross at the equivalent step's time.
    `before` and `after` are (start, stop) windows relative to step_time."""
    edges = np.asarray(edges, dtype=float)
    index = np.arange(edges.size)
    lines = []
    for start, stop in (before, after):
        chosen = (edges >= step_time + start) & (edges <= step_time + stop)
        if np.count_nonzero(chosen) < 3:
            raise BlockError(f"only {np.count_nonzero(chosen)} ring edges between {start * 1e12:.0f} and "
                             f"{stop * 1e12:.0f} ps of the step")
        lines.append(np.polyfit(index[chosen], edges[chosen], 1))
    (period0, offset0), (period1, offset1) = lines
    if abs(period1 / period0 - 1) < 1e-4:
        raise BlockError("the ring's period does not change at the step")
    crossing = (offset1 - offset0) / (period0 - period1)
    return float(offset0 + period0 * crossing - step_time), float(period0 / period1 - 1)


def crossings(time_s, signal, rising=True):
    """Times at which the signal crosses zero upwards (or downwards), interpolated."""
    time_s = np.asarray(time_s, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if signal.size != time_s.size or signal.size < 2 or not np.all(np.isfinite(signal)):
        raise BlockError("a waveform is missing, garbled or not finite")
    if not rising:
        signal = -signal
    index = np.nonzero((signal[:-1] <= 0) & (signal[1:] > 0))[0]
    fraction = -signal[index] / (signal[index + 1] - signal[index])
    return time_s[index] + fraction * (time_s[index + 1] - time_s[index])


def decision_delays(transitions, clock_edges_s, outputs, margin=10e-12, window=6 * UI):
    """Delay from the data-sampler clock edge that first takes each data
    transition to the first rising crossing of any phase-detector output.

    A transition closer than `margin` before a clock edge is left out, because
    the sampler may take it at either edge."""
    clock_edges_s = np.asarray(clock_edges_s, dtype=float)
    rises = np.sort(np.concatenate([np.asarray(rise, dtype=float) for rise in outputs]))
    delays = []
    for transition in transitions:
        later = clock_edges_s[clock_edges_s > transition]
        if later.size == 0:
            raise BlockError("a data transition has no clock edge after it")
        edge = later[0]
        if edge - transition < margin:
            edge = later[1] if later.size > 1 else None
            if edge is None:
                continue
        answers = rises[(rises > edge) & (rises < edge + window)]
        if answers.size:
            delays.append(answers[0] - edge)
    if not delays:
        raise BlockError("no data transition gave a phase-detector output")
    return float(np.median(delays)), len(delays)


def zero_of(points):
    """Input at which the latch's differential is zero, from tests (input, reading) on either
    side in its linear range, or None if the tests do not bracket it linearly with a strong
    slope or within NARROW."""
    below = [(x, m) for x, m in points if m < 0 and abs(m) < LINEAR]
    above = [(x, m) for x, m in points if m > 0 and abs(m) < LINEAR]
    if not below or not above:
        return None
    x0, m0 = max(below, key=lambda pair: pair[0])
    x1, m1 = min(above, key=lambda pair: pair[0])
    if x1 <= x0 or ((m1 - m0) / (x1 - x0) < STRONG_SLOPE and x1 - x0 > NARROW):
        return None
    return x0 - m0 * (x1 - x0) / (m1 - m0)


def next_inputs(points, spread):
    """Inputs for the next two tests of a threshold search: either side of the secant's zero
    through the two readings nearest zero, or beyond the tests when the slope is unusable."""
    nearest = sorted(points, key=lambda pair: abs(pair[1]))[:2]
    if len(nearest) == 2:
        (x0, m0), (x1, m1) = nearest
        if x1 != x0 and (m1 - m0) / (x1 - x0) > 0:
            centre = x0 - m0 * (x1 - x0) / (m1 - m0)
            return centre - spread, centre + spread
    signs = {m > 0 for _, m in points}
    if signs == {True, False}:
        low = max(x for x, m in points if m < 0)
        high = min(x for x, m in points if m > 0)
        return low + (high - low) / 3, high - (high - low) / 3
    step = 10e-3
    if signs == {True}:
        low = min(x for x, _ in points)
        return low - step, low - step / 2
    high = max(x for x, _ in points)
    return high + step / 2, high + step


def threshold_search(readings, spread):
    """The threshold if the tests so far fix it, else None and the inputs of the next two tests.

    readings holds (input, differential at each depth). The deepest depth at
    which two tests bracket zero linearly with a strong slope gives the answer.
    Otherwise the deepest depth at which no test has saturated steers."""
    for depth in reversed(range(len(DEPTHS))):
        zero = zero_of([(x, m[depth]) for x, m in readings])
        if zero is not None:
            return zero, None
    usable = max((depth for depth in range(len(DEPTHS))
                  if all(abs(m[depth]) < 3 * LINEAR for _, m in readings)), default=0)
    return None, next_inputs([(x, m[usable]) for x, m in readings], spread)


def offset_table(measured):
    """Thresholds at logic values -20..+20 from the measured codes.

    Each sign is read between its measured magnitudes on a monotone cubic,
    because the DAC's step shrinks smoothly with the offset current while its
    bits add up to within a few tenths of a millivolt. Magnitudes above 20
    are clamped by the DAC."""
    thresholds = np.zeros(2 * OFFSET_CODES + 1)
    for sign in (-1, 1):
        magnitudes = sorted({abs(code) for code in measured if code == 0 or np.sign(code) == sign})
        if magnitudes[0] != 0 or magnitudes[-1] != OFFSET_CODES or len(magnitudes) < 4:
            raise BlockError(f"the measured codes {sorted(measured)} do not span 0 to {sign * OFFSET_CODES}")
        curve = PchipInterpolator(magnitudes, [measured[sign * magnitude] for magnitude in magnitudes])
        for magnitude in range(OFFSET_CODES + 1):
            thresholds[OFFSET_CODES + sign * magnitude] = curve(magnitude)
    return thresholds


def bit_sum(measured, value):
    """Threshold at a logic value as code 0 plus its bits' own steps, for comparison."""
    sign = -1 if value < 0 else 1
    return measured[0] + sum(measured[sign * (1 << bit)] - measured[0] for bit in range(5) if abs(value) >> bit & 1)


def equivalent_width(offsets, sensitivity, edge_share=0.1):
    """Area over peak of a sensitivity curve against time, which must fall at both ends."""
    offsets = np.asarray(offsets, dtype=float)
    sensitivity = np.asarray(sensitivity, dtype=float)
    if offsets.size < 5 or offsets.shape != sensitivity.shape or not np.all(np.isfinite(sensitivity)):
        raise BlockError("the aperture scan is missing points or not finite")
    if np.any(np.diff(offsets) <= 0):
        raise BlockError("the aperture scan's offsets must rise")
    peak = np.max(sensitivity)
    if peak <= 0 or max(sensitivity[0], sensitivity[-1]) > edge_share * peak:
        raise BlockError("the sampler's sensitivity does not fall off at both ends of the scan")
    area = np.sum((sensitivity[1:] + sensitivity[:-1]) / 2 * np.diff(offsets))
    centre = np.sum(offsets * sensitivity) / np.sum(sensitivity)
    return float(area / peak), float(centre)


def sample_codes(current, rng):
    """SAMPLES_PER_RANGE codes of a range whose DAC currents lie nearest a geometric
    spread between the range's lowest and highest code, in ascending current."""
    low, high = current[(0, 0)], current[(BANDS - 1, 63)]
    targets = np.geomspace(low, high, SAMPLES_PER_RANGE)
    codes = []
    for target in targets:
        band, fine = min(current, key=lambda code: abs(np.log(current[code] / target)))
        codes.append((rng, band, fine))
    if len(set(codes)) != len(codes):
        raise BlockError(f"the sample codes of range {rng} repeat: {codes}")
    return codes


def ring_table(current, samples):
    """Frequency at every band's fine codes RING_FINE_POINTS of both ranges, each range
    read through the curve of frequency against DAC current that its samples give."""
    table = np.zeros((RANGES, BANDS, len(RING_FINE_POINTS)))
    for rng in range(RANGES):
        points = [(current[code[1:]], frequency) for code, frequency in samples if code[0] == rng]
        try:
            curve = osc.frequency_curve([level for level, _ in points], [value for _, value in points])
            for band in range(BANDS):
                for column, fine in enumerate(RING_FINE_POINTS):
                    table[rng, band, column] = curve(current[(band, fine)])
        except osc.OscError as error:
            raise BlockError(f"range {rng}: {error}") from None
    return table


# front end and buffer

def channel_text(channel):
    """The channel subckt with its ideal delay lines shorted.

    The lossless T lines only delay the signal, so each becomes a zero-volt
    source and the model adds the delay itself, which keeps the AC phase free
    of a 1.4 ns rotation."""
    path = ROOT / "spice" / "channel" / f"{channel}.sp"
    text = path.read_text()
    line = re.compile(r"(?im)^(t\S+)\s+(\S+)\s+0\s+(\S+)\s+0\s+z0=\S+\s+td=\S+.*$")
    found = line.findall(text)
    if len(found) != 2:
        raise BlockError(f"{path.name} holds {len(found)} delay lines, expected one a side")
    return line.sub(lambda match: f"v{match[1]} {match[2]} {match[3]} 0", text)


def static_surroundings():
    """Supplies, offset codes at zero and static clocks, with two samplers tracking and two
    holding as the quadrature clock leaves them at any instant."""
    lines = ["vcc vcc 0 dc {vcc}", "vdd vdd 0 dc {vdd}", "vgnd vss 0 0"]
    for prefix in ("offi", "offb"):
        lines += [f"v{prefix}{bit} {prefix}{bit} 0 0" for bit in range(5)]
        lines.append(f"v{prefix}sign {prefix}sign 0 0")
    lines += [
        "vckh ckhigh 0 dc 1.55",
        "vckl cklow 0 dc 1.25",
        "xrcki cklow ckip 0 rppd w=6u l=0.88u",
        "xrckib ckhigh ckin 0 rppd w=6u l=0.88u",
        "xrckq cklow ckqp 0 rppd w=6u l=0.88u",
        "xrckqb ckhigh ckqn 0 rppd w=6u l=0.88u",
    ]
    return lines


# bias_gen outputs of the buffer, the samplers and their offset DACs
SENSED_BIAS = ("ib2", "ib3", "ib4", "ib5", "ib6", "ib7", "ib8", "ib9", "ib20", "ib21")


def sensed(lines, nets):
    """Instance lines with these bias nets taken through zero-volt sensors from bias_gen."""
    result = []
    for line in lines:
        words = line.split()
        if words[0] != "xbias":
            words = [f"{word}_in" if word in nets else word for word in words]
        result.append(" ".join(words))
    return result + [f"vsense_{net} {net} {net}_in 0" for net in nets]


FRONT_CELLS = ("bias_gen", "rx_pad", "rx_term", "ctle_stage", "ctle_stage_cascode", "buffer", "sampler", "offset_dac")


FRONT_GROUPS = 4
OPERATING_CODE = 8


def front_deck(header, netlist, channel, folder, codes):
    lines = preamble(f"lane front end over the {channel} channel, CTLE codes {codes[0]} to {codes[-1]}", header,
                     netlist, [BUFFER, Path(folder) / f"channel_{channel}.sp"])
    lines += static_surroundings()
    lines += [f"vctle{bit} ctle{bit} 0 dc 0" for bit in range(4)]
    lines += [
        "* transmitter, 50 ohm a side at the termination's CM, 1 V open-circuit differential",
        "vtxcm txcm 0 dc 1.4",
        "vtxp txp txcm dc 0 ac 0.5",
        "vtxn txcm txn dc 0 ac 0.5",
        "rtxp txp chp 50",
        "rtxn txn chn 50",
        f"xchannel chp chn padp padn channel_{channel}",
        *sensed(lane_blocks(netlist, FRONT_CELLS), SENSED_BIAS),
        "* KLU halves the AC sweep's time and gives the same response within 1e-9",
        ".option klu",
        "* Every AC sweep keeps its operating point as a plot of its own, which gives the",
        "* bias figures without solving the operating point once more.",
        ".option keepopinfo",
        "* Every AC sweep solves its operating point from scratch, through gmin stepping",
        "* because the four samplers' latches sit on their metastable points. Gmin steps",
        "* of up to 1000 rather than 10 take 2.8 to 8 times fewer iterations at tt and",
        "* ff_cold and about as many at ss_hot, for the same response within 1e-6.",
        ".option gminfactor=1000",
        ".control",
        "set num_threads=1",
    ]
    for code in codes:
        lines += [f"alter vctle{bit} dc = {code >> bit & 1}*@vdd[dc]" for bit in range(4)]
        lines += [f"ac lin {FREQ_HZ.size} {FREQ_HZ[0]:.6g} {FREQ_HZ[-1]:.6g}",
                  f"write front_{channel}_{code}.raw v(c2p) v(c2n) v(txp) v(txn) v(samplep) v(samplen)"]
        if code == OPERATING_CODE:
            lines += ["setplot previous", f"write front_{channel}_op.raw all", "let cm = (v(c2p) + v(c2n))/2",
                      'echo "ctle_output_cm = $&cm"']
            for net in SENSED_BIAS:
                lines += [f"let {net}_current = i(vsense_{net})", f'echo "{net}_current = $&{net}_current"']
    lines += [".endc", ".end"]
    return lines


def node_voltages(plot):
    """Node voltages of an operating-point plot by net name, device-internal nodes left out."""
    values = {}
    for name, vector in plot.variables.items():
        found = re.fullmatch(r"v\(([^#()]+)\)", name)
        if found:
            value = float(np.real(np.asarray(vector).ravel()[0]))
            if not np.isfinite(value):
                raise BlockError(f"{name} is {value} in the front deck's operating point")
            values[found[1]] = value
    return values


def start_values(lane, deck, values):
    """Node voltages for the buffer deck's instances, from the front deck's operating point.

    lane holds the instances as the lane has them and deck the same ones as the
    buffer deck has them. A sampler that holds in the front deck takes the
    nodes of one that tracks there, because all four track in the buffer deck.
    Bias nets are read on the block side of their sensors. Every block's inner
    nodes are set, because the buffer's alone made the operating point fail at
    ss_hot."""
    low = {line.split()[2] for line in static_surroundings() if line.startswith("xrck") and line.split()[1] == "cklow"}
    instances = [line.split() for line in lane]
    if [words[0] for words in instances] != [line.split()[0] for line in deck]:
        raise BlockError("the buffer deck's instances differ from the lane's")
    tracking = [words for words in instances if words[-1] == "sampler" and words[3] in low]
    if not tracking:
        raise BlockError("no sampler tracks in the front deck")
    result = {}
    for own, line in zip(instances, deck):
        words = line.split()
        reference = own
        if own[-1] == "sampler" and own[3] not in low:
            reference = tracking[0]
        inside = [key for key in values if key.startswith(reference[0] + ".")]
        if not inside:
            raise BlockError(f"the front deck's operating point has no node inside {reference[0]}")
        result.update({words[0] + key[len(reference[0]):]: values[key] for key in inside})
        for net, reference_net in zip(words[1:], reference[1:]):
            key = f"{reference_net}_in" if reference_net in SENSED_BIAS else reference_net
            if key in values and net not in ("vcc", "vdd", "vss"):
                result.setdefault(net, values[key])
    return result


def buffer_deck(header, netlist, common_mode, currents, start, half):
    """One half of the buffer's DC transfer, its references and those of its load at the
    currents that bias_gen gives them in the front deck, starting from the front deck's
    operating point.

    With bias_gen in the deck, the operating point at the sweep's ends failed to
    converge inside bias_gen."""
    sign = {"up": 1, "down": -1}[half]
    lines = preamble(f"lane buffer with its sampler load, differential DC transfer, {half}", header, netlist,
                     [BUFFER])
    blocks = []
    lane = lane_blocks(netlist, ("buffer", "sampler", "offset_dac"))
    for line in lane:
        words = line.split()
        if words[-1] == "sampler":
            words[3:5] = ["cktrack", "ckhold"]
        blocks.append(" ".join(words))
    lines += [line for line in static_surroundings() if not line.startswith("xrck")]
    lines += [
        "* All four samplers track. A holding latch sits on its metastable point at",
        "* zero input, and the sweep lost convergence there.",
        "xrcktrack cklow cktrack 0 rppd w=6u l=0.88u",
        "xrckhold ckhigh ckhold 0 rppd w=6u l=0.88u",
        "",
        "* the second CTLE stage's output, held at its own common mode",
        "vdrive drive 0 dc 0",
        f"bip c2p 0 v={common_mode:.6f}+v(drive)/2",
        f"bin c2n 0 v={common_mode:.6f}-v(drive)/2",
        *[f"i{net} vcc {net} dc {currents[net]:.6g}" for net in SENSED_BIAS],
        *blocks,
        "",
        "* Start from the front deck's operating point, HBT thermal nodes included. From a",
        "* cold start the zero-input point failed at ff_cold under gmin stepping, source",
        "* stepping and the transient operating point.",
        *[f".nodeset v({net})={value:.6g}" for net, value in sorted(start_values(lane, blocks, start).items())],
        ".control",
        "set num_threads=1",
        "* Each half starts at zero input, because the operating point at either end failed.",
        f"dc vdrive 0 {sign * BUFFER_DC_SPAN} {sign * BUFFER_DC_STEP}",
        f"write buffer_dc_{half}.raw v(c2p) v(c2n) v(samplep) v(samplen)",
        ".endc",
        ".end",
    ]
    return lines


def front_run(header, netlist, folder, channel, codes):
    """Transfers of one group of CTLE codes, and at the operating code of the first channel
    the buffer's transfer and the bias figures."""
    name = f"front_{channel}_{codes[0]}"
    text = ngspice(folder, name, front_deck(header, netlist, channel, folder, codes))
    place = run_folder(folder, name)
    result = {"gains": {}}
    for code in codes:
        plot = raw(place / f"front_{channel}_{code}.raw")
        on_grid(plot)
        result["gains"][code] = transfer(plot, ("c2p", "c2n"), ("txp", "txn"))
        if channel == CHANNELS[0] and code == OPERATING_CODE:
            result["buffer_gain"] = transfer(plot, ("samplep", "samplen"), ("c2p", "c2n"))
            result["common_mode"] = logged(text, "ctle_output_cm")
            result["currents"] = {net: logged(text, f"{net}_current") for net in SENSED_BIAS}
            result["start"] = node_voltages(raw(place / f"front_{channel}_op.raw"))
    return result


def front_groups(folder):
    """(channel, codes) of every front run, the one with the operating code of the first channel first.
    The channels' subcircuits are written into the folder for the decks to include."""
    for channel in CHANNELS:
        (Path(folder) / f"channel_{channel}.sp").write_text(channel_text(channel))
    groups = [(channel, codes) for channel in CHANNELS for codes in split(range(CTLE_CODES), FRONT_GROUPS)]
    return sorted(groups, key=lambda group: not (group[0] == CHANNELS[0] and OPERATING_CODE in group[1]))


def front_gains(runs):
    """Transfers by channel, every code in order, from the front runs' results."""
    gains = {}
    for channel in CHANNELS:
        found = {}
        for run_channel, result in runs:
            if run_channel == channel:
                for code, row in result["gains"].items():
                    if code in found:
                        raise BlockError(f"CTLE code {code} of the {channel} channel came from two runs")
                    found[code] = row
        if sorted(found) != list(range(CTLE_CODES)):
            raise BlockError(f"the front runs of the {channel} channel gave codes {sorted(found)}")
        gains[channel] = np.array([found[code] for code in range(CTLE_CODES)])
    return gains


def bias_check(currents):
    if not all(50e-6 < value < 200e-6 for value in currents.values()):
        raise BlockError(f"bias_gen's outputs in the front deck are off: {currents}")


def buffer_dc(header, netlist, folder, operating):
    """The buffer's differential DC transfer, both halves side by side."""

    def half(name):
        deck = buffer_deck(header, netlist, operating["common_mode"], operating["currents"], operating["start"], name)
        ngspice(folder, f"buffer_dc_{name}", deck)
        dc = raw(run_folder(folder, f"buffer_dc_{name}") / f"buffer_dc_{name}.raw")
        return np.real(dc["v(c2p)"] - dc["v(c2n)"]), np.real(dc["v(samplep)"] - dc["v(samplen)"])

    halves = side_by_side([lambda: half("down"), lambda: half("up")])
    expected = int(round(BUFFER_DC_SPAN / BUFFER_DC_STEP)) + 1
    if any(values.size != expected for values, _ in halves):
        raise BlockError(f"a half of the buffer's DC sweep lacks some of its {expected} points")
    dc_in = np.concatenate([halves[0][0][:0:-1], halves[1][0]])
    dc_out = np.concatenate([halves[0][1][:0:-1], halves[1][1]])
    return dc_in, dc_out


# sampler

def sampler_circuit(header, netlist, currents):
    """The I data sampler and its offset DAC on the references that bias_gen gives them in the lane."""
    return preamble("data sampler, threshold and aperture", header, netlist) + [
        "vgnd vss 0 0",
        "vcc vcc 0 {vcc}",
        "vdd vdd 0 {vdd}",
        f"ibs vcc ibs dc {currents['ib4']:.6g}",
        f"ibd vcc ibd dc {currents['ib8']:.6g}",
        *[f"vs{bit} s{bit} 0 0" for bit in range(5)],
        "vsign sign 0 0",
        "",
        "* data at the buffer's output level through 50 ohm",
        "vdcm dcm 0 {vcc-0.15}",
        "vdp dp0 dcm pwl(0 0 1n 0)",
        "vdn dn0 dcm pwl(0 0 1n 0)",
        "rdp dp0 dp 50",
        "rdn dn0 dn 50",
        "",
        "* 8 GHz clock at the clock buffer's level, 18 ps edges through 50 ohm",
        "vckp ckp0 0 pulse(1.275 1.525 10p 18p 18p 44.5p 125p)",
        "vckn ckn0 0 pulse(1.525 1.275 10p 18p 18p 44.5p 125p)",
        "rckp ckp0 ckp 50",
        "rckn ckn0 ckn 50",
        "",
        "xs dp dn ckp ckn qp qn offp offn ibs vcc vss sampler",
        "xd offp offn s0 s1 s2 s3 s4 sign ibd vcc vdd vss offset_dac",
        "",
        "* its loads in the lane, the demultiplexer's input pair and two XOR top levels of the",
        "* phase detector, on rppd tails for their currents, because ideal tails and the whole",
        "* blocks with their latches at rest gave no operating point",
        "xqm1 dmx1 qp dmt vss npn13G2 Nx=1",
        "xqm2 dmx2 qn dmt vss npn13G2 Nx=1",
        "xrdm1 vcc dmx1 vss rppd w=10u l=1.85u",
        "xrdm2 vcc dmx2 vss rppd w=10u l=1.85u",
        "xrdm dmt vss vss rppd w=10u l=10.4u",
        *[f"xqa{index} pdx{top} {side} pdt{tail} vss npn13G2 Nx=1"
          for index, (top, side, tail) in enumerate([(1, "qp", 1), (2, "qn", 1), (2, "qp", 2), (1, "qn", 2),
                                                     (3, "qp", 3), (4, "qn", 3), (4, "qp", 4), (3, "qn", 4)], start=1)],
        *[f"xrpd{index}l vcc pdx{index} vss rppd w=1u l=2.38u" for index in range(1, 5)],
        *[f"xrpd{index} pdt{index} vss vss rppd w=1u l=27u" for index in range(1, 5)],
        "xcq1 qp vss cparasitic c=5f",
        "xcq2 qn vss cparasitic c=5f",
        "",
        "* the paralleled devices stop some transients at a clock edge under the default reltol",
        ".option reltol=1e-4",
    ]


def data_pwl(levels):
    """Differential data: the first level from 40 ps, each later one from halfway between rising edges."""
    points = [(0.0, 0.0), (40e-12, 0.0), (50e-12, levels[0])]
    for index, level in enumerate(levels[1:]):
        start = 203e-12 + index * CLOCK_PERIOD
        points += [(start, points[-1][1]), (start + 6e-12, level)]
    return points


def pulse_points(base, centre, height):
    """A triangle of the given height on a level, its corners at ramp spacing."""
    return [(centre - PULSE_RAMP, base), (centre, base + height), (centre + PULSE_RAMP, base)]


def pwl_text(points):
    return " ".join(f"{time_s * 1e12:.4f}p {value:.7f}" for time_s, value in points)


def sampler_run(folder, header, netlist, currents, name, tests, stop, max_step):
    """Sampler transients in one ngspice run, each (code, differential PWL points), and their plots."""
    lines = sampler_circuit(header, netlist, currents) + [".control", "set num_threads=1", "option noinit"]
    for index, (code, points) in enumerate(tests):
        magnitude = abs(code)
        levels = {f"vs{bit}": magnitude >> bit & 1 for bit in range(5)}
        levels["vsign"] = int(code < 0)
        lines += [f"alter {source} dc = {level * 1.0}*@vdd[dc]" if level else f"alter {source} dc = 0"
                  for source, level in levels.items()]
        half = [(time_s, value / 2) for time_s, value in points]
        lines += [f"alter @vdp[pwl] = [ {pwl_text(half)} ]",
                  f"alter @vdn[pwl] = [ {pwl_text([(t, -v) for t, v in half])} ]",
                  f"tran 1p {stop * 1e12:.1f}p 0 {max_step * 1e12:.3g}p",
                  f"write {name}_{index}.raw v(xs.mp) v(xs.mn) v(ckp) v(ckn) v(dp) v(dn)",
                  "destroy all"]
    lines += [".endc", ".end"]
    ngspice(folder, name, lines)
    plots = []
    for index in range(len(tests)):
        plot = raw(run_folder(folder, name) / f"{name}_{index}.raw")
        if plot["time"].real[-1] < 0.999 * stop:
            raise BlockError(f"sampler test {index} of {name} stopped at {plot['time'].real[-1] * 1e12:.1f} ps")
        plots.append(plot)
    return plots


def sampler_tests(folder, header, netlist, currents, name, tests, stop, max_step=4e-12):
    """Sampler transients split over parallel runs, their plots in the tests' order.

    Every transient solves its own operating point, so a test gives the same
    result in any run."""
    parts = split(tests, min(SLOTS.limit, -(-len(tests) // TESTS_PER_RUN)))
    names = [name] if len(parts) == 1 else [f"{name}_part{index}" for index in range(len(parts))]
    plots = side_by_side([lambda name=name, part=part: sampler_run(folder, header, netlist, currents, name, part,
                                                                   stop, max_step)
                          for name, part in zip(names, parts)])
    return joined(plots, len(tests))


def clock_crossings(plot):
    return crossings(plot["time"].real, plot["v(ckp)"].real - plot["v(ckn)"].real)


def depth_readings(plot, edge):
    """The master's differential at every depth after the clock crossing numbered edge."""
    time_s = plot["time"].real
    master = plot["v(xs.mp)"].real - plot["v(xs.mn)"].real
    edges = clock_crossings(plot)
    if edges.size <= edge:
        raise BlockError(f"the sampler test has only {edges.size} clock edges")
    if edges[edge] + DEPTHS[-1] > time_s[-1]:
        raise BlockError(f"the sampler test ends before its last reading at {(edges[edge] + DEPTHS[-1]) * 1e12:.1f} ps")
    return np.interp(edges[edge] + DEPTHS, time_s, master), edges[edge]


def threshold_levels(x_after0, x_after1):
    """Data sequence: 40 mV below, the first input, 40 mV above, the second input."""
    return data_pwl([x_after0 - 0.04, x_after0, x_after1 + 0.04, x_after1])


def offset_thresholds(folder, header, netlist, currents):
    """Threshold of every measured code, the mean of its thresholds after a 0 and after a 1."""
    codes = [sign * magnitude for magnitude in (*OFFSET_MEASURED, OFFSET_CHECK)
             for sign in ((1,) if magnitude == 0 else (-1, 1))]
    state = {code: {"readings": ([], []), "result": [None, None],
                    "next": [(NOMINAL_STEP * code - 1e-3, NOMINAL_STEP * code + 1e-3)] * 2} for code in codes}
    for round_index in range(SEARCH_ROUNDS):
        pending = [code for code in codes if None in state[code]["result"]]
        if not pending:
            break
        tests = []
        for code in pending:
            first, second = state[code]["next"]
            for pick in range(2):
                tests.append((code, threshold_levels(first[pick], second[pick])))
        plots = sampler_tests(folder, header, netlist, currents, f"threshold{round_index}", tests, 575e-12)
        for position, code in enumerate(pending):
            for pick in range(2):
                plot = plots[2 * position + pick]
                for decision in range(2):
                    x = state[code]["next"][decision][pick]
                    reading, _ = depth_readings(plot, DECIDING_EDGES[decision])
                    state[code]["readings"][decision].append((x, reading))
            for decision in range(2):
                if state[code]["result"][decision] is not None:
                    continue
                found, following = threshold_search(state[code]["readings"][decision], 2e-4 / 4 ** round_index)
                state[code]["result"][decision] = found
                if found is None:
                    state[code]["next"][decision] = following
                else:
                    state[code]["next"][decision] = (found, found)
    failed = [code for code in codes if None in state[code]["result"]]
    if failed:
        raise BlockError(f"no threshold found at offset codes {failed} in {SEARCH_ROUNDS} rounds")
    for code in codes:
        for decision, result in enumerate(state[code]["result"]):
            for x, reading in state[code]["readings"][decision]:
                if abs(x - result) > 5e-5 and (reading[-1] > 0) != (x > result):
                    raise BlockError(f"at offset code {code} a decision {DEPTHS[-1] * 1e12:.0f} ps after the edge "
                                     f"contradicts the threshold {result * 1e3:.3f} mV")
    thresholds = {code: sum(state[code]["result"]) / 2 for code in codes}
    memory = {code: state[code]["result"][0] - state[code]["result"][1] for code in codes}
    return thresholds, memory, state[0]["result"][0]


def sampler_figures(folder, header, netlist, currents):
    """Thresholds of the measured offset codes, the threshold memory, and the aperture at code 0."""
    thresholds, memory, base = offset_thresholds(folder, header, netlist, currents)
    return (thresholds, memory, *aperture(folder, header, netlist, currents, base))


def aperture(folder, header, netlist, currents, base):
    """Equivalent width of the sampler's sensitivity to a short pulse, and its centre.

    The data sits at the code-zero threshold after a 0, and a small triangle is
    added at each offset from the deciding clock edge. The change it makes in
    the master's differential at one depth, over the pulse's area, is the
    sensitivity at that offset."""
    probe = sampler_tests(folder, header, netlist, currents, "aperture_edge", [(0, threshold_levels(base, base))], 330e-12)
    edge = clock_crossings(probe[0])[DECIDING_EDGES[0]]
    tests = [(0, threshold_levels(base, base))]
    for offset in PULSE_OFFSETS:
        tests.append((0, threshold_levels(base, base)[:5] + pulse_points(base, edge + offset, PULSE_MV * 1e-3)))
    plots = sampler_tests(folder, header, netlist, currents, "aperture", tests, 330e-12, PULSE_RAMP)
    readings = np.array([depth_readings(plot, DECIDING_EDGES[0])[0] for plot in plots])
    area = PULSE_MV * 1e-3 * PULSE_RAMP
    for depth in reversed(range(len(DEPTHS))):
        if np.all(np.abs(readings[:, depth]) < LINEAR):
            sensitivity = (readings[1:, depth] - readings[0, depth]) / area
            width, centre = equivalent_width(PULSE_OFFSETS, sensitivity)
            return width, centre, DEPTHS[depth]
    raise BlockError("no depth keeps the aperture scan linear")


# ring

def table_points(current):
    """(name, code, early, late) of the table's sample codes, range 0 upwards and range 1 downwards."""
    points = []
    for rng, order in ((0, 1), (1, -1)):
        points += [("sample", code, 0, 0) for code in sample_codes(current, rng)[::order]]
    return points


def prop_points(code):
    return [("early", code, 1, 0), ("late", code, 0, 1)]


def target_code(table, target=TARGET_HZ):
    """(range, band, fine) of the table that puts the target nearest a band's middle."""
    entries = {(rng, band, fine): table[rng, band, column] / 1e9 for rng in range(RANGES) for band in range(BANDS)
               for column, fine in enumerate(RING_FINE_POINTS)}
    try:
        return tuple(int(value) for value in osc.target_code(entries, target / 1e9))
    except osc.OscError as error:
        raise BlockError(str(error)) from None


def constant(level):
    return f"[ 0 {level} 1 {level} ]"


def selector_sources(code, early, late):
    """Code, range, early and late lines, each from a PWL selector that the control section alters."""
    first = osc.Segment("first", code, early, late)
    lines = [line for line in osc.selected_sources(first) if not line.startswith("vs_")]
    lines += [f"vs_{name} s_{name} 0 pwl(0 {level} 1 {level})" for name, level in osc.selectors(first).items()]
    return lines


def data_sources(steps=()):
    """The sampler input held at one level, swapping polarity at each step time."""
    levels = (-0.02, -0.28)
    positive, negative = [(0.0, levels[0])], [(0.0, levels[1])]
    for index, at in enumerate(steps):
        before, after = (levels, levels[::-1])[index % 2], (levels[::-1], levels)[index % 2]
        positive += [(at, before[0]), (at + SELECT_RAMP, after[0])]
        negative += [(at, before[1]), (at + SELECT_RAMP, after[1])]
    return [
        f"vdatap datap vcc {osc.pwl(positive)}",
        f"vdatan datan vcc {osc.pwl(negative)}",
        "xrdp datap samplep vss rppd w=2u l=1.8u",
        "xrdn datan samplen vss rppd w=2u l=1.8u",
    ]


def offset_sources():
    lines = []
    for prefix in ("offi", "offb"):
        lines += [f"v{prefix}{bit} {prefix}{bit} 0 0" for bit in range(5)]
        lines.append(f"v{prefix}sign {prefix}sign 0 0")
    return lines


STEP_SAVED = ["ringip", "ringin", "ckip", "ckin", "samplep", "samplen", "earlyp", "earlyn", "latep", "laten",
              *osc.EARLY_LATE]


def ring_deck(header, netlist, title, sources, control, start=STARTS[0]):
    loads = osc.clock_instances(LANE.read_text(), Path(netlist).read_text())
    if start == STARTS[2]:
        supplies = [f"vcc vcc 0 {osc.pwl([(0, 0), (osc.RAMP, '{vcc}')])}",
                    f"vdd vdd 0 {osc.pwl([(0, 0), (osc.RAMP, '{vdd}')])}"]
        kick = ["* a small imbalance starts the ring, which a noiseless run leaves balanced",
                ".ic v(ringqp)=0.05 v(ringqn)=0"]
    else:
        supplies = ["vcc vcc 0 {vcc}", "vdd vdd 0 {vdd}"]
        kick = ["* a short push on one node starts the ring, which a noiseless run leaves balanced",
                "ikick ringqp vss pulse(0 200u 10p 10p 10p 40p 1)"]
    settings = ["set num_threads=1"]
    if start == STARTS[1]:
        # straight to the transient, because the other ways to the operating point fail here
        settings.append(f"optran 0 0 0 {OPTRAN_STEP:.6g} {OPTRAN_STOP:.6g} 0")
    return preamble(title, header, netlist) + [
        "vgnd vss 0 0",
        *supplies,
        *offset_sources(),
        *sources,
        *osc.instance_lines(loads),
        "",
        *kick,
        ".option klu itl4=100",
        ".control",
        *settings,
        *control,
        ".endc",
        ".end",
    ]


def start_of(start):
    return RAMP_START if start == STARTS[2] else 0.0


def tran_line(stop, start):
    return f"tran {RING_STEP} {stop + start_of(start):.6g} 0 {RING_STEP}" + (" uic" if start == STARTS[2] else "")


def point_control(points, name, stops, start=STARTS[0]):
    lines = []
    for index, ((_, code, early, late), stop) in enumerate(zip(points, stops, strict=True)):
        levels = osc.selectors(osc.Segment("point", code, early, late))
        lines += [f"alter @vs_{selector}[pwl] = {constant(level)}" for selector, level in levels.items()]
        lines += [tran_line(stop, start), f"write {name}_{index}.raw v(ringip) v(ringin)", "destroy all"]
    return lines


def point_frequencies(folder, name, stops, start=STARTS[0]):
    """Frequencies of a point deck's runs, read from its own folder."""
    begin = start_of(start)
    values = []
    for index, stop in enumerate(stops):
        plot = raw(run_folder(folder, name) / f"{name}_{index}.raw")
        time_s = plot["time"].real
        if time_s[-1] < 0.999 * (stop + begin):
            raise BlockError(f"ring point {index} of {name} stopped at {time_s[-1] * 1e9:.3f} ns")
        values.append(ring_frequency(time_s, plot["v(ringip)"].real - plot["v(ringin)"].real,
                                     POINT_START + begin, stop + begin))
    return values


def operating_point_failed(text):
    """Whether an ngspice log shows the deck's operating point failing."""
    return OPERATING_POINT_FAILED.search(text) is not None


def ring_ngspice(folder, name, deck, start=STARTS[0]):
    """Run a ring deck from the first of the starts, `start` and those after it, that
    finds the operating point, and return that start. Any other failure raises."""
    for later in STARTS[STARTS.index(start):]:
        try:
            ngspice(folder, name, deck(later))
            return later
        except BlockError:
            log = run_folder(folder, name) / f"{name}.log"
            if later == STARTS[-1] or not log.is_file() or not operating_point_failed(log.read_text(errors="replace")):
                raise
        print(f"model_blocks: {name} found no {later}, tried again from the next start", file=sys.stderr)


def header_temperature(header):
    """The die temperature that a corner's header sets."""
    found = HEADER_TEMPERATURE.findall(Path(header).read_text())
    if len(found) != 1:
        raise BlockError(f"{header} sets the temperature {len(found)} times, expected once")
    try:
        return float(found[0])
    except ValueError:
        raise BlockError(f".temp {found[0]!r} in {header} is not a number") from None


def header_supplies(header):
    """(vdd, vcc) that a corner's header sets."""
    text = Path(header).read_text()
    values = []
    for name, pattern in HEADER_SUPPLY.items():
        found = pattern.findall(text)
        if len(found) != 1:
            raise BlockError(f"{header} sets {name} {len(found)} times, expected once")
        try:
            values.append(float(found[0]))
        except ValueError:
            raise BlockError(f"{name} {found[0]!r} in {header} is not a number") from None
    return tuple(values)


def moved_header(header, temperature, folder, supplies=None):
    """A copy of the corner's header at another die temperature and, if given, other (vdd, vcc)."""
    header_temperature(header)
    text = HEADER_TEMPERATURE.sub(f".temp {temperature:g}", Path(header).read_text())
    name = f"header_{temperature:+.0f}c"
    if supplies is not None:
        header_supplies(header)
        for (key, pattern), value in zip(HEADER_SUPPLY.items(), supplies, strict=True):
            text = pattern.sub(f".param {key}={value:g}", text)
        name += "_vdd{:g}_vcc{:g}".format(*supplies).replace(".", "p")
    path = Path(folder) / f"{name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def drift_temperatures(own):
    return tuple(sorted(set(DRIFT_TEMPERATURES_C) | {float(own)}))


def range_slopes(samples):
    """Each range's slope of log frequency against log DAC current, end sample to end sample."""
    slopes = []
    for rng in range(RANGES):
        points = sorted((current, frequency) for (code, frequency), current in samples if code[0] == rng)
        if len(points) < 2:
            raise BlockError(f"range {rng} has fewer than two ring samples")
        (low_current, low_hz), (high_current, high_hz) = points[0], points[-1]
        slopes.append(float(np.log(high_hz / low_hz) / np.log(high_current / low_current)))
    return slopes


def anchor_codes(code):
    """The 8 GHz code and the range anchors, each once."""
    return tuple(dict.fromkeys([tuple(code), *RANGE_ANCHORS]))


def drift_table(table, current, moved, samples, anchors):
    """The ring table at another die temperature or other supplies.

    Every entry moves with its DAC current along its range's slope. Each range then moves
    by what the ring itself does at its anchors, given as {code: ratio} (the ring's frequency
    there over that at the corner), on a straight line in log DAC current between two
    anchors of a range and flat beyond them.
    """
    slopes = range_slopes([(sample, current[sample[0][1:]]) for sample in samples])
    entries = [(band, fine) for band in range(BANDS) for fine in RING_FINE_POINTS]
    if any(entry not in moved for entry in entries):
        raise BlockError("the moved DAC sweep lacks table codes")

    def dac_move(range_bit, code):
        return (osc.code_current(moved, code) / osc.code_current(current, code)) ** slopes[range_bit]

    result = np.zeros_like(table)
    for range_bit in range(RANGES):
        pins = sorted((float(np.log(osc.code_current(current, (band, fine)))),
                       float(np.log(ratio / dac_move(range_bit, (band, fine)))))
                      for (rng, band, fine), ratio in anchors.items() if rng == range_bit)
        if not pins:
            raise BlockError(f"range {range_bit} has no anchor")
        for band_code in range(BANDS):
            for column, fine_code in enumerate(RING_FINE_POINTS):
                here = float(np.log(current[(band_code, fine_code)]))
                pin = np.interp(here, [point for point, _ in pins], [value for _, value in pins])
                result[range_bit, band_code, column] = (table[range_bit, band_code, column]
                                                        * dac_move(range_bit, (band_code, fine_code)) * np.exp(pin))
    return result


def table_frequency(table, code):
    """The table's frequency at any code, on the lines through its band's three points."""
    rng, band, fine = code
    entries = {(rng, band, point): table[rng, band, column] for column, point in enumerate(RING_FINE_POINTS)}
    return osc.table_frequency(entries, code)


def point_stop(current, reference_current, reference_hz):
    """Run time of a ring point whose DAC current is `current`, from a point already measured."""
    guess = reference_hz * (current / reference_current) ** GUESS_EXPONENT
    return max(POINT_STOP_MIN, POINT_START + POINT_PERIODS / guess)


def point_deck(header, netlist, title, points, name, stops, start=STARTS[0]):
    return ring_deck(header, netlist, title, selector_sources(*points[0][1:]) + data_sources(),
                     point_control(points, name, stops, start), start)


def step_deck(header, netlist, code, start=STARTS[0]):
    """Early asserted at STEP_TIME, then data steps while the ring runs at the code."""
    begin = start_of(start)
    step = begin + STEP_TIME
    sources = selector_sources(code, 0, 0)
    sources = [line for line in sources if not line.startswith("vs_early ")]
    sources.append(f"vs_early s_early 0 {osc.pwl([(0, 0), (step, 0), (step + SELECT_RAMP, 1)])}")
    steps = [begin + DATA_START + index * DATA_STEP_SPACING for index in range(DATA_STEPS)]
    saved = " ".join(f"v({name})" for name in STEP_SAVED)
    control = [tran_line(STEP_STOP, start), f"write ring_step.raw {saved}"]
    return ring_deck(header, netlist, "ring with the lane's clock loads, prop path step and data steps",
                     sources + data_sources(steps), control, start)


def step_figures(plot, start=STARTS[0]):
    """Frequency before the early step, delay of the prop path with the ring from the step, and
    delay of the samplers with the phase detector from the data steps."""
    begin = start_of(start)
    time_s = plot["time"].real
    if time_s[-1] < 0.999 * (STEP_STOP + begin):
        raise BlockError(f"the step run stopped at {time_s[-1] * 1e9:.3f} ns")
    ring = plot["v(ringip)"].real - plot["v(ringin)"].real
    control = plot[f"v({osc.EARLY_LATE[0]})"].real - plot[f"v({osc.EARLY_LATE[1]})"].real
    rising = crossings(time_s, control)
    rising = rising[(rising > begin + STEP_TIME - 0.05e-9) & (rising < begin + STEP_TIME + 0.1e-9)]
    if rising.size != 1:
        raise BlockError("the early line does not rise once at its step")
    try:
        edges = clock_edges(time_s, ring)
    except BitsError as error:
        raise BlockError(f"the ring does not run in the step run ({error})") from None
    prop_delay, fast_change = step_delay(edges, rising[0], STEP_BEFORE, STEP_AFTER)
    neither = ring_frequency(time_s, ring, begin + POINT_START, begin + STEP_TIME)

    sample = plot["v(samplep)"].real - plot["v(samplen)"].real
    late = time_s >= begin + DATA_START - 0.05e-9
    transitions = np.sort(np.concatenate([crossings(time_s[late], sample[late]),
                                          crossings(time_s[late], sample[late], rising=False)]))
    if transitions.size != DATA_STEPS:
        raise BlockError(f"{transitions.size} data transitions at the samplers, expected {DATA_STEPS}")
    clock = plot["v(ckip)"].real - plot["v(ckin)"].real
    data_edges = np.sort(np.concatenate([crossings(time_s, clock), crossings(time_s, clock, rising=False)]))
    outputs = [crossings(time_s, plot["v(earlyp)"].real - plot["v(earlyn)"].real),
               crossings(time_s, plot["v(latep)"].real - plot["v(laten)"].real)]
    outputs = [rise[rise > begin + DATA_START] for rise in outputs]
    detector_delay, used = decision_delays(transitions, data_edges, outputs, window=12 * np.median(np.diff(data_edges)))
    return neither, prop_delay, fast_change, detector_delay, used


def ring_points(header, netlist, folder, name, title, points, stops, start):
    """Frequencies of ring points in a deck of their own, and the start that it needed."""
    start = ring_ngspice(folder, name, lambda start: point_deck(header, netlist, title, points, name, stops, start),
                         start)
    return point_frequencies(folder, name, stops, start), start


def ring_run(header, netlist, folder):
    folder = Path(folder)
    cells = osc.clock_instances(LANE.read_text(), Path(netlist).read_text(), osc.DAC_CELLS)

    # The DAC sweep and the slowest code hold one slot between them, because every
    # other ring run waits for both.
    with SLOTS.held():
        place = run_folder(folder, "osc_dac")
        place.mkdir(parents=True, exist_ok=True)
        try:
            osc.simulate(place, "osc_dac", osc.sweep_deck(header, netlist, cells, osc.table_codes()))
            current = osc.dac_currents(place)
        except osc.OscError as error:
            raise BlockError(str(error)) from None
        points = table_points(current)
        slowest = points[0][1]
        (first,), start = ring_points(header, netlist, folder, "ring_first",
                                      "ring with the lane's clock loads, slowest code", points[:1], [FIRST_STOP],
                                      STARTS[0])

    # The rest go straight to the start that the first deck needed.
    stops = [point_stop(current[code[1:]], current[slowest[1:]], first) for _, code, _, _ in points[1:]]
    found = side_by_side([
        lambda index=index, point=point, stop=stop: ring_points(
            header, netlist, folder, f"ring_point{index}", f"ring with the lane's clock loads, table code {point[1]}",
            [point], [stop], start)[0][0]
        for index, (point, stop) in enumerate(zip(points[1:], stops, strict=True))])
    frequency = [first, *found]
    samples = [(code, value) for (_, code, _, _), value in zip(points, frequency, strict=True)]
    table = ring_table(current, samples)

    # prop path at the code for 8 GHz, which also checks the table between its samples,
    # and neither from the step run, before its step
    code = target_code(table)
    stop = point_stop(osc.code_current(current, code[1:]), current[slowest[1:]], first)

    def prop(point):
        return ring_points(header, netlist, folder, f"ring_{point[0]}", "ring with the lane's clock loads, prop path",
                           [point], [stop], start)[0][0]

    def step():
        own = ring_ngspice(folder, "ring_step", lambda start: step_deck(header, netlist, code, start), start)
        return step_figures(raw(run_folder(folder, "ring_step") / "ring_step.raw"), own)

    # The ring table at other die temperatures, the corner's process and supplies kept.
    # Moving the die moves the DAC's currents, and with them how many fine codes a band
    # is worth, as well as the ring, so each temperature has its own DAC sweep and a ring
    # run at the 8 GHz code and the range anchors.
    own = header_temperature(header)
    temperatures = drift_temperatures(own)
    anchors = anchor_codes(code)
    # written once here, before any run can read them
    headers = {temperature: moved_header(header, temperature, folder / "drift") for temperature in temperatures}
    moved = [moved_conditions(headers[value], netlist, folder, cells, anchors, stop, f"{value:+.0f}c",
                              sweep=value != own)
             for value in temperatures]
    calls = [lambda point=point: prop(point) for point in prop_points(code)] + [step]
    calls += [call for anchor_run, sweep_run in moved for call in (anchor_run, sweep_run) if call is not None]
    results = side_by_side(calls)
    early, late, (neither, prop_delay, fast_change, detector_delay, used) = results[:3]
    rest = iter(results[3:])
    anchor_hz, currents = {}, {}
    for value, (_, sweep_run) in zip(temperatures, moved, strict=True):
        anchor_hz[value] = dict(zip(anchors, next(rest), strict=True))
        currents[value] = next(rest) if sweep_run is not None else current
    held_out = float(table_frequency(table, code) / neither - 1)
    drift_tables = np.array([
        drift_table(table, current, currents[value],
                    samples, {anchor: anchor_hz[value][anchor] / anchor_hz[own][anchor] for anchor in anchors})
        for value in temperatures])
    return {
        "temperature": float(own), "drift_c": np.array(temperatures), "drift_tables": drift_tables,
        "drift_hz": np.array([anchor_hz[value][tuple(code)] for value in temperatures]),
        "anchors": anchors, "anchor_hz": anchor_hz, "stop": stop, "cells": cells,
        "table": table, "current": current, "samples": samples, "held_out": held_out,
        "early": early / neither - 1, "late": late / neither - 1, "neither_hz": neither, "code": code,
        "prop_delay": prop_delay, "fast_change": fast_change, "detector_delay": detector_delay,
        "transitions_used": used, "start": start,
    }


def moved_conditions(header, netlist, folder, cells, anchors, stop, label, sweep=True):
    """Two calls for a moved header: the ring at the anchors and, if asked, the DAC sweep.

    The ring runs try every start in turn, whatever the corner needed, because at ff and
    27 C the operating point is found and the transient then stops on a time step too small.
    """
    name = f"ring_drift_{label}"

    def anchor_run():
        failures = []
        for first in STARTS:
            try:
                return ring_points(header, netlist, folder, name, f"ring with the lane's clock loads, {label}",
                                   [("drift", anchor, 0, 0) for anchor in anchors],
                                   [DRIFT_STOP_SCALE * stop] * len(anchors), first)[0]
            except BlockError as error:
                failures.append(f"from the {first}: {error}")
                print(f"model_blocks: {name} failed from the {first}, tried again from the next start",
                      file=sys.stderr)
        raise BlockError("; ".join(failures))

    def sweep_run():
        place = run_folder(folder, f"osc_dac_{label}")
        place.mkdir(parents=True, exist_ok=True)
        with SLOTS.held():
            try:
                osc.simulate(place, "osc_dac", osc.sweep_deck(header, netlist, cells, osc.table_codes()))
                return osc.dac_currents(place)
            except osc.OscError as error:
                raise BlockError(f"{label}: {error}") from None

    return anchor_run, (sweep_run if sweep else None)


def supply_end(header, netlist, folder, ring, supplies):
    """Ring tables at the corner's temperatures with both supplies at (vdd, vcc).

    Each temperature has its own DAC sweep and ring run at the anchors, and the tables
    move from the corner's own as the drift tables do.
    """
    folder = Path(folder)
    label = "vdd{:g}_vcc{:g}".format(*supplies).replace(".", "p")
    anchors, own = ring["anchors"], ring["temperature"]
    moved = [moved_conditions(moved_header(header, value, folder / "drift", supplies), netlist, folder,
                              ring["cells"], anchors, ring["stop"], f"{value:+.0f}c_{label}")
             for value in ring["drift_c"]]
    results = side_by_side([call for pair in moved for call in pair])
    tables, ratios = [], []
    for index in range(len(moved)):
        found, current = results[2 * index], results[2 * index + 1]
        pins = {anchor: value / ring["anchor_hz"][own][anchor] for anchor, value in zip(anchors, found, strict=True)}
        ratios.append(pins)
        tables.append(drift_table(ring["table"], ring["current"], current, ring["samples"], pins))
    return np.array(tables), ratios


def supply_parameters(parameters, header, netlist, folder, ring, name, supplies):
    """The corner's parameters with the ring's tables at other supplies. Only the ring moves:
    the front end, the buffer, the samplers and the proportional step keep the corner's supplies."""
    tables, ratios = supply_end(header, netlist, folder, ring, supplies)
    own = list(ring["drift_c"]).index(ring["temperature"])
    notes = dict(parameters.notes)
    notes["ring_supplies"] = (
        f"ring tables with vdd {supplies[0]:g} V and vcc {supplies[1]:g} V ({name}) at "
        f"{', '.join(f'{value:g}' for value in ring['drift_c'])} C: a DC sweep of the osc DAC and the ring with the "
        "lane's clock loads at " + ", ".join(str(anchor) for anchor in ring["anchors"]) + " at each, against the "
        "corner's own at its temperature: " + "; ".join(
            ", ".join(f"{(value - 1) * 100:+.2f} %" for value in pins.values()) for pins in ratios)
        + "; the other parameters keep the corner's supplies")
    moved = replace(parameters, ring_hz=tables[own], ring_drift_hz=tables, notes=notes)
    try:
        moved.check()
    except ParameterError as error:
        raise BlockError(f"the {name} parameters fail their own check: {error}") from None
    return moved


def codes_of(codes):
    """(range, band, fine) from a Codes object or a mapping."""
    try:
        if isinstance(codes, dict):
            values = (codes["range"], codes["band"], codes["fine"])
        else:
            values = (codes.range, codes.band, codes.fine)
    except (KeyError, AttributeError) as error:
        raise BlockError(f"the codes lack {error}") from None
    rng, band, fine = (int(value) for value in values)
    if not 0 <= rng < RANGES or not 0 <= band < BANDS or not 0 <= fine < 64:
        raise BlockError(f"codes range {rng}, band {band}, fine {fine} are out of bounds")
    return rng, band, fine


def ring_check(codes, corner_name, header, netlist, folder):
    """The ring's frequency at these codes, with the lane's clock loads, from a short transient."""
    code = codes_of(codes)
    Path(folder).mkdir(parents=True, exist_ok=True)
    name = "ring_check_{}_{}_{}".format(*code)
    points = [("check", code, 0, 0)]
    stops = [CHECK_STOP]
    start = ring_ngspice(folder, name, lambda start: point_deck(
        header, netlist, f"ring at range {code[0]} band {code[1]} fine {code[2]}, {corner_name}", points, name, stops,
        start))
    return point_frequencies(folder, name, stops, start)[0]


# the whole set

def simulate(corner_name, header, netlist, folder):
    """Every lane model parameter at this corner, from block simulations in this folder."""
    # Every run works in a folder of its own, so the decks include by absolute paths.
    folder, header, netlist = (Path(path).resolve() for path in (folder, header, netlist))
    folder.mkdir(parents=True, exist_ok=True)
    start = time.process_time()
    wall = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    CPU_SECONDS.clear()
    SLOTS.stopped.clear()

    # Three chains side by side: the ring, the front run that gives the bias with the
    # buffer and sampler runs that need it, and the other front runs.
    groups = front_groups(folder)

    def sampler_side():
        with SLOTS.ranked(1):
            operating = front_run(header, netlist, folder, *groups[0])
            bias_check(operating["currents"])
            dc, sampler = side_by_side([lambda: buffer_dc(header, netlist, folder, operating),
                                        lambda: sampler_figures(folder, header, netlist, operating["currents"])])
        return operating, dc, sampler

    def other_fronts():
        with SLOTS.ranked(2):
            return side_by_side([lambda group=group: front_run(header, netlist, folder, *group)
                                 for group in groups[1:]])

    def ring_side():
        with SLOTS.ranked(0):
            return ring_run(header, netlist, folder)

    (operating, (dc_in, dc_out), sampler), others, ring = side_by_side([sampler_side, other_fronts, ring_side])
    gains = front_gains(list(zip([channel for channel, _ in groups], [operating, *others], strict=True)))
    buffer_gain, common_mode, currents = operating["buffer_gain"], operating["common_mode"], operating["currents"]
    thresholds, memory, width, centre, depth = sampler
    offsets = offset_table({code: value for code, value in thresholds.items() if abs(code) != OFFSET_CHECK})
    latency = (ring["detector_delay"] + ring["prop_delay"]) / UI

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (children.ru_utime + children.ru_stime - before.ru_utime - before.ru_stime
           + time.process_time() - start)
    superposition = {value: float(bit_sum(thresholds, value) - thresholds[value]) * 1e3 for value in (-20, 20)}
    check = max(abs(thresholds[value] - offsets[value + OFFSET_CODES]) for value in (-OFFSET_CHECK, OFFSET_CHECK))
    notes = {
        "run": f"benches/model_blocks.py at {corner_name} through signoff sim, run folder {shown(folder)}, "
               f"schematic, {cpu:.0f} CPU s",
        "front_gain": "AC, transmitter open-circuit differential to the second CTLE output, channel ladder without "
                      "its delay lines, pads, rx_term, both CTLE stages and the buffer with four samplers, bias_gen",
        "buffer_gain": "AC, second CTLE output to the sampler input, four samplers and their offset DACs as load",
        "buffer_dc": f"DC sweep of the differential input at the CTLE output CM {common_mode:.4f} V, four "
                     "samplers tracking and their offset DACs as load, every reference at the current that "
                     f"bias_gen gives it in the front deck ({min(currents.values()) * 1e6:.1f} to "
                     f"{max(currents.values()) * 1e6:.1f} uA)",
        "offset_threshold_mv": "sampler transients as the sampler bench but on bias_gen's currents from the front "
                               "deck, mean of the thresholds after a 0 and after "
                               f"a 1, codes {', '.join(f'+-{value}' for value in OFFSET_MEASURED[1:])} and 0 "
                               "simulated, other codes on a monotone cubic over the magnitude for each sign; code 0 "
                               "plus the bits' own steps lies off the simulated -20 by "
                               f"{superposition[-20]:.3f} mV and +20 by {superposition[20]:.3f} mV; the cubic "
                               f"misses the simulated +-{OFFSET_CHECK}, which it leaves out, by up to "
                               f"{check * 1e3:.3f} mV",
        "aperture_ps": "area over peak of the master's response to a 3 ps triangle against its time from the "
                       f"clock edge, read {depth * 1e12:.0f} ps after the edge; centre {centre * 1e12:.2f} ps "
                       "from the clock crossing",
        "ring_hz": f"DC sweep of the osc DAC at every table code, and the ring with the lane's clock loads at "
                   f"{SAMPLES_PER_RANGE} codes a range, frequency against DAC current in log-log through them; "
                   f"the table misses the simulated ring at its 8 GHz code {ring['code']} by "
                   f"{ring['held_out'] * 100:+.3f} %"
                   + {STARTS[0]: "",
                      STARTS[1]: f"; the ring decks have no operating point here and start from ngspice's transient "
                                 f"operating point ({OPTRAN_STOP * 1e9:g} ns in steps of up to "
                                 f"{OPTRAN_STEP * 1e12:g} ps from zero)",
                      STARTS[2]: f"; the ring decks have no operating point here and start from a "
                                 f"{osc.RAMP * 1e9:g} ns supply ramp with uic, read from {RAMP_START * 1e9:g} ns on"}
                   [ring["start"]],
        "prop": f"settled ring frequency with the lane's clock loads at {ring['code']} with early alone and late "
                f"alone asserted into prop_path, against neither ({ring['neither_hz'] / 1e9:.5f} GHz); "
                f"0.3 to 0.9 ns after a step on the early line the ring runs {ring['fast_change'] * 100:+.3f} % off",
        "ring_drift": "at die temperatures "
                      f"{', '.join(f'{value:g}' for value in ring['drift_c'])} C, the corner's process and "
                      "supplies, the ring with the lane's clock loads, bias_gen and the osc DAC at its 8 GHz code "
                      f"{ring['code']} ran at {', '.join(f'{value / 1e9:.4f}' for value in ring['drift_hz'])} GHz; "
                      "each table entry moves with its own DAC current from a DC sweep at that temperature, along "
                      "its range's log-log slope, and each range with the ring at its anchors ("
                      + ", ".join(str(anchor) for anchor in ring["anchors"]) + "), on a line in log DAC current "
                      "between two anchors of a range",
        "loop_latency_ui": "sum of measured block delays: data-sampler clock edge to the phase detector's output "
                           f"({ring['detector_delay'] * 1e12:.2f} ps, median of {ring['transitions_used']} data steps) "
                           f"and prop_path with the ring ({ring['prop_delay'] * 1e12:.2f} ps, the equivalent "
                           "instantaneous frequency step of a step on the early line)",
    }
    parameters = LaneParameters(
        corner=corner_name,
        freq_hz=FREQ_HZ.copy(),
        front_gain=gains,
        buffer_gain=buffer_gain,
        buffer_dc_in_v=dc_in,
        buffer_dc_out_v=dc_out,
        offset_threshold_mv=offsets * 1e3,
        aperture_ps=width * 1e12,
        ring_hz=ring["table"],
        prop_early_fraction=float(ring["early"]),
        prop_late_fraction=float(ring["late"]),
        loop_latency_ui=float(latency),
        temperature_c=ring["temperature"],
        ring_drift_c=ring["drift_c"],
        ring_drift_hz=ring["drift_tables"],
        notes=notes,
    )
    try:
        parameters.check()
    except ParameterError as error:
        raise BlockError(f"the parameters fail their own check: {error}") from None
    simulate.details = {"memory": memory, "thresholds": thresholds, "ring": ring, "centre": centre, "cpu": cpu,
                        "offset_check": check, "wall": time.monotonic() - wall}
    return parameters


def shown(path):
    """A path relative to the project when it lies inside it."""
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def rounded(value, digits=6):
    """Values rounded to significant digits, so that the saved set stays small."""
    if isinstance(value, dict):
        return {key: rounded(item, digits) for key, item in value.items()}
    array = np.asarray(value)
    if np.iscomplexobj(array):
        return rounded(array.real, digits) + 1j * rounded(array.imag, digits)
    if array.dtype.kind != "f":
        return value
    with np.errstate(divide="ignore"):
        scale = np.where(array == 0, 0, np.floor(np.log10(np.abs(np.where(array == 0, 1, array)))))
    factor = 10.0 ** (digits - 1 - scale)
    result = np.round(array * factor) / factor
    return result if array.ndim else float(result)


def summary(parameters):
    """name = number lines of every parameter."""
    lines = []
    for channel in CHANNELS:
        gain = np.abs(parameters.front_gain[channel])
        at8 = int(np.argmin(np.abs(parameters.freq_hz - 8e9)))
        for code in (0, 8, 15):
            lines.append((f"front_{channel}_code{code}_dc_db", 20 * np.log10(gain[code, 0])))
            lines.append((f"front_{channel}_code{code}_8g_db", 20 * np.log10(gain[code, at8])))
    buffer = np.abs(parameters.buffer_gain)
    lines += [("buffer_gain_0g1_db", 20 * np.log10(buffer[0])),
              ("buffer_gain_8g_db", 20 * np.log10(buffer[79])),
              ("buffer_dc_out_max_v", float(np.max(parameters.buffer_dc_out_v))),
              ("buffer_dc_out_min_v", float(np.min(parameters.buffer_dc_out_v)))]
    offsets = parameters.offset_threshold_mv
    lines += [("offset_m20_mv", offsets[0]), ("offset_m1_mv", offsets[19]), ("offset_0_mv", offsets[20]),
              ("offset_p1_mv", offsets[21]), ("offset_p20_mv", offsets[40]),
              ("aperture_ps", parameters.aperture_ps)]
    table = parameters.ring_hz
    for rng in range(RANGES):
        lines += [(f"ring_range{rng}_low_ghz", table[rng, 0, 0] / 1e9),
                  (f"ring_range{rng}_high_ghz", table[rng, -1, -1] / 1e9)]
    # the drift at the table entry nearest 8 GHz
    nearest = np.unravel_index(np.argmin(np.abs(np.log(table / TARGET_HZ))), table.shape)
    for temperature, moved in zip(parameters.ring_drift_c, parameters.ring_drift_hz, strict=True):
        if temperature != parameters.temperature_c:
            lines.append((f"ring_drift_{'m' if temperature < 0 else 'p'}{abs(temperature):.0f}c_pct",
                          (moved[nearest] / table[nearest] - 1) * 100))
    lines += [("prop_early_pct", parameters.prop_early_fraction * 100),
              ("prop_late_pct", parameters.prop_late_fraction * 100),
              ("loop_latency_ui", parameters.loop_latency_ui)]
    return lines


def main():
    try:
        corner_name = os.environ["SIGNOFF_CORNER"]
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        sys.exit(f"model_blocks: run through signoff ({missing} is not set)")
    copies = sys.argv[2:] if len(sys.argv) > 2 and sys.argv[1] == "--save" else []
    if len(sys.argv) > 1 and not copies:
        sys.exit("model_blocks: the only option is --save PATH ...")
    try:
        parameters = simulate(corner_name, header, netlist, folder)
        for name, value in summary(parameters):
            print(f"{name} = {value:.6g}")
        details = simulate.details
        ring = details["ring"]
        print(f"offset_cubic_check_mv = {details['offset_check'] * 1e3:.4f}")
        print(f"ring_8g_range = {ring['code'][0]}")
        print(f"ring_8g_band = {ring['code'][1]}")
        print(f"ring_8g_fine = {ring['code'][2]}")
        print(f"ring_8g_ghz = {ring['neither_hz'] / 1e9:.5f}")
        print(f"ring_table_error_pct = {ring['held_out'] * 100:.4f}")
        print(f"prop_fast_early_pct = {ring['fast_change'] * 100:.4f}")
        print(f"detector_delay_ps = {ring['detector_delay'] * 1e12:.2f}")
        print(f"prop_ring_delay_ps = {ring['prop_delay'] * 1e12:.2f}")
        print(f"sampler_memory_max_mv = {max(abs(value) for value in details['memory'].values()) * 1e3:.4g}")
        print(f"aperture_centre_ps = {details['centre'] * 1e12:.4g}")
        for name, seconds in CPU_SECONDS.items():
            print(f"cpu_{name}_s = {seconds:.1f}")
        print(f"cpu_s = {details['cpu']:.1f}")
        print(f"wall_s = {details['wall']:.1f}")
        for name in ("freq_hz", "front_gain", "buffer_gain", "buffer_dc_in_v", "buffer_dc_out_v",
                     "offset_threshold_mv", "ring_hz", "ring_drift_hz"):
            setattr(parameters, name, rounded(getattr(parameters, name)))
        parameters.notes["command"] = " ".join(["python3 benches/model_blocks.py", *sys.argv[1:]])
        for path in [folder / "model_parameters.json", *map(Path, copies)]:
            save(parameters, path)
    except (BlockError, BitsError, osc.OscError, ParameterError, OSError, KeyError, ValueError) as error:
        sys.exit(f"model_blocks: {type(error).__name__}: {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
