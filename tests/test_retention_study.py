import pytest

from ormsense import bitline_study, model_params, retention_bench


# hold to a limit

def test_hold_interpolates_inside_the_deck():
    times = [0.0, 0.1, 0.2]
    levels = [1.6, 1.2, 0.8]
    assert retention_bench.hold_to(times, levels, 1.0, falling=True) == pytest.approx(0.15)


def test_hold_extrapolates_the_last_slope():
    times = [0.0, 0.1, 0.2]
    levels = [1.6, 1.5, 1.45]
    # 0.45 V to go at 0.5 V/ms after the last sample
    assert retention_bench.hold_to(times, levels, 1.0, falling=True) == pytest.approx(0.2 + 0.9)


def test_hold_of_a_rising_low_level():
    times = [0.0, 0.1, 0.2]
    levels = [0.0, 0.2, 0.3]
    assert retention_bench.hold_to(times, levels, 0.25, falling=False) == pytest.approx(0.15)
    assert retention_bench.hold_to(times, levels, 0.4, falling=False) == pytest.approx(0.3)


def test_hold_of_a_level_that_does_not_move_is_capped():
    assert retention_bench.hold_to([0.0, 0.1, 0.2], [1.6, 1.6, 1.6], 1.0, falling=True) == retention_bench.LONGEST_MS


def test_hold_of_a_level_already_past_its_limit_is_zero():
    assert retention_bench.hold_to([0.0, 0.1], [0.9, 0.8], 1.0, falling=True) == 0.0


def deck_figures(times):
    figures = {}
    for sample, when in enumerate(times):
        figures[f"level_time_{sample}_ms"] = when
        figures[f"level_high_{sample}_v"] = 1.6 - when
        figures[f"level_low_{sample}_v"] = when / 10
    return figures


def test_decay_reads_the_samples_in_order():
    times, high, low = retention_bench.decay(deck_figures([0.0, 0.08, 0.16, 0.24, 0.32, 0.4]))
    assert times == [0.0, 0.08, 0.16, 0.24, 0.32, 0.4]
    assert high[-1] == pytest.approx(1.2)
    assert low[-1] == pytest.approx(0.04)


def test_decay_with_a_missing_sample_fails():
    figures = deck_figures([0.0, 0.08, 0.16, 0.24, 0.32, 0.4])
    del figures["level_high_3_v"]
    with pytest.raises(model_params.ModelError):
        retention_bench.decay(figures)


def test_decay_out_of_order_fails():
    with pytest.raises(model_params.ModelError):
        retention_bench.decay(deck_figures([0.0, 0.16, 0.08, 0.24, 0.32, 0.4]))


def test_deck_takes_the_cells_from_the_netlist():
    env = {"SIGNOFF_HEADER": "/corner/header.spice", "SIGNOFF_NETLIST": "/corner/cells.spice"}
    text = retention_bench.deck_text(env)
    lines = text.splitlines()
    assert lines[0].startswith("retention")
    assert '.include "/corner/header.spice"' in lines[1:3]
    assert "spice/dram_cell.spice" not in text


# coupling scale at which a read fails

@pytest.mark.parametrize("threshold, expected", [(3.5, 4), (1.2, 1.5), (20, 24), (50, 64), (100, None), (0.5, 1)])
def test_failing_scale_finds_the_least_failing_scale(monkeypatch, threshold, expected):
    tried = []

    def reads(folder, image, values, mode, arrangement, code, scale, offset_mv):
        tried.append(scale)
        assert offset_mv == bitline_study.ALLOWANCE_MV
        return (8 if scale >= threshold else 0), 100.0

    monkeypatch.setattr(bitline_study, "pattern_reads", reads)
    assert bitline_study.failing_scale("f", "i", {}, "fast", "folded", 1) == expected
    assert len(tried) == len(set(tried))


# the latch deck cancels the latch's own offset in the switch measure

def test_switch_measure_holds_the_latch_both_ways():
    env = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "c.spice", "SIGNOFF_VDD": "1.8", "SIGNOFF_VPP": "3.3"}
    deck = model_params.latch_deck(env, 0.24, 0.26)
    assert deck.count("\ntran ") == 2
    first, second = deck.split("alter vxp dc = -1m")
    assert "vxp sl vh 1m" in first and "vxn slb vh -1m" in first
    assert "alter vxn dc = 1m" in second
    assert "let final = (final + $final_up)/2" in second


def test_hold_deck_starts_from_the_restored_levels(tmp_path):
    env = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "c.spice", "SIGNOFF_VDD": "1.8", "SIGNOFF_VPP": "3.3"}
    deck = retention_bench.deck_text(env, levels=(1.6123, 0.0456))
    assert ".param v_high=1.61230 v_low=0.04560" in deck
    assert ".ic v(sn1)={v_high} v(sn0)={v_low}" in deck
    # the write deck takes its kit buffers from the run folder
    write = retention_bench.deck_text(env, retention_bench.WRITE_DECK, includes=["kit_cells.spice"])
    assert '.include "kit_cells.spice"' in write
    assert "spice/dram_cell.spice" not in write


def test_hold_deck_without_its_level_line_fails(tmp_path):
    deck = tmp_path / "hold.sp"
    deck.write_text("title\n.param cbl=35f\n.end\n")
    env = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "c.spice", "SIGNOFF_VDD": "1.8", "SIGNOFF_VPP": "3.3"}
    with pytest.raises(model_params.ModelError):
        retention_bench.deck_text(env, str(deck), levels=(1.6, 0.1))
