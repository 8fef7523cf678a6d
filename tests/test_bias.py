import os
import re
import shutil
import subprocess

import numpy as np
import pytest

from benchlib import BenchError
from bias import (BITS, CODES, changed_bit, dac_figures, deck, first_guess, gray_order, loaded_stages, node_change,
                  read_transfer, routes, solver_steps, step_extremes, steps_lsb, transfer)
import bias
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
    assert abs(results["dnl_lsb"]) < 1e-9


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


def test_every_bit_flips_in_alternate_directions_in_gray_order():
    order = gray_order()
    last = {}
    for previous, code in zip(order, order[1:]):
        bit = changed_bit(previous, code)
        rising = bool(code >> bit & 1)
        assert last.get(bit, not rising) != rising
        last[bit] = rising
    assert sorted(last) == list(range(BITS))


@pytest.mark.parametrize("codes", [(0b1010, 0b1000), (0b1000, 0b1010)])
def test_changed_bit_in_either_direction(codes):
    assert changed_bit(*codes) == 1


@pytest.mark.parametrize("codes", [(5, 5), (0, 3), (4, 2)])
def test_codes_that_do_not_differ_in_one_bit_fail(codes):
    with pytest.raises(BenchError):
        changed_bit(*codes)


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


# SOLVER ROUTE
def test_node_change_is_after_minus_before():
    change = node_change({"a": 0.3, "b": 0.5, "gone": 1.0}, {"a": 0.5, "b": 0.2, "new": 2.0})
    assert change == pytest.approx({"a": 0.2, "b": -0.3})


def test_first_guess_takes_the_last_change_back():
    guess = first_guess({"a": 1.0, "b": 0.5, "c": 0.7}, {"a": 0.2, "b": -0.1})
    assert guess == pytest.approx({"a": 0.8, "b": 0.6, "c": 0.7})


def test_a_bit_that_flips_back_returns_its_nodes():
    off, on = {"unit": 0.25, "out": 0.30}, {"unit": 0.31, "out": 0.31}
    change = node_change(off, on)
    later = {"unit": 0.51, "out": 0.51}
    assert first_guess(later, change) == pytest.approx({"unit": 0.45, "out": 0.50})


@pytest.mark.parametrize("previous, change", [(None, {"a": 0.1}), ({"a": 0.1}, None), (None, None)])
def test_no_guess_without_a_solution_or_a_change(previous, change):
    assert first_guess(previous, change) is None


def test_routes_try_the_guess_before_scratch():
    assert [route for route, _, _ in routes({"a": 0.1})] == ["guess", "scratch"]
    assert routes({"a": 0.1})[0][1] == {"a": 0.1}
    assert [(route, start) for route, start, _ in routes(None)] == [("scratch", None)]


@pytest.mark.parametrize("log, steps", [
    ("Circuit: bias\nDoing analysis at TEMP = 25\n", "Newton"),
    ("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n", "gmin stepping"),
    ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
     "Note: True gmin stepping completed\n", "gmin stepping"),
    ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: Starting source stepping\n"
     "Note: Source stepping completed\n", "source stepping"),
])
def test_solver_steps_name_the_last_stage(log, steps):
    assert solver_steps(log) == steps


@pytest.mark.parametrize("log", [
    "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: Transient op started\n"
    "Note: Transient op finished successfully\n",
    "Note: Starting dynamic gmin stepping\n",
])
def test_transient_or_unfinished_operating_point_fails(log):
    with pytest.raises(BenchError):
        solver_steps(log)


# DECK
class Bench:
    def preamble(self, title):
        return f"* {title}\n"


def test_deck_sets_the_bits_of_its_code():
    text = deck(Bench(), "bias", "", "", 5, "point.txt", "nodes.txt")
    levels = {line.split()[0]: line.split()[3] for line in text.splitlines() if line.startswith("Vtrim")}
    assert levels["Vtrim0"] == "{1*vdd}" and levels["Vtrim2"] == "{1*vdd}"
    assert all(levels[f"Vtrim{index}"] == "{0*vdd}" for index in (1, 3, 4, 5, 6, 7, 8))
    assert "Vcode code 0 5" in text.splitlines()
    assert ".nodeset" not in text


