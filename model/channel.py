"""RLGC ladder models of the package route and the board trace, and their SPICE writer."""
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares, nnls

REFERENCE_IMPEDANCE = 50.0
FIT_FREQUENCY = 8e9
ROOT = Path(__file__).resolve().parents[1]

# Branch corners for the skin and dielectric approximations. They reach well
# past 20 GHz so that the fitted sqrt(f) and f shapes hold over the whole plot.
SKIN_CORNERS = (0.05e9, 0.3e9, 1.6e9, 8e9, 40e9, 200e9)
DIELECTRIC_CORNERS = (0.3e9, 2e9, 12e9, 70e9)
SHAPE_BAND = (0.05e9, 40e9)


@dataclass(frozen=True)
class ChannelTarget:
    name: str
    loss_db: float
    skin_share: float
    delay: float
    sections: int
    section_delay: float
    dc_resistance: float


# Loss is differential insertion loss at 8 GHz between matched ports, and skin_share is
# the part of it carried by the conductor. Each ladder holds only sections * section_delay
# of the delay, so its lumped sections stay accurate past 20 GHz, and an ideal T line adds
# the rest. Packing the loss into a short ladder costs some return loss (16 dB at worst).
TARGETS = {
    "package": ChannelTarget("package", 4.0, 0.7, 150e-12, 10, 4e-12, 0.5),
    "board": ChannelTarget("board", 15.0, 0.45, 1.5e-9, 20, 5e-12, 3.0),
}


@dataclass(frozen=True)
class Channel:
    """One single-ended line of an uncoupled differential pair, per ladder section."""
    name: str
    sections: int
    series_resistance: float
    series_inductance: float
    shunt_capacitance: float
    skin_branches: tuple
    dielectric_branches: tuple
    line_delay: float
    z0: float = REFERENCE_IMPEDANCE

    @property
    def subckt(self):
        return f"channel_{self.name}"

    def series_impedance(self, freq):
        omega = 2j * np.pi * np.asarray(freq, dtype=float)
        impedance = self.series_resistance + omega * self.series_inductance
        for resistance, inductance in self.skin_branches:
            impedance = impedance + resistance * omega * inductance / (resistance + omega * inductance)
        return impedance

    def shunt_admittance(self, freq):
        omega = 2j * np.pi * np.asarray(freq, dtype=float)
        admittance = omega * self.shunt_capacitance
        for resistance, capacitance in self.dielectric_branches:
            admittance = admittance + omega * capacitance / (1 + omega * resistance * capacitance)
        return admittance

    def abcd(self, freq, delay=True):
        """ABCD matrices, shape (len(freq), 2, 2), of one line: pi ladder, then the T line."""
        freq = np.atleast_1d(np.asarray(freq, dtype=float))
        impedance = self.series_impedance(freq)
        admittance = self.shunt_admittance(freq)
        ones = np.ones_like(impedance)
        zeros = np.zeros_like(impedance)
        series = np.stack([np.stack([ones, impedance], -1), np.stack([zeros, ones], -1)], -2)
        shunt = np.stack([np.stack([ones, zeros], -1), np.stack([admittance, ones], -1)], -2)
        half_shunt = np.stack([np.stack([ones, zeros], -1), np.stack([admittance / 2, ones], -1)], -2)

        section = series @ shunt
        total = half_shunt
        for _ in range(self.sections - 1):
            total = total @ section
        total = total @ series @ half_shunt

        if delay:
            theta = 2 * np.pi * freq * self.line_delay
            line = np.stack([
                np.stack([np.cos(theta), 1j * self.z0 * np.sin(theta)], -1),
                np.stack([1j * np.sin(theta) / self.z0, np.cos(theta)], -1)], -2)
            total = total @ line
        return total

    def s21(self, freq, delay=True):
        """Differential S21 between matched ports (equal to each line's own S21)."""
        matrix = self.abcd(freq, delay)
        a, b, c, d = matrix[:, 0, 0], matrix[:, 0, 1], matrix[:, 1, 0], matrix[:, 1, 1]
        return 2 / (a + b / self.z0 + c * self.z0 + d)

    def s11(self, freq):
        matrix = self.abcd(freq, delay=False)
        a, b, c, d = matrix[:, 0, 0], matrix[:, 0, 1], matrix[:, 1, 0], matrix[:, 1, 1]
        return (a + b / self.z0 - c * self.z0 - d) / (a + b / self.z0 + c * self.z0 + d)

    def loss_db(self, freq):
        return -20 * np.log10(np.abs(self.s21(freq, delay=False)))

    def spice(self):
        return spice_text(self)


