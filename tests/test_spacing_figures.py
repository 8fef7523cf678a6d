import math
from types import SimpleNamespace

import numpy as np
import pytest

import lockstate
import measure
import spacing
from benchlib import BenchError

PERIOD = 250e-12
REFERENCE_PERIOD = 2e-9
VDD = 0.7


# WHICH EDGE
def square(rises, high, edge=10e-12, stop=6e-9):
    """Piecewise-linear wave with a rising ramp centred on each rise and a falling one high seconds later."""
    points_t, points_v = [0.0], [0.0]
    for rise in rises:
        for centre, low_to_high in ((rise, True), (rise + high, False)):
            start, end = centre - edge / 2, centre + edge / 2
            points_t += [start, end]
            points_v += [0.0, VDD] if low_to_high else [VDD, 0.0]
    points_t.append(stop)
    points_v.append(0.0)
    time = np.arange(0.0, stop, 0.1e-12)
    return time, np.interp(time, points_t, points_v)


def outputs_with(shifts, duty):
    rises = 0.2e-9 + PERIOD * np.arange(20)
    columns = []
    for index in range(16):
        time, wave = square(rises + index * PERIOD / 16 + shifts.get(index, 0.0), PERIOD / 2 + duty.get(index, 0.0))
        columns.append(wave)
    return time, columns


def test_rising_edges_read_the_rising_spacing_not_the_falling():
    # ph7 rises 0.6 ps late; ph3 falls 3 ps late, which the rising spacing must not see
    time, columns = outputs_with({7: 0.6e-12}, {3: 3e-12})
    rising = spacing.rising_edges(time, columns, VDD / 2)
    errors = spacing.spacing_errors(rising, 1e-9, 3e-9, PERIOD)
    expected = np.zeros(16)
    expected[6], expected[7] = 0.6e-12, -0.6e-12
    assert errors == pytest.approx(expected, abs=2e-15)
    falling = [measure.crossings(time, column, VDD / 2, "fall") for column in columns]
    assert np.abs(spacing.spacing_errors(falling, 1.1e-9, 3.1e-9, PERIOD)[3]) > 2e-12


def test_rising_edges_need_sixteen_outputs():
    time, columns = outputs_with({}, {})
    with pytest.raises(measure.MeasureError):
        spacing.rising_edges(time, columns[:15], VDD / 2)
    columns[4] = columns[4][:-5]
    with pytest.raises(measure.MeasureError):
        spacing.rising_edges(time, columns, VDD / 2)


# WORST OVER PAIRS AND SEEDS
def test_worst_pair_on_the_wrap_around_pair_in_both_orders():
    wrapped = np.zeros(16)
    wrapped[15], wrapped[0] = -1.3e-12, 0.9e-12
    assert spacing.worst_pair(wrapped) == (15, pytest.approx(1.3e-12))
    wrapped[15], wrapped[0] = 0.9e-12, -1.3e-12
    assert spacing.worst_pair(wrapped) == (0, pytest.approx(1.3e-12))


def test_worst_seed_in_both_orders_and_on_the_last_seed():
    assert spacing.worst_seed({1: 0.9e-12, 2: 0.5e-12}) == (1, pytest.approx(0.9e-12))
    assert spacing.worst_seed({1: 0.5e-12, 2: 0.9e-12}) == (2, pytest.approx(0.9e-12))
    values = {seed: 0.4e-12 + 0.01e-12 * seed for seed in range(1, 8)} | {8: 1.1e-12}
    assert spacing.worst_seed(values) == (8, pytest.approx(1.1e-12))


@pytest.mark.parametrize("values", [{}, {1: 0.5e-12, 2: math.nan}, {1: None}, {1: -0.2e-12}, {3: math.inf}])
def test_worst_seed_refuses_a_missing_or_garbled_figure(values):
    with pytest.raises(measure.MeasureError):
        spacing.worst_seed(values)


