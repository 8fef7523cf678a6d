import re
import sys

import pytest

import logic_loop
from logic_loop import CASES, LoopError, exact, read_misses, read_results, worst_cold_start

REPORT = """<?xml version="1.0" encoding="UTF-8"?>
<testsuites name="results">
  <testsuite name="all" package="all">
    <testcase name="cold_start_400" classname="logic_cases" time="1.0"/>
    <testcase name="cold_start_500" classname="logic_cases" time="1.0">
      <failure message="lock after 4.200 us, more than 4.0 us"/>
    </testcase>
    <testcase name="band_edge" classname="logic_cases" time="1.0">
      <error message="simulator crashed"/>
    </testcase>
    <testcase name="registers" classname="logic_cases" time="1.0">
      <skipped/>
    </testcase>
  </testsuite>
</testsuites>
"""


def write(tmp_path, text, name="results.xml"):
    path = tmp_path / name
    path.write_text(text)
    return path


# RESULTS FILE
def test_results_pass_fail_error_skip_and_absent(tmp_path):
    path = write(tmp_path, REPORT)
    verdicts = read_results(path, ["cold_start_400", "cold_start_500", "band_edge", "registers", "monitor_locked"])
    assert verdicts["cold_start_400"] == {"passed": True, "reason": ""}
    assert not verdicts["cold_start_500"]["passed"]
    assert "4.200 us" in verdicts["cold_start_500"]["reason"]
    assert not verdicts["band_edge"]["passed"]
    assert verdicts["band_edge"]["reason"] == "simulator crashed"
    assert verdicts["registers"] == {"passed": False, "reason": "skipped"}
    assert not verdicts["monitor_locked"]["passed"]
    assert "not in the results file" in verdicts["monitor_locked"]["reason"]


def test_results_case_reported_twice_fails(tmp_path):
    text = REPORT.replace('<testcase name="registers"', '<testcase name="cold_start_400"')
    verdicts = read_results(write(tmp_path, text), ["cold_start_400"])
    assert not verdicts["cold_start_400"]["passed"]


def test_results_missing_file_fails(tmp_path):
    with pytest.raises(LoopError, match="not written"):
        read_results(tmp_path / "results.xml", ["cold_start_400"])


