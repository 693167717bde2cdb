"""Logic bench: the calibration logic against the real-number model in Icarus."""
import argparse
import os
import re
import resource
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["rtl/ormsense_cal.sv", "model/ormsense_model.sv", "benches/logic_tb.sv"]
PARAMETERS = os.path.join(ROOT, "tests", "cases", "logic_model_tt.txt")

# name, testbench plusargs, and model parameters that the scenario replaces
SCENARIOS = [
    ("nominal", {"START_CODE": 0}, {}),
    ("rewrite", {"START_CODE": 0, "PASS_CODE": 3, "FORCED_ROWS": "2040"}, {}),
    ("start_above", {"START_CODE": 9, "PASS_CODE": 4}, {}),
    ("start_above", {"START_CODE": 14, "PASS_CODE": 4}, {}),
    ("code15", {"START_CODE": 0, "PASS_CODE": 15}, {}),
    # no cell signal, and every latch leans 20 mV against the data, so no read is right
    ("dead", {"START_CODE": 0}, {"CS_FF": 0.0, "OFFSET_MV": 20.0}),
    ("reset_mid", {"START_CODE": 0, "PASS_CODE": 3}, {}),
    # the first pass is forced to the fast range's last code, which the bench reads from the logic
    ("fast_cut", {"START_CODE": 0}, {}),
]


class LogicBenchError(Exception):
    pass


def read_parameters(text):
    """Model plusargs from lines 'NAME = value' (a number or a lower-case word), with # comments."""
    parameters = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        match = re.fullmatch(r"([A-Z][A-Z0-9_]*)\s*=\s*(\S+)", line)
        if not match:
            raise LogicBenchError(f"parameter line {number}: '{line}'")
        name, value = match.groups()
        if name in parameters:
            raise LogicBenchError(f"parameter {name} given twice")
        if re.fullmatch(r"[a-z][a-z_]*", value):
            parameters[name] = value
            continue
        try:
            parameters[name] = float(value)
        except ValueError:
            raise LogicBenchError(f"parameter line {number}: {value} is not a number") from None
    if not parameters:
        raise LogicBenchError("no parameters")
    return parameters


def plusargs(parameters, bench, replaced):
    merged = dict(parameters)
    for name, value in replaced.items():
        if name not in merged:
            raise LogicBenchError(f"scenario replaces {name}, which the parameter file lacks")
        merged[name] = value
    args = [f"+{name}={value}" if isinstance(value, str) else f"+{name}={value:.6g}" for name, value in merged.items()]
    args += [f"+{name}={value}" for name, value in bench.items()]
    return args


def scenario_figures(name, log):
    """Failures and unknown reset bits of one run's log; a run that did not finish fails."""
    if f"scenario {name} done" not in log:
        raise LogicBenchError(f"scenario {name} did not finish")
    figures = {}
    for key in ("bench_failures", "reset_unknown_bits", "checks"):
        found = re.findall(rf"^{key} = (\d+)\s*$", log, re.MULTILINE)
        if len(found) != 1:
            raise LogicBenchError(f"scenario {name}: {key} printed {len(found)} times")
        figures[key] = int(found[0])
    listed = len(re.findall(r"^(?:ok  |FAIL) ", log, re.MULTILINE))
    failed = len(re.findall(r"^FAIL ", log, re.MULTILINE))
    if listed != figures["checks"] or failed != figures["bench_failures"] or figures["checks"] == 0:
        raise LogicBenchError(f"scenario {name}: {listed} checks listed, {figures['checks']} counted")
    if re.search(r"^(?:ERROR|FATAL|Error)", log, re.MULTILINE):
        raise LogicBenchError(f"scenario {name}: the simulator reported an error")
    return figures


def run(work, parameter_file):
    for source in SOURCES:
        if not os.path.isfile(os.path.join(ROOT, source)):
            raise LogicBenchError(f"{source} is missing")
    with open(parameter_file) as handle:
        parameters = read_parameters(handle.read())

    os.makedirs(work, exist_ok=True)
    for source in SOURCES:
        shutil.copyfile(os.path.join(ROOT, source), os.path.join(work, os.path.basename(source)))
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-o", "logic_tb.vvp"] + [os.path.basename(source) for source in SOURCES],
        cwd=work, capture_output=True, text=True,
    )
    if compiled.returncode != 0:
        raise LogicBenchError(f"iverilog failed:\n{compiled.stderr}")

    totals = {"bench_failures": 0, "reset_unknown_bits": 0, "checks": 0}
    for index, (name, bench, replaced) in enumerate(SCENARIOS):
        result = subprocess.run(
            ["vvp", "-n", "logic_tb.vvp", f"+SCENARIO={name}"] + plusargs(parameters, bench, replaced),
            cwd=work, capture_output=True, text=True,
        )
        log = result.stdout + result.stderr
        with open(os.path.join(work, f"{index}_{name}.log"), "w") as handle:
            handle.write(log)
        if result.returncode != 0:
            raise LogicBenchError(f"scenario {name}: vvp exited with {result.returncode}")
        figures = scenario_figures(name, log)
        for line in log.splitlines():
            if line.startswith("FAIL "):
                print(f"{name}: {line}", file=sys.stderr)
        for key in totals:
            totals[key] += figures[key]
    return totals


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters", default=PARAMETERS, help="model plusargs, one 'NAME = value' a line")
    parser.add_argument("--work", help="run folder (default $SIGNOFF_DIR, else build/logic)")
    args = parser.parse_args(argv)
    work = os.path.abspath(args.work or os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic"))

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        totals = run(work, args.parameters)
    except (LogicBenchError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    print(f"checks = {totals['checks']}")
    print(f"cpu_s = {(after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime):.1f}")
    print(f"bench_failures = {totals['bench_failures']}")
    print(f"reset_unknown_bits = {totals['reset_unknown_bits']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
