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
             "reference_step_up_1pct": {"figures": {"lock_drop_cycles": 9, "flag_cycles": 68, "relock_us": 1.772,
                                                    "band_search": False, "window_counts": [512, 507, 507]}},
             "reference_step_down_1pct": {"figures": {"lock_drop_cycles": 69, "flag_cycles": None,
                                                      "band_search": True}}}
    lines = logic.figure_lines({"icarus": {"cases": cases}})
    assert "icarus cold_start_400: lock 3.250 us, frequency hold 0.214 %" in lines
    assert "icarus cold_start_450: lock never, frequency hold never" in lines
    assert ("icarus reference_step_up_1pct: lock low 9 cycles, flag 68 cycles after the step, relock 1.772 us, "
            "band search no, windows [512, 507, 507]") in lines
    down = next(line for line in lines if "reference_step_down_1pct" in line)
    assert "flag never" in down and "relock never" in down and "band search yes" in down
    large = next(line for line in lines if "reference_step_up_1p5pct" in line)
    assert "band search unknown" in large
