"""Retention at the calibrated code: the retention deck's decay, read by the model.

The retention_write deck writes a 1 and a 0 and reads them, so that the latch's restore
sets the levels they start from. The retention deck holds them while their lines swing
to the opposite rail half of every cycle. The model, calibrated at this corner, finds the
lowest high level and the highest low level that one cell can reach and still read
correctly among fresh neighbours in the pattern set, with three offset sigmas held
against it, in both modes. retention_ms is the hold after which the deck's node
reaches the first of those levels.
"""
import argparse
import os
import re
import sys

from . import model_params, netlist

ROOT = model_params.ROOT
DECK = os.path.join(ROOT, "benches", "retention.sp")
WRITE_DECK = os.path.join(ROOT, "benches", "retention_write.sp")
PATTERN_SOURCE = os.path.join(ROOT, "benches", "model_pattern.sv")
SAMPLES = 6

# Three sigmas of the specification's 12 mV offset limit, held against the stored data
ALLOWANCE_MV = 36.0

# A level that does not move toward its limit is given a second, as the deck does.
LONGEST_MS = 1000.0


def deck_text(env, path=DECK, levels=None, includes=()):
    """A deck under this corner's models, with the cells from the netlist, and the hold
    deck's starting levels where they are given."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    body = [line for line in lines[1:] if not re.match(r"\s*\.include\s+spice/", line, re.IGNORECASE)]
    if levels is not None:
        found = [index for index, line in enumerate(body) if re.match(r"\.param v_high=\S+ v_low=\S+$", line)]
        if len(found) != 1:
            raise model_params.ModelError("retention: the hold deck has no single line for its starting levels")
        body[found[0]] = f".param v_high={levels[0]:.5f} v_low={levels[1]:.5f}"
    return "\n".join([lines[0]] + model_params.header(env) + [f'.include "{name}"' for name in includes] + body) + "\n"


def restored_levels(env):
    """The levels that a write and a read's restore leave, high and low."""
    figures = model_params.run_with_kit_cells(env, "retention_write", deck_text(env, WRITE_DECK, includes=["kit_cells.spice"]),
                                              ["sky130_fd_sc_hd__buf_4"])
    names = ["written_high_v", "written_low_v", "restored_high_v", "restored_low_v"]
    return dict(zip(names, model_params.need(figures, names, "retention_write")))


def decay(figures):
    """(times in ms, high levels, low levels) through the hold."""
    names = [f"level_{kind}_{sample}_{unit}" for sample in range(SAMPLES) for kind, unit in (("time", "ms"), ("high", "v"), ("low", "v"))]
    values = model_params.need(figures, names, "retention")
    times, high, low = values[0::3], values[1::3], values[2::3]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise model_params.ModelError("retention: the level samples are not in time order")
    return times, high, low


def hold_to(times, levels, limit, falling):
    """Hold in ms until the level crosses limit, the last slope carried on past the deck."""
    drop = [(level - limit) if falling else (limit - level) for level in levels]
    if drop[0] <= 0.0:
        return 0.0
    for index in range(1, len(times)):
        if drop[index] <= 0.0:
            fraction = drop[index - 1] / (drop[index - 1] - drop[index])
            return times[index - 1] + fraction * (times[index] - times[index - 1])
    rate = (drop[-2] - drop[-1]) / (times[-1] - times[-2])
    if rate <= 0.0:
        return LONGEST_MS
    return min(LONGEST_MS, times[-1] + drop[-1] / rate)


def aged_limits(folder, image, values, mode, code):
    """Lowest high and highest low level of one cell that still reads at this code."""
    args = model_params.plusargs(values, 1.0, ALLOWANCE_MV)
    args += [f"+TRIM={code}", f"+FAST={1 if mode == 'fast' else 0}", "+TASK=aged"]
    figures = model_params.run_logic(folder, image, args)
    return model_params.need(figures, ["aged_high_min_v", "aged_low_max_v"], "model_pattern")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        env = model_params.environment()
        restored = restored_levels(env)
        figures = model_params.run_deck(env["SIGNOFF_DIR"], "retention",
                                        deck_text(env, levels=(restored["restored_high_v"], restored["restored_low_v"])))
        times, high, low = decay(figures)
        with open(env["SIGNOFF_NETLIST"]) as handle:
            loads = netlist.middle_pair_loads(handle.read())
        values, _ = model_params.parameters(env, loads)
        folder = os.path.join(env["SIGNOFF_DIR"], "aged")
        image = model_params.compile_logic(folder, [model_params.MODEL_SOURCE, PATTERN_SOURCE], "model_pattern")
        results = {}
        for mode in ("fast", "slow"):
            code, _, fail = model_params.calibrate(os.path.join(env["SIGNOFF_DIR"], f"sweep_{mode}"), values, mode, 1.0, 0.0)
            if fail:
                raise model_params.ModelError(f"the model found no code in {mode} mode")
            high_min, low_max = aged_limits(folder, image, values, mode, code)
            # the model's written levels stand for the deck's, so the deck's fall is
            # carried over as a fall from the model's own level
            high_limit = high[0] - (values["V_ONE"] - high_min)
            low_limit = low[0] + low_max
            results[mode] = {
                "code": code,
                "high_min_v": high_min,
                "low_max_v": low_max,
                "high_ms": hold_to(times, high, high_limit, falling=True),
                "low_ms": hold_to(times, low, low_limit, falling=False),
            }
    except (model_params.ModelError, netlist.NetlistError, OSError) as error:
        print(f"retention bench failed: {error}", file=sys.stderr)
        return 1

    for name, value in restored.items():
        print(f"{name} = {value:.4f}")
    print(f"signal_retention_ms = {figures['signal_retention_ms']:.4g}")
    print(f"allowance_mv = {ALLOWANCE_MV:g}")
    for sample in range(SAMPLES):
        print(f"level_high_{sample}_v = {high[sample]:.4f}")
        print(f"level_low_{sample}_v = {low[sample]:.4f}")
    worst = LONGEST_MS
    for mode, result in results.items():
        print(f"model_cal_code_{mode} = {result['code']}")
        print(f"aged_high_min_v_{mode} = {result['high_min_v']:.4f}")
        print(f"aged_low_max_v_{mode} = {result['low_max_v']:.4f}")
        print(f"hold_high_ms_{mode} = {result['high_ms']:.4g}")
        print(f"hold_low_ms_{mode} = {result['low_ms']:.4g}")
        worst = min(worst, result["high_ms"], result["low_ms"])
    print(f"retention_ms = {worst:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
