import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import trained_codes  # noqa: E402


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def test_key_ignores_the_netlist_comment_but_not_a_device(tmp_path):
    header = write(tmp_path, "header.spice", "* tt\n.temp 27\n")
    first = write(tmp_path, "a.spice", "* The cells of bench lane_long\nr1 a b 1k\n")
    second = write(tmp_path, "b.spice", "* The cells of bench stress\nr1 a b 1k\n")
    changed = write(tmp_path, "c.spice", "* The cells of bench stress\nr1 a b 2k\n")
    sources = trained_codes.BLOCK_SOURCES
    key = trained_codes.source_key("tt", header, first, sources)
    assert trained_codes.source_key("tt", header, second, sources) == key
    assert trained_codes.source_key("tt", header, changed, sources) != key
    assert trained_codes.source_key("ss_hot", header, first, sources) != key


def test_key_follows_the_corner_header(tmp_path):
    netlist = write(tmp_path, "cells.spice", "r1 a b 1k\n")
    hot = write(tmp_path, "hot.spice", ".temp 105\n")
    cold = write(tmp_path, "cold.spice", ".temp -40\n")
    sources = trained_codes.BLOCK_SOURCES
    assert trained_codes.source_key("x", hot, netlist, sources) != trained_codes.source_key("x", cold, netlist,
                                                                                             sources)


def test_training_key_covers_the_logic():
    assert ("rtl", "*.sv") in trained_codes.TRAINING_SOURCES
    assert set(trained_codes.BLOCK_SOURCES) < set(trained_codes.TRAINING_SOURCES)


def test_missing_netlist_fails(tmp_path):
    header = write(tmp_path, "header.spice", ".temp 27\n")
    with pytest.raises(OSError):
        trained_codes.source_key("tt", header, tmp_path / "none.spice", trained_codes.BLOCK_SOURCES)
