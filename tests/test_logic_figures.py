import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cocotb"))

from figures import (false_locks, first_high, flag_mismatches, frequency_hold, lock_fall,  # noqa: E402
                     lock_fell_late, locked_error, monitor_latency, rising_edges, run_lengths, window_reads,
                     windows)


def enables(*runs, length=400):
    """cnt_en per cycle, high over each (first, last) run."""
    values = [0] * length
    for first, last in runs:
        values[first:last + 1] = [1] * (last - first + 1)
    return values


def test_first_high():
    assert first_high([0, 0, 1, 1]) == 2
    assert first_high([1, 0, 1], start=1) == 2
    assert first_high([0, 0]) is None


def test_rising_edges():
    assert rising_edges([0, 1, 1, 0, 1, 0]) == 2
    assert rising_edges([1, 1, 0]) == 1
    assert rising_edges([]) == 0


def test_run_lengths():
    assert run_lengths([0, 1, 1, 0, 1, 0, 1, 1, 1]) == [2, 1, 3]
    assert run_lengths([]) == []


def test_windows_keep_runs_of_exactly_64():
    values = enables((10, 73), (80, 142), (150, 214), (220, 283))
    assert windows(values) == [(10, 73), (220, 283)]


def test_window_open_at_the_end_is_not_whole():
    assert windows([0] * 10 + [1] * 64) == []
    assert windows([0] * 10 + [1] * 64 + [0]) == [(10, 73)]


def test_latency_one_window():
    # window closes at falling edge 74, the flag reads high at rising edge 76
    values = enables((10, 73), (77, 140))
    flags = [0] * 76 + [1] * 10 + [0] * 314
    assert monitor_latency(values, flags, onset=5) == (1, 2)


def test_latency_two_windows():
    values = enables((10, 73), (77, 140), (144, 207))
    flags = [0] * 143 + [1] * 257
    assert monitor_latency(values, flags, onset=5) == (2, 2)


def test_latency_ignores_a_window_opened_before_onset():
    values = enables((10, 73), (77, 140))
    flags = [0] * 143 + [1] * 257
    assert monitor_latency(values, flags, onset=20) == (1, 2)


def test_latency_flag_before_onset_is_not_counted():
    values = enables((10, 73), (77, 140))
    flags = [1] * 5 + [0] * 138 + [1] * 257
    assert monitor_latency(values, flags, onset=6) == (2, 2)


def test_latency_flag_raised_inside_the_first_window():
    values = enables((10, 73))
    flags = [0] * 40 + [1] * 360
    assert monitor_latency(values, flags, onset=5) == (0, None)


def test_latency_never_flagged():
    assert monitor_latency(enables((10, 73)), [0] * 400, onset=5) is None


@pytest.mark.parametrize("flag_cycle, expected", [(75, 1), (74, 0)])
def test_latency_count_needs_the_window_closed(flag_cycle, expected):
    # a window from 10 to 73 closes at falling edge 74, so a flag at rising edge 74 can't come from it
    values = enables((10, 73))
    flags = [0] * flag_cycle + [1] * (400 - flag_cycle)
    assert monitor_latency(values, flags, onset=5)[0] == expected


# WINDOWS TAKEN, FLAG AND LOCK AGAINST THE COUNTS
def counts_after(values, *counts):
    """Counter value per cycle with each whole window's count held from its close."""
    held = [0] * len(values)
    for (first, last), count in zip(windows(values), counts):
        held[last + 1:] = [count] * (len(values) - last - 1)
    return held


def test_window_reads_place_each_count_three_cycles_after_the_window():
    values = enables((10, 73), (77, 140))
    assert window_reads(values, counts_after(values, 507, 512)) == [(76, 507), (143, 512)]


def test_window_reads_leave_out_windows_while_not_watching():
    values = enables((10, 73), (77, 140))
    watching = [1] * 100 + [0] * 300
    assert window_reads(values, counts_after(values, 507, 512), watching) == [(76, 507)]


def test_window_read_past_the_record_is_left_out():
    values = enables((10, 73), length=75)
    assert window_reads(values, [0] * 75) == []


def test_flag_follows_the_count_both_ways():
    reads = [(76, 507), (143, 511), (210, 515)]
    flags = [0] * 400
    flags[76] = flags[210] = 1
    assert flag_mismatches(reads, flags, 2) == []
    assert flag_mismatches(reads, [0] * 400, 2) == [(76, 507, 0), (210, 515, 0)]
    flags[143] = 1
    assert flag_mismatches(reads, flags, 2) == [(143, 511, 1)]


