import math

import numpy as np
import pytest

from benchlib import BenchError
import loop
import loop_figures as figures

RING = 250e-12


def linear_response(beta=0.5, span=0.15, step=0.01):
    """P(e) in the model's convention: correction = beta e."""
    errors = np.arange(-span, span + step / 2, step)
    return [(float(error), beta * float(error)) for error in errors]


def sine_response(pmax=0.06, stable=0.0, count=64):
    """A whole period of a sine-like P(e), which also crosses zero downwards half a period away."""
    errors = np.arange(count) / count - 0.5
    return [(float(error), pmax * math.sin(2 * math.pi * (error - stable))) for error in errors]


# SAMPLED ERROR OF THE TRANSISTOR LOOP
def test_sample_margins_take_the_first_edges_after_each_fall():
    falls = 1e-9 + 2e-9 * np.arange(4)
    # the divider's edge settles in towards the clock: 6, 4, 3 and 2.5 ps ahead of it, with the balance 1 ps
    clock = falls + 100e-12
    data = falls + 100e-12 - np.array([6e-12, 4e-12, 3e-12, 2.5e-12])
    # edges of the cycle before each fall must not count
    early = falls - 300e-12
    margins = figures.sample_margins(np.concatenate([early, clock]), np.concatenate([early, data]), falls, 1e-12)
    assert margins == pytest.approx([7e-12, 5e-12, 4e-12, 3.5e-12], abs=1e-18)
    # a late divider edge reads as a negative margin
    late = figures.sample_margins(clock, falls + 104e-12, falls, 1e-12)
    assert late == pytest.approx([-3e-12] * 4, abs=1e-18)


def test_sample_margins_fail_without_an_edge_or_on_a_garbled_one():
    falls = 1e-9 + 2e-9 * np.arange(4)
    with pytest.raises(BenchError):
        figures.sample_margins(falls[:3] + 100e-12, falls + 98e-12, falls, 0.0)
    with pytest.raises(BenchError):
        figures.sample_margins(falls + 100e-12, [np.nan, 1, 2, 3], falls, 0.0)
    with pytest.raises(BenchError):
        figures.sample_margins(falls + 100e-12, falls + 98e-12, falls, float("nan"))
    with pytest.raises(BenchError):
        figures.sample_margins([], falls + 98e-12, falls, 0.0)


def test_divider_delay_from_the_last_ring_edge_before_each_divider_edge():
    ring = 0.1e-9 + RING * np.arange(40)
    data = ring[[4, 12, 20, 28]] + 32e-12
    assert figures.divider_delay(ring, data, RING) == pytest.approx(32e-12, abs=1e-18)
    # a divider edge before any ring edge, or one that spreads by more than a tenth of a period, fails
    with pytest.raises(BenchError):
        figures.divider_delay(ring, np.append(0.05e-9, data), RING)
    with pytest.raises(BenchError):
        figures.divider_delay(ring, np.append(data, ring[36] + 200e-12), RING)
    with pytest.raises(BenchError):
        figures.divider_delay(ring, [np.nan], RING)


# FREE-RUNNING FREQUENCY
def start_then_steady(settled=252.28e-12, first=253.3e-12, ratio=0.45, count=19):
    periods = [settled + (first - settled) * ratio ** index for index in range(count)]
    return 0.2e-9 + np.concatenate([[0.0], np.cumsum(periods)])


def test_settled_frequency_reads_past_the_start():
    edges = start_then_steady()
    assert figures.settled_frequency(edges) == pytest.approx(1 / 252.28e-12, rel=2e-6, abs=0)
    # the first periods alone read 0.2 % slow
    assert 1 / np.mean(np.diff(edges)[:3]) < 0.998 / 252.28e-12


def test_settled_frequency_fails_while_the_period_still_moves_or_on_bad_edges():
    with pytest.raises(BenchError):
        figures.settled_frequency(start_then_steady(first=255e-12, ratio=0.9))
    with pytest.raises(BenchError):
        figures.settled_frequency(start_then_steady(count=10))
    edges = start_then_steady()
    edges[9] = np.nan
    with pytest.raises(BenchError):
        figures.settled_frequency(edges)
    with pytest.raises(BenchError):
        figures.settled_frequency(start_then_steady()[::-1])


