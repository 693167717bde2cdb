import math
import re
import shutil

import pytest

from ormsense import model_bench, model_params

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")


def plain_values(**changes):
    """A corner with round numbers: 0.6 ns to sae from wl_en in every code."""
    values = {
        "G_N_ONE_US": 200.0, "G_P_ONE_US": -100.0, "G_N_ZERO_US": 200.0, "G_P_ZERO_US": -100.0, "C_LINE_FF": 70.0, "CS_FF": 30.0,
        "CC_FF": 0.0, "CD_FF": 0.0, "CD_NODE_FF": 0.0, "VDD": 1.8, "V_ONE": 1.7,
        "C_LATCH_FF": 20.0, "C_LATCH_PAIR_FF": 0.0, "NOISE_MV": 1.0,
        "SWITCH_NS": 0.0, "CUT_NS": 0.05, "CLK_WL_EN_NS": 0.2, "WL_NS": 0.4, "SHARE_ONE_NS": 0.05,
        "SHARE_ZERO_NS": 0.0, "TAU_ONE_NS": 0.2, "TAU_ZERO_NS": 0.2,
    }
    for mode in ("FAST", "SLOW"):
        for code in range(16):
            values[f"SAE_{mode}_{code}_NS"] = 0.6 + 0.3 * code
    values.update(changes)
    return values


