import copy
import math

import numpy as np

from .loop import Controls, Loop
from .noise import cycle_jitter, white_level
from .params import TRIM_CODES

FRACTION_BITS = 9
ACQUIRE_SHIFT = 5
TRACK_SHIFT = 9
RJ_BAND_HZ = (1e4, 250e6)
SAMPLER_CYCLES = 1 << 17          # 262 us at 500 MHz, so the band's 10 kHz edge holds two periods
STEP_STRETCHES = 16               # stretches of the bandwidth run before it gives up


class Accumulator:
    """Bang-bang trim accumulator, 9 integer and 9 fraction bits, as the logic's tracking accumulator."""

    top = (TRIM_CODES << FRACTION_BITS) - 1

    def __init__(self, trim, shift=TRACK_SHIFT):
        # fraction at one half, as the logic loads it
        self.count = (int(trim) << FRACTION_BITS) + (1 << (FRACTION_BITS - 1))
        self.shift = shift

    @property
    def trim(self):
        return self.count >> FRACTION_BITS

    @property
    def value(self):
        return self.count / (1 << FRACTION_BITS)

    def step(self, sample):
        # sample high means the ring ran fast, so the trim goes down
        change = 1 << (FRACTION_BITS - self.shift)
        self.count = max(self.count - change, 0) if sample else min(self.count + change, self.top)