# TRACKING POINT FROM THE MEASURED RESPONSE
def test_steady_error_balances_the_frequency_error():
    # slope 0.5: a ring 0.2 % fast is held 0.032 UI early, one 0.3 % slow 0.048 UI late
    assert figures.steady_error(linear_response(), 0.002) == pytest.approx(0.032, abs=1e-9)
    assert figures.steady_error(linear_response(), -0.003) == pytest.approx(-0.048, abs=1e-9)
    assert figures.steady_error(linear_response(0.25), 0.002) == pytest.approx(0.064, abs=1e-9)


def test_steady_error_takes_the_stable_crossing_of_a_whole_period():
    # the sine crosses 8 x rising near zero and falling near half a period: only the rising one holds
    error = figures.steady_error(sine_response(), 0.002)
    assert error == pytest.approx(math.asin(0.016 / 0.06) / (2 * math.pi), abs=5e-4)
    assert figures.steady_error(sine_response(), -0.002) == pytest.approx(-error, abs=5e-4)


def test_steady_error_fails_outside_the_lock_range_or_on_a_garbled_response():
    with pytest.raises(BenchError):
        figures.steady_error(sine_response(0.06), 0.009)
    for bad in ([(0.0, 0.0), (0.1, 0.05)], [(0.0, 0.0), (-0.1, -0.05), (0.1, 0.05)],
                [(-0.1, -0.05), (0.0, np.nan), (0.1, 0.05)], "garbled"):
        with pytest.raises(BenchError):
            figures.steady_error(bad, 0.001)


def test_sampled_error_adds_the_drift_up_to_the_sample():
    # e - (4 - lock point) x: 0.032 - 3.7 x 0.002 = 0.0246 UI early
    assert figures.sampled_error(linear_response(), 0.002, 0.3) == pytest.approx(0.0246, abs=1e-9)
    assert figures.sampled_error(linear_response(), -0.002, 0.3) == pytest.approx(-0.0246, abs=1e-9)
    with pytest.raises(BenchError):
        figures.sampled_error(linear_response(), 0.002, float("nan"))


def gain(beta=0.5, lock_point=0.3):
    return 8 / beta - 4 + lock_point


def test_tracking_estimate_uses_up_the_margin():
    # 3 ps of margin at 0.2 % fast, 12.3 UI of sampled error a unit of frequency error
    expected = 0.002 - 3e-12 / (gain() * RING)
    assert figures.tracking_estimate(linear_response(), 0.3, 0.002, 3e-12, RING) == pytest.approx(expected, abs=2e-8)
    # a negative margin puts the point on the fast side of the preset
    expected = 0.002 + 3e-12 / (gain() * RING)
    assert figures.tracking_estimate(linear_response(), 0.3, 0.002, -3e-12, RING) == pytest.approx(expected, abs=2e-8)
    # a weaker injection, more gain, less move
    expected = 0.002 - 3e-12 / (gain(0.25) * RING)
    assert figures.tracking_estimate(linear_response(0.25), 0.3, 0.002, 3e-12, RING) == pytest.approx(expected,
                                                                                                      abs=2e-8)


def test_tracking_estimate_fails_where_the_margin_never_runs_out():
    flat = [(-0.15, -0.075), (-0.1, -0.05), (0.1, 0.05), (0.15, 0.075)]
    with pytest.raises(BenchError):
        figures.tracking_estimate(flat, 0.3, 0.002, 1e-9, RING)
    with pytest.raises(BenchError):
        figures.tracking_estimate(linear_response(), 0.3, float("nan"), 3e-12, RING)


def test_worse_duty_takes_the_point_farther_from_zero_error_in_both_orders():
    response = linear_response()
    # margins 3 ps (+1 ps duty, as run) and 1 ps (-1 ps): the second leaves the point farther out
    duty, margin, point = figures.worse_duty(response, 0.3, 0.002, 3e-12, RING, 1e-12)
    assert (duty, margin) == (pytest.approx(-1e-12), pytest.approx(1e-12))
    assert point == pytest.approx(0.002 - 1e-12 / (gain() * RING), abs=2e-8)
    # margins 9 and 7 ps put both points slow of zero, and the first farther
    duty, margin, point = figures.worse_duty(response, 0.3, 0.002, 9e-12, RING, 1e-12)
    assert (duty, margin) == (pytest.approx(1e-12), pytest.approx(9e-12))
    assert point == pytest.approx(0.002 - 9e-12 / (gain() * RING), abs=2e-8)
    # a slow preset
    duty, _, point = figures.worse_duty(response, 0.3, -0.002, -3e-12, RING, 1e-12)
    assert duty == pytest.approx(1e-12) and point < -0.001
    with pytest.raises(BenchError):
        figures.worse_duty(response, 0.3, 0.002, 3e-12, RING, -1e-12)


