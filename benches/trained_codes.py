"""Lane model parameters and the logic's trained codes at one corner, shared by the benches that need them."""
import fcntl
import hashlib
import importlib.util
import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.parameters import load, save  # noqa: E402
from tb.checks import CheckError, read_results, unpack_codes  # noqa: E402
from tb.simulation import SimulationError, run  # noqa: E402

CACHE = ROOT / "build" / "cache"
# What the block simulations read, and on top of it what a training reads
BLOCK_SOURCES = (("benches", "model_blocks.py"), ("benches", "osc.py"), ("benches", "trained_codes.py"),
                 ("measure", "bits.py"), ("measure", "spice_raw.py"), ("model", "parameters.py"),
                 ("spice", "*.sp"), ("spice/channel", "*.sp"))
TRAINING_SOURCES = BLOCK_SOURCES + (("model", "*.py"), ("tb", "*.py"), ("rtl", "*.sv"))
TRAIN_LIMIT_US = 500.0
TRAINING_SEED = 1
DONE_FLAG = 1
CODE_NAMES = ("range", "band", "fine", "ctle", "offset_i", "offset_ib")


class TrainingError(RuntimeError):
    pass


def source_key(corner, header, netlist, sources):
    """Digest of everything a block simulation or a training run reads.

    The benches of one corner share one block simulation and one training through
    this key, and any edit of a source, the netlist or the corner's header misses it.
    """
    digest = hashlib.sha256()
    digest.update(corner.encode())

    # signoff heads each bench's netlist with a comment naming the bench
    for path in (Path(header), Path(netlist)):
        lines = Path(path).read_text().splitlines()
        digest.update("\n".join(line for line in lines if not line.startswith("*")).encode())
    for folder, pattern in sources:
        for path in sorted((ROOT / folder).glob(pattern)):
            digest.update(str(path.relative_to(ROOT)).encode())
            digest.update(path.read_bytes())
    return digest.hexdigest()[:20]


class Shared:
    """One cache entry under build/cache, held under a file lock while it is made."""

    def __init__(self, kind, corner, header, netlist, sources):
        self.folder = CACHE / f"{kind}_{corner}_{source_key(corner, header, netlist, sources)}"
        self.folder.mkdir(parents=True, exist_ok=True)

    def __enter__(self):
        self.lock = open(self.folder / "lock", "w")
        fcntl.flock(self.lock, fcntl.LOCK_EX)
        return self

    def __exit__(self, *_):
        fcntl.flock(self.lock, fcntl.LOCK_UN)
        self.lock.close()

    def write(self, name, text):
        temporary = self.folder / f"{name}.partial"
        temporary.write_text(text)
        os.replace(temporary, self.folder / name)


def model_blocks():
    path = ROOT / "benches" / "model_blocks.py"
    if not path.is_file():
        raise CheckError("benches/model_blocks.py is missing, so the corner has no lane model")
    spec = importlib.util.spec_from_file_location("model_blocks", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def parameters(corner, header, netlist, folder):
    """Lane parameters from the block simulations, run in folder/blocks unless this corner has them.

    Returns the parameters and the run folder that made them.
    """
    with Shared("blocks", corner, header, netlist, BLOCK_SOURCES) as shared:
        made = shared.folder / "parameters.json"
        if made.is_file():
            origin = json.loads((shared.folder / "parameters.origin").read_text())["folder"]
            return load(made), origin
        found = model_blocks().simulate(corner, header, netlist, Path(folder) / "blocks")
        save(found, Path(folder) / "parameters.json")
        shared.write("parameters.json", (Path(folder) / "parameters.json").read_text())
        shared.write("parameters.origin", json.dumps({"folder": str(Path(folder) / "blocks")}))
        return load(made), str(Path(folder) / "blocks")


def train(corner, header, netlist, folder, parameter_set, channel):
    """Codes that the logic in Icarus finds on the model from cold, PRBS7 on one channel."""
    with Shared("training", corner, header, netlist, TRAINING_SOURCES) as shared:
        made = shared.folder / f"codes_{channel}.json"
        if made.is_file():
            return json.loads(made.read_text())

        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        parameter_file = folder / "parameters.json"
        save(parameter_set, parameter_file)
        plan_file = folder / f"training_{channel}_plan.json"
        results_file = folder / f"training_{channel}.json"
        name = f"{channel}_training"
        plan_file.write_text(json.dumps({"parameters": str(parameter_file), "corner": corner, "runs": [
            {"name": name, "channel": channel, "pattern": "prbs7", "stop": "done", "limit_us": TRAIN_LIMIT_US,
             "seed": TRAINING_SEED}]}))
        results_file.unlink(missing_ok=True)
        try:
            outcome = run("tb.test_training", folder / f"training_{channel}",
                          {"TRAINING_PLAN": str(plan_file), "TRAINING_RESULTS": str(results_file)})
            if read_results(outcome, ["training_runs"]).failed:
                raise TrainingError(f"the training stopped with an error; see {folder / f'training_{channel}'}")
            records = json.loads(results_file.read_text())["runs"]
        except (SimulationError, CheckError, OSError, ValueError, KeyError) as error:
            raise TrainingError(f"the {channel} training did not run: {error}") from None
        if len(records) != 1 or records[0].get("name") != name:
            raise TrainingError(f"{results_file} holds no record of {name}")
        record = records[0]
        if not isinstance(record.get("flags"), int) or not record["flags"] & DONE_FLAG:
            raise TrainingError(f"the {channel} training ended without done (flags {record.get('flags')!r} "
                                f"at {record.get('ended_us')!r} us)")
        codes = unpack_codes(record["codes"])
        found = {**codes, "trained_us": record["ended_us"], "run": str(folder / f"training_{channel}")}
        shared.write(f"codes_{channel}.json", json.dumps(found))
        return found


def corner_codes(corner, header, netlist, folder, channel="board"):
    """Parameters and trained codes of one corner and channel, each made once and shared."""
    parameter_set, origin = parameters(corner, header, netlist, folder)
    codes = train(corner, header, netlist, folder, parameter_set, channel)
    return parameter_set, codes, origin
