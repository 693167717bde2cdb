"""Least differential at sae against the trim code, on the model with one corner's parameters.

The parameters are read from the log of a model bench run, so the plot needs no new
block simulation.
"""
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import model_params  # noqa: E402
from .bitline_study import PATTERN_SOURCE  # noqa: E402
from .plot_read import save  # noqa: E402


def logged_values(run_folder):
    """The model's plusargs as the model bench printed them."""
    with open(os.path.join(run_folder, "command.log")) as handle:
        text = handle.read()
    printed = dict(re.findall(r"^(\w+) = (\S+)\s*$", text, re.MULTILINE))
    values = {}
    for name in model_params.PLUSARGS:
        if name.lower() not in printed:
            raise SystemExit(f"{name.lower()} is not in the model bench's log")
        values[name] = float(printed[name.lower()])
    return values


def plot(run_folder, output, corner):
    values = logged_values(run_folder)
    folder = os.path.join(os.path.dirname(os.path.abspath(output)), "model_codes")
    image = model_params.compile_logic(folder, [model_params.MODEL_SOURCE, PATTERN_SOURCE], "model_pattern")
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for mode in ("fast", "slow"):
        least = []
        for code in range(16):
            args = model_params.plusargs(values, 1.0, 0.0) + [f"+TRIM={code}", f"+FAST={1 if mode == 'fast' else 0}", "+TASK=reads"]
            figures = model_params.run_logic(folder, image, args)
            least.append(figures["bl_diff_mv"])
        axis.plot(range(16), least, marker="o", markersize=3, label=f"{mode} range")
    axis.axhline(100, color="grey", linewidth=0.8, linestyle="--")
    axis.set_xlabel("trim code")
    axis.set_ylabel("least differential at sae (mV)")
    axis.set_title(f"Model over the pattern set, {corner}")
    axis.legend(loc="lower right")
    save(figure, output, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: python3 -m ormsense.plot_model MODEL_RUN_FOLDER OUTPUT.png CORNER")
    plot(sys.argv[1], sys.argv[2], sys.argv[3])
