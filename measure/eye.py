"""Inner eye height and width of a differential NRZ waveform."""
from dataclasses import dataclass
from numbers import Real

import numpy as np

MIN_UNIT_INTERVALS = 16
MIN_CROSSINGS = 4
MIN_AGREEMENT = 0.8


class EyeError(ValueError):
    pass


@dataclass
class Eye:
    """Height in mVppd; phase_ui counts from the UI boundary at clock_phase (s, modulo ui)."""
    height_mv: float
    width_ui: float
    phase_ui: float
    threshold_mv: float
    clock_phase: float
    unit_intervals: int
    bit_shift: int | None = None


def checked_waveform(time, voltage):
    """Time and voltage as float arrays, rejecting missing, empty, NaN or unordered data."""
    if time is None or voltage is None:
        raise EyeError("missing waveform")
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape:
        raise EyeError(f"time {time.shape} and voltage {voltage.shape} must be 1-d and of one length")
    if time.size < 2:
        raise EyeError(f"only {time.size} points in the waveform")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise EyeError("waveform holds NaN or infinite values")
    steps = np.diff(time)
    if np.any(steps < 0):
        raise EyeError("time runs backwards")

    # ngspice can repeat a time point at a breakpoint; keep the later value
    keep = np.append(steps > 0, True)
    return time[keep], voltage[keep]


