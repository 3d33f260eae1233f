#!/usr/bin/env python3
"""Plot the buffer's enhanced and reference responses from one run of the buffer bench."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.ac import bandwidth  # noqa: E402
from benches.buffer import ENHANCEMENT_CORNERS, response  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def latest_run(corner):
    runs = sorted(ROOT.glob(f"build/signoff/*/spec/buffer/{corner}/enhanced.raw"), key=lambda path: path.stat().st_mtime)
    if not runs:
        sys.exit(f"no run of the buffer bench at {corner} under build/signoff")
    return runs[-1].parent


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", type=Path, help="folder of one corner's bench run (default: the latest)")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/buffer_response.png")
    parser.add_argument("--corner", default="ss_hot")
    arguments = parser.parse_args()
    arguments.run = arguments.run or latest_run(arguments.corner)

    # the reference run with the highest number is the gain-matched one
    references = sorted(arguments.run.glob("reference*.raw"), key=lambda path: int(path.stem[len("reference"):]))
    if not references:
        corners = ", ".join(ENHANCEMENT_CORNERS)
        sys.exit(f"no reference raw file in {arguments.run}: the bench makes them at {corners} only")
    curves = [("enhanced", arguments.run / "enhanced.raw"), ("reference", references[-1])]

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for label, raw in curves:
        freq, gain = response(raw)
        figures = bandwidth(freq, gain)
        axes.plot(freq / 1e9, gain, label=f"{label}, {figures.bandwidth_hz / 1e9:.1f} GHz")
        axes.axvline(figures.bandwidth_hz / 1e9, color=axes.lines[-1].get_color(), linestyle=":", linewidth=1)
    axes.set_xlim(0, 60)
    top = np.ceil(max(line.get_ydata().max() for line in axes.lines if len(line.get_ydata()) > 2)) + 2
    axes.set_ylim(top - 30, top)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("gain (dB)")
    # the run folder ends in the corner's name, so a given folder names its own corner
    try:
        run_name = arguments.run.resolve().relative_to(ROOT)
    except ValueError:
        run_name = arguments.run
    axes.set_title(f"Buffer at {arguments.run.name}, schematic\nrun {run_name}", fontsize=9)
    axes.grid(True, linewidth=0.5)
    axes.legend(loc="lower left")
    figure.tight_layout()
    figure.savefig(arguments.out)
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    main()
