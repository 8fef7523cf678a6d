import numpy as np
import pytest

from benchlib import BenchError
from bias import BITS, CODES, dac_figures, gray_order, loaded_stages, read_transfer, steps_lsb, transfer
import lockstate

LSB = 1e-3


def ramp(offset=0.1):
    return offset + LSB * np.arange(CODES)


def with_step(code, size_lsb):
    """A ramp whose step into code is size_lsb LSB; the next step takes up the rest, so the span holds."""
    values = ramp()
    values[code] += (size_lsb - 1) * LSB
    return values


def seeds_of(*runs):
    return {seed: values for seed, values in enumerate(runs, start=1)}


# FIGURES
def test_straight_ramp_reads_zero_dnl_and_unit_steps():
    results = dac_figures(ramp(), seeds_of(ramp(), ramp(0.2)))
    assert abs(results["dnl_lsb"]) < 1e-9
    assert abs(results["dnl_worst_lsb"]) < 1e-9
    assert results["step_min_lsb"] == pytest.approx(1.0)


def test_steps_are_over_the_runs_own_mean_step():
    steps = steps_lsb(2 * ramp())
    assert np.allclose(steps, 1.0)


def test_a_double_step_reads_one_lsb_of_dnl():
    values = with_step(256, 2.0)
    steps = steps_lsb(values)
    assert steps[255] == pytest.approx(2.0, abs=0.01)
    results = dac_figures(values, seeds_of(ramp()))
    assert results["dnl_lsb"] == pytest.approx(1.0, abs=0.01)
    assert results["dnl_worst_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_a_falling_step_makes_step_min_negative():
    results = dac_figures(ramp(), seeds_of(ramp(), with_step(64, -0.5)))
    assert results["step_min_lsb"] == pytest.approx(-0.5, abs=0.01)
    assert results["dnl_lsb"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_seed_is_taken_in_either_order(order):
    runs = [with_step(32, 1.3), with_step(128, 1.8)]
    results = dac_figures(ramp(), seeds_of(*(runs[index] for index in order)))
    assert results["dnl_worst_lsb"] == pytest.approx(0.8, abs=0.01)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_smallest_step_is_taken_in_either_order(order):
    runs = [with_step(32, 0.6), with_step(128, 0.2)]
    results = dac_figures(ramp(), seeds_of(*(runs[index] for index in order)))
    assert results["step_min_lsb"] == pytest.approx(0.2, abs=0.01)


def test_nominal_step_counts_in_step_min():
    results = dac_figures(with_step(300, 0.1), seeds_of(ramp()))
    assert results["step_min_lsb"] == pytest.approx(0.1, abs=0.01)


def test_missing_seed_fails():
    with pytest.raises(BenchError):
        dac_figures(ramp(), {1: ramp(), 2: None})


def test_no_seed_fails():
    with pytest.raises(BenchError):
        dac_figures(ramp(), {})


@pytest.mark.parametrize("values", [ramp()[:-1], np.append(ramp()[:-1], np.nan), ramp()[::-1],
                                    ["x"] * CODES])
def test_garbled_transfer_fails(values):
    with pytest.raises(BenchError):
        transfer(values, "run")


# CODE TABLE
def test_table_columns_give_the_gate_drive():
    codes = np.arange(CODES, dtype=float)
    drive = read_transfer(codes, 0.3 + 0.001 * codes, 0.5 - 0.001 * codes, "run")
    assert drive[0] == pytest.approx(-0.2)
    assert drive[-1] == pytest.approx(-0.2 + 0.002 * (CODES - 1))


def test_table_in_gray_order_is_put_back_in_code_order():
    codes = np.array(gray_order(), dtype=float)
    drive = read_transfer(codes, 0.001 * codes, np.zeros(CODES), "run")
    assert np.allclose(drive, 0.001 * np.arange(CODES))


def test_gray_order_holds_every_code_and_flips_one_bit_a_step():
    order = gray_order()
    assert sorted(order) == list(range(CODES))
    assert order[0] == 0
    flips = [bin(first ^ second).count("1") for first, second in zip(order, order[1:])]
    assert flips == [1] * (CODES - 1)
    assert max(order).bit_length() == BITS


@pytest.mark.parametrize("codes", [np.arange(CODES - 1), np.append(np.arange(CODES - 1), 0),
                                   np.arange(CODES) + 0.5])
def test_a_table_that_missed_codes_fails(codes):
    with pytest.raises(BenchError):
        read_transfer(codes, np.zeros(len(codes)), np.zeros(len(codes)), "run")


# LOAD
def test_loaded_stages_counts_the_ring_and_the_replica():
    text = "\n".join([".subckt ring a b", "Xs0 a b ring_stage", "Xs1 b a ring_stage", ".ends",
                      ".subckt injector_replica a b", "Xs1 a b ring_stage", "Nx a b 0 0 nmos_lvt nfin=1", ".ends"])
    assert loaded_stages(lockstate.parse_subckts(text)) == 3


def test_loaded_stages_without_the_replica_fails():
    text = "\n".join([".subckt ring a b", "Xs0 a b ring_stage", ".ends"])
    with pytest.raises(BenchError):
        loaded_stages(lockstate.parse_subckts(text))
