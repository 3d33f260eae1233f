#!/usr/bin/env python3
"""Ring table, 8 GHz codes, start-up and device bias, with the lane's clock loads and bias."""

import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.bits import BitsError, clock_edges  # noqa: E402
from measure.spice_raw import RawError, read_raw  # noqa: E402

BANDS = 32
FINE_POINTS = (0, 32, 63)
RANGES = (0, 1)
TARGET_GHZ = 8.0

# Frequency is sampled at the ends of each range and read between them through
# the DAC's own currents, a power law. It can miss a middle band by 1.5 %, which
# the checks take out, and the overlap of neighbouring bands comes from the DAC
# currents, so the rows need no more points.
SAMPLE_CODES = ((0, 0), (31, 63))

RAMP = 1e-9
# The start-up runs at the slowest code until the ring has settled, looked at
# from START_FIRST every START_STEP up to START_LIMIT, because bias_gen settles
# in 4.5 ns at tt and ff_cold but drifts until 12 ns at ss_hot. Each look costs
# a raw file and 0.7 CPU seconds.
START_FIRST = 6.5e-9
START_STEP = 0.5e-9
START_LIMIT = 13e-9
# The samples run for fixed times, long enough at ss_hot, where the DAC is
# slowest, for the ring to come within 0.05 % and give two windows.
SAMPLE_SETTLE = (2.5e-9, 1.1e-9, 2.6e-9)
# A check is looked at after CHECK_SETTLE and then every CHECK_STEP, CHECK_LOOKS
# times in all. The first check may turn the range bit off and the second may
# change the band, after which the ring can undershoot by 12 % and still move by
# 1.1 % in two periods 1.4 ns later (band 16 to 15 at ff_hot_low). The second
# check comes from the table bent through the first, a third would cost 15 CPU
# seconds at ff_cold.
CHECK_SETTLE = (2.1e-9, 1.4e-9)
CHECK_STEP = 0.25e-9
CHECK_LOOKS = 9
CHECKS = len(CHECK_SETTLE)
# Frequency over the last WINDOW of a segment, and at least PERIODS periods.
WINDOW = 0.2e-9
PERIODS = 2
# The window before must agree within SETTLED, and a looked-at segment has
# settled once its frequency moves less than that over its look interval. The
# ring starts where it stays within the codes' own tolerance of its settled
# frequency.
SETTLED = 1e-3
START_TOLERANCE = 1.5e-3
# Trapezoidal steps of 4 ps read the ring 0.03 % above 3 ps steps (tt, 5.2 GHz).
MAX_STEP = "4p"

LOAD_CELLS = ("bias_gen", "sampler", "offset_dac", "ring_osc", "osc_dac", "clk_buf", "alexander_pd", "prop_path", "div2")
DAC_CELLS = ("bias_gen", "osc_dac")
BLOCK_SUPPLIES = {"ring_osc": {"vcc": "vccring"}, "osc_dac": {"vdd": "vdddac"}, "clk_buf": {"vcc": "vccclk"}}
EARLY_LATE = ("epb", "enb", "lpb", "lnb")
KIT_DEVICES = ("npn13g2", "sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim", "cparasitic")
RANGE_SWITCHES = ("xring.rng1", "xring.rng2")


class OscError(Exception):
    pass


# netlists

def lane_instances(text):
    """Instance lines of the lane subcircuit as (name, nets, cell, parameters)."""
    body = re.search(r"(?ims)^\.subckt\s+lane\b.*?$(.*?)^\.ends\b", text)
    if not body:
        raise OscError("spice/lane.sp holds no .subckt lane")
    lines = []
    for line in body[1].splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    instances = []
    for line in lines:
        if not line.lower().startswith("x"):
            continue
        words = line.split()
        positional = [word for word in words[1:] if "=" not in word]
        parameters = [word for word in words[1:] if "=" in word]
        instances.append((words[0], positional[:-1], positional[-1], parameters))
    return instances


def subckt(netlist, cell):
    """Ports and body lines of a subcircuit in the netlist."""
    netlist = re.sub(r"\n\+", " ", netlist)
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\s+([^\n]*)$(.*?)^\.ends\b", netlist)
    if not body:
        raise OscError(f"the netlist has no .subckt {cell}")
    return body[1].split(), body[2].splitlines()


def clock_instances(lane_text, netlist, cells=LOAD_CELLS):
    """The lane's instances of these cells, the proportional path driven from the bench
    and the DAC's outputs through current sensors."""
    chosen = []
    for name, nets, cell, parameters in lane_instances(lane_text):
        if cell not in cells:
            continue
        ports, _ = subckt(netlist, cell)
        named = dict(zip(ports, nets))
        if cell == "prop_path":
            for port, net in zip(("earlyp", "earlyn", "latep", "laten"), EARLY_LATE):
                named[port] = net
        if cell == "osc_dac":
            named["iin"] += "_dac"
            named["ilat"] += "_dac"
        for rail, supply in BLOCK_SUPPLIES.get(cell, {}).items():
            named[rail] = supply
        chosen.append((name, [named[port] for port in ports], cell, parameters))
    missing = set(cells) - {cell for _, _, cell, _ in chosen}
    if missing:
        raise OscError(f"spice/lane.sp has no instance of {sorted(missing)}")
    return park_bias_outputs(chosen + lane_devices(lane_text, chosen), netlist)