def _corner_response(freq, corners):
    """Columns (j f/fc) / (1 + j f/fc), one for each corner."""
    ratio = 1j * np.asarray(freq)[:, None] / np.asarray(corners)[None, :]
    return ratio / (1 + ratio)


@lru_cache(maxsize=None)
def _branch_shapes():
    """Branch weights for unit skin resistance and unit dielectric conductance at 8 GHz."""
    freq = np.geomspace(*SHAPE_BAND, 200)
    normalized = freq / FIT_FREQUENCY

    # Skin: R and internal reactance both rise as sqrt(f)
    columns = _corner_response(freq, SKIN_CORNERS)
    target = (1 + 1j) * np.sqrt(normalized) / np.sqrt(2)
    skin, _ = nnls(np.vstack([columns.real, columns.imag]), np.concatenate([target.real, target.imag]))
    skin = skin / (_corner_response([FIT_FREQUENCY], SKIN_CORNERS).real @ skin)[0]

    # Dielectric: conductance rises as f, only the real part is fitted
    columns = _corner_response(freq, DIELECTRIC_CORNERS)
    dielectric, _ = nnls(columns.real / normalized[:, None], np.ones_like(freq))
    dielectric = dielectric / (_corner_response([FIT_FREQUENCY], DIELECTRIC_CORNERS).real @ dielectric)[0]
    return skin, dielectric


def _build(target, skin_resistance, dielectric_conductance):
    skin_shape, dielectric_shape = _branch_shapes()
    count = target.sections
    skin = tuple(
        (weight * skin_resistance / count, weight * skin_resistance / count / (2 * np.pi * corner))
        for weight, corner in zip(skin_shape, SKIN_CORNERS) if weight > 0)
    dielectric = tuple(
        (count / (weight * dielectric_conductance),
         weight * dielectric_conductance / count / (2 * np.pi * corner))
        for weight, corner in zip(dielectric_shape, DIELECTRIC_CORNERS) if weight > 0)
    return Channel(
        name=target.name,
        sections=count,
        series_resistance=target.dc_resistance / count,
        series_inductance=REFERENCE_IMPEDANCE * target.section_delay,
        shunt_capacitance=target.section_delay / REFERENCE_IMPEDANCE,
        skin_branches=skin,
        dielectric_branches=dielectric,
        line_delay=target.delay - count * target.section_delay,
    )


def target_loss_db(target, freq):
    """Loss shape a*sqrt(f) + b*f through the target loss at 8 GHz."""
    normalized = np.asarray(freq, dtype=float) / FIT_FREQUENCY
    return target.loss_db * (target.skin_share * np.sqrt(normalized) + (1 - target.skin_share) * normalized)


def fit(target):
    """Scale the skin and dielectric branches of the ladder to the target loss."""
    if target.section_delay * target.sections >= target.delay:
        raise ValueError(f"{target.name}: ladder delay exceeds the channel delay")
    alpha = target.loss_db / (20 / np.log(10))
    start = np.log([2 * REFERENCE_IMPEDANCE * alpha * target.skin_share,
                    2 * alpha * (1 - target.skin_share) / REFERENCE_IMPEDANCE])
    freq = np.array([1e9, 2e9, 4e9, 6e9, 10e9, 12e9, 16e9])
    weights = np.ones(freq.size + 1)
    weights[-1] = 20.0
    freq = np.append(freq, FIT_FREQUENCY)

    def residual(scales):
        channel = _build(target, *np.exp(scales))
        return weights * (channel.loss_db(freq) - target_loss_db(target, freq))

    result = least_squares(residual, start, xtol=1e-12, ftol=1e-12)
    channel = _build(target, *np.exp(result.x))
    error = channel.loss_db(FIT_FREQUENCY)[0] - target.loss_db
    if abs(error) > 0.05:
        raise RuntimeError(f"{target.name}: fit misses the 8 GHz loss by {error:.3f} dB")
    return channel


