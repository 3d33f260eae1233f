"""Lane model parameters and the logic's training runs, made inside the bench that needs them."""
import importlib.util
import json
import multiprocessing
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from concurrent.futures.process import BrokenProcessPool
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.parameters import save  # noqa: E402
from tb.checks import CheckError, read_results, unpack_codes  # noqa: E402
from tb.simulation import SimulationError, run  # noqa: E402

TRAIN_LIMIT_US = 500.0
TRAINING_SEED = 1
DONE_FLAG = 1
CODE_NAMES = ("range", "band", "fine", "ctle", "offset_i", "offset_ib")
WORKERS = 8


class TrainingError(RuntimeError):
    pass


def workers(limit=WORKERS):
    """Parallel workers a bench may start, one core each."""
    return max(1, min(limit, os.cpu_count() or 1))


def model_blocks():
    path = ROOT / "benches" / "model_blocks.py"
    if not path.is_file():
        raise TrainingError("benches/model_blocks.py is missing, so the corner has no lane model")
    spec = importlib.util.spec_from_file_location("model_blocks", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def block_parameters(corner, header, netlist, folder, blocks=None):
    """Lane parameters from this bench's own block simulations under folder/blocks, through
    `blocks` (a loaded model_blocks) when given, so that its details stay at hand."""
    parameters = (blocks or model_blocks()).simulate(corner, header, netlist, Path(folder) / "blocks")
    save(parameters, Path(folder) / "parameters.json")
    return parameters


def _train_group(group, parameter_file, corner, folder):
    """One Icarus process running some of the plan's runs, in its own folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    plan_file = folder / "plan.json"
    results_file = folder / "results.json"
    plan_file.write_text(json.dumps({"parameters": str(parameter_file), "corner": corner, "runs": group}))
    results_file.unlink(missing_ok=True)
    try:
        outcome = run("tb.test_training", folder, {"TRAINING_PLAN": str(plan_file),
                                                   "TRAINING_RESULTS": str(results_file)})
        if read_results(outcome, ["training_runs"]).failed:
            return f"the training runs stopped with an error; see {folder / 'sim.log'}"
        records = json.loads(results_file.read_text())["runs"]
    except (SimulationError, CheckError, OSError, ValueError, KeyError, TypeError) as error:
        return f"the training runs in {folder} did not run: {error}"
    if not isinstance(records, list):
        return f"{results_file} holds no list of runs"
    return records


def train_runs(runs, parameter_file, corner, folder, groups):
    """Every run of the plan, the runs split over parallel Icarus processes.

    groups lists the runs' names a process, and every run must sit in exactly one group.
    A run may name a parameter file of its own ("parameters"), which every run of its
    group must share. The records of all groups go to folder/training.json in the plan's
    order, whose path is returned with the CPU seconds of the processes.
    """
    by_name = {entry["name"]: entry for entry in runs}
    listed = [name for group in groups for name in group]
    if sorted(listed) != sorted(by_name) or len(set(listed)) != len(listed):
        raise TrainingError("the training groups do not hold every run exactly once")
    files = []
    for group in groups:
        named = {str(by_name[name].get("parameters", parameter_file)) for name in group}
        if len(named) != 1:
            raise TrainingError(f"the runs {', '.join(group)} share a process but not a parameter file")
        files.append(named.pop())

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    combined = folder / "training.json"
    combined.unlink(missing_ok=True)
    context = multiprocessing.get_context("spawn")
    before = os.times()
    with ProcessPoolExecutor(max_workers=workers(len(groups)), mp_context=context) as pool:
        futures = [pool.submit(_train_group, [by_name[name] for name in group], named, corner,
                               str(folder / f"training_{index}"))
                   for index, (group, named) in enumerate(zip(groups, files, strict=True))]
        try:
            outcomes = [future.result() for future in futures]
        except BrokenProcessPool as error:
            raise TrainingError(f"a training process stopped: {error}") from None
    after = os.times()
    problems = [outcome for outcome in outcomes if isinstance(outcome, str)]
    if problems:
        raise TrainingError("; ".join(problems))

    found = {}
    for record in (record for outcome in outcomes for record in outcome):
        name = record.get("name") if isinstance(record, dict) else None
        if name not in by_name or name in found:
            raise TrainingError(f"a training record is garbled or repeated: {record!r}"[:300])
        found[name] = record
    ordered = [found[name] for name in by_name if name in found]
    combined.write_text(json.dumps({"corner": corner, "runs": ordered}))
    cpu = after.children_user + after.children_system - before.children_user - before.children_system
    return combined, cpu


def board_training(parameter_file, corner, folder, channel="board"):
    """Codes that the logic in Icarus finds on the model from cold, PRBS7 on one channel."""
    name = f"{channel}_training"
    entry = {"name": name, "channel": channel, "pattern": "prbs7", "stop": "done", "limit_us": TRAIN_LIMIT_US,
             "seed": TRAINING_SEED}
    combined, _ = train_runs([entry], parameter_file, corner, folder, [[name]])
    records = json.loads(combined.read_text())["runs"]
    if len(records) != 1:
        raise TrainingError(f"{combined} holds no record of {name}")
    record = records[0]
    if not isinstance(record.get("flags"), int) or not record["flags"] & DONE_FLAG:
        raise TrainingError(f"the {channel} training ended without done (flags {record.get('flags')!r} "
                            f"at {record.get('ended_us')!r} us)")
    codes = unpack_codes(record["codes"])
    return {name: codes[name] for name in CODE_NAMES}, record["ended_us"]
