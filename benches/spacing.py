"""Spacing bench: adjacent phase-spacing error in lock at 4.0 GHz under threshold mismatch, 8 fixed seeds."""
import concurrent.futures
import copy
import math
import os
import sys

import numpy as np

import lib  # noqa: F401  puts benches/lib, the shared measurement code, on the import path
from benchlib import BenchError, figure, main
import lockstate
import loop
import measure

SEEDS = tuple(range(1, 9))
MEASURE_CYCLES = 4
SNAPSHOT_LEAD = 0.2  # share of a reference period from a written state to the next rising edge
FREE_PERIODS = 2
REACH = 0.001  # a trim code at a range end must still come this close to 8 fref
# Two free-running runs of two periods read a trim slope only over many codes; the trim search's last
# step of one or two codes gave slopes up to 4 times off at tt.
SLOPE_SPAN = 32
# The divider and sampler stay in every deck, because the tracking point is where their bb_sample turns
# over. Only the monitor front end is replaced by its gate loads.
LEFT_OUT = ("monitor_counter",)
ALIGN_DELAY = 30e-12  # div_rst falls this long after the second reference edge, as the logic releases it
NOMINAL_STEP_CODES = 3  # second mismatch-free lock, this many codes toward the turn-over, for the margin slope
TRACK_RUNS = 3  # lock runs a seed may take to reach a code next to its turn-over
# 125 steps a period. A 4 ps step moved seed 3's worst pair by 0.105 ps at tt, not under a tenth of the
# figure's margin, so it is not taken (doc/notes/spacing-step.md).
STEP = "2p"
SAMPLING_PROBES = ["v(ref)", "v(xip.xsampler.sclk)", "v(xip.xsampler.db)", "v(bb_sample)"]


# EDGES AND PAIRS
def rising_edges(time, outputs, level):
    """Rising mid-level crossings of each of the 16 outputs. Only rising edges are compared, because a
    buffer's duty error moves its falling edges and not the spacing that a lane's sampler uses."""
    if len(outputs) != 16:
        raise measure.MeasureError(f"need 16 outputs, found {len(outputs)}")
    return [measure.crossings(time, outputs[index], level, "rise") for index in range(16)]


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


def worst_seed(values):
    """Seed and value of the largest per-seed figure; an empty set or a missing figure fails."""
    if not values:
        raise measure.MeasureError("no seed has a figure")
    for seed, value in values.items():
        if value is None or not math.isfinite(value) or value < 0:
            raise measure.MeasureError(f"seed {seed} has no usable figure")
    seed = max(values, key=lambda one: values[one])
    return seed, float(values[seed])


def window_opening(reference_edge, lag):
    """Start of the spacing window: midway between ph15 and ph0 before the first ph0 edge after the opening
    reference edge, so no output has an edge near either end and every output counts the same cycles."""
    if not (np.isfinite(reference_edge) and np.isfinite(lag)) or not 0 <= lag < 1.05 * lockstate.target_period():
        raise measure.MeasureError("opening edge or lag is not a finite time within one ring period")
    return reference_edge + lag - lockstate.target_period() / 32


def settled_spacing(rising, references, settled, cycles):
    """Pair errors over the cycles that follow the settled cycle, with the reference edges of that window and
    the injection-instant phase at each. A run that never settled, or that is not locked at 8 ring cycles
    a reference cycle over the window, gives none."""
    window = lockstate.window_edges(references, settled, cycles)
    held, counts = lockstate.lock_held(rising[0], window)
    if not held:
        raise measure.MeasureError(f"not locked: ring cycles per reference cycle {list(counts)}")
    phase = measure.first_after(rising[0], window[:-1])
    opening = window_opening(window[0], phase[0])
    errors = spacing_errors(rising, opening, opening + cycles / lockstate.REFERENCE, lockstate.target_period())
    return errors, window, phase


