import math

import numpy as np
import pytest

from model import ALIGNED_STATE, Controls, Loop, Params
from model.loop import state_bits
from model.noise import Noise
from tests.test_model_cases import synthetic

BAND, TRIM = 8, 263


@pytest.fixture(scope="module")
def quiet():
    return synthetic().noiseless().replace(delta_s=0.0)


def controls(**changes):
    settings = dict(band=BAND, trim=TRIM, inj_en=1, bypass=0)
    settings.update(changes)
    return Controls(**settings)


def locked(params, error=0.0, phase=0.0, divider_offset=0, seed=1, **changes):
    """Loop whose ring runs error fast against 8 fref, preset at phase."""
    reference = params.frequency(BAND, TRIM) / 8 / (1 + error)
    loop = Loop(params, reference_hz=reference, seed=seed)
    loop.preset(controls(**changes), phase, divider_offset)
    return loop


def run(loop, cycles, **changes):
    return [loop.cycle(controls(**changes)) for _ in range(cycles)]


# INJECTION AND DRIFT
def test_ring_at_8_fref_stays_at_its_lock_point(quiet):
    loop = locked(quiet)
    for observation in run(loop, 50):
        assert abs(observation.phase_error_ui) < 1e-9
        assert observation.ring_cycles == 8
        assert observation.frequency_error == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("error", [0.003, -0.003])
def test_offset_ring_settles_where_the_correction_equals_the_drift(quiet, error):
    loop = locked(quiet, error, phase=0.1)
    last = run(loop, 60)[-1]
    assert np.sign(last.phase_error_ui) == np.sign(error)
    assert quiet.correction(3, last.phase_error_ui) == pytest.approx(8 * error, rel=2e-3, abs=0)
    assert all(observation.ring_cycles == 8 for observation in run(loop, 5))


def test_sampled_error_is_g_times_the_period_error(quiet):
    error = 1e-4
    last = run(locked(quiet, error), 80)[-1]
    assert last.sample_error_ui == pytest.approx(quiet.gain() * error, rel=0.02, abs=0)


def test_free_running_drift_is_eight_times_the_period_error(quiet):
    error = 0.002
    loop = locked(quiet, error)
    observations = run(loop, 5, inj_en=0)
    steps = np.diff([observation.phase_error_ui for observation in observations])
    assert steps == pytest.approx(8 * error, rel=1e-6, abs=0)


def test_injection_acts_from_the_edge_after_inj_en_rises(quiet):
    loop = locked(quiet, inj_en=0)
    assert not loop.cycle(controls(inj_en=1)).injected
    assert loop.cycle(controls(inj_en=1)).injected
    assert loop.cycle(controls(inj_en=0)).injected
    assert not loop.cycle(controls(inj_en=0)).injected


def test_weaker_strength_settles_further_out(quiet):
    full = run(locked(quiet, 0.0005), 80)[-1].phase_error_ui
    half = run(locked(quiet, 0.0005, inj_strength=1), 150, inj_strength=1)[-1].phase_error_ui
    assert half == pytest.approx(2 * full, rel=0.02, abs=0)


# SAMPLER
@pytest.mark.parametrize("error, sample", [(0.001, 1), (-0.001, 0)])
def test_bb_sample_reads_the_sign_of_the_period_error(quiet, error, sample):
    assert {observation.bb_sample for observation in run(locked(quiet, error), 40)[5:]} == {sample}


def test_sampler_offset_and_its_delay_trim(quiet):
    # ring fast by 1 ps at the sample: 1 with no offset, 0 once delta exceeds 1 ps
    error = 1e-12 / (quiet.gain() / quiet.frequency(BAND, TRIM))
    assert run(locked(quiet, error), 80)[-1].bb_sample == 1
    assert run(locked(quiet.replace(delta_s=1.5e-12), error), 80)[-1].bb_sample == 0


@pytest.mark.parametrize("code, sample", [(6, 0), (7, 1), (10, 1), (15, 1)])
def test_a_larger_delay_code_lowers_the_offset(quiet, code, sample):
    # -0.6 ps a code from code 8: code 6 puts the offset at +1.2 ps, above the 1 ps error, and code 7 at +0.6 ps
    error = 1e-12 / (quiet.gain() / quiet.frequency(BAND, TRIM))
    assert run(locked(quiet, error, sample_delay=code), 80, sample_delay=code)[-1].bb_sample == sample


def test_delay_code_step_takes_its_own_sign(quiet):
    error = 1e-12 / (quiet.gain() / quiet.frequency(BAND, TRIM))
    rising = quiet.replace(sample_delay_step_s=0.6e-12)
    assert run(locked(rising, error, sample_delay=10), 80, sample_delay=10)[-1].bb_sample == 0
    assert quiet.offset(10) == pytest.approx(-1.2e-12)
    assert rising.offset(6) == pytest.approx(-1.2e-12)


