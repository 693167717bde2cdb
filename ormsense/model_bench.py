"""Model bench: the real-number model's sense time against the transistors' on core3."""
import argparse
import os
import resource
import sys

from . import model_params, netlist

ROOT = model_params.ROOT
READ_SOURCE = os.path.join(ROOT, "benches", "model_read.sv")

# One write of all ones opens rows 0 and 1 together, which leaves row 0 high on bl and
# row 1 at 0 V on blb, as two writes would. Then a read of each, so both cell levels are
# read with both neighbours swinging the other way. Times in ns, at the 50 MHz cycle of
# fast mode; sae rises 1 ns after the word line's driver input falls.
WRITE_NS = 1.0
READS = [(0, 20.0), (1, 30.0)]
STOP_NS = 36.0
# din holds between reads, as the calibration logic holds it, and takes its new value
# while the pair is precharged, when the control's input latch is open.
DIN_FALL_NS = 15.0
# iso's source falls this long before sae's, which the kit buffer delays a little more
ISO_LEAD_NS = 0.15


def edges(pairs, vdd_name):
    """pwl text for a signal that is high over each (start, stop) window."""
    points = ["0 0"]
    for start, stop in pairs:
        points.append(f"{start}n 0 {start + 0.1}n {{{vdd_name}}} {stop}n {{{vdd_name}}} {stop + 0.1}n 0")
    return "pwl(" + " ".join(points) + ")"


