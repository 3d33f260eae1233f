#!/usr/bin/env python3
"""Deserialiser branch with the shared divider chain, 4 GBd PRBS7 compared at the 16-bit word."""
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

from measure.deser import (DeserError, WordComparison, compare_words, decide_words, supply_power,  # noqa: E402
                           word_edges)
from measure.spice_raw import RawError, read_raw  # noqa: E402
from model.transmitter import nrz, prbs7  # noqa: E402

UNIT_INTERVAL = 250e-12
WORD_PERIOD = 4e-9
WORDS = 16

# ck4p rises at 100 ps and every 250 ps after. The lane's rate-8 demultiplexers move
# their outputs about 30 ps after that edge, and the chain's ck2 samples half a UI later.
CLOCK_RISE = 100e-12
CLOCK_EDGE = 25e-12
CLOCK_SOURCE_RESISTANCE = 50.0
DATA_DELAY = 30e-12
DATA_EDGE = 20e-12
DATA_SOURCE_RESISTANCE = 280.0

# The data swing is the lane's own, taken at the corner from a short run of its rate-8
# demultiplexer on bias_gen's output 17, as in the lane. The data input is held at 1 and
# then at 0, and each output's level is the median over the last half nanosecond of each
# hold. The median leaves out the 15 to 30 mV kick that every clock edge puts on the
# outputs. bias_gen drifts by about 5 % until 12 ns at ss_hot, so the holds end later.
SWING_BIAS_OUTPUT = 17
SWING_INPUT = 0.3
SWING_FLIP = 14e-9
SWING_STOP = 18e-9
SWING_WINDOW = 0.5e-9
SWING_RANGE = (0.1, 0.5)
# The branch's 8 ps step with trtol=7 met a NaN in a VBIC thermal node of this run at tt.
SWING_MAX_STEP = 4e-12

# Power-up as in the lane: supplies ramp from zero in 1 ns with every node at zero.
# The clock, data and held sources are referred to vcc and the references ramp too,
# so no base rises above its collector on the way up.
SUPPLY_RAMP = 1e-9
REFERENCE = f"pwl(0 0 {SUPPLY_RAMP * 1e9:g}n 100u)"

# The line idles at 1 until the pattern starts at 3.13 ns on the last of PRBS7's seven
# ones, so every bit the branch takes in after its supplies have settled agrees with it.
PATTERN_START = 6
DATA_START = CLOCK_RISE + DATA_DELAY + 12 * UNIT_INTERVAL

# The counter holds ck250 low during the reset, and ck250 first rises 1.4 to 2.6 ns after
# the reset falls, depending on the phase the dividers power up in and the corner (2.61 ns
# at tt and -40 C). Released at 6.5 ns, the
# first word starts a few idle bits before the pattern, and no compared bit was taken in
# during the ramp. FIRST_WORD lies between the release and the earliest first edge.
RESET_END = 6.5e-9
RESET_EDGE = 50e-12
RESET_SOURCE_RESISTANCE = 1e3
FIRST_WORD = 7e-9

# The logic takes the word on clk_250 with at most 1.6 ns and at least 0.1 ns of input delay
# (rx_ctrl constraints for the stock flow, "deserialiser data and word on clk_250"). So each
# word is read 1.6 ns after its ck250 edge, and a bit also counts as wrong if it has moved
# 0.1 ns after the next edge.
DECISION_DELAY = 1.6e-9
HOLD_DELAY = 0.1e-9
# The edge after the sixteenth word comes at most 3 ns plus sixteen word periods after the release.
STOP = RESET_END + 3e-9 + WORDS * WORD_PERIOD + HOLD_DELAY + 0.1e-9

# Integration, chosen against a 1 ps Gear run at tt over the same words: the same 256 bits
# decided and the branch and chain power within 0.1 %, with a sixth of its time points.
# Above 8 ps the VBIC model of the early/late latch load returns NaN in its thermal node and
# the run ends in "timestep too small", at ss_hot and ff_cold.
METHOD = "gear"
MAX_STEP = 8e-12
TRTOL = 7
SOLVER = "klu"
# At ff and 105 C the same NaN stops the 8 ps run in the supply ramp, in the early/late latch.
# A run that stops with "timestep too small" is taken once more at 4 ps, and the bench prints
# the step that its figures come from.
RETRY_MAX_STEP = 4e-12

