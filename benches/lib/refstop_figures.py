import math

import numpy as np

import measure


# PULSES
def pulses(rises, falls):
    """Start, width and level (True for high) of every whole pulse between alternating crossings."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    if rises.ndim != 1 or falls.ndim != 1 or not (np.all(np.isfinite(rises)) and np.all(np.isfinite(falls))):
        raise measure.MeasureError("crossings must be finite 1-D arrays")
    times = np.concatenate([rises, falls])
    rising = np.concatenate([np.ones(rises.size, bool), np.zeros(falls.size, bool)])
    order = np.argsort(times, kind="stable")
    times, rising = times[order], rising[order]
    if times.size < 2:
        raise measure.MeasureError("an output shows fewer than two crossings")
    if np.any(rising[1:] == rising[:-1]) or np.any(np.diff(times) <= 0):
        raise measure.MeasureError("rising and falling crossings do not alternate")
    return times[:-1], np.diff(times), rising[:-1]


def high_low_times(rises, falls):
    _, widths, high = pulses(rises, falls)
    return widths[high], widths[~high]


def shortest_pulse(records, after=-math.inf):
    """Shortest high or low time over records of (rises, falls), counting pulses that start at or
    after the given time, with the index of its record."""
    best = None
    for index, (rises, falls) in enumerate(records):
        starts, widths, _ = pulses(rises, falls)
        widths = widths[starts >= after]
        if widths.size and (best is None or widths.min() < best[0]):
            best = (float(widths.min()), index)
    if best is None:
        raise measure.MeasureError("no whole pulse in any record")
    return best


def joined(first, second, offset):
    """Two waveforms end to end, the second shifted by offset. Its first point is dropped because it
    repeats the snapshot that ended the first."""
    (time_a, value_a), (time_b, value_b) = first, second
    if time_b.size < 2 or abs(time_b[0]) > 1e-15:
        raise measure.MeasureError("the continuing run does not start at zero")
    return np.concatenate([time_a, time_b[1:] + offset]), np.concatenate([value_a, value_b[1:]])


# RETURNS
def return_offsets(count):
    """Shares of a ring period after the lock phase at which the returns put their first reference edge."""
    if not isinstance(count, int) or count < 1:
        raise measure.MeasureError(f"{count} returns cannot sweep a ring period")
    return [index / count for index in range(count)]


def phase_error_ui(offset):
    """Phase error that a return starts with, in UI, wrapped into [-0.5, 0.5)."""
    if not math.isfinite(offset):
        raise measure.MeasureError("return offset is not finite")
    return (offset + 0.5) % 1.0 - 0.5


def return_edges(ring_edges, end, delay, offsets, earliest):
    """First reference edge of each return, relative to the restart at end. The return at offset 0 puts its
    edge the lock delay (reference edge to the next ph0 rise) ahead of a rising ph0 edge, and the others
    follow by their share of the measured ring period. The edge of the first return is the earliest that
    lies at least `earliest` after the restart."""
    ring_edges = np.asarray(ring_edges, dtype=float)
    if ring_edges.ndim != 1 or ring_edges.size < 3 or not np.all(np.isfinite(ring_edges)):
        raise measure.MeasureError("need three or more finite ph0 rising edges before the restart")
    if np.any(np.diff(ring_edges) <= 0) or ring_edges[-1] > end:
        raise measure.MeasureError("ph0 edges must increase and lie before the restart")
    if not (math.isfinite(delay) and delay >= 0 and earliest >= 0):
        raise measure.MeasureError("lock delay and earliest return must be finite and not negative")
    period = float(np.mean(np.diff(ring_edges)))
    if not delay < period:
        raise measure.MeasureError("the lock delay exceeds a ring period")
    upcoming = ring_edges[-1] - end
    while upcoming - delay < earliest:
        upcoming += period
    first = upcoming - delay
    return [first + offset * period for offset in offsets], period


# CORRECTIONS
LAG_REACH = 1.25  # ring periods; an injection that retards the ring pushes the next ph0 rise past one period


def return_trace(rows, reference_period, ring_period):
    """Reference edges and injection-instant phases that a return echoed as rows of (cycle, edge, whole fs,
    fraction of a fs). A cut or unparsed row, a skipped cycle, an edge out of step or a phase outside
    LAG_REACH ring periods fails."""
    if not rows or any(len(row) != 4 for row in rows):
        raise measure.MeasureError("the return echoed no trace row, or one cut short or too long")
    try:
        values = np.array([[float(value) for value in row] for row in rows])
    except ValueError:
        raise measure.MeasureError("a trace row of the return does not parse") from None
    if not np.all(np.isfinite(values)):
        raise measure.MeasureError("a trace row holds a non-finite value")
    if not np.array_equal(values[:, 0], np.arange(len(rows))):
        raise measure.MeasureError("the trace skips or repeats a cycle")
    references = values[:, 1]
    lags = (values[:, 2] + values[:, 3]) * 1e-15
    if np.any(np.abs(np.diff(references) - reference_period) > 0.05 * reference_period):
        raise measure.MeasureError("a reference edge of the trace is out of step")
    if np.any(lags < 0) or np.any(lags > LAG_REACH * ring_period):
        raise measure.MeasureError("a phase of the trace lies outside its reach")
    return references, lags


def corrections(lags, ring_period):
    """Moves of the injection-instant phase from one reference edge to the next, each the short way round a
    ring period, so that a phase measured past the next ring edge does not read as a whole period."""
    lags = np.asarray(lags, dtype=float)
    if lags.ndim != 1 or lags.size < 2 or not np.all(np.isfinite(lags)) or not ring_period > 0:
        raise measure.MeasureError("need two or more finite injection-instant phases and a ring period")
    if np.any(lags < 0) or np.any(lags > LAG_REACH * ring_period):
        raise measure.MeasureError("an injection-instant phase lies outside its reach")
    return (np.diff(lags) + ring_period / 2) % ring_period - ring_period / 2


def passed_peak(moves):
    """Cycle at which a return's corrections have passed their peak, counted in reference edges from its
    first one: the edge that shows a correction no larger than the one before it. None while they still
    grow. A move of index k is the correction that the edge k + 1 shows."""
    sizes = np.abs(np.asarray(moves, dtype=float))
    if sizes.ndim != 1 or not np.all(np.isfinite(sizes)):
        raise measure.MeasureError("corrections must be a finite 1-D trace")
    for index in range(1, sizes.size):
        if sizes[index] <= sizes[index - 1]:
            return index + 1
    return None


def correction_peak(moves):
    """Index and signed value of the largest correction."""
    moves = np.asarray(moves, dtype=float)
    if moves.ndim != 1 or moves.size == 0 or not np.all(np.isfinite(moves)):
        raise measure.MeasureError("corrections must be a finite 1-D trace of one or more moves")
    index = int(np.argmax(np.abs(moves)))
    return index, float(moves[index])


# WORST RETURN
def shortest_return(widths):
    """Shortest pulse over the returns and the index of its return; a missing return fails."""
    widths = np.asarray(list(widths), dtype=float)
    if widths.ndim != 1 or widths.size == 0 or not np.all(np.isfinite(widths)) or np.any(widths <= 0):
        raise measure.MeasureError("every return must give a positive finite pulse")
    index = int(np.argmin(widths))
    return float(widths[index]), index


def neighbour_step(widths):
    """Largest change of the shortest pulse between returns next to each other on the ring period, the last
    and the first included because the offsets wrap, with the pair's indices."""
    widths = np.asarray(list(widths), dtype=float)
    if widths.ndim != 1 or widths.size < 2 or not np.all(np.isfinite(widths)):
        raise measure.MeasureError("need two or more finite return widths")
    steps = np.abs(np.roll(widths, -1) - widths)
    index = int(np.argmax(steps))
    return float(steps[index]), (index, (index + 1) % widths.size)


# TIME STEP
def step_serves(coarse, fine, limit):
    """Change of a minimum figure from the coarse step to twice the steps, and whether it stays under a tenth of
    the margin that the finer run leaves over its limit."""
    if not all(math.isfinite(value) for value in (coarse, fine, limit)):
        raise measure.MeasureError("step comparison needs finite figures and limit")
    margin = fine - limit
    change = fine - coarse
    return change, margin > 0 and abs(change) < margin / 10


# STOP
def stop_drift(edges, start, end, span, settle=1e-9):
    """Change of the free-running period in % between the stretch `settle` after the start of the stop and its
    last `span`, and the times between the two stretches' first edges."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or not end - start > 2 * span + settle:
        raise measure.MeasureError("stop edges must be finite and the stop long enough for two stretches")
    early = edges[(edges >= start + settle) & (edges < start + settle + span)]
    late = edges[(edges >= end - span) & (edges < end)]
    if early.size < 3 or late.size < 3:
        raise measure.MeasureError("too few free-running edges in a stretch of the stop")
    period_early = np.mean(np.diff(early))
    period_late = np.mean(np.diff(late))
    return float((period_late / period_early - 1) * 100), float(late[0] - early[0])
