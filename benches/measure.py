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
    if not span > 0:
        raise MeasureError("edges do not increase")
    return periods / span


def cycles_per_interval(edges, marks):
    """Number of edges in each interval [marks[i], marks[i+1])."""
    edges = np.asarray(edges, dtype=float)
    marks = np.asarray(marks, dtype=float)
    if marks.size < 2:
        raise MeasureError("need two or more marks")
    return np.array([np.count_nonzero((edges >= start) & (edges < stop)) for start, stop in zip(marks[:-1], marks[1:])])


def first_after(edges, marks):
    """For every mark, the delay to the first edge at or after it."""
    edges = np.sort(np.asarray(edges, dtype=float))
    marks = np.asarray(marks, dtype=float)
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


def remaining_movement(moves, count=4):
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
