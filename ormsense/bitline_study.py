"""Model-only study of folded, twisted and open bit-lines over the pattern set.

At its corner it takes the model's parameters from the same block simulations as the
model bench, calibrates the model in each arrangement, reads the pattern set at the
calibrated code, and raises Cc and Cd until a read fails with the offset allowance.
"""
import argparse
import os
import sys

from . import model_params, netlist

ROOT = model_params.ROOT
PATTERN_SOURCE = os.path.join(ROOT, "benches", "model_pattern.sv")
ARRANGEMENTS = ["folded", "twisted", "open"]
SCALES = [1, 1.5, 2, 3, 4, 6, 8, 12, 16, 24, 32, 48, 64]

# Three sigmas of the specification's 12 mV offset limit, held against the stored data
ALLOWANCE_MV = 36.0


def calibrate(folder, image, values, mode, arrangement):
    """The model's search from code 0 in one arrangement: (cal_code, cal_fail)."""
    args = model_params.plusargs(values, 1.0, 0.0, arrangement) + [f"+FAST={1 if mode == 'fast' else 0}"]
    figures = model_params.run_logic(folder, image, args)
    code, fail = model_params.need(figures, ["cal_code", "cal_fail"], "model_cal")
    return int(code), int(fail)


def pattern_reads(folder, image, values, mode, arrangement, code, scale, offset_mv):
    """Wrong bits and the least signed differential at sae over the pattern set."""
    args = model_params.plusargs(values, scale, offset_mv, arrangement)
    args += [f"+TRIM={code}", f"+FAST={1 if mode == 'fast' else 0}", "+TASK=reads"]
    figures = model_params.run_logic(folder, image, args)
    errors, least = model_params.need(figures, ["read_errors", "bl_diff_mv"], "model_pattern")
    return int(errors), least


def failing_scale(folder, image, values, mode, arrangement, code):
    """The least coupling scale of SCALES at which a read fails, or None.

    Reads near their failing point are the slowest to run, so the scales are tried by
    doubling first and then between the last two."""
    fails = lambda scale: pattern_reads(folder, image, values, mode, arrangement, code, scale, ALLOWANCE_MV)[0] > 0
    held = None
    for scale in [s for s in SCALES if s == 1 or s in (2, 4, 8, 16, 32, 64)]:
        if fails(scale):
            between = [s for s in SCALES if (held is None or s > held) and s < scale]
            for candidate in between:
                if fails(candidate):
                    return candidate
            return scale
        held = scale
    return None


def study(env, values, modes=("fast", "slow")):
    folder = os.path.join(env["SIGNOFF_DIR"], "study")
    image = model_params.compile_logic(folder, [model_params.MODEL_SOURCE, PATTERN_SOURCE], "model_pattern")
    search = model_params.compile_logic(folder, [model_params.CAL_SOURCE, model_params.MODEL_SOURCE, model_params.SWEEP_SOURCE], "model_cal")
    rows = []
    for mode in modes:
        for arrangement in ARRANGEMENTS:
            code, fail = calibrate(folder, search, values, mode, arrangement)
            errors, least = pattern_reads(folder, image, values, mode, arrangement, code, 1.0, 0.0)
            rows.append({
                "mode": mode,
                "arrangement": arrangement,
                "cal_code": code,
                "cal_fail": fail,
                "read_errors": errors,
                "bl_diff_mv": least,
                "fail_scale": failing_scale(folder, image, values, mode, arrangement, code),
            })
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        env = model_params.environment()
        with open(env["SIGNOFF_NETLIST"]) as handle:
            loads = netlist.middle_pair_loads(handle.read())
        values, _ = model_params.parameters(env, loads)
        rows = study(env, values)
    except (model_params.ModelError, netlist.NetlistError, OSError) as error:
        print(f"bit-line study failed: {error}", file=sys.stderr)
        return 1

    print(f"allowance_mv = {ALLOWANCE_MV:g}")
    for row in rows:
        stem = f"{row['mode']}_{row['arrangement']}"
        print(f"{stem}_cal_code = {row['cal_code']}")
        print(f"{stem}_cal_fail = {row['cal_fail']}")
        print(f"{stem}_read_errors = {row['read_errors']}")
        print(f"{stem}_bl_diff_mv = {row['bl_diff_mv']:.2f}")
        # a read that never fails over the scales is printed as the largest scale held
        if row["fail_scale"] is None:
            print(f"{stem}_holds_to_scale = {SCALES[-1]:g}")
        else:
            print(f"{stem}_fail_scale = {row['fail_scale']:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
