"""Device stress over a transient: HBT collector-emitter and lv terminal voltages."""
from dataclasses import dataclass
from itertools import combinations

import numpy as np


class StressError(Exception):
    pass


@dataclass
class Stress:
    vce_max_v: float
    vce_device: str
    lv_max_v: float
    lv_device: str


def _voltage(waves, node, length):
    if node == "0":
        return np.zeros(length)
    try:
        return np.asarray(waves[node], dtype=float)
    except KeyError:
        raise StressError(f"no waveform for node {node}") from None


def stress(devices, waves):
    """Largest npn13G2 Vce and largest lv terminal-pair voltage over every sample.

    waves maps node names (as in the flattened devices) to voltage arrays of
    one length. A device whose node has no waveform fails the measurement.
    """
    if not waves:
        raise StressError("no waveforms")
    length = len(next(iter(waves.values())))
    if length == 0:
        raise StressError("empty waveforms")
    hbts = [device for device in devices if device.model == "npn13g2"]
    lvs = [device for device in devices if device.model.startswith("sg13_lv_")]
    if not hbts or not lvs:
        raise StressError(f"{len(hbts)} HBTs and {len(lvs)} lv devices found; both kinds are expected")

    vce_max, vce_device = -np.inf, ""
    for device in hbts:
        collector, _, emitter, _ = (_voltage(waves, node, length) for node in device.nodes)
        value = float(np.max(collector - emitter))
        if value > vce_max:
            vce_max, vce_device = value, device.path

    lv_max, lv_device = -np.inf, ""
    for device in lvs:
        terminals = [_voltage(waves, node, length) for node in device.nodes]
        for first, second in combinations(terminals, 2):
            value = float(np.max(np.abs(first - second)))
            if value > lv_max:
                lv_max, lv_device = value, device.path
    return Stress(vce_max, vce_device, lv_max, lv_device)
