import numpy as np
import pytest

import benchlib
import measure


def square(frequency, stop, step=1e-13, delay=0.0, duty=0.5):
    time = np.arange(0.0, stop, step)
    phase = ((time - delay) * frequency) % 1.0
    return time, np.where(phase < duty, 0.7, 0.0)


def test_crossings_find_known_edges():
    time, value = square(4e9, 2e-9, delay=10e-12)
    rises = measure.crossings(time, value, 0.35, "rise")
    falls = measure.crossings(time, value, 0.35, "fall")
    assert rises[0] == pytest.approx(10e-12, abs=0.2e-12)
    assert falls[0] == pytest.approx(10e-12 + 125e-12, abs=0.2e-12)
    assert np.diff(rises) == pytest.approx(np.full(rises.size - 1, 250e-12), abs=0.2e-12)


def test_frequency_is_not_off_by_two():
    time, value = square(4e9, 3e-9)
    rises = measure.crossings(time, value, 0.35)
    assert measure.mean_frequency(rises, 5) == pytest.approx(4e9, rel=1e-3)


def test_counts_and_lock():
    ring = np.arange(0, 20e-9, 250e-12) + 3e-12
    ref = np.arange(0, 20e-9, 2e-9)
    is_locked, counts, movement = measure.locked(ring, ref)
    assert is_locked and list(counts) == [8, 8, 8, 8]
    assert movement == pytest.approx(0.0, abs=1e-15)
    slipping = np.arange(0, 20e-9, 251e-12)
    assert not measure.locked(slipping, ref)[0]


def test_lock_sees_phase_drift_below_a_count():
    ref = np.arange(0, 20e-9, 2e-9)
    ring = np.sort(np.concatenate([np.arange(start, start + 2e-9 - 1e-12, 250e-12) + 5e-12 + 2e-12 * k
                                   for k, start in enumerate(ref)]))
    is_locked, counts, movement = measure.locked(ring, ref)
    assert list(counts) == [8, 8, 8, 8]
    assert movement == pytest.approx(2e-12, rel=1e-6, abs=0)
    assert not is_locked


def test_tie_of_a_sawtooth():
    period = 250e-12
    edges = np.arange(16) * period + np.tile(np.arange(8) * 0.5e-12, 2)
    assert measure.tie_peak_to_peak(edges, period) == pytest.approx(3.5e-12, rel=1e-6, abs=0)
    assert measure.tie_peak_to_peak(np.arange(16) * period, period) == pytest.approx(0.0, abs=1e-18)


def test_tie_of_an_off_frequency_ring_grows():
    edges = np.arange(32) * 251e-12
    assert measure.tie_peak_to_peak(edges, 250e-12) == pytest.approx(31e-12, rel=1e-6, abs=0)


def test_worst_in_both_orders():
    assert measure.worst([1.0, 3.0, 2.0]) == 3.0
    assert measure.worst([3.0, 1.0, 2.0]) == 3.0


@pytest.mark.parametrize("values", [[], [1.0, float("nan")]])
def test_worst_of_a_missing_figure_fails(values):
    with pytest.raises(measure.MeasureError):
        measure.worst(values)


def test_garbled_waveforms_fail():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 2, 1], [0, 1, 0], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1, 2], [0, float("nan"), 1], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, edge="both")
    with pytest.raises(measure.MeasureError):
        measure.mean_frequency([1e-9], 1)
    with pytest.raises(measure.MeasureError):
        measure.tie_peak_to_peak([0, 250e-12, 750e-12], 250e-12)


# SETTLE RULE
def settled(moves, limit=0.1e-12):
    return measure.remaining_movement(moves) < limit


def test_pull_in_with_1_ps_to_come_is_not_settled():
    moves = np.array([0.87, 0.63, 0.45, 0.33]) * 1e-12
    assert measure.remaining_movement(moves) == pytest.approx(0.87e-12, rel=0.02, abs=0)
    assert not settled(moves)
    # the slow corner's last moves, ratio about 0.9 and about 5 ps to come
    assert measure.remaining_movement([0.75e-12, 0.68e-12, 0.61e-12, 0.54e-12]) > 4e-12
    assert not settled([0.75e-12, 0.68e-12, 0.61e-12, 0.54e-12])