@pytest.fixture(scope="module")
def read_image(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.skip("iverilog is not installed")
    folder = str(tmp_path_factory.mktemp("model_read"))
    image = model_params.compile_logic(folder, [model_params.MODEL_SOURCE, model_bench.READ_SOURCE], "model_read")
    return folder, image


def model_read(read_image, values, sae_ns=20.0, dv_sae_mv=(50.0, 50.0), extra=()):
    folder, image = read_image
    args = model_params.plusargs(values, 1.0, 0.0) + [f"+SAE_ROW0_NS={sae_ns}", f"+SAE_ROW1_NS={sae_ns}"]
    args += [f"+DV_SAE_ROW0_MV={dv_sae_mv[0]}", f"+DV_SAE_ROW1_MV={dv_sae_mv[1]}"] + list(extra)
    return model_params.run_logic(folder, image, args)


@needs_icarus
def test_isolated_latch_regenerates_at_gm_over_its_node(read_image):
    # On its own node, lambda1 = (g_mn + g_mp) / C_LATCH and the time to half rail is
    # ln((VDD/2) / dv0) / lambda1; a swapped G_P sign gives 100/C, the line's capacitance in
    # place of the node's five times the time.
    values = plain_values()
    figures = model_read(read_image, values)
    capacitance = values["C_LINE_FF"] + values["CS_FF"]
    rate = (values["G_N_ONE_US"] - values["G_P_ONE_US"]) / values["C_LATCH_FF"]
    signal = (values["V_ONE"] - values["VDD"] / 2) * values["CS_FF"] / capacitance
    assert figures["model_dv_sae_mv_row0"] == pytest.approx(1000 * signal, rel=1e-3)
    expected = math.log(values["VDD"] / 2 / signal) / rate
    assert figures["model_sense_ns_row0"] == pytest.approx(expected, abs=0.002)
    assert figures["model_sense_from_sae_ns_row0"] == pytest.approx(math.log(0.9 / 0.05) / rate, abs=0.002)
    assert figures["model_bit_row0"] == 1


@needs_icarus
def test_latch_pair_coupling_enters_through_the_roots(read_image):
    # With C_LATCH_PAIR = Cc, A = C (C + 2 Cc) and B = 2 Cc G, so lambda1 = G / (C + 2 Cc).
    values = plain_values(C_LATCH_PAIR_FF=5.0)
    figures = model_read(read_image, values)
    rate = (values["G_N_ONE_US"] - values["G_P_ONE_US"]) / (values["C_LATCH_FF"] + 2 * 5.0)
    assert figures["model_sense_from_sae_ns_row0"] == pytest.approx(math.log(0.9 / 0.05) / rate, abs=0.002)


@needs_icarus
def test_cut_holds_the_differential_before_sae(read_image):
    # Sharing starts 0.45 ns after wl_en. With sae at 0.48 ns and the cut 0.05 ns earlier
    # the latch holds nothing of it, and inside the noise floor the read is taken as wrong.
    early = model_read(read_image, plain_values(), sae_ns=0.48)
    assert early["model_dv_sae_mv_row0"] == pytest.approx(0.0, abs=1e-6)
    assert early["model_bit_row0"] == 0
    late = model_read(read_image, plain_values(CUT_NS=0.0), sae_ns=0.48)
    assert late["model_dv_sae_mv_row0"] > 0.0


@needs_icarus
def test_switch_time_adds_to_the_sense_time(read_image):
    base = model_read(read_image, plain_values())
    late = model_read(read_image, plain_values(SWITCH_NS=0.1))
    assert late["model_sense_ns_row0"] == pytest.approx(base["model_sense_ns_row0"] + 0.1, abs=0.002)


@needs_icarus
def test_neighbours_swinging_the_other_way_slow_the_pair(read_image):
    quiet = model_read(read_image, plain_values())
    coupled = model_read(read_image, plain_values(CC_FF=4.0, CD_FF=3.0))
    assert coupled["model_dv_sae_mv_row0"] < quiet["model_dv_sae_mv_row0"]
    assert coupled["model_sense_ns_row0"] > quiet["model_sense_ns_row0"]
    # the latch itself is isolated, so from the same differential at sae it is as fast
    assert coupled["model_sense_from_sae_ns_row0"] == pytest.approx(quiet["model_sense_from_sae_ns_row0"], abs=0.002)


def fast_last_code():
    """The fast range's last code, as the logic sets it."""
    with open(model_params.CAL_SOURCE) as handle:
        return int(re.search(r"parameter int FAST_LAST_CODE = (\d+)", handle.read()).group(1))


@needs_icarus
def test_dead_array_fails_calibration(tmp_path):
    last = fast_last_code()
    code, failed, fail = model_params.calibrate(str(tmp_path), plain_values(CS_FF=0.0), "fast", 1.0)
    assert (code, failed, fail) == (last, last + 1, 1)
    code, failed, fail = model_params.calibrate(str(tmp_path), plain_values(CS_FF=0.0), "slow", 1.0)
    assert (code, failed, fail) == (15, 16, 1)


@needs_icarus
def test_signal_after_the_cut_is_not_seen(tmp_path):
    # Sharing starts at 3.3 ns from wl_en, where code 9 fires sae and has cut 0.05 ns
    # earlier, so code 9 sees nothing and code 10 passes first. A late latch on the lines
    # would pass at 9. In fast mode that first pass is past the range's last usable code.
    values = plain_values(SHARE_ONE_NS=2.9, SHARE_ZERO_NS=2.9)
    code, failed, fail = model_params.calibrate(str(tmp_path / "slow"), values, "slow", 1.0)
    assert (code, failed, fail) == (11, 10, 0)
    if fast_last_code() <= 10:
        code, failed, fail = model_params.calibrate(str(tmp_path / "fast"), values, "fast", 1.0)
        assert (code, fail) == (fast_last_code(), 1)


def test_each_direction_takes_its_own_conductances(read_image):
    # Row 0 opens a high cell and row 1 a 0 V cell. Doubling the stored-0 conductances
    # halves row 1's regeneration alone; swapped directions would move row 0 instead.
    values = plain_values()
    base = model_read(read_image, values)
    fast_zero = model_read(read_image, plain_values(G_N_ZERO_US=400.0, G_P_ZERO_US=-200.0))
    fast_one = model_read(read_image, plain_values(G_N_ONE_US=400.0, G_P_ONE_US=-200.0))
    for name in ("model_sense_ns", "model_sense_from_sae_ns"):
        assert fast_zero[f"{name}_row0"] == pytest.approx(base[f"{name}_row0"], abs=0.002)
        assert fast_zero[f"{name}_row1"] == pytest.approx(base[f"{name}_row1"] / 2, abs=0.003)
        assert fast_one[f"{name}_row0"] == pytest.approx(base[f"{name}_row0"] / 2, abs=0.003)
        assert fast_one[f"{name}_row1"] == pytest.approx(base[f"{name}_row1"], abs=0.002)


def test_missing_plusarg_is_fatal(read_image):
    args = [arg for arg in model_params.plusargs(plain_values(), 1.0, 0.0) if not arg.startswith("+G_N_ZERO_US=")]
    with pytest.raises(model_params.ModelError):
        model_params.run_logic(*read_image, args + ["+SAE_ROW0_NS=2", "+SAE_ROW1_NS=2", "+DV_SAE_ROW0_MV=50",
                                                    "+DV_SAE_ROW1_MV=50"])


def test_missing_transistor_differential_is_fatal(read_image):
    args = model_params.plusargs(plain_values(), 1.0, 0.0)
    with pytest.raises(model_params.ModelError):
        model_params.run_logic(*read_image, args + ["+SAE_ROW0_NS=2", "+SAE_ROW1_NS=2", "+DV_SAE_ROW0_MV=50"])


def test_garbled_plusarg_is_fatal(read_image):
    args = ["+G_N_ONE_US=abc" if arg.startswith("+G_N_ONE_US=") else arg
            for arg in model_params.plusargs(plain_values(), 1.0, 0.0)]
    with pytest.raises(model_params.ModelError):
        model_params.run_logic(*read_image, args + ["+SAE_ROW0_NS=2", "+SAE_ROW1_NS=2", "+DV_SAE_ROW0_MV=50",
                                                    "+DV_SAE_ROW1_MV=50"])


def test_worst_sense_error_in_both_orders():
    transistor = {"transistor_sense_ns_row0": 1.0, "transistor_sense_ns_row1": 2.0}
    first = {"model_sense_from_sae_ns_row0": 1.2, "model_sense_from_sae_ns_row1": 2.1, "model_bit_row0": 1,
             "model_bit_row1": 1}
    second = {"model_sense_from_sae_ns_row0": 1.05, "model_sense_from_sae_ns_row1": 1.5, "model_bit_row0": 1,
              "model_bit_row1": 1}
    assert model_bench.sense_error_pct(transistor, first) == pytest.approx(20.0)
    assert model_bench.sense_error_pct(transistor, second) == pytest.approx(25.0)


def test_wrong_model_read_fails():
    transistor = {"transistor_sense_ns_row0": 1.0, "transistor_sense_ns_row1": 1.0}
    model = {"model_sense_from_sae_ns_row0": 1.0, "model_sense_from_sae_ns_row1": 1.0, "model_bit_row0": 0,
             "model_bit_row1": 1}
    with pytest.raises(model_params.ModelError):
        model_bench.sense_error_pct(transistor, model)


def latch_currents(one, zero):
    """Held-latch figures with each direction's samples as (bl, blb, nfet current, pfet current)."""
    figures = {}
    for case, samples in (("one", one), ("zero", zero)):
        for sample, (bl, blb, current_n, current_p) in enumerate(samples):
            figures.update({f"v_bl_{case}_{sample}": bl, f"v_blb_{case}_{sample}": blb,
                            f"i_n_{case}_{sample}": current_n, f"i_p_{case}_{sample}": current_p})
    return figures


def test_latch_conductances_are_the_mean_over_the_samples():
    # one: 0.2 V apart throughout, nfet half 40 then 60 uA, so G_N 250 uS; zero: 0.1 V and
    # 0.4 V apart with 20 and 40 uA, so G_N (200 + 100) / 2. The mean current over the mean
    # difference gives 120 for zero, and a lost sign on the pfet half a positive G_P.
    one = [(1.0, 0.8, 40e-6, 10e-6), (1.0, 0.8, 60e-6, 10e-6)] * (model_params.SAMPLES // 2)
    zero = [(0.9, 0.8, 20e-6, 1e-6), (0.9, 0.5, 40e-6, 1e-6)] * (model_params.SAMPLES // 2)
    values = model_params.latch_parameters(latch_currents(one, zero))
    assert values["G_N_ONE_US"] == pytest.approx(250.0)
    assert values["G_P_ONE_US"] == pytest.approx(-50.0)
    assert values["G_N_ZERO_US"] == pytest.approx(150.0)
    assert values["G_P_ZERO_US"] == pytest.approx(-(10.0 + 2.5) / 2)


def test_latch_that_does_not_regenerate_fails():
    good = [(1.0, 0.8, 40e-6, 10e-6)] * model_params.SAMPLES
    bad = [(1.0, 0.8, -40e-6, 10e-6)] * model_params.SAMPLES
    for one, zero in ((good, bad), (bad, good)):
        with pytest.raises(model_params.ModelError):
            model_params.latch_parameters(latch_currents(one, zero))
    crossed = [(0.8, 1.0, 40e-6, 10e-6)] * model_params.SAMPLES
    with pytest.raises(model_params.ModelError):
        model_params.latch_parameters(latch_currents(good, crossed))


def test_latch_deck_starts_each_pair_from_its_signal():
    env = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice", "SIGNOFF_VDD": "1.8", "SIGNOFF_VPP": "3.3"}
    deck = model_params.latch_deck(env, 0.25, 0.25, cut_ns=0.2)
    assert "vone_bl one_bl 0 1.15000" in deck and "vone_blb one_blb 0 0.90000" in deck
    assert "vzero_bl zero_bl 0 0.90000" in deck and "vzero_blb zero_blb 0 0.65000" in deck
    # the pairs are cut from their lines 0.2 ns before sae's edge; the held latches stay isolated
    assert f"vcut cut_src 0 pwl(0 {{vpp}} {model_params.SAE_EDGE_NS - 0.2:.4f}n" in deck
    assert "viso iso 0 0" in deck


def test_failed_block_simulation_fails():
    with pytest.raises(model_params.ModelError):
        model_params.parse_figures(f"g_n_us = {model_params.SENTINEL}\n", "latch")
    with pytest.raises(model_params.ModelError):
        model_params.need({}, ["line_total_ff"], "line")


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_ngspice_error_fails(tmp_path):
    deck = "* broken\nr1 a 0 1k\nx1 a 0 nosuch\n.control\nop\n.endc\n.end\n"
    with pytest.raises(model_params.ModelError):
        model_params.run_deck(str(tmp_path), "broken", deck)


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(model_params.ModelError):
        model_params.environment()


def canned_decks(monkeypatch, tmp_path, slow_delays=None):
    """Block figures for parameters() without ngspice: fast code c takes 0.2 + 0.25 c ns on
    the delay line alone, slow code c 0.3 + 0.7 c ns, and sae at fast code 0 is 0.5 ns."""
    fast_delays = [0.2 + 0.25 * code for code in range(16)]
    slow_delays = slow_delays or [0.3 + 0.7 * code for code in range(16)]
    figures = {
        "line": {"line_total_ff": 72.0, "line_open_ff": 100.0, "node_held_ff": 24.0, "node_alike_ff": 21.0},
        "timing": {"clk_wl_en_ns": 0.13, "wl_ns": 0.32, "sae_fast0_ns": 0.5, "cut_ns": 0.04, "share_one_ns": 0.06,
                   "share_zero_ns": 0.01, "tau_one_ns": 0.24, "tau_zero_ns": 0.18, "v_one": 1.78,
                   "final_one_mv": 240.0, "final_zero_mv": 266.0},
        "latch": {"switch_ns": 0.07, "switch_final_us": 330.0, "regeneration_one_ns": 0.55,
                  "regeneration_zero_ns": 0.58},
        "latch_noise": {"total_noise_uv": 800.0},
        "delay": {},
    }
    for sample in range(model_params.SAMPLES):
        for case in ("one", "zero"):
            figures["latch"].update({f"v_bl_{case}_{sample}": 1.0, f"v_blb_{case}_{sample}": 0.8,
                                     f"i_n_{case}_{sample}": 50e-6, f"i_p_{case}_{sample}": 10e-6})
    for code in range(16):
        figures["delay"][f"d_fast_{code}_ns"] = fast_delays[code]
        figures["delay"][f"d_slow_{code}_ns"] = slow_delays[code]
    monkeypatch.setattr(model_params, "run_deck", lambda directory, name, deck: dict(figures[name]))
    monkeypatch.setattr(model_params, "ROOT", str(tmp_path))
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "latch_noise.sp").write_text("latch_noise title\n.end\n")
    monkeypatch.setattr(model_params.netlist, "kit_cells", lambda names, defined: "")
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt core3 a b\n.ends\n")
    env = {"SIGNOFF_HEADER": str(tmp_path / "h.spice"), "SIGNOFF_NETLIST": str(cells), "SIGNOFF_DIR": str(tmp_path),
           "SIGNOFF_VDD": "1.8", "SIGNOFF_VPP": "3.3"}
    loads = {"cc_pair": 3e-15, "cc_left": 0.6e-15, "cc_right": 0.6e-15, "cd": 0.15e-15,
             "cw_bl": 30e-15, "cw_blb": 30e-15, "rw_bl": 100.0, "rw_blb": 100.0}
    return env, loads


def test_sense_enable_of_each_code_from_the_block_figures(monkeypatch, tmp_path):
    # Slow code 0 is fast code 0 moved by the delay line's own difference (0.1 ns), and
    # each code adds its delay over code 0; swapped ranges give 0.5 + 0.25 c at slow codes.
    env, loads = canned_decks(monkeypatch, tmp_path)
    values, extra = model_params.parameters(env, loads)
    for code in (0, 7, 15):
        assert values[f"SAE_FAST_{code}_NS"] == pytest.approx(0.5 + 0.25 * code)
        assert values[f"SAE_SLOW_{code}_NS"] == pytest.approx(0.6 + 0.7 * code)
    assert values["G_N_ONE_US"] == pytest.approx(250.0)
    assert values["G_P_ZERO_US"] == pytest.approx(-50.0)
    assert values["C_LINE_FF"] == pytest.approx(72.0 - 3.0 - 0.6)
    assert values["CS_FF"] == pytest.approx(28.0)
    assert values["C_LATCH_FF"] == pytest.approx(21.0)
    assert values["C_LATCH_PAIR_FF"] == pytest.approx(3.0)
    assert values["CUT_NS"] == pytest.approx(0.04)
    assert values["NOISE_MV"] == pytest.approx(0.8)
    assert extra["block_share_zero_mv"] == 266.0


def test_delay_past_its_pulse_fails(monkeypatch, tmp_path):
    # a slow code 15 that ends after its pulse has measured the next pulse's edge
    delays = [0.3 + 0.7 * code for code in range(15)] + [model_params.delay_width(0, 15) + 1.0]
    env, loads = canned_decks(monkeypatch, tmp_path, slow_delays=delays)
    with pytest.raises(model_params.ModelError):
        model_params.parameters(env, loads)


def test_timing_deck_reads_both_columns_after_one_write():
    env = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice", "SIGNOFF_VDD": "1.8", "SIGNOFF_VPP": "3.3"}
    loads = {"cc_pair": 3e-15, "cc_left": 0.6e-15, "cc_right": 0.6e-15, "cd": 0.15e-15,
             "cw_bl": 30e-15, "cw_blb": 30e-15, "rw_bl": 100.0, "rw_blb": 100.0}
    deck = model_params.timing_deck(env, loads)
    (write_edge, write_high), (read_edge, _) = model_params.TIMING_CYCLES
    assert "d d d d d d dz d" in deck
    assert "xprez blz blbz rsnz rsnbz pre wde rd1" in deck
    assert f"meas tran v_one find v(xpair.sn0) at={read_edge - 0.5}n" in deck
    assert write_edge < read_edge - write_high


def test_core3_read_changes_din_only_in_precharge():
    env = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice", "SIGNOFF_VDD": "1.8", "SIGNOFF_VPP": "3.3"}
    deck = model_bench.read_deck(env)
    pre_rises = model_bench.WRITE_NS + 9.4
    assert pre_rises < model_bench.DIN_FALL_NS < model_bench.READS[0][1] - 1.0
    assert f"vdin din_src 0 pwl(0 {{vdd}} {model_bench.DIN_FALL_NS}n" in deck
    # eight latches' switches on each sense-enable line, as in the macro
    assert "xsae_rest sae sae_rest vss model_sense_line count=5" in deck
    assert "xsaeb_rest sae_b saeb_rest vdd model_sense_line_b count=5" in deck
