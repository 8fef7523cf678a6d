#!/usr/bin/env python3
import concurrent.futures
import math
import os
import re
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np

from benchlib import SLOTS, STEPS_PER_CYCLE, BenchError, cpu_minutes, cycle_cost, ngspice_slot, read_snapshot
import settings

# ring node of each output phase, ph0 to ph15
PHASE_NODES = ["n0", "p1", "n2", "p3", "n4", "p5", "n6", "p7",
               "p0", "n1", "p2", "n3", "p4", "n5", "p6", "n7"]

TARGET_PERIOD = 250e-12
PROBE_BANDS = (0, 12)
TRIM_CODE = 256                   # mid-code
SWEEP_POINTS = 8
DENSE_STEP_UI = 0.01              # dense points around the stable point
DENSE_HALF_SPAN_UI = 0.05
BETA_HALF_SPAN_UI = 0.02          # the dense points that set the slope at lock
WIDE_GAP_UI = 0.03                # largest gap between points beyond the dense ones
WIDE_HALF_SPAN_UI = 0.15          # reach of those points either side of the stable point
GATE_LAG_LIMIT_UI = 0.3           # the locked ring edge must lie this close to the gate edge
TRAIN_EDGES = 2                   # reference edges before the measured one
TRAIN_START_PERIODS = 1.0         # from the rough start to the first edge of the train
RESTART_PERIODS = 0.15            # from the snapshot to the first injection
SWEEP_CENTRE_PERIODS = 0.65       # from the snapshot to the middle of the swept edges
PULSE_ESTIMATE_UI = 0.7           # buffer delay plus pulse, for placing windows only
SETTLE_PERIODS = 0.4              # from the end of the pulse to the measured window
NATURAL_MARGIN_PERIODS = 2.0      # four edges of every node cover the last window
WINDOW_CROSSINGS = 8              # ring crossings compared in each injected run
REF_RISE = 20e-12
REF_RESISTANCE = 50.0
STEP_TIMING = 1.25e-12
STEP_FREQUENCY = 3e-12
EDGE_SPREAD_LIMIT_UI = 0.02
PULSE_SETTLE_UI = 0.01            # the last two pulses of the train must agree this closely
SUPPLY_WINDOW_LEAD_PERIODS = 0.05 # the supply window ends this far before the train stops
OSDI = "asap7/models/osdi/bsimcmg.osdi"  # under $PDK_ROOT

# nodes held by the bench's sources, and the enable latch, which differs between runs;
# the operating point sets them. A restart without the operating point (uic) was tried and
# dropped: device-internal nodes then start at zero and the bias takes nanoseconds to recover.
DRIVEN_NODES = ({"vdd", "vddinj", "bias_en", "inj_en", "str0", "str1", "refsrc", "ref", "xinj.enq",
                 "xinj.enqb"} | {"trim%d" % k for k in range(9)} | {"band%d" % k for k in range(5)})
FREE_PREFIXES = ("xinj.xlen.",)


class MeasureError(Exception):
    pass


# MEASUREMENT ARITHMETIC

def check_log(log):
    # A singular matrix inside gmin stepping is only a warning, and the stepping goes on. A failed
    # gmin stepping is fatal only when source stepping does not complete the operating point after it.
    gmin = list(re.finditer(r"gmin stepping failed", log, re.I))
    if gmin and not re.search(r"source stepping completed", log[gmin[-1].end():], re.I):
        raise MeasureError("simulation log: gmin stepping failed with no source stepping after it")
    for pattern in (r"^[ \t]*error", r"failed!", r"aborted", r"timestep too small",
                    r"no such vector", r"source stepping failed"):
        match = re.search(pattern, log, re.I | re.M)
        if match:
            start = log.rfind("\n", 0, match.start()) + 1
            end = log.find("\n", match.end())
            raise MeasureError("simulation log: " + log[start:end if end >= 0 else None].strip())


def parse_measures(log, names):
    values = {}
    for name in names:
        match = re.search(r"^\s*%s\s*=\s*(\S+)" % re.escape(name), log, re.I | re.M)
        if match is None:
            raise MeasureError("measure %s missing" % name)
        try:
            value = float(match.group(1))
        except ValueError:
            raise MeasureError("measure %s unreadable: %s" % (name, match.group(1)))
        if not math.isfinite(value):
            raise MeasureError("measure %s is %s" % (name, value))
        values[name] = value
    return values


