#!/usr/bin/env python3
"""Buffer core bench: bandwidth of the simulated core with the lane's inductors and loads at its ports."""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.ac import ResponseError, bandwidth, gain_db  # noqa: E402
from measure.spice_raw import RawError, read_raw  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BUFFER = ROOT / "spice" / "buffer.sp"

FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b(?!\s*=)|error:|simulation\(s\) aborted|interrupted due to error|"
                     r"timestep too small|no such command|undefined parameter|unable to open")

# The buffer subckt of spice/buffer.sp hangs its inductors and route estimates on
# the core. The source is the second CTLE stage at code 8, as in the lane, and
# each sampler-input net carries four samplers, two of them tracking and two
# holding, with the offset DACs behind them.
DECK = """buffer core, bandwidth with the lane's loads
.include {header}
.include {netlist}
.include {buffer}

* second CTLE stage as the source, fed low level through 50 ohm
vsrcp srcp 0 dc 1.4 ac 0.5
vsrcn srcn 0 dc 1.4 ac 0.5 180
xrsp srcp ctlep 0 rppd w=6u l=0.88u
xrsn srcn ctlen 0 rppd w=6u l=0.88u
xctle ctlep ctlen inp inn 0 0 0 code3 ibctle vcc 0 ctle_stage_cascode
vcode3 code3 0 dc {{vdd}}
ibctle vcc ibctle dc 100u

* samplers and offset DACs on outp and outn, clocks static
vckh ckhigh 0 dc 1.55
vckl cklow 0 dc 1.25
xrckh ckhigh ckh 0 rppd w=6u l=0.88u
xrckl cklow ckl 0 rppd w=6u l=0.88u
xsd0 outp outn ckl ckh qd0p qd0n offd0p offd0n ibsd0 vcc 0 sampler
xsd1 outp outn ckh ckl qd1p qd1n offd1p offd1n ibsd1 vcc 0 sampler
xse0 outp outn ckl ckh qe0p qe0n offe0p offe0n ibse0 vcc 0 sampler
xse1 outp outn ckh ckl qe1p qe1n offe1p offe1n ibse1 vcc 0 sampler
xdd0 offd0p offd0n 0 0 0 0 0 0 ibdd0 vcc vdd 0 offset_dac
xdd1 offd1p offd1n 0 0 0 0 0 0 ibdd1 vcc vdd 0 offset_dac
xde0 offe0p offe0n 0 0 0 0 0 0 ibde0 vcc vdd 0 offset_dac
xde1 offe1p offe1n 0 0 0 0 0 0 ibde1 vcc vdd 0 offset_dac
ibsd0 vcc ibsd0 dc 100u
ibsd1 vcc ibsd1 dc 100u
ibse0 vcc ibse0 dc 100u
ibse1 vcc ibse1 dc 100u
ibdd0 vcc ibdd0 dc 100u
ibdd1 vcc ibdd1 dc 100u
ibde0 vcc ibde0 dc 100u
ibde1 vcc ibde1 dc 100u

* supplies and bias
vcc vcc 0 dc {{vcc}}
vdd vdd 0 dc {{vdd}}
vbuf vccb 0 dc {{vcc}}
ib1 vcc ib1 dc 100u
ib2 vcc ib2 dc 100u

xbuf inp inn outp outn ib1 ib2 vccb 0 buffer

.control
set num_threads=1
ac lin 1600 10e6 80e9
write core.raw v(inp) v(inn) v(outp) v(outn)
.endc
.end
"""


class BenchError(Exception):
    pass


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    deck = folder / "core.sp"
    deck.write_text(DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                                buffer=BUFFER))

    with open(folder / "core.log", "w") as out, open(folder / "core.err", "w") as err:
        done = subprocess.run(["ngspice", "-b", str(deck)], stdout=out, stderr=err, cwd=folder)
    log = (folder / "core.log").read_text(errors="replace") + (folder / "core.err").read_text(errors="replace")
    if done.returncode != 0 or FAILURE.search(log):
        raise BenchError(f"ngspice failed on {deck}, see core.log and core.err")

    plot = read_raw(folder / "core.raw")
    freq = np.real(plot["frequency"])
    gain = gain_db((plot["v(outp)"] - plot["v(outn)"]) / (plot["v(inp)"] - plot["v(inn)"]))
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
