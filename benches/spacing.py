"""Spacing bench: adjacent phase-spacing error in lock at 4.0 GHz under threshold mismatch, 8 fixed seeds."""
import sys

import numpy as np

import lib  # noqa: F401  puts benches/lib, the shared measurement code, on the import path
from benchlib import BenchError, figure, main
import lockstate
import measure

SEEDS = range(1, 9)
MEASURE_CYCLES = 4
SNAPSHOT_LEAD = 0.2  # share of a reference period from the snapshot to the next rising edge
WINDOW_END = 0.5  # share of a reference period that a seed's run goes on past its last reference edge
FREE_PERIODS = 2
REACH = 0.001  # a trim code at a range end must still come this close to 8 fref


# MEASUREMENT
def spacing_errors(rising, start, stop, period):
    """Mean delay from each output's rising edge to the next output's, less period/16, for the 16
    adjacent pairs (ph15 to ph0 included), over edges of the first output of the pair in [start, stop).

    Each delay must be under a quarter period, so a missing edge or output or a broken phase order
    fails rather than averaging in. The outputs' edge counts in the window may differ by one at most,
    where the lock phase moves an edge across one end."""
    if len(rising) != 16:
        raise measure.MeasureError(f"need 16 outputs, found {len(rising)}")
    if not (period > 0 and stop > start):
        raise measure.MeasureError("window or period is not positive")
    edges = []
    for index, times in enumerate(rising):
        times = np.asarray(times, dtype=float)
        if times.ndim != 1 or not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
            raise measure.MeasureError(f"edges of output {index} are not increasing finite times")
        edges.append(times)
    counts = set()
    errors = np.empty(16)
    for index in range(16):
        first = edges[index][(edges[index] >= start) & (edges[index] < stop)]
        if first.size == 0:
            raise measure.MeasureError(f"output {index} has no edge in the window")
        counts.add(first.size)
        following = edges[(index + 1) % 16]
        at = np.searchsorted(following, first, side="right")
        if np.any(at >= following.size):
            raise measure.MeasureError(f"output {(index + 1) % 16} has no edge after the last of output {index}")
        delay = following[at] - first
        if np.any(delay > period / 4):
            raise measure.MeasureError(f"output {(index + 1) % 16} does not follow output {index}")
        errors[index] = delay.mean() - period / 16
    if max(counts) - min(counts) > 1:
        raise measure.MeasureError(f"outputs show edge counts from {min(counts)} to {max(counts)} in the window")
    return errors


def worst_pair(errors):
    """Index and magnitude of the largest spacing error."""
    errors = np.asarray(errors, dtype=float)
    if errors.shape != (16,) or not np.all(np.isfinite(errors)):
        raise measure.MeasureError("need 16 finite pair errors")
    index = int(np.argmax(np.abs(errors)))
    return index, float(abs(errors[index]))


def code_on_line(first, second, goal):
    """Trim code nearest the goal on the straight line through two (code, frequency) points, inside
    the 9-bit range, with the frequency that the line gives there."""
    (code_a, frequency_a), (code_b, frequency_b) = first, second
    values = [code_a, frequency_a, code_b, frequency_b, goal]
    if not all(np.isfinite(values)) or code_a == code_b:
        raise measure.MeasureError("two distinct finite trim points are needed")
    slope = (frequency_b - frequency_a) / (code_b - code_a)
    if not slope > 0:
        raise measure.MeasureError("frequency does not rise with the trim code")
    code = int(min(max(round(code_a + (goal - frequency_a) / slope), 0), 511))
    return code, frequency_a + (code - code_a) * slope


def next_band(band, code, estimate, goal):
    """The neighbouring band that calibration would move to when the trim leaves the ring short of 8
    fref at a range end, or None when the trim reaches it. A larger band code runs slower."""
    if not (np.isfinite(estimate) and goal > 0):
        raise measure.MeasureError("estimate and goal must be finite")
    if 0 < code < 511 or abs(estimate / goal - 1) <= REACH:
        return None
    if (code == 511) == (estimate > goal):
        raise measure.MeasureError(f"code {code} lies at the wrong end for an estimate {'above' if estimate > goal else 'below'} the goal")
    following = band + 1 if estimate > goal else band - 1
    return following if 0 <= following <= 31 else None