def clean_edges(edges):
    times = np.asarray(edges, dtype=float).ravel()
    if times.size == 0:
        raise MeasureError("no edges")
    if not np.all(np.isfinite(times)):
        raise MeasureError("edge time not finite")
    if np.any(np.diff(times) <= 0):
        raise MeasureError("edge times not increasing")
    return times


def period_from_edges(edges):
    times = clean_edges(edges)
    if times.size < 3:
        raise MeasureError("at least three edges are needed for a period")
    steps = np.diff(times)
    period = (times[-1] - times[0]) / steps.size
    if np.max(np.abs(steps - period)) > 0.05 * period:
        raise MeasureError("edges are not periodic")
    return period


def wrap_ui(value):
    return (np.asarray(value, dtype=float) + 0.5) % 1.0 - 0.5


def phase_error_ui(natural_edges, instant, period):
    """Lag of the free-running edge nearest the instant, in UI."""
    times = clean_edges(natural_edges)
    if not (math.isfinite(instant) and period > 0):
        raise MeasureError("bad instant or period")
    nearest = times[np.argmin(np.abs(times - instant))]
    if abs(nearest - instant) > 0.75 * period:
        raise MeasureError("no free-running edge near the injection")
    return float(wrap_ui((nearest - instant) / period))


def phase_shift_ui(natural_edges, injected_edges, period):
    """Advance of the injected ring against the free-running one, in UI.

    natural_edges maps each node (or node and direction) to its free-running
    crossings, injected_edges maps the same keys to one crossing each, taken
    well after the pulse. Returns the mean over the nodes and their spread.
    """
    if not injected_edges:
        raise MeasureError("no injected edges")
    if not period > 0:
        raise MeasureError("bad period")
    shifts = []
    for node, instant in injected_edges.items():
        if node not in natural_edges:
            raise MeasureError("%s has no free-running edges" % (node,))
        times = clean_edges(natural_edges[node])
        if not math.isfinite(instant):
            raise MeasureError("edge of %s not finite" % (node,))
        if instant < times[0] - 0.5 * period or instant > times[-1] + 0.5 * period:
            raise MeasureError("edge of %s outside the free-running run" % (node,))
        nearest = times[np.argmin(np.abs(times - instant))]
        shifts.append(float(wrap_ui((nearest - instant) / period)))
    shifts = np.array(shifts)
    # every node moves by the same amount once the ring has settled
    centre = shifts[0]
    offsets = wrap_ui(shifts - centre)
    mean = float(wrap_ui(centre + offsets.mean()))
    spread = float(offsets.max() - offsets.min())
    return mean, spread


def lock_point(phases, shifts):
    """Phase where the shift crosses zero upwards (the stable point), by interpolation."""
    phases, shifts = sorted_samples(phases, shifts)
    count = phases.size
    crossings = []
    for index in range(count):
        following = (index + 1) % count
        low, high = shifts[index], shifts[following]
        if low < 0 <= high:
            span = (phases[following] - phases[index]) % 1.0
            crossings.append(float(wrap_ui(phases[index] + span * (-low) / (high - low))))
    if len(crossings) != 1:
        raise MeasureError("expected one stable point, found %d" % len(crossings))
    return crossings[0]


def sorted_samples(phases, shifts):
    phases = np.asarray(phases, dtype=float).ravel()
    shifts = np.asarray(shifts, dtype=float).ravel()
    if phases.size != shifts.size or phases.size < 3:
        raise MeasureError("too few phase samples")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(shifts))):
        raise MeasureError("phase sample not finite")
    phases = wrap_ui(phases)
    order = np.argsort(phases)
    return phases[order], shifts[order]


def peaks(phases, shifts, refine=False):
    """Positive and negative peak of evenly spaced samples over one period.

    With refine, a parabola through the largest sample and its two neighbours
    sets each peak; on a flat-topped response it errs high.
    """
    phases, shifts = sorted_samples(phases, shifts)
    steps = np.diff(np.append(phases, phases[0] + 1.0))
    if np.max(np.abs(steps - 1.0 / phases.size)) > 0.1 / phases.size:
        raise MeasureError("phase samples are not evenly spaced")

    def largest(values):
        index = int(np.argmax(values))
        left, centre, right = values[index - 1], values[index], values[(index + 1) % values.size]
        curvature = left - 2 * centre + right
        if not refine or curvature >= 0:
            return float(centre)
        offset = 0.5 * (left - right) / curvature
        return float(centre - 0.25 * (left - right) * offset)

    return largest(shifts), -largest(-shifts)