def lane_devices(lane_text, chosen):
    """Kit devices placed in the lane itself, such as the clock buffers' dummy loads.

    Devices joined by nets that no block touches form one group, and a group comes along
    only if every block net that it touches belongs to the chosen instances.
    """
    instances = lane_instances(lane_text)
    devices = [entry for entry in instances if entry[2].lower() in KIT_DEVICES]
    block_nets = {net for _, nets, cell, _ in instances if cell.lower() not in KIT_DEVICES for net in nets}
    chosen_nets = {net for _, nets, _, _ in chosen for net in nets}
    group = list(range(len(devices)))

    def root(index):
        while group[index] != index:
            index = group[index]
        return index

    owner = {}
    for index, (_, nets, _, _) in enumerate(devices):
        for net in nets:
            if net in block_nets:
                continue
            if net in owner:
                group[root(index)] = root(owner[net])
            else:
                owner[net] = index
    outside = {}
    for index, (_, nets, _, _) in enumerate(devices):
        outside.setdefault(root(index), set()).update(net for net in nets if net in block_nets)
    return [device for index, device in enumerate(devices) if outside[root(index)] <= chosen_nets]


def park_bias_outputs(chosen, netlist):
    """bias_gen outputs that feed none of the chosen blocks go to vcc, as spare outputs do."""
    used = [net for _, nets, cell, _ in chosen if cell != "bias_gen" for net in nets]
    parked = []
    for name, nets, cell, parameters in chosen:
        if cell == "bias_gen":
            ports, _ = subckt(netlist, cell)
            nets = [net if not port.startswith("ibias") or net in used else "vcc" for port, net in zip(ports, nets)]
        parked.append((name, nets, cell, parameters))
    return parked


def junctions(netlist, instances, cells):
    """(device, base, collector) of every npn13G2 inside the named instances, as vector names."""
    found = []
    for name, nets, cell, _ in instances:
        if cell not in cells:
            continue
        ports, body = subckt(netlist, cell)
        outside = dict(zip(ports, nets))
        for line in body:
            words = line.split()
            if len(words) < 6 or words[5].lower() != "npn13g2":
                continue
            collector, base = (outside.get(node, f"{name}.{node}") for node in words[1:3])
            found.append((f"{name}.{words[0]}", base, collector))
    return found


# measurements

