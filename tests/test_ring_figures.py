import numpy as np
import pytest

import benchlib
from ring import tuning_figures


def table():
    low = 6.0e9 / 1.05 ** np.arange(4)
    return low, low * 1.12


def test_known_table():
    low, high = table()
    result = tuning_figures(low, high)
    assert result["f_high_ghz"] == pytest.approx(6.72)
    assert result["f_low_ghz"] == pytest.approx(6.0 / 1.05 ** 3)
    assert result["overlap_min_pct"] == pytest.approx((1.12 / 1.05 - 1) * 100)
    assert result["band_step_max_pct"] == pytest.approx(5.0)
    assert result["trim_range_min_pct"] == pytest.approx(12.0)


def test_overlap_takes_the_worst_pair_in_either_place():
    low, high = table()
    for pair in (0, 2):
        squeezed = high.copy()
        squeezed[pair + 1] = low[pair + 1] * 1.06
        assert tuning_figures(low, squeezed)["overlap_min_pct"] == pytest.approx((1.06 / 1.05 - 1) * 100)


def test_swapped_columns_and_bands_fail():
    low, high = table()
    with pytest.raises(benchlib.BenchError):
        tuning_figures(high, low)
    with pytest.raises(benchlib.BenchError):
        tuning_figures(low[::-1], high[::-1])


@pytest.mark.parametrize("cut", ["short", "nan"])
def test_missing_points_fail(cut):
    low, high = table()
    if cut == "short":
        high = high[:-1]
    else:
        low[2] = np.nan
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
        assert result["trim_range_min_pct"] == pytest.approx(10.0)