def dense_offsets():
    count = int(round(DENSE_HALF_SPAN_UI / DENSE_STEP_UI))
    return [step * DENSE_STEP_UI for step in range(-count, count + 1)]


def wide_offsets(known, inner=DENSE_HALF_SPAN_UI, outer=WIDE_HALF_SPAN_UI, gap=WIDE_GAP_UI):
    """Offsets from the stable point to measure beyond the dense points, so that with the known points
    (the sweep's offsets) no gap from inner out to outer exceeds gap on either side. Each gap is split
    evenly, and a new last point lies at outer unless a known point no more than gap past it ends the side."""
    known = np.asarray(known, dtype=float).ravel()
    if not (np.all(np.isfinite(known)) and 0 < gap and 0 < inner < outer):
        raise MeasureError("known offsets or span not finite")
    added = []
    for sign in (-1, 1):
        marks = [inner]
        for offset in sorted(offset for offset in sign * known if offset > inner):
            if marks[-1] >= outer or offset > outer + gap:
                break
            marks.append(offset)
        reached = marks[-1] >= outer
        if not reached:
            marks.append(outer)
        for low, high in zip(marks[:-1], marks[1:]):
            pieces = math.ceil((high - low) / gap - 1e-9)
            added += [sign * float(low + (high - low) * piece / pieces) for piece in range(1, pieces)]
        if not reached:
            added.append(sign * float(outer))
    return sorted(added)


def local_slope(points, centre, half_span=BETA_HALF_SPAN_UI):
    """Least-squares slope and zero crossing of the (phase, shift) points within half_span of centre."""
    if not math.isfinite(centre):
        raise MeasureError("stable point not finite")
    near = [(float(wrap_ui(phase - centre)), shift) for phase, shift in points
            if abs(float(wrap_ui(phase - centre))) <= half_span + 1e-9]
    if len(near) < 3:
        raise MeasureError("only %d dense points near the stable point" % len(near))
    offsets = np.array([offset for offset, _ in near])
    shifts = np.array([shift for _, shift in near])
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(shifts))):
        raise MeasureError("dense point not finite")
    if np.ptp(offsets) < 0.5 * half_span:
        raise MeasureError("dense points near the stable point coincide")
    gradient, intercept = np.polyfit(offsets, shifts, 1)
    if gradient <= 0:
        raise MeasureError("response falls through the stable point (slope %.3f)" % gradient)
    return float(gradient), float(wrap_ui(centre - intercept / gradient))


def lock_ranges(positive, negative):
    """Lock range of each sign and the smaller of the two, in % of 8 fref.

    A positive shift advances the ring, which holds a ring that runs slow of 8 fref (a
    reference above the ring's own frequency); a negative shift retards it, which holds a
    fast ring. Pmax is the smaller peak, so the lock range holds both ways.
    """
    if not (math.isfinite(positive) and math.isfinite(negative)):
        raise MeasureError("peak of the phase response not finite")
    if not (positive > 0 > negative):
        raise MeasureError("response does not change sign")
    pmax = min(positive, -negative)
    return {"pmax_ui": pmax, "lock_range_pct": 100.0 * pmax / 8.0,
            "lock_range_advance_pct": 100.0 * positive / 8.0,
            "lock_range_retard_pct": -100.0 * negative / 8.0}


def figures(sweep_phases, sweep_shifts, dense_points, centre):
    """Pmax, beta, lock ranges and correction cap from the measured phase response.

    dense_points holds (phase, shift) around the stable point centre, and beta is
    their fitted slope near it. Each peak is the largest shift of that sign over every
    measured point, so the lock ranges err low; the cap takes the sweep's refined
    peaks as well, so it errs high.
    """
    sweep_phases, sweep_shifts = sorted_samples(sweep_phases, sweep_shifts)
    shifts = np.concatenate([sweep_shifts, [shift for _, shift in dense_points]])
    if not np.all(np.isfinite(shifts)):
        raise MeasureError("phase sample not finite")
    result = lock_ranges(float(shifts.max()), float(shifts.min()))
    beta, stable = local_slope(dense_points, centre)
    refined_positive, refined_negative = peaks(sweep_phases, sweep_shifts, refine=True)
    largest = max([refined_positive, -refined_negative] + [abs(shift) for shift in shifts])
    result.update({"beta": beta, "pulse_cap_ui": largest, "lock_point_ui": stable})
    return result


