import math
import re
from types import SimpleNamespace

import numpy as np
import pytest

import window
from benchlib import BenchError


# WINDOW WIDTHS
def test_widths_known_answer():
    early, late = window.window_widths(51.0e-12, 43.5e-12, 59.25e-12)
    assert early == pytest.approx(7.5e-12, abs=1e-18)
    assert late == pytest.approx(8.25e-12, abs=1e-18)


def test_widths_keep_their_sides():
    early, late = window.window_widths(50e-12, 41e-12, 53e-12)
    assert (early, late) == (pytest.approx(9e-12, abs=1e-18), pytest.approx(3e-12, abs=1e-18))
    early, late = window.window_widths(50e-12, 47e-12, 59e-12)
    assert (early, late) == (pytest.approx(3e-12, abs=1e-18), pytest.approx(9e-12, abs=1e-18))


def test_swapped_flops_fail():
    with pytest.raises(BenchError):
        window.window_widths(51e-12, 59e-12, 43e-12)


def test_one_flop_on_the_wrong_side_fails():
    with pytest.raises(BenchError):
        window.window_widths(51e-12, 52e-12, 59e-12)
    with pytest.raises(BenchError):
        window.window_widths(51e-12, 43e-12, 50e-12)


@pytest.mark.parametrize("values", [(None, 43e-12, 59e-12), (51e-12, math.nan, 59e-12), (51e-12, 43e-12, math.inf),
                                    ("51e-12", 43e-12, 59e-12)])
def test_garbled_balance_fails(values):
    with pytest.raises(BenchError):
        window.window_widths(*values)


# SAMPLED BIT
def test_sampled_levels():
    assert window.sampled(np.array([0.0, 0.69]), 0.7)
    assert not window.sampled(np.array([0.7, 0.01]), 0.7)


@pytest.mark.parametrize("level", [0.35, 0.2, math.nan])
def test_unresolved_output_fails(level):
    with pytest.raises(BenchError):
        window.sampled(np.array([0.0, level]), 0.7)


# BISECTION
def fake_flop(monkeypatch, tmp_path, turnover):
    """A flop that samples high exactly when d0's skew lies below turnover."""
    runs = []

    def run(deck, folder, name):
        skew = float(re.search(r"Vd0 d0src 0 PWL\(0 0 (\S+) 0", deck).group(1)) - window.FALLING
        runs.append(skew)
        level = 0.7 if skew < turnover else 0.0
        np.savetxt(tmp_path / "balance.txt", [[0.0, 0.0], [1.6e-9, level]])
        return "point balance done\n"

    monkeypatch.setattr(window, "run_ngspice", run)
    return SimpleNamespace(vdd=0.7, folder=tmp_path, name="tt", preamble=lambda title: f"* {title}"), runs


def test_bisection_finds_a_known_turnover(monkeypatch, tmp_path):
    corner, runs = fake_flop(monkeypatch, tmp_path, 37.3e-12)
    found = window.balance(corner, "late", 8)
    assert found == pytest.approx(37.3e-12, abs=0.05e-12)
    assert len(runs) == window.STEPS


def test_bisection_outside_the_search_fails(monkeypatch, tmp_path):
    corner, _ = fake_flop(monkeypatch, tmp_path, 400e-12)
    with pytest.raises(BenchError):
        window.balance(corner, "sample", 8)


def test_unknown_flop_fails(monkeypatch, tmp_path):
    corner, runs = fake_flop(monkeypatch, tmp_path, 37e-12)
    with pytest.raises(BenchError):
        window.balance(corner, "middle", 8)
    assert runs == []


def test_deck_reads_the_chosen_flop_and_code(tmp_path):
    corner = SimpleNamespace(vdd=0.7, folder=tmp_path, name="tt", preamble=lambda title: f"* {title}")
    deck = window.balance_deck(corner, 6, 10e-12, "qe")
    assert "wrdata balance.txt v(qe)" in deck
    assert "Vdly0 dly0 0 0\n" in deck and "Vdly1 dly1 0 0.7" in deck and "Vdly2 dly2 0 0.7" in deck
    assert "Vdly3 dly3 0 0\n" in deck
    assert " q0 q1 q2 q3 q4 qe ql vdd 0 sampler" in deck


# SEARCH STEPS
def test_an_edge_sampled_high_moves_the_search_later():
    assert window.narrowed(-150e-12, 350e-12, 100e-12, True) == (100e-12, 350e-12)
    assert window.narrowed(-150e-12, 350e-12, 100e-12, False) == (-150e-12, 100e-12)


@pytest.mark.parametrize("turn", [-148e-12, -120e-12, 0.0, 12.34e-12, 348e-12])
def test_bisection_finds_turnovers_across_the_search(monkeypatch, tmp_path, turn):
    corner, _ = fake_flop(monkeypatch, tmp_path, turn)
    assert window.balance(corner, "sample", 8) == pytest.approx(turn, abs=0.05e-12)


def test_bisection_below_the_search_fails(monkeypatch, tmp_path):
    corner, _ = fake_flop(monkeypatch, tmp_path, -200e-12)
    with pytest.raises(BenchError):
        window.balance(corner, "early", 8)


def test_a_flop_that_samples_the_other_way_fails(monkeypatch, tmp_path):
    corner, runs = fake_flop(monkeypatch, tmp_path, 37.3e-12)
    inverted = window.run_ngspice

    def run(deck, folder, name):
        text = inverted(deck, folder, name)
        times, level = np.loadtxt(tmp_path / "balance.txt").T
        np.savetxt(tmp_path / "balance.txt", np.column_stack([times, 0.7 - level]))
        return text

    monkeypatch.setattr(window, "run_ngspice", run)
    with pytest.raises(BenchError):
        window.balance(corner, "sample", 8)


@pytest.mark.parametrize("low, high", [(-150e-12, -149.99e-12), (349.99e-12, 350e-12)])
def test_an_interval_at_a_search_end_fails(low, high):
    with pytest.raises(BenchError):
        window.turnover(low, high)


def test_turnover_is_the_middle_of_the_interval():
    assert window.turnover(40e-12, 40.03e-12) == pytest.approx(40.015e-12, rel=1e-12, abs=0)