def segment_frequency(time, signal, start, stop, periods, window=WINDOW):
    """Mean frequency over the whole periods in the last `window` before stop, at
    least `periods` of them.

    As many periods just before must agree within SETTLED, so a segment too
    short for the ring to settle fails instead of giving a frequency on the way."""
    inside = (time >= start) & (time <= stop)
    try:
        edges = clock_edges(time[inside], signal[inside])
    except BitsError as error:
        raise OscError(f"no oscillation between {start * 1e9:.2f} and {stop * 1e9:.2f} ns ({error})") from None
    count = max(periods, int(np.count_nonzero(edges >= stop - window)) - 1)
    if edges.size < 2 * count + 1:
        raise OscError(f"only {edges.size} rising edges between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    edges = edges[-(2 * count + 1):]
    last = count / (edges[-1] - edges[count])
    before = count / (edges[count] - edges[0])
    if abs(before / last - 1) > SETTLED:
        raise OscError(f"the ring is still moving at {stop * 1e9:.2f} ns "
                       f"({(before / last - 1) * 100:+.3f} % over {count} periods)")
    return last


def drift(time, signal, begin, now, gap):
    """Change of the frequency at `now` against the frequency `gap` before, relative
    to the later one, each read as a segment's is from `begin` on."""
    latest = segment_frequency(time, signal, begin, now, PERIODS)
    earlier = segment_frequency(time, signal, begin, now - gap, PERIODS)
    return 1 - earlier / latest


def settled(time, signal, begin, now, gap):
    """Whether the frequency at `now` is within SETTLED of the frequency `gap` before."""
    try:
        return abs(drift(time, signal, begin, now, gap)) <= SETTLED
    except OscError:
        return False


def start_time(time, signal, stop, final, tolerance=START_TOLERANCE):
    """Start of the first period after which every period up to `stop` is within
    `tolerance` of the final frequency."""
    try:
        edges = clock_edges(time[time <= stop], signal[time <= stop])
    except BitsError as error:
        raise OscError(f"the ring never oscillates ({error})") from None
    frequency = 1 / np.diff(edges)
    away = np.nonzero(np.abs(frequency / final - 1) > tolerance)[0]
    if away.size and away[-1] == frequency.size - 1:
        raise OscError(f"the ring is not within {tolerance * 100:.2f} % of {final / 1e9:.4f} GHz "
                       f"by {stop * 1e9:.2f} ns")
    return edges[0] if away.size == 0 else edges[away[-1] + 1]


def forward_bias(time, base, collector, start):
    """Largest base-collector voltage from `start` on."""
    later = time >= start
    if not np.any(later):
        raise OscError("no samples after the start of the bias window")
    return float(np.max(base[later] - collector[later]))


def frequency_curve(currents, frequencies):
    """Frequency against DAC current through the sampled points, in log-log a
    line through two points, a quadratic through three, a spline through more."""
    currents = np.asarray(currents, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if currents.size < 2 or currents.size != frequencies.size or np.any(currents <= 0) or np.any(frequencies <= 0):
        raise OscError("the frequency curve needs two or more positive points")
    order = np.argsort(currents)
    if np.any(np.diff(currents[order]) <= 0) or np.any(np.diff(frequencies[order]) <= 0):
        raise OscError("the sampled frequency does not rise with the DAC current")
    x, y = np.log(currents[order]), np.log(frequencies[order])
    if x.size <= 3:
        coefficients = np.polyfit(x, y, x.size - 1)

        def through(value):
            return np.polyval(coefficients, value)
    else:
        from scipy.interpolate import CubicSpline

        through = CubicSpline(x, y)
    low, high = currents[order][0], currents[order][-1]

    def curve(current):
        current = np.asarray(current, dtype=float)
        if np.any(current < low * 0.999) or np.any(current > high * 1.001):
            raise OscError("a DAC current lies outside the sampled span")
        return np.exp(through(np.log(current)))

    return curve


@dataclass
class TableFigures:
    f_low: float
    f_high: float
    overlap_min: float
    range_overlap: float
    band_step_max: float
    fine_span_min: float
    fine_over_band_min: float
    fine_step_max: float


def table_figures(table):
    """Figures of a {(range, band, fine): GHz} table over FINE_POINTS."""
    for key in [(rng, band, fine) for rng in RANGES for band in range(BANDS) for fine in FINE_POINTS]:
        if key not in table:
            raise OscError(f"the table has no frequency at range {key[0]} band {key[1]} fine {key[2]}")

    def span(rng, band):
        values = [table[(rng, band, fine)] for fine in FINE_POINTS]
        return min(values), max(values)

    overlaps = [span(rng, band)[1] - span(rng, band + 1)[0] for rng in RANGES for band in range(BANDS - 1)]
    steps = [table[(rng, band + 1, fine)] / table[(rng, band, fine)] - 1
             for rng in RANGES for band in range(BANDS - 1) for fine in FINE_POINTS]
    fine_spans = {(rng, band): table[(rng, band, 63)] / table[(rng, band, 0)] - 1
                  for rng in RANGES for band in range(BANDS)}
    ratios = [fine_spans[(rng, band)] / (table[(rng, band + 1, 0)] / table[(rng, band, 0)] - 1)
              for rng in RANGES for band in range(BANDS - 1)]
    fine_steps = [(table[(rng, band, high)] / table[(rng, band, low)] - 1) / (high - low)
                  for rng in RANGES for band in range(BANDS) for low, high in zip(FINE_POINTS, FINE_POINTS[1:])]
    return TableFigures(
        f_low=min(span(rng, 0)[0] for rng in RANGES),
        f_high=max(span(rng, BANDS - 1)[1] for rng in RANGES),
        overlap_min=min(overlaps),
        range_overlap=span(RANGES[0], BANDS - 1)[1] - span(RANGES[1], 0)[0],
        band_step_max=max(steps),
        fine_span_min=min(fine_spans.values()),
        fine_over_band_min=min(ratios),
        fine_step_max=max(fine_steps),
    )


def fine_code(low, middle, high, target):
    """Fine code nearest the target on the lines through a band's three points."""
    if target <= middle:
        code = 32 * (target - low) / (middle - low)
    else:
        code = 32 + 31 * (target - middle) / (high - middle)
    return int(min(63, max(0, round(code))))


def table_frequency(table, code):
    """The table's frequency at any code, on the lines through its band's three points."""
    rng, band, fine = code
    low, middle, high = (table[(rng, band, point)] for point in FINE_POINTS)
    if fine <= 32:
        return low + (middle - low) * fine / 32
    return middle + (high - middle) * (fine - 32) / 31


def next_code(table, code, measured, target=TARGET_GHZ):
    """Code for the next check: the table's code for the target scaled by what the
    last check measured against the table. It moves at least one fine code
    toward the target, so that two checks bracket it."""
    if measured <= 0:
        raise OscError("the last check has no frequency")
    corrected = target_code(table, target * table_frequency(table, code) / measured)
    if corrected == code:
        rng, band, fine = code
        fine = min(63, max(0, fine + (1 if measured < target else -1)))
        corrected = (rng, band, fine)
    return corrected


def target_code(table, target):
    """(range, band, fine) that puts the target nearest the middle of a band's fine span."""
    best = None
    for rng in RANGES:
        for band in range(BANDS):
            low, middle, high = (table[(rng, band, fine)] for fine in FINE_POINTS)
            if not low <= target <= high:
                continue
            distance = abs(np.log(target / middle))
            if best is None or distance < best[0]:
                best = (distance, rng, band, fine_code(low, middle, high, target))
    if best is None:
        raise OscError(f"no band reaches {target} GHz")
    return best[1:]


# decks

@dataclass
class Segment:
    name: str
    code: tuple
    early: int
    late: int
    duration: float = 0.0
    first: float = 0.0
    step: float = START_STEP
    limit: float = 0.0


def table_codes():
    """(band, fine) of every table entry, in sweep order."""
    return [(band, fine) for band in range(BANDS) for fine in (FINE_POINTS if band % 2 == 0 else FINE_POINTS[::-1])]


def sample_schedule():
    """Start-up at the slowest code, then range 0's fastest code and range 1's fastest and slowest."""
    codes = [(0,) + SAMPLE_CODES[1], (1,) + SAMPLE_CODES[1], (1,) + SAMPLE_CODES[0]]
    return ([Segment("start", (0,) + SAMPLE_CODES[0], 0, 0, first=START_FIRST, step=START_STEP, limit=START_LIMIT)]
            + [Segment("sample", code, 0, 0, first=settle, limit=settle)
               for code, settle in zip(codes, SAMPLE_SETTLE, strict=True)])


def check_schedule(codes):
    """Checks at the given codes, the first from the table, each later one from the last."""
    return [Segment("check", code, 0, 0, first=settle, step=CHECK_STEP, limit=settle + (CHECK_LOOKS - 1) * CHECK_STEP)
            for code, settle in zip(codes, CHECK_SETTLE)]


def schedule():
    """Every segment of the run, the checks with placeholder codes."""
    return sample_schedule() + check_schedule([(0, 0, 0)] * CHECKS)


def looked_at(segment):
    """Whether a segment runs until the look command finds it settled, not for a fixed time."""
    return segment.limit > segment.first


def timed(segments, ends, begin=0.0):
    """The segments with their durations, from `begin` and the times at which each settled."""
    if len(ends) < len(segments):
        raise OscError(f"{len(segments)} segments but only {len(ends)} settled")
    starts = [begin, *ends[:len(segments) - 1]]
    return [replace(segment, duration=end - start) for segment, start, end in zip(segments, starts, ends)]


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value}" for time, value in points) + ")"


