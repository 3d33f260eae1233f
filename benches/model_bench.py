#!/usr/bin/env python3
"""Model and lane benches: block simulations give the lane model, the real logic trains against it,
and with --lane the transistor lane runs on the codes that the logic found."""

import argparse
import json
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tb.checks import CheckError, unpack_codes, worst  # noqa: E402
from tb.simulation import cpu_seconds  # noqa: E402

TARGET_HZ = 8e9
CHANNELS = ("board", "package")
START_RANGES = (0, 1)
START_BANDS = (0, 16, 31)

# An acquisition run stops at this limit, and a loop that never locks reports it as its time.
ACQUISITION_LIMIT_US = 100.0
TRAIN_LIMIT_US = 500.0
NO_DATA_LIMIT_US = 300.0
NO_DATA_OFFSETS_MV = ((0.0, 0.0), (10.0, 10.0), (-10.0, -10.0))
JITTER_FREQUENCIES = ((10e6, "jtol_10mhz_uipp"), (40e6, "jtol_40mhz_uipp"))
SPEED_CHUNKS = 400
# After training the die moves over the temperature range at about a fifth of what the
# integral path can follow (one fine code in 16 cycles of 8 ns, about 0.4 % a
# microsecond), still a thousand times faster than a die heats: from the corner's
# temperature to each end in turn, and from training at each end to the other end.
DRIFT_RATE_C_PER_US = 0.5
DRIFT_ENDS_C = (105.0, -40.0)
WORD_BITS = 128
BIT_RATE = 16e9
TIMEOUT_FLAG, DONE_FLAG, LOCKED_FLAG = 2, 1, 8

CODE_NAMES = ("range", "band", "fine", "ctle", "offset_i", "offset_ib")


def figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}" if isinstance(value, float) else f"{name} = {value}")


def drift_ramps(parameters):
    """Die temperature ramps by run name: from the corner's temperature, and from each end of
    the range that the corner is not at."""
    from tb.lane_bench import drift_ramp

    ramps = {"board_drift": drift_ramp(parameters, DRIFT_RATE_C_PER_US, DRIFT_ENDS_C)}
    for start, end in zip(DRIFT_ENDS_C, DRIFT_ENDS_C[::-1]):
        if start != parameters.temperature_c:
            ramps[f"board_drift_from_{'m' if start < 0 else 'p'}{abs(start):.0f}c"] = \
                drift_ramp(parameters, DRIFT_RATE_C_PER_US, (end,), start_c=start)
    return ramps


def supply_ramps(parameters, files):
    """Die temperature ramps by run name for each supply end's parameter file: from training at
    each end of the temperature range to the other end."""
    from tb.lane_bench import drift_ramp

    ramps = {}
    for end, path in files.items():
        for start, stop in zip(DRIFT_ENDS_C, DRIFT_ENDS_C[::-1]):
            name = f"supply_{end}_drift_from_{'m' if start < 0 else 'p'}{abs(start):.0f}c"
            ramps[name] = (drift_ramp(parameters, DRIFT_RATE_C_PER_US, (stop,), start_c=start), str(path))
    return ramps


def plan_runs(drifts=None, supplies=None):
    """Training runs of one corner: two whole trainings, acquisitions from six start codes a channel, no data,
    for each drift ramp (by name) a board training that the die's temperature then moves, and the same
    for each supply ramp (by name, with its parameter file)."""
    runs = []
    for channel in CHANNELS:
        runs.append({"name": f"{channel}_training", "channel": channel, "pattern": "prbs7", "stop": "done",
                     "limit_us": TRAIN_LIMIT_US, "trace": True})
        for range_bit in START_RANGES:
            for band in START_BANDS:
                runs.append({"name": f"{channel}_range{range_bit}_band{band}", "channel": channel,
                             "pattern": "prbs7", "stop": "locked", "limit_us": ACQUISITION_LIMIT_US,
                             "start": {"range": range_bit, "band": band}})
    for offsets in NO_DATA_OFFSETS_MV:
        runs.append({"name": f"no_data_{offsets[0]:+.0f}mv", "channel": "board", "pattern": "none", "stop": "done",
                     "limit_us": NO_DATA_LIMIT_US, "sampler_offsets_mv": list(offsets)})
    for name, ramp in (drifts or {}).items():
        runs.append({"name": name, "channel": "board", "pattern": "prbs7", "stop": "done",
                     "limit_us": TRAIN_LIMIT_US, "drift": [list(point) for point in ramp]})
    for name, (ramp, path) in (supplies or {}).items():
        runs.append({"name": name, "channel": "board", "pattern": "prbs7", "stop": "done",
                     "limit_us": TRAIN_LIMIT_US, "drift": [list(point) for point in ramp], "parameters": path})
    for seed, entry in enumerate(runs, start=1):
        entry["seed"] = seed
    return runs


