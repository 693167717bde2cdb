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


def bench_env(tmp_path):
    return {
        "SIGNOFF_HEADER": os.path.join(CASES, "core3_schematic.spice"),
        "SIGNOFF_NETLIST": os.path.join(CASES, "core3_schematic.spice"),
        "SIGNOFF_DIR": str(tmp_path),
        "SIGNOFF_VDD": "1.8",
        "SIGNOFF_VPP": "3.3",
    }


def deck_for(tmp_path, target, scale=1.0, loads=LOADS):
    return read_bench.build_deck(bench_env(tmp_path), "fast", scale, 0, loads, target, noise_mv=0.8)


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


@pytest.mark.parametrize("target", ["macro", "core3"])
def test_every_latch_carries_seeded_noise(tmp_path, target):
    deck = deck_for(tmp_path, target)
    bits = read_bench.BITS[target]
    for bit in range(bits):
        assert f"cnoise{bit} noise{bit} xmac.sl{bit} " in deck
        assert f"cnoiseb{bit} noiseb{bit} xmac.slb{bit} " in deck
    assert f"vnoise{bits} " not in deck
    # the same corner and seed give the same deck; another seed another
    assert deck == deck_for(tmp_path, target)


def test_noise_is_sized_to_the_differential_at_the_cut():
    # 1 mV rms over 40 fF of line plus the 20 fF node through 0.5 fF: steps of 60 mV rms on each
    # side, 120 fold the differential they leave
    lines = read_bench.noise_lines(1, 1.0, 40.0, seed=7, period=20.0, cycles=2001)
    values = [float(value) for value in re.findall(r"n (-?[0-9.]+(?:e[-+]?[0-9]+)?)", lines[1].split("pwl(", 1)[1])]
    steps = values[1::4]
    coupling = read_bench.NOISE_COUPLING_FF / (40.0 + read_bench.NOISE_NODE_FF)
    differential = [2 * step * coupling for step in steps]
    rms = (sum(value * value for value in differential) / len(differential)) ** 0.5
    assert rms == pytest.approx(1e-3, rel=0.05)
    assert sum(1 for value in differential if value > 0) == pytest.approx(len(differential) / 2, rel=0.1)


def test_other_seed_other_noise():
    first = read_bench.noise_lines(1, 1.0, 40.0, seed=1, period=20.0, cycles=10)
    second = read_bench.noise_lines(1, 1.0, 40.0, seed=2, period=20.0, cycles=10)
    assert first[1] != second[1]
    assert first == read_bench.noise_lines(1, 1.0, 40.0, seed=1, period=20.0, cycles=10)


@pytest.mark.parametrize("noise", [None, 0.0, -1.0])
def test_read_without_noise_fails(tmp_path, noise):
    with pytest.raises(read_bench.BenchError):
        read_bench.build_deck(bench_env(tmp_path), "fast", 1.0, 0, LOADS, "macro", noise_mv=noise)


def test_fast_last_code_comes_from_the_logic():
    last = read_bench.fast_last_code()
    assert 0 < last <= 15
