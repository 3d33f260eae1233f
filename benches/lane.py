#!/usr/bin/env python3
"""Transistor lane over a channel on trained codes, PRBS7 compared at the four 4 GBd streams."""
import math
import os
import sys
from pathlib import Path

import numpy as np

import deser
import lane_run
from lane_run import ROOT, UI, LaneError

sys.path.insert(0, str(ROOT))

from measure import bits as bitcheck  # noqa: E402
from measure import cdr  # noqa: E402
from measure import eye as eyemeasure  # noqa: E402
from model import eye as model_eye  # noqa: E402
from model import transmitter  # noqa: E402
from measure.spice_raw import RawError  # noqa: E402

# Over twice the latest bit at which the CDR settled at any corner (67, trained codes)
PREAMBLE = 200
# The settled bit takes the ring's phase averaged over 16 edges (32 UI), so the
# bang-bang dither around the lock point, up to 0.12 UI at ff_cold, is not read as
# settling. The last excursion of a single edge beyond 0.1 UI is printed beside it.
SETTLE_AVERAGE_EDGES = 16
COMPARED = 1000
SPARE_BITS = 30
# The data leave the transmitter at 12 ns and reach the board's pad at 13.5 ns. With an
# idle input the lane's supply current at ss_hot is 6.7 % under its final value at 9.5 ns
# and 1.1 % under at 12.5 ns, and the free-running ring at tt is 0.19 % fast at 9.5 ns
# and 0.03 % at 12.5 ns (power-up runs to 30 ns, development runs, schematic).
DATA_START = 12e-9
CHANNEL_DELAY = {"board": 1.5e-9, "package": 0.15e-9}
PIPELINE = 2e-9
FREE_RUN_WINDOW = 2e-9
# The lane delivers the four bits of each 4 GBd period in the order d4g1, d4g0,
# d4g3, d4g2, so the IB sampler's bit leads each pair. The final demultiplexer
# in the logic must take them in this order.
STREAM_ORDER = (1, 0, 3, 2)
RING_NOMINAL = 8e9
BIT_RATE = 16e9
BRANCHES = 4
ENERGY_CORNERS = ("tt",)

SAVED = [
    "v(xlane.samplep)", "v(xlane.samplen)",
    "v(xlane.ringip)", "v(xlane.ringin)",
    "v(ck4p)", "v(ck4n)",
    *[f"v(d4g{index}{side})" for index in range(4) for side in "pn"],
    "i(vcc)", "i(vdd)",
]


def figure(name, value):
    if value is None or not math.isfinite(value):
        raise LaneError(f"figure {name} is {value}")
    print(f"{name} = {value:.6g}", flush=True)


def data_edges(edges, arrival, driven_end):
    """Ring edges while data drives the loop.

    After the transmitter stops the ring drifts with no transitions to hold it, so
    the edges after the driven span say nothing about the lock.
    """
    edges = np.asarray(edges, dtype=float)
    if not arrival < driven_end:
        raise LaneError(f"the data arrive at {arrival:g} s, after they end at {driven_end:g} s")
    return edges[(edges > arrival) & (edges <= driven_end)]


