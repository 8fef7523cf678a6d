import math

import numpy as np

import pytest

from model import Params, rows
from tests.test_model_cases import synthetic

LOW, HIGH = 1e4, 250e6              # the specification's band, typed here


@pytest.fixture(scope="module")
def quiet():
    return synthetic().noiseless().replace(delta_s=0.0)


def slope(params):
    return (params.correction(3, 0.001) - params.correction(3, -0.001)) / 0.002


# RANDOM JITTER
def test_white_ring_noise_against_its_closed_form(quiet):
    # L(f) = -90 dBc/Hz (1 MHz / f)^2 under the injection's high-pass, integrated over the band
    params = quiet.replace(ring_white_dbc=-90.0)
    corner = params.beta * 500e6 / (2 * math.pi)
    level = 1e-9 * 1e12
    phase = 2 * level / corner * (math.atan(HIGH / corner) - math.atan(LOW / corner))
    assert rows.rj_rms_ps(params) == pytest.approx(math.sqrt(phase) / (2 * math.pi * 4e9) * 1e12, rel=0.005, abs=0)
    # 6 dB more noise doubles the jitter
    assert rows.rj_rms_ps(params.replace(ring_white_dbc=-90.0 + 20 * math.log10(2))) == pytest.approx(
        2 * rows.rj_rms_ps(params), rel=1e-6, abs=0)


def test_buffer_and_injector_parts_against_their_closed_forms(quiet):
    params = quiet.replace(buffer_rms_s=0.3e-12, injector_rms_s=0.4e-12)
    parts = rows.rj_parts_ps(params)
    assert parts["buffers"] == pytest.approx(0.3 * math.sqrt((HIGH - LOW) / 2e9), rel=0.005)
    corner = params.beta * 500e6 / (2 * math.pi)
    injector = 0.4 * math.sqrt(2 * corner / 500e6 * (math.atan(HIGH / corner) - math.atan(LOW / corner)))
    assert parts["injector"] == pytest.approx(injector, rel=0.005, abs=0)
    assert parts["ring white"] < 1e-6 and parts["sampler"] == 0.0


def test_band_of_the_rows_is_the_specification_band():
    assert rows.RJ_BAND_HZ == (1e4, 250e6)


def test_total_of_several_sources_against_a_hand_sum(quiet):
    # ring white -90 dBc/Hz at 1 MHz under the injection's high-pass, whose corner is beta 500 MHz / 2 pi =
    # 39.79 MHz at beta 0.5: 2 x 1e3 / 39.79e6 x (atan(250 / 39.79) - atan(0.01 / 39.79)) = 7.101e-5 rad^2,
    # 0.3353 ps at 4 GHz; buffers 0.3 ps x sqrt(249.99 MHz / 2 GHz) = 0.1061 ps; injector
    # 0.4 ps x sqrt(2 x 39.79 / 500 x 1.4127) = 0.1897 ps; sampler 0.2 ps.
    # In power 0.1124 + 0.01125 + 0.03597 + 0.04 = 0.1996, so 0.4468 ps.
    params = quiet.replace(ring_white_dbc=-90.0, buffer_rms_s=0.3e-12, injector_rms_s=0.4e-12, beta=0.5)
    parts = rows.rj_parts_ps(params, sampler_s=0.2e-12)
    assert parts["ring white"] == pytest.approx(0.3353, rel=0.005, abs=0)
    assert parts["buffers"] == pytest.approx(0.1061, rel=0.005, abs=0)
    assert parts["injector"] == pytest.approx(0.1897, rel=0.005, abs=0)
    assert rows.rj_rms_ps(params, sampler_s=0.2e-12) == pytest.approx(0.4468, rel=0.005, abs=0)


def test_injection_bandwidth_shapes_the_ring(quiet):
    params = quiet.replace(ring_white_dbc=-90.0)
    assert rows.rj_rms_ps(params.replace(beta=0.15)) == pytest.approx(math.sqrt(2) * rows.rj_rms_ps(params), rel=0.05, abs=0)


def test_bias_pole_filters_its_noise(quiet):
    wide = rows.rj_parts_ps(quiet.replace(bias_dbc=-90.0, pole_hz=200e6))["starving bias"]
    narrow = rows.rj_parts_ps(quiet.replace(bias_dbc=-90.0, pole_hz=3e6))["starving bias"]
    assert narrow < 0.45 * wide