# TRACKING POINT
def sampler_margins(falls, clock_edges, data_edges, balance, reach):
    """How early the divider's edge reaches bb_sample's flop at each falling reference edge, against the
    flop's balance point (balance is t(data) - t(clock) at the decision). The clock edge is the first after
    the falling edge and the data edge the one nearest the clock edge plus balance, within reach."""
    falls = np.asarray(falls, dtype=float)
    clock_edges = np.sort(np.asarray(clock_edges, dtype=float))
    data_edges = np.sort(np.asarray(data_edges, dtype=float))
    if falls.size == 0 or not (np.all(np.isfinite(falls)) and math.isfinite(balance) and reach > 0):
        raise measure.MeasureError("no falling reference edge, or a balance or reach that is not usable")
    if clock_edges.size == 0 or data_edges.size == 0:
        raise measure.MeasureError("the sampler shows no clock or no data edge")
    clocks = measure.first_after(clock_edges, falls) + falls
    if np.any(clocks - falls > reach):
        raise measure.MeasureError("a falling reference edge has no sample clock within reach")
    decisions = clocks + balance
    nearest = np.abs(data_edges[None, :] - decisions[:, None]).argmin(axis=1)
    margins = decisions - data_edges[nearest]
    if np.any(np.abs(margins) > reach):
        raise measure.MeasureError("a sample has no divider edge within reach")
    return margins


def turn_over(margins, per_code=None):
    """Trim code, as a real number, where the sampler's margin crosses zero: on a straight line through the
    runs' (code, mean margin) points, or from one run and a margin slope in seconds a code. The margin
    grows with the code, because a faster ring brings the divider's edge earlier."""
    if not margins:
        raise measure.MeasureError("no run to place the turn-over from")
    codes = np.array(sorted(margins), dtype=float)
    values = np.array([margins[int(code)] for code in codes], dtype=float)
    if not np.all(np.isfinite(values)):
        raise measure.MeasureError("a run's margin is not finite")
    if codes.size == 1:
        if per_code is None or not (math.isfinite(per_code) and per_code > 0):
            raise measure.MeasureError("one run needs a positive margin slope")
        slope = per_code
        return float(codes[0] - values[0] / slope)
    slope, intercept = np.polyfit(codes, values, 1)
    if not slope > 0:
        raise measure.MeasureError("the sampler's margin does not grow with the trim code")
    return float(-intercept / slope)


def tracking_code(codes, point):
    """The run's code that tracking would toggle onto, the one nearest the turn-over point and less than a
    code from it, or None when no run is that close."""
    if not math.isfinite(point):
        raise measure.MeasureError("the turn-over point is not finite")
    near = [code for code in codes if abs(code - point) < 1]
    if not near:
        return None
    return min(near, key=lambda code: (abs(code - point), code))


def next_trial(codes, point):
    """Code of the next lock run: the turn-over rounded into the trim range, never one already run."""
    trial = int(min(max(round(point), 0), 511))
    if trial in codes:
        raise measure.MeasureError(f"code {trial} has run already and still lies a code or more from the turn-over")
    return trial


# TRIM TO 8 FREF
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


def seed_trim(design, seed, band, code, slope, start):
    """Band and trim code of a seed for 8 fref, from short free-running runs from the lock state: one at
    the nominal code and one a secant step away, and the seed's own slope from the two, because the
    mismatch can halve it. Where the trim cannot reach 8 fref, the neighbouring band is tried once at the
    nominal code, as the band search would choose it. Returns band, code, frequency there, whether that
    frequency was run rather than read off the line, and the seed's slope, which is the nominal one where the
    two runs lie under SLOPE_SPAN codes apart."""
    goal = 1 / lockstate.target_period()
    nominal = own = slope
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
            own = slope if abs(following - code) >= SLOPE_SPAN else nominal
            measured = chosen in (code, following)
            if measured:
                estimate = frequency if chosen == code else second
        moved = next_band(band, chosen, estimate, goal)
        if moved is None and abs(estimate / goal - 1) <= REACH:
            return band, chosen, estimate, measured, own
        if moved is None:
            break
        tried, band = band, moved
    raise BenchError(f"seed {seed}: the trim leaves the ring {(estimate / goal - 1) * 100:+.2f} % off 8 fref "
                     f"at code {chosen} in band {tried if moved is not None else band}")


