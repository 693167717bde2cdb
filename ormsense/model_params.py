"""Block simulations that give the real-number model its parameters at one corner."""
import math
import os
import re
import shutil
import subprocess

from . import netlist

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL_SOURCE = os.path.join(ROOT, "model", "ormsense_model.sv")
CAL_SOURCE = os.path.join(ROOT, "rtl", "ormsense_cal.sv")
SWEEP_SOURCE = os.path.join(ROOT, "benches", "model_cal.sv")
SENTINEL = 1e6

# plusarg names of the model, in the order the benches print them
PLUSARGS = [
    "G_N_ONE_US", "G_P_ONE_US", "G_N_ZERO_US", "G_P_ZERO_US", "C_LINE_FF", "CS_FF", "CC_FF", "CD_FF", "CD_NODE_FF", "VDD", "V_ONE",
    "C_LATCH_FF", "C_LATCH_PAIR_FF", "NOISE_MV",
    "SWITCH_NS", "CUT_NS", "CLK_WL_EN_NS", "WL_NS", "SHARE_ONE_NS", "SHARE_ZERO_NS", "TAU_ONE_NS", "TAU_ZERO_NS",
] + [f"SAE_{mode}_{code}_NS" for mode in ("FAST", "SLOW") for code in range(16)]


class ModelError(Exception):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VPP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"missing environment: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def run_deck(directory, name, deck):
    """Runs one deck in its own folder and returns the figures it echoed."""
    folder = os.path.join(directory, name)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    with open(os.path.join(folder, f"{name}.cir"), "w") as handle:
        handle.write(deck)
    log_path = os.path.join(folder, f"{name}.log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(log_path) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise ModelError(f"{name}: ngspice exited with {result.returncode}; see {log_path}")
    for pattern in (r"^Error", r"singular matrix", r"Timestep too small", r"doAnalyses: .*failed", r"measure failed"):
        if re.search(pattern, text, re.MULTILINE | re.IGNORECASE):
            raise ModelError(f"{name}: ngspice reported '{pattern}'; see {log_path}")
    return parse_figures(text, name)


def parse_figures(text, name="deck"):
    figures = {}
    for match in re.finditer(r"^(\w+) = (\S+)\s*$", text, re.MULTILINE):
        try:
            value = float(match.group(2))
        except ValueError:
            raise ModelError(f"{name}: {match.group(1)} = {match.group(2)} is not a number")
        if not math.isfinite(value) or abs(value) >= SENTINEL / 10:
            raise ModelError(f"{name}: {match.group(1)} = {match.group(2)}, a measure failed")
        figures[match.group(1)] = value
    return figures


def need(figures, names, deck):
    missing = [name for name in names if name not in figures]
    if missing:
        raise ModelError(f"{deck}: no figure for {', '.join(missing)}")
    return [figures[name] for name in names]


def run_with_kit_cells(env, name, deck, cells):
    """Runs a deck that includes the kit cells it names, copied from the netlist into its folder."""
    folder = os.path.join(env["SIGNOFF_DIR"], name)
    os.makedirs(folder, exist_ok=True)
    with open(env["SIGNOFF_NETLIST"]) as handle:
        defined = netlist.defined_subcircuits(handle.read())
    with open(os.path.join(folder, "kit_cells.spice"), "w") as handle:
        handle.write(netlist.kit_cells(cells, defined) or "* none\n")
    return run_deck(env["SIGNOFF_DIR"], name, deck)


def header(env):
    return [f'.include "{env["SIGNOFF_HEADER"]}"', f'.include "{env["SIGNOFF_NETLIST"]}"']


# KLU solves the extracted core3's thousands of RC nodes in about a third of the time
# that the default solver takes, with the same figures. It breaks .noise, which these
# decks do not run.
SOLVER = ".option klu"


SAMPLES = 4
# the kit buffers' input edge for sae in the latch deck, ns
SAE_EDGE_NS = 1.1


def latch_deck(env, signal_one, signal_zero, cut_ns=0.15):
    """Latch switch turn-on, and the conductances of each half along a regenerating pair, on
    the latch's own nodes with iso low.

    sae and sae_b come from kit buffers loaded with eight latches' switches, as in core3 with
    the other five latches of the macro. One latch, its nodes held 2 mV apart at VHALF, gives
    the regeneration lost while the switches turn on. Two latches start from signal one way
    (sl high, the cell's line rising) and the other (slb low). At SAMPLES times spread over
    their regeneration, held latches at the same node levels give each half's current.
    """
    vdd = float(env["SIGNOFF_VDD"])
    lines = ["* model parameters: latch switch turn-on, node capacitance and conductances"] + header(env) + [
        SOLVER,
        '.include "kit_cells.spice"',
        TIMING_LOADS,
        "vdd vdd 0 {vdd}",
        "vhalf vh 0 {vdd/2}",
        "viso iso 0 0",
        "rpend pend vdd 100k",
        "",
        "* switch turn-on",
        "* The latch is held 2 mV apart one way and then the other, and the mean of the two",
        "* conductances drops the latch's own offset, which would swamp 2 mV in a mismatch",
        "* sample.",
        "vxp sl vh 1m",
        "vxn slb vh -1m",
        f"vsrc sae_src 0 pwl(0 0 {SAE_EDGE_NS - 0.1}n 0 {SAE_EDGE_NS}n {vdd})",
        f"vsrcb saeb_src 0 pwl(0 {vdd} {SAE_EDGE_NS - 0.1}n {vdd} {SAE_EDGE_NS}n 0)",
        "xbsae sae_src 0 0 vdd vdd sae sky130_fd_sc_hd__buf_4",
        "xbsaeb saeb_src 0 0 vdd vdd sae_b sky130_fd_sc_hd__buf_4",
        "xsae sae sae_far 0 model_sense_line count=5",
        "xsaeb sae_b sae_b_far vdd model_sense_line_b count=5",
        "xsa vh vh sl slb iso sae_far sae_b_far pend vdd 0 sense_amp",
        "",
        "* regenerating pairs, cut from their lines cut_ns before sae as in a read, so that",
        "* they start from the common mode that the isolation devices' charge leaves",
        f"vone_bl one_bl 0 {vdd / 2 + signal_one:.5f}",
        f"vone_blb one_blb 0 {vdd / 2:.5f}",
        f"vzero_bl zero_bl 0 {vdd / 2:.5f}",
        f"vzero_blb zero_blb 0 {vdd / 2 - signal_zero:.5f}",
        f"vcut cut_src 0 pwl(0 {{vpp}} {SAE_EDGE_NS - cut_ns:.4f}n {{vpp}} {SAE_EDGE_NS - cut_ns + 0.1:.4f}n 0)",
        "rcut cut_src cut 500",
        "ccut cut 0 20f",
        "xone one_bl one_blb one_sl one_slb cut sae_far sae_b_far pend vdd 0 sense_amp",
        "xzero zero_bl zero_blb zero_sl zero_slb cut sae_far sae_b_far pend vdd 0 sense_amp",
        "",
        "* held latches, nfet half and pfet half, and the one for the node capacitance",
        "vhn_p hn_sl 0 {vdd/2}",
        "vhn_n hn_slb 0 {vdd/2}",
        "vhp_p hp_sl 0 {vdd/2}",
        "vhp_n hp_slb 0 {vdd/2}",
        "xhn vh vh hn_sl hn_slb iso vdd vdd pend vdd 0 sense_amp",
        "xhp vh vh hp_sl hp_slb iso 0 0 pend vdd 0 sense_amp",
        "",
        ".control",
        "save sae_far one_sl one_slb zero_sl zero_slb vxp#branch vxn#branch vhn_p#branch vhn_n#branch"
        " vhp_p#branch vhp_n#branch",
        "tran 2p 4n 0 5p",
        "let g = (i(vxp) - i(vxn))/2e-3",
        f"let area_up = {SENTINEL}",
        f"let final_up = {SENTINEL}",
        "meas tran area_up integ g from=0 to=4n",
        "meas tran final_up find g at=4n",
        'set area_up = "$&area_up"',
        'set final_up = "$&final_up"',
        "alter vxp dc = -1m",
        "alter vxn dc = 1m",
        "tran 2p 4n 0 5p",
        "let g = (i(vxp) - i(vxn))/(-2e-3)",
        f"let half = {vdd / 2}",
        f"let tsae = {SENTINEL}",
        f"let area = {SENTINEL}",
        f"let final = {SENTINEL}",
        "meas tran tsae when v(sae_far)=$&half rise=1",
        "meas tran area integ g from=0 to=4n",
        "meas tran final find g at=4n",
        "let area = (area + $area_up)/2",
        "let final = (final + $final_up)/2",
        "let switch_ns = 1e9*((4e-9 - tsae) - area/final)",
        "let final_us = 1e6*final",
        "echo switch_ns = $&switch_ns",
        "echo switch_final_us = $&final_us",
    ]
    for case in ("one", "zero"):
        lines += [
            f"let diff_{case} = v({case}_sl) - v({case}_slb)",
            f"let half_{case} = {SENTINEL}",
            f"meas tran half_{case} when diff_{case}=$&half rise=1",
            f"let regeneration_{case}_ns = 1e9*(half_{case} - tsae)",
            f"echo regeneration_{case}_ns = $&regeneration_{case}_ns",
        ]
        for sample in range(SAMPLES):
            name = f"{case}_{sample}"
            lines += [
                f"let at_{name} = tsae + {(sample + 0.5) / SAMPLES}*(half_{case} - tsae)",
                f"let bl_{name} = {SENTINEL}",
                f"let blb_{name} = {SENTINEL}",
                f"meas tran bl_{name} find v({case}_sl) at=$&at_{name}",
                f"meas tran blb_{name} find v({case}_slb) at=$&at_{name}",
                f"echo v_bl_{name} = $&bl_{name}",
                f"echo v_blb_{name} = $&blb_{name}",
                f'set bl_{name} = "$&bl_{name}"',
                f'set blb_{name} = "$&blb_{name}"',
            ]
    # i(vh?_p) and i(vh?_n) are the latch's currents into sl and slb. The node levels go
    # over in variables, because each op makes a new plot without the transient's vectors.
    for case in ("one", "zero"):
        for sample in range(SAMPLES):
            name = f"{case}_{sample}"
            lines += [
                f"alter vhn_p dc = $bl_{name}",
                f"alter vhn_n dc = $blb_{name}",
                f"alter vhp_p dc = $bl_{name}",
                f"alter vhp_n dc = $blb_{name}",
                "op",
                "let current_n = i(vhn_p) - i(vhn_n)",
                "let current_p = i(vhp_p) - i(vhp_n)",
                f"echo i_n_{name} = $&current_n",
                f"echo i_p_{name} = $&current_p",
            ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def latch_parameters(figures):
    """G_N and G_P in uS of each direction, from the held latches' currents.

    Each half's differential current over the line difference is its conductance for the
    whole signal, not just at the common mode, and the mean over samples evenly spaced in
    time gives the rate that the pair keeps over its regeneration. The model takes G_P as
    minus the pfet half's.
    """
    result = {}
    for case in ("one", "zero"):
        g_n = []
        g_p = []
        for sample in range(SAMPLES):
            name = f"{case}_{sample}"
            bl, blb, current_n, current_p = need(
                figures, [f"v_bl_{name}", f"v_blb_{name}", f"i_n_{name}", f"i_p_{name}"], "latch")
            if bl - blb <= 0.0:
                raise ModelError(f"latch: the {case} pair is not resolving toward bl at sample {sample}")
            g_n.append(1e6 * current_n / (bl - blb))
            g_p.append(-1e6 * current_p / (bl - blb))
        g_n = sum(g_n) / SAMPLES
        g_p = sum(g_p) / SAMPLES
        if g_n <= 0.0 or g_p > 0.0:
            raise ModelError(f"latch: the halves do not regenerate in the {case} direction "
                             f"(G_N {g_n:.4g} uS, G_P {g_p:.4g} uS)")
        result[f"G_N_{case.upper()}_US"] = g_n
        result[f"G_P_{case.upper()}_US"] = g_p
    return result


def latch_and_switch(env, signal_one, signal_zero, cut_ns):
    """The latch's turn-on and conductances, the pairs started from the column's full shares,
    which a read at the calibrated code holds most of at the cut. The search's decision
    does not take them, only the sense time does."""
    deck = latch_deck(env, signal_one, signal_zero, cut_ns)
    figures = run_with_kit_cells(env, "latch", deck, ["sky130_fd_sc_hd__buf_4"])
    switch, final = need(figures, ["switch_ns", "switch_final_us"], "latch")
    if final <= 0.0:
        raise ModelError("latch: the latch does not regenerate after sae")
    result = {"SWITCH_NS": switch}
    result.update(latch_parameters(figures))
    return result, figures


def line_parameters(figures, loads):
    """Line capacitance to ground and cell capacitance in fF, and the latch node's own
    capacitance to ground and to its partner.

    The held neighbours take the couplings that the model carries on its own (Cc to the
    partner line, Cd to the next pair's line), so those come off the total.
    """
    closed, opened, held, alike = need(figures, ["line_total_ff", "line_open_ff", "node_held_ff", "node_alike_ff"], "line")
    line = closed - 1e15 * (loads["cc_pair"] + loads["cc_left"])
    cell = opened - closed
    if line <= 0.0 or cell <= 0.0:
        raise ModelError(f"line: no capacitance left (line {line:.4g} fF, cell {cell:.4g} fF)")
    if alike <= 0.0 or held < alike:
        raise ModelError(f"line: latch node capacitance {held:.4g} fF held, {alike:.4g} fF driven alike")
    return {"C_LINE_FF": line, "CS_FF": cell, "C_LATCH_FF": alike, "C_LATCH_PAIR_FF": held - alike}


def line_deck(env):
    """Capacitances of the middle pair on the extracted core3, with the output latch's
    receivers on its latch nodes.

    The first core3 has iso high, so the latch node is on bl as it is while the cell shares
    its charge. The second has iso low and its latches on, nodes held at VHALF: an ac source
    on sl gives the node's capacitance with slb held (to ground and to slb) and with slb
    driven alike (to ground alone), as the latch sees it while it regenerates.
    """
    rows = " ".join(f"wl{r}" for r in range(16))
    lines = ["* model parameters: line and cell capacitance on core3"] + header(env) + [
        SOLVER,
        "vdd vdd 0 {vdd}",
        "vpp vpp 0 {vpp}",
        "vhs vhs 0 {vdd/2}",
        "rhalf vhs vhalf 1k",
        "vbl0 bl0 0 {vdd/2}",
        "vblb0 blb0 0 {vdd/2}",
        "vbl1 bl1 0 dc {vdd/2} ac 1",
        "vblb1 blb1 0 {vdd/2}",
        "vbl2 bl2 0 {vdd/2}",
        "vblb2 blb2 0 {vdd/2}",
        "vsae sae 0 0",
        "vsaeb sae_b 0 {vdd}",
        "vpre pre 0 0",
        "vwde wde 0 0",
        "vdin din 0 0",
    ]
    for row in range(16):
        lines.append(f"vwl{row} wl{row} 0 0")
    lines += [
        "vdwle dwle 0 0",
        "vdwlo dwlo 0 0",
        "viso iso 0 {vpp}",
        "rpend pend vdd 100k",
        f"xcore bl0 blb0 bl1 blb1 bl2 blb2 sl0 slb0 sl1 slb1 sl2 slb2 {rows} dwle dwlo pre wde din din din iso sae sae_b pend"
        " vhalf vdd 0 core3",
        "xout sl1 slb1 0 q1 dout1 vdd 0 out_latch",
        "",
        "* latch nodes isolated and held",
        "vcut cut 0 0",
        "von on 0 {vdd}",
        "voff off 0 0",
        "vnl0 nl0 0 {vdd/2}",
        "vnlb0 nlb0 0 {vdd/2}",
        "vnl1 nl1 0 dc {vdd/2} ac 1",
        "vnlb1 nlb1 0 dc {vdd/2} ac 0",
        "vnl2 nl2 0 {vdd/2}",
        "vnlb2 nlb2 0 {vdd/2}",
        f"xnode vhalf vhalf vhalf vhalf vhalf vhalf nl0 nlb0 nl1 nlb1 nl2 nlb2 {' '.join('off' for _ in range(16))} off off"
        " off off din din din cut on off pend vhalf vdd 0 core3",
        "xnout nl1 nlb1 0 nq1 ndout1 vdd 0 out_latch",
        "",
        ".control",
        "save vbl1#branch vnl1#branch",
        "ac lin 1 10meg 10meg",
        "let closed = -1e15*imag(i(vbl1))/(2*pi*1e7)",
        "echo line_total_ff = $&closed",
        "let held = -1e15*imag(i(vnl1))/(2*pi*1e7)",
        "echo node_held_ff = $&held",
        "alter vnlb1 ac = 1",
        f"alter vwl0 dc = {env['SIGNOFF_VPP']}",
        "ac lin 1 10meg 10meg",
        "let open = -1e15*imag(i(vbl1))/(2*pi*1e7)",
        "echo line_open_ff = $&open",
        "let alike = -1e15*imag(i(vnl1))/(2*pi*1e7)",
        "echo node_alike_ff = $&alike",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Loads that stand for the macro's parts that a deck leaves out: the other cells on a
# switching word line, and the other latches' switches on the sense-enable lines. The
# cells on a word line are alike and all at VHALF on their lines, so they share one node.
TIMING_LOADS = """
.subckt model_wordline_load near VHALF VSS count=7
cnear near VSS 4f
rwire near far 200
cfar far VSS 3f
xa VHALF far s VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={count}
cs s VSS {25f*count}
.ends
.subckt model_sense_line near far VSS count=7
rwire near far 50
cwire far VSS 10f
xs0 VSS far VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={2*count}
.ends
.subckt model_sense_line_b near far VDD count=7
rwire near far 50
cwire far VDD 10f
xs0 VDD far VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m={2*count}
.ends
"""

# Timing deck cycles: (rising clk edge, high phase) in ns. A write at the 50 MHz high
# phase and a read.
TIMING_CYCLES = [(5.0, 10.0), (21.0, 6.0)]
TIMING_STOP_NS = 27.0
FINAL_AFTER_EDGE_NS = 5.0


def timing_deck(env, loads):
    """clk to wl_en, the word line, the cut and sae at fast code 0, and the charge sharing.

    Two columns hang on word line 0. Cycle 0 writes 1 into the first and 0 into the
    second, and cycle 1 reads both at fast code 0. The columns' latches take iso from the
    control but no sae, so the sharing runs its full course on line and latch node, and
    each read's differential is watched against the word line. The cut is where iso falls
    through VDD, a volt above the line's VHALF, where the isolation devices are off.
    """
    vdd = float(env["SIGNOFF_VDD"])
    rows = " ".join(f"wl{r}" for r in range(16))
    registered = " ".join(f"rd{i}" for i in range(7, -1, -1))
    clock = ["0 0"]
    for edge, high in TIMING_CYCLES:
        clock.append(f"{edge}n 0 {edge + 0.1}n {vdd} {edge + high}n {vdd} {edge + high + 0.1}n 0")
    (write_edge, write_high), (read_edge, _) = TIMING_CYCLES
    we_fall = write_edge + write_high + 2.0
    lines = ["* model parameters: word-line, sense-enable and charge-sharing timing"] + header(env) + [
        SOLVER,
        '.include "kit_cells.spice"',
        TIMING_LOADS,
        "vdd VDD 0 {vdd}",
        "vpp VPP 0 {vpp}",
        "vss VSS 0 0",
        "vhs vhs 0 {vdd/2}",
        "rhalf vhs VHALF 1k",
        "",
        "* inputs through kit buffers",
        f"vsclk sclk 0 pwl({' '.join(clock)})",
        f"vswe swe 0 pwl(0 {vdd} {we_fall}n {vdd} {we_fall + 0.1}n 0)",
        "rsclk sclk iclk 100",
        "rswe swe iwe 100",
        "xbclk iclk VSS VSS VDD VDD clk sky130_fd_sc_hd__buf_4",
        "xbwe iwe VSS VSS VDD VDD we sky130_fd_sc_hd__buf_2",
        "rd VDD d 1k",
        "rdz VSS dz 1k",
        "rfast VDD fast 1k",
        "ren VDD en 1k",
        "raddr VSS addr 1k",
        "rtrim VSS trim 1k",
        "",
        "* control, delay line and word-line driver",
        f"xcontrol clk en we addr addr addr addr d d d d d d dz d dl_out pend ra3 ra2 ra1 ra0 {registered}",
        "+ pre wl_en dl_in wde iso sae sae_b ole VDD VPP VSS control",
        "ciso iso VSS 35f",
        "cpend pend VSS 8f",
        "xdelay dl_in dl_out trim trim trim trim fast VDD VSS delay_line",
        f"xwl ra3 ra2 ra1 ra0 wl_en {rows} dwle dwlo VDD VPP VSS wordline_driver",
        "xl0 wl0 VHALF VSS model_wordline_load count=6",
        "xle dwle VHALF VSS model_wordline_load count=6",
        "xlo dwlo VHALF VSS model_wordline_load count=6",
    ]
    for row in range(1, 16):
        lines.append(f"cl{row} wl{row} VSS 14f")
    for bit in range(2, 8):
        lines.append(f"crd{bit} rd{bit} VSS 10f")
    values = " ".join(f"{name}={number:.4e}" for name, number in pair_values(loads).items())
    lines += [
        "xsae sae sae_far VSS model_sense_line",
        "xsaeb sae_b sae_b_far VDD model_sense_line_b",
        "cpre pre VSS 35f",
        "cwde wde VSS 35f",
        "cole ole VSS 30f",
        "",
        "* columns of pairs 0 and 1 with their latches held off",
        f"xpair bl blb VHALF VHALF {rows} dwle dwlo rsn rsnb VSS bitline_pair {values}",
        "xpre bl blb rsn rsnb pre wde rd0 VHALF VDD VSS precharge",
        "xsa bl blb sl slb iso VSS VDD pend VDD VSS sense_amp",
        f"xpairz blz blbz VHALF VHALF {rows} dwle dwlo rsnz rsnbz VSS bitline_pair {values}",
        "xprez blz blbz rsnz rsnbz pre wde rd1 VHALF VDD VSS precharge",
        "xsaz blz blbz slz slbz iso VSS VDD pend VDD VSS sense_amp",
        "",
        ".control",
        "save v(clk) v(wl_en) v(wl0) v(iso) v(sae_far) v(bl) v(blb) v(blz) v(blbz) v(xpair.sn0)",
        f"tran 20p {TIMING_STOP_NS}n 0 1n",
        f"let half = {vdd / 2}",
        f"let vpp_half = {float(env['SIGNOFF_VPP']) / 2}",
        f"let final_at = {read_edge + FINAL_AFTER_EDGE_NS}n",
        f"let clk_read = {SENTINEL}",
        f"let wl_en_read = {SENTINEL}",
        f"let wl_read = {SENTINEL}",
        f"let sae_read = {SENTINEL}",
        f"let cut_read = {SENTINEL}",
        f"let vdd_level = {vdd}",
        f"meas tran clk_read when v(clk)=$&half rise=1 from={read_edge - 1}n to={read_edge + 5}n",
        f"meas tran wl_en_read when v(wl_en)=$&half rise=1 from={read_edge - 1}n to={read_edge + 5}n",
        f"meas tran wl_read when v(wl0)=$&vpp_half rise=1 from={read_edge - 1}n to=$&final_at",
        f"meas tran sae_read when v(sae_far)=$&half rise=1 from={read_edge - 1}n to=$&final_at",
        f"meas tran cut_read when v(iso)=$&vdd_level fall=1 from={read_edge - 1}n to=$&final_at",
    ]
    for name, difference in (("one", "v(bl) - v(blb)"), ("zero", "v(blbz) - v(blz)")):
        lines += [
            f"let sdiff = {difference}",
            f"let final_{name} = {SENTINEL}",
            f"meas tran final_{name} find sdiff at=$&final_at",
            f"let level10 = 0.1*final_{name}",
            f"let level90 = 0.9*final_{name}",
            f"let t10_{name} = {SENTINEL}",
            f"let t90_{name} = {SENTINEL}",
            f"meas tran t10_{name} when sdiff=$&level10 rise=1 from={read_edge}n to=$&final_at",
            f"meas tran t90_{name} when sdiff=$&level90 rise=1 from={read_edge}n to=$&final_at",
            f"let tau_{name}_ns = 1e9*(t90_{name} - t10_{name})/ln(9)",
            f"let share_{name}_ns = 1e9*(t10_{name} - wl_read) + tau_{name}_ns*ln(0.9)",
            f"let final_{name}_mv = 1000*final_{name}",
        ]
    lines += [
        f"let v_one = {SENTINEL}",
        f"meas tran v_one find v(xpair.sn0) at={read_edge - 0.5}n",
        "let clk_wl_en_ns = 1e9*(wl_en_read - clk_read)",
        "let wl_ns = 1e9*(wl_read - wl_en_read)",
        "let sae_fast0_ns = 1e9*(sae_read - wl_en_read)",
        "let cut_ns = 1e9*(sae_read - cut_read)",
    ]
    for name in ("clk_wl_en_ns", "wl_ns", "sae_fast0_ns", "cut_ns", "tau_one_ns", "share_one_ns",
                 "tau_zero_ns", "share_zero_ns", "final_one_mv", "final_zero_mv", "v_one"):
        lines.append(f"echo {name} = $&{name}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pair_values(loads):
    """bitline_pair parameters of the middle pair, as the read benches pass them."""
    return {
        "cc": 0.5 * (loads["cc_left"] + loads["cc_right"]),
        "ccp": loads["cc_pair"],
        "cd": loads["cd"],
        "cw": loads["cw_bl"],
        "cwb": loads["cw_blb"],
        "rw": loads["rw_bl"],
        "rwb": loads["rw_blb"],
    }


def timing_parameters(env, loads):
    figures = run_with_kit_cells(env, "timing", timing_deck(env, loads), ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_4"])
    names = ["clk_wl_en_ns", "wl_ns", "sae_fast0_ns", "cut_ns", "share_one_ns", "share_zero_ns",
             "tau_one_ns", "tau_zero_ns", "v_one"]
    values = dict(zip(names, need(figures, names, "timing")))
    for name in ("tau_one_ns", "tau_zero_ns", "clk_wl_en_ns", "wl_ns", "cut_ns"):
        if values[name] <= 0.0:
            raise ModelError(f"timing: {name} = {values[name]:.4g}, not positive")
    return {
        "CLK_WL_EN_NS": values["clk_wl_en_ns"],
        "WL_NS": values["wl_ns"],
        "SAE_FAST0_NS": values["sae_fast0_ns"],
        "CUT_NS": values["cut_ns"],
        "SHARE_ONE_NS": values["share_one_ns"],
        "SHARE_ZERO_NS": values["share_zero_ns"],
        "TAU_ONE_NS": values["tau_one_ns"],
        "TAU_ZERO_NS": values["tau_zero_ns"],
        "V_ONE": values["v_one"],
    }, figures


DELAY_START_NS = 10.0
# Pulse width and the rest after it, in ns: (fixed, per code) for the fast (1) and slow (0)
# ranges. A pulse is about 1.6 times the slowest corner's delay. The rest is the low phase
# of each mode's clock, because a shorter one leaves the ramp part charged and the next
# code fast (0.22 ns at slow code 15, tt_1v80_27C, after 10 ns).
DELAY_WIDTH = {1: (2.0, 0.9), 0: (2.0, 1.6)}
DELAY_REST = {1: (10.0, 0.0), 0: (20.0, 0.0)}


def delay_width(fast, code):
    return DELAY_WIDTH[fast][0] + DELAY_WIDTH[fast][1] * code


def delay_starts():
    """Start of each code's pulse, fast range first."""
    starts = []
    start = DELAY_START_NS
    for fast in (1, 0):
        for code in range(16):
            starts.append((fast, code, start))
            start += delay_width(fast, code) + DELAY_REST[fast][0] + DELAY_REST[fast][1] * code
    return starts, start


def delay_deck(env):
    """Delay of every trim code in both ranges, one pulse a code on the delay line alone."""
    vdd = float(env["SIGNOFF_VDD"])
    starts, stop = delay_starts()
    pulse = ["0 0"]
    levels = {name: ["0 0"] for name in ("t3", "t2", "t1", "t0", "fast")}
    change = DELAY_START_NS / 2
    for fast, code, start in starts:
        width = delay_width(fast, code)
        pulse.append(f"{start}n 0 {start + 0.1}n {vdd} {start + width}n {vdd} {start + width + 0.1}n 0")
        bits = {"t3": code >> 3 & 1, "t2": code >> 2 & 1, "t1": code >> 1 & 1, "t0": code & 1, "fast": fast}
        for name, bit in bits.items():
            levels[name].append(f"{change}n {levels[name][-1].split()[-1]} {change + 0.1}n {bit * vdd}")
        change = start + width + 0.5
    lines = ["* model parameters: delay of each trim code"] + header(env) + [
        SOLVER,
        '.include "kit_cells.spice"',
        "vdd vdd 0 {vdd}",
        f"vpulse pulse 0 pwl({' '.join(pulse)})",
        "rpulse pulse pulse_r 100",
        "xdrive pulse_r 0 0 vdd vdd in sky130_fd_sc_hd__buf_2",
    ]
    for name, points in levels.items():
        lines += [f"v{name} {name}_source 0 pwl({' '.join(points)})", f"r{name} {name}_source {name} 1k"]
    lines += [
        "xdut in out t3 t2 t1 t0 fast vdd 0 delay_line",
        "* the sense latch's input in control",
        "xload out 0 0 vdd vdd load_out sky130_fd_sc_hd__buf_2",
        "cload out 0 5f",
        "",
        ".control",
        "save v(in) v(out)",
        f"tran 20p {stop}n 0 250p",
        f"let half = {vdd / 2}",
    ]
    for fast, code, start in starts:
        name = f"d_{'fast' if fast else 'slow'}_{code}"
        lines += [
            f"let {name} = {SENTINEL}",
            f"meas tran {name} trig v(in) val=$&half rise=1 td={start - 1}n targ v(out) val=$&half rise=1 td={start - 1}n",
            f"let {name}_ns = 1e9*{name}",
            f"echo {name}_ns = $&{name}_ns",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def delay_parameters(env):
    """Code 0 and the mean step of each range, and the worst departure from that line."""
    figures = run_with_kit_cells(env, "delay", delay_deck(env), ["sky130_fd_sc_hd__buf_2"])
    result = {}
    for fast, mode in ((1, "fast"), (0, "slow")):
        delays = need(figures, [f"d_{mode}_{code}_ns" for code in range(16)], "delay")
        for code, delay in enumerate(delays):
            if not 0.0 < delay < delay_width(fast, code):
                raise ModelError(f"delay: {mode} code {code} took {delay:.4g} ns, outside its "
                                 f"{delay_width(fast, code):.4g} ns pulse")
        step = (delays[15] - delays[0]) / 15
        if step <= 0.0:
            raise ModelError(f"delay: the {mode} range does not rise with the code")
        result[f"{mode}_delays"] = delays
        result[f"{mode}_step"] = step
        result[f"{mode}_departure_steps"] = max(abs(d - delays[0] - code * step) for code, d in enumerate(delays)) / step
    return result


def noise_sigma_mv(env):
    """Input noise of the latch, rms, from the latch_noise deck at this corner (an estimate
    from .noise, as that deck says)."""
    with open(os.path.join(ROOT, "benches", "latch_noise.sp")) as handle:
        body = handle.read().split("\n", 1)[1]
    deck = "\n".join(["* latch input noise at this corner"] + header(env) + [body])
    noise = need(run_deck(env["SIGNOFF_DIR"], "latch_noise", deck), ["total_noise_uv"], "latch_noise")[0]
    if not 0.0 < noise < 1e5:
        raise ModelError(f"latch_noise: {noise:.4g} uV")
    return noise / 1000.0


def parameters(env, loads):
    """The model's plusargs at this corner (all but OFFSET_MV and COUPLING_SCALE), and the
    block figures behind them."""
    vdd = float(env["SIGNOFF_VDD"])
    result = {"VDD": vdd}
    result.update(line_parameters(run_deck(env["SIGNOFF_DIR"], "line", line_deck(env)), loads))
    result["CC_FF"] = 1e15 * loads["cc_pair"]
    result["CD_FF"] = 1e15 * 0.5 * (loads["cc_left"] + loads["cc_right"])
    result["CD_NODE_FF"] = 1e15 * loads["cd"]
    timing, timing_figures = timing_parameters(env, loads)

    latch, latch_figures = latch_and_switch(env, 1e-3 * timing_figures["final_one_mv"],
                                            1e-3 * timing_figures["final_zero_mv"], timing["CUT_NS"])
    result.update(latch)
    result["NOISE_MV"] = noise_sigma_mv(env)

    # Both ranges share the control path up to the delay line, so slow code 0 is fast code 0
    # moved by the difference of the delay line's own code-0 delays.
    delays = delay_parameters(env)
    sae0 = timing.pop("SAE_FAST0_NS")
    for mode in ("fast", "slow"):
        for code, delay in enumerate(delays[f"{mode}_delays"]):
            result[f"SAE_{mode.upper()}_{code}_NS"] = sae0 + delay - delays["fast_delays"][0]
    result.update(timing)
    extra = {
        "block_share_one_mv": timing_figures["final_one_mv"],
        "block_share_zero_mv": timing_figures["final_zero_mv"],
        "block_regeneration_one_ns": latch_figures["regeneration_one_ns"],
        "block_regeneration_zero_ns": latch_figures["regeneration_zero_ns"],
        "delay_fast_departure_steps": delays["fast_departure_steps"],
        "delay_slow_departure_steps": delays["slow_departure_steps"],
    }
    missing = [name for name in PLUSARGS if name not in result]
    if missing:
        raise ModelError(f"no value for {', '.join(missing)}")
    return result, extra


def plusargs(values, coupling_scale, offset_mv, arrangement="folded"):
    args = [f"+{name}={values[name]:.6g}" for name in PLUSARGS]
    return args + [f"+COUPLING_SCALE={coupling_scale:g}", f"+OFFSET_MV={offset_mv:g}", f"+ARRANGEMENT={arrangement}"]


def compile_logic(folder, sources, name):
    """Compiles SystemVerilog copied into the run folder; tools may lowercase paths."""
    os.makedirs(folder, exist_ok=True)
    copies = []
    for source in sources:
        if not os.path.exists(source):
            raise ModelError(f"{source} is missing")
        copy = os.path.join(folder, os.path.basename(source))
        shutil.copyfile(source, copy)
        copies.append(os.path.basename(source))
    result = subprocess.run(["iverilog", "-g2012", "-o", f"{name}.vvp"] + copies, cwd=folder,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed on {name}: {result.stderr.strip()}")
    return f"{name}.vvp"


def run_logic(folder, image, args):
    result = subprocess.run(["vvp", "-N", image] + args, cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    with open(os.path.join(folder, image.replace(".vvp", ".log")), "w") as handle:
        handle.write(text)
    if result.returncode != 0 or re.search(r"^(FATAL|ERROR)", text, re.MULTILINE):
        raise ModelError(f"vvp {image} failed: {text.strip().splitlines()[-1] if text.strip() else result.returncode}")
    return parse_figures(text, image)


def calibrate(folder, values, mode, coupling_scale, offset_mv=0.0):
    """Full sweep from code 0 on the model: (cal_code, failed_codes, cal_fail)."""
    image = compile_logic(folder, [CAL_SOURCE, MODEL_SOURCE, SWEEP_SOURCE], "model_cal")
    args = plusargs(values, coupling_scale, offset_mv) + [f"+FAST={1 if mode == 'fast' else 0}"]
    figures = run_logic(folder, image, args)
    code, failed, fail = need(figures, ["cal_code", "failed_codes", "cal_fail"], "model_cal")
    return int(code), int(failed), int(fail)


def model_choice(env, loads, mode, coupling_scale):
    """The model's calibrated code at this corner, for a transistor read run to start below,
    and the latch noise it was found with."""
    values, _ = parameters(env, loads)
    code, _, _ = calibrate(os.path.join(env["SIGNOFF_DIR"], f"model_sweep_{mode}"), values, mode, coupling_scale, 0.0)
    return code, values["NOISE_MV"]
