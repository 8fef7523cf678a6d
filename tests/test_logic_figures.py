import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cocotb"))

from figures import first_high, monitor_latency, rising_edges, run_lengths, windows  # noqa: E402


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
