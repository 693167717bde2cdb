"""Read bench of the whole macro: calibration, verify reads and user words.

Runs once for a corner under signoff (or by hand with the same variables set),
with the calibration logic co-simulated in ngspice through d_cosim.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
import zlib

import numpy

from . import measure, model_params, netlist, patterns, rawfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COSIM = {
    True: os.path.join(ROOT, "build", "cosim", "read_cosim.vvp"),
    False: os.path.join(ROOT, "build", "cosim", "read_cosim_verify.vvp"),
}
PERIOD_NS = {"fast": 20.0, "slow": 40.0}
MAX_CYCLES = 420
RESET_CYCLES = 2
BENCH_CELLS = ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__inv_1"]

DIGITAL_IN = ["clk", "rst_n", "mode", "sc3", "sc2", "sc1", "sc0"] + [f"q{i}" for i in range(7, -1, -1)]
DIGITAL_OUT = (
    ["c_en", "c_we", "c_a3", "c_a2", "c_a1", "c_a0"]
    + [f"c_d{i}" for i in range(7, -1, -1)]
    + ["c_t3", "c_t2", "c_t1", "c_t0", "c_fast", "ready", "cal3", "cal2", "cal1", "cal0", "cal_fail", "ph1", "ph0", "done"]
)
DRIVEN = ["en", "we", "a3", "a2", "a1", "a0"] + [f"d{i}" for i in range(7, -1, -1)] + ["t3", "t2", "t1", "t0", "fast"]


BITS = {"macro": 8, "core3": 3}

# ngspice lowercases the path in sim_args, so an absolute path with a capital letter
# anywhere (a clone under /tmp/CI, a corner folder) leaves vvp without its file and
# the co-simulation waiting for ever. The logic is copied into the run folder instead.
LOGIC_COPY = "logic.vvp"


class BenchError(Exception):
    pass


def sae_node(target, bit):
    return f"xmac.sae_p{bit}" if target == "macro" else "xmac.sae"


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VPP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"missing environment: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def core3_macro():
    """core3 with the macro's own control, word lines, delay line and three output latches."""
    rows = " ".join(f"wl{r}" for r in range(16))
    data = " ".join(f"d{i}" for i in range(7, -1, -1))
    registered = " ".join(f"rd{i}" for i in range(7, -1, -1))
    lines = [
        ".subckt core3_macro clk en we a3 a2 a1 a0 " + data + " t3 t2 t1 t0 fast q2 q1 q0 dout2 dout1 dout0",
        "+ VDD VPP VHALF VSS",
        f"xcontrol clk en we a3 a2 a1 a0 {data} dl_out pend ra3 ra2 ra1 ra0 {registered} pre wl_en dl_in wde iso sae sae_b ole VDD VPP VSS control",
        "xdelay dl_in dl_out t3 t2 t1 t0 fast VDD VSS delay_line",
        f"xwordline ra3 ra2 ra1 ra0 wl_en {rows} dwle dwlo VDD VPP VSS wordline_driver",
        f"xcore bl0 blb0 bl1 blb1 bl2 blb2 sl0 slb0 sl1 slb1 sl2 slb2 {rows} dwle dwlo pre wde rd0 rd1 rd2 iso sae sae_b pend VHALF VDD VSS core3",
    ]
    for bit in range(3):
        lines.append(f"xout{bit} sl{bit} slb{bit} ole q{bit} dout{bit} VDD VSS out_latch")
    lines.append(".ends core3_macro")
    return "\n".join(lines) + "\n"


# Latch input noise: one seeded value a read, held from the start of the access across the
# cut, stepped onto sl and slb through small capacitors. The step lands while iso is high,
# so it spreads over the latch node and its line, and the differential it leaves is
# NOISE_COUPLING over that total. The latch node is taken as 20 fF.
NOISE_COUPLING_FF = 0.5
NOISE_NODE_FF = 20.0
NOISE_STEP_NS = 0.2


