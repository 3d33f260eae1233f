#!/usr/bin/env python3
"""Offset DAC span in the lane's conditions: bias_gen references, the buffer's
output impedance and 16 GBd data of zero mean.

The I data sampler and its offset DAC (xsd0, xdaci) take their references from
bias_gen's outputs 4 and 8 as in the lane, and the sampler carries the lane's
output loads. The data come through 230 ohm, the buffer's load resistor, with
20 fF a side. Each 16 GBd bit is centred on a clock crossing, as the locked CDR
holds the data sampler's bits. Every bit that this sampler decides is a random
bit of +-300 mV or a test bit, and each test bit follows a random one, so the
decision before it is random too. The IB sampler's bit after a test is the
test's level turned over, so the data keep a mean of zero, and its other bits
are random. Each run holds the levels of one grid twice, once after a 0 and
once after a 1, in an order drawn from its seed, and a history is one seed.
The threshold after a 0 is read from the count of the grid's levels that decide
0 after a 0, likewise after a 1, and the threshold is the mean of the two."""

import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model_blocks as blocks  # noqa: E402
import osc  # noqa: E402

CODES = (-20, 0, 20)
HISTORIES = 4
SEED = 31
# First guess of each code's threshold, and the grid around it. The grid is
# wide enough for the guess to miss by 20 mV with the thresholds after a 0 and
# after a 1 up to 20 mV apart. A grid that does not reach across a threshold
# moves by its width and runs again.
GUESS_STEP = 4.6e-3
GRID_STEP = 2e-3
GRID_POINTS = 31
GRID_MOVES = 2
RANDOM_LEVEL = 0.3

CLOCK_PERIOD = 125e-12
CLOCK_DELAY = 10e-12
CLOCK_EDGE = 20e-12
CLOCK_LOW = 1.3
CLOCK_HIGH = 1.6
# Data move halfway between clock crossings, over 10 ps, so each sampled bit is
# centred on its deciding crossing as the locked CDR holds it.
DATA_RAMP = 10e-12
DATA_LAG = CLOCK_PERIOD / 4 - DATA_RAMP / 2
DATA_COMMON = 0.13
SOURCE_OHM = 230
SOURCE_FARAD = 20e-15
# Random bits before the first test, so the sampler starts from a history.
LEAD_BITS = 8
# The master's differential this long after the deciding crossing is the decision.
DECISION_DELAY = 49e-12
MAX_STEP = 4e-12

INSTANCES = ("xbias", "xsd0", "xdaci")
DAC_BITS = ("offi0", "offi1", "offi2", "offi3", "offi4")


class LaneDacError(Exception):
    pass


# stimulus

def schedule(tests, seed):
    """Sampled bits of one run as (level, is_test, after) and the IB bits between them.

    The tests are (level, after) pairs, taken in an order drawn from the seed,
    and every test follows a random bit of its `after` value. The IB bit after
    a test is the test's level turned over, so the data keep a mean of zero, and
    every other IB bit is random."""
    generator = np.random.default_rng(seed)
    order = generator.permutation(len(tests))
    sampled = [(RANDOM_LEVEL * (2 * bit - 1), False, None) for bit in generator.integers(0, 2, LEAD_BITS)]
    for index in order:
        level, after = tests[index]
        sampled.append((RANDOM_LEVEL * (2 * after - 1), False, None))
        sampled.append((float(level), True, after))
    between = RANDOM_LEVEL * (2 * generator.integers(0, 2, len(sampled)) - 1)
    for index, (level, is_test, _) in enumerate(sampled):
        if is_test:
            between[index] = -level
    return sampled, between


def crossing_times(count):
    """Clock crossings at the source, falling and rising in turn, from the first falling one."""
    falling = CLOCK_DELAY + CLOCK_EDGE + (CLOCK_PERIOD / 2 - CLOCK_EDGE) + CLOCK_EDGE / 2
    return falling + np.arange(count) * CLOCK_PERIOD / 2


