import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import scripts

ROOT = Path(__file__).resolve().parent.parent


rtl_run = scripts.load("rtl/run.py")
flow_run = scripts.load("flow/run.py")


# RTL COUNT LINES
def test_count_reads_its_own_line():
    log = "7551 checks made\nunknown_outputs = 4\nfailures = 12\n"
    assert rtl_run.count(log, "failures") == 12
    assert rtl_run.count(log, "unknown_outputs") == 4


def test_tally_takes_the_count_of_a_finished_bench():
    log = "FAIL a at 1: x\nFAIL b at 2: y\nfailures = 2\n"
    assert rtl_run.tally(log, "failures", "FAIL", None) == 2


def test_tally_refuses_a_count_that_disagrees_with_its_lines():
    with pytest.raises(rtl_run.BenchError):
        rtl_run.tally("FAIL a at 1: x\nfailures = 0\n", "failures", "FAIL", None)


def test_tally_counts_the_lines_of_a_stopped_bench():
    log = "UNKNOWN bare done at 6.0 ns: x\nUNKNOWN wrapper done at 6.0 ns: x\nFATAL: only 1 and 1 searches\n"
    assert rtl_run.tally(log, "unknown_outputs", "UNKNOWN", "exit 1") == 2


def test_tally_refuses_a_stopped_bench_that_reported_nothing():
    with pytest.raises(rtl_run.BenchError):
        rtl_run.tally("FATAL: reset test did not finish within 1 ms\n", "unknown_outputs", "UNKNOWN", "exit 1")


# RESET FAULT
# A copy of the logic with the reset bug of tests/cases, run through the bench script itself.
def test_reset_bug_shows_as_unknown_outputs(tmp_path):
    for tool in ("iverilog", "vvp", "git"):
        assert shutil.which(tool), f"{tool} is needed to run the logic benches"
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    subprocess.run(["git", "apply", str(ROOT / "tests" / "cases" / "reset_done.patch")],
                   cwd=tmp_path, check=True)
    assert "done  <= 1'b0;" not in (tmp_path / "rtl" / "cesmix_cal.sv").read_text()
    result = subprocess.run([sys.executable, str(tmp_path / "rtl" / "run.py"), str(tmp_path / "work")],
                            capture_output=True, text=True)
    found = re.findall(r"^unknown_outputs = (\d+)$", result.stdout, re.M)
    assert len(found) == 1, result.stdout[-2000:] + result.stderr[-2000:]
    assert int(found[0]) > 0


@pytest.mark.parametrize("log", [
    "7551 checks made\n",
    "failures = 0\nfailures = 0\n",
    "failures = none\n",
    "failures = -1\n",
    "failures = 2.5\n",
    "FAIL code 3: failures = 1 expected\n",
])
def test_count_refuses_missing_or_garbled(log):
    with pytest.raises(rtl_run.BenchError):
        rtl_run.count(log, "failures")


# FLOW VIOLATIONS
ROUTE = {"detailedroute__route__drc_errors": 1, "detailedroute__antenna__violating__nets": 2}
FINAL = {
    "finish__timing__drv__max_slew": 4,
    "finish__timing__drv__max_cap": 8,
    "finish__timing__drv__max_fanout": 16,
    "finish__timing__setup__ws": 26.5291,
    "finish__timing__hold__ws": -0.0123,
    "finish__design__instance__count__stdcell": 148,
    "finish__design__instance__count__class:tap_cell": 67,
    "finish__design__instance__area__stdcell": 1111.07,
    "finish__design__instance__area__class:tap_cell": 83.83,
}


def test_violations_sum_every_kind_once():
    assert flow_run.violations(ROUTE, FINAL) == 31


@pytest.mark.parametrize("key", sorted(ROUTE))
def test_violations_refuse_missing_route_metric(key):
    route = {name: value for name, value in ROUTE.items() if name != key}
    with pytest.raises(flow_run.FlowError):
        flow_run.violations(route, FINAL)


@pytest.mark.parametrize("value", ["0", 1.5, None, -1])
def test_violations_refuse_garbled_count(value):
    final = dict(FINAL, **{"finish__timing__drv__max_cap": value})
    with pytest.raises(flow_run.FlowError):
        flow_run.violations(ROUTE, final)


