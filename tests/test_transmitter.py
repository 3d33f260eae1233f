import subprocess

import numpy as np
import pytest

from model import transmitter as tx
from measure.spice_raw import read_raw


def windows(bits, width):
    return {tuple(bits[index:index + width]) for index in range(len(bits) - width + 1)}


def test_prbs7_period_and_balance():
    bits = tx.prbs7(3 * 127)
    assert np.array_equal(bits[:127], bits[127:254])
    assert bits[:127].sum() == 64
    assert len(windows(np.concatenate([bits[:127], bits[:6]]), 7)) == 127
    assert not any(np.array_equal(bits[:127], np.roll(bits[:127], shift)) for shift in range(1, 127))


@pytest.mark.parametrize("order, taps", [(7, (7, 6)), (31, (31, 28))])
def test_recurrence_holds(order, taps):
    bits = tx.prbs(order, 5000, seed=0x55 if order == 7 else 0x12345678)
    long_tap, short_tap = taps
    assert np.array_equal(bits[long_tap:], bits[:-long_tap] ^ bits[long_tap - short_tap:-short_tap])


def test_seed_sets_the_first_bits():
    bits = tx.prbs31(100, seed=0b101)
    assert list(bits[:4]) == [1, 0, 1, 0]
    assert np.array_equal(tx.prbs31(2000, seed=99), tx.prbs31(2000, seed=99))
    assert not np.array_equal(tx.prbs31(2000, seed=99), tx.prbs31(2000, seed=98))
    assert abs(tx.prbs31(20000).mean() - 0.5) < 0.02


@pytest.mark.parametrize("order, seed", [(7, 0), (7, 128), (31, 0), (9, 1)])
def test_bad_seed_or_order_fails(order, seed):
    with pytest.raises(ValueError):
        tx.prbs(order, 10, seed)


def crossings(time, voltage):
    index = np.nonzero(np.sign(voltage[:-1]) != np.sign(voltage[1:]))[0]
    return time[index] - voltage[index] * (time[index + 1] - time[index]) / (voltage[index + 1] - voltage[index])


def test_nrz_levels_edges_and_common_mode():
    wave = tx.nrz(tx.prbs7(254), jitter_rms=0.0)
    assert np.allclose((wave.positive + wave.negative) / 2, 1.4)
    assert set(np.round(wave.positive, 9)) == {1.0, 1.8}
    assert np.ptp(wave.matched_differential()) == pytest.approx(0.8)
    ramps = np.diff(wave.time)[np.abs(np.diff(wave.positive)) > 0]
    assert np.allclose(ramps, 25e-12)
    edges = crossings(wave.time, wave.matched_differential())
    assert np.allclose(edges / 62.5e-12, np.round(edges / 62.5e-12), atol=1e-9)
    assert wave.stop_time == pytest.approx(254 * 62.5e-12)


def test_nrz_bits_read_back_at_bit_centres():
    bits = tx.prbs7(500, seed=3)
    wave = tx.nrz(bits, seed=5)
    centres = (np.arange(bits.size) + 0.5) * 62.5e-12
    decided = np.interp(centres, wave.time, wave.matched_differential()) > 0
    assert np.array_equal(decided, bits.astype(bool))


def test_jitter_is_seeded_and_sized():
    bits = np.tile([0, 1], 4000)
    first = tx.nrz(bits, seed=11)
    again = tx.nrz(bits, seed=11)
    other = tx.nrz(bits, seed=12)
    assert np.array_equal(first.time, again.time)
    assert not np.array_equal(first.time, other.time)
    edges = crossings(first.time, first.matched_differential())
    error = edges - np.round(edges / 62.5e-12) * 62.5e-12
    assert np.std(error) == pytest.approx(0.6e-12, rel=0.05)
    assert abs(np.mean(error)) < 0.05e-12


def test_bad_bits_fail():
    with pytest.raises(ValueError):
        tx.nrz([1])
    with pytest.raises(ValueError):
        tx.nrz([0, 2, 1])
    with pytest.raises(ValueError):
        tx.transmitter(100, pattern="prbs15")


def test_snippet_drives_matched_load_in_ngspice(tmp_path):
    wave = tx.transmitter(64, jitter_seed=7)
    tx.write_spice(tmp_path / "tx.sp", wave)
    deck = tmp_path / "load.sp"
    deck.write_text(f"""transmitter into a matched load
.include {tmp_path / 'tx.sp'}
vcm cm 0 1.4
rloadp txp cm 50
rloadn txn cm 50
.control
set num_threads=1
tran 1p {wave.stop_time} 0 1p
write {tmp_path / 'load.raw'} v(txp) v(txn)
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    plot = read_raw(tmp_path / "load.raw")
    time = plot["time"].real
    differential = (plot["v(txp)"] - plot["v(txn)"]).real
    centres = (np.arange(wave.bits.size) + 0.5) * wave.ui
    sampled = np.interp(centres, time, differential)
    assert np.allclose(np.abs(sampled), 0.4, atol=0.005)
    assert np.array_equal(sampled > 0, wave.bits.astype(bool))
    common = (plot["v(txp)"] + plot["v(txn)"]).real / 2
    assert np.allclose(common, 1.4, atol=1e-6)
