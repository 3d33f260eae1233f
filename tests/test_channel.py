import re
import subprocess

import numpy as np
import pytest

from model import channel
from measure.spice_raw import read_raw

NAMES = ["package", "board"]


def run_ngspice(folder, name, body, analysis):
    deck = folder / f"{name}.sp"
    raw = folder / f"{name}.raw"
    deck.write_text(f"""channel {name} check
.include {channel.spice_path(name)}
{body}
xchannel inp inn outp outn channel_{name}
rloadp outp 0 50
rloadn outn 0 50
.control
set num_threads=1
{analysis}
write {raw} v(outp) v(outn)
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return read_raw(raw)


@pytest.mark.parametrize("name, loss", [("package", 4.0), ("board", 15.0)])
def test_loss_at_8ghz(name, loss):
    assert abs(channel.channel(name).loss_db(8e9)[0] - loss) < 0.3


@pytest.mark.parametrize("name", NAMES)
def test_loss_follows_skin_and_dielectric_shape(name):
    model = channel.channel(name)
    freq = np.array([1e9, 2e9, 4e9, 12e9, 16e9, 20e9])
    target = channel.target_loss_db(channel.TARGETS[name], freq)
    assert np.all(np.abs(model.loss_db(freq) - target) < 0.1 * target + 0.3)
    assert np.all(np.diff(model.loss_db(np.linspace(0.1e9, 20e9, 200))) > 0)


def tokens(text):
    return re.findall(r"\S+", text)


def number(token):
    try:
        return float(token)
    except ValueError:
        return None


@pytest.mark.parametrize("name", NAMES)
def test_committed_file_is_current(name):
    """Same words, and numbers equal to 1e-6, since the last printed digit moves between numpy releases."""
    committed = tokens(channel.spice_path(name).read_text())
    generated = tokens(channel.spice_text(channel.channel(name)))
    assert len(committed) == len(generated)
    for old, new in zip(committed, generated):
        if number(old) is None or number(new) is None:
            assert old == new
        else:
            assert number(old) == pytest.approx(number(new), rel=1e-6, abs=1e-30)


@pytest.mark.parametrize("name", NAMES)
def test_spice_ac_matches_python(name, tmp_path):
    body = "vsp sp 0 dc 0 ac 1\nvsn sn 0 dc 0 ac 1 180\nrsp sp inp 50\nrsn sn inn 50"
    plot = run_ngspice(tmp_path, name, body, "ac dec 40 10meg 20g")
    freq = plot["frequency"].real
    spice = plot["v(outp)"] - plot["v(outn)"]
    python = channel.s21(name, freq)
    assert np.max(np.abs(spice - python)) < 1e-3
    assert abs(20 * np.log10(abs(np.interp(8e9, freq, np.abs(spice)))) + channel.TARGETS[name].loss_db) < 0.3


@pytest.mark.parametrize("name", NAMES)
def test_spice_pulse_matches_fft(name, tmp_path):
    ui, edge = 62.5e-12, 25e-12
    points = f"0 0 {edge} 2 {ui} 2 {ui + edge} 0"
    negative = f"0 0 {edge} -2 {ui} -2 {ui + edge} 0"
    body = f"vsp sp 0 pwl({points})\nvsn sn 0 pwl({negative})\nrsp sp inp 50\nrsn sn inn 50"
    stop = channel.TARGETS[name].delay + 1.5e-9
    plot = run_ngspice(tmp_path, name, body, f"tran 0.5p {stop} 0 0.5p")
    time = plot["time"].real
    spice = (plot["v(outp)"] - plot["v(outn)"]).real / 2

    fft_time, fft_voltage = channel.pulse_response(name, ui=ui, edge=edge)
    python = np.interp(time, fft_time, fft_voltage)
    peak = python.max()
    assert peak > 0.05
    assert np.max(np.abs(spice - python)) < 0.03 * peak
    assert abs(time[np.argmax(spice)] - time[np.argmax(python)]) < 2e-12


def test_board_pulse_is_lower_and_later_than_package():
    package_time, package = channel.pulse_response("package")
    board_time, board = channel.pulse_response("board")
    assert board.max() < 0.6 * package.max()
    assert board_time[np.argmax(board)] > package_time[np.argmax(package)] + 1e-9


def test_pulse_area_is_dc_gain():
    time, voltage = channel.pulse_response("board", ui=62.5e-12)
    dc = abs(channel.s21("board", [0.0])[0])
    assert voltage.sum() * (time[1] - time[0]) == pytest.approx(62.5e-12 * dc, rel=1e-3)


def test_unknown_channel_fails():
    with pytest.raises(KeyError):
        channel.channel("backplane")