# A word period once the bias has settled. The branch's PMOS splitter gate overshoots on the
# supply ramp and settles by 4 ns.
# The power run takes 4 ps steps, because at 8 ps it met a NaN in a VBIC thermal node of a
# level converter at 1.75 ns (tt, inside lane_long). It is short, so the cost is small.
POWER_MAX_STEP = 4e-12
POWER_START = 4e-9
POWER_STOP = POWER_START + WORD_PERIOD
# The run ends a little after the window, whose end must lie inside the last time point.
POWER_MARGIN = 100e-12

OUTPUTS = [f"q{index}" for index in range(16)]
SUPPLIES = ["vcc_branch", "vdd_branch", "vcc_chain", "vdd_chain"]


class BenchError(RuntimeError):
    pass


class StepError(BenchError):
    pass


@dataclass
class SupplyPower:
    """Mean power in W drawn from each supply of the branch and the chain."""
    branch_vcc: float
    branch_vdd: float
    chain_vcc: float
    chain_vdd: float

    @property
    def branch(self):
        return self.branch_vcc + self.branch_vdd

    @property
    def chain(self):
        return self.chain_vcc + self.chain_vdd


@dataclass
class Result:
    """Bench figures: bits compared, power, stream swing in V, word settling time in s, the step taken."""
    comparison: WordComparison
    power: SupplyPower
    swing: float
    settle: float
    max_step: float


def corner_supplies(header):
    """vcc and vdd of the corner, as the header sets them."""
    text = Path(header).read_text()
    values = {}
    for name in ("vcc", "vdd"):
        found = re.findall(rf"(?im)^\.param\s+{name}\s*=\s*([-+0-9.eE]+)\s*$", text)
        if len(found) != 1:
            raise BenchError(f"{header} sets .param {name} {len(found)} times, expected once")
        values[name] = float(found[0])
    return values["vcc"], values["vdd"]


def pattern():
    return np.roll(prbs7(127), -PATTERN_START)


# Deck

def pwl_lines(name, plus, minus, time, values):
    points = [f"+ {moment * 1e12:.3f}p {value:.6f}" for moment, value in zip(time, values)]
    return [f"{name} {plus} {minus} pwl("] + points + ["+ )"]


def clock_timing():
    clock_start = CLOCK_RISE - CLOCK_EDGE / 2
    return f"{clock_start * 1e12:g}p {CLOCK_EDGE * 1e12:g}p {CLOCK_EDGE * 1e12:g}p " \
           f"{(UNIT_INTERVAL / 2 - CLOCK_EDGE) * 1e12:g}p {UNIT_INTERVAL * 1e12:g}p"