def gate_lag(gate_fall, node_rises, period):
    """Injected ring node's rising edge minus the gate's falling edge, taking the nearest rise."""
    rises = clean_edges(node_rises)
    if not (math.isfinite(gate_fall) and math.isfinite(period) and period > 0):
        raise MeasureError("gate edge or period not finite")
    nearest = rises[np.argmin(np.abs(rises - gate_fall))]
    lag = float(nearest - gate_fall)
    if abs(lag) > GATE_LAG_LIMIT_UI * period:
        raise MeasureError("no ring edge near the gate edge (%.1f ps away)" % (lag * 1e12))
    return lag


def average_power(current, vdd):
    """Power drawn from a supply whose source reads current (negative while it delivers)."""
    if not (math.isfinite(current) and math.isfinite(vdd) and vdd > 0):
        raise MeasureError("supply current or voltage not finite")
    if current > 0:
        raise MeasureError("supply sinks current (%.3g A)" % current)
    return -current * vdd


def steady_width(widths, period):
    """Width of the last pulse of a train, once it agrees with the one before."""
    widths = np.asarray(widths, dtype=float).ravel()
    if widths.size < 2:
        raise MeasureError("at least two pulses are needed")
    if not (np.all(np.isfinite(widths)) and math.isfinite(period) and period > 0):
        raise MeasureError("pulse width or period not finite")
    if np.any(widths <= 0) or np.any(widths >= period):
        raise MeasureError("pulse width outside one period")
    if abs(widths[-1] - widths[-2]) > PULSE_SETTLE_UI * period:
        raise MeasureError("pulse width still moving over the train (%.1f then %.1f ps)"
                           % (widths[-2] * 1e12, widths[-1] * 1e12))
    return float(widths[-1])


def restart_lines(snapshot):
    """.ic lines of a node-voltage snapshot, less the driven nodes and the enable latch."""
    try:
        values = read_snapshot(snapshot)
    except BenchError as error:
        raise MeasureError(str(error)) from None
    lines = [".ic v(%s)=%.9g" % (node, value) for node, value in values.items()
             if node not in DRIVEN_NODES and not node.startswith(FREE_PREFIXES)]
    if not any("(%s)" % node in line for line in lines for node in PHASE_NODES):
        raise MeasureError("snapshot holds no ring node")
    return lines


# DECKS

def bits(value, count):
    return [(value >> k) & 1 for k in range(count)]


def control_levels(band, strength, inject):
    levels = {"bias_en": 1, "inj_en": int(inject)}
    levels.update(("trim%d" % k, bit) for k, bit in enumerate(bits(TRIM_CODE, 9)))
    levels.update(("band%d" % k, bit) for k, bit in enumerate(bits(band, 5)))
    levels.update(("str%d" % k, bit) for k, bit in enumerate(bits(strength, 2)))
    return levels


def source_lines(band, strength, inject, ref_edge, ref_period=None):
    lines = ["Vdd vdd 0 {vdd}", "Vddinj vddinj 0 {vdd}"]
    for node, bit in control_levels(band, strength, inject).items():
        lines.append("V%s %s 0 %s" % (node, node, "{vdd}" if bit else "0"))
    if ref_edge is None:
        lines.append("Vref refsrc 0 0")
    elif ref_period is None:
        lines.append("Vref refsrc 0 PWL(0 0 %.6e 0 %.6e {vdd})" % (ref_edge, ref_edge + REF_RISE))
    else:
        lines.append("Vref refsrc 0 PULSE(0 {vdd} %.6e %.6e %.6e %.6e %.6e)"
                     % (ref_edge, REF_RISE, REF_RISE, ref_period / 2 - REF_RISE, ref_period))
    lines.append("Rref refsrc ref %g" % REF_RESISTANCE)
    return lines