def test_converged_pull_in_is_settled():
    moves = 6e-12 * 0.5 ** np.arange(10)
    assert measure.remaining_movement(moves) == pytest.approx(moves[-1], rel=1e-9, abs=0)
    assert settled(moves)
    assert not settled(moves[:5])
    # the sign of the moves does not matter
    assert settled(-moves)


def test_movement_to_come_at_a_known_ratio():
    # r = 0.2: a quarter of the last move is still to come, and r = 0.8 leaves four times it
    assert measure.remaining_movement(1e-12 * 0.2 ** np.arange(5)) == pytest.approx(0.25 * 1.6e-15, rel=1e-9, abs=0)
    assert measure.remaining_movement(1e-12 * 0.8 ** np.arange(5)) == pytest.approx(4 * 0.4096e-12, rel=1e-9, abs=0)


def test_growing_or_alternating_moves_are_never_settled():
    growing = 0.01e-12 * 1.2 ** np.arange(6)
    assert measure.remaining_movement(growing) == float("inf")
    assert not settled(growing)
    # a steady drift above the limit is a ring walking away, not a settled loop
    assert not settled(np.full(6, 0.2e-12))
    alternating = 0.05e-12 * (-1.0) ** np.arange(6)
    assert not settled(alternating)
    # a slowly shrinking alternation still has far to go
    assert not settled(0.3e-12 * (-0.9) ** np.arange(6))


def test_median_ratio_takes_no_single_noisy_move():
    # ratios 0.5, 1.5 and 0.17: the median keeps r at 0.5, where the mean would give 0.72
    moves = np.array([0.4, 0.2, 0.3, 0.05]) * 1e-12
    assert measure.remaining_movement(moves) == pytest.approx(0.05e-12, rel=1e-9, abs=0)
    assert settled(moves)


@pytest.mark.parametrize("moves", [[], [0.01e-12, 0.005e-12], [0.04e-12, np.nan, 0.01e-12, 0.005e-12],
                                   [0.04e-12, 0.02e-12, 0.01e-12, np.inf], [0.04e-12, None, 0.01e-12, 0.005e-12],
                                   "garbled", [[0.04e-12, 0.02e-12], [0.01e-12, 0.005e-12]]])
def test_missing_or_non_finite_moves_are_not_settled(moves):
    assert measure.remaining_movement(moves) == float("inf")


def test_a_move_after_a_standstill_is_not_settled():
    assert not settled([0.04e-12, 0.0, 0.01e-12, 0.02e-12])
    assert settled([0.0, 0.0, 0.0, 0.0])


def test_a_steady_drift_is_never_settled():
    # the ss trace of the loop bench on acecaf6: the pull-in ends in a drift of about 30 fs a cycle, which is
    # the accumulator's first step arriving through the starving filter, not a settled phase
    moves = np.array([69.07, 55.4, 64.85, 29.53, 30.52, 30.7, 30.57]) * 1e-15
    assert measure.remaining_movement(moves) == float("inf")
    assert not settled(moves)
    assert not settled(-moves)


def test_settle_rule_lines_take_the_median_of_count_less_one_ratios():
    lines = measure.settle_rule_lines(0.35, 250e-12, count=5)
    text = "\n".join(lines)
    assert "if moves ge 5" in text and "let size3 = size4" in text
    assert "let ratio = ratio1 + ratio2 + ratio3 + ratio4 - low - high" in text
    assert "move gt 1.250000e-10" in text and "move - 2.500000e-10" in text
    assert "v(ref)=0.3500" in text
    # the same rule as the Python form's default count
    assert "if moves ge 4" in "\n".join(measure.settle_rule_lines(0.35, 250e-12))