def data_points(sampled, between):
    """Differential data as PWL points: each sampled bit around its deciding crossing, an IB bit between."""
    stream = [value for pair in zip([level for level, _, _ in sampled], between) for value in pair]
    times = crossing_times(len(stream)) + DATA_LAG
    points = [(0.0, 0.0)]
    for start, value in zip(times, stream):
        points += [(start, points[-1][1]), (start + DATA_RAMP, value)]
    return points


def deciding_crossings(sampled):
    """Source times of the rising crossings that decide each sampled bit."""
    return crossing_times(2 * len(sampled) + 1)[1::2][:len(sampled)]


# deck

def instances(netlist):
    """The lane's bias_gen, sampler and DAC lines, each reference through a zero-volt sensor."""
    lane = osc.lane_instances(blocks.LANE.read_text())
    chosen = [entry for entry in lane if entry[0] in INSTANCES]
    if sorted(name for name, *_ in chosen) != sorted(INSTANCES):
        raise LaneDacError(f"spice/lane.sp lacks one of {INSTANCES}")
    lines = []
    references = []
    for name, nets, cell, parameters in osc.park_bias_outputs(chosen, Path(netlist).read_text()):
        if cell != "bias_gen":
            # the reference is the port before vcc in both cells
            reference = nets[nets.index("vcc") - 1]
            references.append((name, reference))
            nets = [f"{net}_in" if net == reference else net for net in nets]
        lines.append(" ".join([name, *nets, cell, *parameters]))
    return lines + [f"vsense_{name} {net} {net}_in 0" for name, net in references]


def deck(header, netlist, code, points, stop):
    magnitude = abs(code)
    bits = [f"v{bit} {bit} 0 dc {'{vdd}' if magnitude >> index & 1 else 0}" for index, bit in enumerate(DAC_BITS)]
    half = " ".join(f"{time_s * 1e12:.4f}p {value / 2:.7f}" for time_s, value in points)
    other = " ".join(f"{time_s * 1e12:.4f}p {-value / 2:.7f}" for time_s, value in points)
    return blocks.preamble(f"offset DAC span in the lane's conditions, code {code}", header, netlist) + [
        "vgnd vss 0 0",
        "vcc vcc 0 {vcc}",
        "vdd vdd 0 {vdd}",
        *bits,
        f"vsign offisign 0 dc {'{vdd}' if code < 0 else 0}",
        *instances(netlist),
        "",
        "* data through the buffer's load resistor, 20 fF a side",
        f"vdcm dcm 0 {{vcc-{DATA_COMMON}}}",
        f"vdp dp0 dcm pwl({half})",
        f"vdn dn0 dcm pwl({other})",
        f"rdp dp0 samplep {SOURCE_OHM}",
        f"rdn dn0 samplen {SOURCE_OHM}",
        f"cdp samplep vss {SOURCE_FARAD * 1e15:g}f",
        f"cdn samplen vss {SOURCE_FARAD * 1e15:g}f",
        "",
        "* 8 GHz clock through 50 ohm",
        f"vckp ck0p 0 pulse({CLOCK_LOW} {CLOCK_HIGH} {CLOCK_DELAY * 1e12:g}p {CLOCK_EDGE * 1e12:g}p "
        f"{CLOCK_EDGE * 1e12:g}p {(CLOCK_PERIOD / 2 - CLOCK_EDGE) * 1e12:g}p {CLOCK_PERIOD * 1e12:g}p)",
        f"vckn ck0n 0 pulse({CLOCK_HIGH} {CLOCK_LOW} {CLOCK_DELAY * 1e12:g}p {CLOCK_EDGE * 1e12:g}p "
        f"{CLOCK_EDGE * 1e12:g}p {(CLOCK_PERIOD / 2 - CLOCK_EDGE) * 1e12:g}p {CLOCK_PERIOD * 1e12:g}p)",
        "rckp ck0p ckip 50",
        "rckn ck0n ckin 50",
        "",
        "* the sampler's loads in the lane: the demultiplexer's input pair and two XOR",
        "* top levels of the phase detector, on rppd tails for their currents",
        "xqm1 dmx1 d0p dmt vss npn13G2 Nx=1",
        "xqm2 dmx2 d0n dmt vss npn13G2 Nx=1",
        "xrdm1 vcc dmx1 vss rppd w=10u l=1.85u",
        "xrdm2 vcc dmx2 vss rppd w=10u l=1.85u",
        "xrdm dmt vss vss rppd w=10u l=10.4u",
        *[f"xqa{index} pdx{top} {side} pdt{tail} vss npn13G2 Nx=1"
          for index, (top, side, tail) in enumerate([(1, "d0p", 1), (2, "d0n", 1), (2, "d0p", 2), (1, "d0n", 2),
                                                     (3, "d0p", 3), (4, "d0n", 3), (4, "d0p", 4), (3, "d0n", 4)],
                                                    start=1)],
        *[f"xrpd{index}l vcc pdx{index} vss rppd w=1u l=2.38u" for index in range(1, 5)],
        *[f"xrpd{index} pdt{index} vss vss rppd w=1u l=27u" for index in range(1, 5)],
        "xcq1 d0p vss cparasitic c=5f",
        "xcq2 d0n vss cparasitic c=5f",
        "",
        "* the paralleled devices stop some transients at a clock edge under the default reltol",
        ".option reltol=1e-4",
        ".control",
        "set num_threads=1",
        "option noinit",
        f"tran 1p {stop * 1e12:.1f}p 0 {MAX_STEP * 1e12:g}p",
        "write run.raw v(xsd0.mp) v(xsd0.mn) v(ckip) v(ckin) i(vsense_xsd0) i(vsense_xdaci)",
        ".endc",
        ".end",
    ]


