import math

import numpy as np

from benchlib import BenchError

TRIM_TOP = 511
SCAN_STEP = 2e-6                  # free-running error between the looks of the tracking-point scan
SCAN_COUNT = 5000                 # looks either way, out to 1 %


def finite(values, name):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise BenchError(f"{name} does not read as numbers") from None
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise BenchError(f"{name} is empty or holds a value that is not finite")
    return values


# LOCK
def lock_verdict(settled_at, counts, reads=None, fast=None, cycles=4, ratio=8):
    """Locked only when the settle rule held, each measured cycle counts exactly ratio ring cycles and, where
    a preset sign is given, every sample reads it."""
    counts = np.asarray(counts)
    if settled_at is None or counts.size != cycles or not np.all(counts == ratio):
        return False
    if fast is None:
        return True
    reads = np.asarray(reads if reads is not None else [])
    return bool(reads.size == cycles and np.all(reads == int(fast)))


# SAMPLED ERROR OF THE TRANSISTOR LOOP
def sample_margins(clock_edges, data_edges, falls, balance):
    """How early the divider's edge reaches the sampler against its balance point, at each falling reference
    edge: the first sample-clock edge after the fall plus the balance, less the first data edge after it."""
    falls = finite(falls, "falling reference edges")
    clock_edges = np.sort(finite(clock_edges, "sample clock edges"))
    data_edges = np.sort(finite(data_edges, "divider edges"))
    if not math.isfinite(balance):
        raise BenchError("the sampler balance is not finite")
    margins = []
    for fall in falls:
        clock = clock_edges[clock_edges >= fall]
        data = data_edges[data_edges >= fall]
        if clock.size == 0 or data.size == 0:
            raise BenchError(f"no sample clock or divider edge after the falling edge at {fall * 1e9:.4f} ns")
        margins.append(clock[0] + balance - data[0])
    return np.array(margins)


def divider_delay(ring_edges, data_edges, ring_period):
    """Mean delay from the ring edge that clocks the divider to the divider's edge at the sampler, taking for
    each divider edge the last ring edge before it, which must lie within one ring period."""
    ring_edges = np.sort(finite(ring_edges, "ring edges"))
    data_edges = finite(data_edges, "divider edges")
    if not ring_period > 0:
        raise BenchError("no ring period for the divider delay")
    delays = []
    for edge in data_edges:
        before = ring_edges[ring_edges < edge]
        if before.size == 0:
            raise BenchError("a divider edge has no ring edge before it")
        delays.append(edge - before[-1])
    delays = np.array(delays)
    if np.ptp(delays) > 0.1 * ring_period:
        raise BenchError(f"the divider delay spreads over {np.ptp(delays) * 1e12:.1f} ps, so an edge was missed")
    return float(np.mean(delays))


# FREE-RUNNING FREQUENCY
def settled_frequency(edges, count=8, tolerance=4e-4):
    """Frequency over the last count periods of a free-running run, whose first periods still carry the start.
    The two halves of those periods must agree within tolerance, or the ring is still moving."""
    edges = finite(edges, "free-running edges")
    if edges.size < 2 * count + 1 or np.any(np.diff(edges) <= 0):
        raise BenchError(f"{edges.size} free-running edges, too few or out of order for {count} settled periods")
    periods = np.diff(edges)[-count:]
    half = count // 2
    early, late = periods[:half].mean(), periods[-half:].mean()
    if abs(early / late - 1) > tolerance:
        raise BenchError(f"the free-running period still moves by {abs(early / late - 1):.3%} over its last {count} periods")
    return float(1 / periods.mean())


# TRACKING POINT FROM THE MEASURED RESPONSE
def checked_response(points):
    """(error, correction) points of P(e) in the model's convention, rising in error."""
    try:
        table = np.asarray(points, dtype=float)
    except (TypeError, ValueError):
        raise BenchError("the phase response does not read as number pairs") from None
    if table.ndim != 2 or table.shape[1] != 2 or table.shape[0] < 3 or not np.all(np.isfinite(table)):
        raise BenchError("the phase response needs three or more finite (error, correction) points")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise BenchError("the phase response's errors do not rise")
    return table[:, 0], table[:, 1]


def steady_error(points, frequency_error):
    """Error, UI, at which one injection takes off what a ring frequency_error off 8 fref gains in a
    reference cycle, correction(e) = 8 x. Of the rising crossings, the one nearest zero error is the stable
    point; none means the error lies outside the lock range."""
    error, correction = checked_response(points)
    if not math.isfinite(frequency_error):
        raise BenchError("the free-running error is not finite")
    left = correction - 8 * frequency_error
    crossings = [error[index] - left[index] * (error[index + 1] - error[index]) / (left[index + 1] - left[index])
                 for index in range(error.size - 1) if left[index] <= 0 < left[index + 1]]
    if not crossings:
        raise BenchError(f"the phase response holds no ring {frequency_error:+.4%} off 8 fref")
    return float(min(crossings, key=abs))


