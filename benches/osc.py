#!/usr/bin/env python3
"""Ring frequency over every band, loaded as in the lane, and the 8 GHz codes."""

import os
import re
import resource
import subprocess
import sys

BANDS = 32
FINE_POINTS = (0, 32, 63)
PROP_BAND = 16
RANGES = (0, 1)
TARGET_GHZ = 8.0

CIRCUIT = """\
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* ring, DACs and proportional path
xdac iband ifine b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 f5 ibdac vcc vdd 0 osc_dac
xring ip in qp qn iband ifine upp upn iprop rng ibring vcc 0 ring_osc
xprop ep en lp ln upp upn iprop vcc 0 prop_path
ibd vcc ibdac dc 100u
ibr vcc ibring dc 100u

* early and late from a high-level CML source
.param early_on=0 late_on=0
vep epx 0 {vcc-0.3+0.3*early_on}
ven enx 0 {vcc-0.3*early_on}
vlp lpx 0 {vcc-0.3+0.3*late_on}
vln lnx 0 {vcc-0.3*late_on}
xre1 epx ep 0 rppd w=4u l=0.7u
xre2 enx en 0 rppd w=4u l=0.7u
xre3 lpx lp 0 rppd w=4u l=0.7u
xre4 lnx ln 0 rppd w=4u l=0.7u

* clock buffers
xbi ip in ckip ckin ibi vcc 0 clk_buf
xbq qp qn ckqp ckqn ibq vcc 0 clk_buf
ibi vcc ibi dc 100u
ibq vcc ibq dc 100u

* sampler and divider clock pairs with their wires
* The real sampler and div2 cost four times the CPU here and moved the frequency
* by 0.01 %, so the table loads the buffers with copies of their clock pairs.
.subckt clock_load inp inn col vss nx=2 rt=125
xq1 col inp e vss npn13G2 Nx={nx}
xq2 col inn e vss npn13G2 Nx={nx}
xr e vss vss rppd w=8u l={(rt*8-33)/260*1u}
xw1 inp vss cparasitic c=20f
xw2 inn vss cparasitic c=20f
.ends clock_load
vcol col 0 {vcc-0.6}
xdata0 ckip ckin col 0 clock_load
xdata1 ckip ckin col 0 clock_load
xdiv ckip ckin col 0 clock_load nx=1 rt=250
xedge0 ckqp ckqn col 0 clock_load
xedge1 ckqp ckqn col 0 clock_load

* codes
"""

# Start with I balanced and Q at full swing, a point on the quadrature orbit.
# Starting with I at full swing instead leaves the phase near 84 degrees for nanoseconds.
START = ".ic v(ip)={vcc-0.15} v(in)={vcc-0.15} v(qp)={vcc} v(qn)={vcc-0.3}\n"


def code_lines(slow, band, fine):
    lines = [f"alterparam slow={slow}"]
    lines += [f"alterparam band{bit}={band >> bit & 1}" for bit in range(5)]
    lines += [f"alterparam fine{bit}={fine >> bit & 1}" for bit in range(6)]
    return lines


def deck(header, netlist, runs, periods=2):
    text = ["osc bench", f".include {header}", f".include {netlist}", CIRCUIT]
    for bit in range(5):
        text.append(f".param band{bit}=0")
        text.append(f"vb{bit} b{bit} 0 {{vdd*band{bit}}}")
    text.append(".param slow=0")
    text.append("vrng rng 0 {vdd*slow}")
    for bit in range(6):
        text.append(f".param fine{bit}=0")
        text.append(f"vf{bit} f{bit} 0 {{vdd*fine{bit}}}")
    text.append(START)
    text.append(".control")
    text.append("set num_threads=1")
    for index, (name, slow, band, fine, late, early) in enumerate(runs):
        text.extend(code_lines(slow, band, fine))
        text.append(f"alterparam late_on={late}")
        text.append(f"alterparam early_on={early}")
        text.append("reset")
        # the slow range runs down to about 3.4 GHz at ss_hot
        stop = (1.35 if slow else 0.95) + (periods - 2) * 0.2
        text.append(f"tran 2p {stop:.2f}n 0.1n")
        text.append(f"meas tran ta{index} when v(ip)=v(in) rise=2")
        text.append(f"meas tran tb{index} when v(ip)=v(in) rise={2 + periods}")
        text.append(f"let f{index} = {periods}/(tb{index}-ta{index})/1e9")
        text.append(f'echo "run {name} {slow} {band} {fine} $&f{index}"')
    text.append("rusage totaltime")
    text.append(".endc")
    text.append(".end")
    return "\n".join(text) + "\n"