# TRIM CODES
TUNING = {256: 4.000e9, 300: 4.044e9, 304: 4.0484e9}


def test_frequency_and_code_follow_the_measured_codes():
    assert figures.frequency_at(TUNING, 278) == pytest.approx(4.022e9, rel=1e-12, abs=0)
    assert figures.frequency_at(TUNING, 302) == pytest.approx(4.0462e9, rel=1e-12, abs=0)
    # past the end codes the end segments go on
    assert figures.frequency_at(TUNING, 310) == pytest.approx(4.0550e9, rel=1e-12, abs=0)
    assert figures.code_at(TUNING, 4.0462e9) == pytest.approx(302.0, abs=1e-9)
    assert figures.code_at(TUNING, 3.990e9) == pytest.approx(246.0, abs=1e-9)


def test_tuning_fails_on_one_code_or_a_falling_one():
    for bad in ({300: 4.0e9}, {256: 4.0e9, 300: 3.9e9}, {256: 4.0e9, 300: float("nan")}):
        with pytest.raises(BenchError):
            figures.code_at(bad, 4.0e9)
        with pytest.raises(BenchError):
            figures.frequency_at(bad, 280)


def test_toggle_pair_brackets_the_point():
    assert figures.toggle_pair(297.4) == (297, 298)
    assert figures.toggle_pair(297.0) == (297, 298)
    assert figures.toggle_pair(0.2) == (0, 1)
    assert figures.toggle_pair(510.5) == (510, 511)
    for bad in (-0.5, 511.2, float("nan")):
        with pytest.raises(BenchError):
            figures.toggle_pair(bad)


SLOW, FAST = [0, 0, 0, 0], [1, 1, 1, 1]


def test_adjacent_pair_needs_slow_below_fast_both_locked():
    assert figures.adjacent_pair({297: (True, SLOW), 298: (True, FAST)}) == (297, 298)
    assert figures.adjacent_pair({298: (True, FAST), 297: (True, SLOW)}) == (297, 298)
    assert figures.adjacent_pair({296: (True, SLOW), 297: (True, SLOW), 298: (True, FAST)}) == (297, 298)
    # fast below slow, a code apart, an unlocked code or a mixed sample is no pair
    assert figures.adjacent_pair({297: (True, FAST), 298: (True, SLOW)}) is None
    assert figures.adjacent_pair({297: (True, SLOW), 299: (True, FAST)}) is None
    assert figures.adjacent_pair({297: (False, SLOW), 298: (True, FAST)}) is None
    assert figures.adjacent_pair({297: (True, [0, 1, 0, 0]), 298: (True, FAST)}) is None


def test_next_pair_follows_the_margins_to_the_turn_over():
    # 1 ps a code and zero at 299.5: both codes slow, so 299 and 300 run
    assert figures.next_pair({297: -2.5e-12, 298: -1.5e-12}, {297: SLOW, 298: SLOW}) == [299, 300]
    # the same line seen from the fast side
    assert figures.next_pair({301: 1.5e-12, 302: 2.5e-12}, {301: FAST, 302: FAST}) == [299, 300]
    # a line whose zero falls among codes that read slow is held above them, and a code run is not run again
    assert figures.next_pair({297: -0.5e-12, 298: 0.5e-12}, {297: SLOW, 298: SLOW}) == [299]
    assert figures.next_pair({297: 0.5e-12, 298: 1.5e-12}, {297: FAST, 298: FAST}) == [296]


def test_next_pair_steps_on_without_a_rising_line():
    assert figures.next_pair({297: -1e-12}, {297: SLOW}) == [298, 299]
    assert figures.next_pair({297: 1e-12}, {297: FAST}) == [295, 296]
    assert figures.next_pair({297: 1e-12, 298: 0.5e-12}, {297: FAST, 298: FAST}) == [295, 296]
    with pytest.raises(BenchError):
        figures.next_pair({297: 1e-12}, {298: FAST})
    with pytest.raises(BenchError):
        figures.next_pair({}, {})


