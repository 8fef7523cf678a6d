import os
import shutil
import subprocess

import numpy as np
import pytest

from benchlib import BenchError
import loop
import settings
import measure

ROOT = loop.ROOT


def test_loop_slope_from_a_geometric_settling():
    lags = [40e-12 - 30e-12 * 0.6 ** n for n in range(10)]
    assert loop.loop_slope(lags) == pytest.approx(0.4, abs=1e-6)
    fast = [40e-12 - 30e-12 * 0.2 ** n for n in range(10)]
    assert loop.loop_slope(fast) == pytest.approx(0.8, abs=1e-6)
    assert loop.loop_slope(lags[:2]) is None


def test_loop_slope_reads_the_small_moves_only():
    # a pull-in that leaves 0.7 of each move above 2 ps and 0.5 below it
    lags, lag, move = [0.0], 0.0, 12e-12
    for _ in range(14):
        lag += move
        lags.append(lag)
        move *= 0.7 if move > 2e-12 else 0.5
    assert loop.loop_slope(lags) == pytest.approx(0.5, abs=1e-6)
    assert loop.loop_slope(lags, window=(2e-12, 1.0)) == pytest.approx(0.3, abs=1e-6)
    # moves at the measure's few fs carry no slope
    assert loop.loop_slope([0.0, 0.05e-12, 0.08e-12, 0.09e-12, 0.095e-12]) is None


def test_loop_slope_ignores_a_wrapped_first_lag():
    lags = [40e-12 - 30e-12 * 0.6 ** n for n in range(10)]
    lags[0] += 250e-12
    assert loop.loop_slope(lags) == pytest.approx(0.4, abs=1e-6)


# SETTLING TRACE AND LOCK VERDICT
def trace_of(lags, period=2e-9, first=1e-9):
    count = len(lags)
    return {"cycle": np.arange(count, dtype=float), "reference": first + period * np.arange(count),
            "lag": np.asarray(lags, dtype=float)}


def pull_in(ratio, count, start=30e-12):
    return [40e-12 - start * ratio ** n for n in range(count)]


def test_settle_point_is_the_first_cycle_with_under_0p1_ps_to_come():
    period, ring_period = 2e-9, 250e-12
    # moves 30 ps (1 - r) r^(n - 1): at r = 0.5 the movement still to come equals the last move
    cycle, left = loop.settle_point(trace_of(pull_in(0.5, 20)), period, ring_period)
    assert cycle == 9
    assert left == pytest.approx(15e-12 * 0.5 ** 8, rel=1e-6, abs=0)
    assert left < 0.1e-12 < 15e-12 * 0.5 ** 7
    # a slower pull-in takes longer and is caught before the cap only if the trace is long enough
    assert loop.settle_point(trace_of(pull_in(0.87, 20)), period, ring_period)[0] is None
    assert loop.settle_point(trace_of(pull_in(0.87, 60)), period, ring_period)[0] == 41


def test_settle_point_reads_through_a_wrapped_lag():
    lags = pull_in(0.5, 20)
    lags[0] += 250e-12
    assert loop.settle_point(trace_of(lags), 2e-9, 250e-12)[0] == 9


def test_settle_point_rejects_a_garbled_trace():
    good = trace_of(pull_in(0.5, 20))
    skipped = {key: np.delete(value, 5) for key, value in good.items()}
    stale = dict(good, reference=good["reference"].copy())
    stale["reference"][7] = stale["reference"][6]
    negative = dict(good, lag=good["lag"].copy())
    negative["lag"][4] = -3e-12
    broken = dict(good, lag=good["lag"].copy())
    broken["lag"][4] = np.nan
    for bad in (skipped, stale, negative, broken, trace_of([])):
        with pytest.raises(BenchError):
            loop.settle_point(bad, 2e-9, 250e-12)


