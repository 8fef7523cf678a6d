import numpy as np
import pytest

import benchlib
import ring
from ring import creep_figure, tuning_figures, window_period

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


def phase_edges(period, stop, offset=0.0):
    """Rising and falling edges of sixteen outputs a sixteenth of a period apart."""
    return [np.arange(offset + (k / 16 + half) * period, stop, period) for half in (0, 0.5) for k in range(16)]


def test_window_period_known_answer():
    edges = phase_edges(200e-12, 2e-9, offset=3e-12)
    assert window_period(edges, 0.5e-9, 0.8e-9) == pytest.approx(200e-12, rel=1e-9, abs=0)


def test_window_period_reads_the_window_not_the_whole_run():
    early = phase_edges(200e-12, 1e-9)
    late = phase_edges(210e-12, 2e-9, offset=1e-9)
    edges = [np.concatenate([a[a < 1e-9], b]) for a, b in zip(early, late)]
    assert window_period(edges, 0.6e-9, 0.99e-9) == pytest.approx(200e-12, rel=1e-9, abs=0)
    assert window_period(edges, 1.5e-9, 1.9e-9) == pytest.approx(210e-12, rel=1e-9, abs=0)


@pytest.mark.parametrize("fault", ["lost edge", "extra edge", "short window", "one sense only"])
def test_window_period_fails_on_bad_edges(fault):
    edges = phase_edges(200e-12, 2e-9)
    start, stop = 0.5e-9, 1.1e-9
    if fault == "lost edge":
        edges[5] = np.delete(edges[5], 4)
    elif fault == "extra edge":
        edges[9] = np.sort(np.append(edges[9], edges[9][3] + 90e-12))
    elif fault == "short window":
        stop = start + 0.205e-9
    else:
        edges = edges[:16]
    with pytest.raises(benchlib.BenchError):
        window_period(edges, start, stop)


def test_phase_edges_need_sixteen_outputs():
    time = np.linspace(0, 1e-9, 1001)
    wave = 0.35 + 0.35 * np.sin(2 * np.pi * time / 200e-12)
    assert len(ring.phase_edges(time, [wave] * 16, 0.7)) == 32
    with pytest.raises(benchlib.BenchError):
        ring.phase_edges(time, [wave] * 15, 0.7)


@pytest.mark.parametrize("sign", [1, -1])
def test_creep_known_answer_both_signs(sign):
    period = 200e-12
    late_period = period / (1 + sign * 0.02 / 100)
    early = phase_edges(period, ring.CREEP_DELAY)
    late = phase_edges(late_period, 2.2 * ring.CREEP_DELAY, offset=ring.CREEP_DELAY)
    edges = [np.concatenate([a, b]) for a, b in zip(early, late)]
    creep, frequency = creep_figure(edges, 0.0, period)
    assert creep == pytest.approx(sign * 0.02, rel=1e-3)
    assert frequency == pytest.approx(1 / late_period)


def test_creep_without_second_window_fails():
    with pytest.raises(benchlib.BenchError):
        creep_figure(phase_edges(200e-12, ring.CREEP_DELAY), 0.0, 200e-12)


def test_predict_extends_by_the_mean_step():
    measured = {band: 1 / (200e-12 * 1.05 ** band) for band in range(8)}
    predicted = ring.predict(measured, {})
    assert predicted[7] == pytest.approx(200e-12 * 1.05 ** 7, rel=1e-9, abs=0)
    assert predicted[20] == pytest.approx(200e-12 * 1.05 ** 20, rel=1e-9, abs=0)


def test_predict_prefers_measured_bands_over_the_fallback():
    predicted = ring.predict({3: 1 / 300e-12}, {band: 250e-12 + band * 10e-12 for band in range(32)})
    assert predicted[3] == pytest.approx(300e-12, rel=1e-9, abs=0)
    assert predicted[4] == pytest.approx(290e-12, rel=1e-9, abs=0)