def selectors(segment):
    """Levels (0 or 1) of the code, range, early and late lines during a segment."""
    rng, band, fine = segment.code
    levels = {f"band{bit}": band >> bit & 1 for bit in range(5)}
    levels.update({f"fine{bit}": fine >> bit & 1 for bit in range(6)})
    levels.update(range=rng, early=segment.early, late=segment.late)
    return levels


def fixed_sources():
    """Offset codes at zero, and the buffer output held at one level through its load
    resistance, so every sampler decides alike and the phase detector stays neutral."""
    lines = []
    for prefix in ("offi", "offb"):
        lines += [f"v{prefix}{position} {prefix}{position} 0 0" for position in range(5)]
        lines.append(f"v{prefix}sign {prefix}sign 0 0")
    lines += [
        "vdatap datap vcc -0.02",
        "vdatan datan vcc -0.28",
        "xrdp datap samplep vss rppd w=2u l=1.8u",
        "xrdn datan samplen vss rppd w=2u l=1.8u",
    ]
    return lines


def selected_sources(first):
    """Codes at CMOS levels and early and late at high CML levels, each set by a selector
    source that the control section alters between segments."""
    lines = [f"vs_{name} s_{name} 0 {level}" for name, level in selectors(first).items()]
    lines += [f"b{name} {name} 0 v=v(vdd)*v(s_{name})" for name in selectors(first) if name not in ("early", "late")]
    for (positive, negative), key in ((EARLY_LATE[:2], "early"), (EARLY_LATE[2:], "late")):
        lines += [f"b{positive}x {positive}x 0 v=v(vcc)-0.3+0.3*v(s_{key})",
                  f"b{negative}x {negative}x 0 v=v(vcc)-0.3*v(s_{key})",
                  f"xr{positive} {positive}x {positive} vss rppd w=4u l=0.7u",
                  f"xr{negative} {negative}x {negative} vss rppd w=4u l=0.7u"]
    return lines


def instance_lines(instances):
    lines = [" ".join([name, *nets, cell, *parameters]) for name, nets, cell, parameters in instances]
    for name, nets, cell, _ in instances:
        if cell == "osc_dac":
            lines += [f"vsense_{net[:-4]} {net[:-4]} {net} 0" for net in nets[:2]]
    lines += sorted({f"v{supply} {supply} {rail} 0" for name, nets, cell, _ in instances
                     for rail, supply in BLOCK_SUPPLIES.get(cell, {}).items()})
    return lines