@pytest.mark.parametrize("sampled_ps, early, late", [(6, 1, 1), (3, 0, 1), (-3, 0, 1), (-8, 0, 1), (-10, 0, 0)])
def test_window_reads_each_side_at_its_own_width(quiet, sampled_ps, early, late):
    # 4 ps early and 9 ps late, so a swapped pair of widths reads wrong at +6 and -8 ps
    params = quiet.replace(window_early_s=4e-12, window_late_s=9e-12)
    error = sampled_ps * 1e-12 / (params.gain() / params.frequency(BAND, TRIM))
    last = run(locked(params, error), 80)[-1]
    assert (last.bb_early, last.bb_late) == (early, late)
    assert last.bb_sample == (sampled_ps > 0)


def test_late_falling_edge_lowers_the_offset(quiet):
    error = -0.5e-12 / (quiet.gain() / quiet.frequency(BAND, TRIM))
    assert run(locked(quiet, error), 80)[-1].bb_sample == 0
    assert run(locked(quiet.replace(duty_error_s=1e-12), error), 80)[-1].bb_sample == 1


# DIVIDER
def test_aligned_divider_reads_the_aligned_state(quiet):
    observations = run(locked(quiet), 10)
    assert {observation.div_state for observation in observations} == {ALIGNED_STATE}
    assert ALIGNED_STATE not in (0b0000, 0b1111)
    assert all(len(observation.div8_edges) == 1 for observation in observations)


def test_div8_edge_falls_at_the_falling_edge(quiet):
    loop = locked(quiet)
    edges = run(loop, 3)[-1].div8_edges
    assert edges[0] == pytest.approx(loop.period_s / 2 + quiet.lock_point_s + quiet.divider_delay_s, abs=1e-15)


def test_each_misalignment_reads_its_own_pattern(quiet):
    patterns = {}
    for offset in range(8):
        patterns[offset] = {observation.div_state for observation in run(locked(quiet, divider_offset=offset), 5)}
        assert len(patterns[offset]) == 1
    assert patterns[0] == {ALIGNED_STATE}
    assert len(set.union(*patterns.values())) == 8
    assert patterns[1] == {state_bits(4)}


@pytest.mark.parametrize("offset", range(1, 8))
def test_div_rst_aligns_from_every_offset(quiet, offset):
    loop = locked(quiet, divider_offset=offset)
    aligned = loop.period_s / 2 + quiet.lock_point_s + quiet.divider_delay_s
    edges = loop.cycle(controls(div_rst=1)).div8_edges
    # early dividers have already risen, and the reset holds q0 high from there
    assert len(edges) == 1
    assert edges[0] == pytest.approx(aligned - offset * loop.ideal_s if offset <= 4 else aligned, abs=1e-15)
    after = run(loop, 5)
    assert {observation.div_state for observation in after} == {ALIGNED_STATE}
    assert all(observation.div8_edges == pytest.approx([aligned], abs=1e-15) for observation in after)


def test_gap_of_half_a_period_misaligns(quiet):
    loop = locked(quiet)
    run(loop, 2)
    gap = loop.gap(loop.period_s * 1.5, controls())
    assert gap.ring_cycles == 12 and len(gap.div8_edges) in (1, 2)
    states = [observation.div_state for observation in run(loop, 5)]
    assert states[-1] == state_bits(7) != ALIGNED_STATE


def test_gap_of_whole_periods_keeps_alignment(quiet):
    loop = locked(quiet)
    run(loop, 2)
    gap = loop.gap(loop.period_s * 10, controls())
    assert gap.ring_cycles == 80 and len(gap.div8_edges) == 10
    assert run(loop, 3)[-1].div_state == ALIGNED_STATE


# MONITOR COUNTER
def window(loop, cycles=64, **changes):
    loop.cycle(controls(cnt_clr=1, **changes))
    run(loop, cycles, cnt_en=1, **changes)
    return [observation.cnt for observation in run(loop, 3, **changes)]


def test_locked_ring_counts_512(quiet):
    assert window(locked(quiet)) == [512] * 3


@pytest.mark.parametrize("error, counts", [(0.01, {517, 518}), (-0.01, {506, 507})])
def test_free_running_offset_moves_the_count(quiet, error, counts):
    # 512 (1 + error) ring cycles, whole ones only
    for phase in (-0.4, 0.0, 0.4):
        reads = window(locked(quiet, error, phase, inj_en=0), inj_en=0)
        assert len(set(reads)) == 1 and reads[0] in counts


def test_window_opens_and_closes_at_the_falling_edge(quiet):
    loop = locked(quiet)
    loop.cycle(controls(cnt_clr=1))
    assert loop.cycle(controls(cnt_en=1)).cnt == 4
    assert loop.cycle(controls(cnt_en=1)).cnt == 12
    assert loop.cycle(controls()).cnt == 16
    assert loop.cycle(controls()).cnt == 16


def test_clear_holds_the_count_at_zero(quiet):
    loop = locked(quiet)
    window(loop)
    assert loop.cycle(controls(cnt_clr=1, cnt_en=1)).cnt == 0
    assert loop.cycle(controls(cnt_clr=1)).cnt == 0