def test_deck_sets_no_node_that_a_source_holds():
    guess = {"vdd": 0.7, "trim3": 0.7, "code": 5.0, "xbias.xn3": 0.41, "vtn": 0.45}
    text = deck(Bench(), "bias", "", "", 5, "point.txt", "nodes.txt", guess, "reltol=1e-6")
    nodesets = [line for line in text.splitlines() if line.startswith(".nodeset")]
    assert nodesets == [".nodeset v(vtn)=4.500000000e-01", ".nodeset v(xbias.xn3)=4.100000000e-01"]
    assert ".options reltol=1e-6" in text.splitlines()


# FALL-BACK
class Folder:
    def __init__(self, path):
        self.folder = path


def fake_ngspice(fails):
    """ngspice stand-in that fails the routes whose options are in fails and otherwise writes one point."""
    def run(text, folder, name):
        (folder / f"{name}.log").write_text("log")
        if any(f".options {options}" in text for options in fails):
            raise BenchError("no convergence")
        (folder / f"{name}_point.txt").write_text(" 0.7 3 0.7 0.40 0.7 0.30\n")
        (folder / f"{name}_nodes.txt").write_text(".ic v(vtn) = 0.40\n.ic v(vtp) = 0.30\n")
        return "point run done\n"
    return run


def point_deck(code, table, snapshot, guess, options):
    return f".options {options}\n"


def test_a_failed_guess_falls_back_to_scratch(tmp_path, monkeypatch):
    monkeypatch.setattr(bias, "run_ngspice", fake_ngspice([bias.GUESSED]))
    row, nodes, route = bias.solve_code(Folder(tmp_path), "seed1", point_deck, 3, {"vtn": 0.4})
    assert row == pytest.approx([3, 0.40, 0.30])
    assert nodes == {"vtn": 0.40, "vtp": 0.30}
    assert route == "Newton from scratch"
    assert (tmp_path / "seed1_code3_guess.log").is_file()


def test_the_guess_is_taken_when_it_converges(tmp_path, monkeypatch):
    monkeypatch.setattr(bias, "run_ngspice", fake_ngspice([]))
    _, _, route = bias.solve_code(Folder(tmp_path), "seed1", point_deck, 3, {"vtn": 0.4})
    assert route == "Newton from the guess"


def test_a_code_that_no_route_solves_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bias, "run_ngspice", fake_ngspice([bias.GUESSED, bias.SCRATCH]))
    with pytest.raises(BenchError, match="code 3"):
        bias.solve_code(Folder(tmp_path), "seed1", point_deck, 3, {"vtn": 0.4})


# SOLVES COUNTED FOR THE COST
def counting_ngspice(fails):
    """ngspice stand-in that writes the code's own row, a gate drive of 1 mV a code, and fails the routes
    whose options are in fails."""
    def run(text, folder, name):
        if any(f".options {options}" in text for options in fails):
            raise BenchError("no convergence")
        code = int(text.split("code ")[1])
        (folder / f"{name}_point.txt").write_text(f" 0 {code} 0 {0.3 + 0.001 * code} 0 0.3\n")
        (folder / f"{name}_nodes.txt").write_text(f".ic v(vtn) = {0.3 + 0.001 * code}\n.ic v(vtp) = 0.3\n")
        return "point run done\n"
    return run