def test_band_rms_of_a_sine_in_and_out_of_the_band():
    time = np.arange(1 << 14) / 500e6
    inside = 2e-12 * np.sin(2 * math.pi * 500e6 / (1 << 14) * 100 * time)
    assert rows.band_rms(inside, 500e6, (1e4, 250e6)) == pytest.approx(2e-12 / math.sqrt(2), rel=1e-6, abs=0)
    assert rows.band_rms(2 * inside, 500e6, (1e4, 250e6)) == pytest.approx(2 * 2e-12 / math.sqrt(2), rel=1e-6, abs=0)
    # 100 cycles in 32.8 us is 3.05 MHz, under a band that starts at 5 MHz
    assert rows.band_rms(inside, 500e6, (5e6, 250e6)) < 1e-15
    # the Nyquist bin holds one half only
    alternating = 1e-12 * np.cos(math.pi * np.arange(1 << 10))
    assert rows.band_rms(alternating, 500e6, (1e4, 250e6)) == pytest.approx(1e-12, rel=1e-9, abs=0)


@pytest.mark.parametrize("series", [[], [1e-12] * 8, [1e-12] * 20 + [math.nan], [[1e-12] * 20] * 2])
def test_band_rms_refuses_a_short_or_garbled_series(series):
    with pytest.raises(ValueError):
        rows.band_rms(series, 500e6, (1e4, 250e6))


def test_sampler_part_is_the_noisy_wander_less_the_dither_in_power(quiet, monkeypatch):
    waves = {}
    time = np.arange(1 << 12)

    def wander(params, reference_hz, cycles, seed=1, sample_delay=8):
        amplitude = waves["noisy"] if params.sampler_rms_s else waves["dither"]
        return amplitude * math.sqrt(2) * np.sin(2 * math.pi * 64 * time / time.size)

    monkeypatch.setattr(rows, "lock_point_wander", wander)
    params = quiet.replace(sampler_rms_s=0.3e-12)
    waves.update(noisy=0.5e-12, dither=0.3e-12)
    assert rows.sampler_part_s(params) == pytest.approx(0.4e-12, rel=1e-6, abs=0)
    # a dither larger than the noisy wander leaves no random part
    waves.update(noisy=0.3e-12, dither=0.5e-12)
    assert rows.sampler_part_s(params) == 0.0
    assert rows.sampler_part_s(quiet) == 0.0


def test_sampler_part_grows_with_the_sampler_noise(quiet):
    # a trim LSB of 0.025 %, near the ring's, so the dither alone is about 0.25 ps
    coarse = quiet.replace(frequency_hz=np.array([[low, low + (high - low) * 4] for low, high in quiet.frequency_hz]))
    small = rows.sampler_part_s(coarse.replace(sampler_rms_s=0.3e-12), cycles=1 << 14)
    large = rows.sampler_part_s(coarse.replace(sampler_rms_s=1e-12), cycles=1 << 14)
    assert 0.05e-12 < small < large < 0.5e-12
    assert rows.rj_parts_ps(coarse, sampler_s=small)["sampler"] == pytest.approx(small * 1e12)


def test_phase_noise_plot(tmp_path):
    rows.plot_phase_noise(synthetic(), tmp_path / "noise.png")
    assert (tmp_path / "noise.png").stat().st_size > 10000


# TRACKING
def test_accumulator_steps_as_the_logic():
    accumulator = rows.Accumulator(256)
    assert accumulator.value == pytest.approx(256.5)
    for _ in range(256):
        accumulator.step(1)
    assert accumulator.count == 256 << 9 and accumulator.trim == 256
    accumulator.step(1)
    assert accumulator.count == (256 << 9) - 1 and accumulator.trim == 255
    accumulator.step(0)
    accumulator.step(0)
    assert accumulator.trim == 256 and accumulator.value == pytest.approx(256 + 1 / 512)
    acquiring = rows.Accumulator(256, shift=5)
    acquiring.step(0)
    assert acquiring.value == pytest.approx(256.5 + 1 / 32)


def test_accumulator_first_step_keeps_the_code():
    for sample in (0, 1):
        accumulator = rows.Accumulator(300, shift=5)
        accumulator.step(sample)
        assert accumulator.trim == 300


def test_accumulator_holds_at_both_ends():
    low, high = rows.Accumulator(0, shift=5), rows.Accumulator(511, shift=5)
    for _ in range(40):
        low.step(1)
        high.step(0)
    assert low.count == 0
    assert high.count == (512 << 9) - 1 and high.trim == 511


