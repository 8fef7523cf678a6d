import numpy as np
import pytest

import lockstate
import measure
from benchlib import BenchError
from refstop import high_low_times, joined, shortest_pulse

PERIOD = 250e-12


def train(highs, lows, start=10e-12):
    """Crossings of a pulse train with the given high and low times, starting with a rising edge."""
    rises, falls, now = [], [], start
    for high, low in zip(highs, lows):
        rises.append(now)
        falls.append(now + high)
        now += high + low
    return np.array(rises), np.array(falls)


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


def test_returns_start_on_the_lock_phase():
    from refstop import RETURN_DELAY, RETURNS, return_edges
    period = 250e-12
    stop_end = 2e-9
    time = np.arange(0, stop_end + 1e-13, 1e-12)
    # ph0 rises at 0.1 ns and every period after, so its last edge is 150 ps before the restart
    phase = np.where(((time - 0.1e-9) % period) < period / 2, 0.7, 0.0)
    edges, measured = return_edges(time, phase, 0.35, stop_end, 31e-12)
    assert measured == pytest.approx(period, rel=1e-3)
    # the next ring edges fall 100 and 350 ps after the restart; the first at least RETURN_DELAY
    # after its reference edge is the one at 350 ps
    assert RETURN_DELAY == pytest.approx(0.3e-9)
    assert edges[0] == pytest.approx(350e-12 - 31e-12, abs=1e-12)
    assert len(edges) == RETURNS
    assert np.diff(edges) == pytest.approx(np.full(RETURNS - 1, period / RETURNS), abs=1e-13)


def test_shortest_return_in_both_orders():
    from refstop import shortest_return
    assert shortest_return([112e-12, 104e-12, 118e-12]) == (pytest.approx(104e-12), 1)
    assert shortest_return([118e-12, 112e-12, 104e-12]) == (pytest.approx(104e-12), 2)
    assert shortest_return([104e-12, 118e-12]) == (pytest.approx(104e-12), 0)


@pytest.mark.parametrize("widths", [[], [110e-12, np.nan], [110e-12, 0.0], [110e-12, -5e-12]])
def test_shortest_return_refuses_a_missing_or_garbled_return(widths):
    from refstop import shortest_return
    with pytest.raises(measure.MeasureError):
        shortest_return(widths)
