import math

import numpy as np
import pytest

from benchlib import BenchError
import model_noise
import model_tracking
from model import rows
from tests.test_model_cases import synthetic


# TRACKING POINT FROM TWO LOCK RUNS

def test_tracking_point_is_the_zero_crossing_of_the_margin():
    # margins of -3 and +5 ps at -0.25 and +0.25 %: the line crosses zero 3/8 of the way, at -0.0625 %
    assert model_tracking.tracking_point([-0.0025, 0.0025], [-3e-12, 5e-12]) == pytest.approx(-0.000625)
    assert model_tracking.tracking_point([0.0025, -0.0025], [5e-12, -3e-12]) == pytest.approx(-0.000625)
    # unequal margins the other way round put the point on the other side
    assert model_tracking.tracking_point([-0.0025, 0.0025], [-5e-12, 3e-12]) == pytest.approx(0.000625)


def test_tracking_point_beyond_the_runs_within_their_spacing():
    # both margins negative: the ring must run 0.25 % faster than the faster run
    assert model_tracking.tracking_point([-0.0025, 0.0025], [-9e-12, -3e-12]) == pytest.approx(0.005)
    assert model_tracking.tracking_point([-0.0025, 0.0025], [3e-12, 6e-12]) == pytest.approx(-0.0075)
    with pytest.raises(BenchError):
        model_tracking.tracking_point([-0.0025, 0.0025], [4e-12, 6e-12])


@pytest.mark.parametrize("errors, margins", [
    ([-0.0025, 0.0025], [5e-12, -3e-12]),          # margin falls as the ring runs faster: swapped sign
    ([0.001, 0.001], [-3e-12, 5e-12]),
    ([-0.0025, 0.0025], [2e-12, 2e-12]),
    ([-0.0025, math.nan], [-3e-12, 5e-12]),
    ([-0.0025, 0.0025], [-3e-12]),
    ([-0.0025, 0.0025, 0.003], [-3e-12, 5e-12, 6e-12]),
])
def test_tracking_point_from_garbled_runs_fails(errors, margins):
    with pytest.raises(BenchError):
        model_tracking.tracking_point(errors, margins)


def test_settled_margin_is_the_mean_once_in_lock():
    assert model_tracking.settled_margin([8, 8, 8], [1.0e-12, 1.05e-12, 1.2e-12]) == pytest.approx(1.0833e-12, rel=1e-4)
    # a slow drift inside the tolerance, either way
    assert model_tracking.settled_margin([8, 8, 8], [4.2e-12, 4.1e-12, 4.0e-12]) == pytest.approx(4.1e-12)


@pytest.mark.parametrize("counts, margins", [
    ([8, 9, 8], [1e-12, 1e-12, 1e-12]),              # a slip
    ([8, 8, 7], [1e-12, 1e-12, 1e-12]),
    ([8, 8, 8], [10.27e-12, 10.84e-12, 11.19e-12]),  # still pulling in
    ([8, 8, 8], [11.19e-12, 10.84e-12, 10.27e-12]),
    ([8, 8, 8], [1e-12, math.nan, 1e-12]),
    ([8, 8, 8], [1e-12]),
    ([], []),
])
def test_settled_margin_of_a_run_out_of_lock_fails(counts, margins):
    with pytest.raises(BenchError):
        model_tracking.settled_margin(counts, margins)


def test_steady_offset_on_a_straight_response():
    # slope 0.5 through a lock point at 0.3 UI: a ring 0.1 % fast sits 8 x 0.001 / 0.5 = 0.016 UI early
    points = [(0.3 + offset, 0.5 * offset) for offset in np.linspace(-0.15, 0.15, 31)]
    response = {"points": points, "lock_point_ui": 0.3}
    assert model_tracking.steady_offset(response, 0.001) == pytest.approx(-0.016, abs=1e-9)
    assert model_tracking.steady_offset(response, -0.002) == pytest.approx(0.032, abs=1e-9)
    with pytest.raises(BenchError):
        model_tracking.steady_offset(response, 0.02)
    with pytest.raises(BenchError):
        model_tracking.steady_offset({"lock_point_ui": 0.3}, 0.001)