def test_start_span_holds_three_periods_at_any_phase():
    time = np.linspace(0, 6e-9, 60001)
    for period in (250e-12, 600e-12, 900e-12):
        span = ring.start_span(period)
        late = time[time <= span]
        for delay in np.linspace(0, period, 7, endpoint=False):
            def clock(lag):
                return 0.35 + 0.35 * np.sign(np.sin(2 * np.pi * (late - delay - lag) / period))
            assert ring.started(late, clock(0), clock(period / 16), clock(period / 2), 0.7, ring.START_CHECK)


def test_started_needs_the_right_phase_order():
    time = np.linspace(0, 3e-9, 30001)
    period = 250e-12

    def clock(delay):
        return 0.35 + 0.35 * np.sign(np.sin(2 * np.pi * (time - delay) / period))

    assert ring.started(time, clock(0), clock(period / 16), clock(period / 2), 0.7, 1.5e-9)
    assert not ring.started(time, clock(0), clock(period / 2), clock(period / 16), 0.7, 1.5e-9)
    flat = np.full_like(time, 0.35 + 0.01)
    assert not ring.started(time, flat, flat, flat, 0.7, 1.5e-9)


SNAPSHOT = "\n".join(["* Intermediate Transient Solution", ".ic v(xring.xstage0.vsn) = 0.0121", ".ic v(p3) = 0.61",
                      ".ic v(bandsrc2) = 0.7", ".ic v(band2) = 0.7", ".ic v(xband2.mid) = 0", ".ic v(vdd) = 0.7",
                      ".ic v(xinjector.xrep.xs1.xbandp.s4) = 0.3", ".ic v(xinjector.xrep.xs2.vsn) = 0.02",
                      ".ic v(xring.xstage3.xbandn.t2) = 0.69",
                      ".ic v(xring.nn#int) = 0.1", ".ic v(vtn) = 0.41", ".ic v(xbias.dn) = 0.26"])


RING_LINES = [".ic v(xring.xstage0.vsn) = 0.0121", ".ic v(p3) = 0.61", ".ic v(xring.xstage3.xbandn.t2) = 0.69"]


def test_snapshot_keeps_ring_plate_and_bias_nodes_and_drops_bench_sources():
    assert ring.snapshot_ic(SNAPSHOT).splitlines() == [*RING_LINES, ".ic v(vtn) = 0.41", ".ic v(xbias.dn) = 0.26"]


def test_snapshot_for_another_code_leaves_the_bias_out():
    assert ring.snapshot_ic(SNAPSHOT, bias=False).splitlines() == RING_LINES


@pytest.mark.parametrize("text", ["", "* nothing written\n", ".ic v(p3) = 0.61\n.ic v(band2) = 0.7"])
def test_snapshot_without_ring_nodes_fails(text):
    with pytest.raises(benchlib.BenchError):
        ring.snapshot_ic(text)


# COST A CYCLE
def runs_with(rows):
    runs = ring.Runs(None)
    runs.rows = rows
    return runs


def test_cycle_cost_weighs_each_run_by_its_steps():
    # 60 s over 2 ns at 2 ps (1000 steps) and 180 s over 4 ns at 1 ps (4000 steps): 0.8 CPU-minutes a cycle
    rows = [("pilot", 2e-12, 2e-9, 60.0), ("chain", 1e-12, 4e-9, 180.0)]
    assert runs_with(rows).cycle_cost() == pytest.approx(0.8)
    assert runs_with(rows[::-1]).cycle_cost() == pytest.approx(0.8)
    # the same CPU over twice the steps costs half as much a cycle
    assert runs_with([("chain", 1e-12, 8e-9, 240.0)]).cycle_cost() == pytest.approx(0.5)


@pytest.mark.parametrize("rows", [[], [("chain", 1e-12, 0.0, 60.0)], [("chain", 1e-12, 4e-9, float("nan"))]])
def test_cycle_cost_without_a_run_or_with_a_garbled_one_fails(rows):
    with pytest.raises(benchlib.BenchError):
        runs_with(rows).cycle_cost()