# FREQUENCY OVER THE LAST PERIODS
def test_frequency_leaves_out_the_settling_periods():
    # five periods of 260 ps while settling, then four of 250 ps
    edges = np.concatenate([np.arange(6) * 260e-12, 5 * 260e-12 + np.arange(1, 5) * 250e-12])
    assert measure.mean_frequency(edges, 4) == pytest.approx(4e9, rel=1e-9)
    assert measure.mean_frequency(edges, 5) == pytest.approx(5 / (260e-12 + 4 * 250e-12), rel=1e-9)


@pytest.mark.parametrize("edges", [[0.0, 250e-12, np.nan, 750e-12], [0.0, 500e-12, 250e-12, 750e-12],
                                   [750e-12, 500e-12, 250e-12, 0.0]])
def test_frequency_of_garbled_edges_fails(edges):
    with pytest.raises(measure.MeasureError):
        measure.mean_frequency(edges, 3)


def test_frequency_of_no_period_fails():
    with pytest.raises(measure.MeasureError):
        measure.mean_frequency([0.0, 250e-12], 0)


# COUNTS AND FIRST EDGES
def test_counts_differ_by_interval_in_either_order():
    marks = np.array([0.0, 2e-9, 4e-9, 6e-9])
    fast = np.arange(9) * 2e-9 / 9 + 1e-12
    slow = np.arange(7) * 2e-9 / 7 + 1e-12
    forward = np.concatenate([fast, 2e-9 + slow, 4e-9 + np.arange(8) * 250e-12 + 1e-12])
    backward = np.concatenate([slow, 2e-9 + fast, 4e-9 + np.arange(8) * 250e-12 + 1e-12])
    assert list(measure.cycles_per_interval(forward, marks)) == [9, 7, 8]
    assert list(measure.cycles_per_interval(backward, marks)) == [7, 9, 8]


def test_an_edge_on_a_mark_counts_in_the_interval_it_opens():
    assert list(measure.cycles_per_interval([0.0, 1e-9, 2e-9], [0.0, 1e-9, 2e-9, 3e-9])) == [1, 1, 1]


@pytest.mark.parametrize("marks", [[0.0], [0.0, 2e-9, 1e-9], [0.0, np.nan, 2e-9], [0.0, 1e-9, 1e-9]])
def test_counts_with_garbled_marks_fail(marks):
    with pytest.raises(measure.MeasureError):
        measure.cycles_per_interval(np.arange(0.0, 3e-9, 250e-12), marks)


def test_first_after_gives_each_marks_own_delay():
    edges = np.array([13e-12, 260e-12, 505e-12, 760e-12, 1000e-12])
    delays = measure.first_after(edges, [0.0, 250e-12, 500e-12, 750e-12, 1000e-12])
    assert delays == pytest.approx([13e-12, 10e-12, 5e-12, 10e-12, 0.0], abs=1e-18)


@pytest.mark.parametrize("edges", [[1e-9, np.nan, 3e-9], [1e-9, 2e-9, np.inf], []])
def test_first_after_with_garbled_edges_fails(edges):
    with pytest.raises(measure.MeasureError):
        measure.first_after(edges, [0.5e-9, 1.5e-9])


# WORST OF SIXTEEN OUTPUTS
@pytest.mark.parametrize("place", [0, 7, 15])
def test_worst_finds_the_largest_wherever_it_sits(place):
    values = np.linspace(1.0, 2.0, 16)[::-1].copy()
    values[[0, place]] = values[[place, 0]]
    assert measure.worst(values) == 2.0
    assert measure.worst(values[::-1]) == 2.0


def test_worst_is_the_largest_value_not_the_largest_magnitude():
    assert measure.worst([-5.0, 1.0, 0.5]) == 1.0
    assert measure.worst([-3.0, -1.0]) == -1.0


# LOCK TOLERANCE
def ring_with_phases(ref, phases, per_cycle=8):
    period = (ref[1] - ref[0]) / per_cycle
    return np.sort(np.concatenate([start + phase + np.arange(per_cycle) * period for start, phase in zip(ref, phases)]))


