import math

import numpy as np
import pytest

import lockstate
import measure
from benchlib import BenchError
from spacing import spacing_errors, worst_pair

PERIOD = 250e-12


def trains(shifts=None, cycles=40, start=-1e-9):
    """Rising edges of 16 ideal outputs, output k at k/16 of the period, each shifted by its own amount."""
    shifts = shifts or {}
    base = start + np.arange(cycles) * PERIOD
    return [base + index * PERIOD / 16 + shifts.get(index, 0.0) for index in range(16)]


def test_ideal_outputs_read_zero():
    errors = spacing_errors(trains(), 0.0, 8 * PERIOD, PERIOD)
    assert np.max(np.abs(errors)) < 1e-15


@pytest.mark.parametrize("sign", [1, -1])
def test_planted_error_comes_back_with_its_sign(sign):
    errors = spacing_errors(trains({6: sign * 1.5e-12, 7: sign * 0.5e-12}), 0.0, 8 * PERIOD, PERIOD)
    expected = np.zeros(16)
    expected[5], expected[6], expected[7] = sign * 1.5e-12, -sign * 1.0e-12, -sign * 0.5e-12
    assert errors == pytest.approx(expected, abs=1e-16)
    assert worst_pair(errors) == (5, pytest.approx(1.5e-12, abs=1e-16))


def test_last_pair_wraps_to_the_next_cycle():
    errors = spacing_errors(trains({15: -0.8e-12}), 0.0, 8 * PERIOD, PERIOD)
    assert errors[14] == pytest.approx(-0.8e-12, abs=1e-16)
    assert errors[15] == pytest.approx(0.8e-12, abs=1e-16)


def test_error_is_averaged_over_the_window_only():
    edges = trains()
    # one late edge of ph3 inside the window, one far outside it
    edges[3] = edges[3].copy()
    inside = np.searchsorted(edges[3], 2 * PERIOD)
    edges[3][inside] += 4e-12
    edges[3][1] += 20e-12
    errors = spacing_errors(edges, 0.0, 8 * PERIOD, PERIOD)
    assert errors[3] == pytest.approx(-4e-12 / 8, abs=1e-16)
    assert errors[2] == pytest.approx(4e-12 / 8, abs=1e-16)


def test_one_edge_more_at_the_window_end_is_allowed():
    errors = spacing_errors(trains(start=0.0), 1e-15, 8 * PERIOD, PERIOD)
    assert np.max(np.abs(errors)) < 1e-15


def test_swapped_outputs_fail():
    edges = trains()
    edges[3], edges[4] = edges[4], edges[3]
    with pytest.raises(measure.MeasureError):
        spacing_errors(edges, 0.0, 8 * PERIOD, PERIOD)


def test_worst_pair_in_both_orders():
    first = np.zeros(16)
    first[2], first[9] = 1.2e-12, -1.7e-12
    second = np.zeros(16)
    second[2], second[9] = -1.7e-12, 1.2e-12
    assert worst_pair(first) == (9, pytest.approx(1.7e-12))
    assert worst_pair(second) == (2, pytest.approx(1.7e-12))


def test_worst_seed_in_both_orders():
    assert measure.worst([1.2e-12, 1.7e-12]) == pytest.approx(1.7e-12)
    assert measure.worst([1.7e-12, 1.2e-12]) == pytest.approx(1.7e-12)


def test_missing_output_fails():
    with pytest.raises(measure.MeasureError):
        spacing_errors(trains()[:15], 0.0, 8 * PERIOD, PERIOD)


def test_missing_edge_fails():
    edges = trains()
    edges[7] = np.delete(edges[7], 6)
    with pytest.raises(measure.MeasureError):
        spacing_errors(edges, 0.0, 8 * PERIOD, PERIOD)


@pytest.mark.parametrize("damage", ["nan", "reversed", "empty"])
def test_garbled_edges_fail(damage):
    edges = trains()
    if damage == "nan":
        edges[4] = edges[4].copy()
        edges[4][10] = np.nan
    elif damage == "reversed":
        edges[4] = edges[4][::-1]
    else:
        edges[4] = np.array([])
    with pytest.raises(measure.MeasureError):
        spacing_errors(edges, 0.0, 8 * PERIOD, PERIOD)