# BENCH
def seed_trim(design, seed, band, code, slope, start):
    """Band and trim code of a seed as calibration and tracking would leave them, from short
    free-running runs from the lock state: one at the nominal code and one a secant step away. The
    seed's own slope comes from the two, because the mismatch can halve it. Where the trim cannot
    reach 8 fref, the neighbouring band is tried once at the nominal code, as the band search would
    choose it, with the seed's slope for the secant step."""
    goal = 1 / lockstate.target_period()
    for attempt in range(2):
        name = f"free_{seed}_{band}"
        frequency = lockstate.free_frequency(design, f"{name}_{code}", band, code, start, seed, FREE_PERIODS)
        following = int(min(max(code + round((goal - frequency) / slope), 0), 511))
        if following == code:
            chosen, estimate, measured = code, frequency, True
        else:
            second = lockstate.free_frequency(design, f"{name}_{following}", band, following, start, seed,
                                              FREE_PERIODS)
            chosen, estimate = code_on_line((code, frequency), (following, second), goal)
            slope = (second - frequency) / (following - code)
            measured = chosen in (code, following)
            if measured:
                estimate = frequency if chosen == code else second
        moved = next_band(band, chosen, estimate, goal)
        if moved is None and abs(estimate / goal - 1) <= REACH:
            return band, chosen, estimate, measured
        if moved is None:
            break
        tried, band = band, moved
    raise BenchError(f"seed {seed}: the trim leaves the ring {(estimate / goal - 1) * 100:+.2f} % off 8 fref "
                     f"at code {chosen} in band {tried if moved is not None else band}")


def seed_run(design, seed, band, code, slope, start, lead):
    """Trim the seed, lock it until the settle rule holds and return its pair errors and lock facts, or
    None for the errors when the cap stopped the run."""
    band, seed_code, seed_frequency, measured = seed_trim(design, seed, band, code, slope, start)
    probes = lockstate.phase_probes(design) + ["v(ref)"]
    run = lockstate.settled_lock_run(design, f"seed_{seed}", band, seed_code, lead, probes, start,
                                     MEASURE_CYCLES + 1, WINDOW_END, seed=seed, snapshot=False)
    residual = (seed_frequency * lockstate.target_period() - 1) * 100
    facts = {"band": band, "code": seed_code, "residual": residual, "measured": measured, "settled": run.settled,
             "left": run.left}
    if run.settled is None:
        return None, facts
    outputs = lockstate.phase_columns(design, run.columns)
    half = design.corner.vdd / 2
    window = lockstate.window_edges(run.references, run.settled, MEASURE_CYCLES)
    rising = [measure.crossings(run.time, outputs[index], half) for index in range(16)]
    held, counts = lockstate.lock_held(rising[0], window)
    if not held:
        raise BenchError(f"seed {seed} is not locked: ring cycles per reference cycle {list(counts)}")
    phase = measure.first_after(rising[0], window[:-1])
    opening = window_opening(window[0], phase[0])
    errors = spacing_errors(rising, opening, opening + MEASURE_CYCLES / lockstate.REFERENCE,
                            lockstate.target_period())
    facts["movement"] = float(np.ptp(phase))
    return errors, facts


def window_opening(reference_edge, lag):
    """Start of the spacing window: midway between ph15 and ph0 before the first ph0 edge after the opening
    reference edge, so no output has an edge near either end and every output counts the same cycles."""
    if not (np.isfinite(reference_edge) and np.isfinite(lag)) or not 0 <= lag < 1.05 * lockstate.target_period():
        raise measure.MeasureError("opening edge or lag is not a finite time within one ring period")
    return reference_edge + lag - lockstate.target_period() / 32


