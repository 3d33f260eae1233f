#!/usr/bin/env python3
"""Buffer core bench: bandwidth of the simulated core with the lane's inductors and loads at its ports."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches.buffer import BenchError, deck, response, run, sweep  # noqa: E402
from measure.ac import ResponseError, bandwidth  # noqa: E402
from measure.spice_raw import RawError  # noqa: E402


def main():
    # The buffer subckt hangs its inductors and route estimates on the core, fed
    # by the second CTLE stage and loaded by the samplers as in the buffer bench.
    folder = Path(os.environ["SIGNOFF_DIR"])
    body = "xbuf inp inn outp outn ib1 ib2 vccb 0 buffer"
    run(folder, "core", deck("buffer core, bandwidth with the lane's loads", body, sweep("core.raw")))

    freq, gain = response(folder / "core.raw")
    found = bandwidth(freq, gain)
    print(f"dc_gain_db = {gain[0]:.3f}")
    print(f"average_gain_db = {found.average_db:.3f}")
    print(f"bw_ghz = {found.bandwidth_hz / 1e9:.3f}")
    print(f"ripple_db = {found.ripple_db:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, RawError, ResponseError, KeyError, OSError) as problem:
        print(f"buffer core bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