def pick_vector(index, name):
    return f"p{index}_{name}"


def look_lines(vectors, command, segment):
    """Resume every `step` until the look command finds the ring settled. A segment
    whose limit is its first look runs for that time without looking."""
    if not looked_at(segment):
        return []
    looks = int(round((segment.limit - segment.first) / segment.step)) + 1
    lines = ["let settled = 0"]
    for _ in range(looks):
        lines += ["if settled = 0",
                  f"write osc_part.raw {vectors}", command, "let settled = -1", "unset ready", "load osc_look.raw",
                  'set ready = "$&ready"', "setplot $mainplot", "let settled = $ready",
                  "if settled = 0", f"let now = now + {segment.step:.6g}", "delete all",
                  "stop when time > $&now", "resume", "end", "end"]
    return lines


def control_lines(samples, checks, vectors, pick_command, look_command):
    """One transient, in which every segment runs until the ring has settled.
    Before each check the pick command, given the check's index, writes its code."""

    # a look that fails or writes no answer leaves settled at -1 and ends the run
    def looks(index, segment):
        lines = look_lines(vectors, f"{look_command} {index}", segment)
        return lines + ["if settled < 0", "quit 1", "end"] if lines else []

    segments = samples + checks
    stop = sum(segment.limit for segment in segments) + START_STEP
    lines = ["set num_threads=1", f"stop when time > {samples[0].first:.6g}",
             f"tran {MAX_STEP} {stop:.6g} 0 {MAX_STEP} uic", "set mainplot = $curplot",
             f"let now = {samples[0].first:.6g}"]
    lines += looks(0, samples[0])
    previous = selectors(samples[0])
    for index, segment in enumerate(segments[1:], start=1):
        lines.append("delete all")
        if index < len(samples):
            current = selectors(segment)
            lines += [f"alter vs_{name} dc = {level}" for name, level in current.items() if level != previous[name]]
            previous = current
        else:
            check = index - len(samples)
            lines += [f"write osc_part.raw {vectors}", f"{pick_command} {check}", f"load osc_pick{check}.raw"]
            lines += [f'set {pick_vector(check, name)} = "$&{pick_vector(check, name)}"' for name in selectors(segment)]
            lines.append("setplot $mainplot")
            lines += [f"alter vs_{name} dc = ${pick_vector(check, name)}" for name in selectors(segment)]
        lines += [f"let now = now + {segment.first:.6g}", "stop when time > $&now", "resume"]
        lines += looks(index, segment)
    lines.append(f"write osc_run.raw {vectors}")
    return lines


def transient_deck(header, netlist, instances, saved, pick_command, look_command):
    samples = sample_schedule()
    checks = check_schedule([(0, 0, 0)] * CHECKS)
    currents = " ".join(f"i(v{supply})" for own in BLOCK_SUPPLIES.values() for supply in own.values())
    vectors = " ".join(f"v({vector})" for vector in saved) + f" {currents} i(vcc) i(vdd)"
    return [
        "osc bench, ring with the lane's clock loads",
        f".include {header}",
        f".include {netlist}",
        "",
        "* supplies from zero, as the lane powers up",
        "vgnd vss 0 0",
        f"vcc vcc 0 {pwl([(0, 0), (RAMP, '{vcc}')])}",
        f"vdd vdd 0 {pwl([(0, 0), (RAMP, '{vdd}')])}",
        "",
        *fixed_sources(),
        *selected_sources(samples[0]),
        "",
        "* the lane's clock chain and every load on it",
        *instance_lines(instances),
        "",
        "* a small imbalance starts the ring, which a noiseless simulation would leave balanced",
        ".ic v(ringqp)=0.05 v(ringqn)=0",
        ".option klu itl4=100",
        f".save {vectors}",
        ".control",
        *control_lines(samples, checks, vectors, pick_command, look_command),
        ".endc",
        ".end",
    ]


