import os
import re

import pytest

from ormsense import read_bench

CASES = os.path.join(os.path.dirname(__file__), "cases")


def deck_for(tmp_path, target, scale=1.0, cc=1e-15, cd=0.2e-15):
    env = {
        "SIGNOFF_HEADER": os.path.join(CASES, "core3_schematic.spice"),
        "SIGNOFF_NETLIST": os.path.join(CASES, "core3_schematic.spice"),
        "SIGNOFF_DIR": str(tmp_path),
        "SIGNOFF_VDD": "1.8",
        "SIGNOFF_VPP": "3.3",
    }
    return read_bench.build_deck(env, "fast", scale, 0, cc, cd, target)


def bridge_outputs(deck):
    """Nodes driven by XSPICE instances (the second bracketed list of each 'a' line)."""
    driven = set()
    for line in deck.splitlines():
        if not line.startswith("a"):
            continue
        groups = re.findall(r"\[([^\]]*)\]", line)
        if len(groups) < 2:
            raise AssertionError(f"bridge line without an output list: {line}")
        driven.update(groups[1].split())
    return driven


@pytest.mark.parametrize("target", ["macro", "core3"])
def test_no_bridge_drives_dout(tmp_path, target):
    deck = deck_for(tmp_path, target)
    driven = bridge_outputs(deck)
    assert driven, "the deck has no bridges at all"
    assert not {node for node in driven if node.startswith("dout")}
    # dout is driven by the macro alone
    assert re.search(r"^xmac .*dout0 ", deck, re.MULTILINE)


def test_coupling_scale_reaches_the_macro(tmp_path):
    deck = deck_for(tmp_path, "macro", scale=1.5, cc=1.4e-15, cd=0.3e-15)
    assert "cc=2.1000e-15" in deck and "cd=4.5000e-16" in deck


def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VPP"):
        monkeypatch.delenv(name, raising=False)
    assert read_bench.main(["--mode", "fast"]) == 1
