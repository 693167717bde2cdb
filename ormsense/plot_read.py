"""Plot of one read run: the calibration overview and two verify reads up close."""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import measure, rawfile  # noqa: E402


def load(run_folder):
    """Time, a vector getter, the supply and the time ready rose, of one read run."""
    waves = rawfile.read_raw(os.path.join(run_folder, "read.raw"))
    t = waves["time"]
    get = lambda name: rawfile.vector(waves, name)
    vdd = float(max(get("vdd")))
    ready = measure.crossings(t, get("ready"), vdd / 2, rising=True)
    if ready.size == 0:
        raise SystemExit("ready never rose in this run")
    return t, get, vdd, ready


def plot(run_folder, output):
    t, get, vdd, ready = load(run_folder)
    edges = measure.crossings(t, get("clk"), vdd / 2, rising=True, start=ready[0])
    if edges.size < 4:
        raise SystemExit("too few accesses after ready")
    start, stop = edges[1] - 1e-9, edges[3]
    close = (t >= start) & (t <= stop)
    ns = t * 1e9

    figure, axes = plt.subplots(3, 1, figsize=(9, 8), sharex=False)
    trim = sum(((get(f"c_t{bit}") > vdd / 2) * (1 << bit)) for bit in range(4))
    axes[0].plot(ns, trim, label="trim code")
    axes[0].plot(ns, get("ready") / vdd * 15, label="ready")
    axes[0].set_ylabel("code")
    axes[0].set_title("Calibration search and the reads after it")
    axes[0].legend(loc="upper left")

    axes[1].plot(ns[close], get("clk")[close], label="clk")
    axes[1].plot(ns[close], get("xmac.wl15")[close], label="wl15")
    axes[1].plot(ns[close], get("xmac.wl0")[close], label="wl0")
    axes[1].plot(ns[close], get("xmac.iso_p0")[close], label="iso")
    axes[1].plot(ns[close], get("xmac.sae_p0")[close], label="sae")
    axes[1].set_ylabel("V")
    axes[1].legend(loc="upper right", fontsize=8)

    for bit in (0,):
        axes[2].plot(ns[close], get(f"xmac.bl{bit}")[close], label=f"bl{bit}")
        axes[2].plot(ns[close], get(f"xmac.blb{bit}")[close], "--", label=f"blb{bit}")
        axes[2].plot(ns[close], get(f"xmac.sl{bit}")[close], label=f"sl{bit}")
        axes[2].plot(ns[close], get(f"xmac.slb{bit}")[close], "--", label=f"slb{bit}")
    axes[2].plot(ns[close], get("dout0")[close], label="dout0")
    axes[2].set_xlabel("time (ns)")
    axes[2].set_ylabel("V")
    axes[2].legend(loc="upper right", fontsize=8)

    save(figure, output, dpi=90)


def save(figure, output, dpi):
    figure.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
    figure.savefig(output, dpi=dpi)


def run(plot_function, module):
    if len(sys.argv) != 3:
        raise SystemExit(f"usage: python3 -m ormsense.{module} RUN_FOLDER OUTPUT.png")
    plot_function(sys.argv[1], sys.argv[2])


if __name__ == "__main__":
    run(plot, "plot_read")
