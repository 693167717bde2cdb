import os

import pytest

from ormsense import logic_bench

CASES = os.path.join(os.path.dirname(__file__), "cases")

LOG = """reference search from code 0, fast mode: first pass 5
ok   rewrite ready
FAIL rewrite cal_code: cal_code 15, expected 6 (first pass 5)
ok   rewrite array holds the pattern
checks = 3
bench_failures = 1
reset_unknown_bits = 2
scenario rewrite done
"""


def test_parameter_file_reads():
    with open(logic_bench.PARAMETERS) as handle:
        parameters = logic_bench.read_parameters(handle.read())
    assert parameters["CS_FF"] > 0
    assert parameters["ARRANGEMENT"] == "folded"
    assert all(f"SAE_FAST_{code}_NS" in parameters for code in range(16))


def test_parameter_values_and_replacement():
    parameters = logic_bench.read_parameters("CS_FF = 25.5  # cell\nARRANGEMENT = folded\n\n# note\nVDD = 1.8\n")
    assert parameters == {"CS_FF": 25.5, "ARRANGEMENT": "folded", "VDD": 1.8}
    args = logic_bench.plusargs(parameters, {"START_CODE": 9}, {"CS_FF": 0.0})
    assert args == ["+CS_FF=0", "+ARRANGEMENT=folded", "+VDD=1.8", "+START_CODE=9"]
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.plusargs(parameters, {}, {"OFFSET_MV": 20.0})


@pytest.mark.parametrize("text", ["", "CS_FF 25\n", "CS_FF = 2x5\n", "CS_FF = 25\nCS_FF = 26\n", "cs_ff = 25\n"])
def test_garbled_parameters_fail(text):
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.read_parameters(text)


def test_scenario_log():
    assert logic_bench.scenario_figures("rewrite", LOG) == {"bench_failures": 1, "reset_unknown_bits": 2, "checks": 3}


@pytest.mark.parametrize(
    "cut",
    [
        "scenario rewrite done\n",
        "bench_failures = 1\n",
        "reset_unknown_bits = 2\n",
        "ok   rewrite ready\n",
        "FAIL rewrite cal_code: cal_code 15, expected 6 (first pass 5)\n",
    ],
)
def test_unfinished_or_inconsistent_log_fails(cut):
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.scenario_figures("rewrite", LOG.replace(cut, ""))


def test_simulator_error_fails():
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.scenario_figures("rewrite", LOG + "ERROR: logic_tb.sv:12: access with unknown inputs\n")


def test_missing_source_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic_bench, "SOURCES", ["rtl/ormsense_cal.sv", "model/no_such_model.sv"])
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.run(str(tmp_path), logic_bench.PARAMETERS)