def initial_lines():
    # ph0 and ph8 mid-swing, the phases ahead of ph0 low, their complements high
    values = []
    for index, node in enumerate(PHASE_NODES):
        if index % 8 == 0:
            level = "{vdd/2}"
        elif index < 8:
            level = "0"
        else:
            level = "{vdd}"
        values.append("v(%s)=%s" % (node, level))
    return [".ic " + " ".join(values)]


def deck(header, netlist, band, strength, inject, ref_edge, stop, step, measures,
         initial=None, snapshot=None, ref_period=None):
    ring_ports = " ".join("p%d" % k for k in range(8)) + " " + " ".join("n%d" % k for k in range(8))
    band_ports = " ".join("band%d" % k for k in range(5))
    trim_ports = " ".join("trim%d" % k for k in range(9))
    lines = ["* injection phase response",
             ".include %s" % header,
             ".include %s" % netlist,
             "",
             "* LOADS",
             "* refb drives the logic clock inputs and srefb the sampler clock",
             ".subckt bench_clock_load a vdd vss",
             "Nn y a vss vss nmos_lvt nfin=4 l=21n asej={4*27n*44n} adej={4*27n*44n} "
             "psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)}",
             "Np y a vdd vdd pmos_lvt nfin=4 l=21n asej={4*27n*44n} adej={4*27n*44n} "
             "psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)}",
             "Cwy y vss {cwire}",
             ".ends",
             "",
             "* SOURCES"]
    lines += source_lines(band, strength, inject, ref_edge, ref_period)
    lines += ["",
              "* BLOCKS",
              "Vbypass bypass 0 0",
              "Xbias bias_en bypass %s vtn vtp vdd 0 bias" % trim_ports,
              "Xring %s %s vtn vtp vdd 0 ring" % (ring_ports, band_ports),
              "Xinj ref inj_en str0 str1 %s vtn vtp %s refb srefb vddinj 0 injector" % (band_ports, ring_ports),
              "Xrefload refb vdd 0 bench_clock_load",
              "Xsrefload srefb vdd 0 bench_clock_load"]
    for index, node in enumerate(PHASE_NODES):
        lines.append("Xbuf%d %s ph%d aux%d vdd 0 phase_buffer" % (index, node, index, index))
        lines.append("Cph%d ph%d 0 3f" % (index, index))
        lines.append("Cwph%d ph%d 0 {cwire}" % (index, index))
        lines.append("Caux%d aux%d 0 0.5f" % (index, index))  # one TSPC clock input
    lines += [""] + (initial_lines() if initial is None else initial)
    # 1 GOhm from every node: at ff the operating point with the sample-clock tap found no solution by
    # gmin or source stepping, and 0.7 nA a node moves no edge that the bench measures
    lines += [".options method=trap rshunt=1e9",
              "",
              ".control",
              "set num_threads=1",
              "tran 1p %.6e 0 %.4e" % (stop, step)]
    lines += ["meas tran %s" % text for text in measures]
    if snapshot is not None:
        lines.append("wrnodev %s" % snapshot)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def edge_measure(name, node, level, direction, index, delay):
    return "%s when v(%s)=%.6g %s=%d td=%.6e" % (name, node, level, direction, index, delay)


