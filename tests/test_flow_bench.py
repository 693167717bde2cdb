import os
import shutil

import pytest

from ormsense import flow_bench

CASES = os.path.join(os.path.dirname(__file__), "cases")
SLOW = flow_bench.CORNERS["slow"]
FAST = flow_bench.CORNERS["fast"]
TYPICAL = flow_bench.POWER_CORNER[1]


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_slacks_of_one_corner():
    assert flow_bench.sta_slacks(case("flow_sta_slow.rpt"), SLOW) == (0.1116, 0.5689)
    assert flow_bench.sta_slacks(case("flow_sta_fast.rpt"), FAST) == (2.9286, 0.1725)


def test_negative_slack_is_kept():
    text = case("flow_sta_slow.rpt").replace("worst slack max 0.1116", "worst slack max -0.2300")
    assert flow_bench.sta_slacks(text, SLOW)[0] == -0.23


def test_report_of_another_library_fails():
    with pytest.raises(flow_bench.FlowReportError):
        flow_bench.sta_slacks(case("flow_sta_fast.rpt"), SLOW)


@pytest.mark.parametrize("cut", ["worst slack max 0.1116\n", "worst slack min 0.5689\n", "library sky130_fd_sc_hd__ss_100C_1v60.lib\n"])
def test_missing_slack_line_fails(cut):
    with pytest.raises(flow_bench.FlowReportError):
        flow_bench.sta_slacks(case("flow_sta_slow.rpt").replace(cut, ""), SLOW)


@pytest.mark.parametrize("bad", ["worst slack max INF\n", "worst slack max 0.11x6\n", "worst slack max \n"])
def test_garbled_slack_fails(bad):
    with pytest.raises(flow_bench.FlowReportError):
        flow_bench.sta_slacks(case("flow_sta_slow.rpt").replace("worst slack max 0.1116\n", bad), SLOW)


def test_session_error_fails():
    text = case("flow_sta_slow.rpt") + "[ERROR ORD-0005] read_spef failed\n"
    with pytest.raises(flow_bench.FlowReportError):
        flow_bench.sta_slacks(text, SLOW)


def test_total_power_of_each_section():
    text = case("flow_sta_typical.rpt")
    assert flow_bench.total_power_mw(text, TYPICAL, "propagated") == pytest.approx(0.3357901)
    assert flow_bench.total_power_mw(text, TYPICAL, "ready") == pytest.approx(0.1902949)


def test_power_table_garbled_or_missing_fails():
    text = case("flow_sta_typical.rpt")
    with pytest.raises(flow_bench.FlowReportError):
        flow_bench.total_power_mw(text.replace("3.357901e-04", "6.715802e-04"), TYPICAL, "propagated")
    total = [line for line in text.splitlines() if line.startswith("Total")][0]
    with pytest.raises(flow_bench.FlowReportError):
        flow_bench.total_power_mw(text.replace(total, ""), TYPICAL, "propagated")
    with pytest.raises(flow_bench.FlowReportError):
        flow_bench.total_power_mw(text.replace("power section: ready", ""), TYPICAL, "ready")
    with pytest.raises(flow_bench.FlowReportError):
        flow_bench.total_power_mw(text.replace("power section: ready", "power section: propagated"), TYPICAL, "propagated")


def test_route_violations():
    assert flow_bench.route_violations(case("flow_route.json"), "") == 0
    assert flow_bench.route_violations(case("flow_route.json"), case("flow_route_drc.rpt")) == 2
    antenna = case("flow_route.json").replace('violating__nets": 0', 'violating__nets": 3')
    assert flow_bench.route_violations(antenna, "") == 3


def test_route_metrics_missing_or_garbled_fails():
    text = case("flow_route.json")
    with pytest.raises(flow_bench.FlowReportError):
        flow_bench.route_violations(text.replace('"detailedroute__route__drc_errors": 0,', ""), "")
    with pytest.raises(flow_bench.FlowReportError):
        flow_bench.route_violations(text[: len(text) // 2], "")


def flow_folder(tmp_path, slow, fast):
    shutil.copyfile(os.path.join(CASES, slow), tmp_path / "sta_slow.rpt")
    shutil.copyfile(os.path.join(CASES, fast), tmp_path / "sta_fast.rpt")
    shutil.copyfile(os.path.join(CASES, "flow_sta_typical.rpt"), tmp_path / "sta_typical.rpt")
    for path, name in ((flow_bench.ROUTE_METRICS, "flow_route.json"), (flow_bench.ROUTE_DRC, None)):
        os.makedirs(tmp_path / os.path.dirname(path), exist_ok=True)
        if name:
            shutil.copyfile(os.path.join(CASES, name), tmp_path / path)
        else:
            (tmp_path / path).write_text("")
    os.makedirs(tmp_path / flow_bench.RESULTS)
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        (tmp_path / flow_bench.RESULTS / name).write_text("x")
    return tmp_path


def test_worst_of_both_corners(tmp_path):
    results = flow_bench.figures(flow_folder(tmp_path, "flow_sta_slow.rpt", "flow_sta_fast.rpt"))
    assert results["setup_slack_ns"] == 0.1116
    assert results["hold_slack_ns"] == 0.1725
    assert results["route_violations"] == 0


def test_worst_in_the_other_order(tmp_path):
    # the slow report's slacks under the fast library's name and the reverse
    slow = case("flow_sta_fast.rpt").replace(FAST, SLOW)
    fast = case("flow_sta_slow.rpt").replace(SLOW, FAST)
    folder = flow_folder(tmp_path, "flow_sta_slow.rpt", "flow_sta_fast.rpt")
    (folder / "sta_slow.rpt").write_text(slow)
    (folder / "sta_fast.rpt").write_text(fast)
    results = flow_bench.figures(folder)
    assert results["setup_slack_ns"] == 0.1116
    assert results["hold_slack_ns"] == 0.1725
    assert results["setup_slack_fast_ns"] == 0.1116


def test_missing_report_is_never_zero(tmp_path):
    folder = flow_folder(tmp_path, "flow_sta_slow.rpt", "flow_sta_fast.rpt")
    os.remove(folder / flow_bench.ROUTE_DRC)
    with pytest.raises(flow_bench.FlowReportError):
        flow_bench.figures(folder)


def test_missing_corner_fails(tmp_path):
    folder = flow_folder(tmp_path, "flow_sta_slow.rpt", "flow_sta_fast.rpt")
    os.remove(folder / "sta_fast.rpt")
    with pytest.raises(flow_bench.FlowReportError):
        flow_bench.figures(folder)


def test_missing_layout_fails(tmp_path):
    folder = flow_folder(tmp_path, "flow_sta_slow.rpt", "flow_sta_fast.rpt")
    os.remove(folder / flow_bench.RESULTS / "6_final.gds")
    with pytest.raises(flow_bench.FlowReportError):
        flow_bench.figures(folder)