def test_lock_tolerance_is_one_picosecond():
    ref = np.arange(0, 20e-9, 2e-9)
    settling = [40e-12, 25e-12, 15e-12, 10e-12, 8e-12]
    near = ring_with_phases(ref, settling + [5e-12, 5.6e-12, 5.2e-12, 5.5e-12, 5.3e-12])
    far = ring_with_phases(ref, settling + [5e-12, 6.2e-12, 5.2e-12, 5.5e-12, 5.3e-12])
    is_locked, _, movement = measure.locked(near, ref)
    assert is_locked and movement == pytest.approx(0.6e-12, rel=1e-6, abs=0)
    is_locked, _, movement = measure.locked(far, ref)
    assert not is_locked and movement == pytest.approx(1.2e-12, rel=1e-6, abs=0)


@pytest.mark.parametrize("moves", [[1.2e-12, 0.2e-12, 0.1e-12, 0.05e-12], [0.05e-12, 0.1e-12, 0.2e-12, -1.2e-12]])
def test_lock_takes_the_largest_move_in_either_order(moves):
    ref = np.arange(0, 20e-9, 2e-9)
    phases = list(30e-12 - np.arange(6) * 3e-12) + list(15e-12 + np.cumsum(moves))
    is_locked, counts, movement = measure.locked(ring_with_phases(ref, phases), ref)
    assert list(counts) == [8, 8, 8, 8]
    assert movement == pytest.approx(1.2e-12, rel=1e-6, abs=0)
    assert not is_locked


def test_lock_with_one_short_and_one_long_cycle_fails():
    ref = np.arange(0, 20e-9, 2e-9)
    ring = ring_with_phases(ref, [5e-12] * 10)
    extra = np.sort(np.append(np.delete(ring, 70), ring[62] + 125e-12))
    is_locked, counts, _ = measure.locked(extra, ref)
    assert sorted(counts) != [8, 8, 8, 8] and not is_locked


def test_lock_with_too_few_reference_edges_fails():
    with pytest.raises(measure.MeasureError):
        measure.locked(np.arange(0, 8e-9, 250e-12), np.arange(0, 8e-9, 2e-9))


# INTERPOLATION OFF THE MIDDLE
@pytest.mark.parametrize("level", [0.1, 0.3, 0.55])
def test_crossings_interpolate_at_any_level(level):
    # 5 ps points on a straight 20 ps edge from 2.5 ps, so the level falls anywhere between two points
    time = np.arange(0.0, 60e-12, 5e-12)
    value = np.clip((time - 2.5e-12) / 20e-12, 0.0, 1.0) * 0.7
    expected = 2.5e-12 + level / 0.7 * 20e-12
    assert measure.crossings(time, value, level) == pytest.approx([expected], rel=1e-9, abs=0)
    assert measure.crossings(time, 0.7 - value, 0.7 - level, "fall") == pytest.approx([expected], rel=1e-9, abs=0)


# SETTLE RULE IN NGSPICE
REFERENCE_PERIOD = 2e-9
RING_PERIOD = REFERENCE_PERIOD / 8


