import importlib.util
import math
import os
import stat
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("injection", ROOT / "benches" / "lib" / "injection.py")
injection = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(injection)
MeasureError = injection.MeasureError

PERIOD = 250e-12


def ring_edges(shift_ui=0.0, cycles=6, start=100e-12):
    """Rising and falling crossings of all sixteen nodes, ph[k] rising at k/16 of the period."""
    edges = {}
    for index, node in enumerate(injection.PHASE_NODES):
        rise = start + (index / 16 - shift_ui) * PERIOD + PERIOD * np.arange(cycles)
        edges[(node, "rise")] = rise
        edges[(node, "fall")] = rise + PERIOD / 2
    return edges


def one_each(edges, after):
    return {key: float(times[times >= after][0]) for key, times in edges.items()}


# PERIOD

def test_period_of_regular_edges():
    edges = 40e-12 + PERIOD * np.arange(5)
    assert injection.period_from_edges(edges) == pytest.approx(PERIOD, rel=1e-9, abs=0)


def test_period_of_both_edge_directions_is_half():
    natural = ring_edges()
    merged = np.sort(np.concatenate([natural[("n0", "rise")], natural[("n0", "fall")]]))
    assert injection.period_from_edges(merged) == pytest.approx(PERIOD / 2, rel=1e-9, abs=0)


@pytest.mark.parametrize("edges", [[], [1e-10, 2e-10], [1e-10, float("nan"), 3e-10],
                                   [3e-10, 2e-10, 1e-10], [0, 1e-10, 2e-10, 4e-10]])
def test_period_rejects_bad_edges(edges):
    with pytest.raises(MeasureError):
        injection.period_from_edges(edges)


# PHASE SHIFT

@pytest.mark.parametrize("shift", [0.06, -0.045, 0.0])
def test_shift_of_advanced_ring(shift):
    natural = ring_edges()
    injected = one_each(ring_edges(shift), 700e-12)
    value, spread = injection.phase_shift_ui(natural, injected, PERIOD)
    assert value == pytest.approx(shift, abs=1e-9)
    assert spread == pytest.approx(0.0, abs=1e-9)


def test_shift_does_not_depend_on_which_cycle_is_measured():
    natural = ring_edges()
    early = one_each(ring_edges(0.05), 500e-12)
    late = {key: time + PERIOD for key, time in early.items()}
    assert injection.phase_shift_ui(natural, early, PERIOD)[0] == pytest.approx(0.05, abs=1e-9)
    assert injection.phase_shift_ui(natural, late, PERIOD)[0] == pytest.approx(0.05, abs=1e-9)


def test_shift_against_swapped_edge_direction_is_half_a_period_off():
    natural = ring_edges()
    injected = one_each(ring_edges(0.05), 700e-12)
    swapped = {(node, "fall" if direction == "rise" else "rise"): time
               for (node, direction), time in injected.items()}
    value, _ = injection.phase_shift_ui(natural, swapped, PERIOD)
    assert abs(value) == pytest.approx(0.45, abs=1e-9)


def test_shift_spread_shows_unsettled_nodes():
    natural = ring_edges()
    injected = one_each(ring_edges(0.05), 700e-12)
    injected[("p3", "rise")] += 0.01 * PERIOD
    _, spread = injection.phase_shift_ui(natural, injected, PERIOD)
    assert spread == pytest.approx(0.01, abs=1e-9)


def test_shift_rejects_bad_input():
    natural = ring_edges()
    good = one_each(ring_edges(0.05), 700e-12)
    with pytest.raises(MeasureError):
        injection.phase_shift_ui(natural, {}, PERIOD)
    with pytest.raises(MeasureError):
        injection.phase_shift_ui(natural, {("n0", "rise"): float("nan")}, PERIOD)
    with pytest.raises(MeasureError):
        injection.phase_shift_ui(natural, {("q9", "rise"): 7e-10}, PERIOD)
    with pytest.raises(MeasureError):
        injection.phase_shift_ui(natural, {("n0", "rise"): 1e-6}, PERIOD)
    with pytest.raises(MeasureError):
        injection.phase_shift_ui({("n0", "rise"): []}, {("n0", "rise"): 7e-10}, PERIOD)
    with pytest.raises(MeasureError):
        injection.phase_shift_ui(natural, good, 0.0)