class Bench:
    def __init__(self, header, netlist, folder, corner, vdd, report):
        self.header = header
        self.netlist = netlist
        self.folder = folder
        self.half = vdd / 2
        try:
            self.strength = settings.reset_settings()["strength"]
        except BenchError as error:
            raise MeasureError(str(error)) from None
        self.report = report
        self.restart = None
        self.runs = 0
        self.steps = 0
        self.count_lock = threading.Lock()

    def simulate(self, name, band, inject, ref_edge, stop, step, measures, names, snapshot=None,
                 ref_period=None):
        text = deck(self.header, self.netlist, band, self.strength, inject, ref_edge, stop, step,
                    measures, self.restart, snapshot, ref_period)
        (self.folder / (name + ".sp")).write_text(text)
        with ngspice_slot():
            result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=self.folder,
                                    capture_output=True, text=True)
        log = result.stdout + "\n" + result.stderr
        (self.folder / (name + ".log")).write_text(log)
        with self.count_lock:
            self.runs += 1
        if result.returncode != 0:
            raise MeasureError("ngspice exited with %d in %s" % (result.returncode, name))
        check_log(log)
        rows = re.search(r"No\. of Data Rows\s*:\s*(\d+)", log)
        if rows is None:
            raise MeasureError("no transient result in %s" % name)
        with self.count_lock:
            self.steps += int(rows.group(1))
        return parse_measures(log, names)

    def free_period(self, name, band, stop, longest, snapshot=None):
        start = stop - 2.1 * longest
        measures = [edge_measure("t%d" % rise, "n0", self.half, "rise", rise, start)
                    for rise in (1, 2)]
        values = self.simulate(name, band, False, None, stop, STEP_FREQUENCY, measures,
                               ["t1", "t2"], snapshot)
        period = values["t2"] - values["t1"]
        if not 0 < period < longest:
            raise MeasureError("free-running period of band %d out of range" % band)
        self.report("%s: band %d free-running period %.2f ps" % (name, band, period * 1e12))
        return period

    def choose_band(self):
        low, high = PROBE_BANDS
        longest = 1.6 * TARGET_PERIOD
        period_low = self.free_period("probe%d" % low, low, 2.7 * longest, longest)
        if period_low >= 0.98 * TARGET_PERIOD:
            return low, period_low, None
        longest = 2.0 * TARGET_PERIOD
        period_high = self.free_period("probe%d" % high, high, 2.7 * longest, longest)
        per_code = (period_high - period_low) / (high - low)
        if per_code <= 0:
            raise MeasureError("period does not grow with the band code")
        band = min(max(int(round((TARGET_PERIOD - period_low) / per_code)), 0), 31)
        return band, period_low + per_code * band, per_code

    def train(self, band, period):
        """Reference edges every 8 periods with injection on, as in the loop, and a snapshot
        SWEEP_CENTRE_PERIODS before the next edge would come. Returns the width of each pulse and
        the injector's supply power over the last reference period."""
        first = TRAIN_START_PERIODS * period
        spacing = 8 * period
        stop = first + TRAIN_EDGES * spacing - SWEEP_CENTRE_PERIODS * period
        names, measures = [], []
        for index in range(1, TRAIN_EDGES + 1):
            names += ["w_start%d" % index, "w_end%d" % index]
            measures.append(edge_measure(names[-2], "xinj.gpa", self.half, "fall", index, 0.0))
            measures.append(edge_measure(names[-1], "xinj.gpa", self.half, "rise", index, 0.0))
        # the injector's supply over the last whole reference period of the train
        window_end = stop - SUPPLY_WINDOW_LEAD_PERIODS * period
        names.append("i_injector")
        measures.append("i_injector avg i(vddinj) from=%.6e to=%.6e" % (window_end - spacing, window_end))
        name = "train%d" % band
        self.restart = None
        values = self.simulate(name, band, True, first - REF_RISE / 2, stop, STEP_FREQUENCY,
                               measures, names, name + ".ic", spacing)
        widths = [values["w_end%d" % index] - values["w_start%d" % index]
                  for index in range(1, TRAIN_EDGES + 1)]
        self.restart = restart_lines((self.folder / (name + ".ic")).read_text())
        return widths, average_power(values["i_injector"], 2 * self.half)

    def natural(self, band, period, stop):
        start = 0.0
        count = int((stop - start) / period - 0.05)
        names, measures = [], []
        for node in PHASE_NODES:
            for direction in ("rise", "fall"):
                for index in range(1, count + 1):
                    names.append("f_%s_%s%d" % (node, direction, index))
                    measures.append(edge_measure(names[-1], node, self.half, direction, index,
                                                 start))
        values = self.simulate("natural", band, False, None, stop, STEP_TIMING, measures, names)
        return {(node, direction): np.array([values["f_%s_%s%d" % (node, direction, index)]
                                             for index in range(1, count + 1)])
                for node in PHASE_NODES for direction in ("rise", "fall")}

    def injected(self, name, band, instant, natural, period, width_probe, lag_probe=False):
        ref_edge = instant - REF_RISE / 2
        window = measure_window(instant, period)
        # the first crossings after the window, a quarter period of them
        upcoming = sorted((times[times >= window][0], node, direction)
                          for (node, direction), times in natural.items()
                          if np.any(times >= window))
        if len(upcoming) < len(natural):
            raise MeasureError("free-running run too short for %s" % name)
        chosen = [(node, direction) for _, node, direction in upcoming[:WINDOW_CROSSINGS]]
        names, measures = [], []
        for node, direction in chosen:
            names.append("i_%s_%s" % (node, direction))
            measures.append(edge_measure(names[-1], node, self.half, direction, 1,
                                         window - 0.25 * period))
        if width_probe:
            names += ["w_start", "w_end"]
            measures.append(edge_measure("w_start", "xinj.gpa", self.half, "fall", 1, ref_edge))
            measures.append(edge_measure("w_end", "xinj.gpa", self.half, "rise", 1, ref_edge))
        if lag_probe:
            names += ["g_fall", "g_rise1", "g_rise2"]
            measures.append(edge_measure("g_fall", "xinj.gpa", self.half, "fall", 1, ref_edge))
            for index in (1, 2):
                measures.append(edge_measure("g_rise%d" % index, "n0", self.half, "rise", index,
                                             ref_edge))
        values = self.simulate(name, band, True, ref_edge, window + 0.4 * period, STEP_TIMING,
                               measures, names)
        edges = {key: values["i_%s_%s" % key] for key in chosen}
        width = values["w_end"] - values["w_start"] if width_probe else None
        lag = (gate_lag(values["g_fall"], [values["g_rise1"], values["g_rise2"]], period)
               if lag_probe else None)
        return edges, width, lag


