import math

import numpy as np
import pytest

import lockstate
import measure
from benchlib import BenchError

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
    assert left == pytest.approx(62.5e-15, rel=1e-6)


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
    assert f"left lt {lockstate.SETTLE_LEFT:.6e}" in text
    assert "cycle ge settled + 5" in text and "cycle ge 20" in text
    assert "wrnodev nominal.ic" in text and lines[-1] == "wrdata nominal.txt v(ph0) v(ref)"
    assert f"let park = refedge + {0.8 * 2e-9:.6e}" in text
