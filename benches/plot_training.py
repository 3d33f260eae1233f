#!/usr/bin/env python3
"""Training trace and margin scan plots from the model bench's training runs."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CHANNELS = ("board", "package")


def load(path):
    try:
        record = json.loads(Path(path).read_text())
        runs = {run["name"]: run for run in record["runs"]}
    except (OSError, ValueError, KeyError, TypeError) as error:
        sys.exit(f"plot_training: cannot read {path} ({error})")
    missing = [f"{channel}_training" for channel in CHANNELS
               if "trace" not in runs.get(f"{channel}_training", {})]
    if missing:
        sys.exit(f"plot_training: {path} has no trace of {', '.join(missing)}")
    return record.get("corner") or "unknown corner", runs


def trace_plot(runs, title, path):
    rows = (("band", "band"), ("fine", "fine"), ("ctle", "CTLE code"), ("offsets", "offset (steps)"),
            ("errors", "lane errors"))
    figure, axes = plt.subplots(len(rows), 2, figsize=(9, 7.5), sharex="col")
    for column, channel in enumerate(CHANNELS):
        trace = runs[f"{channel}_training"]["trace"]
        time = trace["time_us"]
        for row, (key, label) in enumerate(rows):
            axis = axes[row][column]
            if key == "offsets":
                axis.plot(time, trace["offset_i"], lw=0.8, label="I")
                axis.plot(time, trace["offset_ib"], lw=0.8, label="IB")
                axis.legend(loc="upper right", fontsize=7)
            elif key == "band":
                axis.plot(time, trace["band"], lw=0.8, label="band")
                axis.plot(time, [31 * value for value in trace["range"]], lw=0.8, ls="--", label="range (x31)")
                axis.legend(loc="upper right", fontsize=7)
            else:
                axis.plot(time, trace[key], lw=0.8, drawstyle="steps-post")
            if column == 0:
                axis.set_ylabel(label, fontsize=8)
            axis.tick_params(labelsize=7)
        axes[0][column].set_title(f"{channel}", fontsize=9)
        axes[-1][column].set_xlabel("time from start (µs)", fontsize=8)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def scans(settings):
    """Settings of each CTLE code split into the I scan (IB held) and the IB scan after it."""
    by_code = {}
    for setting in settings:
        by_code.setdefault(setting["ctle"], []).append(setting)
    split = {}
    for code, visited in by_code.items():
        held = visited[0]["offset_ib"]
        end = next((index for index, setting in enumerate(visited) if setting["offset_ib"] != held), len(visited))
        split[code] = (visited[:end], visited[end:])
    return split


def margin_plot(runs, title, path):
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.8), sharey=True)
    for axis, channel in zip(axes, CHANNELS):
        run = runs[f"{channel}_training"]
        for code, pair in scans(run.get("search", [])).items():
            for shift, key, colour, visited in ((-0.15, "offset_i", "tab:blue", pair[0]),
                                                (0.15, "offset_ib", "tab:orange", pair[1])):
                for setting in visited:
                    failed = setting["errors"] > 0
                    axis.plot(code + shift, setting[key], "x" if failed else ".",
                              color="tab:red" if failed else colour, ms=4)
        chosen = run["codes"] >> 12 & 0xF
        axis.axvline(chosen, color="grey", lw=0.8, ls=":")
        axis.set_title(f"{channel} (chosen code {chosen})", fontsize=9)
        axis.set_xlabel("CTLE code (I left, IB right, x: errors)", fontsize=8)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("offset (steps)", fontsize=8)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("training", type=Path, help="training.json from a model bench run")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "plots")
    arguments = parser.parse_args()

    corner, runs = load(arguments.training)
    arguments.out.mkdir(parents=True, exist_ok=True)
    folder = arguments.training.resolve().parent
    run_name = f"model bench at {corner}, {folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder}"
    trace_plot(runs, f"Training from cold on both channels (model, {run_name})",
               arguments.out / "training_trace.png")
    margin_plot(runs, f"Offset scan of the vertical search (model, {run_name})",
                arguments.out / "margin_scan.png")
    print(f"wrote {arguments.out / 'training_trace.png'} and {arguments.out / 'margin_scan.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