# OVERLAP AND TRIM AT EITHER END OF THE TABLE
@pytest.mark.parametrize("place", ["first", "last"])
def test_overlap_takes_the_worst_pair_at_either_end(place):
    low = np.array([6.0e9, 5.7e9, 5.45e9, 5.2e9, 4.95e9])
    ranges = np.array([1.14, 1.14, 1.14, 1.14, 1.14])
    ranges[1 if place == "first" else 4] = 1.0965
    result = tuning_figures(low, low * ranges)
    overlap = (low[1:] * ranges[1:] - low[:-1]) / low[:-1] * 100
    worst = overlap[0] if place == "first" else overlap[-1]
    assert worst == pytest.approx(overlap.min(), rel=1e-12)
    assert result["overlap_min_pct"] == pytest.approx(worst, rel=1e-9)
    assert result["trim_range_pct"] == pytest.approx(9.65, rel=1e-9)
    assert result["trim_lsb_min_pct"] == pytest.approx(9.65 / 511, rel=1e-9)
    assert result["trim_lsb_max_pct"] == pytest.approx(14.0 / 511, rel=1e-9)


def test_negative_overlap_is_kept_with_its_sign():
    low = np.array([6.0e9, 5.5e9, 5.0e9])
    result = tuning_figures(low, low * np.array([1.12, 1.05, 1.12]))
    assert result["overlap_min_pct"] == pytest.approx((5.5 * 1.05 / 6.0 - 1) * 100, rel=1e-9)
    assert result["overlap_min_pct"] < 0


# WINDOW SPREAD
def edges_with_one_slow_phase(slow, stop=2e-9, period=200e-12):
    edges = phase_edges(period, stop)
    edges[3] = np.arange(3 / 16 * period, stop, period * slow)
    return edges


def test_window_period_keeps_a_spread_under_a_tenth():
    # one phase 6 % slow, the mean of 32 outputs moves with it
    period = window_period(edges_with_one_slow_phase(1.06), 0.4e-9, 1.8e-9)
    assert 200e-12 < period < 201e-12


def test_window_period_refuses_a_spread_over_a_tenth():
    with pytest.raises(benchlib.BenchError):
        window_period(edges_with_one_slow_phase(1.14), 0.4e-9, 1.8e-9)


def test_window_period_takes_rising_and_falling_edges_alike():
    # a 40 % duty: every fall is 0.1 of a period early, and the period is unchanged
    edges = phase_edges(200e-12, 2e-9, offset=3e-12)
    edges = edges[:16] + [rises + 80e-12 for rises in edges[:16]]
    assert window_period(edges, 0.5e-9, 1.2e-9) == pytest.approx(200e-12, rel=1e-9, abs=0)


# CREEP WITH THE PLATES SETTLING
def test_creep_leaves_out_the_plates_settling():
    # the band change's first 0.4 ns run 1 % slow, then the band holds 200 ps and drifts to 199.9 ps
    settle, period, drift = 0.4e-9, 200e-12, 199.9e-12
    settling = phase_edges(1.01 * period, settle)
    steady = phase_edges(period, ring.CREEP_DELAY, offset=settle)
    late = phase_edges(drift, 2.2 * ring.CREEP_DELAY, offset=ring.CREEP_DELAY)
    edges = [np.concatenate([a, b[b > a[-1]], c]) for a, b, c in zip(settling, steady, late)]
    creep, frequency = creep_figure(edges, 0.0, period)
    assert creep == pytest.approx((period / drift - 1) * 100, rel=1e-6)
    assert frequency == pytest.approx(1 / drift, rel=1e-9)


# CHAIN SEGMENTS
PREDICTED = {band: 200e-12 * 1.04 ** band for band in range(32)}


def test_chain_spans_wait_the_settle_share_of_the_fastest_period():
    spans, stop = ring.chain_spans((3, 2, 6), PREDICTED)
    settle = ring.SETTLE_SHARE * 200e-12
    first = (ring.FIRST_SETTLE_PERIODS + ring.WINDOW_PERIODS) * PREDICTED[3]
    assert spans[0] == (3, 0.0, pytest.approx(first, rel=1e-12))
    assert spans[1][1] == pytest.approx(first, rel=1e-12)
    assert spans[1][2] - spans[1][1] == pytest.approx(settle + ring.WINDOW_PERIODS * PREDICTED[2], rel=1e-12)
    assert spans[2][2] - spans[2][1] == pytest.approx(settle + ring.WINDOW_PERIODS * PREDICTED[6], rel=1e-12)
    assert stop == pytest.approx(spans[2][2], rel=1e-12)