def test_flag_threshold_is_exclusive():
    assert flag_mismatches([(5, 514)], [0] * 10, 2) == []
    assert flag_mismatches([(5, 510)], [1] * 10, 2) == [(5, 510, 1)]


def test_false_lock_needs_two_windows_of_512_taken_before():
    reads = [(76, 512), (143, 512), (210, 511), (277, 512), (344, 512)]
    lock = [0] * 400
    lock[144:211] = [1] * 67          # after two good windows, until the bad one is taken
    lock[345:] = [1] * 55             # after two good windows again
    assert false_locks(reads, lock) == []
    lock[211] = 1                     # one cycle too long after the bad window
    assert false_locks(reads, lock) == [211]
    lock[300] = 1                     # only one good window since the bad one
    assert false_locks(reads, lock) == [211, 300]


def test_false_lock_with_one_window_taken():
    lock = [0] * 100
    lock[90] = 1
    assert false_locks([(76, 512)], lock) == [90]
    assert false_locks([(76, 512)], lock, start=91) == []


def test_frequency_hold_takes_the_largest_magnitude_in_either_order():
    assert frequency_hold([0.0004, -0.0011, 0.0009]) == pytest.approx(0.0011)
    assert frequency_hold([-0.0011, 0.0004, 0.0009]) == pytest.approx(0.0011)
    assert frequency_hold([0.0009, 0.0002, -0.0004]) == pytest.approx(0.0009)


@pytest.mark.parametrize("errors", [[], [0.001, float("nan")]])
def test_frequency_hold_without_a_running_ring_fails(errors):
    with pytest.raises(ValueError):
        frequency_hold(errors)


# LOCK AFTER A STEP
def test_lock_fall_counts_from_the_ring_leaving_the_hold():
    errors = [0.0] * 5 + [0.0005, 0.0008, 0.0012, 0.003, 0.004] + [0.004] * 10
    lock = [1] * 12 + [0] * 8
    # the ring passes 0.1 % at cycle 7 and lock falls at 12
    assert lock_fall(errors, lock, 5, 0.001) == (7, 5)
    # a slow ring leaves the same way
    assert lock_fall([-error for error in errors], lock, 5, 0.001) == (7, 5)


def test_lock_fall_before_the_ring_leaves_is_negative():
    errors = [0.0] * 10 + [0.002] * 10
    lock = [1] * 6 + [0] * 14
    assert lock_fall(errors, lock, 2, 0.001) == (10, -4)


def test_lock_fall_never_left_and_never_fell():
    assert lock_fall([0.0005, -0.0009, 0.0009], [1, 0, 1], 0, 0.001) == (None, None)
    assert lock_fall([0.0, 0.002, 0.002], [1, 1, 1], 0, 0.001) == (1, None)


@pytest.mark.parametrize("errors, lock, start", [
    ([], [], 0),
    ([0.0, 0.002], [1], 0),
    ([0.0, 0.002], [1, 1], 2),
    ([0.0, float("nan")], [1, 1], 0),
])
def test_lock_fall_garbled_trace_fails(errors, lock, start):
    with pytest.raises(ValueError):
        lock_fall(errors, lock, start, 0.001)


def test_lock_fell_late_against_the_bound():
    assert not lock_fell_late(None, None, 515)
    assert not lock_fell_late(10, 515, 515)
    assert not lock_fell_late(10, -3, 515)
    assert lock_fell_late(10, 516, 515)
    assert lock_fell_late(10, None, 515)


def test_locked_error_takes_the_worst_lock_high_cycle_in_either_order():
    errors = [0.01, 0.0005, -0.0012, 0.0008, 0.02]
    lock = [1, 1, 1, 1, 0]
    assert locked_error(errors, lock, 1) == pytest.approx(0.0012)
    assert locked_error([0.02, 0.0008, -0.0012, 0.0005], [0, 1, 1, 1], 0) == pytest.approx(0.0012)
    # cycles before start and with lock low do not count
    assert locked_error(errors, [1, 1, 0, 1, 0], 1) == pytest.approx(0.0008)


@pytest.mark.parametrize("errors, lock, start", [
    ([], [], 0),
    ([0.001, 0.002], [1, 1, 1], 0),
    ([0.001, 0.002], [0, 0], 0),
    ([0.001, float("nan")], [1, 1], 0),
])
def test_locked_error_garbled_or_empty_trace_fails(errors, lock, start):
    with pytest.raises(ValueError):
        locked_error(errors, lock, start)