# PHASE ERROR

def test_phase_error_sign():
    natural = 100e-12 + PERIOD * np.arange(6)
    assert injection.phase_error_ui(natural, natural[2] - 25e-12, PERIOD) == pytest.approx(0.1)
    assert injection.phase_error_ui(natural, natural[2] + 25e-12, PERIOD) == pytest.approx(-0.1)
    with pytest.raises(MeasureError):
        injection.phase_error_ui([], 1e-10, PERIOD)


# RESPONSE

def sampled(function, count=8, offset=0.0):
    phases = injection.wrap_ui(offset + np.arange(count) / count)
    return phases, np.array([function(phase) for phase in phases])


def test_lock_point_is_the_upward_crossing():
    centre = 0.12
    phases, shifts = sampled(lambda p: 0.06 * math.sin(2 * math.pi * (p - centre)), 8)
    assert injection.lock_point(phases, shifts) == pytest.approx(centre, abs=0.01)
    phases, shifts = sampled(lambda p: -0.06 * math.sin(2 * math.pi * (p - centre)), 8)
    assert injection.lock_point(phases, shifts) == pytest.approx(centre - 0.5, abs=0.01)


def test_lock_point_needs_a_sign_change():
    with pytest.raises(MeasureError):
        injection.lock_point([0, 0.25, 0.5, 0.75], [0.01, 0.02, 0.03, 0.01])
    with pytest.raises(MeasureError):
        injection.lock_point([0, 0.25], [0.01, -0.01])


def test_peaks_at_samples_in_both_orders():
    phases = np.arange(8) / 8
    shifts = np.array([0.0, 0.03, 0.07, 0.03, 0.0, -0.02, -0.05, -0.02])
    assert injection.peaks(phases, shifts) == pytest.approx((0.07, -0.05))
    assert injection.peaks(phases, -shifts) == pytest.approx((0.05, -0.07))
    assert injection.peaks(phases[::-1], shifts[::-1]) == pytest.approx((0.07, -0.05))


def test_peak_between_samples_is_refined():
    phases, shifts = sampled(lambda p: 0.06 * math.cos(2 * math.pi * (p - 1 / 16)), 8)
    assert injection.peaks(phases, shifts) == pytest.approx((max(shifts), min(shifts)))
    positive, negative = injection.peaks(phases, shifts, refine=True)
    assert max(shifts) < positive == pytest.approx(0.06, abs=0.002)
    assert min(shifts) > negative == pytest.approx(-0.06, abs=0.002)


def test_peaks_reject_uneven_or_broken_samples():
    with pytest.raises(MeasureError):
        injection.peaks([0, 0.1, 0.5, 0.75], [0.01, 0.02, -0.01, -0.02])
    with pytest.raises(MeasureError):
        injection.peaks([0, 0.25, 0.5, 0.75], [0.01, float("nan"), -0.01, -0.02])
    with pytest.raises(MeasureError):
        injection.peaks([], [])


def line_points(gradient, centre, offsets):
    return [(centre + offset, gradient * offset) for offset in offsets]


@pytest.mark.parametrize("positive,negative", [(0.07, 0.05), (0.05, 0.07)])
def test_figures_take_the_smaller_peak_for_the_lock_range(positive, negative):
    phases = np.arange(8) / 8
    shifts = np.array([0.0, 0.6, 1.0, 0.6, 0.0, -0.6, -1.0, -0.6])
    shifts = np.where(shifts > 0, shifts * positive, shifts * negative)
    dense = line_points(0.4, 0.0, injection.dense_offsets())
    result = injection.figures(phases, shifts, dense, 0.0)
    assert result["pmax_ui"] == pytest.approx(0.05)
    assert result["pulse_cap_ui"] == pytest.approx(0.07)
    assert result["lock_range_pct"] == pytest.approx(0.625)
    assert result["beta"] == pytest.approx(0.4)
    assert result["lock_point_ui"] == pytest.approx(0.0, abs=1e-9)


