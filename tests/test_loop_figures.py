import numpy as np
import pytest

from benchlib import BenchError
import loop


def test_worse_duty_picks_the_offset_farther_from_zero():
    assert loop.worse_duty(-3e-12) == (pytest.approx(1e-12), pytest.approx(-3e-12))
    assert loop.worse_duty(0.5e-12) == (pytest.approx(-1e-12), pytest.approx(2.5e-12))
    # -1.2 ps against +0.8 ps: the first is farther
    assert loop.worse_duty(-1.2e-12)[0] == pytest.approx(1e-12)
    # -0.8 ps against +1.2 ps: the second is farther
    assert loop.worse_duty(-0.8e-12)[0] == pytest.approx(-1e-12)


def test_toggle_codes_scale_the_preset_error_by_the_offset():
    target = loop.target()
    preset = target * 1.002
    # lead 6 ps at +0.2 %, delta +3 ps: tracking settles at +0.1 %, 10 codes below at 0.01 % a code
    error, point, low = loop.toggle_codes(0.002, 6e-12, 3e-12, 1e-4 * target, preset, 300)
    assert error == pytest.approx(0.001)
    assert point == pytest.approx(290, abs=1e-6)
    assert low in (289, 290)
    # a negative offset puts the point on the slow side
    error, point, _ = loop.toggle_codes(0.002, 6e-12, -3e-12, 1e-4 * target, preset, 300)
    assert error == pytest.approx(-0.001)
    assert point == pytest.approx(270, abs=1e-6)


def test_toggle_codes_need_a_lead_and_a_slope():
    with pytest.raises(BenchError):
        loop.toggle_codes(0.002, 0.0, 3e-12, 1e5, loop.target(), 300)
    with pytest.raises(BenchError):
        loop.toggle_codes(0.002, 6e-12, 3e-12, 0.0, loop.target(), 300)


def test_loop_slope_from_a_geometric_settling():
    lags = [40e-12 - 30e-12 * 0.6 ** n for n in range(10)]
    trace = [[n, lag, 0.0] for n, lag in enumerate(lags)]
    assert loop.loop_slope(trace) == pytest.approx(0.4, abs=1e-6)
    fast = [[n, 40e-12 - 30e-12 * 0.2 ** n, 0.0] for n in range(10)]
    assert loop.loop_slope(fast) == pytest.approx(0.8, abs=1e-6)
    assert loop.loop_slope(trace[:2]) is None