# FIGURES OF THE PAIR
def test_worst_jitter_over_the_outputs_and_the_two_codes_in_both_orders():
    low = np.full(16, 2.0e-12)
    high = np.full(16, 2.5e-12)
    low[15] = 3.4e-12              # the last output, next to ph0
    high[0] = 3.1e-12
    assert figures.worst_jitter({297: low, 298: high}, (297, 298)) == pytest.approx(3.4e-12)
    assert figures.worst_jitter({297: high, 298: low}, (297, 298)) == pytest.approx(3.4e-12)
    low[15] = 2.9e-12
    assert figures.worst_jitter({297: low, 298: high}, (297, 298)) == pytest.approx(3.1e-12)
    with pytest.raises(BenchError):
        figures.worst_jitter({297: low}, (297, 298))
    broken = high.copy()
    broken[4] = np.nan
    with pytest.raises(BenchError):
        figures.worst_jitter({297: low, 298: broken}, (297, 298))


def test_tracking_point_interpolates_the_margin_to_zero():
    errors = [0.00100, 0.00126]
    # 0.4 ps slow and 0.6 ps fast: zero 0.4 of the way up
    assert figures.tracking_point(errors, [-0.4e-12, 0.6e-12]) == pytest.approx(0.001104, abs=1e-12)
    assert figures.tracking_point(errors[::-1], [0.6e-12, -0.4e-12]) == pytest.approx(0.001104, abs=1e-12)
    assert figures.tracking_point(errors, [-0.6e-12, 0.4e-12]) == pytest.approx(0.001156, abs=1e-12)
    # margins referred to another duty error move the point along the same line
    assert figures.tracking_point(errors, [-0.4e-12, 0.6e-12], -1e-12, extend=True) == pytest.approx(0.001364,
                                                                                                      abs=1e-12)


def test_tracking_point_fails_without_a_bracket_or_on_bad_input():
    with pytest.raises(BenchError):
        figures.tracking_point([0.001, 0.00126], [0.4e-12, 0.6e-12])
    for errors, margins in (([0.001], [0.4e-12]), ([0.001, 0.001], [-0.4e-12, 0.6e-12]),
                            ([0.001, 0.00126], [-0.4e-12, float("nan")]), ([0.001, 0.00126, 0.0015], [-1, 0, 1])):
        with pytest.raises(BenchError):
            figures.tracking_point(errors, margins)


# STEP AGREEMENT
def settling(before, change, ratio=0.5, cycles=10):
    """Sampled error, the cycle before the step first, settling geometrically to change after it."""
    return [before] + [before + change * (1 - ratio ** cycle) for cycle in range(1, cycles + 1)]


def test_step_agreement_is_the_worst_cycle_over_the_model_change():
    model = settling(-5.0, -18.0)
    # 10 % more movement in every cycle: the last cycle is worst
    loop_side = settling(3.0, -19.8)
    assert figures.step_agreement(loop_side, model) == pytest.approx(10.0, abs=0.01)
    # twice the movement and the opposite sign
    assert figures.step_agreement(settling(3.0, -36.0), model) == pytest.approx(100.0, abs=0.01)
    assert figures.step_agreement(settling(3.0, 18.0), model) == pytest.approx(200.0, abs=0.01)


def test_step_agreement_takes_the_worst_cycle_early_or_late():
    model = settling(-5.0, -18.0)
    # a faster transistor loop differs most in the first cycle, a slower one in the middle
    early = settling(0.0, -18.0, 0.3)
    late = settling(0.0, -18.0, 0.7)
    last = 1 - 0.5 ** 10
    assert figures.step_agreement(early, model) == pytest.approx(100 * 0.2 / last, abs=0.001)
    differences = [abs(0.7 ** cycle - 0.5 ** cycle) for cycle in range(1, 11)]
    assert figures.step_agreement(late, model) == pytest.approx(100 * max(differences) / last, abs=0.001)
    assert int(np.argmax(differences)) > 0