def settle_rule_deck(lags, count=measure.RATIO_MOVES):
    """A reference and a ring locked at the given lag in each reference cycle, and the settle rule run over
    them once a cycle. A lag below zero puts the ring's edge just before the reference edge, so the measured
    lag is a whole ring period later."""
    start = 1e-9
    ramp = 10e-12
    points = ["0 0"]
    for cycle, lag in enumerate(lags):
        for index in range(8):
            edge = start + cycle * REFERENCE_PERIOD + lag + index * RING_PERIOD
            points += [f"{edge - ramp / 2:.12e} 0", f"{edge + ramp / 2:.12e} 0.7",
                       f"{edge + RING_PERIOD / 2 - ramp / 2:.12e} 0.7", f"{edge + RING_PERIOD / 2 + ramp / 2:.12e} 0"]
    stop = start + (len(lags) + 0.5) * REFERENCE_PERIOD
    lines = ["* settle rule", f"Vref ref 0 PULSE(0 0.7 {start - ramp / 2:.6e} {ramp:.1e} {ramp:.1e} "
             f"{REFERENCE_PERIOD / 2 - ramp:.6e} {REFERENCE_PERIOD:.6e})",
             "Vph ph0 0 PWL(" + " ".join(points) + ")", "Rref ref 0 1k", "Rph ph0 0 1k",
             ".control", "set numdgt=10", f"tran 1p {stop:.6e}",
             f"let mark = {start - 0.25 * REFERENCE_PERIOD:.6e}",
             "let cycle = 0", "let lag = 0", "let move = 0", "let moves = 0", "let left = 1",
             *[f"let size{index} = 0" for index in range(count)],
             f"while cycle lt {len(lags)}",
             *measure.settle_rule_lines(0.35, RING_PERIOD, count),
             "  echo settle $&cycle $&move $&left",
             "  let cycle = cycle + 1",
             f"  let mark = mark + {REFERENCE_PERIOD:.6e}",
             "end", "echo point rule done", ".endc", ".end"]
    return "\n".join(lines)


@pytest.mark.parametrize("lags", [
    # a pull-in from 9 ps, r = 0.6, alternating
    list(np.cumsum([9.0, -4.0, 2.4, -1.44, 0.864, -0.518, 0.311, -0.187, 0.112]) * 1e-12),
    # the same pull-in about the reference edge, so the lag wraps by a ring period
    list(np.cumsum([0.7, -4.0, 2.4, -1.44, 0.864, -0.518, 0.311, -0.187, 0.112]) * 1e-12),
    # r = 0.8 alternating about the reference edge, so the lag wraps both ways every cycle
    list(np.cumsum([-8.0, 20.0, -16.0, 12.8, -10.24, 8.19, -6.55, 5.24]) * 1e-12),
    # a slow pull-in, r = 0.9 growing to 1.1, which never settles
    list(np.cumsum([20.0, 2.0, 1.8, 1.62, 1.46, 1.6, 1.76, 1.94]) * 1e-12),
])
def test_settle_rule_in_ngspice_agrees_with_the_python_rule(tmp_path, lags):
    text = benchlib.run_ngspice(settle_rule_deck(lags), tmp_path, "rule")
    assert "point rule done" in text
    rows = [line.split()[1:] for line in text.splitlines() if line.startswith("settle ")]
    assert len(rows) == len(lags)
    moves = np.diff(lags)
    for cycle, (_, move, left) in enumerate(rows):
        if cycle == 0:
            continue
        assert float(move) == pytest.approx(moves[cycle - 1], rel=1e-3, abs=2e-15)
        expected = measure.remaining_movement(moves[:cycle])
        if np.isfinite(expected):
            assert float(left) == pytest.approx(expected, rel=1e-2, abs=2e-16)
        else:
            assert float(left) >= 1


# TIME-INTERVAL ERROR
def test_tie_takes_the_peak_to_peak_wherever_the_extremes_sit():
    period = 250e-12
    error = np.array([0.0, 0.4, -0.3, 0.1, 0.9, 0.2, -0.6, 0.0]) * 1e-12
    for order in (1, -1):
        edges = np.arange(8) * period + error[::order]
        assert measure.tie_peak_to_peak(edges, period) == pytest.approx(1.5e-12, rel=1e-6, abs=0)


@pytest.mark.parametrize("edges, period", [([0.0, 250e-12, np.nan], 250e-12), ([0.0, 250e-12, 500e-12], 0.0),
                                           ([0.0, 250e-12, 500e-12], -250e-12), ([0.0], 250e-12),
                                           ([0.0, 500e-12, 250e-12], 250e-12)])
def test_tie_of_garbled_edges_fails(edges, period):
    with pytest.raises(measure.MeasureError):
        measure.tie_peak_to_peak(edges, period)