# RUNS
def worker(design, name):
    """A copy of the design that runs in its own folder, so that side-by-side runs share no files."""
    own = copy.copy(design)
    own.corner = copy.copy(design.corner)
    own.corner.folder = design.corner.folder / name
    own.corner.folder.mkdir(parents=True, exist_ok=True)
    return own


def align_source(first_edge):
    """div_rst released just after the second reference edge, so that the divider's rising edge lands at the
    reference's falling edge as the logic's align step leaves it."""
    release = first_edge + 1 / lockstate.REFERENCE + ALIGN_DELAY
    return f"PWL(0 {{vdd}} {release:.6e} {{vdd}} {release + lockstate.EDGE:.6e} 0)"


class Lock:
    """One settled lock run at one trim code, read for its sampler margins and pair errors."""

    def __init__(self, design, name, band, code, first_edge, start, balance, seed=None, align=False,
                 phases=True):
        probes = (lockstate.phase_probes(design) if phases else ["v(ph0)"]) + SAMPLING_PROBES
        sources = {"div_rst": align_source(first_edge) if align else "0"}
        self.code = code
        self.run = lockstate.settled_lock_run(design, name, band, code, first_edge, probes, start,
                                              MEASURE_CYCLES + 1, 1 - SNAPSHOT_LEAD, seed=seed, sources=sources)
        if self.run.settled is None:
            self.margins = self.errors = None
            return
        columns = self.run.columns
        half = design.corner.vdd / 2
        outputs = lockstate.phase_columns(design, columns) if phases else {0: columns[0]}
        reference, clock, data = (columns[probes.index(probe)] for probe in SAMPLING_PROBES[:3])
        ring = measure.crossings(self.run.time, outputs[0], half)
        window = lockstate.window_edges(self.run.references, self.run.settled, MEASURE_CYCLES)
        held, counts = lockstate.lock_held(ring, window)
        if not held:
            raise BenchError(f"{name} is not locked: ring cycles per reference cycle {list(counts)}")
        falls = measure.crossings(self.run.time, reference, half, "fall")
        falls = falls[(falls > window[0]) & (falls < window[-1])]
        if falls.size != MEASURE_CYCLES:
            raise measure.MeasureError(f"{name}: {falls.size} falling reference edges in {MEASURE_CYCLES} cycles")
        self.margins = sampler_margins(falls, measure.crossings(self.run.time, clock, half),
                                       measure.crossings(self.run.time, data, half), balance,
                                       0.5 / lockstate.REFERENCE)
        self.errors = None
        if phases:
            rising = rising_edges(self.run.time, [outputs[index] for index in range(16)], half)
            self.errors, _, phase = settled_spacing(rising, self.run.references, self.run.settled, MEASURE_CYCLES)
            self.movement = float(np.ptp(phase))

    @property
    def margin(self):
        return float(np.mean(self.margins))


def seed_run(design, seed, band, code, slope, start, balance, per_code, offset_codes):
    """Trim a seed to 8 fref, then run it in lock at the codes that lead to its turn-over, from the
    nominal lock state and then from its own. Returns the run that tracking would toggle onto, every run,
    and the seed's trim facts; None for the run when a lock did not settle or no run came within a code."""
    design = worker(design, f"seed{seed}")
    band, zero_code, frequency, measured, seed_slope = seed_trim(design, seed, band, code, slope, start)
    seed_per_code = per_code * seed_slope / slope
    trial = int(min(max(zero_code + round(offset_codes * slope / seed_slope), 0), 511))
    facts = {"band": band, "zero_code": zero_code, "measured": measured,
             "zero_error": (frequency * lockstate.target_period() - 1) * 100, "slope_ratio": seed_slope / slope}
    runs, margins = {}, {}
    lead = SNAPSHOT_LEAD / lockstate.REFERENCE
    for attempt in range(TRACK_RUNS):
        lock = Lock(design, f"seed_{seed}_{trial}", band, trial, lead, start, balance, seed=seed)
        runs[trial] = lock
        if lock.margins is None:
            facts["left"] = lock.run.left
            return None, runs, facts
        margins[trial] = lock.margin
        point = turn_over(margins, seed_per_code)
        facts["point"] = point
        chosen = tracking_code(list(runs), point)
        if chosen is not None:
            return runs[chosen], runs, facts
        trial = next_trial(list(runs), point)
        start = lock.run.levels
    return None, runs, facts


