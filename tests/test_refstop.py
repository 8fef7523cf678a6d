import numpy as np
import pytest

import measure
from refstop_figures import (correction_peak, corrections, high_low_times, joined, neighbour_step, passed_peak,
                             phase_error_ui, return_edges, return_offsets, return_trace, shortest_pulse,
                             shortest_return, step_serves, stop_drift)

PERIOD = 250e-12


def train(highs, lows, start=10e-12):
    """Crossings of a pulse train with the given high and low times, starting with a rising edge."""
    rises, falls, now = [], [], start
    for high, low in zip(highs, lows):
        rises.append(now)
        falls.append(now + high)
        now += high + low
    return np.array(rises), np.array(falls)


def pull_in(start, slope, cycles, ring_period=PERIOD, lock=88e-12):
    """Injection-instant phases of a return that starts `start` off the lock delay and loses the share
    `slope` of its error at every edge."""
    error = start
    lags = []
    for _ in range(cycles):
        lags.append((lock + error) % ring_period)
        error *= 1 - slope
    return np.array(lags)


# PULSES
def test_high_and_low_times_are_not_swapped():
    highs, lows = high_low_times(*train([100e-12] * 5, [150e-12] * 5))
    assert highs == pytest.approx(np.full(5, 100e-12))
    assert lows == pytest.approx(np.full(4, 150e-12))


def test_one_short_high_pulse_is_found():
    highs = [125e-12] * 9
    highs[4] = 100e-12
    width, index = shortest_pulse([train(highs, [125e-12] * 9)])
    assert width == pytest.approx(100e-12)
    assert width / PERIOD * 100 == pytest.approx(40.0)


def test_one_short_low_pulse_is_found():
    lows = [125e-12] * 9
    lows[2] = 90e-12
    assert shortest_pulse([train([125e-12] * 9, lows)])[0] == pytest.approx(90e-12)


def test_shortest_over_records_in_both_orders():
    shorter = train([125e-12, 95e-12, 125e-12], [125e-12] * 3)
    longer = train([125e-12, 110e-12, 125e-12], [125e-12] * 3)
    assert shortest_pulse([shorter, longer]) == (pytest.approx(95e-12), 0)
    assert shortest_pulse([longer, shorter]) == (pytest.approx(95e-12), 1)


def test_a_missing_crossing_fails():
    rises, falls = train([125e-12] * 5, [125e-12] * 5)
    with pytest.raises(measure.MeasureError):
        high_low_times(rises, np.delete(falls, 2))


@pytest.mark.parametrize("records", [[], [(np.array([]), np.array([]))], [(np.array([1e-12]), np.array([np.nan]))]])
def test_empty_or_garbled_records_fail(records):
    with pytest.raises(measure.MeasureError):
        shortest_pulse(records)


def test_joined_waveform_keeps_a_pulse_across_the_restart():
    step = 1e-12
    time = np.arange(0, 400e-12 + step / 2, step)
    high = (time >= 100e-12) & (time < 220e-12)
    first = (time[time <= 200e-12], np.where(high, 0.7, 0.0)[time <= 200e-12])
    rest = time[time >= 200e-12]
    second = (rest - 200e-12, np.where(high, 0.7, 0.0)[time >= 200e-12])
    whole_time, whole_value = joined(first, second, 200e-12)
    rises = measure.crossings(whole_time, whole_value, 0.35, "rise")
    falls = measure.crossings(whole_time, whole_value, 0.35, "fall")
    highs, _ = high_low_times(rises, falls)
    assert highs == pytest.approx([120e-12], abs=1.5e-12)


def test_joined_rejects_a_run_that_does_not_start_at_zero():
    with pytest.raises(measure.MeasureError):
        joined((np.array([0.0, 1e-12]), np.zeros(2)), (np.array([1e-12, 2e-12]), np.zeros(2)), 1e-12)


def test_pulses_before_a_time_are_left_out():
    rises, falls = train([80e-12, 125e-12, 110e-12], [125e-12] * 3)
    assert shortest_pulse([(rises, falls)])[0] == pytest.approx(80e-12)
    assert shortest_pulse([(rises, falls)], after=rises[1])[0] == pytest.approx(110e-12)