def read_deck(env):
    rows = " ".join(f"wl{r}" for r in range(16))
    lines = [
        "* model bench: core3 read of all ones, middle pair sense time",
        *model_params.header(env),
        model_params.SOLVER,
        '.include "kit_cells.spice"',
        model_params.TIMING_LOADS,
        "vdd vdd 0 {vdd}",
        "vpp vpp 0 {vpp}",
        "vss vss 0 0",
        "vhalf_src vhalf_in 0 {vdd/2}",
        "rhalf vhalf_in vhalf 1k",
        f"xdut bl0 blb0 bl1 blb1 bl2 blb2 sl0 slb0 sl1 slb1 sl2 slb2 {rows} dwle dwlo pre wde din0 din1 din2 iso sae sae_b"
        " pend vhalf vdd vss core3",
        "rpend pend vdd 20k",
        "",
        "* output latch inputs as load, one foot device on each latch node",
        ".subckt model_node_load node VSS",
        "xfoot VSS node VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
        ".ends model_node_load",
    ]
    for node in ("sl0", "slb0", "sl1", "slb1", "sl2", "slb2"):
        lines.append(f"xload_{node} {node} vss model_node_load")
    lines += [
        "",
        "* word lines: the macro's VPP inverter, fed from the level shifter's swing",
        ".subckt model_wl_inverter in wl VPP VSS",
        "xdp wl in VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58",
        "xdn wl in VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58",
        ".ends model_wl_inverter",
        "* An idle word line keeps only its inverter's pull-down, on at VPP, because the off",
        "* pfet adds nothing but leakage and device evaluations.",
        ".subckt model_wl_idle wl VPP VSS",
        "xdn wl VPP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58",
        ".ends model_wl_idle",
    ]
    opened = {row: [] for row in range(16)}
    for row in (0, 1):
        opened[row].append((WRITE_NS + 0.8, WRITE_NS + 8.3))
    for row, start in READS:
        opened[row].append((start + 0.8, start + 5.3))
    dummy = {"dwle": [], "dwlo": []}
    for row in range(16):
        for window in opened[row]:
            if window not in dummy["dwle" if row % 2 == 0 else "dwlo"]:
                dummy["dwle" if row % 2 == 0 else "dwlo"].append(window)
    for name, windows in list((f"wl{row}", opened[row]) for row in range(16)) + list(dummy.items()):
        if not windows:
            lines.append(f"xd{name} {name} vpp vss model_wl_idle")
            continue
        points = ["0 {vpp}"]
        for start, stop in sorted(windows):
            points.append(f"{start}n {{vpp}} {start + 0.1}n 0 {stop}n 0 {stop + 0.1}n {{vpp}}")
        lines.append(f"v{name} {name}_in 0 pwl(" + " ".join(points) + ")")
        lines.append(f"r{name} {name}_in {name}_g 1k")
        lines.append(f"xd{name} {name}_g {name} vpp vss model_wl_inverter")
    pre_low = [(WRITE_NS, WRITE_NS + 9.3)] + [(start, start + 6.3) for _, start in READS]
    sae = [(WRITE_NS + 1.8, WRITE_NS + 8.8)] + [(start + 1.8, start + 5.8) for _, start in READS]
    wde = [(WRITE_NS + 0.1, WRITE_NS + 8.8)]
    pre_points = ["0 {vdd}"]
    for start, stop in pre_low:
        pre_points.append(f"{start}n {{vdd}} {start + 0.1}n 0 {stop}n 0 {stop + 0.1}n {{vdd}}")
    saeb_points = ["0 {vdd}"]
    for start, stop in sae:
        saeb_points.append(f"{start}n {{vdd}} {start + 0.1}n 0 {stop}n 0 {stop + 0.1}n {{vdd}}")
    din = f"pwl(0 {{vdd}} {DIN_FALL_NS}n {{vdd}} {DIN_FALL_NS + 0.1}n 0)"
    # iso falls just before sae in each read and rises once the latch has resolved; it
    # stays high through the write, as the control holds it
    iso_points = ["0 {vpp}"]
    for _, start in READS:
        cut = start + 1.8 - ISO_LEAD_NS
        iso_points.append(f"{cut}n {{vpp}} {cut + 0.1}n 0 {start + 3.3}n 0 {start + 3.4}n {{vpp}}")
    lines += [
        "",
        "* control through kit buffers",
        "vpre pre_src 0 pwl(" + " ".join(pre_points) + ")",
        "viso iso_src 0 pwl(" + " ".join(iso_points) + ")",
        "riso iso_src iso 500",
        "* the other five latches' isolation gates",
        "ciso iso vss 25f",
        f"vsae sae_src 0 {edges(sae, 'vdd')}",
        "vsaeb saeb_src 0 pwl(" + " ".join(saeb_points) + ")",
        f"vwde wde_src 0 {edges(wde, 'vdd')}",
        f"vdin din_src 0 {din}",
        "xbpre pre_src vss vss vdd vdd pre sky130_fd_sc_hd__buf_4",
        "xbsae sae_src vss vss vdd vdd sae sky130_fd_sc_hd__buf_4",
        "xbsaeb saeb_src vss vss vdd vdd sae_b sky130_fd_sc_hd__buf_4",
        "xbwde wde_src vss vss vdd vdd wde sky130_fd_sc_hd__buf_4",
        "xbdin0 din_src vss vss vdd vdd din0 sky130_fd_sc_hd__buf_4",
        "xbdin1 din_src vss vss vdd vdd din1 sky130_fd_sc_hd__buf_4",
        "xbdin2 din_src vss vss vdd vdd din2 sky130_fd_sc_hd__buf_4",
        "* the switches of the macro's other five latches",
        "xsae_rest sae sae_rest vss model_sense_line count=5",
        "xsaeb_rest sae_b saeb_rest vdd model_sense_line_b count=5",
        "",
        ".control",
        "save bl1 blb1 sl1 slb1 iso sae wl0 wl1",
        f"tran 20p {STOP_NS}n 0 1n",
        f"let half = {float(env['SIGNOFF_VDD']) / 2}",
        f"let vpp_half = {float(env['SIGNOFF_VPP']) / 2}",
        "let diff = v(sl1) - v(slb1)",
    ]
    for row, start in READS:
        stop = start + 5.3
        lines += [
            f"let tsae = {model_params.SENTINEL}",
            f"let twl = {model_params.SENTINEL}",
            f"let thalf = {model_params.SENTINEL}",
            f"let dv = {model_params.SENTINEL}",
            f"meas tran tsae when v(sae)=$&half rise=1 from={start}n to={stop}n",
            f"meas tran twl when v(wl{row})=$&vpp_half rise=1 from={start}n to={stop}n",
            "meas tran dv find diff at=$&tsae",
            f"meas tran thalf when diff=$&half rise=1 from=$&tsae to={stop}n",
            f"let sense_ns_row{row} = 1e9*(thalf - tsae)",
            f"let sae_after_wl_ns_row{row} = 1e9*(tsae - twl)",
            f"let dv_sae_mv_row{row} = 1000*dv",
            f"echo transistor_sense_ns_row{row} = $&sense_ns_row{row}",
            f"echo transistor_sae_after_wl_ns_row{row} = $&sae_after_wl_ns_row{row}",
            f"echo transistor_dv_sae_mv_row{row} = $&dv_sae_mv_row{row}",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def transistor_read(env):
    figures = model_params.run_with_kit_cells(env, "core3_read", read_deck(env), ["sky130_fd_sc_hd__buf_4"])
    names = [f"transistor_{name}_row{row}" for row, _ in READS for name in ("sense_ns", "sae_after_wl_ns", "dv_sae_mv")]
    model_params.need(figures, names, "core3_read")
    for row, _ in READS:
        if figures[f"transistor_sense_ns_row{row}"] <= 0.0:
            raise model_params.ModelError(f"core3_read: no sense time on row {row}")
    return figures


def model_read(env, values, coupling_scale, transistor):
    """The same reads on the model, sae placed against the word line as in core3."""
    folder = os.path.join(env["SIGNOFF_DIR"], "model_read")
    image = model_params.compile_logic(folder, [model_params.MODEL_SOURCE, READ_SOURCE], "model_read")
    args = model_params.plusargs(values, coupling_scale, 0.0)
    for row, _ in READS:
        args.append(f"+SAE_ROW{row}_NS={values['WL_NS'] + transistor[f'transistor_sae_after_wl_ns_row{row}']:.6g}")
        args.append(f"+DV_SAE_ROW{row}_MV={transistor[f'transistor_dv_sae_mv_row{row}']:.6g}")
    figures = model_params.run_logic(folder, image, args)
    names = [f"model_{name}_row{row}" for row, _ in READS for name in ("sense_ns", "sense_from_sae_ns", "dv_sae_mv", "bit")]
    model_params.need(figures, names, "model_read")
    return figures


def sense_error_pct(transistor, model):
    """Worst relative difference of the sense times over the reads, in percent, with the
    model started from the transistors' differential at sae, so that the comparison tests
    the latch equation alone."""
    worst = 0.0
    for row, _ in READS:
        reference = transistor[f"transistor_sense_ns_row{row}"]
        if reference <= 0.0:
            raise model_params.ModelError(f"no transistor sense time on row {row}")
        if model[f"model_bit_row{row}"] != 1:
            raise model_params.ModelError(f"the model read row {row} wrong")
        worst = max(worst, 100.0 * abs(model[f"model_sense_from_sae_ns_row{row}"] - reference) / reference)
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--coupling-scale", type=float, default=1.0)
    args = parser.parse_args(argv)
    try:
        env = model_params.environment()
        with open(env["SIGNOFF_NETLIST"]) as handle:
            loads = netlist.middle_pair_loads(handle.read())
        values, extra = model_params.parameters(env, loads)
        extraction_cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        transistor = transistor_read(env)
        model = model_read(env, values, args.coupling_scale, transistor)
        error = sense_error_pct(transistor, model)
        sweeps = {}
        for mode in ("fast", "slow"):
            folder = os.path.join(env["SIGNOFF_DIR"], f"sweep_{mode}")
            sweeps[mode] = model_params.calibrate(folder, values, mode, args.coupling_scale, 0.0)
    except (model_params.ModelError, netlist.NetlistError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    for name in model_params.PLUSARGS:
        print(f"{name.lower()} = {values[name]:.6g}")
    print(f"coupling_scale = {args.coupling_scale:g}")
    print("offset_mv = 0")
    for name, value in extra.items():
        print(f"{name} = {value:.4g}")
    for name, value in list(transistor.items()) + list(model.items()):
        print(f"{name} = {value:.4f}")
    for mode, (code, failed, fail) in sweeps.items():
        print(f"model_cal_code_{mode} = {code}")
        print(f"model_failed_codes_{mode} = {failed}")
        print(f"model_cal_fail_{mode} = {fail}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"extraction_cpu_s = {extraction_cpu:.1f}")
    print(f"bench_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"sense_error_pct = {error:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
