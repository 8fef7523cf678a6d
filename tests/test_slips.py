import os
import stat

import numpy as np
import pytest

import benchlib
import measure


# LOCK VERDICT
def steady_ring(ref, per_cycle, offset=5e-12):
    period = (ref[1] - ref[0]) / per_cycle
    return np.sort(np.concatenate([start + offset + np.arange(per_cycle) * period for start in ref]))


def test_lock_needs_the_count_of_eight():
    ref = np.arange(0, 20e-9, 2e-9)
    is_locked, counts, movement = measure.locked(steady_ring(ref, 9), ref)
    assert list(counts) == [9, 9, 9, 9]
    assert movement == pytest.approx(0.0, abs=1e-15)
    assert not is_locked
    assert measure.locked(steady_ring(ref, 8), ref)[0]


def test_lock_is_judged_on_the_last_cycles():
    ref = np.arange(0, 20e-9, 2e-9)
    # settling early, steady late: locked
    offsets = [30e-12, 20e-12, 12e-12] + [5e-12] * 7
    settling = np.sort(np.concatenate([start + lead + np.arange(8) * 250e-12 for start, lead in zip(ref, offsets)]))
    assert measure.locked(settling, ref)[0]
    # steady early, moving late: not locked
    offsets = [5e-12] * 7 + [12e-12, 20e-12, 30e-12]
    drifting = np.sort(np.concatenate([start + lead + np.arange(8) * 250e-12 for start, lead in zip(ref, offsets)]))
    assert not measure.locked(drifting, ref)[0]


# CROSSINGS
def test_crossings_interpolate_between_coarse_points():
    # 5 ps points, a straight 20 ps edge through 0.35 V at 12.5 ps
    time = np.arange(0.0, 60e-12, 5e-12)
    value = np.clip((time - 2.5e-12) / 20e-12, 0.0, 1.0) * 0.7
    rises = measure.crossings(time, value, 0.35)
    assert rises == pytest.approx([12.5e-12], abs=0.01e-12)
    falls = measure.crossings(time, 0.7 - value, 0.35, "fall")
    assert falls == pytest.approx([12.5e-12], abs=0.01e-12)


# FIRST EDGE AFTER A MARK
def test_first_after_needs_an_edge_after_every_mark():
    edges = np.array([1e-9, 2e-9, 3e-9])
    assert measure.first_after(edges, [0.5e-9, 2.5e-9]) == pytest.approx([0.5e-9, 0.5e-9], rel=1e-9, abs=0)
    with pytest.raises(measure.MeasureError):
        measure.first_after(edges, [0.5e-9, 3.5e-9])


# WAVEFORM FILES
def test_wrdata_with_a_non_finite_value_fails(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("0 0.1 0 0.2\n1e-12 0.3 1e-12 0.4\n")
    time, (first, second) = benchlib.read_wrdata(good)
    assert list(first) == [0.1, 0.3] and list(second) == [0.2, 0.4]
    for bad in ("0 nan 0 0.2\n1e-12 0.3 1e-12 0.4\n", "0 0.1 0 inf\n1e-12 0.3 1e-12 0.4\n",
                "0 0.1 0\n1e-12 0.3 1e-12\n", "0 high 0 0.2\n"):
        path = tmp_path / "bad.txt"
        path.write_text(bad)
        with pytest.raises(benchlib.BenchError):
            benchlib.read_wrdata(path)
    with pytest.raises(benchlib.BenchError):
        benchlib.read_wrdata(tmp_path / "missing.txt")


# NGSPICE LOG SCAN
@pytest.mark.parametrize("line", ["Error: unknown subckt: ring_stage", "simulation(s) aborted",
                                  "doAnalyses: TRAN:  Timestep too small", "Warning: singular matrix",
                                  "Error on line 12"])
def test_fatal_line_fails_a_run_that_exits_zero(tmp_path, monkeypatch, line):
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(f"#!/bin/sh\necho 'Circuit: test'\necho '{line}'\necho 'point done'\nexit 0\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(benchlib.BenchError):
        benchlib.run_ngspice("* test\n.end\n", tmp_path, "scan")


def test_clean_log_passes(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text("#!/bin/sh\necho 'Circuit: test'\necho 'point done'\nexit 0\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    assert "point done" in benchlib.run_ngspice("* test\n.end\n", tmp_path, "scan")


def test_singular_matrix_passed_by_gmin_stepping_is_no_failure():
    text = ("Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check nodes aux15 and vdd#branch\n\n"
            "Note: Dynamic gmin stepping completed\nDoing analysis at TEMP = -40.000000\n")
    assert benchlib.FATAL.search(benchlib.settled_warnings(text)) is None
    # left unresolved, the same warning still fails the run
    stuck = "Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check nodes aux15 and vdd#branch\n"
    assert benchlib.FATAL.search(benchlib.settled_warnings(stuck)) is not None
    later = stuck + "Note: Dynamic gmin stepping failed\nNote: Source stepping completed\n"
    assert benchlib.FATAL.search(benchlib.settled_warnings(later)) is not None


def test_warnings_before_and_during_gmin_stepping_pass_once_it_completes():
    first = "Warning: singular matrix:  check nodes n.xa#t and xb.vsn\n\n"
    second = "Warning: singular matrix:  check node n.xc#t\n\n"
    start, done = "Note: Starting dynamic gmin stepping\n", "Note: Dynamic gmin stepping completed\nDoing analysis\n"
    for text in (first + start + second + done, first + start + done, first + second + start + done):
        assert benchlib.FATAL.search(benchlib.settled_warnings(text)) is None
    # a warning after the operating point, or one whose stepping failed, still fails the run
    assert benchlib.FATAL.search(benchlib.settled_warnings(first + start + done + second)) is not None
    failed = first + start + "Note: Dynamic gmin stepping failed\n" + done
    assert benchlib.FATAL.search(benchlib.settled_warnings(failed)) is not None



def test_true_gmin_stepping_completion_passes_its_warning():
    text = ("Warning: singular matrix:  check node n.xa#t\n\nNote: Starting true gmin stepping\n"
            "Note: True gmin stepping completed\nDoing analysis\n")
    assert benchlib.FATAL.search(benchlib.settled_warnings(text)) is None
    assert benchlib.FATAL.search(benchlib.settled_warnings(text.replace("completed", "failed"))) is not None


# COST A CYCLE
def test_cycle_cost_scales_the_mean_rate_to_one_cycle():
    # 20 CPU-minutes over 40 000 time steps: 0.5 a reference cycle of 1000 steps
    assert benchlib.cycle_cost(20.0, 40000) == pytest.approx(0.5)
    assert benchlib.cycle_cost(40000, 20.0) == pytest.approx(2e6)
    # per solve: 4 CPU-minutes over 4617 solves
    assert benchlib.cycle_cost(4.0, 4617, 1) == pytest.approx(4.0 / 4617)


@pytest.mark.parametrize("cpu,units", [(1.0, 0), (1.0, -5), (float("nan"), 10), (-1.0, 10), (1.0, float("inf"))])
def test_cycle_cost_without_work_or_with_a_bad_time_fails(cpu, units):
    with pytest.raises(benchlib.BenchError):
        benchlib.cycle_cost(cpu, units)