# RETURN PLACEMENT
def test_offsets_sweep_one_ring_period_evenly():
    assert return_offsets(8) == pytest.approx([0, 0.125, 0.25, 0.375, 0.5, 0.625, 0.75, 0.875])
    assert return_offsets(1) == [0.0]


@pytest.mark.parametrize("count", [0, -3, 2.5])
def test_offsets_refuse_a_bad_count(count):
    with pytest.raises(measure.MeasureError):
        return_offsets(count)


def test_phase_error_wraps_the_late_returns_to_negative():
    assert phase_error_ui(0.125) == pytest.approx(0.125)
    assert phase_error_ui(0.625) == pytest.approx(-0.375)
    assert phase_error_ui(0.5) == pytest.approx(-0.5)
    assert phase_error_ui(0.0) == pytest.approx(0.0)
    with pytest.raises(measure.MeasureError):
        phase_error_ui(float("nan"))


def test_returns_start_on_the_lock_phase_of_rising_edges():
    # ph0 rises every 250 ps from 0.1 ns in a 1.25 ns tail; the next rises after the restart fall at 0.1 and 0.35 ns
    ring = 0.1e-9 + PERIOD * np.arange(5)
    edges, period = return_edges(ring, 1.25e-9, 31e-12, return_offsets(8), 0.3e-9)
    assert period == pytest.approx(PERIOD)
    assert edges[0] == pytest.approx(350e-12 - 31e-12, abs=1e-15)
    assert np.diff(edges) == pytest.approx(np.full(7, PERIOD / 8), abs=1e-15)


def test_a_longer_lock_delay_moves_the_return_earlier():
    ring = 0.1e-9 + PERIOD * np.arange(5)
    short, _ = return_edges(ring, 1.25e-9, 20e-12, [0.0], 0.0)
    long, _ = return_edges(ring, 1.25e-9, 60e-12, [0.0], 0.0)
    assert short[0] - long[0] == pytest.approx(40e-12, abs=1e-15)


@pytest.mark.parametrize("ring, delay", [
    (np.array([0.1e-9, 0.35e-9]), 31e-12),  # too few edges
    (np.array([0.1e-9, 0.35e-9, np.nan]), 31e-12),
    (np.array([0.35e-9, 0.1e-9, 0.6e-9]), 31e-12),  # out of order
    (np.array([0.1e-9, 0.35e-9, 1.4e-9]), 31e-12),  # past the restart
    (0.1e-9 + PERIOD * np.arange(5), 300e-12),  # delay over a ring period
    (0.1e-9 + PERIOD * np.arange(5), -1e-12)])
def test_return_placement_refuses_garbled_edges(ring, delay):
    with pytest.raises(measure.MeasureError):
        return_edges(ring, 1.3e-9, delay, return_offsets(8), 0.3e-9)


# CORRECTIONS AND THEIR PEAK
def test_corrections_are_the_moves_with_their_sign():
    moves = corrections([100e-12, 90e-12, 95e-12], PERIOD)
    assert moves == pytest.approx([-10e-12, 5e-12])


def test_corrections_wrap_the_short_way_round_a_ring_period():
    assert corrections([245e-12, 5e-12], PERIOD) == pytest.approx([10e-12])
    assert corrections([5e-12, 245e-12], PERIOD) == pytest.approx([-10e-12])


def test_a_retarded_edge_past_one_ring_period_wraps_to_a_small_correction():
    # return 4 at ss on 0ace4b7: 245.97, 263.62 and 16.19 ps, the middle one past a whole period
    moves = corrections([245.966e-12, 263.619e-12, 16.19e-12], PERIOD)
    assert moves == pytest.approx([17.653e-12, 2.571e-12], abs=1e-15)
    assert passed_peak(moves) == 2


def test_trace_reads_back_edges_and_phases():
    rows = [["0", "4.97057E-10", "236162", "0.7"], ["1", "2.49706E-09", "245966", "0.7"],
            ["2", "4.49706E-09", "263619", "0.1"]]
    references, lags = return_trace(rows, 2e-9, PERIOD)
    assert references == pytest.approx([0.497057e-9, 2.49706e-9, 4.49706e-9])
    assert lags == pytest.approx([236.1627e-12, 245.9667e-12, 263.6191e-12], abs=1e-18)