def crossing_times(time, voltage, level):
    above = voltage > level
    index = np.nonzero(above[:-1] != above[1:])[0]
    fraction = (level - voltage[index]) / (voltage[index + 1] - voltage[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def recover_clock_phase(time, voltage, ui, level):
    """Circular mean of the crossing times modulo one UI."""
    crossings = crossing_times(time, voltage, level)
    if crossings.size < MIN_CROSSINGS:
        raise EyeError(f"only {crossings.size} crossings of {level * 1e3:.1f} mV, no clock to recover")
    mean = np.mean(np.exp(2j * np.pi * crossings / ui))
    return float(np.angle(mean) / (2 * np.pi) * ui) % ui


def _middle(values):
    return float(np.percentile(values, 2) + np.percentile(values, 98)) / 2


def _align(decisions, bits):
    bits = np.asarray(bits).astype(bool)
    shifts = bits.size - decisions.size + 1
    if shifts < 1:
        raise EyeError(f"{bits.size} reference bits cannot cover {decisions.size} unit intervals")
    agreement = np.array([np.count_nonzero(bits[shift:shift + decisions.size] == decisions)
                          for shift in range(shifts)])
    best = int(np.argmax(agreement))
    if agreement[best] < MIN_AGREEMENT * decisions.size:
        raise EyeError(f"reference bits do not align: best agreement {agreement[best]} of {decisions.size}")
    return best, bits[best:best + decisions.size]


def _sample(time, voltage, start, rows, phase, ui):
    """Voltage at `phase` (s, may be an array) into each of `rows` UIs from start."""
    points = start + ui * np.arange(rows)[:, None] + np.atleast_1d(phase)[None, :]
    return np.interp(points, time, voltage)


def _limits(samples, ones):
    if not ones.any() or ones.all():
        raise EyeError("the waveform holds only one bit value")
    return samples[ones].min(axis=0), samples[~ones].max(axis=0)


def measure_eye(time, voltage, ui, settle=0.0, clock_phase=None, threshold=0.0, bits=None,
                samples_per_ui=128):
    """Fold the waveform after `settle` on the UI boundaries and measure its inner eye.

    clock_phase is the time of a UI boundary (a mean crossing) modulo ui, recovered from
    the crossings when not given. threshold is in volts, or "best" for the level midway
    in the eye at the best phase. With bits (the sent sequence, at least as long as the
    folded record), each UI is classified by its aligned sent bit, so a closed eye reads
    negative, and bit_shift is the index of the sent bit in the first folded UI (modulo the
    pattern's period when the pattern repeats). Without them each UI is classified by its
    own decision at mid-UI.
    """
    time, voltage = checked_waveform(time, voltage)
    if not (np.isfinite(ui) and ui > 0):
        raise EyeError(f"bad unit interval {ui!r}")
    if samples_per_ui < 8 or samples_per_ui % 2:
        raise EyeError("samples_per_ui must be even and at least 8")
    best_threshold = isinstance(threshold, str)
    if best_threshold and threshold != "best":
        raise EyeError(f"threshold must be a voltage or 'best', got {threshold!r}")

    later = time >= settle
    if np.count_nonzero(later) < 2 or time[-1] - settle < MIN_UNIT_INTERVALS * ui:
        raise EyeError(f"waveform holds under {MIN_UNIT_INTERVALS} UI after the settling time")

    if clock_phase is None:
        level = _middle(voltage[later]) if best_threshold else float(threshold)
        clock_phase = recover_clock_phase(time[later], voltage[later], ui, level)
    start = settle + (clock_phase - settle) % ui
    rows = int(np.floor((time[-1] - start) / ui)) - 1
    if rows < MIN_UNIT_INTERVALS:
        raise EyeError(f"only {rows} whole UIs after the settling time")

    # Fold, with the closing boundary as an extra column
    phases = ui * np.arange(samples_per_ui + 1) / samples_per_ui
    samples = _sample(time, voltage, start, rows, phases, ui)
    middle = samples[:, samples_per_ui // 2]

    bit_shift = None
    if bits is None:
        level = _middle(middle) if best_threshold else float(threshold)
        ones = middle > level
    else:
        bit_shift, ones = _align(middle > (_middle(middle) if best_threshold else threshold), bits)

    ones_min, zeros_max = _limits(samples, ones)
    height = ones_min - zeros_max
    column = int(np.argmax(height))

    # Refine the best phase between the neighbouring columns
    step = ui / samples_per_ui
    fine = np.clip(phases[column] + np.linspace(-step, step, 65), 0.0, ui)
    fine_ones, fine_zeros = _limits(_sample(time, voltage, start, rows, fine, ui), ones)
    fine_height = fine_ones - fine_zeros
    best = int(np.argmax(fine_height))
    best_phase = float(fine[best])

    if best_threshold:
        level = float(fine_ones[best] + fine_zeros[best]) / 2
    else:
        level = float(threshold)

    margin = np.minimum(ones_min - level, level - zeros_max)
    width = _open_width(margin)

    return Eye(
        height_mv=float(fine_height[best]) * 1e3,
        width_ui=width,
        phase_ui=best_phase / ui,
        threshold_mv=level * 1e3,
        clock_phase=float(clock_phase),
        unit_intervals=rows,
        bit_shift=bit_shift,
    )


def _open_width(margin):
    """Span in UI, linearly interpolated, over which margin stays positive around its peak."""
    column = int(np.argmax(margin))
    if margin[column] <= 0:
        return 0.0
    last = margin.size - 1

    left = column
    while left > 0 and margin[left - 1] > 0:
        left -= 1
    if left > 0:
        left_edge = left - margin[left] / (margin[left] - margin[left - 1])
    else:
        left_edge = 0.0

    right = column
    while right < last and margin[right + 1] > 0:
        right += 1
    if right < last:
        right_edge = right + margin[right] / (margin[right] - margin[right + 1])
    else:
        right_edge = float(last)

    return float(right_edge - left_edge) / last


def height_error_pct(model_mv, transistor_mv):
    """Magnitude of the model's eye height error, in percent of the transistor lane's figure.

    A closed model eye (0 mV or below) is a valid figure, a transistor eye that is not
    open is not.
    """
    for name, value in (("model", model_mv), ("transistor", transistor_mv)):
        if not isinstance(value, Real) or isinstance(value, bool) or not np.isfinite(value):
            raise EyeError(f"{name} eye height {value!r} is not a finite number")
    if not transistor_mv > 0:
        raise EyeError(f"transistor eye height {transistor_mv!r} mV leaves no figure to compare with")
    return float(abs(model_mv - transistor_mv) / transistor_mv * 100)


def height_by_phase(time, voltage, ui, eye, bits, settle, samples_per_ui=64):
    """Inner eye height (V) at each sampling phase across one UI, for a margin scan.

    The waveform is folded as measure_eye folded it (its clock phase and bit
    alignment in eye), so the scan's peak is that eye's height. Phases are in UI
    from the UI boundary.
    """
    time, voltage = checked_waveform(time, voltage)
    if eye.bit_shift is None:
        raise EyeError("the eye was measured without sent bits, so its UIs have no classes")
    start = settle + (eye.clock_phase - settle) % ui
    rows = eye.unit_intervals
    phases = np.arange(samples_per_ui + 1) / samples_per_ui
    samples = _sample(time, voltage, start, rows, phases * ui, ui)
    sent = np.asarray(bits).astype(bool)
    if sent.size < eye.bit_shift + rows:
        raise EyeError(f"{sent.size} sent bits cannot cover {rows} unit intervals from bit {eye.bit_shift}")
    ones_min, zeros_max = _limits(samples, sent[eye.bit_shift:eye.bit_shift + rows])
    return phases, ones_min - zeros_max
