"""Flow bench of the calibration logic: the stock OpenROAD flow and its figures."""
import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "flow", "run_flow.sh")
RESULTS = os.path.join("results", "sky130hd", "ormsense_cal", "base")
ROUTE_METRICS = os.path.join("logs", "sky130hd", "ormsense_cal", "base", "5_2_route.json")
ROUTE_DRC = os.path.join("reports", "sky130hd", "ormsense_cal", "base", "5_route_drc.rpt")

# timing corners of the flow, each with the library that its STA report must name
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
POWER_CORNER = ("typical", "sky130_fd_sc_hd__tt_025C_1v80.lib")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowReportError(Exception):
    pass


def _one(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowReportError(f"{what}: expected one line, found {len(found)}")
    return found[0]


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowReportError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FlowReportError(f"{what}: {text}")
    return value


def _check_session(text, library, what):
    errors = re.findall(r"^\[ERROR [^\]]*\].*$", text, re.MULTILINE)
    if errors:
        raise FlowReportError(f"{what}: {errors[0]}")
    named = _one(r"^library (\S+)\s*$", text, f"{what} library")
    if named != library:
        raise FlowReportError(f"{what}: timed with {named}, not {library}")


def sta_slacks(text, library, what="sta"):
    """Worst setup and hold slack (ns) of one corner's STA report."""
    _check_session(text, library, what)
    setup = _number(_one(r"^worst slack max (\S+)\s*$", text, f"{what} setup"), f"{what} setup")
    hold = _number(_one(r"^worst slack min (\S+)\s*$", text, f"{what} hold"), f"{what} hold")
    return setup, hold


def total_power_mw(text, library, section, what="power"):
    """Total power (mW) of one report_power table, the one after the line 'power section: SECTION'."""
    _check_session(text, library, what)
    parts = re.split(r"^power section: (\w+)\s*$", text, flags=re.MULTILINE)
    sections = dict(zip(parts[1::2], parts[2::2]))
    if len(sections) != len(parts[1::2]) or section not in sections:
        raise FlowReportError(f"{what}: no single power section '{section}'")
    text = sections[section]
    if "Power (Watts)" not in text:
        raise FlowReportError(f"{what}: no power table")
    row = _one(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+[\d.]+%\s*$", text, f"{what} total")
    internal, switching, leakage, total = (_number(value, f"{what} total") for value in row)
    if abs(internal + switching + leakage - total) > 1e-3 * abs(total) + 1e-12:
        raise FlowReportError(f"{what}: total {total} is not the sum of its parts")
    return total * 1e3


def route_violations(metrics_text, drc_text):
    """Violations left after detailed routing: DRC markers plus nets that break the antenna rule."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowReportError(f"route metrics: {error}") from None
    counts = {}
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key)
        if not isinstance(value, int) or value < 0:
            raise FlowReportError(f"route metrics: {key} is {value!r}")
        counts[key] = value

    # the marker report is empty when clean, so it is only read to agree with the metric
    markers = len(re.findall(r"^violation type:", drc_text, re.MULTILINE))
    drc = max(markers, counts["detailedroute__route__drc_errors"])
    return drc + counts["detailedroute__antenna__violating__nets"]


def _read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowReportError(f"{path}: {error.strerror}") from None


def figures(work):
    """Every figure of a finished flow in folder work."""
    results = {}
    slacks = {}
    for corner, library in CORNERS.items():
        slacks[corner] = sta_slacks(_read(os.path.join(work, f"sta_{corner}.rpt")), library, f"sta_{corner}")
    for corner, (setup, hold) in slacks.items():
        results[f"setup_slack_{corner}_ns"] = setup
        results[f"hold_slack_{corner}_ns"] = hold
    results["setup_slack_ns"] = min(setup for setup, _ in slacks.values())
    results["hold_slack_ns"] = min(hold for _, hold in slacks.values())

    corner, library = POWER_CORNER
    text = _read(os.path.join(work, f"sta_{corner}.rpt"))
    results["power_mw"] = total_power_mw(text, library, "propagated", f"sta_{corner}")
    results["power_ready_mw"] = total_power_mw(text, library, "ready", f"sta_{corner}")

    results["route_violations"] = route_violations(
        _read(os.path.join(work, ROUTE_METRICS)), _read(os.path.join(work, ROUTE_DRC))
    )
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not os.path.isfile(os.path.join(work, RESULTS, name)):
            raise FlowReportError(f"{name} is missing")
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", help="flow folder (default $SIGNOFF_DIR, else build/flow)")
    parser.add_argument("--reports-only", action="store_true", help="read a finished flow without running it")
    args = parser.parse_args(argv)
    work = args.work or os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow")
    work = os.path.abspath(work)

    cpu_s = None
    if not args.reports_only:
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        run = subprocess.run(["bash", SCRIPT, work], cwd=ROOT)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        if run.returncode != 0:
            print(f"flow bench failed: {SCRIPT} exited with {run.returncode}", file=sys.stderr)
            return 1
        cpu_s = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    try:
        results = figures(work)
    except FlowReportError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {results[f'setup_slack_{corner}_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {results[f'hold_slack_{corner}_ns']:.4f}")
    print(f"power_mw = {results['power_mw']:.4f}")
    print(f"power_ready_mw = {results['power_ready_mw']:.4f}")
    if cpu_s is not None:
        print(f"cpu_s = {cpu_s:.1f}")
    print(f"route_violations = {results['route_violations']}")
    print(f"setup_slack_ns = {results['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {results['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