def trim_slope(design, band, code, start):
    """Free-running trim slope of the mismatch-free ring in Hz a code, from two runs SLOPE_SPAN codes apart
    from the written lock state, as the seeds read theirs."""
    other = code + SLOPE_SPAN if code + SLOPE_SPAN <= 511 else code - SLOPE_SPAN
    frequencies = [lockstate.free_frequency(design, f"free_{band}_{one}", band, one, start, None, FREE_PERIODS)
                   for one in (code, other)]
    slope = (frequencies[1] - frequencies[0]) / (other - code)
    if not slope > 0:
        raise BenchError(f"frequency does not rise with the trim code between codes {code} and {other}")
    return slope


def nominal_lock(design, band, code, first_edge, cold, balance):
    """Mismatch-free lock from a placed first edge with the divider aligned, settled and written; then side by
    side a second lock a few codes toward the turn-over from its state, for the margin slope, and the trim
    slope."""
    first = Lock(design, "nominal", band, code, first_edge, cold, balance, align=True, phases=False)
    if first.margins is None:
        raise BenchError(f"the mismatch-free lock did not settle within {lockstate.SETTLE_CAP} cycles, so no seed runs")
    other = code - NOMINAL_STEP_CODES if first.margin > 0 else code + NOMINAL_STEP_CODES
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        sloped = pool.submit(trim_slope, worker(design, "nominal_trim"), band, code, first.run.levels)
        locked = pool.submit(Lock, worker(design, "nominal_slope"), "nominal_slope", band, other,
                             SNAPSHOT_LEAD / lockstate.REFERENCE, first.run.levels, balance, phases=False)
        slope, second = sloped.result(), locked.result()
    if second.margins is None:
        raise BenchError(f"the second mismatch-free lock did not settle within {lockstate.SETTLE_CAP} cycles")
    per_code = (second.margin - first.margin) / (other - code)
    if not per_code > 0:
        raise BenchError(f"the sampler's margin does not grow with the code ({first.margin * 1e12:+.3f} ps at "
                         f"{code}, {second.margin * 1e12:+.3f} ps at {other})")
    return first, second, per_code, slope


def chosen_seeds():
    """Seeds of this run: all of them, or a development subset named in SPACING_SEEDS."""
    named = os.environ.get("SPACING_SEEDS")
    if not named:
        return SEEDS
    try:
        chosen = tuple(int(word) for word in named.split(","))
    except ValueError:
        raise BenchError(f"SPACING_SEEDS {named!r} is not a list of seed numbers") from None
    if not chosen or any(seed not in SEEDS for seed in chosen):
        raise BenchError(f"SPACING_SEEDS {named!r} names a seed outside {SEEDS}")
    return chosen


