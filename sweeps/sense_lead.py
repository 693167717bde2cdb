"""How early sense enable must fire for a latch offset to decide a read.

One column reads a stored 0 with an input offset that favours a 1, and sae fires
at a swept time against the word line. The decks go to build/sense_lead/ and the
table to build/sense_lead/results.txt.
"""
import itertools
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "sense_lead")
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A")
COMBINED = os.path.join(KIT, "libs.tech", "combined")
CELLS = os.path.join(KIT, "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")

CORNERS = {
    "tt_1v80_27C": ("tt", 1.80, 27, "nom", "res_typical__cap_typical"),
    "ss_1v62_0C": ("ss", 1.62, 0, "high", "res_high__cap_high"),
}
LEADS_NS = [-0.6, -0.4, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3]
OFFSETS_MV = [15, 25]

VARIANTS = {"drawn": (False, 1), "double": (False, 2), "isolated": (True, 1)}

# pass gates that cut the latch from its lines 50 ps before sae and reconnect it 0.6 ns later
PASS_GATES = """xiso_bl bl iso sl VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xiso_blb blb iso slb VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
"""


def latch_devices():
    """The device lines of spice/sense_amp.spice, continuations joined."""
    lines = []
    with open(os.path.join(ROOT, "spice", "sense_amp.spice")) as handle:
        for line in handle:
            line = line.strip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            elif line.lower().startswith("x"):
                lines.append(line)
    if len(lines) != 6:
        raise SystemExit(f"sense lead: expected 6 devices in spice/sense_amp.spice, found {len(lines)}")
    return lines


def latch(isolated, scale):
    """The drawn latch with the offset in series with xn_bl's gate, optionally cut from its lines."""
    inner = {"bl": "sl", "blb": "slb"} if isolated else {}
    body = []
    for line in latch_devices():
        name, *nodes = line.split()[:5]
        rest = line.split()[5:]
        nodes = [inner.get(node, node) for node in nodes[:3]] + nodes[3:]
        if name == "xn_bl":
            nodes[1] = "gate"
        body.append(" ".join([name] + nodes + rest + [f"m={scale}"]))
    offset = f"vos gate {inner.get('blb', 'blb')} dc {{-offset}}\n"
    return (".subckt latch_offset bl blb sae sae_b iso VDD VSS\n" + (PASS_GATES if isolated else "")
            + offset + "\n".join(body) + "\n.ends\n")


def header(corner):
    process, vdd, temp, rc, rescap = CORNERS[corner]
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in (f"parameters_fet_{process}", f"parameters_res_{rc}", f"parameters_cap_{rc}", "models_global",
                 "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors"):
        lines.append(f".include {COMBINED}/continuous/{name}.spice")
    lines += [f".include {COMBINED}/corners/{process}.spice", f".include {COMBINED}/corners/{process}/specialized_cells.spice",
              f".include {COMBINED}/rescap/{rescap}.spice", f".include {COMBINED}/rescap/{rescap}__lin.spice",
              f".temp {temp}", f".param vdd={vdd}", ".param vpp=3.3"]
    return "\n".join(lines) + "\n", vdd