def bench(corner):
    design = lockstate.Design(corner)
    band, code, frequency, slope = lockstate.nominal_codes(design)
    lock_point = lockstate.lock_point(corner)
    reference_period = 1 / lockstate.REFERENCE

    # mismatch-free lock from a placed reference edge, settled, its state written before the next edge
    cold = lockstate.travelling_start(corner.vdd)
    first_edge, _ = lockstate.first_reference_edge(design, band, code, cold, lock_point)
    nominal = lockstate.settled_lock_run(design, "nominal", band, code, first_edge, ["v(ph0)", "v(ref)"], cold,
                                         0, 1 - SNAPSHOT_LEAD)
    print(nominal.cost_line(), file=sys.stderr)
    figure("cpu_cycle_min", nominal.cpu / nominal.cycles)
    print("nominal injection-instant phase by cycle, ps: " + " ".join(f"{lag * 1e12:.3f}" for lag in nominal.lags),
          file=sys.stderr)
    if nominal.settled is None:
        raise BenchError(f"the mismatch-free lock did not settle within {lockstate.SETTLE_CAP} cycles, so no seed runs")
    half = corner.vdd / 2
    held, counts = lockstate.lock_held(measure.crossings(nominal.time, nominal.columns[0], half),
                                       nominal.references)
    if not held:
        raise BenchError(f"mismatch-free ring is not locked: ring cycles per reference cycle {list(counts)}")
    lead = SNAPSHOT_LEAD * reference_period

    # A seed that cannot be trimmed, settled or locked fails the bench, after the others have run.
    worst, every, failed = [], [], []
    for seed in SEEDS:
        try:
            errors, facts = seed_run(design, seed, band, code, slope, nominal.levels, lead)
        except (BenchError, measure.MeasureError) as error:
            print(f"seed {seed} failed: {error}")
            failed.append(seed)
            continue
        if errors is None:
            print(f"seed {seed}: the settle rule did not hold within {lockstate.SETTLE_CAP} reference cycles "
                  f"(movement still to come {facts['left'] * 1e12:.3f} ps), so it prints no figure")
            failed.append(seed)
            continue
        pair, value = worst_pair(errors)
        worst.append(value)
        every.append(errors)
        print(f"seed {seed}: worst pair ph{pair}-ph{(pair + 1) % 16} {errors[pair] * 1e12:+.3f} ps, "
              f"band {facts['band']}, trim {facts['code']}, free-running error {facts['residual']:+.3f} % "
              f"({'run' if facts['measured'] else 'line through two runs'}), settled at cycle {facts['settled']} "
              f"with {facts['left'] * 1e12:.3f} ps to come, injection-instant phase moved "
              f"{facts['movement'] * 1e12:.2f} ps over the window; pairs ps: "
              + " ".join(f"{error * 1e12:+.2f}" for error in errors))
        figure(f"seed{seed}_spacing_error_ps", value * 1e12)

    figure("band", band)
    figure("trim", code)
    figure("free_running_error_pct", (frequency * lockstate.target_period() - 1) * 100)
    figure("lock_point_ui", lock_point)
    figure("cpu_min", lockstate.cpu_minutes())
    if failed:
        raise BenchError(f"seeds {', '.join(map(str, failed))} of {len(SEEDS)} were not measured, so spacing_error_ps "
                         "is not printed")
    figure("spacing_error_ps", measure.worst(worst) * 1e12)
    print("mean over the seeds by pair, ps: " + " ".join(f"{error * 1e12:+.2f}" for error in np.mean(every, axis=0)))
    print(f"step {lockstate.STEP}, {MEASURE_CYCLES} reference cycles measured per seed once the movement still to "
          f"come was under {measure.SETTLE_LEFT * 1e12:.1f} ps", file=sys.stderr)


def checked(corner):
    try:
        bench(corner)
    except measure.MeasureError as error:
        raise BenchError(f"measurement failed: {error}") from None


if __name__ == "__main__":
    main(checked)
