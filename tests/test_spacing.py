import numpy as np
import pytest

import measure
from spacing import spacing_errors, worst_pair

PERIOD = 250e-12


def trains(shifts=None, cycles=40, start=-1e-9):
    """Rising edges of 16 ideal outputs, output k at k/16 of the period, each shifted by its own amount."""
    shifts = shifts or {}
    base = start + np.arange(cycles) * PERIOD
    return [base + index * PERIOD / 16 + shifts.get(index, 0.0) for index in range(16)]


def test_ideal_outputs_read_zero():
    errors = spacing_errors(trains(), 0.0, 8 * PERIOD, PERIOD)
    assert np.max(np.abs(errors)) < 1e-15


@pytest.mark.parametrize("sign", [1, -1])
def test_planted_error_comes_back_with_its_sign(sign):
    errors = spacing_errors(trains({6: sign * 1.5e-12, 7: sign * 0.5e-12}), 0.0, 8 * PERIOD, PERIOD)
    expected = np.zeros(16)
    expected[5], expected[6], expected[7] = sign * 1.5e-12, -sign * 1.0e-12, -sign * 0.5e-12
    assert errors == pytest.approx(expected, abs=1e-16)
    assert worst_pair(errors) == (5, pytest.approx(1.5e-12, abs=1e-16))


def test_last_pair_wraps_to_the_next_cycle():
    errors = spacing_errors(trains({15: -0.8e-12}), 0.0, 8 * PERIOD, PERIOD)
    assert errors[14] == pytest.approx(-0.8e-12, abs=1e-16)
    assert errors[15] == pytest.approx(0.8e-12, abs=1e-16)


def test_error_is_averaged_over_the_window_only():
    edges = trains()
    # one late edge of ph3 inside the window, one far outside it
    edges[3] = edges[3].copy()
    inside = np.searchsorted(edges[3], 2 * PERIOD)
    edges[3][inside] += 4e-12
    edges[3][1] += 20e-12
    errors = spacing_errors(edges, 0.0, 8 * PERIOD, PERIOD)
    assert errors[3] == pytest.approx(-4e-12 / 8, abs=1e-16)
    assert errors[2] == pytest.approx(4e-12 / 8, abs=1e-16)


def test_one_edge_more_at_the_window_end_is_allowed():
    errors = spacing_errors(trains(start=0.0), 1e-15, 8 * PERIOD, PERIOD)
    assert np.max(np.abs(errors)) < 1e-15


def test_swapped_outputs_fail():
    edges = trains()
    edges[3], edges[4] = edges[4], edges[3]
    with pytest.raises(measure.MeasureError):
        spacing_errors(edges, 0.0, 8 * PERIOD, PERIOD)


def test_worst_pair_in_both_orders():
    first = np.zeros(16)
    first[2], first[9] = 1.2e-12, -1.7e-12
    second = np.zeros(16)
    second[2], second[9] = -1.7e-12, 1.2e-12
    assert worst_pair(first) == (9, pytest.approx(1.7e-12))
    assert worst_pair(second) == (2, pytest.approx(1.7e-12))


def test_worst_seed_in_both_orders():
    assert measure.worst([1.2e-12, 1.7e-12]) == pytest.approx(1.7e-12)
    assert measure.worst([1.7e-12, 1.2e-12]) == pytest.approx(1.7e-12)


def test_missing_output_fails():
    with pytest.raises(measure.MeasureError):
        spacing_errors(trains()[:15], 0.0, 8 * PERIOD, PERIOD)


def test_missing_edge_fails():
    edges = trains()
    edges[7] = np.delete(edges[7], 6)
    with pytest.raises(measure.MeasureError):
        spacing_errors(edges, 0.0, 8 * PERIOD, PERIOD)


@pytest.mark.parametrize("damage", ["nan", "reversed", "empty"])
def test_garbled_edges_fail(damage):
    edges = trains()
    if damage == "nan":
        edges[4] = edges[4].copy()
        edges[4][10] = np.nan
    elif damage == "reversed":
        edges[4] = edges[4][::-1]
    else:
        edges[4] = np.array([])
    with pytest.raises(measure.MeasureError):
        spacing_errors(edges, 0.0, 8 * PERIOD, PERIOD)


