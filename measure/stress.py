"""Device stress over a transient: HBT collector-emitter and base-collector, lv terminal voltages."""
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
    vbc_max_v: float
    vbc_device: str


@dataclass
class Figure:
    device: str
    value: float


def _voltage(waves, node, length):
    if node == "0":
        return np.zeros(length)
    try:
        wave = np.asarray(waves[node], dtype=float)
    except KeyError:
        raise StressError(f"no waveform for node {node}") from None
    if wave.shape != (length,):
        raise StressError(f"waveform of {node} has {wave.size} samples, expected {length}")
    if not np.all(np.isfinite(wave)):
        raise StressError(f"waveform of {node} holds a value that is not finite")
    return wave


def _length(waves):
    if not waves:
        raise StressError("no waveforms")
    length = len(next(iter(waves.values())))
    if length == 0:
        raise StressError("empty waveforms")
    return length


def _kinds(devices):
    hbts = [device for device in devices if device.model == "npn13g2"]
    lvs = [device for device in devices if device.model.startswith("sg13_lv_")]
    if not hbts or not lvs:
        raise StressError(f"{len(hbts)} HBTs and {len(lvs)} lv devices found; both kinds are expected")
    return hbts, lvs


def device_figures(devices, waves):
    """Each device's own worst value, as three lists: Vce and forward Vbc of every
    npn13G2, and the largest terminal pair of every sg13_lv device.

    waves maps node names (as in the flattened devices) to voltage arrays of one
    length. A device whose node has no waveform, or a waveform that is short or
    not finite, fails the measurement.
    """
    length = _length(waves)
    hbts, lvs = _kinds(devices)

    vce, vbc = [], []
    for device in hbts:
        collector, base, emitter, _ = (_voltage(waves, node, length) for node in device.nodes)
        vce.append(Figure(device.path, float(np.max(collector - emitter))))
        vbc.append(Figure(device.path, float(np.max(base - collector))))

    lv = []
    for device in lvs:
        terminals = [_voltage(waves, node, length) for node in device.nodes]
        worst = max(float(np.max(np.abs(first - second))) for first, second in combinations(terminals, 2))
        lv.append(Figure(device.path, worst))
    return vce, lv, vbc


def worst(figures):
    """The largest figure; the first device listed wins a tie."""
    best = figures[0]
    for figure in figures[1:]:
        if figure.value > best.value:
            best = figure
    return best


def ranked(figures, count):
    return sorted(figures, key=lambda figure: figure.value, reverse=True)[:count]


def stress(devices, waves):
    """Largest npn13G2 Vce, largest lv terminal-pair voltage and largest forward
    base-collector bias (base above collector) over every sample."""
    vce, lv, vbc = device_figures(devices, waves)
    vce_worst, lv_worst, vbc_worst = worst(vce), worst(lv), worst(vbc)
    return Stress(vce_worst.value, vce_worst.device, lv_worst.value, lv_worst.device,
                  vbc_worst.value, vbc_worst.device)