def test_worst_pair_rejects_a_short_or_bad_list():
    with pytest.raises(measure.MeasureError):
        worst_pair(np.zeros(15))
    bad = np.zeros(16)
    bad[3] = np.nan
    with pytest.raises(measure.MeasureError):
        worst_pair(bad)


# DECK PLUMBING
CELLS = """
.subckt inv a y vdd vss nfin=2
Nn y a vss vss nmos_lvt nfin={nfin} l=21n
Np y a vdd vdd pmos_lvt nfin={nfin} l=21n
.ends
.subckt block clk d q vdd vss
Xa clk qb vdd vss inv nfin=3
Nc q clk x vss nmos_lvt nfin=5 l=21n
+ asej=1
Np2 q d vdd vdd pmos_lvt nfin=2 l=21n $ data only
Cw clk vss {cwire}
.ends
.subckt pass a b vss
Ns a vss b vss nmos_lvt nfin=2 l=21n
.ends
"""


def test_gate_load_walks_the_hierarchy():
    from lockstate import gate_load, parse_subckts
    nfins, pfins, capacitance = gate_load(parse_subckts(CELLS), "block", "clk")
    assert (nfins, pfins) == (8, 3)
    assert capacitance == pytest.approx(0.15e-15)


def test_gate_load_refuses_a_channel():
    from benchlib import BenchError
    from lockstate import gate_load, parse_subckts
    with pytest.raises(BenchError):
        gate_load(parse_subckts(CELLS), "pass", "a")


def test_mismatch_draws_repeat_and_differ():
    from lockstate import offset
    assert offset(3, "xip.xring.nn") == offset(3, "xip.xring.nn")
    assert offset(3, "xip.xring.nn") != offset(4, "xip.xring.nn")
    assert offset(3, "xip.xring.nn") != offset(3, "xip.xring.np")
    draws = np.array([offset(1, f"xip.x{index}.nn") for index in range(2000)])
    assert abs(draws.mean()) < 0.1 and draws.std() == pytest.approx(1.0, abs=0.06)


def test_every_instance_gets_its_own_offset_scaled_by_fins():
    from lockstate import with_mismatch, offset, parse_subckts
    cells = parse_subckts(CELLS + ".subckt top a b vdd vss\nX1 a b vdd vss inv nfin=8\nX2 b a vdd vss inv\n.ends\n")
    name, text = with_mismatch(cells, "top", 7)
    lines = [line for line in text.splitlines() if line.startswith("Nn ")]
    assert len(lines) == 2
    assert f"delvtrand={{0.015*({offset(7, 'xip.x1.nn'):.6f})/sqrt((nfin)/2)}}" in lines[0] + lines[1]
    assert f"delvtrand={{0.015*({offset(7, 'xip.x2.nn'):.6f})/sqrt((nfin)/2)}}" in lines[0] + lines[1]
    assert text.count(".subckt inv__") == 2 and name.startswith("top__")


def test_unclosed_subcircuit_fails():
    from benchlib import BenchError
    from lockstate import parse_subckts
    with pytest.raises(BenchError):
        parse_subckts(".subckt inv a y\nNn y a 0 0 nmos_lvt nfin=2\n")


# SEED TRIM
def test_code_on_line_lands_on_the_goal_from_either_side():
    from spacing import code_on_line
    slope = 1e6  # Hz a code
    goal = 4.0e9
    below = (246, goal - 46 * slope)
    above = (300, goal + 8 * slope)
    assert code_on_line(below, above, goal) == (292, pytest.approx(goal))
    assert code_on_line(above, below, goal) == (292, pytest.approx(goal))


def test_code_on_line_uses_the_seed_slope_not_a_nominal_one():
    from spacing import code_on_line
    # 0.0117 % a code, under half the nominal slope: a nominal secant step from 246 would stop near 209
    code, frequency = code_on_line((246, 4.0e9 * 1.0096), (117, 4.0e9 * 0.9945), 4.0e9)
    assert code == 164
    assert frequency == pytest.approx(4.0e9, rel=2e-5, abs=0)


def test_code_on_line_stays_inside_the_trim_range():
    from spacing import code_on_line
    assert code_on_line((500, 3.9e9), (510, 3.901e9), 4.0e9)[0] == 511
    assert code_on_line((10, 4.1e9), (20, 4.101e9), 4.0e9)[0] == 0