# SETTLE TEST AND WINDOW
def locked_edges(settled, steady, pull=3e-12, squeeze=4e-12, cycles=13, lag=90e-12):
    """Rising edges of 16 outputs over a lock that pulls in until the settled cycle: the whole ring moves by
    pull and ph0 by squeeze more, both halving each cycle, after which each output keeps its steady shift."""
    references = 0.4e-9 + REFERENCE_PERIOD * np.arange(cycles)
    rising = [[] for _ in range(16)]
    for cycle in range(cycles):
        for ring_cycle in range(8):
            base = references[cycle] + lag + ring_cycle * PERIOD
            for index in range(16):
                shift = steady.get(index, 0.0)
                if cycle <= settled:
                    shift += pull * 0.5 ** cycle + (squeeze * 0.5 ** cycle if index == 0 else 0.0)
                rising[index].append(base + index * PERIOD / 16 + shift)
    return [np.array(edges) for edges in rising], references


def test_settled_spacing_leaves_the_pull_in_out_and_finds_the_wrap_pair():
    # ph0 sits 0.7 ps late and ph1 0.3 ps late: +0.7 ps on ph15-ph0, the worst, and -0.4 ps on ph0-ph1
    steady = {0: 0.7e-12, 1: 0.3e-12}
    rising, references = locked_edges(5, steady)
    errors, window, _ = spacing.settled_spacing(rising, references, 5, 4)
    assert window == pytest.approx(references[6:11])
    expected = np.zeros(16)
    expected[15], expected[0], expected[1] = 0.7e-12, -0.4e-12, -0.3e-12
    assert errors == pytest.approx(expected, abs=1e-15)
    assert spacing.worst_pair(errors) == (15, pytest.approx(0.7e-12, abs=1e-15))
    # the same edges read from the first cycle carry the pull-in
    early = spacing.spacing_errors(rising, references[0], references[4], PERIOD)
    assert abs(early[15] - expected[15]) > 0.1e-12


def test_settled_spacing_in_the_other_order():
    steady = {0: 0.3e-12, 1: 0.7e-12}
    errors, _, _ = spacing.settled_spacing(*locked_edges(3, steady), 3, 4)
    assert spacing.worst_pair(errors) == (1, pytest.approx(0.7e-12, abs=1e-15))
    assert errors[15] == pytest.approx(0.3e-12, abs=1e-15)


def test_settled_spacing_refuses_an_unsettled_or_short_run():
    rising, references = locked_edges(5, {})
    with pytest.raises(measure.MeasureError):
        spacing.settled_spacing(rising, references, None, 4)
    with pytest.raises(measure.MeasureError):
        spacing.settled_spacing(rising, references, 9, 4)


def test_settled_spacing_refuses_a_slipped_cycle():
    rising, references = locked_edges(2, {})
    rising[0] = np.delete(rising[0], 40)
    with pytest.raises(measure.MeasureError):
        spacing.settled_spacing(rising, references, 2, 4)


# SAMPLER MARGIN
FALLS = 1.4e-9 + REFERENCE_PERIOD * np.arange(4)


def sampler_edges(margins, balance, clock_delay=95e-12):
    clocks = FALLS + clock_delay
    data = clocks + balance - np.asarray(margins)
    # the divider's edge a reference period either side shows up too
    data = np.sort(np.concatenate([data, data[:1] - REFERENCE_PERIOD, data[-1:] + REFERENCE_PERIOD]))
    return clocks, data


def test_margin_known_answer_with_its_sign():
    margins = [1.2e-12, -0.4e-12, 0.35e-12, -2.5e-12]
    clocks, data = sampler_edges(margins, -6e-12)
    read = spacing.sampler_margins(FALLS, clocks, data, -6e-12, 1e-9)
    assert read == pytest.approx(margins, abs=1e-16)
    # a data edge earlier than the decision is a positive margin, not the next cycle's edge
    assert read[0] > 0


def test_margin_takes_the_clock_after_each_falling_edge():
    clocks, data = sampler_edges([0.5e-12] * 4, 3e-12)
    early = clocks - 1.0e-9
    read = spacing.sampler_margins(FALLS, np.sort(np.concatenate([clocks, early])), data, 3e-12, 0.5e-9)
    assert read == pytest.approx([0.5e-12] * 4, abs=1e-16)


@pytest.mark.parametrize("damage", ["no clock", "no data", "far clock", "far data", "balance", "no fall"])
def test_margin_refuses_missing_or_garbled_edges(damage):
    clocks, data = sampler_edges([0.5e-12] * 4, 3e-12)
    falls, balance = FALLS, 3e-12
    if damage == "no clock":
        clocks = np.array([])
    elif damage == "no data":
        data = np.array([])
    elif damage == "far clock":
        clocks = clocks + 0.6e-9
    elif damage == "far data":
        data = data[:1] - 5e-9
    elif damage == "balance":
        balance = math.nan
    else:
        falls = np.array([])
    with pytest.raises(measure.MeasureError):
        spacing.sampler_margins(falls, clocks, data, balance, 0.5e-9)