@pytest.mark.parametrize("damage", ["cut", "word", "skip", "step", "reach", "empty"])
def test_trace_refuses_a_garbled_echo(damage):
    rows = [["0", "4.97057E-10", "236162", "0.7"], ["1", "2.49706E-09", "245966", "0.7"],
            ["2", "4.49706E-09", "263619", "0.1"]]
    if damage == "cut":
        rows[1] = rows[1][:3]
    elif damage == "word":
        rows[2][2] = "x"
    elif damage == "skip":
        rows[2][0] = "3"
    elif damage == "step":
        rows[2][1] = "5.2E-09"
    elif damage == "reach":
        rows[2][2] = "320000"
    else:
        rows = []
    with pytest.raises(measure.MeasureError):
        return_trace(rows, 2e-9, PERIOD)


@pytest.mark.parametrize("lags", [[100e-12], [100e-12, np.nan], [100e-12, -3e-12], [100e-12, 320e-12],
                                  [[100e-12, 90e-12]]])
def test_corrections_refuse_a_missing_or_garbled_trace(lags):
    with pytest.raises(measure.MeasureError):
        corrections(lags, PERIOD)


def test_peak_passed_at_the_first_smaller_correction():
    # 3, 8, 12, 9 ps: the peak is the third move, and the edge that shows the fourth passes it
    assert passed_peak([3e-12, 8e-12, 12e-12, 9e-12]) == 4
    assert passed_peak([-3e-12, -8e-12, -12e-12, -9e-12]) == 4


def test_still_growing_corrections_have_not_passed_their_peak():
    assert passed_peak([3e-12, 8e-12, 12e-12]) is None
    assert passed_peak([5e-12]) is None
    assert passed_peak([]) is None


def test_a_return_at_the_lock_phase_passes_at_its_second_move():
    assert passed_peak([0.05e-12, 0.02e-12, 0.01e-12]) == 2
    assert passed_peak([0.0, 0.0]) == 2


def test_a_geometric_pull_in_passes_at_once_and_a_growing_one_later():
    # from 0.2 UI with a slope of 0.45 the moves shrink from the first, from near the unstable point they grow
    assert passed_peak(corrections(pull_in(0.2 * PERIOD, 0.45, 6), PERIOD)) == 2
    growing = np.array([1e-12, 2.5e-12, 6e-12, 14e-12, 17e-12, 9e-12, 4e-12])
    assert passed_peak(growing) == 6
    assert correction_peak(growing[:6]) == (4, pytest.approx(17e-12))


@pytest.mark.parametrize("moves", [[1e-12, np.nan], [[1e-12, 2e-12]], ["a"]])
def test_peak_rule_refuses_a_garbled_trace(moves):
    with pytest.raises((measure.MeasureError, ValueError)):
        passed_peak(moves)


def test_peak_of_the_corrections_keeps_its_sign_in_both_orders():
    assert correction_peak([-4e-12, -16e-12, -9e-12]) == (1, pytest.approx(-16e-12))
    assert correction_peak([9e-12, 16e-12, 4e-12]) == (1, pytest.approx(16e-12))
    assert correction_peak([2e-12, -7e-12, 5e-12]) == (1, pytest.approx(-7e-12))
    assert correction_peak([5e-12, -7e-12, 2e-12]) == (1, pytest.approx(-7e-12))
    with pytest.raises(measure.MeasureError):
        correction_peak([])


def test_peak_of_a_known_pull_in():
    # 50 ps off with a slope of 0.4: the first correction is 20 ps back, a factor 2 or a swapped sign shows
    moves = corrections(pull_in(50e-12, 0.4, 4), PERIOD)
    assert correction_peak(moves) == (0, pytest.approx(-20e-12, abs=1e-16))


# WORST RETURN
def test_shortest_return_in_both_orders():
    assert shortest_return([112e-12, 104e-12, 118e-12]) == (pytest.approx(104e-12), 1)
    assert shortest_return([118e-12, 112e-12, 104e-12]) == (pytest.approx(104e-12), 2)
    assert shortest_return([104e-12, 118e-12]) == (pytest.approx(104e-12), 0)