@pytest.mark.parametrize("points", [((246, 4.0e9), (246, 4.1e9)), ((246, 4.01e9), (300, 4.0e9)),
                                    ((246, np.nan), (300, 4.0e9)), ((246, 4.0e9), (300, 4.0e9))])
def test_code_on_line_refuses_a_bad_pair(points):
    from spacing import code_on_line
    with pytest.raises(measure.MeasureError):
        code_on_line(*points, 4.0e9)


# NETLIST INCLUDES
def test_included_cells_are_read(tmp_path):
    from lockstate import netlist_text, parse_subckts
    (tmp_path / "blocks").mkdir()
    (tmp_path / "blocks" / "inner.sp").write_text(".subckt inner a vss\nNn a a vss vss nmos_lvt nfin=2 l=21n\n.ends\n")
    (tmp_path / "cells.sp").write_text('* cells\n.include "blocks/inner.sp"\n.subckt outer a vss\nX1 a vss inner\n.ends\n')
    assert set(parse_subckts(netlist_text(tmp_path / "cells.sp"))) == {"inner", "outer"}


def test_a_missing_include_fails(tmp_path):
    from benchlib import BenchError
    from lockstate import netlist_text
    (tmp_path / "cells.sp").write_text(".include /nowhere/nokit.sp\n")
    with pytest.raises(BenchError):
        netlist_text(tmp_path / "cells.sp")


# BAND OF A SEED
GOAL = 4.0e9


def test_no_band_move_while_the_trim_reaches():
    from spacing import next_band
    assert next_band(5, 300, GOAL * 1.02, GOAL) is None
    assert next_band(5, 0, GOAL * 1.0005, GOAL) is None
    assert next_band(5, 511, GOAL * 0.9995, GOAL) is None


def test_a_fast_ring_at_code_0_moves_to_a_slower_band_and_back():
    from spacing import next_band
    assert next_band(5, 0, GOAL * 1.023, GOAL) == 6
    assert next_band(5, 511, GOAL * 0.977, GOAL) == 4


def test_no_band_beyond_the_ends():
    from spacing import next_band
    assert next_band(31, 0, GOAL * 1.02, GOAL) is None
    assert next_band(0, 511, GOAL * 0.98, GOAL) is None


@pytest.mark.parametrize("code, estimate", [(0, GOAL * 0.98), (511, GOAL * 1.02), (0, np.nan)])
def test_band_move_refuses_a_code_at_the_wrong_end_or_a_bad_estimate(code, estimate):
    from spacing import next_band
    with pytest.raises(measure.MeasureError):
        next_band(5, code, estimate, GOAL)


def fake_ring(monkeypatch, offset, per_code, band_step=0.042):
    """Free-running frequency of a made-up seed: linear in the code, band_step slower a band."""
    import lockstate
    runs = []

    def free_frequency(design, name, band, code, start=None, seed=None, periods=3):
        runs.append((band, code))
        return GOAL * (1 + offset - band_step * (band - 5) + per_code * (code - 319))

    monkeypatch.setattr(lockstate, "free_frequency", free_frequency)
    monkeypatch.setattr(lockstate, "target_period", lambda: 1 / GOAL)
    return runs


def test_seed_trim_stays_in_band_on_its_own_slope(monkeypatch):
    from spacing import seed_trim
    runs = fake_ring(monkeypatch, 0.024, 0.000117)
    band, code, frequency, measured, slope = seed_trim(None, 3, 5, 319, 0.00026 * GOAL, None)
    assert (band, code) == (5, 114)
    assert slope == pytest.approx(0.000117 * GOAL, rel=1e-9, abs=0)
    assert frequency == pytest.approx(GOAL, rel=1e-4, abs=0)
    assert runs == [(5, 319), (5, 227)]


def test_seed_trim_moves_a_fast_seed_to_the_slower_band(monkeypatch):
    from spacing import seed_trim
    runs = fake_ring(monkeypatch, 0.043, 0.00006)
    band, code, frequency, _, _ = seed_trim(None, 6, 5, 319, 0.00026 * GOAL, None)
    assert band == 6
    assert abs(frequency / GOAL - 1) < 0.0001
    assert runs[:2] == [(5, 319), (5, 154)] and runs[2] == (6, 319)


def test_seed_trim_fails_where_no_band_reaches(monkeypatch):
    from benchlib import BenchError
    from spacing import seed_trim
    fake_ring(monkeypatch, 0.3, 0.00006)
    with pytest.raises(BenchError):
        seed_trim(None, 6, 5, 319, 0.00026 * GOAL, None)