def test_worst_pair_rejects_a_short_or_bad_list():
    with pytest.raises(measure.MeasureError):
        worst_pair(np.zeros(15))
    bad = np.zeros(16)
    bad[3] = np.nan
    with pytest.raises(measure.MeasureError):
        worst_pair(bad)


# DECK PLUMBING
CELLS = """
.subckt inv a y vdd vss nfin=2
Nn y a vss vss nmos_lvt nfin={nfin} l=21n
Np y a vdd vdd pmos_lvt nfin={nfin} l=21n
.ends
.subckt block clk d q vdd vss
Xa clk qb vdd vss inv nfin=3
Nc q clk x vss nmos_lvt nfin=5 l=21n
+ asej=1
Np2 q d vdd vdd pmos_lvt nfin=2 l=21n $ data only
Cw clk vss {cwire}
.ends
.subckt pass a b vss
Ns a vss b vss nmos_lvt nfin=2 l=21n
.ends
"""


def test_gate_load_walks_the_hierarchy():
    from lockstate import gate_load, parse_subckts
    nfins, pfins, capacitance = gate_load(parse_subckts(CELLS), "block", "clk")
    assert (nfins, pfins) == (8, 3)
    assert capacitance == pytest.approx(0.15e-15)


def test_gate_load_refuses_a_channel():
    from benchlib import BenchError
    from lockstate import gate_load, parse_subckts
    with pytest.raises(BenchError):
        gate_load(parse_subckts(CELLS), "pass", "a")


def test_mismatch_draws_repeat_and_differ():
    from lockstate import offset
    assert offset(3, "xip.xring.nn") == offset(3, "xip.xring.nn")
    assert offset(3, "xip.xring.nn") != offset(4, "xip.xring.nn")
    assert offset(3, "xip.xring.nn") != offset(3, "xip.xring.np")
    draws = np.array([offset(1, f"xip.x{index}.nn") for index in range(2000)])
    assert abs(draws.mean()) < 0.1 and draws.std() == pytest.approx(1.0, abs=0.06)


def test_every_instance_gets_its_own_offset_scaled_by_fins():
    from lockstate import with_mismatch, offset, parse_subckts
    cells = parse_subckts(CELLS + ".subckt top a b vdd vss\nX1 a b vdd vss inv nfin=8\nX2 b a vdd vss inv\n.ends\n")
    name, text = with_mismatch(cells, "top", 7)
    lines = [line for line in text.splitlines() if line.startswith("Nn ")]
    assert len(lines) == 2
    assert f"delvtrand={{0.015*({offset(7, 'xip.x1.nn'):.6f})/sqrt((nfin)/2)}}" in lines[0] + lines[1]
    assert f"delvtrand={{0.015*({offset(7, 'xip.x2.nn'):.6f})/sqrt((nfin)/2)}}" in lines[0] + lines[1]
    assert text.count(".subckt inv__") == 2 and name.startswith("top__")


def test_unclosed_subcircuit_fails():
    from benchlib import BenchError
    from lockstate import parse_subckts
    with pytest.raises(BenchError):
        parse_subckts(".subckt inv a y\nNn y a 0 0 nmos_lvt nfin=2\n")


# SEED TRIM
def test_code_on_line_lands_on_the_goal_from_either_side():
    from spacing import code_on_line
    slope = 1e6  # Hz a code
    goal = 4.0e9
    below = (246, goal - 46 * slope)
    above = (300, goal + 8 * slope)
    assert code_on_line(below, above, goal) == (292, pytest.approx(goal))
    assert code_on_line(above, below, goal) == (292, pytest.approx(goal))


def test_code_on_line_uses_the_seed_slope_not_a_nominal_one():
    from spacing import code_on_line
    # 0.0117 % a code, under half the nominal slope: a nominal secant step from 246 would stop near 209
    code, frequency = code_on_line((246, 4.0e9 * 1.0096), (117, 4.0e9 * 0.9945), 4.0e9)
    assert code == 164
    assert frequency == pytest.approx(4.0e9, rel=2e-5)


def test_code_on_line_stays_inside_the_trim_range():
    from spacing import code_on_line
    assert code_on_line((500, 3.9e9), (510, 3.901e9), 4.0e9)[0] == 511
    assert code_on_line((10, 4.1e9), (20, 4.101e9), 4.0e9)[0] == 0