def test_counter_wraps_at_11_bits(quiet):
    assert window(locked(quiet), cycles=300) == [(300 * 8) % 2048] * 3


# BIAS AND TRIM
def test_bypassed_trim_step_settles_in_8_cycles(quiet):
    loop = locked(quiet, bypass=1)
    observations = run(loop, 8, trim=TRIM + 100, bypass=1, inj_en=0)
    target = quiet.frequency(BAND, TRIM + 100) / quiet.frequency(BAND, TRIM) - 1
    assert observations[-1].frequency_error == pytest.approx(target, abs=0.5 * quiet.trim_lsb(BAND))
    assert observations[0].frequency_error < 0.9 * target


def test_filtered_trim_follows_its_pole(quiet):
    loop = locked(quiet)
    cycles = round(loop.reference_hz / (2 * math.pi * quiet.pole_hz))
    run(loop, cycles, trim=TRIM + 100, inj_en=0)
    target = quiet.frequency(BAND, TRIM + 100) / quiet.frequency(BAND, TRIM) - 1
    settled = (loop.level - TRIM) / 100
    assert settled == pytest.approx(1 - math.exp(-1), abs=0.02)
    assert run(loop, 1, trim=TRIM + 100, inj_en=0)[0].frequency_error < 0.7 * target


def test_bias_off_stops_the_ring_and_restarts_cold(quiet):
    loop = locked(quiet)
    stopped = run(loop, 3, bias_en=0)
    assert all(observation.ring_cycles == 0 and len(observation.div8_edges) == 0 for observation in stopped)
    start = math.ceil(quiet.start_s * loop.reference_hz)
    restarted = run(loop, start + 2)
    assert all(observation.ring_cycles == 0 for observation in restarted[:start])
    assert restarted[-1].ring_cycles in (7, 8, 9)


def test_reference_step_acts_from_the_next_cycle(quiet):
    loop = locked(quiet)
    run(loop, 3)
    loop.reference_hz *= 1.005
    assert loop.cycle(controls()).frequency_error == pytest.approx(1 / 1.005 - 1, rel=1e-9, abs=0)


def test_controls_out_of_range_fail(quiet):
    loop = locked(quiet)
    for bad in (dict(trim=512), dict(band=-1), dict(sample_delay=16), dict(inj_strength=4), dict(trim=1.5)):
        with pytest.raises(ValueError):
            loop.cycle(controls(**bad))


# NOISE
def test_white_ring_noise_against_the_injection_filter():
    params = synthetic().noiseless().replace(ring_white_dbc=-80.0)
    loop = locked(params, seed=5)
    errors = np.array([observation.phase_error_ui for observation in run(loop, 6000)])
    # period jitter of white FM: L (1 MHz)^2 / f0^3
    cycle = math.sqrt(1e-8 * 1e12 / params.f0_hz ** 3) * params.f0_hz
    slope = (params.correction(3, 0.01) - params.correction(3, -0.01)) / 0.02
    expected = math.sqrt(8 * cycle ** 2 / (1 - (1 - slope) ** 2))
    assert np.std(errors) == pytest.approx(expected, rel=0.08, abs=0)


def test_sampler_jitter_spreads_the_sample():
    params = synthetic().noiseless().replace(delta_s=0.0, sampler_rms_s=1e-12)
    error = 1e-12 / (params.gain() / params.frequency(BAND, TRIM))
    reads = [observation.bb_sample for observation in run(locked(params, error, seed=3), 4000)[80:]]
    # one sigma of lead reads high 84 % of the time
    assert np.mean(reads) == pytest.approx(0.841, abs=0.03)


def test_seed_sets_the_noise():
    params = synthetic()
    first = [observation.phase_error_ui for observation in run(locked(params, seed=1), 20)]
    again = [observation.phase_error_ui for observation in run(locked(params, seed=1), 20)]
    other = [observation.phase_error_ui for observation in run(locked(params, seed=2), 20)]
    assert first == again
    assert first != other


def test_flicker_has_a_flat_allan_deviation():
    params = synthetic().noiseless().replace(ring_white_dbc=-90.0, ring_flicker_corner_hz=2e6)
    noise = Noise(params, np.random.default_rng(7))
    step = 2e-9
    drift = np.array([noise.drift(step, 1e6) for _ in range(1 << 16)])
    # L(f) = f0^2 h / (2 f^3) for flicker FM, and its Allan deviation is sqrt(2 ln 2 h)
    flicker = 2 * 1e-9 * 1e12 * 2e6 / params.f0_hz ** 2
    for length in (64, 512):
        means = drift[:len(drift) // length * length].reshape(-1, length).mean(axis=1)
        allan = math.sqrt(np.mean(np.diff(means) ** 2) / 2)
        assert allan == pytest.approx(math.sqrt(2 * math.log(2) * flicker), rel=0.25)