def noise_seed(env, mode, coupling_scale, target):
    """A fixed seed for each corner, sample and bench."""
    key = f"{env.get('SIGNOFF_CORNER', '')}:{env.get('SIGNOFF_SEED', '')}:{mode}:{coupling_scale:g}:{target}"
    return zlib.crc32(key.encode())


def noise_lines(bits, sigma_mv, line_total_ff, seed, period, cycles):
    """Seeded PWL steps, one value a cycle, on each latch's nodes."""
    generator = numpy.random.default_rng(seed)
    values = generator.normal(0.0, sigma_mv * 1e-3, size=(bits, cycles))
    scale = (line_total_ff + NOISE_NODE_FF) / NOISE_COUPLING_FF
    lines = [f"* latch input noise, {sigma_mv:.3f} mV rms at the cut, seed {seed}"]
    for bit in range(bits):
        points = ["0 0"]
        for cycle in range(1, cycles):
            rise = cycle * period + NOISE_STEP_NS
            fall = cycle * period + period / 2 + 1.0
            step = scale * values[bit, cycle] / 2
            points.append(f"{rise:.3f}n 0 {rise + 0.05:.3f}n {step:.5g} {fall:.3f}n {step:.5g} {fall + 0.05:.3f}n 0")
        lines.append(f"vnoise{bit} noise{bit} 0 pwl({' '.join(points)})")
        lines.append(f"enoise{bit} noiseb{bit} 0 noise{bit} 0 -1")
        lines.append(f"cnoise{bit} noise{bit} xmac.sl{bit} {NOISE_COUPLING_FF}f")
        lines.append(f"cnoiseb{bit} noiseb{bit} xmac.slb{bit} {NOISE_COUPLING_FF}f")
    return lines


def pair_parameters(loads, coupling_scale):
    """The macro's bitline_pair parameters from the middle pair of the drawn core3.

    Cc and Cd are scaled for the coupling margin run; the ground capacitance and
    resistance of the lines are not.
    """
    return {
        "cc": 0.5 * (loads["cc_left"] + loads["cc_right"]) * coupling_scale,
        "ccp": loads["cc_pair"] * coupling_scale,
        "cd": loads["cd"] * coupling_scale,
        "cw": loads["cw_bl"],
        "cwb": loads["cw_blb"],
        "rw": loads["rw_bl"],
        "rwb": loads["rw_blb"],
    }