@pytest.mark.parametrize("fails,solves", [([], CODES), ([bias.GUESSED], 2 * CODES - 1 - BITS)])
def test_every_route_tried_counts_as_a_solve(tmp_path, monkeypatch, fails, solves):
    # code 0 and the first flip of each of the 9 bits have no guess and go to scratch alone
    fake = counting_ngspice(fails)
    monkeypatch.setattr(bias.Session, "run", lambda session, text, folder, name: fake(text, folder, name))
    monkeypatch.setattr(bias, "deck", lambda corner, subckt, text, load, code, table, snapshot, guess, options:
                        f".options {options}\ncode {code}")
    values, used, count = bias.one_run(Folder(tmp_path), {}, "", None)
    assert count == solves
    assert values == pytest.approx(0.001 * np.arange(CODES))
    assert sum(used.values()) == CODES


# STEPS AT THE ENDS OF THE CODE RANGE
def ramp_with_end_steps(first, last):
    """A ramp whose first step (into code 1) and last step (into code 511) are the given sizes in LSB of
    the ramp's own mean step."""
    steps = np.ones(CODES - 1)
    steps[0], steps[-1] = first, last
    steps[1:-1] = (CODES - 1 - first - last) / (CODES - 3)
    return 0.1 + LSB * np.concatenate([[0.0], np.cumsum(steps)])


@pytest.mark.parametrize("first, last", [(1.6, 0.3), (0.3, 1.6)])
def test_step_extremes_name_the_code_each_step_enters(first, last):
    largest, largest_code, smallest, smallest_code = step_extremes(ramp_with_end_steps(first, last))
    assert largest == pytest.approx(1.6, rel=1e-9) and smallest == pytest.approx(0.3, rel=1e-9)
    assert (largest_code, smallest_code) == ((1, CODES - 1) if first > last else (CODES - 1, 1))


