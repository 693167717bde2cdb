"""The pattern set's first pass at code 0 on the macro, once with the latch's seeded input
noise and once without it, for doc/failures.md.

Both runs are the read bench's macro deck from start code 0, cut off after the first pass,
so the second differs only in its noise sources, which are set to zero. The macro's
schematic latches lean by a fraction of a millivolt; on the drawn core3 the drawn lean of
-2 to -4 mV decides a balanced latch by itself, with or without the noise.
"""
import os
import re
import shutil
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from ormsense import measure, model_params, netlist, patterns, rawfile, read_bench  # noqa: E402

# reset, settle, the pattern write and one pass of 16 reads at code 0
CYCLES = 40
BITS = 8
ISO = "xmac.iso_p0"
SAE = "xmac.sae_p0"
PLOT = os.path.join(read_bench.ROOT, "doc", "plots", "code0_noise.png")


def run(env, deck, name):
    folder = os.path.join(env["SIGNOFF_DIR"], name)
    os.makedirs(folder, exist_ok=True)
    shutil.copyfile(read_bench.COSIM[False], os.path.join(folder, read_bench.LOGIC_COPY))
    shutil.copyfile(os.path.join(env["SIGNOFF_DIR"], "bench_cells.spice"), os.path.join(folder, "bench_cells.spice"))
    read_bench.run_ngspice(folder, deck)
    return rawfile.read_raw(os.path.join(folder, "read.raw"))


def code0_reads(waves, vdd):
    """(rise, row, wrong bits) of every read before the trim first leaves code 0."""
    t = waves["time"]
    get = lambda name: rawfile.vector(waves, name)
    level = vdd / 2
    found = []
    seen = False
    for rise in measure.crossings(t, get("clk"), level, rising=True):
        if rise + 12e-9 > t[-1]:
            break
        code = int(measure.bits_at(t, [get(f"c_t{i}") for i in (3, 2, 1, 0)], rise, level)[0])
        # the trim sits at 15 through reset
        if code != 0:
            if seen:
                break
            continue
        seen = True
        writing = measure.sample(t, get("c_we"), rise)[0] > level
        row = int(measure.bits_at(t, [get(f"c_a{i}") for i in (3, 2, 1, 0)], rise, level)[0])
        if writing or not measure.crossings(t, get(ISO), level, rising=False, start=rise, stop=rise + 10e-9).size:
            continue
        decided = [measure.sample(t, get(f"xmac.sl{bit}"), rise + 9e-9)[0] > level for bit in range(BITS)]
        expected = [(patterns.row_word(row) >> bit) & 1 for bit in range(BITS)]
        found.append((rise, row, sum(int(a) != b for a, b in zip(decided, expected))))
    return found


def main():
    env = read_bench.environment()
    with open(env["SIGNOFF_NETLIST"]) as handle:
        loads = netlist.middle_pair_loads(handle.read())
    vdd = float(env["SIGNOFF_VDD"])
    noise_mv = model_params.noise_sigma_mv(env)
    deck = read_bench.build_deck(env, "fast", 1.0, 0, loads, "macro", user=False, noise_mv=noise_mv)
    period = read_bench.PERIOD_NS["fast"]
    deck = re.sub(r"^\.tran 2n \S+$", f".tran 2n {CYCLES * period}n", deck, flags=re.MULTILINE)
    quiet = re.sub(r"^(vnoise\d+ noise\d+ 0) pwl\(.*\)$", r"\1 0", deck, flags=re.MULTILINE)
    if quiet.count("\nvnoise") != BITS or quiet == deck:
        raise SystemExit("the noise sources were not found in the deck")
    runs = {"with noise": run(env, deck, "noisy"), "without noise": run(env, quiet, "quiet")}

    figure, axes = plt.subplots(1, 2, figsize=(10, 4), sharey=True)
    for axis, (title, waves) in zip(axes, runs.items()):
        reads = code0_reads(waves, vdd)
        if not reads:
            raise SystemExit(f"{title}: no read at code 0")
        wrong = sum(bits for _, _, bits in reads)
        print(f"{title.replace(' ', '_')}_code0_reads = {len(reads)}")
        print(f"{title.replace(' ', '_')}_code0_wrong_bits = {wrong}")
        rise, row, _ = reads[0]
        t = waves["time"]
        get = lambda name, waves=waves: rawfile.vector(waves, name)
        window = (t >= rise - 0.2e-9) & (t <= rise + 3e-9)
        ns = (t[window] - rise) * 1e9
        if row in (0, 15):
            axis.plot(ns, get(f"xmac.wl{row}")[window], label=f"wl{row}")
        axis.plot(ns, get(ISO)[window], label="iso")
        axis.plot(ns, get(SAE)[window], label="sae")
        for bit, style in ((0, "-"), (1, ":")):
            axis.plot(ns, get(f"xmac.sl{bit}")[window] - get(f"xmac.slb{bit}")[window], style,
                      label=f"sl{bit} - slb{bit}")
        axis.set_title(f"{title}: row {row} at code 0, {wrong} wrong bits in {len(reads)} reads", fontsize=9)
        axis.set_xlabel("time after clk (ns)")
    axes[0].set_ylabel("V")
    axes[1].legend(loc="lower right", fontsize=7)
    figure.tight_layout()
    figure.savefig(PLOT, dpi=70)
    print(f"plot = {PLOT}")


if __name__ == "__main__":
    main()