@lru_cache(maxsize=None)
def channel(name):
    try:
        target = TARGETS[name]
    except KeyError:
        raise KeyError(f"no channel {name!r}; have {sorted(TARGETS)}") from None
    return fit(target)


def _resolve(which):
    return channel(which) if isinstance(which, str) else which


def s21(which, freq, delay=True):
    """Differential S21 of a channel (name or Channel) at freq in Hz."""
    return _resolve(which).s21(freq, delay)


def pulse_response(which, ui=62.5e-12, edge=25e-12, dt=0.5e-12, duration=20e-9, delay=True):
    """Load voltage for a 1 V incident pulse one UI wide between matched ports.

    The pulse has linear edges of `edge` from 0 to 100 % and starts rising at t = 0,
    so its 50 % points are at edge/2 and edge/2 + ui. Returns (time, voltage).
    """
    count = int(round(duration / dt))
    if count < 16:
        raise ValueError("duration too short for the time step")
    freq = np.fft.rfftfreq(count, dt)
    pulse = ui * np.sinc(freq * ui) * np.sinc(freq * edge) * np.exp(-1j * np.pi * freq * (ui + edge))
    spectrum = _resolve(which).s21(freq, delay) * pulse
    voltage = np.fft.irfft(spectrum / dt, n=count)
    return np.arange(count) * dt, voltage


def _value(number):
    return f"{number:.6e}"


def _line_lines(channel, port_in, port_out, tag):
    lines = []
    count = channel.sections

    def node(index):
        return port_in if index == 0 else f"{tag}{index}"

    def shunt(index, scale):
        name = f"{tag}{index}"
        at = node(index)
        lines.append(f"c{name} {at} 0 {_value(channel.shunt_capacitance * scale)}")
        for branch, (resistance, capacitance) in enumerate(channel.dielectric_branches):
            inner = f"{tag}{index}g{branch}"
            lines.append(f"rg{name}_{branch} {at} {inner} {_value(resistance / scale)}")
            lines.append(f"cg{name}_{branch} {inner} 0 {_value(capacitance * scale)}")

    shunt(0, 0.5)
    for index in range(1, count + 1):
        start = node(index - 1)
        steps = [f"{tag}{index}s{step}" for step in range(len(channel.skin_branches) + 1)]
        lines.append(f"r{tag}{index} {start} {steps[0]} {_value(channel.series_resistance)}")
        lines.append(f"l{tag}{index} {steps[0]} {steps[1] if len(steps) > 1 else node(index)} "
                     f"{_value(channel.series_inductance)}")
        ends = steps[1:] + [node(index)]
        for branch, (resistance, inductance) in enumerate(channel.skin_branches):
            lines.append(f"rk{tag}{index}_{branch} {ends[branch]} {ends[branch + 1]} {_value(resistance)}")
            lines.append(f"lk{tag}{index}_{branch} {ends[branch]} {ends[branch + 1]} {_value(inductance)}")
        shunt(index, 0.5 if index == count else 1.0)
    lines.append(f"t{tag} {node(count)} 0 {port_out} 0 z0={channel.z0:g} td={_value(channel.line_delay)} rel=10")
    return lines


def spice_text(channel):
    lines = [
        "* Generated by model/channel.py (python3 -m model.channel), must not be edited",
        f".subckt {channel.subckt} inp inn outp outn",
    ]
    for port_in, port_out, tag in (("inp", "outp", "p"), ("inn", "outn", "n")):
        lines.append("")
        lines.append(f"* line {port_in} to {port_out}")
        lines.extend(_line_lines(channel, port_in, port_out, tag))
    lines.append("")
    lines.append(f".ends {channel.subckt}")
    return "\n".join(lines) + "\n"


def spice_path(name):
    return ROOT / "spice" / "channel" / f"{name}.sp"


def write_spice(which, path=None):
    model = _resolve(which)
    path = Path(path) if path else spice_path(model.name)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(spice_text(model))
    return path


def main():
    for name in TARGETS:
        model = channel(name)
        path = write_spice(model)
        loss = model.loss_db([4e9, 8e9, 16e9])
        print(f"{path.relative_to(ROOT)}: {loss[0]:.2f} / {loss[1]:.2f} / {loss[2]:.2f} dB "
              f"at 4 / 8 / 16 GHz, T line {model.line_delay * 1e12:.1f} ps")


if __name__ == "__main__":
    main()
