import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import lane_run  # noqa: E402
from lane_run import LaneError  # noqa: E402

CLEAN = """Circuit: cavpeak-rx lane over the board channel
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Note: True gmin stepping completed
OSDI(debug) n.xlane.xbias.xr1a1.nr1: WARNING: V(i2,c) voltage is greater than specified by vmax
No. of Data Rows : 1201
"""


def test_clean_log_passes():
    lane_run.check_log(CLEAN, 0, "lane")


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 9e-14, timestep = 1.25e-24: trouble with xlane.xq1",
    "tran simulation(s) aborted",
    "Error: The operating point could not be simulated successfully.",
    "Error during 'write': no writable vector found.",
    "Warning: source stepping failed\nError: Transient op failed, timestep too small",
    "Error: no such vector v(xlane.samplep)",
])
def test_failure_lines_fail(line):
    with pytest.raises(LaneError):
        lane_run.check_log(CLEAN + line + "\n", 0, "lane")


def test_nonzero_exit_fails_with_a_clean_log():
    with pytest.raises(LaneError, match="exited with 1"):
        lane_run.check_log(CLEAN, 1, "lane")


def test_codes_are_sign_and_magnitude():
    lines = lane_run.bit_sources("offi", -1, 5, signed=True)
    assert lines[0] == "voffi0 offi0 0 dc {vdd}"
    assert all(line.endswith(" 0") for line in lines[1:5])
    assert lines[5] == "voffisign offisign 0 dc {vdd}"
    positive = lane_run.bit_sources("offi", 20, 5, signed=True)
    assert [line.endswith("{vdd}") for line in positive] == [False, False, True, False, True, False]


def test_code_out_of_range_fails():
    with pytest.raises(LaneError):
        lane_run.bit_sources("band", 32, 5)
    with pytest.raises(LaneError):
        lane_run.bit_sources("band", -1, 5)
    with pytest.raises(LaneError):
        lane_run.bit_sources("offi", -32, 5, signed=True)


def test_unknown_channel_fails(tmp_path):
    with pytest.raises(LaneError):
        lane_run.deck("h", "n", "nokit", tmp_path / "tx.sp", {"ctle": 0, "offset_i": 0, "offset_ib": 0,
                                                            "band": 0, "fine": 0, "range": 0}, [])


def fake_ngspice(folder, monkeypatch, body):
    script = folder / "bin" / "ngspice"
    script.parent.mkdir()
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{script.parent}:{os.environ['PATH']}")


def test_missing_raw_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "exit 0")
    with pytest.raises(LaneError, match="no raw file"):
        lane_run.ngspice(tmp_path, "lane", "* empty\n.end\n")


def test_exit_status_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "exit 3")
    with pytest.raises(LaneError, match="exited with 3"):
        lane_run.ngspice(tmp_path, "lane", "* empty\n.end\n")


def test_cpu_seconds_are_kept_by_run(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "exit 0")
    with pytest.raises(LaneError):
        lane_run.ngspice(tmp_path, "timed", "* empty\n.end\n")
    assert 0 <= lane_run.CPU_SECONDS["timed"] < 5


def test_long_run_step_is_finer_only_at_ff_cold():
    assert lane_run.long_run_max_step("ff_cold") == "2.5p"
    assert lane_run.long_run_max_step("tt") == lane_run.MAX_STEP == "3p"
    assert lane_run.long_run_max_step("ss_hot") == "3p"


def rc_deck(header, netlist, channel, transmitter_file, codes, control, extra=()):
    return "\n".join(["rc stand-in for the lane", "v1 a 0 pulse(0 1 0 10p 10p 1n 2n)",
                      "r1 a b 1k", "c1 b 0 10f",
                      ".control", "set num_threads=1", *control, ".endc", ".end"]) + "\n"


def test_stop_time_that_is_not_round_is_reached(tmp_path, monkeypatch):
    monkeypatch.setattr(lane_run, "deck", rc_deck)
    monkeypatch.setattr(lane_run, "RING_KICK", "")
    # six digits would write 3.21234e-09, 1.5 ppm short of this stop
    stop = 3.2123449e-9
    assert float(f"{stop:.6g}") < stop * (1 - 1e-6)
    plot = lane_run.transient(tmp_path, "h", "n", "board", "tx", {}, stop, ["v(b)"], max_step="10p",
                              options="method=trap")
    assert plot["time"].real[-1] == pytest.approx(stop, rel=1e-12)
    assert f"tran 10p {stop!r} 0.0 10p uic" in (tmp_path / "lane.sp").read_text()


def test_run_short_of_its_stop_fails():
    stop = 3.2123456789012345e-9
    lane_run.check_end([0.0, stop], stop, "lane")
    with pytest.raises(LaneError, match="stopped at"):
        lane_run.check_end([0.0, stop * (1 - 2e-6)], stop, "lane")
    with pytest.raises(LaneError, match="stopped at"):
        lane_run.check_end([], stop, "lane")