def test_step_agreement_fails_on_a_missing_cycle_or_a_still_model():
    model = settling(-5.0, -18.0)
    with pytest.raises(BenchError):
        figures.step_agreement(settling(0.0, -18.0)[:-1], model)
    with pytest.raises(BenchError):
        figures.step_agreement(settling(0.0, -18.0), [-5.0] * 11)
    broken = settling(0.0, -18.0)
    broken[4] = float("nan")
    with pytest.raises(BenchError):
        figures.step_agreement(broken, model)
    with pytest.raises(BenchError):
        figures.step_agreement([1.0], [1.0])


# STEP REFERENCE
def pwl_crossings(text, vdd=0.7):
    values = text[len("PWL("):-1].replace("{vdd}", str(vdd)).split()
    times = np.array([float(one) for one in values[0::2]])
    levels = np.array([float(one) for one in values[1::2]])
    half = vdd / 2
    rises = [times[index] + (times[index + 1] - times[index]) * (half - levels[index]) / (levels[index + 1] - levels[index])
             for index in range(times.size - 1) if levels[index] < half <= levels[index + 1]]
    falls = [times[index] + (times[index + 1] - times[index]) * (levels[index] - half) / (levels[index] - levels[index + 1])
             for index in range(times.size - 1) if levels[index] >= half > levels[index + 1]]
    return np.array(rises), np.array(falls)


def test_step_reference_keeps_one_cycle_then_steps_up():
    period = 2e-9
    rises, falls = pwl_crossings(loop.step_reference(0.5e-9, period, 1e-12, 0.005, 10))
    stepped = period / 1.005
    assert rises.size == 12 and falls.size == 12
    assert np.diff(rises) == pytest.approx([period] + [stepped] * 10, abs=1e-16)
    assert rises[0] == pytest.approx(0.5e-9, abs=1e-16)
    # high for half the period plus the duty error in every cycle
    assert falls - rises == pytest.approx([period / 2 + 1e-12] + [stepped / 2 + 1e-12] * 11, abs=1e-16)


# MODEL'S SIDE OF THE STEP
def test_the_model_step_at_a_held_trim_never_reads_the_unmeasured_entries():
    package, rows = loop.model_package()
    params = package.Params.load(loop.ROOT / "tests/cases/model_params_tt.json")
    base = rows.step_response(params, 500e6, 0.005, 10, preset_error=0.002)
    changed = params.replace(pole_hz=1e4, bypass_settle_cycles=100.0, start_s=0.0, window_early_s=5e-11,
                             window_late_s=5e-11)
    other = rows.step_response(changed, 500e6, 0.005, 10, preset_error=0.002)
    assert other["sample_error_ps"] == pytest.approx(base["sample_error_ps"], abs=1e-9)
    assert not base["slipped"]


def test_model_parameters_from_the_run_give_the_step_of_a_known_response(tmp_path):
    class Corner:
        name = "tt"
        folder = tmp_path
    stable, ring = 0.31, 250e-12
    # bench convention: phase of the free-running edge behind the injection and the shift, slope 0.5
    offsets = np.round(np.arange(-0.5, 0.5, 0.01), 6)
    response = {"points": [(float(stable + offset), 0.5 * float(offset)) for offset in offsets],
                "lock_point_ui": stable, "period_ps": 250.0, "strength": loop.settings.reset_settings()["strength"],
                "beta": 0.5, "pmax_ui": 0.06, "pulse_width_ps": 126.0}
    target = loop.target()
    tuning = {256: 0.995 * target, 300: 1.0 * target, 304: 1.002 * target}
    params = loop.model_parameters(Corner, 8, 304, tuning, response, {"divider_delay": 32e-12},
                                   np.full(4, -0.4e-12))
    assert (tmp_path / "step_params.json").is_file()
    assert params.frequency(8, 304) == pytest.approx(1.002 * target)
    assert params.lock_point_s == pytest.approx(stable * ring)
    assert params.delta_s == pytest.approx(-0.4e-12 + loop.DUTY_ERROR)
    _, rows = loop.model_package()
    step = rows.step_response(params, loop.REFERENCE, 0.005, 10, preset_error=0.002)
    assert not step["slipped"]
    after = 1.002 / 1.005 - 1
    expected = (8 / 0.5 - 4 + stable) * (after - 0.002) * ring * 1e12
    assert step["change_ps"] == pytest.approx(expected, rel=0.02, abs=0)
    with pytest.raises(BenchError):
        loop.model_parameters(Corner, 8, 304, {304: target}, response, {"divider_delay": 32e-12},
                              np.full(4, -0.4e-12))


