import math
import re
from pathlib import Path

import numpy as np

from measure import MeasureError, crossings


# KICK RESPONSE

def kick_shifts(edges, kicks, period, settle, drift=0):
    """Fit one period, an offset per node and a phase step per kick to edges of one sense.

    edges holds one array of crossing times per node and kicks the centre of each kick. Edges less
    than settle after a kick are left out while the ring recovers its amplitude. drift adds powers of
    the cycle count up to that order, for a frequency that still creeps. Returns the period and the
    step of every kick in seconds (positive when the kick delays the ring).
    """
    kicks = np.asarray(kicks, dtype=float)
    if kicks.ndim != 1 or kicks.size < 2 or np.any(np.diff(kicks) <= settle):
        raise MeasureError("kicks must be two or more, further apart than the settling time")
    if not (period > 0 and 0 <= settle < period * 4):
        raise MeasureError("bad period or settling time")
    rows, times = [], []
    columns = len(edges) + 1 + kicks.size + drift
    span = max(np.asarray(series, dtype=float).size for series in edges)
    for node, series in enumerate(edges):
        series = np.asarray(series, dtype=float)
        if series.ndim != 1 or series.size < 3 or not np.all(np.isfinite(series)) or np.any(np.diff(series) <= 0):
            raise MeasureError(f"edge series {node} is too short or not increasing")
        cycle = np.rint((series - series[0]) / period)
        if np.any(np.diff(cycle) != 1):
            raise MeasureError(f"edge series {node} skips or repeats a cycle")
        after = np.searchsorted(kicks, series, side="right")
        recovering = (after > 0) & (series - kicks[np.maximum(after - 1, 0)] < settle)
        for time, count, index in zip(series[~recovering], cycle[~recovering], after[~recovering]):
            row = np.zeros(columns)
            row[node] = 1.0
            row[len(edges)] = count
            row[len(edges) + 1:len(edges) + 1 + index] = 1.0
            for power in range(drift):
                row[len(edges) + 1 + kicks.size + power] = (count / span) ** (power + 2)
            rows.append(row)
            times.append(time)
    matrix = np.array(rows)
    times = np.array(times)
    segments = matrix[:, len(edges) + 1:len(edges) + 1 + kicks.size].sum(axis=1)
    if np.unique(segments).size != kicks.size + 1:
        raise MeasureError("a kick has no settled edge after it")
    solution, *_ = np.linalg.lstsq(matrix, times - times.min(), rcond=None)
    residual = times - times.min() - matrix @ solution
    steps = solution[len(edges) + 1:len(edges) + 1 + kicks.size]
    return float(solution[len(edges)]), steps, float(np.sqrt(np.mean(residual ** 2)))


def kick_phases(node_edges, kicks, period):
    """Phase of every kick after the last rising edge of the kicked node, in cycles from 0 to 1."""
    node_edges = np.sort(np.asarray(node_edges, dtype=float))
    kicks = np.asarray(kicks, dtype=float)
    index = np.searchsorted(node_edges, kicks, side="right") - 1
    if np.any(index < 0):
        raise MeasureError("a kick comes before the first edge of its node")
    phase = (kicks - node_edges[index]) / period
    if np.any(phase >= 1.05):
        raise MeasureError("a kick falls more than a period after the last edge of its node")
    return np.minimum(phase, 1.0 - 1e-9)


def edge_shifts(inputs, outputs, kicks, period):
    """Delay change of the output edge that follows each kick, against the median unkicked delay.

    Returns the phase of each kick before that edge (from -1 to 0 cycles) and the change in seconds.
    """
    inputs = np.sort(np.asarray(inputs, dtype=float))
    outputs = np.sort(np.asarray(outputs, dtype=float))
    kicks = np.asarray(kicks, dtype=float)
    if inputs.size < 3 or outputs.size < 3:
        raise MeasureError("too few edges for a delay")
    lead = np.searchsorted(inputs, outputs, side="right") - 1
    valid = lead >= 0
    delays = np.full(outputs.size, np.nan)
    delays[valid] = outputs[valid] - inputs[lead[valid]]
    if np.any(delays[valid] >= 0.9 * period):
        raise MeasureError("an output edge lags its input by most of a period; edges swapped?")
    following = np.searchsorted(outputs, kicks, side="left")
    if np.any(following >= outputs.size) or np.any(~valid[following]):
        raise MeasureError("a kick has no measured output edge after it")
    quiet = np.ones(outputs.size, dtype=bool)
    quiet[following] = False
    quiet &= valid
    if np.count_nonzero(quiet) < 3:
        raise MeasureError("too few unkicked edges for the reference delay")
    phase = (kicks - outputs[following]) / period
    if np.any(phase < -1.0):
        raise MeasureError("a kick lies more than a period before the next output edge")
    return phase, delays[following] - np.median(delays[quiet])


# CYCLE INTEGRALS