def test_results_garbled_file_fails(tmp_path):
    with pytest.raises(LoopError, match="cannot be parsed"):
        read_results(write(tmp_path, REPORT[: len(REPORT) // 2]), ["cold_start_400"])


def test_results_other_xml_fails(tmp_path):
    with pytest.raises(LoopError, match="not a test report"):
        read_results(write(tmp_path, "<coverage><testcase name='cold_start_400'/></coverage>"), ["cold_start_400"])


def test_results_unnamed_testcase_fails(tmp_path):
    with pytest.raises(LoopError, match="without a name"):
        read_results(write(tmp_path, "<testsuites><testsuite><testcase/></testsuite></testsuites>"), [])


# LISTED MISSES
def test_misses_per_simulator_and_both(tmp_path):
    path = write(tmp_path, "# header\n\nband_edge both trim reach\nmisalignment_k7 verilator a reason here\n",
                 "misses.txt")
    misses = read_misses(path)
    assert misses == {("band_edge", "icarus"): "trim reach", ("band_edge", "verilator"): "trim reach",
                      ("misalignment_k7", "verilator"): "a reason here"}


@pytest.mark.parametrize("line, message", [
    ("band_edge both", "needs a case"),
    ("band_edge_x both reason", "unknown case"),
    ("band_edge questa reason", "unknown simulator"),
])
def test_misses_bad_lines_fail(tmp_path, line, message):
    with pytest.raises(LoopError, match=message):
        read_misses(write(tmp_path, line + "\n", "misses.txt"))


def test_project_misses_file_reads():
    misses = read_misses()
    assert all(case in CASES for case, _ in misses)


# RUNNER
def test_filter_matches_exact_names_only():
    pattern = re.compile(exact(["misalignment_k1", "cold_start_400"]))
    assert pattern.search("logic_cases.misalignment_k1")
    assert pattern.search("logic_cases.cold_start_400")
    assert not pattern.search("logic_cases.misalignment_k11")
    assert not pattern.search("logic_cases.xmisalignment_k1")
    assert not pattern.search("logic_cases.cold_start_500")


def test_case_names_do_not_clash():
    assert len(set(CASES)) == len(CASES)
    assert all(re.fullmatch(r"[a-z0-9_]+", case) for case in CASES)


def test_search_path_puts_the_model_package_ahead_of_benches(monkeypatch):
    benches = str(logic_loop.ROOT / "benches")
    monkeypatch.setattr(sys, "path", [benches, "/elsewhere"])
    path = logic_loop.search_path()
    assert path[:2] == [str(logic_loop.CASE_DIR), str(logic_loop.ROOT)]
    assert benches not in path and "/elsewhere" in path


def test_run_unknown_case_fails(tmp_path):
    with pytest.raises(LoopError, match="unknown cases"):
        logic_loop.run(tmp_path / "params.json", ["cold_start_600"], "icarus", tmp_path)


def test_run_unknown_simulator_fails(tmp_path):
    with pytest.raises(LoopError, match="unknown simulator"):
        logic_loop.run(tmp_path / "params.json", ["cold_start_400"], "questa", tmp_path)


def test_run_missing_params_fails(tmp_path):
    with pytest.raises(LoopError, match="does not exist"):
        logic_loop.run(tmp_path / "params.json", ["cold_start_400"], "icarus", tmp_path)


@pytest.mark.parametrize("simulator", ["icarus", "verilator"])
def test_run_missing_simulator_fails(tmp_path, monkeypatch, simulator):
    params = write(tmp_path, "{}", "params.json")
    monkeypatch.setattr(logic_loop.shutil, "which", lambda tool: None)
    with pytest.raises(LoopError, match="is not installed"):
        logic_loop.run(params, ["cold_start_400"], simulator, tmp_path)


# MODEL ROWS
def test_worst_cold_start_either_order():
    assert worst_cold_start(2.4, 3.1) == 3.1
    assert worst_cold_start(3.1, 2.4) == 3.1


def test_worst_cold_start_without_lock_is_infinite():
    assert worst_cold_start(None, 2.4) == float("inf")
    assert worst_cold_start(2.4, None) == float("inf")


def test_worst_cold_start_needs_a_run():
    with pytest.raises(LoopError):
        worst_cold_start()


@pytest.mark.parametrize("times", [(float("nan"), 2.4), (2.4, float("nan")), (2.4, "3.1 us"), (-1.0, 2.4),
                                   (2.4, True)])
def test_worst_cold_start_of_a_garbled_time_fails(times):
    with pytest.raises(LoopError):
        worst_cold_start(*times)


def test_latency_counts_windows_and_never_is_infinite():
    assert logic_loop.latency_windows(1) == 1
    assert logic_loop.latency_windows(0) == 0
    assert logic_loop.latency_windows(None) == float("inf")


@pytest.mark.parametrize("value", [-1, 1.5, "1", float("nan"), True])
def test_latency_of_a_garbled_count_fails(value):
    with pytest.raises(LoopError):
        logic_loop.latency_windows(value)


def test_model_rows_refuse_a_case_without_figures(tmp_path, monkeypatch):
    def fake_run(params_path, cases, simulator, folder, settings=None):
        verdicts = {case: {"passed": True, "reason": "", "figures": {"lock_us": 2.0}} for case in cases}
        verdicts["monitor_locked"] = {"passed": False, "reason": "crashed", "figures": {}}
        return {"cases": verdicts}
    monkeypatch.setattr(logic_loop, "run", fake_run)
    with pytest.raises(LoopError, match="monitor_latency|monitor_locked"):
        logic_loop.model_rows(tmp_path / "params.json", tmp_path)


def test_model_rows_take_the_worse_start_and_the_monitor_figures(tmp_path, monkeypatch):
    figures = {"cold_start_400": {"lock_us": 3.5}, "cold_start_500": {"lock_us": 1.9},
               "monitor_latency": {"latency_windows": 1, "readout_cycles": 2},
               "monitor_locked": {"flags": 0, "windows": 1000}}
    seen = {}

    def fake_run(params_path, cases, simulator, folder, settings=None):
        seen.update(simulator=simulator, settings=settings)
        return {"cases": {case: {"passed": True, "reason": "", "figures": figures[case]} for case in cases}}
    monkeypatch.setattr(logic_loop, "run", fake_run)
    rows = logic_loop.model_rows(tmp_path / "params.json", tmp_path)
    assert rows["cold_start_us"] == 3.5
    assert rows["monitor_latency_windows"] == 1
    assert rows["monitor_false_flags"] == 0
    assert seen == {"simulator": "icarus", "settings": {"windows": 1000}}


def test_model_rows_refuse_too_few_windows(tmp_path, monkeypatch):
    figures = {"cold_start_400": {"lock_us": 3.5}, "cold_start_500": {"lock_us": 1.9},
               "monitor_latency": {"latency_windows": 1, "readout_cycles": 2},
               "monitor_locked": {"flags": 0, "windows": 999}}

    def fake_run(params_path, cases, simulator, folder, settings=None):
        return {"cases": {case: {"passed": True, "reason": "", "figures": figures[case]} for case in cases}}
    monkeypatch.setattr(logic_loop, "run", fake_run)
    with pytest.raises(LoopError, match="fewer than 1000"):
        logic_loop.model_rows(tmp_path / "params.json", tmp_path)
