#!/usr/bin/env python3
"""Flow bench: rx_ctrl through the stock ORFS flow, judged on its finished run."""

import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.flow import (FlowError, antenna_violations, derate_pct, design_size, die_size,  # noqa: E402
                          drc_markers, flow_threads, read_metrics, route_violations, synth_counts, worst_slack)

RUN = "ihp-sg13g2/rx_ctrl/base"


def work_folder():
    """This run's own flow folder: under the bench's run folder, or build/flow outside signoff."""
    run_folder = os.environ.get("SIGNOFF_DIR")
    return Path(run_folder).resolve() / "flow" if run_folder else ROOT / "build" / "flow"


def run_flow(work):
    """flow/run.sh afresh in work; returns its wall and CPU seconds."""
    work.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    before = os.times()
    flow_log = work / "flow.log"
    with flow_log.open("w") as log:
        status = subprocess.run(["bash", str(ROOT / "flow" / "run.sh")], cwd=ROOT, stdout=log,
                                stderr=subprocess.STDOUT, env={**os.environ, "FLOW_WORK": str(work)}).returncode
    after = os.times()
    wall = time.monotonic() - start
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    print(f"flow wall {wall:.0f} s, CPU {cpu:.0f} s")
    if status != 0:
        tail = flow_log.read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail))
        raise FlowError(f"flow/run.sh exited with {status}, see {flow_log}")
    return wall, cpu


def read(path):
    try:
        return path.read_text(errors="replace")
    except OSError as error:
        raise FlowError(f"{path} is missing ({error.strerror})") from None


def main():
    try:
        work = work_folder()
        wall, cpu = run_flow(work)
        logs = work / "logs" / RUN
        reports = work / "reports" / RUN
        results = work / "results" / RUN

        metrics = read_metrics(read(logs / "6_report.json"))
        route_log = read(logs / "5_2_route.log")
        routing = route_violations(route_log)
        antenna = antenna_violations(route_log)
        drc = drc_markers(read(reports / "6_drc.lyrdb"))
        setup, setup_corners = worst_slack(metrics, "setup")
        hold, hold_corners = worst_slack(metrics, "hold")
        derate = derate_pct(read(results / "6_final.sdc"))
        cells, area, utilisation = design_size(metrics)
        synth_cells, flip_flops = synth_counts(read(reports / "synth_stat.txt"))
        die = die_size(read(results / "6_final.def"))
        threads = flow_threads(read(work / "flow.log"))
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
    print(f"flip_flops = {flip_flops}")
    print(f"cells = {synth_cells}")
    print(f"placed_cells = {cells}")
    print(f"cell_area_um2 = {area:.0f}")
    print(f"utilisation_pct = {utilisation:.1f}")
    print(f"die_width_um = {die[0]:.2f}")
    print(f"die_height_um = {die[1]:.2f}")
    print(f"flow_threads = {threads}")
    print(f"flow_wall_s = {wall:.0f}")
    print(f"flow_cpu_s = {cpu:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