def simulate(workdir, name, text):
    path = os.path.join(workdir, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    log = os.path.join(workdir, name + ".log")
    with open(log, "w") as handle:
        subprocess.run(["ngspice", "-b", path], cwd=workdir, stdout=handle,
                       stderr=subprocess.STDOUT, check=False)
    results = {}
    with open(log) as handle:
        for line in handle:
            match = re.match(r"run (\S+) (\d) (\d+) (\d+) (\S+)\s*$", line)
            if match:
                key = (match[1], int(match[2]), int(match[3]), int(match[4]))
                results[key] = float(match[5])
    return results


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = os.environ.get("SIGNOFF_DIR", ".")

    # band table of both ranges and the proportional step in one process
    runs = [("band", slow, band, fine, 0, 0)
            for slow in RANGES for band in range(BANDS) for fine in FINE_POINTS]
    runs.append(("neutral", 0, PROP_BAND, 32, 0, 0))
    runs.append(("late", 0, PROP_BAND, 32, 1, 0))
    runs.append(("early", 0, PROP_BAND, 32, 0, 1))
    results = simulate(workdir, "osc_table", deck(header, netlist, runs))
    missing = [run[:4] for run in runs if run[:4] not in results]
    if missing:
        print(f"missing frequencies for {missing[:4]}", file=sys.stderr)
        return 1

    table = {(slow, band, fine): results[("band", slow, band, fine)]
             for slow in RANGES for band in range(BANDS) for fine in FINE_POINTS}

    def span(slow, band):
        values = [table[(slow, band, fine)] for fine in FINE_POINTS]
        return min(values), max(values)

    f_low = min(span(slow, 0)[0] for slow in RANGES)
    f_high = max(span(slow, BANDS - 1)[1] for slow in RANGES)
    overlaps = [(span(slow, band)[1] - span(slow, band + 1)[0]) * 1e3
                for slow in RANGES for band in range(BANDS - 1)]
    range_overlap = (span(1, BANDS - 1)[1] - span(0, 0)[0]) * 1e3
    band_steps = [table[(slow, band + 1, 0)] / table[(slow, band, 0)] - 1
                  for slow in RANGES for band in range(BANDS - 1)]
    fine_spans = [table[(slow, band, 63)] / table[(slow, band, 0)] - 1
                  for slow in RANGES for band in range(BANDS)]
    fine_ratio = min(fine_spans[slow * BANDS + band] / band_steps[slow * (BANDS - 1) + band]
                     for slow in RANGES for band in range(BANDS - 1))
    neutral = results[("neutral", 0, PROP_BAND, 32)]
    prop = (results[("late", 0, PROP_BAND, 32)] - results[("early", 0, PROP_BAND, 32)]) / 2 / neutral

    for slow in RANGES:
        for band in range(BANDS):
            print(f"range {slow} band {band:2d}: "
                  + " ".join(f"{table[(slow, band, fine)]:.4f}" for fine in FINE_POINTS))

    # 8 GHz codes
    def centre_error(code):
        low, mid, high = (table[code + (fine,)] for fine in FINE_POINTS)
        if not low <= TARGET_GHZ <= high:
            return float("inf")
        return abs(TARGET_GHZ - mid) / mid

    candidates = [(slow, band) for slow in RANGES for band in range(BANDS)]
    best = min(candidates, key=centre_error)
    if centre_error(best) == float("inf"):
        print("no band reaches 8 GHz", file=sys.stderr)
        return 1
    low, mid, high = (table[best + (fine,)] for fine in FINE_POINTS)

    def code_for(frequency):
        if frequency <= mid:
            return 32 * (frequency - low) / (mid - low)
        return 32 + 31 * (frequency - mid) / (high - mid)

    def frequency_at(code):
        if code <= 32:
            return low + (mid - low) * code / 32
        return mid + (high - mid) * (code - 32) / 31

    # The frequency creeps down by about 0.3 % over the first nanoseconds as the
    # bias settles, so one long run at the guess rescales the table before the
    # search, and the search itself averages ten periods.
    guess = min(63, max(0, round(code_for(TARGET_GHZ))))
    check = simulate(workdir, "osc_check", deck(header, netlist,
                     [("check",) + best + (guess, 0, 0)], periods=10))
    if ("check",) + best + (guess,) not in check:
        print("long run at the guessed code failed", file=sys.stderr)
        return 1
    scale = check[("check",) + best + (guess,)] / frequency_at(guess)
    guess = code_for(TARGET_GHZ / scale)
    codes = sorted({min(63, max(0, round(guess) + step)) for step in range(-2, 3)})
    search = simulate(workdir, "osc_fine", deck(header, netlist,
                      [("fine",) + best + (code, 0, 0) for code in codes], periods=10))
    if any(("fine",) + best + (code,) not in search for code in codes):
        print("fine search failed", file=sys.stderr)
        return 1
    best_fine = min(codes, key=lambda code: abs(search[("fine",) + best + (code,)] - TARGET_GHZ))

    print(f"f_low_ghz = {f_low:.4f}")
    print(f"f_high_ghz = {f_high:.4f}")
    print(f"overlap_min_mhz = {min(overlaps):.1f}")
    print(f"range_overlap_mhz = {range_overlap:.1f}")
    print(f"prop_step_pct = {prop * 100:.3f}")
    print(f"band_step_max_pct = {max(band_steps) * 100:.3f}")
    print(f"fine_span_min_pct = {min(fine_spans) * 100:.3f}")
    print(f"fine_span_over_band_step_min = {fine_ratio:.2f}")
    print(f"fine_step_max_pct = {max(fine_spans) / 63 * 100:.4f}")
    print(f"code8g_range = {best[0]}")
    print(f"code8g_band = {best[1]}")
    print(f"code8g_fine = {best_fine}")
    print(f"f8g_ghz = {search[('fine',) + best + (best_fine,)]:.4f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