def deck(header, netlist, stop, swing, max_step=MAX_STEP, method=METHOD, trtol=TRTOL, solver=SOLVER, reset=True,
         loads=True, raw="deser.raw"):
    """The bench deck with the data at swing V; without reset the chain counts from power-up,
    without loads the clocks drive one branch."""
    corner_supplies(header)
    bit_count = int(np.ceil(stop / UNIT_INTERVAL)) + 2
    sent = np.resize(pattern(), bit_count)
    data = nrz(sent, ui=UNIT_INTERVAL, edge=DATA_EDGE, swing=swing, common_mode=-swing / 2,
               jitter_rms=0.0, delay=DATA_START)

    ramp = f"{SUPPLY_RAMP * 1e9:g}n"
    if reset:
        reset_wave = f"pwl(0 0 {ramp} {{vdd}} {RESET_END * 1e9:g}n {{vdd}} {(RESET_END + RESET_EDGE) * 1e9:g}n 0)"
    else:
        reset_wave = "dc 0"

    lines = [
        "deserialiser branch with the shared divider chain",
        f".include {header}",
        f".include {netlist}",
        "",
        "* supplies, one pair for each part whose power is reported",
        f"vcc_branch vcc_branch 0 pwl(0 0 {ramp} {{vcc}})",
        f"vdd_branch vdd_branch 0 pwl(0 0 {ramp} {{vdd}})",
        f"vcc_chain vcc_chain 0 pwl(0 0 {ramp} {{vcc}})",
        f"vdd_chain vdd_chain 0 pwl(0 0 {ramp} {{vdd}})",
        f"vcc_aux vcc_aux 0 pwl(0 0 {ramp} {{vcc}})",
        f"vdd_aux vdd_aux 0 pwl(0 0 {ramp} {{vdd}})",
        "",
        "* 100 uA references, drawn from vcc_aux because bias_gen supplies them in the lane",
        f"ib_branch vcc_aux ibias_branch {REFERENCE}",
        f"ib_chain vcc_aux ibias_chain {REFERENCE}",
        "",
        "* 4 GHz low-level clock from div2",
        f"vck4p ck4p_source vcc_aux pulse(-1.14 -0.86 {clock_timing()})",
        f"vck4n ck4n_source vcc_aux pulse(-0.86 -1.14 {clock_timing()})",
        f"rck4p ck4p_source ck4p {CLOCK_SOURCE_RESISTANCE:g}",
        f"rck4n ck4n_source ck4n {CLOCK_SOURCE_RESISTANCE:g}",
        "",
        "* 4 GBd high-level data from the lane's rate-8 demultiplexer, its load resistor as source",
        *pwl_lines("vdatap", "dp_source", "vcc_aux", data.time, data.positive),
        *pwl_lines("vdatan", "dn_source", "vcc_aux", data.time, data.negative),
        f"rdatap dp_source dp {DATA_SOURCE_RESISTANCE:g}",
        f"rdatan dn_source dn {DATA_SOURCE_RESISTANCE:g}",
        "",
        "* synchronous reset from the logic",
        f"vrst rst_source 0 {reset_wave}",
        f"rrst rst_source rst {RESET_SOURCE_RESISTANCE:g}",
        "",
        "xchain ck4p ck4n ck2p ck2n ck1p ck1n ck1_cmos ck250 rst ibias_chain vcc_chain vdd_chain 0 div_chain",
        "xbranch dp dn ck2p ck2n ck1p ck1n ck1_cmos ck250 " + " ".join(OUTPUTS)
        + " ibias_branch vcc_branch vdd_branch 0 deser_branch",
        "",
        "* word outputs into the logic",
        *[f"xload{index} load{index} q{index} vdd_aux 0 sg13g2_inv_1" for index in range(16)],
        "",
    ]
    lines += clock_loads() if loads else []
    lines += [
        "",
        f".options method={method} maxord=2 trtol={trtol:g}" + (" klu" if solver == "klu" else ""),
        ".control",
        "set num_threads=1",
        "save " + " ".join(["v(ck250)", *[f"v({name})" for name in OUTPUTS], *[f"i({name})" for name in SUPPLIES]]),
        f"tran {max_step * 1e12:g}p {stop * 1e9:.4f}n 0 {max_step * 1e12:g}p uic",
        f"write {raw}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def clock_loads():
    """The other three branches and the lane's early/late latch on the chain's clocks."""
    lines = [
        "* the other three branches on the chain's clocks, data held",
        "vhigh held_high vcc_aux dc 0",
        "vlow held_low vcc_aux dc -0.28",
    ]
    for branch in range(1, 4):
        lines += [
            f"ib_other{branch} vcc_aux ibias_other{branch} {REFERENCE}",
            f"xother{branch} held_high held_low ck2p ck2n even{branch}p even{branch}n odd{branch}p odd{branch}n "
            f"ibias_other{branch} vcc_aux 0 demux_1to2 rate=4",
        ]
        for half in range(2):
            prefix = f"stream{branch}{half}"
            lines += [
                f"ib_other{branch}{half} vcc_aux ibias_other{branch}{half} {REFERENCE}",
                f"xother{branch}{half} held_high held_low ck1p ck1n {prefix}a_p {prefix}a_n {prefix}b_p {prefix}b_n "
                f"ibias_other{branch}{half} vcc_aux 0 demux_1to2 rate=2",
            ]
        lines += [
            f"xshiftbuffer{branch} shift_clock{branch} ck1_cmos vdd_aux 0 sg13g2_buf_4",
            f"xwordbuffer{branch} word_clock{branch} ck250 vdd_aux 0 sg13g2_buf_4",
        ]
    lines += [
        "",
        "* the lane's early/late latch on ck1, phase detector outputs held",
        f"ib_el vcc_aux ibias_el {REFERENCE}",
        "xel held_high held_low held_high held_low ck1p ck1n qearlyp qearlyn qlatep qlaten ibias_el vcc_aux 0 el_latch",
    ]
    return lines


def defines(netlist, cell):
    path = Path(netlist)
    return path.is_file() and re.search(rf"(?im)^\.subckt\s+{cell}\s", path.read_text()) is not None


def swing_deck(header, netlist, raw="swing.raw"):
    """The lane's rate-8 demultiplexer on bias_gen, its data held at 1 and then at 0."""
    outputs = ["vcc"] * 24
    outputs[SWING_BIAS_OUTPUT] = "ibias"
    ramp = f"{SUPPLY_RAMP * 1e9:g}n"
    flip, flipped = f"{SWING_FLIP * 1e9:g}n", f"{(SWING_FLIP + DATA_EDGE) * 1e9:g}n"
    low = f"{-SWING_INPUT:g}"
    # The bench's own cell list may leave bias_gen out, so its schematic is read directly then.
    extra = [] if defines(netlist, "bias_gen") else [f".include {ROOT / 'spice' / 'bias_gen.sp'}"]
    return "\n".join([
        "stream swing of the lane's demultiplexer",
        f".include {header}",
        f".include {netlist}",
        *extra,
        "",
        f"vcc vcc 0 pwl(0 0 {ramp} {{vcc}})",
        f"vdd vdd 0 pwl(0 0 {ramp} {{vdd}})",
        "xbias " + " ".join(outputs) + " vcm vcc vdd 0 bias_gen",
        "",
        "* 4 GHz low-level clock and held high-level data, as in the lane",
        f"vck4p ck4p_source vcc pulse(-1.14 -0.86 {clock_timing()})",
        f"vck4n ck4n_source vcc pulse(-0.86 -1.14 {clock_timing()})",
        f"rck4p ck4p_source ck4p {CLOCK_SOURCE_RESISTANCE:g}",
        f"rck4n ck4n_source ck4n {CLOCK_SOURCE_RESISTANCE:g}",
        f"vdatap dp_source vcc pwl(0 0 {flip} 0 {flipped} {low})",
        f"vdatan dn_source vcc pwl(0 {low} {flip} {low} {flipped} 0)",
        f"rdatap dp_source dp {DATA_SOURCE_RESISTANCE:g}",
        f"rdatan dn_source dn {DATA_SOURCE_RESISTANCE:g}",
        "xdemux dp dn ck4p ck4n q0p q0n q1p q1n ibias vcc 0 demux_1to2 rate=8",
        "",
        f".options method={METHOD} maxord=2 klu",
        ".control",
        "set num_threads=1",
        "save v(q0p) v(q0n) v(q1p) v(q1n)",
        f"tran {SWING_MAX_STEP * 1e12:g}p {SWING_STOP * 1e9:g}n 0 {SWING_MAX_STEP * 1e12:g}p uic",
        f"write {raw}",
        ".endc",
        ".end",
    ]) + "\n"


def settled_swing(time, outputs, flip=SWING_FLIP, stop=SWING_STOP, window=SWING_WINDOW):
    """Smallest single-ended swing in V of the differential outputs, from their settled levels.

    Each output's level is its median over the last `window` before `flip` (data 1) and
    before `stop` (data 0). Its swing is half the difference, so ±280 mV differential gives 0.28.
    """
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or not np.all(np.isfinite(time)):
        raise BenchError("the swing run has no usable time axis")
    if time[-1] < stop * (1 - 1e-9):
        raise BenchError(f"the swing run stopped at {time[-1]:g} s of {stop:g} s")
    if not outputs:
        raise BenchError("no demultiplexer output to measure")
    if np.count_nonzero((time >= flip - window) & (time <= flip)) < 2 \
            or np.count_nonzero((time >= stop - window) & (time <= stop)) < 2:
        raise BenchError("the swing windows hold too few time points")
    # ngspice crowds its points into the kicks, so the median is taken over an even grid
    high = np.linspace(flip - window, flip, 501)
    low = np.linspace(stop - window, stop, 501)
    swings = []
    for name, output in outputs.items():
        output = np.asarray(output, dtype=float)
        if output.shape != time.shape or not np.all(np.isfinite(output)):
            raise BenchError(f"demultiplexer output {name} is missing points or holds NaN")
        swings.append((np.median(np.interp(high, time, output)) - np.median(np.interp(low, time, output))) / 2)
    swing = min(swings)
    if not SWING_RANGE[0] <= swing <= SWING_RANGE[1]:
        raise BenchError(f"stream swing {swing * 1e3:.1f} mV lies outside {SWING_RANGE[0] * 1e3:g} "
                         f"to {SWING_RANGE[1] * 1e3:g} mV")
    return swing


def stream_swing(header, netlist, folder):
    """The lane's stream swing in V at the corner of header, from a short run in folder."""
    plot = simulate(folder, "swing", swing_deck(header, netlist), SWING_STOP)
    try:
        outputs = {name: plot[f"v({name}p)"].real - plot[f"v({name}n)"].real for name in ("q0", "q1")}
    except RawError as error:
        raise BenchError(str(error)) from None
    return settled_swing(plot["time"].real, outputs)


# Running

FAILURES = re.compile(r"(?im)^.*(\berror\b|timestep too small|aborted|non-existent node|could not be simulated"
                      r"|no such vector).*$")


def simulate(folder, name, text, stop):
    """Run one deck in folder and return its plot, failing on any sign of a broken run."""
    folder = Path(folder)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    raw_path = folder / f"{name}.raw"
    deck_path.write_text(text)
    raw_path.unlink(missing_ok=True)
    with log_path.open("w") as log:
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    log_text = log_path.read_text(errors="replace")
    failure = FAILURES.search(log_text)
    if done.returncode != 0 or failure:
        reason = failure[0].strip() if failure else f"exit status {done.returncode}"
        error = StepError if re.search(r"(?i)timestep too small", reason) else BenchError
        raise error(f"ngspice failed ({reason}), see {log_path}")
    try:
        plot = read_raw(raw_path)
        time = plot["time"].real
    except RawError as error:
        raise BenchError(f"{error}, see {log_path}") from None
    if time.size < 2 or time[-1] < stop * (1 - 1e-9):
        raise BenchError(f"the run stopped at {time[-1]:g} s of {stop:g} s, see {log_path}")
    return plot


def powers(plot, vcc, vdd, start, stop):
    time = plot["time"].real
    try:
        values = {supply: supply_power(time, plot[f"i({supply})"].real, vcc if supply.startswith("vcc") else vdd,
                                       start, stop)
                  for supply in SUPPLIES}
    except (DeserError, RawError) as error:
        raise BenchError(str(error)) from None
    return SupplyPower(values["vcc_branch"], values["vdd_branch"], values["vcc_chain"], values["vdd_chain"])


def branch_power(header, netlist, folder):
    """Supply power in W of one branch at the corner of header, from a short run in folder.

    The branch powers up as in the deser bench, without the other branches' clock loads,
    and its power is averaged over one word period from POWER_START on. Any failed run or
    figure raises BenchError.
    """
    vcc, vdd = corner_supplies(header)
    stop = POWER_STOP + POWER_MARGIN
    text = deck(header, netlist, stop, stream_swing(header, netlist, folder), max_step=POWER_MAX_STEP,
                reset=False, loads=False, raw="branch_power.raw")
    plot = simulate(folder, "branch_power", text, stop)
    return powers(plot, vcc, vdd, POWER_START, POWER_STOP).branch


def checked_words(time, clock, outputs, threshold, start=FIRST_WORD, count=WORDS):
    """The first count words from start, read DECISION_DELAY after their ck250 edges, and a mask of
    the bits that had moved HOLD_DELAY after the next edge."""
    try:
        words = decide_words(time, clock, outputs, DECISION_DELAY, threshold, start=start)
        held = decide_words(time, clock, outputs, HOLD_DELAY, threshold, start=start)
    except DeserError as error:
        raise BenchError(str(error)) from None
    if len(words) < count or len(held) < count + 1:
        raise BenchError(f"only {min(len(words), len(held) - 1)} words were decided and held, need {count}")
    words = words[:count]
    return words, held[1:count + 1] != words


def word_errors(words, moved, sent):
    """Bits wrong at the best shift of the pattern, together with those that did not hold."""
    try:
        comparison = compare_words(words, sent)
    except DeserError as error:
        raise BenchError(str(error)) from None
    wrong = np.asarray(moved, dtype=bool).ravel().copy()
    wrong[comparison.error_positions] = True
    return replace(comparison, errors=int(np.count_nonzero(wrong)), error_positions=np.nonzero(wrong)[0])


def settle_time(time, clock, outputs, threshold, start=FIRST_WORD, count=WORDS):
    """Latest time in s from a rising ck250 edge to a crossing of threshold by any output,
    over count word periods from the first edge at or after start."""
    time = np.asarray(time, dtype=float)
    try:
        edges = word_edges(time, clock, threshold, start=start)
    except DeserError as error:
        raise BenchError(str(error)) from None
    if len(edges) < count + 1:
        raise BenchError(f"{len(edges)} word clock edges, need {count + 1}")
    latest = None
    for index, output in enumerate(outputs):
        output = np.asarray(output, dtype=float)
        if output.shape != time.shape or not np.all(np.isfinite(output)):
            raise BenchError(f"q{index} is missing points or holds NaN")
        above = output > threshold
        step = np.nonzero(above[:-1] != above[1:])[0]
        fraction = (threshold - output[step]) / (output[step + 1] - output[step])
        moments = time[step] + fraction * (time[step + 1] - time[step])
        moments = moments[(moments >= edges[0]) & (moments < edges[count])]
        if moments.size:
            after = np.max(moments - edges[np.searchsorted(edges, moments, side="right") - 1])
            latest = after if latest is None else max(latest, after)
    if latest is None:
        raise BenchError("no word output moved")
    return latest


def run(header, netlist, folder):
    vcc, vdd = corner_supplies(header)
    swing = stream_swing(header, netlist, folder)
    max_step = MAX_STEP
    try:
        plot = simulate(folder, "deser", deck(header, netlist, STOP, swing), STOP)
    except StepError:
        max_step = RETRY_MAX_STEP
        plot = simulate(folder, "deser_retry", deck(header, netlist, STOP, swing, max_step=max_step,
                                                    raw="deser_retry.raw"), STOP)

    time = plot["time"].real
    try:
        clock = plot["v(ck250)"].real
        outputs = [plot[f"v({name})"].real for name in OUTPUTS]
        edges = word_edges(time, clock, vdd / 2, start=FIRST_WORD)
    except (DeserError, RawError) as error:
        raise BenchError(str(error)) from None
    words, moved = checked_words(time, clock, outputs, vdd / 2)
    return Result(word_errors(words, moved, pattern()), powers(plot, vcc, vdd, edges[0], edges[WORDS - 1]), swing,
                  settle_time(time, clock, outputs, vdd / 2), max_step)


def main():
    try:
        header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        sys.exit(f"deser: {missing} is not set; run through signoff")
    try:
        result = run(header, netlist, folder)
    except BenchError as error:
        sys.exit(f"deser: {error}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"errors = {result.comparison.errors}")
    print(f"bits = {result.comparison.bits}")
    print(f"word_settle_ns = {result.settle * 1e9:.3f}")
    print(f"stream_swing_mv = {result.swing * 1e3:.1f}")
    print(f"branch_power_mw = {result.power.branch * 1e3:.3f}")
    print(f"chain_mw = {result.power.chain * 1e3:.3f}")
    print(f"max_step_ps = {result.max_step * 1e12:g}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    main()
