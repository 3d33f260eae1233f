#!/usr/bin/env python3
"""Logic bench: rx_ctrl in Icarus with its loops closed around the lane model at tt."""

import argparse
import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tb.checks import CheckError, read_results  # noqa: E402
from tb.simulation import SimulationError, cpu_seconds, run, test_names  # noqa: E402

TEST_MODULE = ROOT / "tb" / "test_rx_ctrl.py"
PARAMETERS = ROOT / "tests" / "cases" / "model_parameters_tt.json"


def read_unknown(path):
    try:
        record = json.loads(Path(path).read_text())
        count = record["unknown_outputs"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CheckError(f"the reset test left no count of unknown outputs ({error})") from None
    if not isinstance(count, int) or count < 0:
        raise CheckError(f"unknown output count {count!r} is not a count")
    return count, record.get("ports", [])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters", type=Path, default=PARAMETERS, help="lane model parameters (JSON)")
    arguments = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve() / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    if not arguments.parameters.is_file():
        return f"logic: the model parameters {arguments.parameters} are missing"
    unknown_file = folder / "unknown_outputs.json"
    unknown_file.unlink(missing_ok=True)

    try:
        results_file = run("tb.test_rx_ctrl", folder, {
            "LOGIC_PARAMETERS": str(arguments.parameters.resolve()),
            "LOGIC_UNKNOWN_FILE": str(unknown_file),
        })
        results = read_results(results_file, test_names(TEST_MODULE))
        unknown, ports = read_unknown(unknown_file)
    except (SimulationError, CheckError) as error:
        return f"logic: {error}"

    for name in results.failed:
        print(f"listed miss: {name}")
    if ports:
        print(f"unknown after reset: {' '.join(ports)}")
    print(f"failures = {len(results.failed)}")
    print(f"tests = {results.tests}")
    print(f"unknown_outputs = {unknown}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