def periodic_grid(phase, values, points=512):
    """Values over one cycle on an even grid, linearly interpolated with wrap-around."""
    phase = np.asarray(phase, dtype=float) % 1.0
    values = np.asarray(values, dtype=float)
    if phase.size < 3 or values.shape[-1] != phase.size or not np.all(np.isfinite(values)):
        raise MeasureError("a cycle needs three or more finite samples")
    order = np.argsort(phase)
    if np.any(np.diff(phase[order]) <= 0):
        raise MeasureError("two samples share a phase")
    grid = (np.arange(points) + 0.5) / points
    return grid, np.interp(grid, phase[order], values[..., order], period=1.0)


def cycle_mean(phase_h, h, phase_s, s, power=(2, 1), points=512):
    """Mean over a cycle of h**power[0] * s**power[1], each interpolated onto one grid."""
    _, h_grid = periodic_grid(phase_h, h, points)
    _, s_grid = periodic_grid(phase_s, s, points)
    if np.any(s_grid < 0):
        raise MeasureError("a noise density is negative")
    return float(np.mean(h_grid ** power[0] * s_grid ** power[1]))


def white_diffusion(phase_h, h, phase_s, s_white, period, nodes):
    """Timing variance gained per second of free running from white current noise at every node.

    h is the impulse sensitivity in seconds per coulomb and s_white the one-sided current density at
    the same node in A^2/Hz. Every node is taken as an uncorrelated copy shifted in time.
    """
    if not (period > 0 and nodes >= 1):
        raise MeasureError("bad period or node count")
    per_cycle = 0.5 * period * cycle_mean(phase_h, h, phase_s, s_white)
    return nodes * per_cycle / period


def flicker_coefficient(phase_h, h, phase_b, flicker, nodes):
    """k of the timing density k/f^3 from flicker noise, each device's source taken on its own.

    flicker holds one row per device of the current density times frequency (A^2) over the cycle.
    """
    flicker = np.atleast_2d(np.asarray(flicker, dtype=float))
    total = 0.0
    for row in flicker:
        weighted = cycle_mean(phase_h, h, phase_b, np.sqrt(np.maximum(row, 0.0)), power=(1, 1))
        total += weighted ** 2
    return nodes * total / (4 * math.pi ** 2)


def edge_variance(phase_h, h, phase_s, s_white, period):
    """Timing variance that white current noise adds to one edge of a driven node."""
    return 0.5 * period * cycle_mean(phase_h, h, phase_s, s_white)


def switching_variance(white, flicker, duration, current, low, high):
    """Timing variance of one crossing of a driven net, taking its sensitivity as one over the charging
    current for the length of its transition. white is the net's current density (A^2/Hz) and flicker
    the sum of its devices' flicker density times frequency (A^2), counted between low and high."""
    if not (current > 0 and duration > 0 and white >= 0 and flicker >= 0 and 0 < low < high):
        raise MeasureError("bad current, transition time, density or band")
    return 0.5 * white * duration / current ** 2 + flicker * (duration / current) ** 2 * math.log(high / low)


def edge_flicker(phase_h, h, phase_b, flicker, period, low, high):
    """Timing variance of one edge from flicker noise between two offset frequencies."""
    flicker = np.atleast_2d(np.asarray(flicker, dtype=float))
    if not 0 < low < high:
        raise MeasureError("bad frequency band")
    total = 0.0
    for row in flicker:
        total += (period * cycle_mean(phase_h, h, phase_b, np.sqrt(np.maximum(row, 0.0)), power=(1, 1))) ** 2
    return total * math.log(high / low)