# POWER REPORT
PATH_SECTION = """\
==========================================================================
finish report_checks -path_delay min
--------------------------------------------------------------------------
Startpoint: trim[5] (rising edge-triggered flip-flop clocked by clk)
Corner: fast
                                  0.18   slack (MET)
"""


def power_table(leakage):
    return f"""\
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             9.48e-06   1.56e-08   5.00e-08   9.56e-06  49.5%
----------------------------------------------------------------
Total                  1.58e-05   3.40e-06   {leakage}   1.93e-05 100.0%
                          82.0%      17.6%       0.4%
"""


def power_section(corners):
    body = "".join(f"Corner: {name}\n{power_table(value)}" for name, value in corners)
    return ("==========================================================================\n"
            "finish report_power\n"
            "--------------------------------------------------------------------------\n"
            + body +
            "\n==========================================================================\n"
            "finish report_design_area\n")


@pytest.mark.parametrize("corners", [
    [("slow", "9.02e-07"), ("fast", "6.87e-08")],
    [("fast", "6.87e-08"), ("slow", "9.02e-07")],
])
def test_leakage_takes_the_fast_table_in_either_order(corners):
    report = PATH_SECTION + power_section(corners)
    assert flow_run.corner_leakage_w(report, "fast") == pytest.approx(6.87e-08, rel=1e-9)


def test_leakage_refuses_report_without_power():
    with pytest.raises(flow_run.FlowError):
        flow_run.corner_leakage_w(PATH_SECTION, "fast")


def test_leakage_refuses_missing_corner():
    with pytest.raises(flow_run.FlowError):
        flow_run.corner_leakage_w(power_section([("slow", "9.02e-07")]), "fast")


def test_leakage_refuses_garbled_total():
    with pytest.raises(flow_run.FlowError):
        flow_run.corner_leakage_w(power_section([("fast", "n/a")]), "fast")


# CORNER SLACKS
CORNERS = ("corner slow setup 26.529103 hold 0.785461\n"
           "corner fast setup 28.527304 hold 0.177195\n")


def test_figures_known_answer():
    report = power_section([("slow", "9.02e-07"), ("fast", "6.87e-08")])
    figures = flow_run.figures(ROUTE, FINAL, report, CORNERS + power_table("1.27e-06"))
    assert figures["violations"] == 31
    assert figures["setup_slack_ns"] == "26.5291"
    assert figures["hold_slack_ns"] == "-0.0123"
    assert figures["slow_hold_slack_ns"] == "0.785461"
    assert figures["fast_setup_slack_ns"] == "28.527304"
    assert figures["cells"] == 81
    assert figures["cell_area_um2"] == "1027.2"
    assert figures["leakage_fast_nw"] == "68.70"
    assert figures["leakage_hot_nw"] == "1270.0"


@pytest.mark.parametrize("text", [
    "corner slow setup 26.5 hold 0.78\n",
    "corner slow setup 26.5 hold 0.78\ncorner fast setup nan hold 0.17\n",
    "",
])
def test_corner_slacks_refuse_missing_or_garbled(text):
    with pytest.raises(flow_run.FlowError):
        flow_run.corner_slacks(text)


# A slack of -0.4 ps must stay negative in print, where min = 0 judges it
def test_slack_of_minus_four_tenths_of_a_picosecond_prints_negative():
    final = dict(FINAL, **{"finish__timing__hold__ws": -0.0004, "finish__timing__setup__ws": -0.0004})
    corners = CORNERS.replace("hold 0.177195", "hold -0.0004")
    report = power_section([("slow", "9.02e-07"), ("fast", "6.87e-08")])
    figures = flow_run.figures(ROUTE, final, report, corners + power_table("1.27e-06"))
    for name in ("setup_slack_ns", "hold_slack_ns", "fast_hold_slack_ns"):
        assert figures[name] == "-0.0004"
        assert float(figures[name]) < 0


@pytest.mark.parametrize("value, text", [(1e-05, "0.00001"), (26.529103, "26.529103"), (0.0, "0.0")])
def test_slack_prints_every_digit_without_an_exponent(value, text):
    assert flow_run.slack_text(value) == text


def test_slack_refuses_nan():
    with pytest.raises(flow_run.FlowError):
        flow_run.slack_text(float("nan"))


def test_slack_refuses_missing_metric():
    final = {name: value for name, value in FINAL.items() if name != "finish__timing__hold__ws"}
    with pytest.raises(flow_run.FlowError):
        flow_run.number(final, "finish__timing__hold__ws")
