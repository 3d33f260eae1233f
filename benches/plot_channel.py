"""Plot the insertion loss of both channel models to doc/channel_loss.png."""
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import channel  # noqa: E402


def main(path=ROOT / "doc" / "channel_loss.png"):
    freq = np.linspace(10e6, 20e9, 400)
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for name, color in (("package", "tab:blue"), ("board", "tab:red")):
        model = channel.channel(name)
        target = channel.TARGETS[name]
        axes.plot(freq / 1e9, -model.loss_db(freq), color=color, label=f"{name} ladder")
        axes.plot(freq / 1e9, -channel.target_loss_db(target, freq), color=color, linestyle=":",
                  label=f"{name} target")
        axes.plot([8], [-target.loss_db], "o", color=color, markersize=4)

    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("differential S21 (dB)")
    axes.set_xlim(0, 20)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    print(f"wrote {path.relative_to(ROOT)} ({path.stat().st_size} bytes)")


if __name__ == "__main__":
    main()
