"""Reference-stop bench: shortest output pulse while the reference stops and returns at eight phases."""
import sys

import numpy as np

import lib  # noqa: F401  puts benches/lib, the shared measurement code, on the import path
from benchlib import BenchError, figure, main
import lockstate
import measure

LOCKED_CYCLES = 6  # reference edges after the settle rule holds; the window then runs 11 ns to the stop
PARK = 0.75  # share of a reference period from the last edge to the lock run's end, with the reference low
STOP = 10e-9  # stands for the 50 ns stop: the bench prints the drift that shows the state is settled
RETURNS = 8
INJECTIONS = 3  # reference edges of each return run
AFTER_LAST = 0.4e-9  # the pulses that the last injection shortens lie within a ring period and a half of it
RETURN_DELAY = 0.3e-9  # earliest return after the restart, past its first ring cycle
DRIFT_SPAN = 2e-9  # length of the early and late stretches of the stop that are compared


# MEASUREMENT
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
    """High and low times of one output."""
    _, widths, high = pulses(rises, falls)
    return widths[high], widths[~high]


def shortest_pulse(records, after=-np.inf):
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
    """Two waveforms end to end, the second shifted by offset and its first point dropped, because it
    repeats the snapshot that ended the first."""
    (time_a, value_a), (time_b, value_b) = first, second
    if time_b.size < 2 or abs(time_b[0]) > 1e-15:
        raise measure.MeasureError("the continuing run does not start at zero")
    return np.concatenate([time_a, time_b[1:] + offset]), np.concatenate([value_a, value_b[1:]])


# BENCH
def shortest_return(widths):
    """Shortest pulse over the returns and the index of its return; a missing return fails."""
    widths = np.asarray(list(widths), dtype=float)
    if widths.ndim != 1 or widths.size == 0 or not np.all(np.isfinite(widths)) or np.any(widths <= 0):
        raise measure.MeasureError("every return must give a positive finite pulse")
    index = int(np.argmin(widths))
    return float(widths[index]), index


def return_edges(time, phase, level, stop_end, delay):
    """Reference edges of the return runs, relative to the restart: the first lands on the ring's lock
    phase after RETURN_DELAY, the others step by an eighth of the free-running period. The lock phase is
    the given delay from a reference edge to the next ph0 edge."""
    edges = measure.crossings(time, phase, level)
    late = edges[edges > stop_end - DRIFT_SPAN]
    if late.size < 3:
        raise BenchError("ring did not run at the end of the stop")
    period = float(np.mean(np.diff(late)))
    upcoming = late[-1] - stop_end
    while upcoming - delay < RETURN_DELAY:
        upcoming += period
    first = upcoming - delay
    return [first + index * period / RETURNS for index in range(RETURNS)], period


def drift(time, phase, bias, level, start, end):
    """Change of the free-running period and of the bias outputs between the early and late stretch."""
    edges = measure.crossings(time, phase, level)
    early = edges[(edges >= start + 1e-9) & (edges < start + 1e-9 + DRIFT_SPAN)]
    late = edges[(edges >= end - DRIFT_SPAN) & (edges < end)]
    if early.size < 3 or late.size < 3:
        raise BenchError("too few free-running edges in the stop")
    period_early = np.mean(np.diff(early))
    period_late = np.mean(np.diff(late))
    change = (period_late / period_early - 1) * 100
    shifts = []
    for column in bias:
        first = (time >= early[0]) & (time <= early[-1])
        last = (time >= late[0]) & (time <= late[-1])
        shifts.append(abs(column[last].mean() - column[first].mean()))
    return change, max(shifts) if shifts else 0.0, late[0] - early[0]