def pick_raw(path, index, segment):
    """A check segment's line levels as a one-point ascii raw file that ngspice can load."""
    levels = selectors(segment)
    names = [pick_vector(index, name) for name in levels]
    text = ["Title: osc pick", "Date: none", "Plotname: pick", "Flags: real",
            f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    text += [f"\t{number}\t{name}\tvoltage" for number, name in enumerate(names)]
    text.append("Values:")
    values = list(levels.values())
    text.append(f" 0\t{values[0]}")
    text += [f"\t{value}" for value in values[1:]]
    path.write_text("\n".join(text) + "\n")


def sweep_deck(header, netlist, instances, codes):
    """DC sweep of the DAC's output currents over the table codes, from bias_gen, into
    the voltage that the ring's turnaround holds at the cascodes' collectors."""

    def bit(name, node, value_of):
        points = []
        for index, code in enumerate(codes):
            value = value_of(code)
            points += [f"{index - 0.4:.1f},{value}", f"{index + 0.4:.1f},{value}"]
        return f"{name} {node} 0 v={{vdd}}*pwl(v(index),{','.join(points)})"

    return [
        "osc bench, DAC currents",
        f".include {header}",
        f".include {netlist}",
        "vgnd vss 0 0",
        "vcc vcc 0 {vcc}",
        "vdd vdd 0 {vdd}",
        "vholdin iin vcc -1.15",
        "vholdlat ilat vcc -1.15",
        "vindex index 0 0",
        *[bit(f"bband{position}", f"band{position}", lambda code, p=position: code[0] >> p & 1) for position in range(5)],
        *[bit(f"bfine{position}", f"fine{position}", lambda code, p=position: code[1] >> p & 1) for position in range(6)],
        *instance_lines(instances),
        ".control",
        "set num_threads=1",
        f"dc vindex 0 {len(codes) - 1} 1",
        "write osc_dac.raw i(vsense_iin) i(vsense_ilat)",
        ".endc",
        ".end",
    ]


def simulate(folder, name, lines):
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    log = folder / f"{name}.log"
    with log.open("w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    trouble = [line for line in text.splitlines()
               if re.search(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|interrupted due to error|"
                            r"no such vector|no such variable|not available|can't open|^osc (pick|look):", line, re.I)]
    trouble = [line for line in trouble if line.startswith("osc ")] or trouble
    if result.returncode != 0 or trouble:
        raise OscError(f"ngspice failed on {deck.name} (exit {result.returncode}): "
                       f"{trouble[0].strip() if trouble else 'no message'}; see {log}")
    return read(folder / f"{name}.raw")


def measure(plot, segments, begin=0.0):
    """Frequency in GHz at the end of every segment, in order, the first starting at `begin`."""
    time = plot["time"].real
    ring = plot["v(ringip)"].real - plot["v(ringin)"].real
    results = []
    now = begin
    for segment in segments:
        start, now = now, now + segment.duration
        results.append(segment_frequency(time, ring, start, now, PERIODS) / 1e9)
    return results


def vector(plot, name):
    return np.zeros_like(plot["time"].real) if name in ("0", "vss") else plot[f"v({name})"].real


def worst_bias(plot, devices, start):
    """Largest base-collector forward bias among the devices from `start` on, and its device."""
    if not devices:
        raise OscError("no devices to judge")
    time = plot["time"].real
    figures = [(forward_bias(time, vector(plot, base), vector(plot, collector), start), name)
               for name, base, collector in devices]
    return max(figures)


def dac_currents(folder):
    sweep = read(folder / "osc_dac.raw")
    line = sweep["i(vsense_iin)"].real
    codes = table_codes()
    if line.size != len(codes):
        raise OscError(f"the DAC sweep gave {line.size} points for {len(codes)} codes")
    return dict(zip(codes, line))


def code_current(current, code):
    """The DAC current at any band and fine code, on the lines between the swept fine codes."""
    band, fine = code
    low, middle, high = (current[(band, point)] for point in FINE_POINTS)
    if fine <= 32:
        return low + (middle - low) * fine / 32
    return middle + (high - middle) * (fine - 32) / 31


def build_table(plot, current, ends, extra=()):
    """The table through each range's frequency curve, and the samples it rests on.
    Checks already measured (code, GHz) join their range's curve, which then
    bends through them."""
    samples = timed(sample_schedule(), ends)
    measured = measure(plot, samples)
    curves = {}
    for rng in RANGES:
        points = {current[segment.code[1:]]: value for segment, value in zip(samples, measured) if segment.code[0] == rng}
        for code, value in extra:
            level = code_current(current, code[1:])
            if code[0] == rng and all(abs(level / known - 1) > 1e-3 for known in points):
                points[level] = value
        curves[rng] = frequency_curve(list(points), list(points.values()))
    table = {(rng, band, fine): float(curves[rng](current[(band, fine)])) for rng in RANGES for band, fine in table_codes()}
    return table, curves, list(zip(samples, measured))


def read(path):
    try:
        return read_raw(path)
    except RawError as error:
        raise OscError(str(error)) from None


def segment_ends(folder, count):
    """End times of the first `count` segments: where the look command found the
    ring settled, or after the fixed time of a segment that is not looked at."""
    recorded = settled_ends(folder)
    ends = []
    for index, segment in enumerate(schedule()[:count]):
        if not looked_at(segment):
            ends.append((ends[-1] if ends else 0.0) + segment.first)
        elif recorded:
            ends.append(recorded.pop(0))
        else:
            raise OscError(f"segment {index} ({segment.name}) has not settled in {folder / 'osc_ends.txt'}")
    return ends


def settled_ends(folder):
    """Times at which the segments so far settled, as the look command found them."""
    path = folder / "osc_ends.txt"
    if not path.exists():
        return []
    try:
        return [float(word) for word in path.read_text().split()]
    except ValueError as error:
        raise OscError(f"{path} is garbled ({error})") from None


def check_codes(plot, current, count, ends):
    """Codes of the first `count` checks: the table's code for the target, then
    each from the table bent through the checks before."""
    samples = len(sample_schedule())
    table, _, _ = build_table(plot, current, ends)
    codes = [target_code(table, TARGET_GHZ)]
    while len(codes) < count:
        checks = timed(check_schedule(codes), ends[samples:], ends[samples - 1])
        measured = measure(plot, checks, ends[samples - 1])
        bent, _, _ = build_table(plot, current, ends, list(zip(codes, measured)))
        codes.append(next_code(bent, codes[-1], measured[-1]))
    return codes


def picked_code(folder, check):
    try:
        return tuple(int(word) for word in (folder / f"osc_pick{check}.txt").read_text().split())
    except (OSError, ValueError) as error:
        raise OscError(f"check {check} has no code on record ({error})") from None


def look(index, folder):
    """After a segment's first settling time and every step after: whether the
    ring has settled, as a one-point raw file. The settled time is kept."""
    (folder / "osc_look.raw").unlink(missing_ok=True)
    plot = read(folder / "osc_part.raw")
    time = plot["time"].real
    segments = schedule()
    if not 0 <= index < len(segments) or not looked_at(segments[index]):
        raise OscError(f"segment {index} is not looked at")
    recorded = settled_ends(folder)
    before = sum(looked_at(segment) for segment in segments[:index])
    if len(recorded) != before:
        raise OscError(f"segment {index} looked at with {len(recorded)} of {before} segments before it settled")
    segment = segments[index]
    begin = segment_ends(folder, index)[-1] if index else 0.0

    # the deck counts in nominal steps, the run stops just after them
    count = round((time[-1] - begin - segment.first) / segment.step)
    now = begin + segment.first + count * segment.step
    ring = plot["v(ringip)"].real - plot["v(ringin)"].real
    ready = settled(time, ring, begin, now, segment.step)
    if ready:
        (folder / "osc_ends.txt").write_text("".join(f"{end:.9g}\n" for end in [*recorded, now]))
    elif now >= begin + segment.limit - segment.step / 2:
        samples = len(sample_schedule())
        code = segment.code if index < samples else picked_code(folder, index - samples)
        try:
            moved = drift(time, ring, begin, now, segment.step)
            reason = f"{moved * 100:+.3f} % over the last {segment.step * 1e9:.2f} ns"
        except OscError as error:
            reason = str(error)
        raise OscError(f"the ring has not settled in the {segment.name} at {code} by {now * 1e9:.2f} ns ({reason})")
    text = ["Title: osc look", "Date: none", "Plotname: look", "Flags: real", "No. Variables: 1",
            "No. Points: 1", "Variables:", "\t0\tready\tvoltage", "Values:", f" 0\t{int(ready)}"]
    (folder / "osc_look.raw").write_text("\n".join(text) + "\n")


def pick(index, folder):
    """Between segments: the code of check `index`, from the run so far."""
    plot = read(folder / "osc_part.raw")
    ends = segment_ends(folder, len(sample_schedule()) + index)
    codes = check_codes(plot, dac_currents(folder), index + 1, ends)
    pick_raw(folder / f"osc_pick{index}.raw", index, check_schedule(codes)[index])
    (folder / f"osc_pick{index}.txt").write_text(" ".join(map(str, codes[index])) + "\n")


def run(header, netlist, folder):
    lane_text = (ROOT / "spice" / "lane.sp").read_text()
    netlist_text = netlist.read_text()
    loads = clock_instances(lane_text, netlist_text)
    ring = junctions(netlist_text, loads, ("ring_osc",))
    buffers = junctions(netlist_text, loads, ("clk_buf",))
    dac = junctions(netlist_text, loads, ("osc_dac",))
    saved = sorted({node for _, base, collector in ring + buffers + dac for node in (base, collector)} - {"0", "vss"}
                   | {"ringip", "ringin", "ringqp", "ringqn"} | set(RANGE_SWITCHES))

    simulate(folder, "osc_dac", sweep_deck(header, netlist, clock_instances(lane_text, netlist_text, DAC_CELLS), table_codes()))
    current = dac_currents(folder)
    for stale in [*folder.glob("osc_pick*"), *folder.glob("osc_look*"), *folder.glob("osc_ends*")]:
        stale.unlink()
    command = f"shell {sys.executable} {Path(__file__).resolve()}"
    plot = simulate(folder, "osc_run", transient_deck(header, netlist, loads, saved,
                                                      f"{command} pick {folder}", f"{command} look {folder}"))

    # table from the samples, then the checks at the chosen codes
    ends = segment_ends(folder, len(sample_schedule()) + CHECKS)
    samples = timed(sample_schedule(), ends)
    table, _, sampled = build_table(plot, current, ends)
    figures = table_figures(table)
    offset = ends[len(samples) - 1]
    codes = check_codes(plot, current, CHECKS, ends)
    for index, code in enumerate(codes):
        picked = picked_code(folder, index)
        if picked != code:
            raise OscError(f"check {index} ran at {picked}, the table gives {code}")
    checks = timed(check_schedule(codes), ends[len(samples):], offset)
    checked = measure(plot, checks, offset)
    best = min(range(len(codes)), key=lambda index: abs(checked[index] - TARGET_GHZ))

    # start-up against the frequency at the end of the start segment
    time = plot["time"].real
    ring_signal = plot["v(ringip)"].real - plot["v(ringin)"].real
    started = start_time(time, ring_signal, ends[0], sampled[0][1] * 1e9)
    window = (time > time[-1] - 0.5e-9)

    def supply(name):
        return -float(np.mean(plot[f"i(v{name})"].real[window])) * 1e3

    # range switches, over the whole run and where the range bit is off
    off = np.zeros_like(time, dtype=bool)
    now = 0.0
    for segment in samples + checks:
        if segment.code[0] == 0 and now > 0:
            off |= (time >= now) & (time <= now + segment.duration)
        now += segment.duration
    switches = np.array([vector(plot, node) for node in RANGE_SWITCHES])
    running = time >= started

    for rng in RANGES:
        for band in range(BANDS):
            print(f"range {rng} band {band:2d}: " + " ".join(f"{table[(rng, band, fine)]:.4f}" for fine in FINE_POINTS))
    for segment, value in sampled:
        rng, band, fine = segment.code
        print(f"sample range {rng} band {band} fine {fine}: {value:.4f} GHz at {current[(band, fine)] * 1e6:.2f} uA")
    for segment, value in zip(checks, checked):
        print(f"check code {segment.code}: {value:.4f} GHz")

    ring_bias, ring_device = worst_bias(plot, ring, started)
    buffer_bias, buffer_device = worst_bias(plot, buffers, started)
    dac_bias, dac_device = worst_bias(plot, dac, started)
    print(f"worst forward bias: ring {ring_device}, clk_buf {buffer_device}, osc_dac {dac_device}", file=sys.stderr)

    print(f"f_low_ghz = {figures.f_low:.4f}")
    print(f"f_high_ghz = {figures.f_high:.4f}")
    print(f"overlap_min_mhz = {figures.overlap_min * 1e3:.1f}")
    print(f"range_overlap_mhz = {figures.range_overlap * 1e3:.1f}")
    print(f"band_step_max_pct = {figures.band_step_max * 100:.3f}")
    print(f"fine_span_min_pct = {figures.fine_span_min * 100:.3f}")
    print(f"fine_span_over_band_step_min = {figures.fine_over_band_min:.2f}")
    print(f"fine_step_max_pct = {figures.fine_step_max * 100:.4f}")
    print(f"code8g_range = {codes[best][0]}")
    print(f"code8g_band = {codes[best][1]}")
    print(f"code8g_fine = {codes[best][2]}")
    print(f"f8g_ghz = {checked[best]:.4f}")
    print(f"f8g_error_pct = {(checked[best] / TARGET_GHZ - 1) * 100:.3f}")
    print(f"table_error_pct = {(checked[0] / table_frequency(table, codes[0]) - 1) * 100:.3f}")
    print(f"start_ns = {started * 1e9:.2f}")
    print(f"ring_vbc_forward_max_v = {ring_bias:.3f}")
    print(f"clkbuf_vbc_forward_max_v = {buffer_bias:.3f}")
    print(f"dac_vbc_forward_max_v = {dac_bias:.3f}")
    print(f"range_switch_min_v = {float(np.min(switches[:, running])):.3f}")
    print(f"range_switch_off_min_v = {float(np.min(switches[:, off])):.3f}")
    print(f"range_switch_off_max_v = {float(np.max(switches[:, off])):.3f}")
    print(f"ring_ma = {supply('vccring'):.3f}")
    print(f"dac_vdd_ma = {supply('vdddac'):.3f}")
    print(f"clkbuf_ma = {supply('vccclk') / 2:.3f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


def main():
    # ngspice calls back between segments as "osc.py pick|look FOLDER INDEX"
    callbacks = {"pick": pick, "look": look}
    if len(sys.argv) == 4 and sys.argv[1] in callbacks:
        try:
            callbacks[sys.argv[1]](int(sys.argv[3]), Path(sys.argv[2]))
        except (OscError, ValueError) as error:
            sys.exit(f"osc {sys.argv[1]}: {error}")
        return 0
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        sys.exit(f"osc: run through signoff ({missing} is not set)")
    try:
        return run(header, netlist, folder)
    except OscError as error:
        sys.exit(f"osc: {error}")


if __name__ == "__main__":
    sys.exit(main())