# THE SIDE-BY-SIDE RUNS WITH STAND-IN SIMULATIONS
def stand_in(monkeypatch, tmp_path, turn_over):
    """Replace the ngspice runs of side_by_side: a restart at a code reads slow below turn_over and fast from
    it, with a margin of 1 ps a code, and the step follows a known settling."""
    class Corner:
        name = "tt"
        folder = tmp_path
        vdd = 0.7
    (tmp_path / "loop.ic").write_text("* snapshot\n")
    started = []

    def restart(corner, band, code, strength, balance, snapshot, first_edge, duty, name):
        started.append(code)
        margin = (code - turn_over + 0.5) * 1e-12
        ties = np.full(16, 2.0e-12 + 0.1e-12 * code % 1e-12)
        return {"locked": True, "counts": np.full(4, 8), "reads": [int(margin > 0)] * 4,
                "margin": np.full(4, margin), "tie": ties, "settled_at": 6, "left": 0.05e-12}

    def step_run(corner, band, code, strength, balance, snapshot):
        return {"counts": np.full(11, 8), "margin": np.array(settling(3.0, -15.0)) * 1e-12}

    def settled_frequency(corner, band, code):
        return figures.frequency_at(TUNING_STAND_IN, code)

    monkeypatch.setattr(loop, "restart", restart)
    monkeypatch.setattr(loop, "step_run", step_run)
    monkeypatch.setattr(loop, "settled_frequency", settled_frequency)
    return Corner, started


TUNING_STAND_IN = {256: loop.target() * (1.002 - 48 * 0.00025), 304: 1.002 * loop.target()}


def side_inputs():
    stable = 0.31
    offsets = np.round(np.arange(-0.5, 0.5, 0.01), 6)
    response = {"points": [(float(stable + offset), 0.5 * float(offset)) for offset in offsets],
                "lock_point_ui": stable, "period_ps": 250.0, "strength": loop.settings.reset_settings()["strength"],
                "beta": 0.5, "pmax_ui": 0.06, "pulse_width_ps": 126.0}
    target = loop.target()
    # 0.025 % a code, preset code 304 at 0.2 % fast
    tuning = {256: target * (1.002 - 48 * 0.00025), 304: 1.002 * target, 310: target * (1.002 + 6 * 0.00025)}
    preset = {"margin": np.full(4, 3e-12), "divider_delay": 32e-12}
    return response, tuning, preset


