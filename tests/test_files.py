import os

import pytest

from ormsense import netlist, patterns, rawfile

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_pattern_words():
    assert [patterns.pattern_word(k) for k in range(8)] == [0x00, 0x49, 0x92, 0xDB, 0x24, 0x6D, 0xB6, 0xFF]
    for k in range(8):
        assert patterns.pattern_word(k) ^ patterns.pattern_word(7 - k) == 0xFF


def test_every_three_adjacent_pairs_see_eight_states():
    for first in range(6):
        states = {(patterns.pattern_word(k) >> first) & 0b111 for k in range(8)}
        assert len(states) == 8


def test_verify_order_follows_complements():
    order = patterns.verify_order()
    assert len(order) == 20
    assert order[:5] == [15, 0, 14, 1, 15]
    assert sorted(set(order)) == list(range(16))
    after_complement = {
        row for before, row in zip(order, order[1:]) if patterns.row_word(before) ^ patterns.row_word(row) == 0xFF
    }
    assert after_complement == set(range(16))


def test_raw_ascii_reads():
    waves = rawfile.read_raw(os.path.join(CASES, "tiny_ascii_raw.txt"))
    assert list(waves["time"]) == [0.0, 1e-9, 2e-9]
    assert list(rawfile.vector(waves, "a")) == [0.0, 0.9, 1.8]
    assert waves["i(vsrc)"][2] == -3e-3
    with pytest.raises(rawfile.RawFileError):
        rawfile.vector(waves, "b")


def test_raw_garbled_fails():
    with pytest.raises(rawfile.RawFileError):
        rawfile.read_raw(os.path.join(CASES, "garbled_raw.txt"))


def test_spice_numbers():
    assert netlist.spice_number("1.5f") == pytest.approx(1.5e-15)
    assert netlist.spice_number("2meg") == pytest.approx(2e6)
    assert netlist.spice_number("3e-15") == pytest.approx(3e-15)
    with pytest.raises(netlist.NetlistError):
        netlist.spice_number("cc")


def test_transistor_count_through_hierarchy():
    text = """
.subckt leaf a b VSS
x1 a b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
x2 a b VSS VSS sky130_fd_pr__pfet_01v8 w=1 l=0.15
xc a VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends
.subckt top a b VSS
xl1 a b VSS leaf
xl2 b a VSS leaf
x3 a b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
.ends
"""
    assert netlist.transistor_count(text, "top") == 5
    assert netlist.transistor_count(text, "leaf") == 2
    with pytest.raises(netlist.NetlistError):
        netlist.transistor_count(text, "missing")
