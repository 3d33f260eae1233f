"""Bench transmitter: seeded PRBS patterns and NRZ PWL sources for ngspice."""
from dataclasses import dataclass
from pathlib import Path

import numpy as np

UNIT_INTERVAL = 62.5e-12
EDGE_TIME = 25e-12
SWING = 0.8
COMMON_MODE = 1.4
JITTER_RMS = 0.6e-12
SOURCE_RESISTANCE = 50.0
PAD_CAPACITANCE = 200e-15

# Polynomial x^a + x^b + 1 gives the recurrence s[n] = s[n-a] xor s[n-b]
POLYNOMIALS = {7: (7, 6), 31: (31, 28)}


def prbs(order, count, seed=None):
    """PRBS of the given order as a uint8 array in time order.

    The seed's bits, LSB first, are the first `order` bits of the sequence, and every
    later bit is s[n] = s[n-a] xor s[n-b] for the polynomial x^a + x^b + 1.
    """
    try:
        long_tap, short_tap = POLYNOMIALS[order]
    except KeyError:
        raise ValueError(f"no PRBS of order {order}; have {sorted(POLYNOMIALS)}") from None
    if seed is None:
        seed = (1 << order) - 1
    if not 0 < seed < (1 << order):
        raise ValueError(f"PRBS{order} seed must lie in 1..{(1 << order) - 1}, got {seed}")
    if count < 0:
        raise ValueError("negative bit count")

    bits = np.zeros(max(count, order), dtype=np.uint8)
    bits[:order] = [(seed >> index) & 1 for index in range(order)]

    # The recurrence reaches back at least short_tap bits, so blocks of that size are independent
    step = short_tap
    for start in range(order, bits.size, step):
        stop = min(start + step, bits.size)
        bits[start:stop] = bits[start - long_tap:stop - long_tap] ^ bits[start - short_tap:stop - short_tap]
    return bits[:count]


def prbs7(count, seed=None):
    return prbs(7, count, seed)


def prbs31(count, seed=None):
    return prbs(31, count, seed)


@dataclass
class NrzWaveform:
    """Open-circuit source voltages of both sides; bit k is centred on (k + 0.5) * ui + delay."""
    bits: np.ndarray
    time: np.ndarray
    positive: np.ndarray
    negative: np.ndarray
    ui: float
    edge: float
    delay: float

    def matched_differential(self):
        """Differential voltage into a matched load, half the open-circuit value."""
        return (self.positive - self.negative) / 2

    @property
    def stop_time(self):
        return float(self.time[-1])


def nrz(bits, ui=UNIT_INTERVAL, edge=EDGE_TIME, swing=SWING, common_mode=COMMON_MODE,
        jitter_rms=JITTER_RMS, seed=1, delay=0.0):
    """NRZ source with linear edges of `edge` from 0 to 100 %, centred on the UI boundaries.

    `swing` is the differential peak-to-peak voltage into a matched load, so each
    side's open-circuit voltage swings by swing/2 either way of common_mode. Every
    UI boundary gets its own Gaussian time error, drawn from default_rng(seed)
    whether or not the data changes there.
    """
    bits = np.asarray(bits).astype(np.uint8)
    if bits.ndim != 1 or bits.size < 2:
        raise ValueError("need a 1-d sequence of at least two bits")
    if np.any(bits > 1):
        raise ValueError("bits must be 0 or 1")
    if not 0 < edge < ui:
        raise ValueError("edge time must lie between 0 and one UI")
    if delay < 0:
        raise ValueError("negative delay")

    jitter = np.random.default_rng(seed).normal(0.0, jitter_rms, bits.size - 1)
    if np.any(np.abs(jitter) > (ui - edge) / 2):
        raise ValueError("jitter would let neighbouring edges overlap")

    level = 2.0 * bits - 1.0
    boundaries = delay + ui * np.arange(1, bits.size) + jitter
    changes = np.nonzero(bits[1:] != bits[:-1])[0]

    times = [np.array([0.0])]
    levels = [level[:1]]
    ramp_start = boundaries[changes] - edge / 2
    ramp_stop = boundaries[changes] + edge / 2
    times.append(np.column_stack([ramp_start, ramp_stop]).ravel())
    levels.append(np.column_stack([level[changes], level[changes + 1]]).ravel())
    times.append(np.array([delay + ui * bits.size]))
    levels.append(level[-1:])
    time = np.concatenate(times)
    normalized = np.concatenate(levels)

    amplitude = swing / 2
    return NrzWaveform(
        bits=bits,
        time=time,
        positive=common_mode + amplitude * normalized,
        negative=common_mode - amplitude * normalized,
        ui=ui,
        edge=edge,
        delay=delay,
    )


def _pwl(values_time, values):
    rows = [f"+ {time * 1e12:.4f}p {value:.6g}" for time, value in zip(values_time, values)]
    return "\n".join(rows)


def spice_snippet(waveform, outp="txp", outn="txn", source_resistance=SOURCE_RESISTANCE,
                  pad_capacitance=PAD_CAPACITANCE):
    """Sources, source resistors and transmit-end pad capacitors as SPICE lines for .include."""
    lines = [
        f"* Bench transmitter, {waveform.bits.size} bits at {1e-9 / waveform.ui:.3g} GBd",
        f"v{outp} {outp}_open 0 pwl(",
        _pwl(waveform.time, waveform.positive),
        "+ )",
        f"v{outn} {outn}_open 0 pwl(",
        _pwl(waveform.time, waveform.negative),
        "+ )",
        f"r{outp} {outp}_open {outp} {source_resistance:g}",
        f"r{outn} {outn}_open {outn} {source_resistance:g}",
        f"c{outp} {outp} 0 {pad_capacitance:g}",
        f"c{outn} {outn} 0 {pad_capacitance:g}",
    ]
    return "\n".join(lines) + "\n"


def write_spice(path, waveform, **options):
    path = Path(path)
    path.write_text(spice_snippet(waveform, **options))
    return path


def transmitter(bit_count, pattern="prbs7", pattern_seed=None, jitter_seed=1, **options):
    """PRBS7 or PRBS31 data as an NRZ waveform; the sent bits are waveform.bits."""
    orders = {"prbs7": 7, "prbs31": 31}
    if pattern not in orders:
        raise ValueError(f"unknown pattern {pattern!r}; have {sorted(orders)}")
    bits = prbs(orders[pattern], bit_count, pattern_seed)
    return nrz(bits, seed=jitter_seed, **options)