def test_cap_errs_high_and_pmax_low_between_samples():
    phases, shifts = sampled(lambda p: 0.06 * math.cos(2 * math.pi * (p - 1 / 16)), 8)
    dense = line_points(0.4, 0.31, injection.dense_offsets())
    result = injection.figures(phases, shifts, dense, 0.31)
    assert result["pmax_ui"] == pytest.approx(max(shifts))
    assert result["pulse_cap_ui"] > max(shifts)


def test_figures_need_both_signs():
    # every point counts towards the peaks, so the dense points too lie above zero
    phases = np.arange(8) / 8
    dense = [(phase, shift + 0.03) for phase, shift in line_points(0.4, 0.0, injection.dense_offsets())]
    with pytest.raises(MeasureError):
        injection.figures(phases, np.full(8, 0.01), dense, 0.0)


# DENSE POINTS

def test_dense_offsets_cover_the_stable_point_finely():
    offsets = injection.dense_offsets()
    assert offsets[0] == pytest.approx(-0.05) and offsets[-1] == pytest.approx(0.05)
    assert np.max(np.diff(offsets)) <= 0.01 + 1e-12
    assert any(offset == 0 for offset in offsets)


def test_local_slope_uses_only_the_points_near_lock():
    # steep inside 0.02 UI, flat further out: the far points must not dilute the slope
    dense = [(0.12 + offset, 0.45 * offset if abs(offset) <= 0.02 + 1e-9 else 0.45 * 0.02 * np.sign(offset))
             for offset in injection.dense_offsets()]
    gradient, crossing = injection.local_slope(dense, 0.12)
    assert gradient == pytest.approx(0.45, rel=1e-6, abs=0)
    assert crossing == pytest.approx(0.12, abs=1e-9)


def test_local_slope_finds_an_offset_crossing_in_both_orders():
    dense = [(0.2 + offset, 0.3 * (offset - 0.004)) for offset in injection.dense_offsets()]
    gradient, crossing = injection.local_slope(dense, 0.2)
    assert gradient == pytest.approx(0.3, rel=1e-6, abs=0)
    assert crossing == pytest.approx(0.204, abs=1e-9)
    gradient, crossing = injection.local_slope(dense[::-1], 0.2)
    assert gradient == pytest.approx(0.3, rel=1e-6, abs=0)


def test_local_slope_across_the_wrap():
    dense = line_points(0.38, 0.49, injection.dense_offsets())
    gradient, crossing = injection.local_slope(dense, -0.51)
    assert gradient == pytest.approx(0.38, rel=1e-6, abs=0)
    assert abs(injection.wrap_ui(crossing - 0.49)) < 1e-9


@pytest.mark.parametrize("dense", [[], [(0.1, 0.0)], [(0.1, -0.01), (0.11, 0.0)],
                                   [(0.1, -0.01), (0.1, 0.0), (0.1, 0.01)],
                                   [(0.09, -0.004), (0.1, float("nan")), (0.11, 0.004)],
                                   [(0.09, 0.004), (0.1, 0.0), (0.11, -0.004)]])
def test_local_slope_rejects_bad_points(dense):
    with pytest.raises(MeasureError):
        injection.local_slope(dense, 0.1)


def covered(known, added, inner=0.05, outer=0.15):
    """Largest gap from inner outwards on either side, and the smallest reach of the two sides."""
    gaps, reaches = [], []
    for sign in (-1, 1):
        side = sorted(offset for offset in sign * np.concatenate([known, added]) if offset > inner)
        marks = [inner] + [offset for offset in side if offset <= outer + 0.03]
        gaps.append(max(np.diff(marks)))
        reaches.append(marks[-1])
    return max(gaps), min(reaches)


def test_wide_offsets_alone_reach_0p15_ui_in_even_steps():
    added = injection.wide_offsets([])
    assert added == pytest.approx([-0.15, -0.125, -0.1, -0.075, 0.075, 0.1, 0.125, 0.15])
    assert covered(np.array([]), added) == pytest.approx((0.025, 0.15))