# TRIMS EITHER SIDE OF 8 FREF

GRID = {0: 3.80e9, 128: 3.90e9, 256: 3.98e9, 384: 4.04e9, 511: 4.08e9}


def test_code_on_the_grid_line():
    # 4.0 GHz lies a third of the way from 256 to 384
    assert model_tracking.code_at(list(GRID), list(GRID.values()), 4.0e9) == pytest.approx(256 + 128 / 3)
    assert model_tracking.code_at(list(GRID)[::-1], list(GRID.values())[::-1], 4.0e9) == pytest.approx(256 + 128 / 3)
    # past the end the last piece is carried on
    assert model_tracking.code_at([100, 110], [4.000e9, 4.001e9], 4.003e9) == pytest.approx(130)
    assert model_tracking.code_at([100, 110], [4.000e9, 4.001e9], 3.998e9) == pytest.approx(80)


def test_bracket_codes_either_side_of_the_goal():
    low, high = model_tracking.bracket_codes([100, 110], [3.99e9, 4.00e9], 4.0e9, 0.0025)
    # 1 MHz a code: 0.25 % of 4 GHz is 10 codes
    assert (low, high) == (100, 120)
    with pytest.raises(BenchError):
        model_tracking.bracket_codes([100, 110], [4.00e9, 3.99e9], 4.0e9)
    with pytest.raises(BenchError):
        model_tracking.bracket_codes([100, 110], [3.0e9, 3.9e9], 4.0e9, 0.0001)


def test_brackets_needs_one_run_slow_and_one_fast():
    assert model_tracking.brackets([-0.0014, 0.0021])
    assert not model_tracking.brackets([0.0014, 0.0021])
    assert not model_tracking.brackets([-0.0021, -0.0014])
    assert not model_tracking.brackets([-0.0002, 0.0021])
    assert not model_tracking.brackets([-0.0014, 0.0051])


def test_band_for_the_goal_as_the_model_takes_it():
    table = {(band, trim): 4.4e9 / (1 + 0.05 * band) * (1 + trim / 511 * 0.13)
             for band in range(4, 12) for trim in (0, 128, 256, 384, 511)}
    params = synthetic()
    grid = {(band, trim): params.frequency(band, trim) for band in range(0, 20) for trim in (0, 128, 256, 384, 511)}
    for goal in (3.2e9, 3.6e9, 4.0e9):
        assert model_tracking.band_for(grid, goal) == rows.lock_band(params, goal / 8)
        chosen = model_tracking.band_for(table, goal)
        assert all(abs(table[chosen, 256] / goal - 1) <= abs(table[band, 256] / goal - 1) for band in range(4, 12))
    # a band missing a trim does not count
    partial = {key: value for key, value in table.items() if key != (7, 0)}
    assert model_tracking.band_for(partial, table[7, 256]) != 7
    with pytest.raises(BenchError):
        model_tracking.band_for({}, 4e9)
    with pytest.raises(BenchError):
        model_tracking.band_for(table | {(9, 256): math.nan}, 4e9)


# THE MODEL'S DELTA FROM THE TRACKING POINT

def test_tracking_delta_is_the_sampled_error_of_the_held_ring():
    params = synthetic()
    gain = params.gain()
    for error in (-0.001, 0.0005):
        delta = rows.tracking_delta(params, error)
        # G dT for a small error, to within the response's bend
        assert delta == pytest.approx(gain * error / 4e9, rel=0.1)
        # and the model then tracks where the runs put the ring
        assert rows.settled_error(params.replace(delta_s=delta, duty_error_s=0.0), 500e6,
                                  params.delta_code) == pytest.approx(error, rel=0.1)
    assert rows.tracking_delta(params, 0.0) == pytest.approx(0.0, abs=0.05e-12)
    assert rows.tracking_delta(params, 0.0005, 400e6) * 400e6 == pytest.approx(
        rows.tracking_delta(params, 0.0005) * 500e6, rel=0.02)


def test_tracking_delta_outside_the_lock_range_fails():
    params = synthetic()
    with pytest.raises(ValueError):
        rows.tracking_delta(params, 0.02)
    with pytest.raises(ValueError):
        rows.tracking_delta(params, math.nan)