@pytest.mark.parametrize("first, last", [(1.6, 0.3), (0.3, 1.6)])
def test_figures_take_the_end_steps_of_the_nominal_run(first, last):
    results = dac_figures(ramp_with_end_steps(first, last), seeds_of(ramp()))
    assert results["dnl_lsb"] == pytest.approx(0.6, rel=1e-9)
    assert results["step_min_lsb"] == pytest.approx(0.3, rel=1e-9)
    assert results["dnl_worst_lsb"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_figures_take_the_end_steps_of_the_last_seed(order):
    runs = [ramp_with_end_steps(1.2, 0.9), ramp_with_end_steps(0.4, 1.7)]
    results = dac_figures(ramp(), seeds_of(ramp(), *(runs[index] for index in order)))
    assert results["dnl_worst_lsb"] == pytest.approx(0.7, rel=1e-9)
    assert results["step_min_lsb"] == pytest.approx(0.4, rel=1e-9)
    assert abs(results["dnl_lsb"]) < 1e-9


@pytest.mark.parametrize("values", [ramp()[:-1], np.append(ramp()[:-1], np.inf)])
def test_extremes_of_a_short_or_garbled_run_fail(values):
    with pytest.raises(BenchError):
        step_extremes(values)


@pytest.mark.parametrize("values", [ramp()[:-1], np.append(ramp()[:-1], np.nan)])
def test_figures_of_a_short_or_garbled_seed_fail(values):
    with pytest.raises(BenchError):
        dac_figures(ramp(), seeds_of(ramp(), values))


# PLANTED FAULT
FAULT = bias.ROOT / "tests" / "faults" / "bias_vtp_bit1_unit.patch"


def unit_fins(text):
    """Fins of every DAC unit by name, from a bias netlist."""
    return {line.split()[0]: int(re.search(r"\bnfin=(\d+)", line).group(1)) for line in text.splitlines()
            if re.match(r"N[np]_unit\d\s", line)}


def test_the_design_has_binary_units():
    fins = unit_fins((bias.ROOT / "circuits" / "bias.sp").read_text())
    assert fins == {f"N{side}_unit{bit}": 2 ** bit for side in "np" for bit in range(BITS)}


def test_bias_fault_says_it_is_deliberate():
    assert FAULT.read_text().splitlines()[0].lower().startswith("deliberate test bug")


def test_bias_fault_draws_the_vtp_bit1_unit_at_4_fins(tmp_path):
    assert shutil.which("patch"), "patch is not installed"
    shutil.copytree(bias.ROOT / "circuits", tmp_path / "circuits")
    done = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    touched = [line[6:] for line in FAULT.read_text().splitlines() if line.startswith("+++ b/")]
    assert touched == ["circuits/bias.sp"]
    fins = unit_fins((tmp_path / "circuits" / "bias.sp").read_text())
    expected = {f"N{side}_unit{bit}": 2 ** bit for side in "np" for bit in range(BITS)}
    expected["Np_unit1"] = 4
    assert fins == expected


# NGSPICE SESSION
FAKE_SESSION = """#!/usr/bin/env python3
import sys
for line in sys.stdin:
    words = line.split()
    if not words:
        continue
    print("ngspice 1 -> " + line.strip(), flush=True)
    if words[0] == "quit":
        break
    if words[0] == "source":
        text = open(words[1]).read()
        if "crash" in text:
            sys.exit(3)
        for output in text.splitlines():
            if output.startswith("say "):
                print(output[4:], flush=True)
    elif words[0] == "echo":
        print(" ".join(words[1:]), flush=True)
"""


@pytest.fixture
def fake_session(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(FAKE_SESSION)
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("SUMILO_SLOTS", str(tmp_path / "slots"))
    folder = tmp_path / "run"
    folder.mkdir()
    return folder


def test_session_returns_each_solves_own_output(fake_session):
    with bias.Session(fake_session) as session:
        first = session.run("say point run done\nsay first\n", fake_session, "seed1")
        second = session.run("say point run done\nsay second\n", fake_session, "seed1")
        assert session.process is not None
    assert session.process is None
    assert "first" in first and "second" not in first
    assert "second" in second and "first" not in second
    assert "second" in (fake_session / "seed1.log").read_text()
    assert (fake_session / "seed1.sp").read_text().startswith("say point run done")


def test_session_fails_a_fatal_solve_and_goes_on(fake_session):
    with bias.Session(fake_session) as session:
        with pytest.raises(BenchError, match="singular matrix"):
            session.run("say Warning: singular matrix: check node x\n", fake_session, "nominal")
        assert "point run done" in session.run("say point run done\n", fake_session, "nominal")


def test_session_that_ends_fails_the_solve_and_restarts(fake_session):
    with bias.Session(fake_session) as session:
        with pytest.raises(BenchError, match="ended"):
            session.run("say half\ncrash\n", fake_session, "nominal")
        assert session.process is None and session.slot is None
        assert "point run done" in session.run("say point run done\n", fake_session, "nominal")


def test_a_code_whose_session_ends_falls_back_to_scratch(fake_session):
    def run_deck(code, table, snapshot, guess, options):
        if options == bias.GUESSED:
            return "crash\n"
        (fake_session / table).write_text(" 0.7 3 0.7 0.40 0.7 0.30\n")
        (fake_session / snapshot).write_text(".ic v(vtn) = 0.40\n.ic v(vtp) = 0.30\n")
        return "say point run done\n"

    with bias.Session(fake_session) as session:
        row, _, route = bias.solve_code(Folder(fake_session), "seed2", run_deck, 3, {"vtn": 0.4}, session.run)
    assert row == pytest.approx([3, 0.40, 0.30])
    assert route == "Newton from scratch"
    assert (fake_session / "seed2_code3_guess.log").is_file()


def test_session_starts_a_fresh_process_after_its_solves(fake_session, monkeypatch):
    monkeypatch.setattr(bias, "SESSION_SOLVES", 2)
    with bias.Session(fake_session) as session:
        processes = []
        for _ in range(5):
            session.run("say point run done\n", fake_session, "nominal")
            processes.append(session.process.pid)
    assert len(set(processes)) == 3
    assert processes[0] == processes[1] != processes[2] == processes[3] != processes[4]