def test_wide_offsets_take_a_sweep_point_in_the_gap():
    # a sweep point at +0.09 leaves two gaps on that side, 0.04 (one point) and 0.06 (two, ending at 0.15)
    added = injection.wide_offsets([0.09, -0.41])
    assert [offset for offset in added if offset > 0] == pytest.approx([0.07, 0.12, 0.15])
    assert len([offset for offset in added if offset < 0]) == 4
    gap, reach = covered(np.array([0.09, -0.41]), added)
    assert gap <= 0.03 + 1e-12 and reach >= 0.15 - 1e-12


def test_wide_offsets_end_at_a_sweep_point_just_past_0p15_ui():
    added = injection.wide_offsets([-0.17])
    assert [offset for offset in added if offset < 0] == pytest.approx([-0.14, -0.11, -0.08])
    # farther than one gap past 0.15 the sweep point is no use
    assert [offset for offset in injection.wide_offsets([-0.19]) if offset < 0] == pytest.approx(
        [-0.15, -0.125, -0.1, -0.075])


@pytest.mark.parametrize("start", np.linspace(0.0, 0.125, 11))
def test_wide_offsets_cover_either_side_wherever_the_sweep_falls(start):
    known = injection.wrap_ui(start + np.arange(8) / 8)
    added = injection.wide_offsets(known)
    gap, reach = covered(known, added)
    assert gap <= 0.03 + 1e-12 and reach >= 0.15 - 1e-12
    # never more points than without the sweep, and the same in either order
    assert len(added) <= 8
    assert injection.wide_offsets(known[::-1]) == pytest.approx(added)


@pytest.mark.parametrize("known", [[0.1, float("nan")], [float("inf")]])
def test_wide_offsets_reject_a_garbled_sweep(known):
    with pytest.raises(MeasureError):
        injection.wide_offsets(known)


# LOCK RANGES

@pytest.mark.parametrize("positive,negative,advance,retard",
                         [(0.07, -0.05, 0.875, 0.625), (0.05, -0.07, 0.625, 0.875)])
def test_lock_ranges_of_each_sign_and_the_smaller(positive, negative, advance, retard):
    ranges = injection.lock_ranges(positive, negative)
    assert ranges["pmax_ui"] == pytest.approx(0.05)
    assert ranges["lock_range_pct"] == pytest.approx(0.625)
    assert ranges["lock_range_advance_pct"] == pytest.approx(advance)
    assert ranges["lock_range_retard_pct"] == pytest.approx(retard)


@pytest.mark.parametrize("positive,negative", [(0.07, 0.01), (-0.01, -0.07), (float("nan"), -0.05), (0.0, -0.05)])
def test_lock_ranges_need_both_signs(positive, negative):
    with pytest.raises(MeasureError):
        injection.lock_ranges(positive, negative)


def test_peaks_take_every_measured_point():
    # the sweep samples 0.06 at its peaks, and a wider point near the lock point reads 0.064 of advance
    phases = np.arange(8) / 8
    shifts = 0.06 * np.array([0.0, 0.6, 1.0, 0.6, 0.0, -0.6, -1.0, -0.6])
    dense = line_points(0.4, 0.0, injection.dense_offsets()) + [(0.15, 0.064), (-0.15, -0.055)]
    result = injection.figures(phases, shifts, dense, 0.0)
    assert result["lock_range_advance_pct"] == pytest.approx(0.8)
    assert result["lock_range_retard_pct"] == pytest.approx(0.75)
    assert result["pmax_ui"] == pytest.approx(0.06)
    assert result["beta"] == pytest.approx(0.4)
    flipped = injection.figures(phases, shifts, dense[:-2] + [(0.15, 0.055), (-0.15, -0.064)], 0.0)
    assert flipped["lock_range_advance_pct"] == pytest.approx(0.75)
    assert flipped["lock_range_retard_pct"] == pytest.approx(0.8)


# GATE LAG

def test_gate_lag_takes_the_nearest_edge_with_its_sign():
    rises = [100e-12, 100e-12 + PERIOD]
    assert injection.gate_lag(93e-12, rises, PERIOD) == pytest.approx(7e-12)
    assert injection.gate_lag(107e-12, rises, PERIOD) == pytest.approx(-7e-12)
    assert injection.gate_lag(100e-12 + PERIOD - 12e-12, rises, PERIOD) == pytest.approx(12e-12)