@pytest.mark.parametrize("points", [((246, 4.0e9), (246, 4.1e9)), ((246, 4.01e9), (300, 4.0e9)),
                                    ((246, np.nan), (300, 4.0e9)), ((246, 4.0e9), (300, 4.0e9))])
def test_code_on_line_refuses_a_bad_pair(points):
    from spacing import code_on_line
    with pytest.raises(measure.MeasureError):
        code_on_line(*points, 4.0e9)


# NETLIST INCLUDES
def test_included_cells_are_read(tmp_path):
    from lockstate import netlist_text, parse_subckts
    (tmp_path / "blocks").mkdir()
    (tmp_path / "blocks" / "inner.sp").write_text(".subckt inner a vss\nNn a a vss vss nmos_lvt nfin=2 l=21n\n.ends\n")
    (tmp_path / "cells.sp").write_text('* cells\n.include "blocks/inner.sp"\n.subckt outer a vss\nX1 a vss inner\n.ends\n')
    assert set(parse_subckts(netlist_text(tmp_path / "cells.sp"))) == {"inner", "outer"}


def test_a_missing_include_fails(tmp_path):
    from benchlib import BenchError
    from lockstate import netlist_text
    (tmp_path / "cells.sp").write_text(".include /nowhere/nokit.sp\n")
    with pytest.raises(BenchError):
        netlist_text(tmp_path / "cells.sp")


# BAND OF A SEED
GOAL = 4.0e9


def test_no_band_move_while_the_trim_reaches():
    from spacing import next_band
    assert next_band(5, 300, GOAL * 1.02, GOAL) is None
    assert next_band(5, 0, GOAL * 1.0005, GOAL) is None
    assert next_band(5, 511, GOAL * 0.9995, GOAL) is None


def test_a_fast_ring_at_code_0_moves_to_a_slower_band_and_back():
    from spacing import next_band
    assert next_band(5, 0, GOAL * 1.023, GOAL) == 6
    assert next_band(5, 511, GOAL * 0.977, GOAL) == 4


def test_no_band_beyond_the_ends():
    from spacing import next_band
    assert next_band(31, 0, GOAL * 1.02, GOAL) is None
    assert next_band(0, 511, GOAL * 0.98, GOAL) is None


@pytest.mark.parametrize("code, estimate", [(0, GOAL * 0.98), (511, GOAL * 1.02), (0, np.nan)])
def test_band_move_refuses_a_code_at_the_wrong_end_or_a_bad_estimate(code, estimate):
    from spacing import next_band
    with pytest.raises(measure.MeasureError):
        next_band(5, code, estimate, GOAL)


def fake_ring(monkeypatch, offset, per_code, band_step=0.042):
    """Free-running frequency of a made-up seed: linear in the code, band_step slower a band."""
    import lockstate
    runs = []

    def free_frequency(design, name, band, code, start=None, seed=None, periods=3):
        runs.append((band, code))
        return GOAL * (1 + offset - band_step * (band - 5) + per_code * (code - 319))

    monkeypatch.setattr(lockstate, "free_frequency", free_frequency)
    monkeypatch.setattr(lockstate, "target_period", lambda: 1 / GOAL)
    return runs


def test_seed_trim_stays_in_band_on_its_own_slope(monkeypatch):
    from spacing import seed_trim
    runs = fake_ring(monkeypatch, 0.024, 0.000117)
    band, code, frequency, measured = seed_trim(None, 3, 5, 319, 0.00026 * GOAL, None)
    assert (band, code) == (5, 114)
    assert frequency == pytest.approx(GOAL, rel=1e-4)
    assert runs == [(5, 319), (5, 227)]


def test_seed_trim_moves_a_fast_seed_to_the_slower_band(monkeypatch):
    from spacing import seed_trim
    runs = fake_ring(monkeypatch, 0.043, 0.00006)
    band, code, frequency, _ = seed_trim(None, 6, 5, 319, 0.00026 * GOAL, None)
    assert band == 6
    assert abs(frequency / GOAL - 1) < 0.0001
    assert runs[:2] == [(5, 319), (5, 154)] and runs[2] == (6, 319)


def test_seed_trim_fails_where_no_band_reaches(monkeypatch):
    from benchlib import BenchError
    from spacing import seed_trim
    fake_ring(monkeypatch, 0.3, 0.00006)
    with pytest.raises(BenchError):
        seed_trim(None, 6, 5, 319, 0.00026 * GOAL, None)
