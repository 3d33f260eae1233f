import shutil
import subprocess

import numpy as np
import pytest

from measure.spice_raw import RawError, read_raw, read_raw_plots

DECK = """rc low-pass for the raw reader
v1 in 0 dc 0 pulse(0 1 0 1p 1p 10u 20u) ac 1
r1 in out 1k
c1 out 0 1n
.control
set num_threads=1
{format}
ac lin 11 0 1meg
tran 10n 8u
write {name} v(out) v(in)
.endc
.end
"""


def run_deck(tmp_path, kind):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    name = f"rc_{kind}.raw"
    deck = tmp_path / f"rc_{kind}.sp"
    deck.write_text(DECK.format(format="set filetype=ascii" if kind == "ascii" else "", name=name))
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, check=True, capture_output=True)
    return tmp_path / name


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_rc_values(tmp_path, kind):
    path = run_deck(tmp_path, kind)
    plot = read_raw(path)
    assert "tran" in plot.name.lower()
    time, out = plot["time"], plot["v(out)"]
    assert out[-1] == pytest.approx(1.0, abs=1e-3)
    tau = float(np.interp(1 - np.exp(-1), out, time))
    assert tau == pytest.approx(1e-6, rel=0.02)


def test_complex_plot(tmp_path):
    path = run_deck(tmp_path, "binary")
    plots = read_raw_plots(path)
    assert len(plots) == 1
    # write keeps only the current plot, so run an ac-only deck too
    deck = tmp_path / "ac.sp"
    deck.write_text(DECK.format(format="", name="ac.raw").replace("tran 10n 8u\n", ""))
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, check=True, capture_output=True)
    plot = read_raw(tmp_path / "ac.raw")
    assert plot.complex
    freq = plot["frequency"].real
    out = plot["v(out)"]
    index = int(np.argmin(abs(freq - 159154.9)))
    corner = 1 / (2 * np.pi * 1e3 * 1e-9)
    expected = abs(1 / (1 + 1j * freq[index] / corner))
    assert abs(out[index]) == pytest.approx(expected, rel=1e-3)


def test_missing_file_fails(tmp_path):
    with pytest.raises(RawError, match="no such"):
        read_raw(tmp_path / "absent.raw")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawError, match="empty"):
        read_raw(path)


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_truncated_file_fails(tmp_path, kind):
    path = run_deck(tmp_path, kind)
    data = path.read_bytes()
    path.write_bytes(data[: len(data) * 2 // 3])
    with pytest.raises(RawError):
        read_raw(path)


def test_garbled_header_fails(tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 3\nBinary:\n" + b"\0" * 48)
    with pytest.raises(RawError):
        read_raw(path)


def test_unknown_vector_fails(tmp_path):
    plot = read_raw(run_deck(tmp_path, "binary"))
    with pytest.raises(RawError, match="no vector"):
        plot["v(nowhere)"]