@pytest.mark.parametrize("fall,rises", [(230e-12, [100e-12, 350e-12 + PERIOD]),
                                        (float("nan"), [100e-12]), (100e-12, []),
                                        (100e-12, [120e-12, 110e-12])])
def test_gate_lag_rejects_bad_edges(fall, rises):
    with pytest.raises(MeasureError):
        injection.gate_lag(fall, rises, PERIOD)


# SUPPLY

def test_average_power():
    assert injection.average_power(-2e-4, 0.7) == pytest.approx(1.4e-4)
    for current in (2e-4, float("nan")):
        with pytest.raises(MeasureError):
            injection.average_power(current, 0.7)


# PULSE TRAIN

def test_steady_width_is_the_last_pulse():
    widths = [126e-12, 119.5e-12, 119.0e-12]
    assert injection.steady_width(widths, PERIOD) == pytest.approx(119.0e-12)
    assert injection.steady_width([119.0e-12, 119.5e-12], PERIOD) == pytest.approx(119.5e-12)
    assert injection.steady_width([119.5e-12, 119.0e-12], PERIOD) == pytest.approx(119.0e-12)


def test_steady_width_rejects_a_moving_train_in_both_orders():
    with pytest.raises(MeasureError):
        injection.steady_width([126e-12, 103e-12], PERIOD)
    with pytest.raises(MeasureError):
        injection.steady_width([103e-12, 126e-12], PERIOD)


@pytest.mark.parametrize("widths", [[120e-12], [], [120e-12, float("nan")], [120e-12, -1e-12],
                                    [260e-12, 260e-12]])
def test_steady_width_rejects_bad_widths(widths):
    with pytest.raises(MeasureError):
        injection.steady_width(widths, PERIOD)


def test_reference_train_source():
    line = injection.source_lines(8, 3, True, 65e-12, 2e-9)[-2]
    fields = line.split("PULSE(")[1].rstrip(")").split()
    assert fields[0] == "0" and fields[1] == "{vdd}"
    delay, rise, fall, width, period = (float(value) for value in fields[2:])
    assert (delay, rise, fall) == pytest.approx((65e-12, 20e-12, 20e-12))
    assert width + rise == pytest.approx(1e-9)
    assert period == pytest.approx(2e-9)
    single = injection.source_lines(8, 3, True, 65e-12)[-2]
    assert "PWL(0 0 6.500000e-11 0 8.500000e-11 {vdd})" in single


# START-UP FILE

def test_spiceinit_takes_the_kit_from_pdk_root(tmp_path):
    models = tmp_path / "kit" / injection.OSDI
    models.parent.mkdir(parents=True)
    models.write_text("")
    injection.write_spiceinit(tmp_path, {"PDK_ROOT": str(tmp_path / "kit")})
    lines = (tmp_path / ".spiceinit").read_text().splitlines()
    assert "set num_threads=1" in lines
    assert "osdi %s" % models in lines


def test_spiceinit_left_to_signoff(tmp_path):
    injection.write_spiceinit(tmp_path, {"SPICE_USERINIT_DIR": str(tmp_path / "spice")})
    assert not (tmp_path / ".spiceinit").exists()


@pytest.mark.parametrize("environ", [{}, {"PDK_ROOT": ""}, {"PDK_ROOT": "/nokit"}])
def test_spiceinit_without_a_kit_fails(tmp_path, environ):
    with pytest.raises(MeasureError):
        injection.write_spiceinit(tmp_path, environ)
    assert not (tmp_path / ".spiceinit").exists()


# LOGS

LOG = """
Circuit: * injection phase response
Warning: Model issue on line 35 :
unrecognized parameter (version) - ignored
No. of Data Rows : 812
t1                  =  5.280459e-10
t2                  =  7.821263e-10
"""


def test_measures_read():
    injection.check_log(LOG)
    values = injection.parse_measures(LOG, ["t1", "t2"])
    assert values == {"t1": pytest.approx(5.280459e-10), "t2": pytest.approx(7.821263e-10)}


@pytest.mark.parametrize("log", [LOG.replace("t2                  =  7.821263e-10", ""),
                                 "Circuit: * nothing measured\n",
                                 LOG.replace("7.821263e-10", "nan"),
                                 LOG.replace("7.821263e-10", "7.8x")])
