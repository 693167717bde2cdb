"""Datasheet plots from the run folders of a sign-off run and of make retention-temperature."""
import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from .plot_read import save  # noqa: E402

CORNERS = ["tt_1v80_27C", "ss_1v62_0C", "ff_1v98_0C", "sf_1v62_85C", "fs_1v98_0C"]


def printed(path):
    """The 'name = number' lines of a bench's output."""
    if not os.path.exists(path):
        raise SystemExit(f"{path} is missing")
    with open(path) as handle:
        return {name: float(value) for name, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", handle.read(), re.MULTILINE)}


def stats(folder):
    """The 'name value' lines that a read run keeps in its folder."""
    path = os.path.join(folder, "bench_stats.txt")
    if not os.path.exists(path):
        raise SystemExit(f"{path} is missing")
    values = {}
    with open(path) as handle:
        for line in handle:
            name, value = line.split()
            if value != "None":
                values[name] = float(value)
    return values


def codes(spec, output):
    figure, axis = plt.subplots(figsize=(6.5, 3.6))
    for offset, bench, marker in ((-0.1, "read_fast", "o"), (0.1, "read_slow", "s")):
        transistor, model = [], []
        for corner in CORNERS:
            values = stats(os.path.join(spec, bench, corner))
            transistor.append(values["cal_code"])
            model.append(values["model_cal_code"])
        positions = [index + offset for index in range(len(CORNERS))]
        axis.plot(positions, transistor, marker, label=f"{bench}, transistors", markersize=7, fillstyle="none")
        axis.plot(positions, model, "x", label=f"{bench}, model", markersize=7)
    samples = sorted(glob.glob(os.path.join(spec, "core_mismatch", "*_sample_*")))
    for sample in samples:
        values = stats(sample)
        axis.plot([0.25], [values["cal_code"]], "^", color="grey", fillstyle="none", markersize=5)
    if samples:
        axis.plot([], [], "^", color="grey", fillstyle="none", label=f"core_mismatch, {len(samples)} samples")
    axis.set_xticks(range(len(CORNERS)))
    axis.set_xticklabels(CORNERS, fontsize=8)
    axis.set_ylim(-0.5, 15.5)
    axis.set_ylabel("calibrated trim code")
    axis.legend(fontsize=7, loc="upper right")
    axis.set_title("Trim code from the model and the transistors")
    save(figure, output, dpi=80)


def access(spec, output):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for bench in ("read_fast", "read_slow"):
        points = []
        for corner in CORNERS:
            vdd = float(re.search(r"_(\d)v(\d\d)_", corner).group(0).strip("_").replace("v", "."))
            points.append((vdd, stats(os.path.join(spec, bench, corner))["access_ns"], corner))
        axis.plot([p[0] for p in points], [p[1] for p in points], "o", label=bench)
        for vdd, value, corner in points:
            axis.annotate(corner.split("_")[0], (vdd, value), fontsize=7, xytext=(4, 2), textcoords="offset points")
    axis.set_xlabel("VDD (V)")
    axis.set_ylabel("read access (ns)")
    axis.set_ylim(0, None)
    axis.legend(fontsize=8)
    axis.set_title("Read access against supply, five corners")
    save(figure, output, dpi=80)


def retention(folder, output):
    points = []
    for path in glob.glob(os.path.join(folder, "tt_1v80_27C_*.log")):
        temperature = float(re.search(r"_([-0-9.]+)\.log$", path).group(1))
        values = printed(path)
        points.append((temperature, values["retention_ms"], values["signal_retention_ms"]))
    if not points:
        raise SystemExit(f"no retention runs in {folder}")
    points.sort()
    figure, axis = plt.subplots(figsize=(6, 3.6))
    axis.semilogy([p[0] for p in points], [p[1] for p in points], "o-", label="read at the calibrated code (model)")
    axis.semilogy([p[0] for p in points], [p[2] for p in points], "s--", label="shared signal above 100 mV")
    axis.axhline(1.0, color="grey", linewidth=0.8, linestyle=":")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("retention (ms)")
    axis.legend(fontsize=8)
    axis.set_title("Retention, tt_1v80_27C, worst pattern")
    save(figure, output, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: python3 -m ormsense.plot_figures SPEC_FOLDER RETENTION_FOLDER OUTPUT_FOLDER")
    spec, retention_folder, out = sys.argv[1:]
    codes(spec, os.path.join(out, "trim_codes.png"))
    access(spec, os.path.join(out, "access_vdd.png"))
    retention(retention_folder, os.path.join(out, "retention_temperature.png"))