def run(channel, corner_name, header, netlist, folder, parameters, codes):
    sent_count = PREAMBLE + COMPARED + SPARE_BITS
    waveform = transmitter.transmitter(sent_count, pattern="prbs7", jitter_seed=7, delay=DATA_START)
    transmitter_file = folder / "transmitter.sp"
    transmitter_file.write_text(transmitter.spice_snippet(waveform, outp="txp", outn="txn"))

    arrival = DATA_START + CHANNEL_DELAY[channel]
    stop = waveform.stop_time + CHANNEL_DELAY[channel] + PIPELINE
    plot = lane_run.transient(folder, header, netlist, channel, transmitter_file, codes, stop, SAVED,
                              max_step=lane_run.long_run_max_step(corner_name))
    time = plot["time"].real

    # sampler-input eye after the preamble, over the span the transmitter drove
    settle = arrival + PREAMBLE * UI
    sample = plot["v(xlane.samplep)"].real - plot["v(xlane.samplen)"].real
    driven = time <= waveform.stop_time + CHANNEL_DELAY[channel]
    measured = eyemeasure.measure_eye(time[driven], sample[driven], UI, settle=settle, bits=waveform.bits)
    figure("eye_height_mv", measured.height_mv)
    figure("eye_width_ui", measured.width_ui)

    # the model's eye on the same stimulus and codes
    modelled = model_eye.sampler_eye(parameters, channel, codes["ctle"], waveform, settle,
                                     waveform.stop_time + CHANNEL_DELAY[channel])
    figure("model_eye_height_mv", modelled.height_mv)
    figure("model_eye_width_ui", modelled.width_ui)
    figure("eye_height_error_pct", eyemeasure.height_error_pct(modelled.height_mv, measured.height_mv))

    # ring against the data
    ring = plot["v(xlane.ringip)"].real - plot["v(xlane.ringin)"].real
    edges = bitcheck.clock_edges(time, ring)
    free_running = (edges > arrival - FREE_RUN_WINDOW) & (edges < arrival)
    figure("ring_start_error_pct", (cdr.frequency(edges[free_running]) / RING_NOMINAL - 1) * 100)
    tracking = data_edges(edges, arrival, waveform.stop_time + CHANNEL_DELAY[channel])
    figure("ring_frequency_error_pct", (cdr.frequency(tracking[tracking > settle]) / RING_NOMINAL - 1) * 100)
    settled = cdr.settled_ui(tracking, arrival, average_edges=SETTLE_AVERAGE_EDGES)
    excursion = cdr.settled_ui(tracking, arrival)
    if settled is None or excursion is None:
        raise LaneError("the ring's phase is still moving at the end of the run")
    figure("cdr_settled_bit", settled)
    figure("cdr_last_excursion_bit", excursion)

    # bits at the four streams, the preamble counted from the data's arrival at the pad
    streams = [plot[f"v(d4g{index}p)"].real - plot[f"v(d4g{index}n)"].real for index in range(4)]
    clock = plot["v(ck4p)"].real - plot["v(ck4n)"].real
    decided = bitcheck.sample_streams(time, streams, clock, phase=codes.get("stream_phase", 0.5))
    early_periods = int(np.count_nonzero(bitcheck.clock_edges(time, clock) < arrival))
    decided = decided[:, early_periods:]
    preamble = PREAMBLE
    try:
        comparison = bitcheck.compare_streams(decided, waveform.bits, STREAM_ORDER, preamble=preamble)
    except bitcheck.NoAlignmentError as error:
        diagnostic = bitcheck.search_order(decided, waveform.bits, preamble=preamble)
        hint = f"; best stream order and polarity: {diagnostic[0][1:3]}" if diagnostic else ""
        raise LaneError(f"{error}{hint}") from None
    figure("errors", comparison.errors)
    figure("bits", comparison.bits)

    # supply power over the compared window
    window = time > settle
    power = -(np.trapezoid(plot["i(vcc)"].real[window], time[window]) * float(os.environ["SIGNOFF_VCC"])
              + np.trapezoid(plot["i(vdd)"].real[window], time[window]) * float(os.environ["SIGNOFF_VDD"]))
    power /= time[window][-1] - time[window][0]
    figure("lane_power_mw", power * 1e3)

    # energy a bit, with the four deserialiser branches outside the lane
    if corner_name in ENERGY_CORNERS:
        branch = deser.branch_power(header, netlist, folder)
        figure("branch_power_mw", branch * 1e3)
        figure("energy_pj_per_bit", (power + BRANCHES * branch) / BIT_RATE * 1e12)

    title = f"{channel} channel, {corner_name}, CTLE {codes['ctle']}"
    plot_eye(time[driven], sample[driven], settle, measured, folder / "eye.png", title)
    model_time, model_sample = model_eye.sampler_waveform(parameters, channel, codes["ctle"], waveform)
    model_driven = model_time <= waveform.stop_time + CHANNEL_DELAY[channel]
    plot_margin([eyemeasure.height_by_phase(time[driven], sample[driven], UI, measured, waveform.bits, settle),
                 eyemeasure.height_by_phase(model_time[model_driven], model_sample[model_driven], UI, modelled,
                                            waveform.bits, settle)],
                folder / "margin.png", title)
    lane_cpu = sum(lane_run.CPU_SECONDS.values())
    figure("lane_cpu_s", lane_cpu)
    figure("cpu_s_per_bit", lane_cpu / comparison.bits)


def plot_eye(time, sample, settle, measured, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    later = time > settle
    phase = ((time[later] - measured.clock_phase) % (2 * UI)) / UI
    figure_, axes = plt.subplots(figsize=(5, 3.2))
    axes.plot(phase, sample[later] * 1e3, ",", alpha=0.4)
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("sampler input (mV)")
    axes.set_title(f"{title}: {measured.height_mv:.0f} mV, {measured.width_ui:.2f} UI (schematic)")
    figure_.tight_layout()
    figure_.savefig(path, dpi=100)


def plot_margin(scans, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure_, axes = plt.subplots(figsize=(5, 3.2))
    for (phases, heights), label in zip(scans, ("transistors (schematic)", "model")):
        axes.plot(phases, heights * 1e3, label=label)
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_xlabel("sampling phase from the UI boundary (UI)")
    axes.set_ylabel("inner eye height (mV)")
    axes.set_title(f"Margin scan: {title}")
    axes.legend()
    figure_.tight_layout()
    figure_.savefig(path, dpi=100)


def main(channel, corner_name, header, netlist, folder, parameters, codes):
    """The lane on codes found by the logic; returns 0, or the reason it failed."""
    try:
        if channel not in CHANNEL_DELAY:
            raise LaneError(f"unknown channel {channel!r}")
        run(channel, corner_name, header, netlist, Path(folder), parameters, codes)
    except (LaneError, deser.BenchError, RawError, eyemeasure.EyeError, bitcheck.BitsError, cdr.CdrError) as error:
        return f"lane: {error}"
    return 0