def test_measures_missing_or_garbled(log):
    with pytest.raises(MeasureError):
        injection.parse_measures(log, ["t1", "t2"])


@pytest.mark.parametrize("line", [" meas tran t2 when v(n0)=0.35 rise=2 failed!",
                                  "Error: measure  t2  when(WHEN) : out of interval",
                                  "doAnalyses: TRAN:  Timestep too small; time = 1e-10",
                                  "tran simulation(s) aborted"])
def test_log_errors(line):
    with pytest.raises(MeasureError):
        injection.check_log(LOG + line + "\n")


def test_operating_point_rescued_by_source_stepping():
    rescued = LOG + ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
                     "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
                     "Note: Starting source stepping\nNote: Source stepping completed\n")
    injection.check_log(rescued)


@pytest.mark.parametrize("tail", ["Warning: Dynamic gmin stepping failed\n",
                                  "Note: Source stepping completed\nWarning: True gmin stepping failed\n",
                                  "Warning: True gmin stepping failed\nWarning: source stepping failed\n"])
def test_operating_point_failures(tail):
    with pytest.raises(MeasureError):
        injection.check_log(LOG + tail)


def test_restart_lines_leave_sources_and_enable_latch_free():
    snapshot = "\n".join(["* Recorded at simulation time: 2e-09",
                          ".ic v(vdd) = 0.7", ".ic v(band3) = 0", ".ic v(n0) = 0.31",
                          ".ic v(xring.xstage0.vsn) = 0.012", ".ic v(xinj.enq) = 0",
                          ".ic v(xinj.xlen.xn1) = 0.7", ".ic v(xinj.dp) = 0.7"])
    lines = injection.restart_lines(snapshot)
    assert lines == [".ic v(n0)=0.31", ".ic v(xring.xstage0.vsn)=0.012", ".ic v(xinj.dp)=0.7"]
    with pytest.raises(MeasureError):
        injection.restart_lines(snapshot.replace("0.31", "nan"))
    with pytest.raises(MeasureError):
        injection.restart_lines(".ic v(vdd) = 0.7\n")


# A BENCH THAT CANNOT RUN

@pytest.mark.parametrize("script", ["exit 1", "echo 'No. of Data Rows : 10'"])
def test_failed_simulation_exits_non_zero(tmp_path, monkeypatch, capsys, script):
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text("#!/bin/sh\n%s\n" % script)
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    header = tmp_path / "header.sp"
    header.write_text(".param vdd=0.7 cwire=0.15e-15 cap_scale=1 res_scale=1\n")
    monkeypatch.setenv("PATH", "%s%s%s" % (tools, os.pathsep, os.environ["PATH"]))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.sp"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert injection.main() != 0
    assert "=" not in capsys.readouterr().out


def test_wide_offsets_out_to_the_loop_reach():
    # the tt sweep of the loop bench, 0.059 and 0.066 UI either side: one point at 0.08 on each side
    added = injection.wide_offsets([-0.059, 0.066, -0.184, 0.191], outer=0.08)
    assert added == pytest.approx([-0.08, 0.08])
    gap, reach = covered(np.array([-0.059, 0.066, -0.184, 0.191]), added, outer=0.08)
    assert gap <= 0.03 + 1e-12 and reach >= 0.08 - 1e-12
    with pytest.raises(MeasureError):
        injection.wide_offsets([], outer=0.04)


def test_side_by_side_keeps_the_order_of_the_jobs():
    import time

    def task(name, delay):
        time.sleep(delay)
        return name

    jobs = [("first", 0.05), ("second", 0.0), ("third", 0.02)]
    assert injection.side_by_side(task, jobs) == ["first", "second", "third"]


def test_side_by_side_raises_a_failure_once_every_job_has_ended():
    import time
    ended = []

    def task(name, delay):
        time.sleep(delay)
        ended.append(name)
        if name == "bad":
            raise MeasureError("a point failed")
        return name

    with pytest.raises(MeasureError):
        injection.side_by_side(task, [("bad", 0.0), ("slow", 0.05)])
    assert sorted(ended) == ["bad", "slow"]