def sampled_error(points, frequency_error, lock_point_ui):
    """Sampled error, UI, of a ring held frequency_error off 8 fref, positive when it is early. The injection
    leaves e - 8 x, and the ring gains x a cycle over the 4 cycles and the lock point's fraction of a cycle
    up to the sample, as the model counts it."""
    if not math.isfinite(lock_point_ui):
        raise BenchError("the lock point is not finite")
    return steady_error(points, frequency_error) - (4 - lock_point_ui) * frequency_error


def tracking_estimate(points, lock_point_ui, preset_error, margin, ring_period):
    """Free-running error at which the sampler's margin, measured as margin at preset_error, reaches zero,
    with the margin moving as the sampled error does over the measured response. The scan runs by count
    from the preset towards the side that uses the margin up."""
    if not (math.isfinite(preset_error) and math.isfinite(margin) and ring_period > 0):
        raise BenchError("no preset error, margin or ring period to place the tracking point")
    start = sampled_error(points, preset_error, lock_point_ui)
    direction = -1.0 if margin > 0 else 1.0

    def remaining(error):
        return margin + (sampled_error(points, error, lock_point_ui) - start) * ring_period

    before, value = preset_error, margin
    for count in range(1, SCAN_COUNT + 1):
        error = preset_error + direction * count * SCAN_STEP
        following = remaining(error)
        if value == 0 or value * following < 0:
            return before - value * (error - before) / (following - value) if value else before
        before, value = error, following
    raise BenchError("the margin does not reach zero within 1 % of the preset")


def worse_duty(points, lock_point_ui, preset_error, margin_plus, ring_period, duty):
    """Duty-error sign whose tracking point lies farther from zero error, its margin at the preset and that
    point. The preset ran with the high time duty longer, and the opposite sign samples 2 duty earlier, which
    takes 2 duty off the margin."""
    if not duty > 0:
        raise BenchError("the duty error must be given as a positive time")
    options = []
    for sign in (1, -1):
        margin = margin_plus if sign > 0 else margin_plus - 2 * duty
        options.append((sign * duty, margin, tracking_estimate(points, lock_point_ui, preset_error, margin,
                                                               ring_period)))
    return max(options, key=lambda option: abs(option[2]))


# TRIM CODES
def frequency_at(table, code):
    """Free-running frequency at a trim code, on straight lines through the measured codes and past the end
    ones, as the model's tuning table reads."""
    codes = sorted(table)
    if len(codes) < 2:
        raise BenchError("the local tuning needs two measured codes")
    values = finite([table[one] for one in codes], "the tuning table")
    low = min(max(int(np.searchsorted(codes, code)) - 1, 0), len(codes) - 2)
    slope = (values[low + 1] - values[low]) / (codes[low + 1] - codes[low])
    if not slope > 0:
        raise BenchError("the frequency does not rise with the trim code")
    return float(values[low] + slope * (code - codes[low]))


def code_at(table, frequency):
    """Trim code, with its fraction, at which the measured local tuning gives frequency."""
    codes = sorted(table)
    if len(codes) < 2:
        raise BenchError("the local tuning needs two measured codes")
    values = finite([table[one] for one in codes], "the tuning table")
    if np.any(np.diff(values) <= 0):
        raise BenchError("the frequency does not rise with the trim code")
    low = min(max(int(np.searchsorted(values, frequency)) - 1, 0), len(codes) - 2)
    return float(codes[low] + (frequency - values[low]) * (codes[low + 1] - codes[low]) / (values[low + 1] - values[low]))


def toggle_pair(point):
    """The two codes on either side of a tracking point given as a code with its fraction."""
    if not math.isfinite(point):
        raise BenchError("the tracking point's code is not finite")
    low = int(math.floor(point))
    if low < 0 or low + 1 > TRIM_TOP:
        raise BenchError(f"the tracking point lies at code {point:.2f}, outside the trim")
    return low, low + 1


def sign_of(reads):
    """1 or 0 where every sample of a run read the same, else None."""
    reads = set(int(read) for read in reads)
    return reads.pop() if len(reads) == 1 else None


def adjacent_pair(runs):
    """The adjacent codes that read slow and fast, both locked, from runs given as code: (locked, reads); the
    lowest such pair where there are more, None where there is none."""
    slow = {code for code, (locked, reads) in runs.items() if locked and sign_of(reads) == 0}
    fast = {code for code, (locked, reads) in runs.items() if locked and sign_of(reads) == 1}
    pairs = sorted(code for code in slow if code + 1 in fast)
    return (pairs[0], pairs[0] + 1) if pairs else None


