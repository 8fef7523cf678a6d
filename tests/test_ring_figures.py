import numpy as np
import pytest

import benchlib
import ring
from ring import creep_figure, segment_frequencies, tuning_figures

LOW = np.array([6.0e9, 5.7e9, 5.5e9, 5.1e9])
TRIM = np.array([1.12, 1.15, 1.13, 1.14])


def table(order=slice(None)):
    low = LOW.copy()
    return low, low * TRIM[order]


def test_known_table():
    low, high = table()
    result = tuning_figures(low, high)
    assert result["f_high_ghz"] == pytest.approx(6.72)
    assert result["f_low_ghz"] == pytest.approx(5.1)
    assert result["trim_range_pct"] == pytest.approx(12.0)
    assert result["trim_lsb_max_pct"] == pytest.approx(15.0 / 511)
    assert result["trim_lsb_min_pct"] == pytest.approx(12.0 / 511)
    assert result["band_step_max_pct"] == pytest.approx((5.5 / 5.1 - 1) * 100)
    overlap = [(5.7 * 1.15 / 6.0 - 1) * 100, (5.5 * 1.13 / 5.7 - 1) * 100, (5.1 * 1.14 / 5.5 - 1) * 100]
    assert result["overlap_min_pct"] == pytest.approx(min(overlap))
    assert result["tuning_ratio"] == pytest.approx(6.72 / 5.1)


def test_trim_range_takes_the_least_band_in_either_order():
    low, high = table(slice(None, None, -1))
    result = tuning_figures(low, high)
    assert result["trim_range_pct"] == pytest.approx(12.0)
    assert result["trim_lsb_max_pct"] == pytest.approx(15.0 / 511)


def test_band_step_takes_the_largest_step_in_either_place():
    for low in (np.array([6.0e9, 5.5e9, 5.35e9, 5.2e9]), np.array([6.0e9, 5.85e9, 5.7e9, 5.2e9])):
        result = tuning_figures(low, low * 1.13)
        steps = (low[:-1] / low[1:] - 1) * 100
        assert result["band_step_max_pct"] == pytest.approx(steps.max())
        assert result["band_step_max_pct"] > 1.5 * np.sort(steps)[-2]


def test_swapped_columns_and_bands_fail():
    low, high = table()
    with pytest.raises(benchlib.BenchError):
        tuning_figures(high, low)
    with pytest.raises(benchlib.BenchError):
        tuning_figures(low[::-1], high[::-1])


@pytest.mark.parametrize("cut", ["short", "nan", "text", "none"])
def test_missing_or_garbled_points_fail(cut):
    low, high = table()
    low = list(low)
    if cut == "short":
        high = high[:-1]
    elif cut == "nan":
        low[2] = np.nan
    elif cut == "text":
        low[1] = "5.7 GHz"
    else:
        low[3] = None
    with pytest.raises(benchlib.BenchError):
        tuning_figures(low, high)


def test_trim_range_and_band_step_take_the_worst_band_in_either_place():
    # unequal steps and trim ranges, the worst first and then last
    steps = [1.04, 1.07, 1.05]
    ranges = [1.10, 1.13, 1.12, 1.15]
    for order in (1, -1):
        low = 6.0e9 / np.cumprod([1.0] + steps[::order])
        high = low * np.array(ranges[::order])
        result = tuning_figures(low, high)
        assert result["band_step_max_pct"] == pytest.approx(7.0)
        assert result["trim_range_pct"] == pytest.approx(10.0)


def test_segment_frequencies_read_each_band_after_its_settling():
    spans, edges = [], []
    start = 0.0
    for band, period in ((0, 200e-12), (1, 210e-12)):
        length = 6 * period
        spans.append((band, start, start + length))
        # a slow first period, as after a band change, then the steady period
        times = start + 40e-12 + np.concatenate([[0.0], 1.3 * period + period * np.arange(5)])
        edges.extend(times[times < start + length])
        start += length
    result = segment_frequencies(np.array(edges), spans, lambda band: (200e-12, 210e-12)[band])
    assert result[0] == pytest.approx(1 / 200e-12)
    assert result[1] == pytest.approx(1 / 210e-12)


def test_segment_without_enough_edges_fails():
    spans = [(0, 0.0, 1e-9)]
    with pytest.raises(benchlib.BenchError):
        segment_frequencies(np.array([0.1e-9, 0.9e-9]), spans, lambda band: 200e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_creep_known_answer_both_signs(sign):
    period = 200e-12
    early = np.arange(0, ring.CREEP_DELAY, period)
    late_period = period / (1 + sign * 0.02 / 100)
    late = ring.CREEP_DELAY + np.arange(0, ring.CREEP_DELAY, late_period)
    assert creep_figure(np.concatenate([early, late]), 0.0, period) == pytest.approx(sign * 0.02, rel=1e-3)


def test_creep_without_second_window_fails():
    with pytest.raises(benchlib.BenchError):
        creep_figure(np.arange(0, ring.CREEP_DELAY, 200e-12), 0.0, 200e-12)


def test_started_needs_the_right_phase_order():
    time = np.linspace(0, 3e-9, 30001)
    period = 250e-12

    def clock(delay):
        return 0.35 + 0.35 * np.sign(np.sin(2 * np.pi * (time - delay) / period))

    assert ring.started(time, clock(0), clock(period / 16), clock(period / 2), 0.7, 1.5e-9)
    assert not ring.started(time, clock(0), clock(period / 2), clock(period / 16), 0.7, 1.5e-9)
    flat = np.full_like(time, 0.35 + 0.01)
    assert not ring.started(time, flat, flat, flat, 0.7, 1.5e-9)


def test_snapshot_keeps_ring_nodes_and_drops_bench_sources():
    text = "\n".join(["* Intermediate Transient Solution", ".ic v(xring.xstage0.vsn) = 0.0121",
                      ".ic v(p3) = 0.61", ".ic v(bandsrc2) = 0.7", ".ic v(band2) = 0.7", ".ic v(xband2.mid) = 0",
                      ".ic v(vdd) = 0.7", ".ic v(xinjector.xrep.xs1.xbandp.s4) = 0.3", ".ic v(xring.nn#int) = 0.1"])
    kept = ring.snapshot_ic(text).splitlines()
    assert kept == [".ic v(xring.xstage0.vsn) = 0.0121", ".ic v(p3) = 0.61"]


@pytest.mark.parametrize("text", ["", "* nothing written\n", ".ic v(p3) = 0.61\n.ic v(band2) = 0.7"])
def test_snapshot_without_ring_nodes_fails(text):
    with pytest.raises(benchlib.BenchError):
        ring.snapshot_ic(text)
