"""Training runs of rx_ctrl against the lane model at one corner, as listed in a plan file."""

import json
import os
from pathlib import Path

import cocotb

from model.lane import Lane
from model.parameters import load
from tb.checks import pack_codes
from tb.lane_bench import (CAL_FAIL, CODES, DONE, LOCKED, PACKAGE, PRBS31, STATUS, TIMEOUT, Bench, DriftLane,
                           drift_run, train)

STOPS = {"locked": LOCKED | TIMEOUT | CAL_FAIL, "done": DONE | TIMEOUT | CAL_FAIL}
TRACE_EVERY = 8


def trace_record(run):
    samples = run.samples[::TRACE_EVERY]
    start = run.samples[0].time_ps
    return {
        "time_us": [(sample.time_ps - start) * 1e-6 for sample in samples],
        "step": [sample.status >> 5 & 7 if sample.status >= 0 else -1 for sample in samples],
        "range": [sample.codes.range for sample in samples],
        "band": [sample.codes.band for sample in samples],
        "fine": [sample.codes.fine for sample in samples],
        "ctle": [sample.codes.ctle for sample in samples],
        "offset_i": [sample.codes.offset_i for sample in samples],
        "offset_ib": [sample.codes.offset_ib for sample in samples],
        "errors": [sum(item.lane_errors for item in run.samples[index:index + TRACE_EVERY])
                   for index in range(0, len(run.samples), TRACE_EVERY)],
    }


def search_record(run):
    """Every offset setting of the vertical search with the lane errors seen once it had settled."""
    settings = []
    for sample in run.samples:
        if sample.status < 0 or sample.status >> 5 & 7 != 4:
            continue
        key = (sample.codes.ctle, sample.codes.offset_i, sample.codes.offset_ib)
        if not settings or settings[-1]["key"] != key:
            settings.append({"key": key, "cycles": 0, "errors": 0})
        setting = settings[-1]
        setting["cycles"] += 1
        # the first 8 cycles of a setting still carry the words of the one before
        if setting["cycles"] > 8:
            setting["errors"] += sample.lane_errors
    return [{"ctle": item["key"][0], "offset_i": item["key"][1], "offset_ib": item["key"][2],
             "cycles": item["cycles"], "errors": item["errors"]} for item in settings]


async def one_run(bench, entry):
    if entry.get("start"):
        codes = await bench.read(CODES)
        start = entry["start"]
        start_codes = pack_codes(start["range"], start["band"], start.get("fine", 32), codes >> 12 & 0xF, 0, 0)
    else:
        start_codes = None
    control = (PACKAGE if entry["channel"] == "package" else 0) | (PRBS31 if entry["pattern"] == "prbs31" else 0)
    run = await train(bench, control, entry["limit_us"], start_codes=start_codes, stop=STOPS[entry["stop"]])
    acquisition = run.acquisition_s() if any(step == 2 for step in run.steps()) else None
    status = await bench.read(STATUS)
    live = await bench.read(CODES)
    record = {
        "name": entry["name"],
        "flags": run.end.flags,
        "ended_us": (run.end.time_ps - run.samples[0].time_ps) * 1e-6,
        "acquisition_us": None if acquisition is None else acquisition * 1e6,
        "status": status,
        "codes": live,
        "ever_done": run.ever(DONE),
        "ever_locked": run.ever(LOCKED),
    }
    if entry.get("trace"):
        record["trace"] = trace_record(run)
        record["search"] = search_record(run)
    if entry.get("drift") and run.end.flags & DONE:
        record.update(await drift_run(bench))
    return record


@cocotb.test()
async def training_runs(dut):
    plan = json.loads(Path(os.environ["TRAINING_PLAN"]).read_text())
    output = Path(os.environ["TRAINING_RESULTS"])
    parameters = load(plan["parameters"])
    bench = None
    records = []
    for entry in plan["runs"]:
        lane = Lane(parameters, channel=entry["channel"], pattern=entry["pattern"], seed=entry["seed"],
                    noise_mv_rms=1.0, tx_jitter_ps_rms=0.6,
                    sampler_offsets_mv=tuple(entry.get("sampler_offsets_mv", (0.0, 0.0))))
        if entry.get("drift"):
            lane = DriftLane(lane, entry["drift"])
        if bench is None:
            bench = Bench(dut, lane, entry["pattern"])
            await bench.start()
        else:
            bench.use(lane, entry["pattern"])
        await bench.reset()
        records.append(await one_run(bench, entry))
        output.write_text(json.dumps({"corner": plan.get("corner"), "runs": records}))
