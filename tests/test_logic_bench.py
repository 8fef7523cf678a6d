import pytest

import logic
import logic_loop
from logic import read_reset_log, tally
from logic_loop import LoopError

LOG = """FAIL lock unknown at 300000: x
reset_unknown_outputs 1
4000 passed, 1 failed
"""


def test_reset_count_read():
    assert read_reset_log(LOG) == 1
    assert read_reset_log(LOG.replace("outputs 1", "outputs 0")) == 0


def test_reset_count_takes_the_last_line():
    assert read_reset_log("reset_unknown_outputs 0\n" + LOG) == 1


@pytest.mark.parametrize("text", [
    "4000 passed, 0 failed\n",
    "reset_unknown_outputs 0\n",
    "reset_unknown_outputs two\n4000 passed, 0 failed\n",
    "",
])
def test_reset_log_without_count_or_summary_fails(text):
    with pytest.raises(LoopError):
        read_reset_log(text)


def outcome(**passed):
    return {"cases": {case: {"passed": value, "reason": "" if value else "no lock\nmore", "figures": {}}
                      for case, value in passed.items()}}


def test_tally_counts_every_failure_over_both_simulators():
    results = {"icarus": outcome(cold_start_400=True, band_edge=False),
               "verilator": outcome(cold_start_400=False, band_edge=False)}
    failures, stale, lines = tally(results, {("band_edge", "icarus"): "trim reach",
                                             ("band_edge", "verilator"): "trim reach"})
    assert failures == 3
    assert stale == []
    assert sum("listed miss: trim reach" in line for line in lines) == 2
    assert any("cold_start_400" in line and "no lock" in line for line in lines)


def test_tally_reports_a_listed_miss_that_passes():
    results = {"icarus": outcome(band_edge=True)}
    failures, stale, _ = tally(results, {("band_edge", "icarus"): "trim reach"})
    assert failures == 0
    assert stale == [("band_edge", "icarus")]


def test_bench_counts_a_simulator_that_cannot_run_and_exits_non_zero(tmp_path, monkeypatch, capsys):
    def fake_run(params_path, cases, simulator, folder, settings=None):
        if simulator == "verilator":
            raise LoopError("verilator is not installed")
        return {"cases": {case: {"passed": True, "reason": "", "figures": {"lock_us": 2.0}} for case in cases}}
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic_loop, "run", fake_run)
    monkeypatch.setattr(logic_loop, "read_misses", lambda: {})
    monkeypatch.setattr(logic, "reset_test", lambda folder: 0)
    assert logic.main() == 1
    printed = capsys.readouterr()
    assert f"failures = {len(logic_loop.CASES)}" in printed.out
    assert "reset_unknown_outputs = 0" in printed.out
    assert "verilator is not installed" in printed.err


def test_bench_without_a_reset_count_prints_none_and_exits_non_zero(tmp_path, monkeypatch, capsys):
    def fake_run(params_path, cases, simulator, folder, settings=None):
        return {"cases": {case: {"passed": True, "reason": "", "figures": {}} for case in cases}}

    def no_count(folder):
        raise LoopError("the reset test printed no reset_unknown_outputs line")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic_loop, "run", fake_run)
    monkeypatch.setattr(logic_loop, "read_misses", lambda: {})
    monkeypatch.setattr(logic, "reset_test", no_count)
    assert logic.main() == 1
    printed = capsys.readouterr()
    assert "failures = 0" in printed.out
    assert "reset_unknown_outputs" not in printed.out


def test_figure_lines_print_each_figure_and_never_for_a_missing_one():
    cases = {"cold_start_400": {"figures": {"lock_us": 3.25, "frequency_hold_pct": 0.214}},
             "reference_step_up_1pct_500mhz": {"figures": {
                 "lock_fall_cycles": 4, "flag_cycles": 68, "relock_us": 1.772, "locked_error_after_relock_pct": 0.061,
                 "band_search": False, "window_counts": [512, 507, 507]}},
             "reference_step_down_1pct_500mhz": {"figures": {"lock_fall_cycles": 69, "flag_cycles": None,
                                                             "band_search": True}}}
    lines = logic.figure_lines({"icarus": {"cases": cases}})
    assert "icarus cold_start_400: lock 3.250 us, frequency hold 0.214 %" in lines
    assert "icarus cold_start_450: lock never, frequency hold never" in lines
    assert ("icarus reference_step_up_1pct_500mhz: lock low 4 cycles after the ring left 0.1 %, flag 68 cycles "
            "after the step, relock 1.772 us, locked error after it 0.061 %, band search no, "
            "windows [512, 507, 507]") in lines
    down = next(line for line in lines if "reference_step_down_1pct_500mhz" in line)
    assert "flag never" in down and "relock never" in down and "band search yes" in down
    large = next(line for line in lines if "reference_step_up_1p5pct_400mhz" in line)
    assert "band search unknown" in large and "locked error after it never" in large


def test_steps_printed_are_the_sixteen_step_cases():
    assert len(logic.STEPS) == 16 and all(case in logic_loop.CASES for case in logic.STEPS)


def test_steps_inside_the_window_follow_the_half_percent_steps_of_their_frequency():
    for frequency, smaller in (("400", ("up_0p12pct", "down_0p13pct")), ("500", ("up_0p16pct", "down_0p16pct"))):
        half = logic_loop.CASES.index(f"reference_step_down_0p5pct_{frequency}mhz")
        placed = logic_loop.CASES[half + 1:half + 3]
        assert placed == tuple(f"reference_step_{name}_{frequency}mhz" for name in smaller)


def test_cpu_per_cycle_over_every_case_of_both_simulators():
    results = {"icarus": {"cases": {"a": {"figures": {"reference_cycles": 3000}},
                                    "b": {"figures": {"reference_cycles": 1000}}}},
               "verilator": {"cases": {"a": {"figures": {"reference_cycles": 4000}}}}}
    assert logic.cpu_per_cycle(2.0, results) == pytest.approx(2.0 / 8000)


@pytest.mark.parametrize("figures", [{}, {"reference_cycles": None}, {"reference_cycles": "3000"},
                                     {"reference_cycles": -1}])
def test_cpu_per_cycle_without_a_count_fails(figures):
    results = {"icarus": {"cases": {"a": {"figures": {"reference_cycles": 3000}}, "b": {"figures": figures}}}}
    with pytest.raises(LoopError):
        logic.cpu_per_cycle(2.0, results)


def test_cpu_per_cycle_of_no_cycles_fails():
    with pytest.raises(LoopError):
        logic.cpu_per_cycle(2.0, {"icarus": {"cases": {"a": {"figures": {"reference_cycles": 0}}}}})