def next_pair(margins, reads):
    """Codes still to run for a second pair, where the first gave no adjacent codes of opposite sample. The
    margins seen, on a straight line over the code, place the turn-over; the pair around it is held between
    the codes known to read slow (below) and fast (above), and codes already run are left out. Without a line
    that rises, the pair steps on past the codes seen."""
    if not margins or set(margins) != set(reads):
        raise BenchError("every code run needs its margin and its samples")
    slow = [code for code, seen in reads.items() if sign_of(seen) == 0]
    fast = [code for code, seen in reads.items() if sign_of(seen) == 1]
    lowest = max(slow) if slow else 0
    highest = min(fast) - 1 if fast else TRIM_TOP - 1
    codes = sorted(margins)
    low = None
    if len(codes) >= 2:
        slope, intercept = np.polyfit(codes, [margins[code] for code in codes], 1)
        if slope > 0:
            low = int(math.floor(-intercept / slope))
    if low is None:
        if slow and not fast:
            low = max(slow) + 1
        elif fast and not slow:
            low = min(fast) - 2
        else:
            low = lowest
    low = min(max(low, lowest), highest)
    if low < 0 or low + 1 > TRIM_TOP:
        raise BenchError("no second pair inside the trim")
    return [code for code in (low, low + 1) if code not in margins]


# FIGURES OF THE PAIR
def worst_jitter(ties, pair):
    """Peak-to-peak time-interval error of the worst output at the worse of the pair's two codes."""
    worst = []
    for code in pair:
        if code not in ties:
            raise BenchError(f"code {code} of the pair has no jitter")
        worst.append(float(np.max(finite(ties[code], f"jitter at code {code}"))))
    return max(worst)


def tracking_point(errors, margins, shift=0.0, extend=False, reach=0.0):
    """Free-running error at which the sampler's margin crosses zero, on the straight line through the two
    codes' (error, margin), with the margins moved by shift for a figure referred to another duty error. The
    margins must bracket zero, or the crossing lie no more than reach times the pair's spacing beyond the
    nearer code, unless extend is set, which takes the line as far as it goes."""
    errors = finite(errors, "free-running errors")
    margins = finite(margins, "margins") + shift
    if errors.size != 2 or margins.size != 2:
        raise BenchError("the tracking point takes exactly two codes")
    if errors[0] == errors[1] or margins[0] == margins[1]:
        raise BenchError("the two codes give one error or one margin")
    if not reach >= 0:
        raise BenchError("the reach past the pair must not be negative")
    point = float(errors[0] - margins[0] * (errors[1] - errors[0]) / (margins[1] - margins[0]))
    past = max(0.0, min(abs(point - errors[0]), abs(point - errors[1])) if margins[0] * margins[1] > 0 else 0.0)
    if not extend and past > reach * abs(errors[1] - errors[0]):
        raise BenchError("the margins of the two codes do not bracket zero, and the crossing lies "
                         f"{past / abs(errors[1] - errors[0]):.2f} of the pair's spacing beyond them")
    return point


# STEP AGREEMENT
def step_changes(sampled):
    """Change of the sampled error in each cycle after the step from the cycle before it, which comes first."""
    sampled = finite(sampled, "sampled errors")
    if sampled.size < 2:
        raise BenchError("the step needs the cycle before it and one after")
    return sampled[1:] - sampled[0]


def step_agreement(loop_sampled, model_sampled):
    """Worst difference, cycle by cycle, between the transistors' and the model's change of the sampled error
    after the step, in % of the model's change in the last cycle."""
    loop_change = step_changes(loop_sampled)
    model_change = step_changes(model_sampled)
    if loop_change.size != model_change.size:
        raise BenchError(f"the loop gives {loop_change.size} cycles after the step and the model {model_change.size}")
    scale = abs(model_change[-1])
    if not scale > 0:
        raise BenchError("the model's sampled error does not move after the step")
    return float(np.max(np.abs(loop_change - model_change)) / scale * 100)


def settled_delta(result):
    """Mean delta of a settled loop, which must hold lock, referred to a reference without duty error. The loop
    ran with its high time longer by duty_s, and that later falling edge samples later, so delta read duty_s less."""
    if not result["locked"]:
        raise BenchError("the settled loop did not lock, so it gives no delta")
    values = result["delta_by_cycle_s"]
    if not values:
        raise BenchError("the settled loop measured no cycle")
    duty = result.get("duty_s")
    if duty is None or not math.isfinite(duty):
        raise BenchError("the settled loop does not say the duty error it ran with")
    if not all(math.isfinite(value) for value in values):
        raise BenchError("the settled loop's delta is not finite in every cycle")
    return float(np.mean(values)) + duty