@pytest.mark.parametrize("widths", [[], [110e-12, np.nan], [110e-12, 0.0], [110e-12, -5e-12]])
def test_shortest_return_refuses_a_missing_or_garbled_return(widths):
    with pytest.raises(measure.MeasureError):
        shortest_return(widths)


def test_largest_step_between_neighbours_on_the_wrap_around():
    # returns 7 and 0 are neighbours over the ring period, and their step is the largest
    widths = [109e-12, 118e-12, 119e-12, 119e-12, 117e-12, 114e-12, 113e-12, 120e-12]
    assert neighbour_step(widths) == (pytest.approx(11e-12), (7, 0))
    assert neighbour_step(widths[::-1]) == (pytest.approx(11e-12), (7, 0))
    assert neighbour_step(widths[1:] + widths[:1]) == (pytest.approx(11e-12), (6, 7))


def test_largest_step_inside_the_sweep_in_both_orders():
    widths = [119e-12, 118e-12, 104e-12, 117e-12]
    assert neighbour_step(widths) == (pytest.approx(14e-12), (1, 2))
    assert neighbour_step(widths[::-1]) == (pytest.approx(14e-12), (1, 2))


@pytest.mark.parametrize("widths", [[], [110e-12], [110e-12, np.inf]])
def test_neighbour_step_refuses_a_short_or_garbled_sweep(widths):
    with pytest.raises(measure.MeasureError):
        neighbour_step(widths)


# TIME STEP
def test_step_serves_under_a_tenth_of_the_margin():
    # 44 % at twice the steps leaves 4 % of margin, so 0.39 % of change serves and 0.41 % does not
    assert step_serves(43.61, 44.0, 40.0) == (pytest.approx(0.39), True)
    assert step_serves(44.41, 44.0, 40.0) == (pytest.approx(-0.41), False)
    assert step_serves(44.39, 44.0, 40.0)[1] is True


def test_step_check_fails_without_margin_or_with_a_bad_figure():
    assert step_serves(39.0, 39.0, 40.0)[1] is False
    with pytest.raises(measure.MeasureError):
        step_serves(float("nan"), 44.0, 40.0)


# STOP
def test_stop_drift_reads_a_known_period_change():
    early = 0.5e-9 + PERIOD * np.arange(40)
    late = early[-1] + 1.001 * PERIOD * np.arange(1, 200)
    change, span = stop_drift(np.concatenate([early, late]), 0.0, late[-1] + 1e-12, 2e-9)
    assert change == pytest.approx(0.1, rel=1e-6, abs=0)
    assert span > 40e-9


def test_stop_drift_refuses_a_short_stop_or_missing_edges():
    with pytest.raises(measure.MeasureError):
        stop_drift(PERIOD * np.arange(10), 0.0, 3e-9, 2e-9)
    with pytest.raises(measure.MeasureError):
        stop_drift(np.array([1.1e-9, 1.2e-9]), 0.0, 50e-9, 2e-9)


def test_shortest_pulse_in_a_settling_train():
    # periods settle from 262 ps towards 250 ps; the third high time is cut to 44 % of its period by an injection
    periods = 250e-12 + 12e-12 * 0.5 ** np.arange(8)
    highs = periods / 2
    highs[2] = 0.44 * periods[2]
    lows = periods - highs
    width, _ = shortest_pulse([train(highs, lows)])
    assert width == pytest.approx(0.44 * (250e-12 + 3e-12))
    assert width / PERIOD * 100 == pytest.approx(44.528, abs=1e-3)


def test_shortest_pulse_after_the_last_edge_of_a_settling_train():
    periods = 250e-12 + 12e-12 * 0.5 ** np.arange(8)
    highs = periods / 2
    highs[1], highs[6] = 0.43 * periods[1], 0.47 * periods[6]
    rises, falls = train(highs, periods - highs)
    assert shortest_pulse([(rises, falls)])[0] == pytest.approx(0.43 * periods[1])
    assert shortest_pulse([(rises, falls)], after=rises[4])[0] == pytest.approx(0.47 * periods[6])