def measure_window(instant, period):
    return instant + (PULSE_ESTIMATE_UI + SETTLE_PERIODS) * period


def side_by_side(task, jobs):
    """Every job's task at once, one thread and one ngspice process each under the machine's slot cap, with
    the results in the jobs' order. A failure is raised once every job has ended."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(len(jobs), SLOTS)) as pool:
        futures = [pool.submit(task, *job) for job in jobs]
        concurrent.futures.wait(futures)
    return [future.result() for future in futures]


def run(header, netlist, folder, corner, vdd, report, band=None, period_guess=None, reach=WIDE_HALF_SPAN_UI):
    """The phase response at the band nearest 4 GHz, or at band with its period where they are given, with
    points out to reach either side of the stable point."""
    started = cpu_minutes()
    bench = Bench(header, netlist, folder, corner, vdd, report)

    # BAND NEAR 4 GHZ
    if band is None:
        band, period_guess, per_code = bench.choose_band()
        # the period bends upwards over the band code, so the straight line can miss by one code
        if per_code is not None:
            longest = 1.15 * period_guess
            period_check = bench.free_period("check%d" % band, band, 2.1 * longest + 0.8 * period_guess,
                                             longest)
            step = max(-1, min(1, int(round((period_check - TARGET_PERIOD) / per_code))))
            if step and 0 <= band - step <= 31:
                band -= step
                period_check -= step * per_code
            period_guess = period_check
    elif not (period_guess is not None and 0 < period_guess < 2 * TARGET_PERIOD):
        raise MeasureError("a band given without a usable period")

    # TRAIN OF REFERENCE EDGES AND FREE-RUNNING EDGES
    train_widths, power = bench.train(band, period_guess)
    report("pulse widths over the train %s ps" % " ".join("%.1f" % (w * 1e12) for w in train_widths))
    report("injector supply %.1f uW over one reference period" % (power * 1e6))
    first = RESTART_PERIODS * period_guess
    latest = first + 1.05 * period_guess
    natural = bench.natural(band, period_guess, measure_window(latest, period_guess)
                            + NATURAL_MARGIN_PERIODS * period_guess)
    rising = natural[("n0", "rise")]
    period = period_from_edges(rising)
    anchor = rising[np.searchsorted(rising, first)]

    def measure(name, fraction, width_probe=False, lag_probe=False):
        # the earliest instant at this phase after the restart
        instant = anchor + fraction * period
        instant -= period * math.floor((instant - first) / period)
        edges, width, lag = bench.injected(name, band, instant, natural, period, width_probe,
                                           lag_probe)
        shift, spread = phase_shift_ui(natural, edges, period)
        if spread > EDGE_SPREAD_LIMIT_UI:
            raise MeasureError("ring not settled after the pulse in %s (spread %.4f UI)"
                               % (name, spread))
        phase = phase_error_ui(rising, instant, period)
        report("%s: phase %+.4f shift %+.5f spread %.5f" % (name, phase, shift, spread))
        return phase, shift, width, lag

    # SWEEP OVER ONE PERIOD
    swept = side_by_side(measure, [("sweep%d" % index, index / SWEEP_POINTS, index == 0)
                                   for index in range(SWEEP_POINTS)])
    phases = [phase for phase, _, _, _ in swept]
    shifts = [shift for _, shift, _, _ in swept]
    width = steady_width(train_widths + [swept[0][2]], period)

    # DENSE POINTS AROUND THE STABLE POINT, AND WIDER ONES OUT TO REACH
    # The wider points carry on the dense points' names, because the model bench reads every point under
    # one of the two names.
    zero = lock_point(phases, shifts)
    known = [float(wrap_ui(phase - zero)) for phase in phases]
    offsets = dense_offsets()
    offsets += wide_offsets(known, outer=reach)
    jobs = [("dense%d" % index, float((-(zero + offset)) % 1.0), False, offset == 0)
            for index, offset in enumerate(offsets)]
    measured = side_by_side(measure, jobs)
    dense = [(phase, shift) for phase, shift, _, _ in measured]
    lags = [lag for _, _, _, lag in measured if lag is not None]
    if len(lags) != 1:
        raise MeasureError("no dense point at the stable point")
    lag = lags[0]
    report("ring edge at the stable point %+.2f ps after the gate's falling edge" % (lag * 1e12))

    result = figures(phases, shifts, dense, zero)
    result["points"] = sorted(zip(phases, shifts)) + sorted(dense)
    result.update({"pulse_width_ps": width * 1e12, "pulse_width_t": width / period, "band": band,
                   "strength": bench.strength, "period_ps": period * 1e12, "gate_lag_ps": lag * 1e12,
                   "injector_power_uw": power * 1e6})
    report("corner %s band %d strength %d period %.2f ps (%.3f GHz) stable point %+.4f UI"
           % (corner, band, bench.strength, period * 1e12, 1e-9 / period, result["lock_point_ui"]))
    report("steady pulse width %.2f ps, %.3f of the period" % (width * 1e12, width / period))
    report("ngspice runs %d, time points %d" % (bench.runs, bench.steps))
    try:
        result["cpu_cycle_min"] = cycle_cost(cpu_minutes() - started, bench.steps)
    except BenchError as error:
        raise MeasureError(str(error)) from None
    report("cpu_cycle_min: CPU-minutes of %d time points of the injection deck (ring, injector, bias and "
           "buffers), one reference cycle at 125 steps a ring period" % STEPS_PER_CYCLE)
    return result


def write_spiceinit(folder, environ=os.environ):
    """Start-up file for a hand run. Under signoff, SPICE_USERINIT_DIR already names one."""
    if environ.get("SPICE_USERINIT_DIR"):
        return
    if not environ.get("PDK_ROOT"):
        raise MeasureError("PDK_ROOT is not set")
    models = Path(environ["PDK_ROOT"]) / OSDI
    if not models.is_file():
        raise MeasureError("%s does not exist" % models)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
                                       "osdi %s\n" % models)


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        print("environment variable %s is not set" % missing, file=sys.stderr)
        return 2
    vdd_text = os.environ.get("SIGNOFF_VDD")
    if vdd_text is None:
        match = re.search(r"\bvdd\s*=\s*([0-9.eE+-]+)", header.read_text())
        vdd_text = match.group(1) if match else None
    if vdd_text is None:
        print("supply voltage not found", file=sys.stderr)
        return 2
    folder.mkdir(parents=True, exist_ok=True)
    details = open(folder / "injection.txt", "w")

    def report(text):
        print(text, file=sys.stderr)
        details.write(text + "\n")
        details.flush()

    try:
        write_spiceinit(folder)
        result = run(header, netlist, folder, corner, float(vdd_text), report)
    except MeasureError as error:
        report("injection bench failed: %s" % error)
        return 1
    for name in ("pmax_ui", "beta", "lock_range_pct", "lock_range_advance_pct", "lock_range_retard_pct",
                 "pulse_cap_ui", "lock_point_ui",
                 "pulse_width_ps", "pulse_width_t", "gate_lag_ps", "injector_power_uw", "band",
                 "strength"):
        print("%s = %.6g" % (name, result[name]))
    print("cpu_min = %.3g" % cpu_minutes())
    print("cpu_cycle_min = %.3g" % result["cpu_cycle_min"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