def deck(corner, variant, lead, offset_mv):
    text, vdd = header(corner)
    isolated, scale = VARIANTS[variant]
    start = 5 + lead
    spice = os.path.join(ROOT, "spice")
    return f"""* sense lead, {variant} latch, {corner}, sae {lead:+.2f} ns from the word line, offset {offset_mv} mV
{text}.include {spice}/dram_cell.spice
.include {spice}/bitline_pair.spice
.include {spice}/precharge.spice
.include {CELLS}
.param offset={offset_mv / 1000}
{latch(isolated, scale)}
vdd vdd 0 {vdd}
vss vss 0 0
vhalf_src vhalf_in 0 {vdd / 2}
rhalf vhalf_in vhalf 1k

* row 0 holds 0 on bl, the reference on blb
xpair bl blb vhalf vhalf wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 dwle 0 rsn rsnb vss bitline_pair
ccright blb vhalf 0.63f
xpre bl blb rsn rsnb pre 0 0 vhalf vdd vss precharge
xsa bl blb sae sae_b iso vdd vss latch_offset
xfoot_bl vss bl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfoot_blb vss blb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* word lines through the driver's output resistance
vwl0 wl0_src 0 pwl(0 0 5n 0 5.5n {{vpp}})
vdwle dwle_src 0 pwl(0 0 5n 0 5.5n {{vpp}})
rwl0 wl0_src wl0 200
rdwle dwle_src dwle 200

* control through kit buffers
vpre pre_src 0 pwl(0 {vdd} 4n {vdd} 4.1n 0)
vsae sae_src 0 pwl(0 0 {start}n 0 {start + 0.1}n {vdd})
vsaeb saeb_src 0 pwl(0 {vdd} {start}n {vdd} {start + 0.1}n 0)
viso iso_src 0 pwl(0 {vdd} {start - 0.05}n {vdd} {start + 0.05}n 0 {start + 0.6}n 0 {start + 0.7}n {vdd})
xbpre pre_src vss vss vdd vdd pre sky130_fd_sc_hd__buf_4
xbsae sae_src vss vss vdd vdd sae sky130_fd_sc_hd__buf_4
xbsaeb saeb_src vss vss vdd vdd sae_b sky130_fd_sc_hd__buf_4
xbiso iso_src vss vss vdd vdd iso sky130_fd_sc_hd__buf_4
.ic v(xpair.sn0)=0

.control
set num_threads=1
tran 5p 14n
let diff = v(bl) - v(blb)
let t20 = 1e6
let tsae = 1e6
let final = 1e6
meas tran t20 when diff=-0.02 fall=1
meas tran tsae when v(sae)={vdd / 2} rise=1
meas tran final find diff at=13.5n
echo "result $&t20 $&tsae $&final"
.endc
.end
"""


def run(case):
    corner, variant, lead, offset = case
    name = f"{variant}_{corner}_{lead:+.2f}_{offset}mV"
    path = os.path.join(OUT, name + ".sp")
    with open(path, "w") as handle:
        handle.write(deck(corner, variant, lead, offset))
    result = subprocess.run(["ngspice", "-b", path], cwd=OUT, capture_output=True, text=True)
    match = re.search(r"^result (\S+) (\S+) (\S+)", result.stdout, re.MULTILINE)
    if result.returncode != 0 or not match:
        return case, None
    t20, tsae, final = (float(value) for value in match.groups())
    # a failed measure keeps its 1e6; t20 is only needed from the reference run
    if tsae > 1 or abs(final) > 1e3:
        return case, None
    return case, (t20, tsae, final)


def main():
    os.makedirs(OUT, exist_ok=True)
    # the signal's 20 mV point from a run whose latch fires long after it, with no offset
    references = [(corner, "drawn", 8.0, 0) for corner in CORNERS]
    cases = list(itertools.product(CORNERS, VARIANTS, LEADS_NS, OFFSETS_MV))
    with ThreadPoolExecutor(max_workers=int(os.environ.get("JOBS", "2"))) as pool:
        results = list(pool.map(run, references + cases))
    point = {}
    failed = 0
    for (corner, _, _, _), value in results[: len(references)]:
        if value is None or value[0] > 1:
            print(f"sense lead: no 20 mV point in the reference run at {corner}", file=sys.stderr)
            return 1
        point[corner] = value[0]
    lines = ["variant corner offset_mV sae_from_wl_ns sae_before_20mV_ns final_diff_V decided_by"]
    for (corner, variant, lead, offset), value in results[len(references):]:
        if value is None:
            lines.append(f"{variant} {corner} {offset} {lead:+.2f} - - measure failed")
            failed += 1
            continue
        _, tsae, final = value
        ahead = (point[corner] - tsae) * 1e9
        lines.append(f"{variant} {corner} {offset} {lead:+.2f} {ahead:.3f} {final:+.3f} {'offset' if final > 0 else 'cell'}")
    with open(os.path.join(OUT, "results.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
