import numpy as np
import pytest

from measure.netlist import NetlistError, top_devices
from measure.stress import StressError, device_figures, ranked, stress

CELLS = """
.subckt pair inp inn outp outn tail vcc vss
xq1 outp inp tail vss npn13G2 Nx=1
xq2 outn inn tail vss npn13G2 Nx=1
xr1 vcc outp vss rppd w=1u l=2u
.ends pair
.subckt sink tail bias vss
xm1 tail bias vss vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends sink
.subckt stage inp inn outp outn bias vcc vss
xpair inp inn outp outn mid vcc vss pair
xsink mid bias vss sink
.ends stage
"""


def devices():
    return top_devices(CELLS, ["xdut a b c d bias vcc 0 stage"])


def test_flatten_names_nodes_as_ngspice():
    found = {device.path: device for device in devices()}
    assert found["xdut.xpair.xq1"].nodes == ["c", "a", "xdut.mid", "0"]
    assert found["xdut.xsink.xm1"].nodes == ["xdut.mid", "bias", "0", "0"]


def waves(collector_p=2.4, collector_n=2.2, mid=0.8, bias=0.6, base_p=1.6, base_n=1.6):
    samples = 5
    return {
        "a": np.array([1.6, 1.6, 1.6, base_p, 1.6]), "b": np.array([1.6, 1.6, 1.6, 1.6, base_n]),
        "c": np.array([2.0, collector_p, 2.0, 2.0, 2.0]),
        "d": np.array([2.0, 2.0, collector_n, 2.0, 2.0]),
        "xdut.mid": np.full(samples, mid), "bias": np.full(samples, bias),
        "vcc": np.full(samples, 2.5),
    }


def test_worst_vce_either_side():
    first = stress(devices(), waves(2.4, 2.2))
    assert first.vce_max_v == pytest.approx(1.6)
    assert first.vce_device == "xdut.xpair.xq1"
    second = stress(devices(), waves(2.2, 2.4))
    assert second.vce_max_v == pytest.approx(1.6)
    assert second.vce_device == "xdut.xpair.xq2"


def test_lv_pair_includes_bulk_and_sign():
    result = stress(devices(), waves(mid=1.4, bias=0.6))
    assert result.lv_max_v == pytest.approx(1.4)
    result = stress(devices(), waves(mid=0.2, bias=1.1))
    assert result.lv_max_v == pytest.approx(1.1)


def test_missing_node_fails():
    partial = waves()
    del partial["xdut.mid"]
    with pytest.raises(StressError, match="xdut.mid"):
        stress(devices(), partial)


def test_empty_waves_fail():
    with pytest.raises(StressError):
        stress(devices(), {})


def test_unknown_model_fails():
    with pytest.raises(NetlistError):
        top_devices(CELLS, ["xdut a b c d bias vcc 0 nosuchcell"])


def test_forward_vbc_known_answer_either_side():
    # Bases at 1.6 V under collectors at 2.0 V are 0.4 V reverse. A base lifted
    # to 2.25 V is 0.25 V forward, and the other device stays reverse.
    first = stress(devices(), waves(base_p=2.25, base_n=1.9))
    assert first.vbc_max_v == pytest.approx(0.25)
    assert first.vbc_device == "xdut.xpair.xq1"
    second = stress(devices(), waves(base_p=1.9, base_n=2.25))
    assert second.vbc_max_v == pytest.approx(0.25)
    assert second.vbc_device == "xdut.xpair.xq2"


def test_reverse_vbc_stays_negative():
    # Collectors at least 0.4 V above their bases: a swapped sign would read +0.8.
    result = stress(devices(), waves())
    assert result.vbc_max_v == pytest.approx(-0.4)


def test_ranked_lists_worst_first():
    vce, lv, vbc = device_figures(devices(), waves(base_p=2.1, base_n=2.3))
    assert [figure.device for figure in ranked(vbc, 2)] == ["xdut.xpair.xq2", "xdut.xpair.xq1"]
    assert ranked(vbc, 1)[0].value == pytest.approx(0.3)
    assert len(lv) == 1 and len(vce) == 2


def test_nan_waveform_fails():
    garbled = waves()
    garbled["c"][3] = np.nan
    with pytest.raises(StressError, match="not finite"):
        stress(devices(), garbled)


def test_short_waveform_fails():
    garbled = waves()
    garbled["xdut.mid"] = garbled["xdut.mid"][:3]
    with pytest.raises(StressError, match="xdut.mid"):
        stress(devices(), garbled)