def band_power(freq, density, low, high):
    """Integral of a one-sided density between low and high, power law between the points."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape or freq.size < 2:
        raise MeasureError("density table must be two equal 1-D arrays")
    if np.any(np.diff(freq) <= 0) or np.any(freq <= 0) or np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise MeasureError("density table must rise in frequency and hold positive finite values")
    if not (freq[0] <= low < high <= freq[-1]):
        raise MeasureError("band lies outside the table")
    edges = np.unique(np.concatenate([[low, high], freq[(freq > low) & (freq < high)]]))
    logs = np.interp(np.log(edges), np.log(freq), np.log(density))
    total = 0.0
    for (f0, f1), (d0, d1) in zip(zip(edges[:-1], edges[1:]), zip(logs[:-1], logs[1:])):
        slope = (d1 - d0) / math.log(f1 / f0)
        if abs(slope + 1) < 1e-9:
            total += math.exp(d0) * f0 * math.log(f1 / f0)
        else:
            total += math.exp(d0) * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    return total


# EDGES AND DELAYS

def edge_delay(inputs, outputs, period):
    """Delay from each output edge back to the input edge before it; every delay must be under 0.9 of a
    period, so edges taken in the wrong order fail."""
    inputs = np.sort(np.asarray(inputs, dtype=float))
    outputs = np.asarray(outputs, dtype=float)
    if inputs.size == 0 or outputs.size == 0 or not period > 0:
        raise MeasureError("no edges for a delay")
    lead = np.searchsorted(inputs, outputs, side="right") - 1
    if np.any(lead < 0):
        raise MeasureError("an output edge comes before every input edge")
    delays = outputs - inputs[lead]
    if np.any(delays >= 0.9 * period):
        raise MeasureError("an output edge lags its input by most of a period; edges swapped?")
    return delays


def transition(time, wave, instant, vdd):
    """Time of a whole rail-to-rail swing at the slope from 20 to 80 % around a crossing, or None."""
    rising = np.interp(instant + 3e-12, time, wave) > np.interp(instant - 3e-12, time, wave)
    sense = "rise" if rising else "fall"
    start_level, stop_level = (0.2 * vdd, 0.8 * vdd) if rising else (0.8 * vdd, 0.2 * vdd)
    before = crossings(time, wave, start_level, sense)
    after = crossings(time, wave, stop_level, sense)
    before = before[(before <= instant) & (before > instant - 60e-12)]
    after = after[(after >= instant) & (after < instant + 60e-12)]
    if before.size == 0 or after.size == 0:
        return None
    return float(after[0] - before[-1]) / 0.6


def pole(frequency, impedance):
    """Frequency where an impedance has fallen to 1/sqrt(2) of its value at the sweep's first point."""
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.abs(np.asarray(impedance, dtype=float))
    if frequency.ndim != 1 or frequency.shape != impedance.shape or frequency.size < 3 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("impedance sweep must be two equal rising 1-D arrays")
    if not np.all(np.isfinite(impedance)) or impedance[0] <= 0:
        raise MeasureError("impedance sweep holds a bad value")
    below = np.nonzero(impedance < impedance[0] / math.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise MeasureError("the impedance has no pole inside the sweep")
    index = below[0]
    share = (impedance[0] / math.sqrt(2) - impedance[index - 1]) / (impedance[index] - impedance[index - 1])
    return float(frequency[index - 1] * (frequency[index] / frequency[index - 1]) ** share)


def response_points(phases, shifts, stable):
    """Injection bench samples as (error, correction) in the loop model's convention.

    The bench gives the free-running edge's lag behind the injection instant and the advance that the
    pulse causes, both in UI. The model counts the error from the lock point, positive when the ring is
    early, and the correction as what one injection takes off it.
    """
    phases = np.asarray(phases, dtype=float)
    shifts = np.asarray(shifts, dtype=float)
    if phases.size < 3 or phases.shape != shifts.shape or not (np.all(np.isfinite(phases)) and np.all(np.isfinite(shifts))):
        raise MeasureError("too few or bad phase-response samples")
    error = -(((phases - stable) + 0.5) % 1.0 - 0.5)
    points = sorted(zip(error.tolist(), (-shifts).tolist()))
    if any(later[0] - earlier[0] < 1e-6 for earlier, later in zip(points, points[1:])):
        raise MeasureError("two phase-response samples share a phase")
    return points


# NGSPICE NOISE TABLES

def read_ascii_raw(path):
    """Vectors of the first plot of an ngspice ASCII rawfile, by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1] for k in range(count)]
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise MeasureError(f"{path} is not an ASCII rawfile") from None
    numbers = []
    for line in [line for line in lines[values_at:] if line.strip()][:points * count]:
        fields = line.split()
        try:
            numbers.append(float(fields[-1].split(",")[0]))
        except (ValueError, IndexError):
            raise MeasureError(f"{path}: value line not understood: {line[:60]}") from None
    if len(numbers) != points * count or not np.all(np.isfinite(numbers)):
        raise MeasureError(f"{path} holds {len(numbers)} values, expected {points * count}")
    table = np.array(numbers).reshape(points, count)
    return {name: table[:, index] for index, name in enumerate(names)}


FLICKER_SUFFIX = re.compile(r"^onoise_(.+)_1overf$")


def split_noise(vectors, white_at, flicker_at, exclude=()):
    """White density (A^2/Hz) at white_at and every device's flicker density times frequency (A^2)
    at flicker_at, from a noise1 plot whose output is the sensed current at one volt per ampere.

    Devices whose name holds one of the exclude strings are left out of both.
    """
    try:
        freq = vectors["frequency"]
        total = vectors["onoise_spectrum"]
    except KeyError as missing:
        raise MeasureError(f"noise table has no {missing}") from None
    devices = [match.group(1) for name in vectors if (match := FLICKER_SUFFIX.match(name))]
    if not devices:
        raise MeasureError("noise table lists no flicker source")
    high = np.argmin(np.abs(freq - white_at))
    low = np.argmin(np.abs(freq - flicker_at))
    if abs(freq[high] / white_at - 1) > 0.01 or abs(freq[low] / flicker_at - 1) > 0.01:
        raise MeasureError("noise table misses a needed frequency")
    white = total[high] ** 2
    flicker = {}
    for device in devices:
        if "onoise_" + device not in vectors:
            raise MeasureError(f"noise table has no total for {device}")
        own = vectors["onoise_" + device][high] ** 2
        pink = vectors[f"onoise_{device}_1overf"]
        if any(text in "." + device for text in exclude):
            white -= own
        else:
            white -= pink[high] ** 2
            flicker[device] = pink[low] ** 2 * freq[low]
    if white <= 0:
        raise MeasureError("the sources left out exceed the total at the white-noise frequency")
    return white, flicker
