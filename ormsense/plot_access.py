"""Timing diagram of one read access, from a read run's waveforms."""
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import measure  # noqa: E402
from .plot_read import load, run, save  # noqa: E402


def first_crossing(t, wave, level, start, rising):
    found = measure.crossings(t, wave, level, rising=rising, start=start)
    if found.size == 0:
        raise SystemExit("an edge of the access is missing")
    return found[0]


def plot(run_folder, output):
    t, get, vdd, ready = load(run_folder)
    half = vdd / 2

    # The first verify read of row 0 follows a read of row 15, which holds the complement
    # word, so every bit of dout changes.
    edges = measure.crossings(t, get("clk"), half, rising=True, start=ready[0])
    wl0 = get("xmac.wl0")
    vpp = float(max(get("vpp")))
    access = None
    for edge in edges:
        later = measure.crossings(t, wl0, vpp / 2, rising=True, start=edge)
        if later.size and later[0] - edge < 5e-9:
            access = edge
            break
    if access is None:
        raise SystemExit("no read of row 0 after ready")

    clk_fall = first_crossing(t, get("clk"), half, access, rising=False)
    marks = {
        "wl_en": first_crossing(t, get("xmac.wl_en"), half, access, True),
        "wl0": first_crossing(t, wl0, vpp / 2, access, True),
        "sae": first_crossing(t, get("xmac.sae_p0"), half, access, True),
        "dout0": first_crossing(t, get("dout0"), half, access, False),
    }
    window = (t >= access - 1e-9) & (t <= clk_fall + 3e-9)
    ns = (t[window] - access) * 1e9

    traces = [
        ("clk", get("clk"), vdd),
        ("wl_en", get("xmac.wl_en"), vdd),
        ("wl0", wl0, vpp),
        ("sae", get("xmac.sae_p0"), vdd),
        ("bl0, blb0", None, vdd),
        ("dout0", get("dout0"), vdd),
    ]
    figure, axes = plt.subplots(len(traces), 1, figsize=(8, 6.5), sharex=True)
    for axis, (name, wave, full) in zip(axes, traces):
        if wave is None:
            axis.plot(ns, get("xmac.bl0")[window], label="bl0")
            axis.plot(ns, get("xmac.blb0")[window], "--", label="blb0")
            axis.legend(loc="upper right", fontsize=7)
        else:
            axis.plot(ns, wave[window])
        axis.set_ylim(-0.1 * full, 1.15 * full)
        axis.set_ylabel(name, rotation=0, ha="right", va="center")
        axis.set_yticks([])
        for label, when in marks.items():
            axis.axvline((when - access) * 1e9, color="grey", linewidth=0.6, linestyle=":")
    own_axis = {"wl_en": 1, "wl0": 2, "sae": 3, "dout0": 5}
    for label, when in marks.items():
        axis = axes[own_axis[label]]
        low, high = axis.get_ylim()
        axis.annotate(f" {(when - access) * 1e9:.2f} ns", ((when - access) * 1e9, low + 0.45 * (high - low)), fontsize=8, ha="left")
    axes[-1].set_xlabel("time from the rising clk edge (ns)")
    axes[0].set_title("Read access of row 0, fast mode")
    save(figure, output, dpi=80)


if __name__ == "__main__":
    run(plot, "plot_access")