def test_read_trace_joins_the_lag_from_whole_femtoseconds_and_a_fraction():
    text = ("Circuit: closed loop\nsettle 0 6.61829E-10 5994 0.912345 0 1 0\n"
            "settle 1 2.66183E-09 15386 0.0421 9.3911E-12 1 0\nsettled 1 9E-14\n")
    trace = loop.read_trace(text)
    assert list(trace["cycle"]) == [0, 1]
    assert trace["lag"] == pytest.approx([5994.912345e-15, 15386.0421e-15], abs=1e-22)
    for bad in ("Circuit: closed loop\n", "settle 0 6.6E-10 5994 0.9 0 1\n", "settle 0 6.6E-10 5994 high 0 1 0\n"):
        with pytest.raises(BenchError):
            loop.read_trace(bad)


def test_lock_verdict_needs_the_rule_the_count_and_the_sign():
    assert loop.lock_verdict(12, [8, 8, 8, 8], [1, 1, 1, 1], True)
    assert loop.lock_verdict(12, [8, 8, 8, 8], [0, 0, 0, 0], False)
    assert loop.lock_verdict(12, [8, 8, 8, 8])
    assert not loop.lock_verdict(None, [8, 8, 8, 8], [1, 1, 1, 1], True)
    assert not loop.lock_verdict(12, [8, 8, 9, 8], [1, 1, 1, 1], True)
    assert not loop.lock_verdict(12, [8, 8, 8, 7], [1, 1, 1, 1], True)
    assert not loop.lock_verdict(12, [8, 8, 8], [1, 1, 1], True)
    assert not loop.lock_verdict(12, [8, 8, 8, 8], [1, 0, 1, 1], True)
    assert not loop.lock_verdict(12, [8, 8, 8, 8], [1, 1, 1, 1], False)
    assert not loop.lock_verdict(12, [8, 8, 8, 8], [], True)


def test_settle_control_stops_after_the_measured_cycles():
    class Corner:
        vdd = 0.7
    lines = loop.settle_control(Corner, 1e-9, ["v(ref)", "v(ph0)"])
    assert "    alter vcnt_en dc=0.7" in lines
    assert f"  if settled ge 0 and cycle ge settled + {loop.MEASURE_CYCLES + 1}" in lines
    assert f"  if settled lt 0 and cycle ge {loop.CYCLES}" in lines
    assert any(line.startswith("  if settled lt 0 and left lt 1.0") for line in lines)
    quiet = loop.settle_control(Corner, 1e-9, ["v(ref)", "v(ph0)"], monitor=False)
    assert not any("vcnt_en" in line for line in quiet)


def test_loop_gain_takes_the_in_loop_slope_only_where_it_is_one():
    assert loop.loop_gain(0.4, 0.5) == pytest.approx(16.0)
    assert loop.loop_gain(None, 0.5) == pytest.approx(12.0)
    # an overshooting trace reads 1.6: the bench's beta stands in
    assert loop.loop_gain(1.6, 0.5) == pytest.approx(12.0)
    assert loop.loop_gain(-0.2, 0.4) == pytest.approx(16.0)
    with pytest.raises(BenchError):
        loop.loop_gain(None, 0.0)



def test_first_reference_edge_leaves_the_ring_early_by_the_start_error():
    period = 250e-12
    # lock point 0.17 UI: the locked ring edge lags the reference by 42.5 ps, and a ring 0.2 UI early
    # has its edge 7.5 ps before the reference
    edge = loop.first_reference_edge(1e-9, 0.17, period)
    assert 1e-9 - edge == pytest.approx(-7.5e-12, abs=1e-16)
    assert (1e-9 - edge) / period == pytest.approx(0.17 - loop.PHASE_ERROR_UI)
    # a later lock point puts the reference earlier by the same amount
    assert loop.first_reference_edge(1e-9, 0.27, period) == pytest.approx(edge - 25e-12, abs=1e-16)


def test_sample_delay_is_the_reset_value_at_every_corner():
    class Corner:
        name = "tt"
    code = loop.sample_delay(Corner)
    assert code == settings.reset_settings()["sample_delay"]
    for name in ("ss", "ff", "nokit"):
        Corner.name = name
        assert loop.sample_delay(Corner) == code


