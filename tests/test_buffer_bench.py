import pytest

from benches.buffer import (BUFFER, CORE, BenchError, deck, measures_enhancement, network, nodeset, operating_point,
                            reference_core, sweep_command)

STAGES = """
.subckt buffer inp inn outp outn ib1 ib2 vcc vss
xcore inp inn midp midn outp outn col1p col1n load1p load1n col2p col2n load2p load2n ib1 ib2 vss buffer_core
xlb2p col2p outp ind_q6 l=1.2n
xls2p load2p vcc ind_q6 l=1.1n
xlb1p col1p midp ind_q6 l=0.7n
xls1p load1p vcc ind_q6 l=0.95n
.ends buffer
"""

CORE_TEXT = """
.subckt buffer_core inp inn midp midn outp outn col1p col1n load1p load1n col2p col2n load2p load2n ib1 ib2 vss
xcb21 col2p outp cap_cmim w=2u l=2u
xrl21 outp load2p vss rppd w=2u l=1.7u
xrl22 outn load2n vss rppd w=2u l=1.7u
xcb11 col1p midp cap_cmim w=1.6u l=1.6u
xrl11 midp load1p vss rppd w=2u l=1.4u
xrl12 midn load1n vss rppd w=2u l=1.4u
xrr1 refe1 vss vss rppd w=1u l=15u
.ends buffer_core
"""


def write(tmp_path, stages=STAGES, core=CORE_TEXT):
    (tmp_path / "buffer.sp").write_text(stages)
    (tmp_path / "buffer_core.sp").write_text(core)
    return tmp_path / "buffer.sp", tmp_path / "buffer_core.sp"


def test_network_reads_each_stage_by_its_own_name(tmp_path):
    first, second = network(*write(tmp_path))
    assert first == {"rlength": "1.4u", "cside": "1.6u", "bridge": "0.7n", "shunt": "0.95n"}
    assert second == {"rlength": "1.7u", "cside": "2u", "bridge": "1.2n", "shunt": "1.1n"}


def test_network_reads_the_lane_buffer():
    stages = network(BUFFER, CORE)
    assert len(stages) == 2
    assert all(value.endswith(("u", "n")) for stage in stages for value in stage.values())


def test_network_without_a_shunt_inductor_fails(tmp_path):
    with pytest.raises(BenchError):
        network(*write(tmp_path, stages=STAGES.replace("xls1p load1p vcc ind_q6 l=0.95n\n", "")))


def test_network_without_a_stage_load_fails(tmp_path):
    with pytest.raises(BenchError):
        network(*write(tmp_path, core=CORE_TEXT.replace("xrl21 outp load2p vss rppd w=2u l=1.7u\n", "")))


def test_reference_core_resizes_the_four_loads_only():
    text = reference_core("* cells\n.subckt other a b\nr1 a b 1\n.ends other\n" + CORE_TEXT)
    lines = text.splitlines()
    assert lines[0].startswith(".subckt buffer_core_reference inp inn")
    assert lines[-1].startswith(".ends")
    loads = [line for line in lines if "l={rref}" in line]
    assert sorted(line.split()[0] for line in loads) == ["xrl11", "xrl12", "xrl21", "xrl22"]
    assert "xrr1 refe1 vss vss rppd w=1u l=15u" in lines
    assert "xcb21 col2p outp cap_cmim w=2u l=2u" in lines
    assert "other" not in text


def test_reference_core_reads_an_extracted_netlist():
    extracted = """.subckt buffer_core inp inn midp midn outp outn col1p col1n load1p load1n col2p col2n
+ load2p load2n ib1 ib2 vss
X0 load1p midp vss rppd l=1.5e-06 w=2e-06
X1 midn load1n vss rppd
+ w=2e-06 l=1.5e-06
X2 outp load2p vss rppd w=2e-06 l=1.5e-06
X3 load2n outn vss rppd w=2e-06 l=1.5e-06
X4 refe1 vss vss rppd w=1e-06 l=1.5e-05
C0 midp vss 1.2f
.ends
"""
    text = reference_core(extracted)
    assert text.count("l={rref}") == 4
    assert "X4 refe1 vss vss rppd w=1e-06 l=1.5e-05" in text
    assert "load2p load2n ib1 ib2 vss" in text.splitlines()[0]