def test_chain_spans_end_with_the_creep_segment_at_band_0():
    spans, stop = ring.chain_spans((1, 3), PREDICTED, creep=True)
    assert [band for band, _, _ in spans] == [1, 3, 0]
    assert spans[2][2] - spans[2][1] == pytest.approx(2 * ring.CREEP_DELAY, rel=1e-12)
    assert stop == pytest.approx(spans[2][2], rel=1e-12)


def chain_edges(spans, actual, settling):
    """Rising and falling edges of sixteen outputs over a chain whose period moves to each band's own
    actual period a settling time after its segment starts, from the period before."""
    time = np.linspace(0.0, spans[-1][2], 400001)
    period = np.full_like(time, actual[spans[0][0]])
    for (band, start, _), (before, _, _) in zip(spans[1:], spans[:-1]):
        period[time >= start] = actual[before]
        period[time >= start + settling] = actual[band]
    phase = np.concatenate([[0.0], np.cumsum(np.diff(time) / period[:-1])])
    return [np.interp(np.arange(k / 16 + half, phase[-1], 1.0), phase, time) for half in (0, 0.5) for k in range(16)]


def test_band_frequencies_read_each_band_after_its_change():
    # the bands run 3 % off the prediction and take 100 ps to change
    bands = (3, 2, 6, 7)
    spans, _ = ring.chain_spans(bands, PREDICTED)
    actual = {band: 1.03 * PREDICTED[band] for band in bands}
    result = ring.band_frequencies(chain_edges(spans, actual, 100e-12), spans, PREDICTED)
    assert sorted(result) == sorted(bands)
    for band in bands:
        assert result[band] == pytest.approx(1 / actual[band], rel=2e-5)


def test_band_frequencies_of_a_chain_cut_short_fail():
    bands = (3, 2, 6)
    spans, _ = ring.chain_spans(bands, PREDICTED)
    actual = {band: PREDICTED[band] for band in bands}
    edges = chain_edges(spans, actual, 100e-12)
    cut = [phase[phase < spans[2][1] + 50e-12] for phase in edges]
    with pytest.raises(benchlib.BenchError):
        ring.band_frequencies(cut, spans, PREDICTED)


# PHASE ORDER AT START-UP
@pytest.mark.parametrize("lag1, lag8, expected", [
    (1 / 16, 0.5, True),
    (1 / 16 + 0.02, 0.5 - 0.02, True),
    (1 / 16 - 0.04, 0.5, False),
    (1 / 16, 0.5 + 0.04, False),
    (15 / 16, 0.5, False),       # ph1 leads: the ring runs backwards
    (1 / 16, 0.0, False),        # ph8 in phase with ph0: the latched state
    (1 / 16 + 0.5, 0.5, False),  # ph1 read on the wrong edge
    (float("nan"), 0.5, False),
])
def test_phase_order(lag1, lag8, expected):
    assert ring.phase_order(lag1, lag8) is expected


def test_started_judges_only_the_time_after_the_check():
    time = np.linspace(0, 3e-9, 30001)
    period = 250e-12

    def clock(delay, until=None, early_delay=None):
        wave = 0.35 + 0.35 * np.sign(np.sin(2 * np.pi * (time - delay) / period))
        if until is not None:
            early = 0.35 + 0.35 * np.sign(np.sin(2 * np.pi * (time - early_delay) / (1.3 * period)))
            wave = np.where(time < until, early, wave)
        return wave

    # wrong order while starting, right after the check: started
    assert ring.started(time, clock(0), clock(period / 16, 1.2e-9, period / 2), clock(period / 2, 1.2e-9, 0.0),
                        0.7, 1.5e-9)
    # right order until the check, wrong after it: not started
    assert not ring.started(time, clock(0), clock(period / 2, 1.6e-9, period / 16), clock(period / 2), 0.7, 1.5e-9)
