"""Lane model parameters at one corner, as the block simulations give them."""
import json
from dataclasses import dataclass, field, fields
from pathlib import Path

import numpy as np

CHANNELS = ("board", "package")
CTLE_CODES = 16
OFFSET_CODES = 20
BANDS = 32
RANGES = 2
RING_FINE_POINTS = (0, 32, 63)


class ParameterError(ValueError):
    pass


@dataclass
class LaneParameters:
    corner: str

    # front end: transmitter open-circuit voltage to the second CTLE stage's output,
    # through the channel ladder (its ideal delay line left out), pads, termination
    # and both CTLE stages loaded by the buffer, one row a CTLE code
    freq_hz: np.ndarray
    front_gain: dict

    # buffer: second CTLE output to sampler input, four samplers as its load
    buffer_gain: np.ndarray
    buffer_dc_in_v: np.ndarray
    buffer_dc_out_v: np.ndarray

    # data sampler threshold at logic offset values -20..+20 (sign and magnitude on the pins)
    offset_threshold_mv: np.ndarray
    aperture_ps: float

    # ring frequency at fine codes RING_FINE_POINTS for each range and band
    ring_hz: np.ndarray

    # fractional ring frequency change with early alone and late alone asserted
    prop_early_fraction: float
    prop_late_fraction: float

    # sampler clock edge to the ring's frequency change
    loop_latency_ui: float

    # die temperature of the corner, and the ring table (as ring_hz) at die temperatures
    # ring_drift_c, the corner's own among them
    temperature_c: float
    ring_drift_c: np.ndarray
    ring_drift_hz: np.ndarray

    # sources of each figure: the runs that made them
    notes: dict = field(default_factory=dict)

    def check(self):
        freq = np.asarray(self.freq_hz)
        if freq.ndim != 1 or freq.size < 16 or np.any(np.diff(freq) <= 0) or freq[0] <= 0:
            raise ParameterError("freq_hz must rise from above zero over at least 16 points")
        for channel in CHANNELS:
            if channel not in self.front_gain:
                raise ParameterError(f"front_gain has no {channel} channel")
            if np.shape(self.front_gain[channel]) != (CTLE_CODES, freq.size):
                raise ParameterError(f"front_gain[{channel}] must be ({CTLE_CODES}, {freq.size})")
        if np.shape(self.buffer_gain) != (freq.size,):
            raise ParameterError("buffer_gain must match freq_hz")
        if np.shape(self.buffer_dc_in_v) != np.shape(self.buffer_dc_out_v) or np.size(self.buffer_dc_in_v) < 5:
            raise ParameterError("the buffer's DC transfer needs matching input and output of five points or more")
        if np.any(np.diff(self.buffer_dc_in_v) <= 0):
            raise ParameterError("buffer_dc_in_v must rise")
        if np.shape(self.offset_threshold_mv) != (2 * OFFSET_CODES + 1,):
            raise ParameterError(f"offset_threshold_mv needs {2 * OFFSET_CODES + 1} values, -20 to +20")
        if np.shape(self.ring_hz) != (RANGES, BANDS, len(RING_FINE_POINTS)):
            raise ParameterError(f"ring_hz must be ({RANGES}, {BANDS}, {len(RING_FINE_POINTS)})")
        drift_c, drift_hz = np.asarray(self.ring_drift_c), np.asarray(self.ring_drift_hz)
        if drift_c.ndim != 1 or drift_c.size < 2 or drift_hz.shape != (drift_c.size, *np.shape(self.ring_hz)):
            raise ParameterError("ring_drift_hz needs a ring table for each of two or more ring_drift_c")
        scalars = (self.aperture_ps, self.prop_early_fraction, self.prop_late_fraction, self.loop_latency_ui,
                   self.temperature_c)
        arrays = [freq, self.buffer_gain, self.buffer_dc_in_v, self.buffer_dc_out_v,
                  self.offset_threshold_mv, self.ring_hz, drift_c, drift_hz, *self.front_gain.values()]
        if not all(np.all(np.isfinite(value)) for value in [*scalars, *arrays]):
            raise ParameterError("every parameter must be finite")
        if self.aperture_ps < 0 or self.loop_latency_ui <= 0 or np.any(np.asarray(self.ring_hz) <= 0):
            raise ParameterError("aperture, latency and ring frequencies must be positive")
        if np.any(np.diff(drift_c) <= 0) or np.any(drift_hz <= 0):
            raise ParameterError("ring_drift_c must rise and every ring_drift_hz must be positive")
        at_corner = np.flatnonzero(np.isclose(drift_c, self.temperature_c))
        if at_corner.size != 1 or not np.allclose(drift_hz[at_corner[0]], self.ring_hz, rtol=1e-9):
            raise ParameterError("ring_drift_c must hold the corner's temperature, with ring_hz as its table")
        return self


def _encode(value):
    if isinstance(value, dict):
        return {key: _encode(item) for key, item in value.items()}
    array = np.asarray(value)
    if np.iscomplexobj(array):
        return {"real": array.real.tolist(), "imag": array.imag.tolist()}
    if array.ndim:
        return array.tolist()
    return value


def _decode(value):
    if isinstance(value, dict) and set(value) == {"real", "imag"}:
        return np.asarray(value["real"]) + 1j * np.asarray(value["imag"])
    if isinstance(value, dict):
        return {key: _decode(item) for key, item in value.items()}
    if isinstance(value, list):
        return np.asarray(value, dtype=float)
    return value


def save(parameters, path):
    parameters.check()
    record = {item.name: _encode(getattr(parameters, item.name)) for item in fields(parameters)}
    Path(path).write_text(json.dumps(record))


def load(path):
    try:
        record = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ParameterError(f"cannot read {path}: {error}") from None
    names = {item.name for item in fields(LaneParameters)}
    if set(record) != names:
        raise ParameterError(f"{path} has fields {sorted(set(record) ^ names)} wrong")
    values = {name: _decode(value) for name, value in record.items()}
    values["corner"] = record["corner"]
    values["notes"] = record["notes"]
    for name in ("aperture_ps", "prop_early_fraction", "prop_late_fraction", "loop_latency_ui", "temperature_c"):
        values[name] = float(values[name])
    return LaneParameters(**values).check()