def test_reference_core_with_a_load_missing_fails():
    with pytest.raises(BenchError):
        reference_core(CORE_TEXT.replace("xrl12 midn load1n vss rppd w=2u l=1.4u\n", ""))


def test_reference_core_with_a_load_twice_fails():
    with pytest.raises(BenchError):
        reference_core(CORE_TEXT.replace("xrl12 midn load1n", "xrl12 midp load1p"))


def test_reference_core_without_the_core_fails():
    with pytest.raises(BenchError):
        reference_core(".subckt other a b\nr1 a b 1\n.ends other\n")


def test_operating_point_renames_the_buffer_nets(tmp_path):
    lines = [f"xsd0.xq{index}.t = {index * 0.1}" for index in range(100)]
    lines += [
        "xbuf.xcore.tail1 = 1.45",
        "xbuf.xcore.xq21.s1 = 0.2",
        "xbuf.midp = 2.24",
        "vcc#branch = -0.01",
        "n.xsd0.xmta.nsg13_lv_nmos#gp = 0.6",
        "i(vcc) = -0.01",
    ]
    path = tmp_path / "operating_point.txt"
    path.write_text("\n".join(lines) + "\n")
    found = operating_point(path)
    assert found["xcore.tail1"] == pytest.approx(1.45)
    assert found["xcore.xq21.s1"] == pytest.approx(0.2)
    assert found["midp"] == pytest.approx(2.24)
    assert not any("#" in name or "(" in name for name in found)


def test_operating_point_too_short_fails(tmp_path):
    path = tmp_path / "operating_point.txt"
    path.write_text("midp = 2.24\noutp = 2.23\n")
    with pytest.raises(BenchError):
        operating_point(path)


def test_operating_point_garbled_value_fails(tmp_path):
    path = tmp_path / "operating_point.txt"
    path.write_text("midp = 2.24\noutp = garbled\n")
    with pytest.raises(BenchError):
        operating_point(path)


def test_nodeset_holds_only_thermal_and_substrate_nodes():
    voltages = {"xcore.xq11.t": 3.5, "xcore.xq11.s1": 0.1, "midp": 2.24, "xcore.xrl11.dt": 0.4}
    voltages.update({f"xsd0.xq{index}.t": 1.0 for index in range(10)})
    text = nodeset(voltages)
    assert "v(xcore.xq11.t)=3.500000" in text
    assert "v(xcore.xq11.s1)=0.100000" in text
    assert "midp" not in text and ".dt" not in text
    assert all(line.startswith(".nodeset ") and line.count("v(") <= 8 for line in text.splitlines())


def test_nodeset_without_thermal_nodes_fails():
    with pytest.raises(BenchError):
        nodeset({"midp": 2.24, "outp": 2.23})


def test_enhancement_figures_only_where_their_rows_hold():
    assert measures_enhancement("ss_hot")
    assert not measures_enhancement("tt")
    assert not measures_enhancement("ff_cold")


def test_enhancement_without_a_corner_fails():
    with pytest.raises(BenchError):
        measures_enhancement("")


def test_only_the_enhanced_deck_takes_its_own_operating_point(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    reference = deck("reference", "x1 a b", "ac lin 3 1e9 2e9")
    enhanced = deck("enhanced", "x1 a b", "ac lin 3 1e9 2e9", supply=True)
    assert "\nop\n" not in reference and "supply_current" not in reference
    assert enhanced.index("\nop\n") < enhanced.index("supply_current") < enhanced.index("ac lin")


def test_reference_sweep_keeps_the_full_grid():
    words = sweep_command().split()
    assert words[:3] == ["ac", "lin", "1600"]
    assert float(words[3]) == pytest.approx(10e6) and float(words[4]) == pytest.approx(80e9)
    short = sweep_command(600).split()
    spacing = (float(words[4]) - float(words[3])) / 1599
    assert (float(short[4]) - float(short[3])) / 599 == pytest.approx(spacing, rel=1e-8)
    assert float(short[4]) == pytest.approx(30e9, rel=1e-3)


@pytest.mark.parametrize("points", [2, 1601])
def test_sweep_outside_the_grid_fails(points):
    with pytest.raises(BenchError):
        sweep_command(points)
