#!/usr/bin/env python3
"""Time step and solver of the transistor lane against a 1 ps run: decisions and eye height."""
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import lane
import lane_run
from lane_run import ROOT, UI, LaneError

sys.path.insert(0, str(ROOT))

from measure import bits as bitcheck  # noqa: E402
from measure import eye as eyemeasure  # noqa: E402
from model import transmitter  # noqa: E402

DATA_START = 8e-9
CHANNEL_DELAY = 1.5e-9
COMPARED_UI = 256
SETTLE_UI = 64
MAX_LAG = 8
MIN_COMPARED = 200
CANDIDATES = [
    ("reference", "1p", "method=gear maxord=2"),
    ("klu_3p_trap", "3p", "method=trap klu"),
    ("klu_2p5_trap", "2.5p", "method=trap klu"),
]
# Candidates run side by side, one ngspice each
WORKERS = int(os.environ.get("LANE_STEP_WORKERS", "1"))
SAVED = ["v(xlane.samplep)", "v(xlane.samplen)", "v(ck4p)", "v(ck4n)",
         *[f"v(d4g{index}{side})" for index in range(4) for side in "pn"]]


def measure(plot, waveform):
    time = plot["time"].real
    settle = DATA_START + CHANNEL_DELAY + SETTLE_UI * UI
    sample = plot["v(xlane.samplep)"].real - plot["v(xlane.samplen)"].real
    driven = time <= waveform.stop_time + CHANNEL_DELAY
    eye = eyemeasure.measure_eye(time[driven], sample[driven], UI, settle=settle, bits=waveform.bits)
    streams = [plot[f"v(d4g{index}p)"].real - plot[f"v(d4g{index}n)"].real for index in range(4)]
    clock = plot["v(ck4p)"].real - plot["v(ck4n)"].real
    decided = bitcheck.sample_streams(time, streams, clock)

    # Decisions before the data and the CDR have settled rest on numerical noise.
    early = int(np.count_nonzero(bitcheck.clock_edges(time, clock) < settle))
    # In the lane's stream order, so that the divider's phase moves the whole sequence
    return eye.height_mv, bitcheck.interleave(decided[:, early:], lane.STREAM_ORDER)


def differing(reference, candidate, max_lag=MAX_LAG):
    """Decisions that differ from the reference at the lag that fits best.

    The divider takes either phase at power-up, which moves the interleaved
    sequence by a few bits between otherwise equal runs.
    """
    reference = np.asarray(reference)
    candidate = np.asarray(candidate)
    if reference.ndim != 1 or candidate.ndim != 1:
        raise LaneError("decisions must be 1-d")
    length = min(reference.size, candidate.size) - 2 * max_lag
    if length < MIN_COMPARED:
        raise LaneError(f"only {max(length, 0)} decisions to compare, need {MIN_COMPARED}")
    counts = [int(np.count_nonzero(reference[max_lag:max_lag + length]
                                   != candidate[max_lag + lag:max_lag + lag + length]))
              for lag in range(-max_lag, max_lag + 1)]
    return min(counts), length


def main():
    corner_name, header, netlist, folder = lane_run.corner()
    _, codes = lane_run.trained(corner_name, header, netlist, folder)
    waveform = transmitter.transmitter(SETTLE_UI + COMPARED_UI + 16, pattern="prbs7", jitter_seed=7,
                                       delay=DATA_START)
    transmitter_file = folder / "transmitter.sp"
    transmitter_file.write_text(transmitter.spice_snippet(waveform, outp="txp", outn="txn"))
    stop = waveform.stop_time + CHANNEL_DELAY + 1e-9

    def simulate(candidate):
        name, step, options = candidate
        try:
            plot = lane_run.transient(folder, header, netlist, "board", transmitter_file, codes, stop, SAVED,
                                      name=name, max_step=step, options=options)
        except LaneError as error:
            # A candidate that stops is a result of the comparison; the reference is not.
            if name == "reference":
                raise
            return name, error
        height, decided = measure(plot, waveform)
        return name, (height, decided, lane_run.CPU_SECONDS[name])

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = dict(pool.map(simulate, CANDIDATES))

    reference_height, reference_decided, _ = results["reference"]
    for name, result in results.items():
        if isinstance(result, LaneError):
            print(f"{name} stopped: {result}", file=sys.stderr)
            print(f"{name}_stopped = 1")
            print(f"{name}_cpu_s = {lane_run.CPU_SECONDS[name]:.1f}")
            continue
        height, decided, seconds = result
        count, length = differing(reference_decided, decided)
        print(f"{name}_eye_height_mv = {height:.3f}")
        print(f"{name}_eye_height_change_pct = {(height / reference_height - 1) * 100:.3f}")
        print(f"{name}_decisions_differing = {count}")
        print(f"{name}_decisions = {length}")
        print(f"{name}_cpu_s = {seconds:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (LaneError, eyemeasure.EyeError, bitcheck.BitsError) as error:
        sys.exit(f"lane_step: {error}")
