#!/usr/bin/env python3
"""Flow bench: rx_ctrl through the stock ORFS flow, judged on its finished run."""

import hashlib
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.flow import (FlowError, antenna_violations, derate_pct, design_size, drc_markers,  # noqa: E402
                          read_metrics, route_violations, worst_slack)

WORK = ROOT / "build" / "flow"
RUN = "ihp-sg13g2/rx_ctrl/base"
STAMP = WORK / "inputs.sha256"
FLOW_LOG = WORK / "flow.log"


def input_files():
    """Every file the flow reads from the project: RTL, SDC, config, scripts, hooks and fill rules."""
    files = sorted((ROOT / "rtl").glob("*.sv"))
    for pattern in ("*.mk", "*.sdc", "*.tcl", "*.json", "run.sh"):
        files += sorted((ROOT / "flow").glob(pattern))
    return files


def inputs_digest(files, root=ROOT):
    digest = hashlib.sha256()
    for path in files:
        digest.update(str(path.relative_to(root)).encode() + b"\0")
        digest.update(path.read_bytes() + b"\0")
    return digest.hexdigest()


def run_flow(digest):
    """Run flow/run.sh afresh unless the last finished run was made from the same inputs."""
    if STAMP.is_file() and STAMP.read_text().strip() == digest:
        print(f"reusing the finished run in {WORK.relative_to(ROOT)} (inputs {digest[:12]})")
        return
    WORK.mkdir(parents=True, exist_ok=True)
    STAMP.unlink(missing_ok=True)

    start = time.monotonic()
    before = os.times()
    with FLOW_LOG.open("w") as log:
        status = subprocess.run(["bash", str(ROOT / "flow" / "run.sh")], cwd=ROOT, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    after = os.times()
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    print(f"flow wall {time.monotonic() - start:.0f} s, CPU {cpu:.0f} s")
    if status != 0:
        tail = FLOW_LOG.read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail))
        raise FlowError(f"flow/run.sh exited with {status}, see {FLOW_LOG.relative_to(ROOT)}")
    STAMP.write_text(digest + "\n")


def read(path):
    try:
        return path.read_text(errors="replace")
    except OSError as error:
        raise FlowError(f"{path.relative_to(ROOT)} is missing ({error.strerror})") from None


def main():
    try:
        run_flow(inputs_digest(input_files()))
        logs = WORK / "logs" / RUN
        reports = WORK / "reports" / RUN
        results = WORK / "results" / RUN

        metrics = read_metrics(read(logs / "6_report.json"))
        route_log = read(logs / "5_2_route.log")
        routing = route_violations(route_log)
        antenna = antenna_violations(route_log)
        drc = drc_markers(read(reports / "6_drc.lyrdb"))
        setup, setup_corners = worst_slack(metrics, "setup")
        hold, hold_corners = worst_slack(metrics, "hold")
        derate = derate_pct(read(results / "6_final.sdc"))
        cells, area, utilisation = design_size(metrics)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {routing}")
    print(f"antenna_violations = {antenna}")
    print(f"drc_markers = {drc}")
    print(f"violations = {routing + antenna + drc}")
    for corner in setup_corners:
        print(f"setup_slack_{corner}_ns = {setup_corners[corner]:.3f}")
        print(f"hold_slack_{corner}_ns = {hold_corners[corner]:.3f}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"derate_pct = {round(derate, 6):g}")
    print(f"cells = {cells}")
    print(f"cell_area_um2 = {area:.0f}")
    print(f"utilisation_pct = {utilisation:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