def build_deck(env, mode, coupling_scale, start_code, loads, target="macro", user=True, noise_mv=None):
    vdd = float(env["SIGNOFF_VDD"])
    vpp = float(env["SIGNOFF_VPP"])
    period = PERIOD_NS[mode]
    high = period / 2
    tstop = MAX_CYCLES * period
    release = RESET_CYCLES * period + 0.25 * period

    with open(env["SIGNOFF_NETLIST"]) as handle:
        cells_text = handle.read()
    extra_cells = netlist.kit_cells(BENCH_CELLS, netlist.defined_subcircuits(cells_text))
    with open(os.path.join(env["SIGNOFF_DIR"], "bench_cells.spice"), "w") as handle:
        handle.write(extra_cells or "* none\n")

    bits = BITS[target]
    mode_level = vdd if mode == "fast" else 0.0
    code_bits = [(start_code >> bit) & 1 for bit in (3, 2, 1, 0)]
    lines = [
        f"* ormsense read bench, {mode} mode, coupling x{coupling_scale:g}",
        f'.include "{env["SIGNOFF_HEADER"]}"',
        f'.include "{env["SIGNOFF_NETLIST"]}"',
        '.include "bench_cells.spice"',
        f'.include "{ROOT}/spice/ormsense.spice"' if target == "macro" else "",
        core3_macro() if target == "core3" else "",
        ".options reltol=1e-3 klu",
        "",
        "* supplies; the drivers and pin loads have their own",
        f"vvdd VDD 0 {vdd}",
        f"vvpp VPP 0 {vpp}",
        f"vvhalf vhalf_source 0 {vdd / 2}",
        "rvhalf vhalf_source VHALF 1k",
        f"vbench VDDB 0 {vdd}",
        "* the input drivers' own supply, counted in the power figure",
        f"vinputs VDDI 0 {vdd}",
        "",
        "* clock through a kit buffer",
        f"vclk clk_source 0 pulse(0 {vdd} {period}n 100p 100p {high - 0.1}n {period}n)",
        "xclk clk_source VSS VSS VDDI VDDI clk sky130_fd_sc_hd__buf_8",
        "vvss VSS 0 0",
        "",
        "* reset, mode and start code",
        f"vrst rst_source 0 pwl(0 0 {release}n 0 {release + 0.1}n {vdd})",
        "rrst rst_source rst_n 1k",
        f"vmode mode_source 0 {mode_level}",
        "rmode mode_source mode 1k",
    ]
    for index, bit in zip((3, 2, 1, 0), code_bits):
        lines.append(f"vsc{index} sc{index} 0 {vdd * bit}")
    # the pattern repeats every three bits, so three pairs stand for all eight
    sources = DIGITAL_IN[:7] + [f"q{i % bits}" for i in range(7, -1, -1)]
    lines += [
        "",
        "* calibration logic and user traffic",
        f"aadc [{' '.join(sources)}] [{' '.join('g_' + n for n in DIGITAL_IN)}] to_logic",
        f".model to_logic adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p)",
        f"alogic [{' '.join('g_' + n for n in DIGITAL_IN)}] [{' '.join('g_' + n for n in DIGITAL_OUT)}] null logic",
        f'.model logic d_cosim simulation="ivlng" sim_args=["{LOGIC_COPY}"]',
        f"adac [{' '.join('g_' + n for n in DIGITAL_OUT)}] [{' '.join(DIGITAL_OUT)}] to_analog",
        f".model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)",
    ]
    for name in DIGITAL_OUT:
        lines.append(f"rload_{name} {name} 0 1Meg")
    lines.append("")
    lines.append("* core inputs through kit buffers")
    for name, pin in zip(DIGITAL_OUT[:19], DRIVEN):
        lines.append(f"xdrive_{pin} {name} VSS VSS VDDI VDDI {pin} sky130_fd_sc_hd__buf_1")
    lines.append("")
    lines.append("* q loads of the bridge, dout pin loads")
    for bit in range(bits):
        lines.append(f"cq{bit} q{bit} 0 5f")
        lines.append(f"xpin{bit} dout{bit} VSS VSS VDDB VDDB pin_load{bit} sky130_fd_sc_hd__inv_1")
        lines.append(f"cpin{bit} dout{bit} 0 10f")
    pins = (
        "clk en we a3 a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0 t3 t2 t1 t0 fast "
        + " ".join(f"q{i}" for i in range(bits - 1, -1, -1))
        + " "
        + " ".join(f"dout{i}" for i in range(bits - 1, -1, -1))
    )
    if target == "macro":
        values = " ".join(f"{name}={value:.4e}" for name, value in pair_parameters(loads, coupling_scale).items())
        dut = f"xmac {pins} VDD VPP VHALF VSS ormsense {values}"
    else:
        dut = f"xmac {pins} VDD VPP VHALF VSS core3_macro"
    lines += ["", "* device under test", dut, ""]
    # a balanced latch with nothing at the cut must decide at random, as silicon does
    if noise_mv is None or not noise_mv > 0.0:
        raise BenchError(f"no latch noise for the read ({noise_mv})")
    params = pair_parameters(loads, coupling_scale)
    line_total = 1e15 * (params["cw"] + params["ccp"] + params["cc"]) + 25.0
    seed = noise_seed(env, mode, coupling_scale, target)
    lines += noise_lines(bits, noise_mv, line_total, seed, period, MAX_CYCLES) + [""]
    saved = ["clk", "ready", "done", "ph1", "ph0", "c_we", "c_a3", "c_a2", "c_a1", "c_a0", "cal_fail"]
    saved += [f"c_d{i}" for i in range(8)] + [f"cal{i}" for i in range(4)] + [f"c_t{i}" for i in range(4)]
    saved += [f"dout{i}" for i in range(bits)]
    saved += [f"xmac.bl{i}" for i in range(bits)] + [f"xmac.blb{i}" for i in range(bits)]
    saved += [f"xmac.sl{i}" for i in range(bits)] + [f"xmac.slb{i}" for i in range(bits)]
    saved += ["xmac.iso" if target == "core3" else "xmac.iso_p0", "xmac.pend", "xmac.ole"]
    saved += sorted(set(sae_node(target, i) for i in range(bits)))
    saved += ["xmac.wl0", "xmac.wl15", "xmac.wl_en", "xmac.dl_out"]
    vectors = " ".join(f"v({name})" for name in saved) + " i(vvdd) i(vvpp) i(vvhalf) i(vinputs) v(vhalf_source) v(VDD) v(VPP)"
    lines += [
        f".save {vectors}",
        # a largest step of 2 ns kept every figure within 0.1% of 0.5 ns and saved 6% of the iterations
        f".tran 2n {tstop}n",
        "",
        ".control",
        f"stop when v(done) gt {vdd / 2}",
        "run",
        "rusage everything",
        "set filetype=binary",
        f"write read.raw {vectors}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_ngspice(directory, deck):
    # The co-simulated logic makes ngspice cut trtol from 7 to 1 for the whole circuit.
    # At 2 every figure of a read run stayed within 1.1% of 1 with a quarter fewer points;
    # at 3 the access time moved 2.3%.
    with open(os.path.join(directory, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset xtrtol=2\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n")
    with open(os.path.join(directory, "read.cir"), "w") as handle:
        handle.write(deck)
    raw = os.path.join(directory, "read.raw")
    if os.path.exists(raw):
        os.remove(raw)
    with open(os.path.join(directory, "ngspice.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "read.cir"], cwd=directory, stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(directory, "ngspice.log")) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}; see {directory}/ngspice.log")
    for pattern in (r"^Error", r"singular matrix", r"Timestep too small", r"doAnalyses: .*failed"):
        if re.search(pattern, text, re.MULTILINE | re.IGNORECASE):
            raise BenchError(f"ngspice reported '{pattern}'; see {directory}/ngspice.log")
    if not os.path.exists(raw):
        raise BenchError("ngspice wrote no raw file")
    return text


def accesses(t, waves, vdd):
    """Every access after ready: (rise, fall, phase, row, din) in order."""
    level = vdd / 2
    get = lambda name: rawfile.vector(waves, name)
    ready = measure.crossings(t, get("ready"), level, rising=True)
    if ready.size == 0:
        raise BenchError("ready never rose: calibration did not finish")
    rises = measure.crossings(t, get("clk"), level, rising=True, start=ready[0])
    falls = measure.crossings(t, get("clk"), level, rising=False, start=ready[0])
    found = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size == 0:
            break
        fall = later[0]
        phase = int(measure.bits_at(t, [get("ph1"), get("ph0")], rise, level)[0])
        if phase == 0:
            continue
        row = int(measure.bits_at(t, [get(f"c_a{i}") for i in (3, 2, 1, 0)], rise, level)[0])
        din = int(measure.bits_at(t, [get(f"c_d{i}") for i in range(7, -1, -1)], rise, level)[0])
        found.append((rise, fall, phase, row, din))
    return found, ready[0]


def figures(waves, vdd, start_code, target="macro", user=True):
    t = waves["time"]
    level = vdd / 2
    get = lambda name: rawfile.vector(waves, name)
    found, ready_time = accesses(t, waves, vdd)
    verify = [item for item in found if item[2] == 1]
    if len(verify) != len(patterns.verify_order()):
        raise BenchError(f"{len(verify)} verify reads seen, {len(patterns.verify_order())} expected")
    if [item[3] for item in verify] != patterns.verify_order():
        raise BenchError("verify reads went to the wrong rows")

    bits = BITS[target]
    mask = (1 << bits) - 1
    douts = [get(f"dout{i}") for i in range(bits - 1, -1, -1)]
    memory = {}
    verify_read, verify_expected, user_read, user_expected, windows, judged = [], [], [], [], [], []
    for rise, fall, phase, row, din in found:
        if phase == 2:
            memory[row] = din & mask
            continue
        word = int(measure.bits_at(t, douts, fall, level)[0])
        if phase == 1:
            verify_read.append(word)
            verify_expected.append(patterns.row_word(row) & mask)
            judged.append((rise, fall, patterns.row_word(row) & mask))
        else:
            if row not in memory:
                raise BenchError(f"user read of row {row} before any user write")
            user_read.append(word)
            user_expected.append(memory[row])
        windows.append((rise, fall))
    expected_user = len(patterns.USER_WORDS) if user else 0
    if len(user_read) != expected_user:
        raise BenchError(f"{len(user_read)} user reads seen, {expected_user} expected")

    pairs = [(get(f"xmac.bl{i}"), get(f"xmac.blb{i}"), get(sae_node(target, i))) for i in range(bits)]
    # the window closes at the next rising clock edge, whatever that cycle does
    power_stop = [rise for rise in measure.crossings(t, get("clk"), level, rising=True, start=verify[-1][0]) if rise > verify[-1][0]]
    if not power_stop:
        raise BenchError("no clock edge after the verify reads to close the power window")
    supplies = [
        (get("vdd"), waves["i(vvdd)"]),
        (get("vpp"), waves["i(vvpp)"]),
        (get("vhalf_source"), waves["i(vvhalf)"]),
        (get("vdd"), waves["i(vinputs)"]),
    ]
    code = int(measure.bits_at(t, [get(f"cal{i}") for i in (3, 2, 1, 0)], t[-1], level)[0])
    failed = bool(measure.sample(t, get("cal_fail"), t[-1])[0] > level)
    return {
        "read_errors": measure.bit_errors(verify_read, verify_expected),
        "user_errors": measure.bit_errors(user_read, user_expected) if user else None,
        "bl_diff_mv": measure.bl_diff_mv(t, pairs, judged, level),
        "access_ns": measure.access_ns(t, get("clk"), douts, windows, level),
        "power_mw": measure.mean_power_mw(t, supplies, verify[0][0], power_stop[0]),
        "cal_code": code,
        "cal_fail": int(failed),
        # with cal_fail the logic keeps the range's last code, which failed too
        "failed_codes": (code + 1 - start_code) if failed else (code - 1 - start_code),
        "first_pass_code": -1 if failed else code - 1,
        "ready_ns": ready_time * 1e9,
    }


def printed_figures(target, user):
    """The figures a run prints, in order."""
    if target == "core3":
        return ["read_errors", "bl_diff_mv", "cal_code", "failed_codes", "first_pass_code"]
    printed = ["read_errors", "user_errors", "bl_diff_mv", "access_ns", "power_mw", "cal_code", "failed_codes", "first_pass_code"]
    if not user:
        printed.remove("user_errors")
    return printed


def fast_last_code():
    """The fast range's last usable code, as the calibration logic sets it."""
    with open(os.path.join(ROOT, "rtl", "ormsense_cal.sv")) as handle:
        match = re.search(r"parameter int FAST_LAST_CODE = (\d+)", handle.read())
    if not match:
        raise BenchError("the logic sets no FAST_LAST_CODE")
    return int(match.group(1))


def start_below(model_code):
    """The transistors' search starts three codes below the model's choice, clamped at 0."""
    if not 0 <= model_code <= 15:
        raise BenchError(f"the model chose code {model_code}")
    return max(0, model_code - 3)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--mode", choices=sorted(PERIOD_NS), required=True)
    parser.add_argument("--coupling-scale", type=float, default=1.0)
    # by default the search starts three codes below the model's choice at this corner
    parser.add_argument("--start-code", type=int, default=None)
    # start one below the fast range's last usable code, to judge the access there
    parser.add_argument("--start-last", action="store_true")
    parser.add_argument("--target", choices=sorted(BITS), default="macro")
    # user words cost eight accesses, so only the run whose rows read them has them
    parser.add_argument("--no-user", dest="user", action="store_false")
    args = parser.parse_args(argv)
    try:
        env = environment()
        if not os.path.exists(COSIM[args.user]):
            raise BenchError(f"{COSIM[args.user]} is missing: run make first")
        with open(env["SIGNOFF_NETLIST"]) as handle:
            loads = netlist.middle_pair_loads(handle.read())
        model_code = None
        if args.start_last:
            args.start_code = fast_last_code() - 1
        if args.start_code is None:
            model_code, noise_mv = model_params.model_choice(env, loads, args.mode, args.coupling_scale)
            args.start_code = start_below(model_code)
        else:
            noise_mv = model_params.noise_sigma_mv(env)
        deck = build_deck(env, args.mode, args.coupling_scale, args.start_code, loads, args.target, args.user, noise_mv)
        shutil.copyfile(COSIM[args.user], os.path.join(env["SIGNOFF_DIR"], LOGIC_COPY))
        log = run_ngspice(env["SIGNOFF_DIR"], deck)
        waves = rawfile.read_raw(os.path.join(env["SIGNOFF_DIR"], "read.raw"))
        results = figures(waves, float(env["SIGNOFF_VDD"]), args.start_code, args.target, args.user)
    except (BenchError, measure.MeasureError, netlist.NetlistError, rawfile.RawFileError, model_params.ModelError, OSError) as error:
        print(f"read bench failed: {error}", file=sys.stderr)
        return 1

    stats = {}
    if model_code is not None:
        stats["model_cal_code"] = model_code
    stats["start_code"] = args.start_code
    stats["noise_mv"] = f"{noise_mv:.4f}"
    with open(os.path.join(env["SIGNOFF_DIR"], "read.cir")) as handle:
        deck_text = handle.read()
    with open(env["SIGNOFF_NETLIST"]) as handle:
        deck_text += handle.read()
    if args.target == "macro":
        with open(os.path.join(ROOT, "spice", "ormsense.spice")) as handle:
            deck_text += handle.read()
    try:
        stats["transistors"] = netlist.transistor_count(deck_text, "ormsense" if args.target == "macro" else "core3_macro")
    except netlist.NetlistError as error:
        print(f"read bench failed: {error}", file=sys.stderr)
        return 1
    for key, pattern in (("analysis_s", r"Total analysis time.*=\s*([0-9.eE+-]+)"), ("points", r"Transient timepoints\s*=\s*([0-9]+)")):
        match = re.search(pattern, log)
        if match:
            stats[key] = match.group(1)
    with open(os.path.join(env["SIGNOFF_DIR"], "bench_stats.txt"), "w") as handle:
        for key, value in pair_parameters(loads, args.coupling_scale).items():
            handle.write(f"{key} {value:.4e}\n")
        for key, value in stats.items():
            handle.write(f"{key} {value}\n")
        for key, value in results.items():
            handle.write(f"{key} {value}\n")
    printed = printed_figures(args.target, args.user)
    for key, value in pair_parameters(loads, args.coupling_scale).items():
        scaled = value * 1e15 if key.startswith("c") else value
        print(f"pair_{key}_{'ff' if key.startswith('c') else 'ohm'} = {scaled:.4g}")
    for key in ("model_cal_code", "start_code", "noise_mv", "transistors", "points", "analysis_s"):
        if key in stats:
            print(f"{key} = {stats[key]}")
    for key in printed:
        value = results[key]
        print(f"{key} = {value:.4f}" if isinstance(value, float) else f"{key} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