# SETUP SHARED BY THE ROWS
def lock_band(params, reference_hz):
    """Band whose mid-trim frequency is nearest 8 fref, as the band search would leave it."""
    goal = 8 * reference_hz
    return min(params.bands, key=lambda band: abs(params.frequency(band, TRIM_CODES // 2) / goal - 1))


def code_for(params, band, error, reference_hz):
    """Trim code whose free-running frequency is nearest (1 + error) 8 fref."""
    goal = 8 * reference_hz * (1 + error)
    return min(range(TRIM_CODES), key=lambda code: abs(params.frequency(band, code) - goal))


def settled_error(params, reference_hz, sample_delay=Controls.sample_delay):
    """Free-running error at which tracking holds the sampled error at the sampler's offset: offset / (G T)."""
    return params.offset(sample_delay) * 8 * reference_hz / params.gain()


def sampled_error_ui(params, error, reference_hz=500e6, cycles=400, tolerance=1e-9):
    """Sampled phase error, in UI, of the noiseless model with injection holding a ring that runs free at error
    from 8 fref, once it moves less than tolerance a cycle; a ring that slips or is still moving after cycles
    has none."""
    if not (math.isfinite(error) and abs(error) < 0.05):
        raise ValueError(f"free-running error {error!r} is not usable")
    held = params.noiseless()
    held = held.replace(frequency_hz=np.full_like(np.asarray(held.frequency_hz, dtype=float),
                                                  8 * reference_hz * (1 + error)))
    loop = Loop(held, reference_hz=reference_hz, seed=1)
    controls = Controls(band=held.bands[0], inj_en=1, bypass=0)
    loop.preset(controls)
    last = math.inf
    for _ in range(cycles):
        observation = loop.cycle(controls)
        if observation.ring_cycles != 8:
            raise ValueError(f"a ring {error:+.4%} off slipped under injection")
        if abs(observation.sample_error_ui - last) < tolerance:
            return observation.sample_error_ui
        last = observation.sample_error_ui
    raise ValueError(f"a ring {error:+.4%} off still moved after {cycles} cycles")


def tracking_delta(params, error, reference_hz=500e6):
    """delta at which the model's tracking point lies at the given free-running error: the sampled error there,
    in seconds of the ring's own period. bb_sample turns over where the sampled error equals the offset."""
    return sampled_error_ui(params, error, reference_hz) / (8 * reference_hz * (1 + error))


def tracked_loop(params, reference_hz, seed, sample_delay=Controls.sample_delay, warm_cycles=3000,
                 shift=TRACK_SHIFT, acquire_cycles=400):
    """A loop in lock: acquisition gear from the code that it should settle at, then warm_cycles in
    the gear of shift."""
    band = lock_band(params, reference_hz)
    code = code_for(params, band, settled_error(params, reference_hz, sample_delay), reference_hz)
    accumulator = Accumulator(code, ACQUIRE_SHIFT)
    loop = Loop(params, reference_hz=reference_hz, seed=seed)
    controls = Controls(band=band, trim=accumulator.trim, inj_en=1, bypass=0, sample_delay=sample_delay)
    loop.preset(controls)
    for _ in range(acquire_cycles):
        track(loop, accumulator, controls)
    accumulator.shift = shift
    for _ in range(warm_cycles):
        track(loop, accumulator, controls)
    return loop, accumulator, controls


def track(loop, accumulator, controls):
    observation = loop.cycle(controls)
    accumulator.step(observation.bb_sample)
    controls.trim = accumulator.trim
    return observation


# RANDOM JITTER, AN ESTIMATE
def jitter_spectra(params, offsets_hz, reference_hz=500e6):
    """One-sided time-error spectrum of each source at the output, s^2/Hz."""
    f = np.asarray(offsets_hz, float)
    output_hz = 8 * reference_hz
    injection_hz = params.beta * reference_hz / (2 * math.pi)
    high_pass = f ** 2 / (f ** 2 + injection_hz ** 2)
    ring = white_level(params, params.ring_white_dbc)
    fm = 1 / (2 * math.pi * f) ** 2
    return {
        "ring white": ring * fm * high_pass,
        "ring flicker": ring * params.ring_flicker_corner_hz / f * fm * high_pass,
        "starving bias": white_level(params, params.bias_dbc) / (1 + (f / params.pole_hz) ** 2) * fm * high_pass,
        "buffers": np.full_like(f, params.buffer_rms_s ** 2 / (output_hz / 2)),
        "injector": params.injector_rms_s ** 2 / (reference_hz / 2) * (1 - high_pass),
    }


def band_rms(series, rate_hz, band_hz):
    """Rms of the part of a series sampled at rate_hz that lies inside band_hz, from its periodogram."""
    values = np.asarray(series, dtype=float)
    if values.ndim != 1 or values.size < 16 or not np.all(np.isfinite(values)):
        raise ValueError("the series needs 16 or more finite values")
    low, high = band_hz
    if not 0 <= low < high or not rate_hz > 0:
        raise ValueError(f"band {band_hz} or rate {rate_hz} is not usable")
    power = np.abs(np.fft.rfft(values - values.mean())) ** 2 / values.size ** 2
    # one-sided: every bin but the mean and Nyquist holds two halves
    power[1:] *= 2
    if values.size % 2 == 0:
        power[-1] /= 2
    frequency = np.fft.rfftfreq(values.size, 1 / rate_hz)
    return math.sqrt(power[(frequency >= low) & (frequency <= high)].sum())


def lock_point_wander(params, reference_hz, cycles, seed=1, sample_delay=Controls.sample_delay):
    """Ring edge against the lock point at every reference edge of a tracked loop, s."""
    loop, accumulator, controls = tracked_loop(params, reference_hz, seed, sample_delay)
    errors = [track(loop, accumulator, controls).phase_error_ui for _ in range(cycles)]
    return np.array(errors) / (8 * reference_hz)


def sampler_part_s(params, reference_hz=500e6, band_hz=RJ_BAND_HZ, cycles=SAMPLER_CYCLES, seed=1):
    """The sampler reaches the output only through the trim. The tracked loop runs with the sampler as its
    only noise and again without noise, and the in-band wander of the first less that of the second, in
    power, is the sampler's part. The noiseless loop's wander is the trim's dither between two codes,
    which is deterministic and belongs to dj."""
    if params.sampler_rms_s == 0:
        return 0.0
    quiet = params.noiseless()
    noisy = band_rms(lock_point_wander(quiet.replace(sampler_rms_s=params.sampler_rms_s), reference_hz, cycles, seed),
                     reference_hz, band_hz)
    dither = band_rms(lock_point_wander(quiet, reference_hz, cycles, seed), reference_hz, band_hz)
    return math.sqrt(max(noisy ** 2 - dither ** 2, 0.0))


def rj_parts_ps(params, reference_hz=500e6, band_hz=RJ_BAND_HZ, sampler_s=None):
    offsets = np.logspace(math.log10(band_hz[0]), math.log10(band_hz[1]), 4001)
    parts = {name: math.sqrt(np.trapezoid(spectrum, offsets)) * 1e12
             for name, spectrum in jitter_spectra(params, offsets, reference_hz).items()}
    if sampler_s is None:
        sampler_s = sampler_part_s(params, reference_hz, band_hz)
    parts["sampler"] = sampler_s * 1e12
    return parts


def rj_rms_ps(params, reference_hz=500e6, band_hz=RJ_BAND_HZ, sampler_s=None):
    """Random jitter from 10 kHz to 250 MHz at 8 fref, an estimate from the sources' noise."""
    parts = rj_parts_ps(params, reference_hz, band_hz, sampler_s)
    return math.sqrt(sum(part ** 2 for part in parts.values()))


def plot_phase_noise(params, path, reference_hz=500e6):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    offsets = np.logspace(4, math.log10(reference_hz / 2), 400)
    output_hz = 8 * reference_hz
    parts = rj_parts_ps(params, reference_hz)
    total_rms = math.sqrt(sum(part ** 2 for part in parts.values()))
    figure, axes = plt.subplots(figsize=(7, 4))
    total = np.zeros_like(offsets)
    for name, spectrum in jitter_spectra(params, offsets, reference_hz).items():
        total += spectrum
        level = 10 * np.log10(np.maximum((2 * math.pi * output_hz) ** 2 * spectrum / 2, 1e-30))
        axes.semilogx(offsets, level, label=f"{name}, {parts[name]:.2f} ps")
    axes.semilogx(offsets, 10 * np.log10((2 * math.pi * output_hz) ** 2 * total / 2), "k",
                  label=f"total, {total_rms:.2f} ps with the sampler's {parts['sampler']:.2f} ps")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_ylim(-180, -60)
    axes.set_title(f"Phase noise at {output_hz / 1e9:.1f} GHz by source, {params.corner} (model, estimate)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


# TRACKING LOOP
def bandwidth_step_codes(jitter_s, output_hz, gain, lsb):
    """Reference step, in trim codes, for the tracking bandwidth: a quarter of the sampled jitter, which keeps
    the bang-bang in its linear range, but never under one code. Below a code the loop tracks only by the
    duty of its dither between two codes, and a 0.17-code step at tt then reached about half its trim change
    in 14248 cycles."""
    return max(0.25 * jitter_s * output_hz / gain / lsb, 1.0)


def rise_cycles(response, width):
    """Cycles until the response, smoothed over width cycles, first reaches 1 - 1/e, or None where it never
    does."""
    response = np.asarray(response, dtype=float)
    if response.ndim != 1 or response.size == 0 or not np.all(np.isfinite(response)) or width < 1:
        raise ValueError("the step response must be a finite 1-D trace and the width a whole count")
    smooth = np.convolve(response, np.ones(width) / width, mode="same")
    crossed = np.nonzero(smooth >= 1 - math.exp(-1))[0]
    return int(crossed[0]) + 1 if crossed.size else None


def tracking_cycles(params, band, jitter_s, step_codes, reference_hz=500e6, shift=TRACK_SHIFT):
    """Cycles of one stretch of the bandwidth run: eight time constants of the bang-bang loop's linear rate from
    the loop gain, the trim LSB and the sampled jitter, 200 to 100000."""
    rate = 2.0 ** -shift * params.trim_lsb(band) * params.gain() / (8 * reference_hz) * math.sqrt(2 / math.pi) \
        / max(jitter_s, 1e-15)
    return int(min(max(8 / rate, 200), 100000))


def tracking_bw_mhz(params, reference_hz=500e6, shift=TRACK_SHIFT, seeds=16, step_codes=None, cycles=None,
                    stretches=STEP_STRETCHES):
    """Bandwidth of the frequency tracking loop from a small reference step, 1 / (2 pi tau) with tau
    the time to 63 % of the trim change that the step needs. Each seed runs the stepped loop beside
    an unstepped copy with the same noise, and their difference is averaged over the seeds. The run goes on
    a stretch of cycles at a time, up to stretches of them, until the mean response has crossed 63 %."""
    band = lock_band(params, reference_hz)
    lsb = params.trim_lsb(band)
    output_hz = 8 * reference_hz
    jitter = math.hypot(params.sampler_rms_s, 2 * cycle_jitter(params, params.ring_white_dbc))
    if step_codes is None:
        step_codes = bandwidth_step_codes(jitter, output_hz, params.gain(), lsb)
    if cycles is None:
        cycles = tracking_cycles(params, band, jitter, step_codes, reference_hz, shift)

    pairs = []
    for seed in range(1, seeds + 1):
        steady, accumulator, controls = tracked_loop(params, reference_hz, seed, shift=shift)
        stepped, stepped_accumulator, stepped_controls = copy.deepcopy((steady, accumulator, controls))
        stepped.reference_hz = reference_hz * (1 + step_codes * lsb)
        pairs.append(((steady, accumulator, controls), (stepped, stepped_accumulator, stepped_controls), []))
    for stretch in range(stretches):
        for (steady, accumulator, controls), (stepped, stepped_accumulator, stepped_controls), trace in pairs:
            for _ in range(cycles):
                track(steady, accumulator, controls)
                track(stepped, stepped_accumulator, stepped_controls)
                trace.append(stepped_accumulator.value - accumulator.value)
        response = np.mean([trace for _, _, trace in pairs], axis=0) / step_codes
        rise = rise_cycles(response, max(cycles // 50, 1))
        if rise is not None:
            return reference_hz / (2 * math.pi * rise) / 1e6
    raise RuntimeError(f"tracking reached {response.max():.2f} of a {step_codes:.2f}-code step in "
                       f"{stretches} stretches of {cycles} cycles")


def freq_hold_pct(params, reference_hz=500e6, sample_delay=Controls.sample_delay, seeds=4, cycles=4000,
                  duty_error_s=1e-12):
    """Largest free-running error against 8 fref in lock with tracking gear, at the worse sign of duty error."""
    worst = 0.0
    for duty in (duty_error_s, -duty_error_s):
        varied = params.replace(duty_error_s=duty)
        for seed in range(1, seeds + 1):
            loop, accumulator, controls = tracked_loop(varied, reference_hz, seed, sample_delay)
            for _ in range(cycles):
                observation = track(loop, accumulator, controls)
                worst = max(worst, abs(observation.frequency_error))
    return worst * 100


def worst_hold(parts):
    """Largest of the hold figures, in % by name, and the name that set it. A figure that is None (lock never
    returned) or not a finite error fails, and so does an empty set."""
    if not parts:
        raise ValueError("no hold figure to take the worst of")
    for name, value in parts.items():
        if value is None:
            raise ValueError(f"{name}: no hold figure, lock never returned")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise ValueError(f"{name}: hold figure {value!r} is not an error in %")
    name = max(parts, key=lambda key: parts[key])
    return float(parts[name]), name


# STEP RESPONSE
def step_response(params, reference_hz=500e6, step=0.005, cycles=10, preset_error=None):
    """Sampled phase error, ps, from the cycle before a reference step to cycles after it.
    Noiseless, from the tracked lock or from a trim preset_error off 8 fref."""
    quiet = params.noiseless()
    if preset_error is None:
        loop, accumulator, controls = tracked_loop(quiet, reference_hz, 1)
    else:
        band = lock_band(quiet, reference_hz)
        accumulator = Accumulator(code_for(quiet, band, preset_error, reference_hz))
        loop = Loop(quiet, reference_hz=reference_hz, seed=1)
        controls = Controls(band=band, trim=accumulator.trim, inj_en=1, bypass=0)
        loop.preset(controls)
        for _ in range(200):
            track(loop, accumulator, controls)
    before = track(loop, accumulator, controls)
    loop.reference_hz = reference_hz * (1 + step)
    trace = [track(loop, accumulator, controls) for _ in range(cycles)]
    ideal = 1 / (8 * reference_hz)
    errors = [before.sample_error_ui * ideal]
    errors += [observation.sample_error_ui / (8 * loop.reference_hz) for observation in trace]
    return {
        "sample_error_ps": [error * 1e12 for error in errors],
        "change_ps": (errors[-1] - errors[0]) * 1e12,
        "phase_error_ui": [before.phase_error_ui] + [observation.phase_error_ui for observation in trace],
        "slipped": any(observation.ring_cycles != 8 for observation in trace),
        "last_move_ps": (trace[-1].phase_error_ui - trace[-2].phase_error_ui) / (8 * loop.reference_hz) * 1e12
        if cycles > 1 else math.nan,
        "frequency_error_before": before.frequency_error,
    }
