import numpy as np
import pytest

from model import transmitter as tx
from measure.eye import EyeError, height_by_phase, measure_eye

UI = 62.5e-12


def ideal_nrz(bits, high=0.2, low=-0.2, rising_shift=0.0):
    """Linear 25 ps edges from 0 to 100 %, centred on the UI boundaries."""
    wave = tx.nrz(bits, swing=0.4, common_mode=0.0, jitter_rms=0.0)
    time = wave.time.copy()
    level = wave.matched_differential()
    rising = np.nonzero(np.diff(level) > 0)[0]
    time[rising] += rising_shift
    time[rising + 1] += rising_shift
    voltage = np.where(level > 0, high, low)
    return time, voltage


def rc_filtered(bits, amplitude, tau, points_per_ui=64):
    """Exact single-pole response to ideal NRZ steps at k * UI, sampled on a grid that hits them."""
    target = amplitude * (2.0 * np.asarray(bits) - 1.0)
    offsets = np.arange(points_per_ui) * UI / points_per_ui
    value = -amplitude
    time, voltage = [], []
    for index, level in enumerate(target):
        time.append(index * UI + offsets)
        voltage.append(level + (value - level) * np.exp(-offsets / tau))
        value = level + (value - level) * np.exp(-UI / tau)
    return np.concatenate(time), np.concatenate(voltage)


def test_ideal_eye_height_and_width():
    time, voltage = ideal_nrz(tx.prbs7(300))
    eye = measure_eye(time, voltage, UI, settle=5 * UI)
    assert eye.height_mv == pytest.approx(400, abs=0.1)
    assert eye.width_ui == pytest.approx(1.0, abs=0.002)
    assert min(eye.clock_phase, UI - eye.clock_phase) < 1e-15


@pytest.mark.parametrize("threshold", [0.1, -0.1])
def test_ideal_eye_width_off_centre(threshold):
    # Each edge passes +-100 mV a quarter of the 25 ps ramp away from its centre
    time, voltage = ideal_nrz(tx.prbs7(300))
    eye = measure_eye(time, voltage, UI, settle=5 * UI, threshold=threshold)
    assert eye.width_ui == pytest.approx((UI - 12.5e-12) / UI, abs=0.002)
    assert eye.height_mv == pytest.approx(400, abs=0.1)


def test_late_rising_edges_narrow_the_eye():
    time, voltage = ideal_nrz(tx.prbs7(300), rising_shift=4e-12)
    eye = measure_eye(time, voltage, UI, settle=5 * UI)
    assert eye.width_ui == pytest.approx((UI - 4e-12) / UI, abs=0.002)


@pytest.mark.parametrize("high, low", [(0.3, -0.1), (0.1, -0.3)])
def test_offset_eye_in_both_orders(high, low):
    time, voltage = ideal_nrz(tx.prbs7(300), high=high, low=low)
    at_zero = measure_eye(time, voltage, UI, settle=5 * UI, threshold=0.0)
    assert at_zero.height_mv == pytest.approx(400, abs=0.1)
    assert at_zero.width_ui == pytest.approx(0.8, abs=0.002)
    best = measure_eye(time, voltage, UI, settle=5 * UI, threshold="best")
    assert best.threshold_mv == pytest.approx((high + low) / 2 * 1e3, abs=0.1)
    assert best.width_ui == pytest.approx(1.0, abs=0.002)


@pytest.mark.parametrize("amplitude, ratio", [(0.3, 1.5), (0.15, 2.5)])
def test_first_order_channel_worst_case_isi(amplitude, ratio):
    # Pulse response 1 - exp(-t/tau) then its decay; at the end of the UI the main
    # cursor less the sum of every postcursor is 1 - 2 exp(-UI/tau).
    tau = UI / ratio
    time, voltage = rc_filtered(tx.prbs7(600), amplitude, tau)
    eye = measure_eye(time, voltage, UI, settle=20 * UI)
    expected = 2 * amplitude * (1 - 2 * np.exp(-ratio)) * 1e3
    assert eye.height_mv == pytest.approx(expected, rel=0.02)
    sampling_time = (eye.clock_phase + eye.phase_ui * UI) % UI
    assert min(sampling_time, UI - sampling_time) < UI / 64