@pytest.mark.parametrize("delta", [-5e-12, 5e-12])
def test_tracking_settles_at_the_sampler_offset(quiet, delta):
    params = quiet.replace(delta_s=delta)
    loop, accumulator, controls = rows.tracked_loop(params, 500e6, 1, warm_cycles=400)
    errors = [rows.track(loop, accumulator, controls).frequency_error for _ in range(400)]
    expected = delta * 4e9 / params.gain()
    lsb = params.trim_lsb(8)
    assert min(errors) > expected - 1.5 * lsb and max(errors) < expected + 1.5 * lsb
    assert rows.freq_hold_pct(params, seeds=1, cycles=400, duty_error_s=0.0) == pytest.approx(
        abs(expected) * 100, abs=150 * lsb)


def test_freq_hold_takes_the_worse_duty_sign(quiet):
    params = quiet.replace(delta_s=-3e-12)
    both = rows.freq_hold_pct(params, seeds=1, cycles=300, duty_error_s=1e-12)
    assert both == pytest.approx(4e-12 * 4e9 / params.gain() * 100, abs=0.01)


def test_worst_hold_takes_the_largest_in_either_order():
    parts = {"settled loop at 500 MHz": 0.058, "reference_step_down_1pct_400mhz": 0.091,
             "reference_step_up_1pct_400mhz": 0.012}
    assert rows.worst_hold(parts) == (0.091, "reference_step_down_1pct_400mhz")
    assert rows.worst_hold(dict(reversed(list(parts.items())))) == (0.091, "reference_step_down_1pct_400mhz")
    flipped = {"settled loop at 500 MHz": 0.091, "reference_step_down_1pct_400mhz": 0.058}
    assert rows.worst_hold(flipped) == (0.091, "settled loop at 500 MHz")
    assert rows.worst_hold(dict(reversed(list(flipped.items())))) == (0.091, "settled loop at 500 MHz")


@pytest.mark.parametrize("parts", [{}, {"settled loop at 500 MHz": 0.05, "reference_step_up_1pct_500mhz": None},
                                   {"reference_step_up_1pct_500mhz": math.nan}, {"reference_step_up_1pct_500mhz": -0.02},
                                   {"reference_step_up_1pct_500mhz": "0.02"}, {"reference_step_up_1pct_500mhz": True}])
def test_worst_hold_of_a_missing_or_garbled_figure_fails(parts):
    with pytest.raises(ValueError):
        rows.worst_hold(parts)


def test_bandwidth_step_is_a_quarter_of_the_jitter_or_one_code():
    # 2 ps at 4 GHz, G 10 and an LSB of 0.0001 give 2 codes; 0.5 ps would give half a code
    assert rows.bandwidth_step_codes(2e-12, 4e9, 10.0, 1e-4) == pytest.approx(2.0)
    assert rows.bandwidth_step_codes(0.5e-12, 4e9, 10.0, 1e-4) == 1.0
    assert rows.bandwidth_step_codes(2e-12, 4e9, 20.0, 1e-4) == pytest.approx(1.0)
    assert rows.bandwidth_step_codes(4e-12, 4e9, 10.0, 1e-4) == pytest.approx(4.0)


def test_tracking_bandwidth_in_the_linear_range(quiet):
    params = quiet.replace(sampler_rms_s=2e-12)
    lsb = params.trim_lsb(8)
    rate = 2 ** -5 * lsb * params.gain() / 4e9 * math.sqrt(2 / math.pi) / 2e-12
    measured = rows.tracking_bw_mhz(params, shift=5, seeds=8)
    assert measured == pytest.approx(rate * 500e6 / (2 * math.pi) / 1e6, rel=0.3, abs=0)


# STEP RESPONSE
def test_step_response_against_the_injection_recursion(quiet):
    result = rows.step_response(quiet, step=0.0005)
    beta = slope(quiet)
    drift = 1 / 1.0005 - 1
    before = after = 0.0
    for _ in range(10):
        after = (1 - beta) * before + 4 * drift
        before = (1 - beta) * before + 8 * drift
    assert result["change_ps"] == pytest.approx(after * 249.5 / 1.0005, rel=0.03, abs=0)
    assert not result["slipped"]
    # the trim's dither of one code moves the ring by an eighth of this step, so the last move is looser
    assert result["last_move_ps"] == pytest.approx(8 * drift * (1 - beta) ** 9 * 249.5 / 1.0005, rel=0.2, abs=0)


def test_step_beyond_the_lock_range_is_reported(quiet):
    assert rows.step_response(quiet, step=0.009, cycles=30)["slipped"]