# measurement

def decisions(time_s, master, clock, expected):
    """Sign of the master's differential DECISION_DELAY after the rising clock crossing at
    the sampler next to each expected deciding time, True for a 1."""
    edges = blocks.crossings(time_s, clock)
    result = []
    for want in expected:
        near = edges[np.abs(edges - want) < CLOCK_PERIOD / 4]
        if near.size != 1:
            raise LaneDacError(f"{near.size} rising clock crossings near {want * 1e12:.1f} ps")
        at = near[0] + DECISION_DELAY
        if at > time_s[-1]:
            raise LaneDacError(f"the run ends before the decision at {at * 1e12:.1f} ps")
        result.append(float(np.interp(at, time_s, master)) > 0)
    return np.array(result, dtype=bool)


def grid_threshold(levels, decided_one):
    """Threshold from one grid's decisions: the lowest level less half a step, plus a step
    for every level that decided 0. None below or above, where the grid does not
    reach across the threshold (returned as -1 or +1)."""
    levels = np.asarray(levels, dtype=float)
    decided_one = np.asarray(decided_one, dtype=bool)
    if levels.size < 2 or levels.size != decided_one.size:
        raise LaneDacError("a grid needs two levels or more, each with one decision")
    steps = np.diff(levels)
    if np.any(steps <= 0) or np.ptp(steps) > 1e-9:
        raise LaneDacError("a grid's levels must rise in equal steps")
    zeros = int(np.count_nonzero(~decided_one))
    if zeros == 0:
        return -1
    if zeros == levels.size:
        return 1
    return float(levels[0] + steps[0] * (zeros - 0.5))