def plan_groups(runs):
    """The runs split over parallel Icarus processes.

    Each whole training takes a process of its own, and the acquisitions of a channel
    and the runs without data share one, so each process runs about 100 to 300 us of
    the logic and pays its start-up (the RTL build and the model's compilation) once.
    """
    groups = {}
    for entry in runs:
        if "start" in entry:
            key = entry["channel"]
        elif entry["pattern"] == "none":
            key = "no_data"
        else:
            key = entry["name"]
        groups.setdefault(key, []).append(entry["name"])
    return list(groups.values())


def read_training(path, names):
    """Records of the training runs by name; a missing, garbled or unfinished file fails."""
    try:
        records = json.loads(Path(path).read_text())["runs"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CheckError(f"cannot read the training results {path} ({error})") from None
    if not isinstance(records, list):
        raise CheckError(f"the training results {path} hold no list of runs")
    by_name = {}
    for record in records:
        if not isinstance(record, dict) or not isinstance(record.get("name"), str):
            raise CheckError(f"a training record is garbled: {record!r}")
        for key, kind in (("flags", int), ("ended_us", (int, float)), ("codes", int), ("status", int)):
            if not isinstance(record.get(key), kind) or isinstance(record.get(key), bool):
                raise CheckError(f"{record['name']} has no {key}")
        acquisition = record.get("acquisition_us")
        if acquisition is not None and not (isinstance(acquisition, (int, float)) and math.isfinite(acquisition)
                                            and acquisition > 0):
            raise CheckError(f"{record['name']} has an acquisition time of {acquisition!r}")
        by_name[record["name"]] = record
    missing = [name for name in names if name not in by_name]
    if missing:
        raise CheckError(f"training runs without a result: {', '.join(missing)}")
    return by_name


def acquisition_figures(records, limit_us=ACQUISITION_LIMIT_US):
    """Acquisition time of each cold start; a run that never locked counts as the limit."""
    times = {}
    for name, record in records.items():
        if name.startswith("no_data"):
            continue
        value = record["acquisition_us"]
        times[name] = limit_us if value is None else float(value)
    return times


def no_data_flag(records):
    """1 when every run with no data ended in the time-out flag and never in done."""
    runs = [record for name, record in records.items() if name.startswith("no_data")]
    if not runs:
        raise CheckError("no run without data")
    return int(all(record["flags"] & TIMEOUT_FLAG and not record["flags"] & DONE_FLAG
                   and not record.get("ever_done")
                   for record in runs))


def untrained_drift(ramp):
    """Figures of a drift run whose training never ended in done: every bit of its ramp is lost,
    none was checked, and the lane was never locked, so each row fails on a figure."""
    lost = int(round(ramp[-1][0] * 1e-6 * BIT_RATE))
    return {"drift_errors": lost, "drift_bits": 0, "drift_lane_errors": lost, "drift_unlocked": 1}


def drift_figures(record):
    """Checker errors, bits checked, the model's own errors, unlock and the ring's end error of the drift run."""
    if not record["flags"] & DONE_FLAG:
        raise CheckError(f"the drift run did not train (flags {record['flags']:#x})")
    values = {}
    for key in ("drift_errors", "drift_words", "drift_lane_errors", "drift_flags"):
        value = record.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise CheckError(f"the drift run has no {key} ({value!r})")
        values[key] = value
    for key in ("drift_ring_error_pct", "drift_end_c"):
        value = record.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise CheckError(f"the drift run has no {key} ({value!r})")
        values[key] = float(value)
    for key in ("drift_codes_low", "drift_codes_high"):
        value = record.get(key)
        if not (isinstance(value, list) and len(value) == 3 and all(isinstance(item, int) for item in value)):
            raise CheckError(f"the drift run has no {key} ({value!r})")
        values[key] = tuple(value)
    if not isinstance(record.get("drift_ever_unlocked"), bool):
        raise CheckError("the drift run does not say whether it stayed locked")
    return {
        "drift_errors": values["drift_errors"],
        "drift_bits": values["drift_words"] * WORD_BITS,
        "drift_lane_errors": values["drift_lane_errors"],
        "drift_unlocked": int(record["drift_ever_unlocked"] or not values["drift_flags"] & LOCKED_FLAG),
        "drift_ring_error_pct": values["drift_ring_error_pct"],
        "drift_end_c": values["drift_end_c"],
        "codes": (values["drift_codes_low"], values["drift_codes_high"]),
    }


def tolerance_figure(result):
    """Amplitude and assumptions of a jitter tolerance estimate; anything malformed fails."""
    amplitude = getattr(result, "amplitude_uipp", None)
    assumptions = getattr(result, "assumptions", None)
    if not isinstance(amplitude, (int, float)) or isinstance(amplitude, bool) or not math.isfinite(amplitude) \
            or amplitude < 0:
        raise CheckError(f"the jitter estimate gave an amplitude of {amplitude!r}")
    if not isinstance(assumptions, str) or not assumptions.strip():
        raise CheckError("the jitter estimate does not say what it assumes")
    return float(amplitude), " ".join(assumptions.split())


def drift_run_figures(name, ramp, record, problems):
    """Figures of one drift run, printed; a run that does not train loses every bit of its ramp,
    and a garbled record adds to problems and gives None."""
    print(f"{name} ramp: " + ", ".join(f"{temperature:g} C at {time_us:g} us" for time_us, temperature in ramp))
    if not record["flags"] & DONE_FLAG:
        # A loop that does not train fails the rows, it does not void the bench.
        print(f"{name} did not train (flags {record['flags']:#x}), so every bit of its ramp counts as lost")
        figures = untrained_drift(ramp)
    else:
        try:
            figures = drift_figures(record)
        except CheckError as error:
            problems.append(f"{name}: {error}")
            return None
        low, high = figures.pop("codes")
        print(f"{name}: codes from {low} to {high}, ending at {figures.pop('drift_end_c'):g} C")
    for key, value in figures.items():
        figure(f"{name}_{key.removeprefix('drift_')}", value)
    return figures


def ring_error_pct(frequency_hz, target_hz=TARGET_HZ):
    if not (isinstance(frequency_hz, (int, float)) and math.isfinite(frequency_hz) and frequency_hz > 0):
        raise CheckError(f"the ring check gave {frequency_hz!r}")
    return (frequency_hz / target_hz - 1) * 100


def largest_magnitude(values):
    """The signed value of largest magnitude, by name."""
    if not values:
        raise CheckError("no values")
    name = max(values, key=lambda key: abs(values[key]))
    return name, values[name]


def model_speed(parameters, codes):
    """Bits a CPU second of the lane model alone, once compiled."""
    from model.lane import Lane

    lane = Lane(parameters, channel="board", pattern="prbs7", seed=1)
    for _ in range(20):
        lane.advance(codes, 8e-9)
    start_s, cpu = lane.time_s, time.process_time()
    for _ in range(SPEED_CHUNKS):
        lane.advance(codes, 8e-9)
    return (lane.time_s - start_s) * 16e9 / (time.process_time() - cpu)


def corner_environment():
    try:
        return (os.environ["SIGNOFF_CORNER"], Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                Path(os.environ["SIGNOFF_DIR"]).resolve())
    except KeyError as missing:
        raise CheckError(f"run through signoff ({missing} is not set)") from None


def block_simulations(corner, header, netlist, folder):
    """This bench's own block simulations, their figures printed, and the model_blocks that ran them."""
    import training

    started = time.time()
    blocks = training.model_blocks()
    parameters = training.block_parameters(corner, header, netlist, folder, blocks)
    print(f"block simulations: {folder / 'blocks'}, {time.time() - started:.0f} s")
    for name, value in blocks.summary(parameters):
        figure(name, float(value), 6)
    return parameters, blocks


def supply_files(corner, header, netlist, folder, parameters, blocks):
    """A parameter file for each supply end that is not the corner's own, with the ring's tables
    simulated at that end, its ring figures printed."""
    from model.parameters import save

    ring = blocks.simulate.details["ring"]
    own = blocks.header_supplies(header)
    files = {}
    for end, supplies in blocks.SUPPLY_ENDS.items():
        if all(math.isclose(value, mine) for value, mine in zip(supplies, own, strict=True)):
            continue
        started = time.time()
        moved = blocks.supply_parameters(parameters, header, netlist, folder / "blocks", ring, end, supplies)
        print(f"supply end {end} (vdd {supplies[0]:g} V, vcc {supplies[1]:g} V): {time.time() - started:.0f} s, "
              f"{moved.notes['ring_supplies']}")
        table = moved.ring_drift_hz
        for index, temperature in enumerate(moved.ring_drift_c):
            label = f"{'m' if temperature < 0 else 'p'}{abs(temperature):.0f}c"
            for code in ring["anchors"]:
                figure(f"supply_{end}_{label}_ring_{code[0]}_{code[1]}_{code[2]}_ghz",
                       float(blocks.table_frequency(table[index], code)) / 1e9, 6)
        files[end] = folder / f"parameters_supply_{end}.json"
        save(moved, files[end])
    return files


def model_figures(corner, header, netlist, folder, parameters, blocks):
    import training
    from model.lane import Codes

    problems = []

    # the ring at the supply ends
    try:
        supplies = supply_ramps(parameters, supply_files(corner, header, netlist, folder, parameters, blocks))
    except Exception as error:  # noqa: BLE001 (no ring at the supply ends voids the bench)
        return f"model: the ring at the supply ends failed: {type(error).__name__}: {error}"

    # training runs of the logic in Icarus
    ramps = drift_ramps(parameters)
    runs = plan_runs(ramps, supplies)
    started = time.time()
    try:
        results_file, training_cpu = training.train_runs(runs, folder / "parameters.json", corner, folder,
                                                         plan_groups(runs))
        records = read_training(results_file, [entry["name"] for entry in runs])
    except (training.TrainingError, CheckError) as error:
        return f"model: {error}"
    print(f"training runs: {folder}, {time.time() - started:.0f} s, {training_cpu:.0f} CPU s")

    times = acquisition_figures(records)
    for name, value in times.items():
        if value >= ACQUISITION_LIMIT_US:
            print(f"{name} did not lock within {ACQUISITION_LIMIT_US:g} us")
    slowest, acquisition = worst(times)
    print(f"slowest acquisition: {slowest}")
    for channel in CHANNELS:
        figure(f"{channel}_acq_time_us", worst({name: value for name, value in times.items()
                                                if name.startswith(channel)})[1])
    figure("acq_time_us", acquisition)
    for name, record in records.items():
        if name.startswith("no_data"):
            ending = "time-out" if record["flags"] & TIMEOUT_FLAG else f"flags {record['flags']:#x}"
            print(f"{name}: {ending} at {record['ended_us']:.1f} us")
    figure("no_data_timeout", no_data_flag(records))

    # the trained board lane while the die moves, at the corner's supplies and at the supply ends
    for prefix, group in (("", ramps), ("supply_", {name: ramp for name, (ramp, _) in supplies.items()})):
        drifts = {}
        for name, ramp in group.items():
            figures = drift_run_figures(name, ramp, records[name], problems)
            if figures is not None:
                drifts[name] = figures
        if drifts:
            for key, pick in (("drift_errors", max), ("drift_bits", min), ("drift_lane_errors", max),
                              ("drift_unlocked", max)):
                figure(prefix + key, pick(figures[key] for figures in drifts.values()))

    # codes the logic found
    found = {}
    for channel in CHANNELS:
        record = records[f"{channel}_training"]
        codes = unpack_codes(record["codes"])
        if not record["flags"] & DONE_FLAG:
            print(f"the {channel} training ended without done (flags {record['flags']:#x})")
            continue
        found[channel] = Codes(**codes)
        for name in CODE_NAMES:
            figure(f"{channel}_{name}", codes[name])

    # jitter tolerance on the board trace
    if corner == "tt" and "board" in found:
        for frequency, name in JITTER_FREQUENCIES:
            try:
                from model.jitter import tolerance
                amplitude, assumptions = tolerance_figure(
                    tolerance(parameters, found["board"], frequency, channel="board", seed=1))
            except (ImportError, CheckError) as error:
                problems.append(f"no {name}: {error}")
                continue
            print(f"{name} assumes: {assumptions}")
            figure(name, amplitude)
    elif corner == "tt":
        # A lane that does not train tolerates no jitter, so the rows fail on a figure.
        print("the board trace did not train, so its jitter tolerance is reported as 0")
        for _, name in JITTER_FREQUENCIES:
            figure(name, 0.0)

    # ring transients at the codes found, side by side
    blocks = training.model_blocks()

    def check(channel):
        return blocks.ring_check(found[channel], corner, header, netlist, folder / f"ring_check_{channel}")

    errors = {}
    with ThreadPoolExecutor(max_workers=max(1, len(found))) as pool:
        checks = {channel: pool.submit(check, channel) for channel in found}
    for channel, future in checks.items():
        try:
            errors[channel] = ring_error_pct(future.result())
        except Exception as error:  # noqa: BLE001 (a failed ring transient fails the bench)
            problems.append(f"ring check of the {channel} codes failed: {type(error).__name__}: {error}")
            continue
        figure(f"{channel}_ring_check_error_pct", errors[channel])
    if errors:
        figure("ring_check_error_pct", largest_magnitude(errors)[1])

    figure("model_bits_per_cpu_s", float(model_speed(parameters, found.get("board", Codes()))), 3)
    if problems:
        return "model: " + "; ".join(problems)
    return 0


def lane_figures(corner, header, netlist, folder, parameters, channel):
    """The codes the logic finds on this channel, then the transistor lane on them."""
    import lane
    import training

    started = time.time()
    try:
        codes, trained_us = training.board_training(folder / "parameters.json", corner, folder / "training",
                                                    channel)
    except training.TrainingError as error:
        return f"lane: no trained codes at {corner}: {error}"
    print(f"{channel} training: {folder / 'training'}, done at {trained_us:.2f} us, {time.time() - started:.0f} s")
    for name, value in codes.items():
        print(f"code_{name} = {value}")
    return lane.main(channel, corner, header, netlist, folder, parameters, codes)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--lane", action="store_true", help="go on to the transistor lane (bench lane_long)")
    arguments = parser.parse_args()
    name = "lane" if arguments.lane else "model"
    try:
        corner, header, netlist, folder = corner_environment()
    except CheckError as error:
        return f"{name}: {error}"

    try:
        parameters, blocks = block_simulations(corner, header, netlist, folder)
    except Exception as error:  # noqa: BLE001 (any failure of the block simulations voids the bench)
        return f"{name}: the block simulations failed: {type(error).__name__}: {error}"

    if arguments.lane:
        channel = os.environ.get("LANE_CHANNEL", "board")
        if channel not in CHANNELS:
            return f"lane: unknown channel {channel!r}"
        status = lane_figures(corner, header, netlist, folder, parameters, channel)
    else:
        status = model_figures(corner, header, netlist, folder, parameters, blocks)
    figure("cpu_s", cpu_seconds(), 5)
    return status


if __name__ == "__main__":
    sys.exit(main())