def test_signed_lag_reads_a_leading_edge_as_negative():
    ring = np.array([100e-12, 350e-12, 600e-12, 850e-12])
    # the gate falls 10 ps after one ring edge and 10 ps before the next
    lags = loop.signed_lag(ring, [110e-12, 590e-12], 125e-12)
    assert lags == pytest.approx([-10e-12, 10e-12], abs=1e-16)
    # a mark with no edge after it, or none within reach, fails
    with pytest.raises(measure.MeasureError):
        loop.signed_lag(ring, [1e-9], 125e-12)
    with pytest.raises(BenchError):
        loop.signed_lag(ring[[0, 3]], [350e-12], 125e-12)


def test_preset_beyond_any_lock_range_stops_the_bench():
    loop.check_preset(loop.target() * 1.002, 5, 338)
    loop.check_preset(loop.target() * 0.995, 5, 300)
    # band 0 at the top trim code, 7 % slow, as the ring ran at ss
    with pytest.raises(BenchError):
        loop.check_preset(loop.target() * 0.93, 0, 511)
    with pytest.raises(BenchError):
        loop.check_preset(loop.target() * 1.02, 31, 0)


def test_settle_point_never_takes_a_steady_drift_as_settled():
    # a ring 1.5e-5 slow against 8 fref: the lag grows by 30 fs every 2 ns cycle, with no pull-in
    cycles = np.arange(10)
    trace = {"cycle": cycles, "reference": 1e-9 + 2e-9 * cycles, "lag": 50e-12 + 30e-15 * cycles}
    settled_at, left = loop.settle_point(trace, 2e-9, 250e-12)
    assert settled_at is None and left == float("inf")
    # 0.2 ps a cycle is a ring walking away
    trace["lag"] = 50e-12 + 0.2e-12 * cycles
    assert loop.settle_point(trace, 2e-9, 250e-12)[0] is None



def test_trace_lines_show_each_move_and_what_is_still_to_come():
    lines = loop.trace_lines(pull_in(0.5, 7), 250e-12)
    assert len(lines) == 7
    assert lines[0].split() == ["0", "10.000"]
    # moves 15, 7.5, 3.75 and 1.875 ps: the fourth move is the first with r read, and r = 0.5 leaves the last move
    assert lines[1].split() == ["1", "25.000", "+15.0000", "-"]
    assert lines[3].split()[3] == "-"
    assert lines[4].split() == ["4", "38.125", "+1.8750", "1.8750"]
    # a retreating pull-in shows its moves with their sign
    assert loop.trace_lines([40e-12, 30e-12, 25e-12], 250e-12)[1].split()[2] == "-10.0000"
    with pytest.raises(BenchError):
        loop.trace_lines([40e-12, float("nan")], 250e-12)


def test_slope_ratio_is_bench_over_loop_in_either_order():
    assert loop.slope_ratio(0.543, 0.504) == pytest.approx(1.0774, abs=1e-4)
    assert loop.slope_ratio(0.504, 0.543) == pytest.approx(0.9282, abs=1e-4)
    assert loop.slope_ratio(0.5, None) is None
    for measured, in_loop in ((0.5, 0.0), (float("nan"), 0.4), (0.5, -0.4), (0.5, float("inf"))):
        with pytest.raises(BenchError):
            loop.slope_ratio(measured, in_loop)


# EXIT STATUS OF THE MAIN JOB
LOCKED_LOG = "locked = 1\npower_mw = 1.82\ncpu_min = 20.1\n"
LOCKED_VALUES = "row,where,value,unit,netlist\nlock_tt,tt,1,,schematic\nlock,tt,1,,schematic\n"