# TURN-OVER AND TRACKING CODE
def test_turn_over_on_the_line_through_two_runs_in_either_order():
    assert spacing.turn_over({300: -1.0e-12, 304: 1.0e-12}) == pytest.approx(302.0)
    assert spacing.turn_over({304: 1.0e-12, 300: -1.0e-12}) == pytest.approx(302.0)
    assert spacing.turn_over({300: -0.3e-12, 301: 0.1e-12, 302: 0.5e-12}) == pytest.approx(300.75)


def test_turn_over_from_one_run_and_a_slope():
    # a ring fast at the sampler (positive margin) turns over at a lower code
    assert spacing.turn_over({300: 0.6e-12}, 0.3e-12) == pytest.approx(298.0)
    assert spacing.turn_over({300: -0.6e-12}, 0.3e-12) == pytest.approx(302.0)


@pytest.mark.parametrize("margins, per_code", [({}, 0.3e-12), ({300: 0.6e-12}, None), ({300: 0.6e-12}, -0.3e-12),
                                               ({300: 1e-12, 304: -1e-12}, None), ({300: math.nan, 302: 0.1e-12}, None)])
def test_turn_over_refuses_a_missing_or_falling_margin(margins, per_code):
    with pytest.raises(measure.MeasureError):
        spacing.turn_over(margins, per_code)


def test_tracking_code_is_a_run_next_to_the_turn_over():
    assert spacing.tracking_code([300, 303], 302.6) == 303
    assert spacing.tracking_code([303, 300], 300.4) == 300
    assert spacing.tracking_code([300, 303], 301.5) is None
    assert spacing.tracking_code([301, 300], 300.5) == 300
    with pytest.raises(measure.MeasureError):
        spacing.tracking_code([300], math.nan)


def test_next_trial_rounds_into_the_range_and_never_repeats():
    assert spacing.next_trial([300], 301.4) == 301
    assert spacing.next_trial([300], -3.2) == 0
    assert spacing.next_trial([300], 640.0) == 511
    with pytest.raises(measure.MeasureError):
        spacing.next_trial([0, 5], -1.7)


class FakeLock:
    """A lock run whose sampler margin is a straight or bent function of the code."""
    margin_at = None
    unsettled = ()

    def __init__(self, design, name, band, code, first_edge, start, balance, seed=None, **keywords):
        self.code = code
        self.start = start
        self.run = SimpleNamespace(levels={"from": code}, left=0.3e-12)
        self.margins = None if code in self.unsettled else np.full(4, self.margin_at(code))

    @property
    def margin(self):
        return float(np.mean(self.margins))


def fake_seed(monkeypatch, margin_at, unsettled=(), zero_code=300, offset_codes=0.0):
    FakeLock.margin_at = staticmethod(margin_at)
    FakeLock.unsettled = unsettled
    goal = 1 / PERIOD
    monkeypatch.setattr(spacing, "Lock", FakeLock)
    monkeypatch.setattr(spacing, "worker", lambda design, name: design)
    monkeypatch.setattr(spacing, "seed_trim",
                        lambda *args: (5, zero_code, goal, True, 0.0002 * goal))
    return spacing.seed_run(None, 4, 5, 310, 0.0002 * goal, {"from": "nominal"}, -5e-12, 0.4e-12, offset_codes)


def test_seed_run_steps_to_the_code_next_to_its_turn_over(monkeypatch):
    chosen, runs, facts = fake_seed(monkeypatch, lambda code: (code - 302.3) * 0.4e-12)
    assert list(runs) == [300, 302]
    assert chosen.code == 302 and facts["point"] == pytest.approx(302.3)
    # the second run starts from the first run's state
    assert runs[302].start == {"from": 300} and runs[300].start == {"from": "nominal"}


def test_seed_run_starts_at_the_nominal_offset(monkeypatch):
    chosen, runs, _ = fake_seed(monkeypatch, lambda code: (code - 296.8) * 0.4e-12, offset_codes=-3.0)
    assert list(runs) == [297] and chosen.code == 297