def bench(corner):
    design = lockstate.Design(corner)
    band, code, frequency, _ = lockstate.nominal_codes(design)
    lock_point = lockstate.lock_point(corner)
    reference_period = 1 / lockstate.REFERENCE
    half = corner.vdd / 2
    probes = lockstate.phase_probes(design) + ["v(ref)"]

    # lock until settled, then LOCKED_CYCLES more reference edges, parked in the low half after the last
    cold = lockstate.travelling_start(corner.vdd)
    first_edge, _ = lockstate.first_reference_edge(design, band, code, cold, lock_point)
    lock = lockstate.settled_lock_run(design, "lock", band, code, first_edge, probes, cold, LOCKED_CYCLES, PARK)
    print(lock.cost_line(), file=sys.stderr)
    figure("cpu_cycle_min", lock.cpu / lock.cycles)
    print("injection-instant phase by cycle, ps: " + " ".join(f"{lag * 1e12:.3f}" for lag in lock.lags),
          file=sys.stderr)
    if lock.settled is None:
        raise BenchError(f"the lock did not settle within {lockstate.SETTLE_CAP} reference cycles, so no stop is run "
                         f"(movement still to come {lock.left * 1e12:.3f} ps)")
    window = lockstate.window_edges(lock.references, lock.settled, LOCKED_CYCLES - 1)
    outputs = lockstate.phase_columns(design, lock.columns)
    ring_edges = measure.crossings(lock.time, outputs[0], half)
    held, counts = lockstate.lock_held(ring_edges, window)
    if not held:
        raise BenchError(f"not locked before the stop: ring cycles per reference cycle {list(counts)}")
    delay = float(measure.first_after(ring_edges, window).mean())
    window_start = window[0] + delay - lockstate.target_period() / 32
    stop_start = window[-1] + reference_period / 2
    park = float(lock.time[-1])
    stop_end = stop_start + STOP

    # the stop, from the parked state
    probes += [f"v({net})" for net in sorted(design.bias_nets)]
    stop_time, stop_columns, start = lockstate.lock_run(design, "stop", band, code, "0", stop_end - park, probes,
                                                        lock.levels)
    stop_outputs = lockstate.phase_columns(design, stop_columns)
    change, bias_shift, span = drift(stop_time + park, stop_outputs[0], stop_columns[17:], half, stop_start,
                                     stop_end)
    keep = lock.time >= window_start
    before = {index: joined((lock.time[keep], outputs[index][keep]), (stop_time, stop_outputs[index]), park)
              for index in range(16)}

    # returns at eight phases over one ring period
    edges, period = return_edges(stop_time + park, stop_outputs[0], half, stop_end, delay)
    reach = (INJECTIONS - 1) * reference_period
    shortest = []
    for index, edge in enumerate(edges):
        probes = lockstate.phase_probes(design)
        run_time, run_columns, _ = lockstate.lock_run(design, f"return_{index}", band, code,
                                                      lockstate.reference_source(edge), edge + reach + AFTER_LAST,
                                                      probes, start, snapshot=False)
        run_outputs = lockstate.phase_columns(design, run_columns)
        records = []
        for output in range(16):
            whole_time, whole_value = joined(before[output], (run_time, run_outputs[output]), stop_end)
            records.append((measure.crossings(whole_time, whole_value, half, "rise"),
                            measure.crossings(whole_time, whole_value, half, "fall")))
        width, output = shortest_pulse(records)
        last, _ = shortest_pulse(records, stop_end + edge + reach)
        shortest.append(width)
        print(f"return {index}: reference back {(edge - edges[0]) / period:.3f} of a ring period after the lock phase, "
              f"shortest pulse {width / lockstate.target_period() * 100:.1f} % on ph{output}, "
              f"{last / lockstate.target_period() * 100:.1f} % after the last reference edge")

    width, _ = shortest_return(shortest)
    figure("min_pulse_pct", width / lockstate.target_period() * 100)
    figure("stop_period_change_pct", change)
    figure("stop_bias_shift_mv", bias_shift * 1e3)
    figure("band", band)
    figure("trim", code)
    figure("free_running_error_pct", (frequency * lockstate.target_period() - 1) * 100)
    figure("lock_point_ui", lock_point)
    figure("lock_delay_ps", delay * 1e12)
    figure("settle_cycles", lock.settled)
    figure("settle_left_ps", lock.left * 1e12)
    figure("cpu_min", lockstate.cpu_minutes())
    print(f"window: {(stop_start - window_start) * 1e9:.1f} ns before the stop, from the first reference edge after "
          f"the settle rule held (cycle {lock.settled}), to {(reach + AFTER_LAST) * 1e9:.1f} ns after the first "
          f"reference edge of each return ({INJECTIONS} injections), against 10 ns and 40 ns in the architecture; "
          f"the stop ran {STOP * 1e9:.0f} ns on transistors against 50 ns, with the period and bias compared "
          f"{span * 1e9:.1f} ns apart inside it", file=sys.stderr)


def checked(corner):
    try:
        bench(corner)
    except measure.MeasureError as error:
        raise BenchError(f"measurement failed: {error}") from None


if __name__ == "__main__":
    main(checked)
