"""Edge-time measurements on simulated waveforms: crossings, frequency, lock, settling and time-interval error."""
import math

import numpy as np


class MeasureError(ValueError):
    pass


def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds a non-finite value")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time does not increase")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Times where the waveform crosses level, linearly interpolated."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    time, value = _checked(time, value)
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    with np.errstate(invalid="ignore", divide="ignore"):
        share = np.where(v1 != v0, (level - v0) / (v1 - v0), 0.0)
    return t0 + share * (t1 - t0)


def mean_frequency(edges, periods):
    """Frequency from the last given number of whole periods between edges of one sense."""
    edges = np.asarray(edges, dtype=float)
    if periods < 1 or edges.size < periods + 1:
        raise MeasureError(f"{periods} periods need {periods + 1} edges, found {edges.size}")
    span = edges[-1] - edges[-1 - periods]
    if not span > 0 or not np.all(np.diff(edges[-1 - periods:]) > 0):
        raise MeasureError("edges do not increase")
    return periods / span


def cycles_per_interval(edges, marks):
    """Number of edges in each interval [marks[i], marks[i+1])."""
    edges = np.asarray(edges, dtype=float)
    marks = np.asarray(marks, dtype=float)
    if marks.ndim != 1 or marks.size < 2:
        raise MeasureError("need two or more marks")
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(marks))) or np.any(np.diff(marks) <= 0):
        raise MeasureError("edges and marks must be finite and the marks must increase")
    return np.array([np.count_nonzero((edges >= start) & (edges < stop)) for start, stop in zip(marks[:-1], marks[1:])])


def first_after(edges, marks):
    """For every mark, the delay to the first edge at or after it."""
    edges = np.sort(np.asarray(edges, dtype=float))
    marks = np.asarray(marks, dtype=float)
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(marks))):
        raise MeasureError("an edge or a mark is not a finite time")
    index = np.searchsorted(edges, marks)
    if np.any(index >= edges.size):
        raise MeasureError("a mark has no edge after it")
    return edges[index] - marks


def tie_peak_to_peak(edges, period):
    """Peak-to-peak time-interval error against an ideal grid of the given period, offset fitted."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2 or not period > 0:
        raise MeasureError("need two or more edges and a positive period")
    index = np.rint((edges - edges[0]) / period)
    if np.any(np.diff(index) != 1):
        raise MeasureError("edges skip or repeat a grid slot")
    error = edges - index * period
    error -= error.mean()
    return float(error.max() - error.min())


def worst(values):
    """Largest of a set of per-output figures; a missing one fails."""
    values = np.asarray(list(values), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("a figure is missing")
    return float(values.max())


def locked(ring_edges, ref_edges, cycles=4, ratio=8, settle_s=1e-12):
    """Exact count and a steady injection-instant phase over the last reference cycles."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.size < cycles + 1:
        raise MeasureError(f"need {cycles + 1} reference edges, found {ref_edges.size}")
    window = ref_edges[-(cycles + 1):]
    counts = cycles_per_interval(ring_edges, window)
    phase = first_after(ring_edges, window)
    movement = float(np.max(np.abs(np.diff(phase))))
    return bool(np.all(counts == ratio) and movement < settle_s), counts, movement


# SETTLE RULE
SETTLE_LEFT = 0.1e-12  # movement still to come at which a locked phase counts as settled
RATIO_MOVES = 4  # moves whose median size ratio gives r


def settle_rule_lines(half, ring_period, count=RATIO_MOVES):
    """ngspice control lines, run once a reference cycle inside the caller's loop, that measure the
    injection-instant phase as lag (the reference edge after mark to the next ph0 edge), its move from the
    cycle before, wrapped by a ring period, and, once count moves are known, the movement still to come as
    left, from the median ratio of successive moves as remaining_movement takes it. The caller starts moves,
    lag and left, and size0 to size(count-1), at zero, one and zero."""
    sizes = [f"size{index}" for index in range(count)]
    ratios = [f"ratio{index}" for index in range(1, count)]
    lines = [
        f"  meas tran refedge when v(ref)={half:.4f} rise=1 td=$&mark",
        f"  meas tran now trig v(ref) val={half:.4f} rise=1 td=$&mark targ v(ph0) val={half:.4f} rise=1 td=$&refedge",
        "  if cycle gt 0",
        "    let move = now - lag",
        f"    if move gt {ring_period / 2:.6e}",
        f"      let move = move - {ring_period:.6e}",
        "    end",
        f"    if move lt {-ring_period / 2:.6e}",
        f"      let move = move + {ring_period:.6e}",
        "    end",
        *[f"    let {older} = {newer}" for older, newer in zip(sizes[:-1], sizes[1:])],
        f"    let {sizes[-1]} = abs(move)",
        "    let moves = moves + 1",
        "  end",
        "  let lag = now",
        f"  if moves ge {count}"]
    # a move after a zero move counts as an infinite ratio
    for ratio, before, after in zip(ratios, sizes[:-1], sizes[1:]):
        lines += [f"    if {before} gt 0",
                  f"      let {ratio} = {after} / {before}",
                  "    else",
                  f"      let {ratio} = 0",
                  f"      if {after} gt 0",
                  f"        let {ratio} = 1e9",
                  "      end",
                  "    end"]
    # median of the ratios as their sum less the lowest and the highest
    lines += ["    let low = " + ratios[0], "    let high = " + ratios[0]]
    for ratio in ratios[1:]:
        lines += [f"    if {ratio} lt low", f"      let low = {ratio}", "    end",
                  f"    if {ratio} gt high", f"      let high = {ratio}", "    end"]
    lines += [
        "    let ratio = " + " + ".join(ratios) + " - low - high",
        "    if ratio lt 1",
        f"      let left = {sizes[-1]} * ratio / (1 - ratio)",
        "    else",
        "      let left = 1",
        "    end",
        "  end"]
    return lines


def remaining_movement(moves, count=RATIO_MOVES):
    """Movement still to come of a geometric pull-in: the last move times r / (1 - r).

    r is the median ratio of successive move sizes over the last count moves, so one noisy move does not
    decide it. A missing or non-finite move, too few moves, or r of 1 or more gives infinity. Sizes are
    compared rather than signed moves, so an alternating trace is judged by how fast it shrinks.
    """
    try:
        moves = np.asarray(moves, dtype=float)
    except (TypeError, ValueError):
        return math.inf
    if moves.ndim != 1 or count < 2 or moves.size < count or not np.all(np.isfinite(moves)):
        return math.inf
    sizes = np.abs(moves[-count:])
    ratios = []
    for before, after in zip(sizes[:-1], sizes[1:]):
        if before > 0:
            ratios.append(after / before)
        else:
            ratios.append(0.0 if after == 0 else math.inf)
    ratio = float(np.median(ratios))
    if not ratio < 1:
        return math.inf
    return float(sizes[-1] * ratio / (1 - ratio))