def test_seed_run_on_a_steeper_margin_takes_a_third_run(monkeypatch):
    # the margin moves 1.2 ps a code against 0.4 ps assumed, and bends, so two runs do not bracket it
    chosen, runs, _ = fake_seed(monkeypatch, lambda code: (code - 298.6) * 1.2e-12 + 0.05e-12 * (code - 298.6) ** 2)
    assert len(runs) == 3 and chosen is not None and abs(chosen.code - 298.6) < 1


def test_seed_run_stops_without_a_figure_when_no_run_settles(monkeypatch):
    chosen, runs, facts = fake_seed(monkeypatch, lambda code: (code - 302.3) * 0.4e-12, unsettled=(302,))
    assert chosen is None and list(runs) == [300, 302] and facts["left"] == pytest.approx(0.3e-12)


def test_seed_run_gives_up_after_its_runs(monkeypatch):
    # a margin that jumps over zero between codes never puts a run within a code of the line's crossing
    chosen, runs, _ = fake_seed(monkeypatch, lambda code: (3e-12 if code > 301 else -3e-12) + (code - 301.5) * 0.01e-12)
    assert chosen is None and len(runs) == spacing.TRACK_RUNS


# RUN SET-UP
def test_divider_release_follows_the_second_reference_edge():
    text = spacing.align_source(1e-9)
    values = [float(word) for word in text[4:-1].replace("{vdd}", "0.7").split()]
    assert values[2] == pytest.approx(1e-9 + REFERENCE_PERIOD + 30e-12, abs=1e-15)
    assert values[3] == 0.7 and values[-1] == 0.0


def test_seed_subset_from_the_environment(monkeypatch):
    monkeypatch.delenv("SPACING_SEEDS", raising=False)
    assert spacing.chosen_seeds() == spacing.SEEDS
    monkeypatch.setenv("SPACING_SEEDS", "3")
    assert spacing.chosen_seeds() == (3,)
    for named in ("0", "3,x", ",", "9"):
        monkeypatch.setenv("SPACING_SEEDS", named)
        with pytest.raises(BenchError):
            spacing.chosen_seeds()


def test_kept_divider_and_sampler_pins_have_roles():
    for port in ("dly0", "dly3", "bb_sample", "bb_early", "bb_late", "div_state2", "div_rst", "ph15"):
        assert lockstate.Design.role(port)
    for port in ("cnt3x", "sample", "dly"):
        assert not lockstate.Design.role(port)


# TRIM SLOPES
def test_seed_slope_is_the_nominal_one_over_a_short_span(monkeypatch):
    goal = 1 / PERIOD
    # 0.5 % a code on the seed against 0.02 % nominal: a wide step reads the seed's own slope
    monkeypatch.setattr(lockstate, "target_period", lambda: PERIOD)
    monkeypatch.setattr(lockstate, "free_frequency",
                        lambda design, name, band, code, *rest: goal * (1 + 0.0001 * (code - 305)))
    *_, slope = spacing.seed_trim(None, 2, 8, 300, 0.0002 * goal, None)
    assert slope == pytest.approx(0.0002 * goal)
    monkeypatch.setattr(lockstate, "free_frequency",
                        lambda design, name, band, code, *rest: goal * (1 + 0.0001 * (code - 380)))
    band, code, _, _, slope = spacing.seed_trim(None, 2, 8, 300, 0.0002 * goal, None)
    assert code == 380 and slope == pytest.approx(0.0001 * goal)


def test_nominal_trim_slope_over_its_span(monkeypatch):
    goal = 1 / PERIOD
    codes = []

    def free(design, name, band, code, *rest):
        codes.append(code)
        return goal * (1 + 0.00019 * (code - 290))

    monkeypatch.setattr(lockstate, "free_frequency", free)
    assert spacing.trim_slope(None, 8, 290, {}) == pytest.approx(0.00019 * goal)
    assert codes == [290, 290 + spacing.SLOPE_SPAN]
    codes.clear()
    spacing.trim_slope(None, 8, 500, {})
    assert codes == [500, 500 - spacing.SLOPE_SPAN]
    monkeypatch.setattr(lockstate, "free_frequency", lambda *args: goal)
    with pytest.raises(BenchError):
        spacing.trim_slope(None, 8, 290, {})
