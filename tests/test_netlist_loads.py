import os

import pytest

from ormsense import netlist

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case_text():
    with open(os.path.join(CASES, "core3_extracted_loads.spice")) as handle:
        return handle.read()


def test_known_loads():
    loads = netlist.middle_pair_loads(case_text())
    assert loads["cc_left"] == pytest.approx(0.8e-15)
    assert loads["cc_pair"] == pytest.approx(3e-15)
    assert loads["cc_right"] == pytest.approx(0.9e-15)
    assert loads["cd"] == pytest.approx(0.2e-15)
    assert loads["cw_bl"] == pytest.approx(17e-15)
    assert loads["cw_blb"] == pytest.approx(17e-15)
    assert loads["rw_bl"] == pytest.approx(200.0)
    assert loads["rw_blb"] == pytest.approx(120.0)


def test_missing_storage_coupling_fails():
    text = "\n".join(line for line in case_text().splitlines() if "sn1_7 " not in line)
    with pytest.raises(netlist.NetlistError, match="sn1_7"):
        netlist.middle_pair_loads(text)


def test_missing_wire_resistance_fails():
    text = "\n".join(line for line in case_text().splitlines() if not line.startswith("R4 "))
    with pytest.raises(netlist.NetlistError, match="blb1"):
        netlist.middle_pair_loads(text)


def test_schematic_without_core3_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.middle_pair_loads(".subckt other a b\n.ends other\n")


def test_line_without_wiring_fails():
    text = "\n".join(line for line in case_text().splitlines() if not line.startswith(("C7 ", "C9 ")))
    with pytest.raises(netlist.NetlistError, match="wiring capacitance on blb1"):
        netlist.middle_pair_loads(text)


def test_capacitance_only_takes_the_drawn_line():
    text = "\n".join(line for line in case_text().splitlines() if not line.startswith("R"))
    loads = netlist.middle_pair_loads(text)
    # metal2 108.2 um by 0.30 at 0.125 ohm a square, metal4 50.23 by 0.34 at 0.047, two vias
    assert loads["rw_bl"] == pytest.approx(45.08 + 6.94 + 6.8, abs=0.05)
    assert loads["rw_blb"] == pytest.approx(47.83 + 6.94 + 6.8, abs=0.05)