def make_loop(tmp_path, log, values, status):
    """make loop with signoff sim stood in by a script that leaves the bench's log and signoff's values file
    as given (None for a missing file) and exits with status."""
    tools = tmp_path / "bin"
    tools.mkdir()
    run = tmp_path / "build/signoff/sumilo.sim.loop/spec"
    lines = ["#!/bin/sh", f"mkdir -p {run}/loop/tt"]
    if log is not None:
        lines.append(f"printf '%s' '{log}' > {run}/loop/tt/command.log")
    if values is not None:
        lines.append(f"printf '%s' '{values}' > {run}/values.csv")
    lines.append(f"exit {status}")
    fake = tools / "signoff"
    fake.write_text("\n".join(lines) + "\n")
    fake.chmod(0o755)
    (tmp_path / "Makefile").write_text((ROOT / "Makefile").read_text())
    make = shutil.which("make")
    assert make is not None, "make is not installed"
    # the build step is not this test's concern, so make takes it as done
    environ = dict(os.environ, PATH=f"{tools}{os.pathsep}{os.environ['PATH']}")
    return subprocess.run([make, "-o", "build", "loop", "CORNER=tt"], cwd=tmp_path, env=environ,
                          capture_output=True, text=True).returncode


@pytest.mark.parametrize("status", [0, 1, 2])
def test_make_loop_passes_a_locked_loop_whatever_signoff_sim_exits_with(tmp_path, status):
    assert make_loop(tmp_path, LOCKED_LOG, LOCKED_VALUES, status) == 0


@pytest.mark.parametrize("log,values", [
    (LOCKED_LOG, LOCKED_VALUES.replace("lock,tt,1", "lock,tt,0")),
    (LOCKED_LOG.replace("locked = 1", "locked = 0"), LOCKED_VALUES.replace(",1,", ",0,")),
    (LOCKED_LOG.replace("cpu_min = 20.1\n", "bench failed: closed-loop run did not finish\n"), LOCKED_VALUES),
    (None, LOCKED_VALUES),
    (LOCKED_LOG, None),
    (LOCKED_LOG, "row,where,value,unit,netlist\nlock,ss,1,,schematic\n"),
    (LOCKED_LOG, "garbled\n"),
])
def test_make_loop_fails_an_unlocked_loop_a_crash_or_a_missing_file(tmp_path, log, values):
    assert make_loop(tmp_path, log, values, 2) != 0


# SLOPE AT THE LOOP'S OPERATING POINT
def bent_response(stable=0.31, step=0.01, span=0.15):
    """Bench points of a response whose slope falls on one side and rises on the other: shift = 0.5 x + 1.5 x^2."""
    offsets = np.arange(-span, span + step / 2, step)
    return [(stable + offset, 0.5 * offset + 1.5 * offset ** 2) for offset in offsets]


def test_operating_slope_sits_where_the_injection_takes_off_the_preset_error():
    # a ring 0.2 % fast needs a steady correction of 0.016 UI, a shift of -0.016: 0.5 x + 1.5 x^2 = -0.016
    slope, offset = loop.operating_slope(bent_response(), 0.31, 0.002)
    assert offset == pytest.approx(-0.0359, abs=1e-3)
    assert slope == pytest.approx(0.392, abs=0.01)
    # a slow ring sits on the other side, where the slope is steeper
    steep, other = loop.operating_slope(bent_response(), 0.31, -0.002)
    assert other == pytest.approx(0.0294, abs=1e-3) and steep == pytest.approx(0.58, abs=0.015)


def test_operating_slope_doubles_its_offset_with_the_error():
    _, single = loop.operating_slope(bent_response(), 0.31, 0.001)
    _, double = loop.operating_slope(bent_response(), 0.31, 0.002)
    assert double / single == pytest.approx(2.13, abs=0.05)


def test_operating_slope_wraps_the_phase():
    slope, offset = loop.operating_slope(bent_response(stable=0.98), 0.98, 0.002)
    assert offset == pytest.approx(-0.0359, abs=1e-3) and slope == pytest.approx(0.392, abs=0.01)


def test_operating_slope_fails_without_a_crossing_or_on_bad_points():
    with pytest.raises(BenchError):
        loop.operating_slope(bent_response(), 0.31, 0.05)
    points = bent_response()
    points[3] = (points[3][0], float("nan"))
    with pytest.raises(BenchError):
        loop.operating_slope(points, 0.31, 0.002)
    with pytest.raises(BenchError):
        loop.operating_slope(bent_response()[:2], 0.31, 0.002)
