"""Jitter tolerance of the lane model at one sinusoidal jitter frequency."""
from dataclasses import dataclass, field

import numpy as np
from scipy.special import erfc

from model.lane import Lane
from model.pulse import NOISE_BAND_HZ, response
from model.transmitter import JITTER_RMS, UNIT_INTERVAL

TARGET_BER = 1e-12
SETTLE_UI = 8192
MEASURE_UI = 1 << 17
MIN_PERIODS = 8
CEILING_UIPP = 4.0
BISECTIONS = 10


@dataclass
class Tolerance:
    amplitude_uipp: float
    assumptions: str
    locked: bool
    frequency_hz: float
    runs: list = field(default_factory=list)


def error_rate(margin_v, jitter_rms_v, noise_rms_v, jitter_rms_s):
    """Mean error probability of decisions with gaussian noise and edge jitter on their margins.

    jitter_rms_v is each decision's rms voltage for one second of rms edge jitter, so the
    decision's sigma is the root sum square of noise_rms_v and jitter_rms_s * jitter_rms_v.
    """
    margin_v = np.asarray(margin_v, dtype=float)
    jitter_rms_v = np.asarray(jitter_rms_v, dtype=float)
    if margin_v.size == 0 or margin_v.shape != jitter_rms_v.shape:
        raise ValueError("need one jitter rms for each of at least one margin")
    # a threshold beyond the limiter's reach gives an infinite margin, never a NaN
    if np.any(np.isnan(margin_v)) or not np.all(np.isfinite(jitter_rms_v)):
        raise ValueError("margins must be numbers and jitter rms finite")
    if noise_rms_v < 0 or jitter_rms_s < 0:
        raise ValueError("noise and jitter rms must not be negative")
    sigma = np.hypot(noise_rms_v, jitter_rms_s * jitter_rms_v)
    with np.errstate(divide="ignore", invalid="ignore"):
        probability = np.where(sigma > 0, 0.5 * erfc(margin_v / (np.sqrt(2) * sigma)),
                               (margin_v <= 0).astype(float))
    return float(np.mean(probability))


def estimate(parameters, codes, amplitude_uipp, frequency_hz, channel="board", seed=1, pattern="prbs7",
             noise_mv_rms=1.0, tx_jitter_ps_rms=JITTER_RMS * 1e12, ring_scale=1.0):
    """Estimated bit error rate of one run, its count of wrong decisions and of decisions."""
    lane = Lane(parameters, channel=channel, pattern=pattern, seed=seed, noise_mv_rms=noise_mv_rms,
                tx_jitter_ps_rms=tx_jitter_ps_rms, ring_scale=ring_scale,
                sinusoidal_jitter=(amplitude_uipp, frequency_hz))
    lane.advance(codes, SETTLE_UI * UNIT_INTERVAL)
    measure = max(MEASURE_UI * UNIT_INTERVAL, MIN_PERIODS / frequency_hz)
    _, margins = lane.advance_with_margins(codes, measure)
    noise_rms_v = noise_mv_rms * 1e-3 * lane.response(codes.ctle).noise_gain_rms
    rate = error_rate(margins.margin_v, margins.jitter_rms_v, noise_rms_v, tx_jitter_ps_rms * 1e-12)
    return rate, int(np.count_nonzero(margins.wrong)), margins.margin_v.size


def tolerance(parameters, codes, frequency_hz, channel="board", seed=1, pattern="prbs7",
              noise_mv_rms=1.0, tx_jitter_ps_rms=JITTER_RMS * 1e12, ring_scale=1.0):
    """Largest sinusoidal jitter (UIpp) at frequency_hz whose estimated error rate meets TARGET_BER."""
    if not (np.isfinite(frequency_hz) and frequency_hz > 0):
        raise ValueError(f"jitter frequency {frequency_hz} must be positive")
    codes.check()
    options = dict(channel=channel, seed=seed, pattern=pattern, noise_mv_rms=noise_mv_rms,
                   tx_jitter_ps_rms=tx_jitter_ps_rms, ring_scale=ring_scale)
    runs = []

    def passes(amplitude):
        rate, wrong, decisions = estimate(parameters, codes, amplitude, frequency_hz, **options)
        runs.append((amplitude, rate, wrong))
        return rate <= TARGET_BER and wrong == 0, decisions

    # Without sinusoidal jitter the loop must hold the samplers in the eye with no wrong decision.
    locked, decisions = passes(0.0)
    if not locked:
        amplitude = 0.0
    else:
        passing, failing = 0.0, CEILING_UIPP
        if passes(CEILING_UIPP)[0]:
            passing = CEILING_UIPP
        else:
            for _ in range(BISECTIONS):
                middle = (passing + failing) / 2
                if passes(middle)[0]:
                    passing = middle
                else:
                    failing = middle
        amplitude = passing

    noise_at_sampler_mv = noise_mv_rms * response(parameters, channel, codes.ctle).noise_gain_rms
    measure_us = max(MEASURE_UI * UNIT_INTERVAL, MIN_PERIODS / frequency_hz) * 1e6
    lines = [
        f"Lane model estimate at a bit error rate of {TARGET_BER:g}, {pattern} over the {channel} channel "
        f"at corner {parameters.corner}, with sinusoidal jitter on the transmitter's edges at {frequency_hz / 1e6:g} MHz.",
        f"Each run settles for {SETTLE_UI} UI and then takes {decisions} data decisions over {measure_us:.2f} us. "
        f"Every decision's margin, at the sampling phase the loop chose, is held against the gaussian tails of "
        f"{tx_jitter_ps_rms:g} ps rms transmitter random jitter and {noise_mv_rms:g} mV rms input noise, white to "
        f"{NOISE_BAND_HZ / 1e9:g} GHz ({noise_at_sampler_mv:.2f} mV rms at the sampler), and the rates are averaged.",
        f"The proportional path is live and the fine code is held at {codes.fine} (range {codes.range}, band "
        f"{codes.band}, CTLE {codes.ctle}, offsets {codes.offset_i} and {codes.offset_ib}), because the integral "
        f"path's bandwidth is far below 10 MHz.",
        "The ring's own phase noise and the samplers' metastability are not modelled.",
    ]
    if not locked:
        lines.append("The loop did not hold the samplers in the eye without sinusoidal jitter, so the figure is 0.")
    elif amplitude == CEILING_UIPP:
        lines.append(f"The ceiling of {CEILING_UIPP:g} UIpp passed, so the tolerance is at least that.")
    else:
        lines.append(f"The amplitude was bisected between 0 and {CEILING_UIPP:g} UIpp in {len(runs)} runs, "
                     f"to {CEILING_UIPP / 2 ** BISECTIONS:.4f} UIpp.")
    return Tolerance(amplitude_uipp=amplitude, assumptions=" ".join(lines), locked=locked,
                     frequency_hz=float(frequency_hz), runs=runs)