def superposed_height(bits, amplitude, tau, first, phases):
    """Best inner height over phases, each UI classified by its own bit, from summed RC steps."""
    level = 2.0 * np.asarray(bits) - 1.0
    changes = np.nonzero(np.diff(np.concatenate([[-1.0], level])))[0]
    steps = amplitude * (level[changes] - np.concatenate([[-1.0], level])[changes])
    index = np.arange(first, len(bits) - 2)
    best = -np.inf
    for phase in phases:
        time = (index * UI + phase)[:, None] - changes[None, :] * UI
        voltage = -amplitude + np.sum(steps * np.where(time > 0, -np.expm1(-np.maximum(time, 0) / tau), 0), axis=1)
        ones = bits[index] == 1
        best = max(best, voltage[ones].min() - voltage[~ones].max())
    return best * 1e3


def test_closed_eye_reads_negative_with_known_bits():
    tau = UI / 0.5
    bits = tx.prbs7(400)
    time, voltage = rc_filtered(bits, 0.3, tau)
    eye = measure_eye(time, voltage, UI, settle=20 * UI, bits=bits)
    expected = superposed_height(bits, 0.3, tau, 21, np.linspace(0.5 * UI, 1.5 * UI, 129))
    assert expected < -50
    assert eye.height_mv == pytest.approx(expected, rel=0.02)
    assert eye.width_ui == 0.0
    assert eye.bit_shift in (20, 21)
    unknown = measure_eye(time, voltage, UI, settle=20 * UI)
    assert unknown.height_mv > expected + 50


def test_settling_part_is_ignored():
    time, voltage = ideal_nrz(tx.prbs7(300))
    voltage = np.where(time < 10 * UI, 5.0 * voltage, voltage)
    eye = measure_eye(time, voltage, UI, settle=12 * UI)
    assert eye.height_mv == pytest.approx(400, abs=0.1)


def test_wrong_bits_fail_to_align():
    time, voltage = ideal_nrz(tx.prbs7(300))
    with pytest.raises(EyeError, match="align"):
        measure_eye(time, voltage, UI, settle=5 * UI, bits=1 - tx.prbs31(300, seed=77))


@pytest.mark.parametrize("case", ["none", "empty", "nan", "short", "mismatch", "backwards", "flat", "threshold", "ui"])
def test_garbled_input_fails(case):
    time, voltage = ideal_nrz(tx.prbs7(300))
    options = {"settle": 5 * UI}
    ui = UI
    if case == "none":
        voltage = None
    elif case == "empty":
        time, voltage = np.array([]), np.array([])
    elif case == "nan":
        voltage = voltage.copy()
        voltage[len(voltage) // 2] = np.nan
    elif case == "short":
        options["settle"] = time[-1] - 10 * UI
    elif case == "mismatch":
        voltage = voltage[:-1]
    elif case == "backwards":
        time = time[::-1]
    elif case == "flat":
        voltage = np.full_like(voltage, 0.2)
    elif case == "threshold":
        options["threshold"] = "middle"
    elif case == "ui":
        ui = -UI
    with pytest.raises(EyeError):
        measure_eye(time, voltage, ui, **options)


def test_height_by_phase_peaks_at_the_eye_height():
    bits = tx.prbs7(300)
    time, voltage = ideal_nrz(bits)
    eye = measure_eye(time, voltage, UI, settle=5 * UI, bits=bits)
    phases, heights = height_by_phase(time, voltage, UI, eye, bits, settle=5 * UI)
    assert heights.max() * 1e3 == pytest.approx(eye.height_mv, abs=0.1)

    # the 25 ps edges leave it fully open from 0.2 to 0.8 UI and closed at the boundary
    open_span = (phases >= 0.2) & (phases <= 0.8)
    assert np.allclose(heights[open_span], 0.4, atol=1e-3)
    assert heights[0] <= 1e-3 and heights[-1] <= 1e-3
    assert phases[8] == 0.125 and heights[8] == pytest.approx(0.25, abs=0.005)
    assert phases[0] == 0 and phases[-1] == 1


def test_height_by_phase_needs_sent_bits():
    bits = tx.prbs7(300)
    time, voltage = ideal_nrz(bits)
    eye = measure_eye(time, voltage, UI, settle=5 * UI)
    with pytest.raises(EyeError):
        height_by_phase(time, voltage, UI, eye, bits, settle=5 * UI)
    eye = measure_eye(time, voltage, UI, settle=5 * UI, bits=bits)
    with pytest.raises(EyeError):
        height_by_phase(time, voltage, UI, eye, bits[:50], settle=5 * UI)
    with pytest.raises(EyeError):
        height_by_phase(time, voltage * np.nan, UI, eye, bits, settle=5 * UI)
