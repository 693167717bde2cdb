import os
import re

import pytest

from ormsense import read_bench

CASES = os.path.join(os.path.dirname(__file__), "cases")


LOADS = {
    "cc_left": 0.8e-15,
    "cc_right": 1.0e-15,
    "cc_pair": 5e-15,
    "cd": 0.3e-15,
    "cw_bl": 18e-15,
    "cw_blb": 17e-15,
    "rw_bl": 450.0,
    "rw_blb": 440.0,
}


def deck_for(tmp_path, target, scale=1.0, loads=LOADS):
    env = {
        "SIGNOFF_HEADER": os.path.join(CASES, "core3_schematic.spice"),
        "SIGNOFF_NETLIST": os.path.join(CASES, "core3_schematic.spice"),
        "SIGNOFF_DIR": str(tmp_path),
        "SIGNOFF_VDD": "1.8",
        "SIGNOFF_VPP": "3.3",
    }
    return read_bench.build_deck(env, "fast", scale, 0, loads, target)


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
    deck = deck_for(tmp_path, "macro", scale=1.5)
    line = next(line for line in deck.splitlines() if line.startswith("xmac "))
    # Cc is the mean of both neighbours; Cc and Cd scale, ground load and resistance do not
    assert "cc=1.3500e-15" in line and "ccp=7.5000e-15" in line and "cd=4.5000e-16" in line
    assert "cw=1.8000e-14" in line and "cwb=1.7000e-14" in line
    assert "rw=4.5000e+02" in line and "rwb=4.4000e+02" in line


def test_missing_load_fails(tmp_path):
    loads = dict(LOADS)
    del loads["cd"]
    with pytest.raises(KeyError):
        deck_for(tmp_path, "macro", loads=loads)


def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VPP"):
        monkeypatch.delenv(name, raising=False)
    assert read_bench.main(["--mode", "fast"]) == 1


@pytest.mark.parametrize("target", ["macro", "core3"])
@pytest.mark.parametrize("user", [True, False])
def test_printed_figures(target, user):
    printed = read_bench.printed_figures(target, user)
    assert {"read_errors", "bl_diff_mv", "failed_codes", "first_pass_code"} <= set(printed)
    assert ("user_errors" in printed) == (user and target == "macro")


def test_logic_path_survives_lowercasing(tmp_path):
    # ngspice lowercases sim_args; a run folder with capitals must still find the logic
    folder = tmp_path / "Run_TT_1v80_27C"
    folder.mkdir()
    deck = deck_for(folder, "macro")
    paths = re.findall(r'sim_args=\["([^"]*)"\]', deck)
    assert paths == [read_bench.LOGIC_COPY]
    assert paths[0] == paths[0].lower() and not os.path.isabs(paths[0])


@pytest.mark.parametrize("model_code, start", [(0, 0), (2, 0), (3, 0), (4, 1), (9, 6), (15, 12)])
def test_search_starts_three_below_the_model(model_code, start):
    assert read_bench.start_below(model_code) == start


@pytest.mark.parametrize("model_code", [-1, 16])
def test_model_code_out_of_range_fails(model_code):
    with pytest.raises(read_bench.BenchError):
        read_bench.start_below(model_code)