# SETTLED LOCK RUN
REFERENCE_PERIOD = 2e-9
RING_PERIOD = 250e-12


def pull_in(first_move, ratio, cycles, lock=80e-12):
    """Injection-instant phases of a geometric pull-in that ends at lock."""
    moves = first_move * ratio ** np.arange(cycles - 1)
    return lock - first_move / (1 - ratio) + np.concatenate([[0.0], np.cumsum(moves)])


def echo(lags, first=1e-9, period=REFERENCE_PERIOD):
    lines = []
    for cycle, lag in enumerate(lags):
        whole = math.floor(lag * 1e15)
        lines.append(f"settle {cycle} {first + cycle * period:.9e} {whole} {lag * 1e15 - whole:.6f}")
    return "\n".join(["Note: a log line"] + lines + ["park 2.1e-8"])


# SETTLE RULE
def test_settled_cycle_waits_for_the_movement_still_to_come():
    # moves 8, 4, 2, ... ps: r = 0.5, so the movement still to come is the last move, first under 0.1 ps
    # at the eighth move (62.5 fs), which cycle 8 ends
    lags = pull_in(8e-12, 0.5, 12)
    cycle, left = lockstate.settled_cycle(lags, RING_PERIOD)
    assert cycle == 8
    assert left == pytest.approx(62.5e-15, rel=1e-6, abs=0)


def test_a_slow_pull_in_settles_later_than_a_fast_one():
    slow = lockstate.settled_cycle(pull_in(2e-12, 0.8, 30), RING_PERIOD)[0]
    fast = lockstate.settled_cycle(pull_in(2e-12, 0.4, 30), RING_PERIOD)[0]
    # 2 ps r^(c-1) r/(1-r) < 0.1 ps: c = 21 at r = 0.8, and at r = 0.4 c = 4, the first cycle with four moves
    assert (slow, fast) == (21, 4)


def test_a_pull_in_from_either_side_settles_at_the_same_cycle():
    early = pull_in(8e-12, 0.5, 12)
    late = 160e-12 - early
    assert lockstate.settled_cycle(early, RING_PERIOD)[0] == lockstate.settled_cycle(late, RING_PERIOD)[0] == 8


def test_small_moves_that_do_not_shrink_never_settle():
    # 0.09 ps a cycle: each move is under 0.1 ps, yet the phase keeps moving
    lags = 80e-12 + 0.09e-12 * np.arange(20)
    cycle, left = lockstate.settled_cycle(lags, RING_PERIOD)
    assert cycle is None
    assert left == math.inf


def test_a_phase_that_wraps_past_a_ring_period_moves_by_the_short_way():
    lags = pull_in(8e-12, 0.5, 12, lock=2e-12)
    wrapped = np.where(lags < 0, lags + RING_PERIOD, lags)
    assert np.any(lags < 0)
    assert lockstate.settled_cycle(wrapped, RING_PERIOD)[0] == lockstate.settled_cycle(lags + 10e-12, RING_PERIOD)[0]


@pytest.mark.parametrize("lags", [[], [80e-12, np.nan, 81e-12], [[80e-12, 81e-12]]])
def test_settled_cycle_refuses_a_garbled_trace(lags):
    with pytest.raises(measure.MeasureError):
        lockstate.settled_cycle(lags, RING_PERIOD)


# ECHOED TRACE
def test_trace_reads_back_its_phases():
    lags = pull_in(8e-12, 0.5, 10)
    references, read = lockstate.settle_trace(echo(lags), REFERENCE_PERIOD, RING_PERIOD)
    assert read == pytest.approx(lags, abs=1e-20)
    assert references == pytest.approx(1e-9 + REFERENCE_PERIOD * np.arange(10))


@pytest.mark.parametrize("damage", ["none", "cut", "word", "skip", "step", "outside"])
def test_trace_refuses_a_failed_measure(damage):
    text = echo(pull_in(8e-12, 0.5, 6))
    lines = text.splitlines()
    if damage == "none":
        text = "park 2e-8"
    elif damage == "cut":
        lines[3] = lines[3].rsplit(" ", 1)[0]
        text = "\n".join(lines)
    elif damage == "word":
        lines[3] = lines[3].replace(lines[3].split()[3], "nan?")
        text = "\n".join(lines)
    elif damage == "skip":
        text = "\n".join(lines[:3] + lines[4:])
    elif damage == "step":
        text = echo(pull_in(8e-12, 0.5, 6), period=1.5e-9)
    else:
        text = echo(np.append(pull_in(8e-12, 0.5, 5), 300e-12))
    with pytest.raises(measure.MeasureError):
        lockstate.settle_trace(text, REFERENCE_PERIOD, RING_PERIOD)