def printed(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_side_by_side_finds_the_pair_and_prints_every_figure(monkeypatch, tmp_path, capsys):
    response, tuning, preset = side_inputs()
    # 3 ps of margin with +1 ps of duty error and 1 ps with -1 ps, at 12.3 ps a 0.1 %: the second sign leaves
    # the point farther from zero, 0.026 % under the preset at code 302.7
    corner, started = stand_in(monkeypatch, tmp_path, 303)
    result = loop.side_by_side(corner, 8, 304, tuning, 3, response, preset, 0.0, True, np.full(4, -0.4e-12))
    values = printed(capsys.readouterr().out)
    assert result["failures"] == []
    assert sorted(started) == [302, 303]
    assert values["tracking_estimate_pct"] == pytest.approx((0.002 - 1e-12 / (gain(0.5, 0.31) * RING)) * 100,
                                                            abs=1e-4)
    assert values["toggle_found"] == 1 and values["toggle_low"] == 302
    assert (values["bb_sample_low"], values["bb_sample_high"]) == (0, 1)
    assert values["dj_duty_ps"] == pytest.approx(-1.0)
    # margins -0.5 and +0.5 ps: the point lies half way between the codes' errors
    halfway = (tuning[304] + (302.5 - 304) * 0.00025 * loop.target()) / loop.target() - 1
    assert values["tracking_point_pct"] == pytest.approx(halfway * 100, abs=1e-4)
    assert "step_agreement_pct" in values and "step_model_change_ps" in values
    assert values["step_change_ps"] == pytest.approx(-15.0 * (1 - 0.5 ** 10), abs=0.01)


def test_side_by_side_runs_a_second_pair_where_the_first_reads_one_sign(monkeypatch, tmp_path, capsys):
    response, tuning, preset = side_inputs()
    # both codes of the first pair read fast, and their margins put the turn-over at code 299.5
    corner, started = stand_in(monkeypatch, tmp_path, 300)
    result = loop.side_by_side(corner, 8, 304, tuning, 3, response, preset, 0.0, True, np.full(4, -0.4e-12))
    values = printed(capsys.readouterr().out)
    assert result["failures"] == []
    assert sorted(started[:2]) == [302, 303] and sorted(started[2:]) == [299, 300]
    assert values["toggle_low"] == 299 and values["toggle_runs"] == 4


def test_side_by_side_fails_without_a_pair_or_a_lock(monkeypatch, tmp_path, capsys):
    response, tuning, preset = side_inputs()
    # a turn-over past the top code: the second pair is held at the top, whose ring lies outside the lock range
    corner, started = stand_in(monkeypatch, tmp_path, 600)
    result = loop.side_by_side(corner, 8, 304, tuning, 3, response, preset, 0.0, True, np.full(4, -0.4e-12))
    values = printed(capsys.readouterr().out)
    assert values["toggle_found"] == 0 and "dj_pp_ps" not in values
    assert sorted(started) == [302, 303]
    assert any("code 510" in failure for failure in result["failures"])
    assert any("no adjacent" in failure for failure in result["failures"])
    result = loop.side_by_side(corner, 8, 304, tuning, 3, response, preset, 0.0, False, np.full(4, -0.4e-12))
    assert result["failures"]


def test_side_by_side_prints_dj_where_a_code_gives_no_settled_frequency(monkeypatch, tmp_path, capsys):
    response, tuning, preset = side_inputs()
    corner, started = stand_in(monkeypatch, tmp_path, 303)

    def still_moving(corner, band, code):
        raise BenchError("the free-running period still moves")

    monkeypatch.setattr(loop, "settled_frequency", still_moving)
    result = loop.side_by_side(corner, 8, 304, tuning, 3, response, preset, 0.0, True, np.full(4, -0.4e-12))
    values = printed(capsys.readouterr().out)
    assert "dj_pp_ps" in values and "tracking_point_pct" not in values
    assert any("no tracking point" in failure for failure in result["failures"])


# DELTA OF THE SETTLED LOOP

def test_settled_delta_adds_back_the_duty_error():
    result = {"locked": True, "delta_by_cycle_s": [-1.0e-12, -3.0e-12], "duty_s": 1.0e-12}
    assert figures.settled_delta(result) == pytest.approx(-1.0e-12, abs=1e-16)
    result["duty_s"] = -1.0e-12
    assert figures.settled_delta(result) == pytest.approx(-3.0e-12, abs=1e-16)


@pytest.mark.parametrize("broken", [{"locked": False}, {"delta_by_cycle_s": []}, {"duty_s": None},
                                    {"duty_s": float("nan")}, {"delta_by_cycle_s": [1e-12, float("nan")]}])
def test_settled_delta_refuses_an_unusable_run(broken):
    result = {"locked": True, "delta_by_cycle_s": [-1.0e-12, -3.0e-12], "duty_s": 1.0e-12}
    result.update(broken)
    with pytest.raises(BenchError):
        figures.settled_delta(result)


def test_tracking_point_reaches_past_the_pair_only_as_far_as_allowed():
    errors = [0.001, 0.00126]
    # margins 0.3 and 0.9 ps cross zero half a spacing below the lower code
    assert figures.tracking_point(errors, [0.3e-12, 0.9e-12], reach=1.0) == pytest.approx(0.00087, abs=1e-12)
    assert figures.tracking_point(errors[::-1], [0.9e-12, 0.3e-12], reach=1.0) == pytest.approx(0.00087, abs=1e-12)
    with pytest.raises(BenchError):
        figures.tracking_point(errors, [0.3e-12, 0.9e-12], reach=0.4)
    # margins 0.9 and 0.3 ps, falling with the error, cross half a spacing above the higher code
    assert figures.tracking_point(errors, [0.9e-12, 0.3e-12], reach=1.0) == pytest.approx(0.00139, abs=1e-12)
    with pytest.raises(BenchError):
        figures.tracking_point(errors, [1.5e-12, 0.3e-12], reach=0.2)
    with pytest.raises(BenchError):
        figures.tracking_point(errors, [0.3e-12, 0.9e-12], reach=-1.0)
