"""Spacing bench: adjacent phase-spacing error in lock at 4.0 GHz under threshold mismatch, 8 fixed seeds."""
import resource
import sys

import numpy as np

from benchlib import BenchError, figure, main
import lockstate
import measure

SEEDS = range(1, 9)
NOMINAL_CYCLES = 3  # reference cycles of the mismatch-free lock whose end state starts every seed
# The window opens at the first injection of each seed's run. The seed starts from the mismatch-free
# lock state, so its own lock phase is a few ps away and most of that is pulled in by the first
# injection; the bench prints how far the injection-instant phase still moves.
MEASURE_CYCLES = 4
SNAPSHOT_LEAD = 0.2  # share of a reference period from the snapshot to the next rising edge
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
    """Trim the seed, then lock it and return its pair errors and lock facts."""
    reference_period = 1 / lockstate.REFERENCE
    band, seed_code, seed_frequency, measured = seed_trim(design, seed, band, code, slope, start)
    stop = lead + MEASURE_CYCLES * reference_period + 0.15e-9
    probes = lockstate.phase_probes(design) + ["v(ref)"]
    time, columns, _ = lockstate.lock_run(design, f"seed_{seed}", band, seed_code, lockstate.reference_source(lead),
                                          stop, probes, start, seed, snapshot=False)
    outputs = lockstate.phase_columns(design, columns)
    half = design.corner.vdd / 2
    reference = measure.crossings(time, columns[16], half)
    if reference.size < MEASURE_CYCLES + 1:
        raise BenchError(f"seed {seed}: {reference.size} reference edges, too few")
    window = reference[:MEASURE_CYCLES + 1]
    rising = [measure.crossings(time, outputs[index], half) for index in range(16)]
    counts = measure.cycles_per_interval(rising[0], window)
    if not np.all(counts == 8):
        raise BenchError(f"seed {seed} is not locked: ring cycles per reference cycle {list(counts)}")
    phase = measure.first_after(rising[0], window[:-1])
    # The window opens midway between ph15 and ph0, so no output has an edge near either end and
    # every output counts the same cycles while the lock phase still moves by a few ps.
    opening = window[0] + phase[0] - lockstate.target_period() / 32
    errors = spacing_errors(rising, opening, opening + MEASURE_CYCLES * reference_period, lockstate.target_period())
    residual = (seed_frequency * lockstate.target_period() - 1) * 100
    return errors, band, seed_code, residual, measured, float(np.ptp(phase))


def bench(corner):
    design = lockstate.Design(corner)
    band, code, frequency, slope = lockstate.nominal_codes(design)
    reference_period = 1 / lockstate.REFERENCE

    # mismatch-free lock from a placed reference edge
    cold = lockstate.travelling_start(corner.vdd)
    first_edge, _ = lockstate.first_reference_edge(design, band, code, cold)
    lead = SNAPSHOT_LEAD * reference_period
    stop = first_edge + NOMINAL_CYCLES * reference_period - lead
    time, (phase, reference), start = lockstate.lock_run(design, "nominal", band, code,
                                                         lockstate.reference_source(first_edge), stop,
                                                         ["v(ph0)", "v(ref)"], cold)
    half = corner.vdd / 2
    counts = measure.cycles_per_interval(measure.crossings(time, phase, half), measure.crossings(time, reference, half))
    if counts.size != NOMINAL_CYCLES - 1 or not np.all(counts == 8):
        raise BenchError(f"mismatch-free ring is not locked: ring cycles per reference cycle {list(counts)}")

    # A seed that cannot be trimmed or locked fails the bench, after the others have run.
    worst, every, failed = [], [], []
    for seed in SEEDS:
        try:
            errors, seed_band, seed_code, residual, measured, movement = seed_run(design, seed, band, code, slope,
                                                                                  start, lead)
        except (BenchError, measure.MeasureError) as error:
            print(f"seed {seed} failed: {error}")
            failed.append(seed)
            continue
        pair, value = worst_pair(errors)
        worst.append(value)
        every.append(errors)
        print(f"seed {seed}: worst pair ph{pair}-ph{(pair + 1) % 16} {errors[pair] * 1e12:+.3f} ps, "
              f"band {seed_band}, trim {seed_code}, "
              f"free-running error {residual:+.3f} % ({'run' if measured else 'line through two runs'}), "
              f"injection-instant phase moved {movement * 1e12:.2f} ps; "
              "pairs ps: " + " ".join(f"{error * 1e12:+.2f}" for error in errors))
        figure(f"seed{seed}_spacing_error_ps", value * 1e12)

    figure("band", band)
    figure("trim", code)
    figure("free_running_error_pct", (frequency * lockstate.target_period() - 1) * 100)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figure("cpu_min", (used.ru_utime + used.ru_stime) / 60)
    if failed:
        raise BenchError(f"seeds {', '.join(map(str, failed))} of {len(SEEDS)} were not measured, so spacing_error_ps "
                         "is not printed")
    figure("spacing_error_ps", measure.worst(worst) * 1e12)
    print("mean over the seeds by pair, ps: " + " ".join(f"{error * 1e12:+.2f}" for error in np.mean(every, axis=0)))
    print(f"step {lockstate.STEP}, {MEASURE_CYCLES} reference cycles measured per seed from its first injection",
          file=sys.stderr)


def checked(corner):
    try:
        bench(corner)
    except measure.MeasureError as error:
        raise BenchError(f"measurement failed: {error}") from None


if __name__ == "__main__":
    main(checked)