# BENCH
def bench(corner):
    lockstate.STEP = os.environ.get("SPACING_STEP", STEP)
    seeds = chosen_seeds()
    design = lockstate.Design(corner, LEFT_OUT)

    # search, lock point and the flop's balance side by side
    with concurrent.futures.ThreadPoolExecutor(3) as pool:
        searched = pool.submit(lockstate.nominal_codes, design)
        pointed = pool.submit(lockstate.lock_point, corner)
        balanced = pool.submit(loop.sampler_balance, corner)
        band, code, frequency, slope = searched.result()
        lock_point = pointed.result()
        balance = balanced.result()

    # mismatch-free lock, alone so that its cost a cycle is its own
    cold = design.cold_start()
    first_edge, _ = lockstate.first_reference_edge(design, band, code, cold, lock_point)
    nominal, sloped, per_code, slope = nominal_lock(design, band, code, first_edge, cold, balance)
    print(nominal.run.cost_line(), file=sys.stderr)
    figure("cpu_cycle_min", nominal.run.cpu / nominal.run.cycles)
    print("nominal injection-instant phase by cycle, ps: "
          + " ".join(f"{lag * 1e12:.3f}" for lag in nominal.run.lags), file=sys.stderr)
    offset_codes = turn_over({code: nominal.margin}, per_code) - code
    print(f"nominal sampler margin {nominal.margin * 1e12:+.3f} ps at code {code}, {sloped.margin * 1e12:+.3f} ps at "
          f"code {sloped.code}, {per_code * 1e12:.3f} ps a code, turn-over {offset_codes:+.2f} codes from code {code}; "
          f"trim slope {slope / frequency * 100:.4f} % a code", file=sys.stderr)

    # seeds side by side, each in its own folder and process
    results, failed = {}, []
    with concurrent.futures.ThreadPoolExecutor(len(seeds)) as pool:
        futures = {seed: pool.submit(seed_run, design, seed, band, code, slope, nominal.run.levels, balance,
                                     per_code, offset_codes) for seed in seeds}
        for seed, future in futures.items():
            try:
                results[seed] = future.result()
            except (BenchError, measure.MeasureError) as error:
                print(f"seed {seed} failed: {error}")
                failed.append(seed)

    worst = {}
    for seed, (chosen, runs, facts) in results.items():
        tried = ", ".join(f"code {one} {lock.margin * 1e12:+.3f} ps" if lock.margins is not None else f"code {one} unsettled"
                          for one, lock in runs.items())
        if chosen is None:
            reason = ("a lock run did not settle within the cap" if any(lock.margins is None for lock in runs.values())
                      else f"no run came within a code of the turn-over in {TRACK_RUNS} runs")
            print(f"seed {seed} failed: {reason} (margins {tried})")
            failed.append(seed)
            continue
        pair, value = worst_pair(chosen.errors)
        worst[seed] = value
        print(f"seed {seed}: worst pair ph{pair}-ph{(pair + 1) % 16} {chosen.errors[pair] * 1e12:+.3f} ps at band "
              f"{facts['band']}, trim {chosen.code} (8 fref at {facts['zero_code']}, "
              f"{'run' if facts['measured'] else 'line through two runs'}, slope {facts['slope_ratio']:.2f} of nominal; "
              f"turn-over {facts['point']:.2f}; margins {tried}); settled at cycle {chosen.run.settled} with "
              f"{chosen.run.left * 1e12:.3f} ps to come, injection-instant phase moved {chosen.movement * 1e12:.2f} ps "
              "over the window; pairs ps: " + " ".join(f"{error * 1e12:+.2f}" for error in chosen.errors))
        figure(f"seed{seed}_spacing_error_ps", value * 1e12)
        figure(f"seed{seed}_trim", chosen.code)
        figure(f"seed{seed}_lock_runs", len(runs))

    figure("band", band)
    figure("trim", code)
    figure("free_running_error_pct", (frequency * lockstate.target_period() - 1) * 100)
    figure("lock_point_ui", lock_point)
    figure("sampler_balance_ps", balance * 1e12)
    figure("nominal_margin_ps", nominal.margin * 1e12)
    figure("margin_per_code_ps", per_code * 1e12)
    figure("trim_lsb_pct", slope / frequency * 100)
    figure("cpu_min", lockstate.cpu_minutes())
    print(f"step {lockstate.STEP}, {MEASURE_CYCLES} reference cycles measured per seed once the movement still to "
          f"come was under {measure.SETTLE_LEFT * 1e12:.1f} ps", file=sys.stderr)
    if failed:
        raise BenchError(f"seeds {', '.join(map(str, sorted(failed)))} of {len(seeds)} were not measured, so "
                         "spacing_error_ps is not printed")
    if seeds != SEEDS:
        raise BenchError(f"only seeds {', '.join(map(str, seeds))} ran (SPACING_SEEDS), so spacing_error_ps is not printed")
    seed, value = worst_seed(worst)
    figure("spacing_error_ps", value * 1e12)
    figure("worst_seed", seed)


def checked(corner):
    try:
        bench(corner)
    except measure.MeasureError as error:
        raise BenchError(f"measurement failed: {error}") from None


if __name__ == "__main__":
    main(checked)
