"""Plot of the first search read at code 0 beside the same row's read at the calibrated code."""
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import measure  # noqa: E402
from .plot_read import load, run, save  # noqa: E402


def access_of_row(t, get, vdd, row, before=None, after=None):
    """Rising clock edge of the first read of row in the window."""
    level = vdd / 2
    for rise in measure.crossings(t, get("clk"), level, rising=True, start=after, stop=before):
        if rise + 10e-9 > t[-1]:
            break
        address = int(measure.bits_at(t, [get(f"c_a{i}") for i in (3, 2, 1, 0)], rise, level)[0])
        writing = measure.sample(t, get("c_we"), rise)[0] > level
        enabled = measure.crossings(t, get("xmac.wl_en"), level, rising=True, start=rise, stop=rise + 2e-9).size
        if address == row and not writing and enabled:
            return rise
    raise SystemExit(f"no read of row {row} in the window")


def plot(run_folder, output, row=14, bit=0):
    t, get, vdd, ready = load(run_folder)
    reads = [
        ("first search read, code 0", access_of_row(t, get, vdd, row, before=ready[0])),
        ("verify read, calibrated code", access_of_row(t, get, vdd, row, after=ready[0])),
    ]

    figure, axes = plt.subplots(1, 2, figsize=(10, 4), sharey=True)
    for axis, (title, rise) in zip(axes, reads):
        window = (t >= rise - 0.2e-9) & (t <= rise + 3e-9)
        ns = (t[window] - rise) * 1e9
        axis.plot(ns, get("xmac.wl_en")[window], label="wl_en")
        axis.plot(ns, get(f"xmac.sae_p{bit}")[window], label="sae")
        axis.plot(ns, get(f"xmac.bl{bit}")[window], label=f"bl{bit}")
        axis.plot(ns, get(f"xmac.blb{bit}")[window], "--", label=f"blb{bit}")
        axis.set_title(f"row {row}, {title}", fontsize=10)
        axis.set_xlabel("time after clk (ns)")
    axes[0].set_ylabel("V")
    axes[1].legend(loc="upper right", fontsize=8)
    save(figure, output, dpi=80)


if __name__ == "__main__":
    run(plot, "plot_code0")