# WINDOW
def test_window_opens_at_the_edge_after_the_settled_cycle():
    references = 1e-9 + REFERENCE_PERIOD * np.arange(14)
    assert lockstate.window_edges(references, 7, 4) == pytest.approx(references[8:13])
    assert lockstate.window_edges(references, 3, 4) == pytest.approx(references[4:9])


def test_a_run_short_of_its_window_fails():
    references = 1e-9 + REFERENCE_PERIOD * np.arange(11)
    with pytest.raises(measure.MeasureError):
        lockstate.window_edges(references, 7, 4)


@pytest.mark.parametrize("settled, references", [
    (None, 1e-9 + REFERENCE_PERIOD * np.arange(14)),
    (3, (1e-9 + REFERENCE_PERIOD * np.arange(14))[::-1]),
    (3, np.where(np.arange(14) == 6, np.nan, REFERENCE_PERIOD * np.arange(14))),
    (-1, REFERENCE_PERIOD * np.arange(14)),
])
def test_window_refuses_an_unsettled_or_garbled_run(settled, references):
    with pytest.raises(measure.MeasureError):
        lockstate.window_edges(references, settled, 4)


def test_lock_held_needs_exactly_eight_in_every_interval():
    references = REFERENCE_PERIOD * np.arange(5)
    ring = 10e-12 + RING_PERIOD * np.arange(40)
    assert lockstate.lock_held(ring, references)[0]
    assert not lockstate.lock_held(np.delete(ring, 20), references)[0]
    assert not lockstate.lock_held(np.sort(np.append(ring, 1.1e-9)), references)[0]
    with pytest.raises(measure.MeasureError):
        lockstate.lock_held(ring, references[:1])


# PLACEMENT
def test_placed_edge_puts_the_ramp_start_on_the_lock_point():
    edge = lockstate.placed_edge(1e-9, 0.3, RING_PERIOD)
    assert edge - lockstate.EDGE / 2 == pytest.approx(1e-9 - 75e-12, abs=1e-16)
    # a later lock point needs an earlier reference edge
    assert lockstate.placed_edge(1e-9, 0.1, RING_PERIOD) - edge == pytest.approx(50e-12, abs=1e-16)


@pytest.mark.parametrize("anchor, point, period", [(np.nan, 0.3, RING_PERIOD), (1e-9, 0.7, RING_PERIOD),
                                                   (1e-9, 0.3, 0.0)])
def test_placed_edge_refuses_a_bad_lock_point(anchor, point, period):
    with pytest.raises(BenchError):
        lockstate.placed_edge(anchor, point, period)


def test_settle_control_stops_on_the_rule_and_parks():
    lines = lockstate.settle_control(1e-9, ["v(ph0)", "v(ref)"], 5, 0.8, 20, "nominal", True, 0.35)
    text = "\n".join(lines)
    assert f"left lt {measure.SETTLE_LEFT:.6e}" in text
    assert "cycle ge settled + 5" in text and "cycle ge 20" in text
    assert "wrnodev nominal.ic" in text and lines[-1] == "wrdata nominal.txt v(ph0) v(ref)"
    assert f"let park = refedge + {0.8 * 2e-9:.6e}" in text


def test_spacing_window_opens_midway_between_ph15_and_ph0():
    from spacing import window_opening
    assert window_opening(10e-9, 80e-12) == pytest.approx(10e-9 + 80e-12 - PERIOD / 32, abs=1e-16)
    assert window_opening(10e-9, 200e-12) - window_opening(10e-9, 80e-12) == pytest.approx(120e-12, abs=1e-16)


@pytest.mark.parametrize("edge, lag", [(np.nan, 80e-12), (10e-9, -5e-12), (10e-9, 300e-12), (10e-9, np.inf)])
def test_spacing_window_refuses_a_bad_lag(edge, lag):
    from spacing import window_opening
    with pytest.raises(measure.MeasureError):
        window_opening(edge, lag)