def run_history(folder, header, netlist, code, history):
    """Thresholds after a 0 and after a 1 of one code and one history."""
    centre = [GUESS_STEP * code] * 2
    found = [None, None]
    for attempt in range(GRID_MOVES + 1):
        pending = [after for after in (0, 1) if found[after] is None]
        if not pending:
            break
        offsets = GRID_STEP * (np.arange(GRID_POINTS) - (GRID_POINTS - 1) / 2)
        levels = {after: np.round(centre[after] + offsets, 9) for after in pending}
        tests = [(level, after) for after in pending for level in levels[after]]
        sampled, between = schedule(tests, SEED + 1000 * history + attempt)
        deciding = deciding_crossings(sampled)
        stop = deciding[-1] + CLOCK_PERIOD / 2
        name = f"code{code:+d}_history{history}_grid{attempt}"
        blocks.ngspice(folder, name, deck(header, netlist, code, data_points(sampled, between), stop))
        plot = blocks.raw(blocks.run_folder(folder, name) / "run.raw")
        time_s = plot["time"].real
        if time_s[-1] < 0.999 * stop:
            raise LaneDacError(f"{name} stopped at {time_s[-1] * 1e12:.1f} ps")
        master = plot["v(xsd0.mp)"].real - plot["v(xsd0.mn)"].real
        clock = plot["v(ckip)"].real - plot["v(ckin)"].real
        references = [float(plot[f"i(vsense_{name})"].real[0]) for name in ("xsd0", "xdaci")]
        ones = decisions(time_s, master, clock, deciding)
        for index, (level, is_test, _) in enumerate(sampled):
            if not is_test and ones[index] != (level > 0):
                raise LaneDacError(f"{name}: a random bit of {level * 1e3:+.0f} mV decided wrong")
        for after in pending:
            chosen = sorted((level, ones[index]) for index, (level, is_test, mark) in enumerate(sampled)
                            if is_test and mark == after)
            result = grid_threshold([level for level, _ in chosen], [one for _, one in chosen])
            if isinstance(result, float):
                found[after] = result
            else:
                centre[after] += result * GRID_STEP * GRID_POINTS
    if None in found:
        raise LaneDacError(f"code {code}, history {history}: no grid reached across the threshold "
                           f"in {GRID_MOVES + 1} runs")
    return found, references


def figures(results):
    """Figures from {(code, history): (after 0, after 1)} in volts."""
    for code in CODES:
        for history in range(HISTORIES):
            if (code, history) not in results:
                raise LaneDacError(f"no thresholds of code {code}, history {history}")
    mean = {key: sum(value) / 2 for key, value in results.items()}
    positive = np.array([mean[(20, h)] - mean[(0, h)] for h in range(HISTORIES)])
    negative = np.array([mean[(0, h)] - mean[(-20, h)] for h in range(HISTORIES)])
    memory = {code: np.array([results[(code, h)][0] - results[(code, h)][1] for h in range(HISTORIES)])
              for code in CODES}
    return {
        "threshold_p20_mv": 1e3 * np.mean([mean[(20, h)] for h in range(HISTORIES)]),
        "threshold_0_mv": 1e3 * np.mean([mean[(0, h)] for h in range(HISTORIES)]),
        "threshold_m20_mv": 1e3 * np.mean([mean[(-20, h)] for h in range(HISTORIES)]),
        "dac_span_pos_mv": 1e3 * float(np.mean(positive)),
        "dac_span_neg_mv": 1e3 * float(np.mean(negative)),
        "dac_span_pos_least_mv": 1e3 * float(np.min(positive)),
        "dac_span_neg_least_mv": 1e3 * float(np.min(negative)),
        "memory_p20_mv": 1e3 * float(np.max(np.abs(memory[20]))),
        "memory_0_mv": 1e3 * float(np.max(np.abs(memory[0]))),
        "memory_m20_mv": 1e3 * float(np.max(np.abs(memory[-20]))),
    }


def run(header, netlist, folder):
    keys = [(code, history) for code in CODES for history in range(HISTORIES)]
    found = blocks.side_by_side([lambda code=code, history=history: run_history(folder, header, netlist, code, history)
                                 for code, history in keys])
    results = {key: thresholds for key, (thresholds, _) in zip(keys, found)}
    for (code, history), (after0, after1) in results.items():
        print(f"code {code:+d} history {history}: after a 0 {after0 * 1e3:.2f} mV, after a 1 {after1 * 1e3:.2f} mV")
    for name, value in figures(results).items():
        print(f"{name} = {value:.2f}")
    # bias_gen's references at the operating point, which holds code 0 at zero input
    sampler, dac = found[keys.index((0, 0))][1]
    print(f"reference_sampler_ua = {sampler * 1e6:.2f}")
    print(f"reference_dac_ua = {dac * 1e6:.2f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        sys.exit(f"sampler_lane: run through signoff ({missing} is not set)")
    try:
        return run(header, netlist, folder)
    except (LaneDacError, blocks.BlockError, osc.OscError) as error:
        sys.exit(f"sampler_lane: {error}")


if __name__ == "__main__":
    sys.exit(main())