# TRACKING BANDWIDTH BY COUNT

def test_rise_cycles_of_a_settling_step():
    time = np.arange(4000)
    response = 1 - np.exp(-time / 700.0)
    # 63 % at 700 cycles, the crossing counted from one
    assert model_tracking is not None
    assert rows.rise_cycles(response, 1) == pytest.approx(701, abs=1)
    assert rows.rise_cycles(response, 41) == pytest.approx(701, abs=2)
    assert rows.rise_cycles(1 - np.exp(-time / 1400.0), 1) == pytest.approx(1401, abs=1)
    assert rows.rise_cycles(response[:600], 1) is None
    with pytest.raises(ValueError):
        rows.rise_cycles([], 1)
    with pytest.raises(ValueError):
        rows.rise_cycles([0.1, math.nan, 0.9], 1)


def test_tracking_bandwidth_runs_on_past_a_short_count():
    params = synthetic().replace(sampler_rms_s=0.3e-12)
    full = rows.tracking_bw_mhz(params, shift=5, seeds=4)
    # a first stretch far too short for the step still ends on the same figure
    assert rows.tracking_bw_mhz(params, shift=5, seeds=4, cycles=10, stretches=400) == pytest.approx(full, rel=0.25)
    with pytest.raises(RuntimeError):
        rows.tracking_bw_mhz(params, shift=5, seeds=4, cycles=10, stretches=1)


# NOISE BAND OF THE BENCH

def test_bench_integrates_over_the_specification_band():
    assert model_noise.JITTER_BAND == (10e3, 250e6)


# LOCK DECK

class FakeCorner:
    vdd = 0.7

    @staticmethod
    def preamble(title):
        return f"* {title}\n"


PORTS = (["ref", "inj_en", "str0", "str1"] + [f"band{index}" for index in range(5)] + ["bias_en", "bypass"]
         + [f"trim{index}" for index in range(9)] + ["div_rst"] + [f"dly{index}" for index in range(4)]
         + ["refb", "bb_sample", "div_state0", "bb_early", "bb_late"] + [f"ph{index}" for index in range(16)]
         + ["vdd", "vss"])


def test_lock_deck_holds_the_logic_settings_and_no_accumulator():
    import settings
    reset = settings.reset_settings()
    deck = model_tracking.lock_deck(FakeCorner, (PORTS, "* cells"), 8, 293, "PULSE(0 {vdd} 1n)", 3.03e-9,
                                    ["tran 2p 20n"], {"xip.n0": 0.1})
    lines = deck.splitlines()
    assert not [line for line in lines if "d_cosim" in line or line.startswith("A")]
    # trim 293 = 1 0010 0101, band 8 = 01000
    assert "Vtrim0 trim0_src 0 0.7" in lines and "Vtrim1 trim1_src 0 0" in lines and "Vtrim8 trim8_src 0 0.7" in lines
    assert "Vband3 band3_src 0 0.7" in lines and "Vband0 band0_src 0 0" in lines
    assert f"Vstr0 str0_src 0 {0.7 if reset['strength'] & 1 else 0}" in lines
    assert f"Vdly3 dly3_src 0 {0.7 if reset['sample_delay'] & 8 else 0}" in lines
    assert "Vbypass bypass_src 0 0" in lines and "Vinj_en inj_en_src 0 0.7" in lines
    assert "Vdiv_rst div_rst_src 0 PWL(0 {vdd} 3.030000e-09 {vdd} 3.050000e-09 0)" in lines
    assert "Rref refsrc ref 50" in lines
    initial = [line for line in lines if line.startswith(".ic")][0]
    assert "v(xip.n0)=0.1" in initial and "v(trim0)=0.7" in initial and "v(div_rst)=0.7" in initial
    held = model_tracking.lock_deck(FakeCorner, (PORTS, "* cells"), 8, 293, "0", None, [], {})
    assert "Vdiv_rst div_rst_src 0 {vdd}" in held.splitlines()


def test_lock_deck_with_an_unknown_control_fails():
    with pytest.raises(BenchError):
        model_tracking.lock_deck(FakeCorner, (PORTS + ["str2"], "* cells"), 8, 293, "0", None, [], {})
