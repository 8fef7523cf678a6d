import dataclasses
import math

import numpy as np

from .noise import Noise
from .params import BANDS, STRENGTHS, TRIM_CODES

# Johnson count of div8 in shift order (q1, q2, q3, q0), q0 rising as the count enters 4
JOHNSON = ((0, 0, 0, 0), (1, 0, 0, 0), (1, 1, 0, 0), (1, 1, 1, 0),
           (1, 1, 1, 1), (0, 1, 1, 1), (0, 0, 1, 1), (0, 0, 0, 1))
RISE = 4
COUNTER_MODULUS = 2048


def state_bits(index):
    """div_state[3:0] = q3 q2 q1 q0 for a Johnson count."""
    q1, q2, q3, q0 = JOHNSON[index % 8]
    return q0 | q1 << 1 | q2 << 2 | q3 << 3


# The state bits are read half a ring cycle before the measured edge, where an aligned
# divider has just reached 1110. A stuck divider (0000 or 1111) then never passes.
ALIGNED_STATE = state_bits(RISE - 1)


def wrap(error_ui):
    return error_ui - math.floor(error_ui + 0.5)


LIMITS = (("band", BANDS), ("trim", TRIM_CODES), ("inj_en", 2), ("inj_strength", STRENGTHS), ("div_rst", 2),
          ("cnt_en", 2), ("cnt_clr", 2), ("bias_en", 2), ("bypass", 2), ("sample_delay", 16))


@dataclasses.dataclass
class Controls:
    band: int = 16
    trim: int = 256
    inj_en: int = 0
    inj_strength: int = 3
    div_rst: int = 0
    cnt_en: int = 0
    cnt_clr: int = 0
    bias_en: int = 1
    bypass: int = 1
    sample_delay: int = 8             # the logic's reset code

    def check(self):
        for name, top in LIMITS:
            value = getattr(self, name)
            if not isinstance(value, (int, np.integer)) or not 0 <= value < top:
                raise ValueError(f"control {name} = {value!r} is outside 0 to {top - 1}")


@dataclasses.dataclass
class Observation:
    bb_sample: int                    # 1 = ring fast
    bb_early: int                     # 1 = ring fast beyond the window
    bb_late: int                      # 0 = ring slow beyond the window
    div_state: int                    # q3 q2 q1 q0
    cnt: int
    div8_edges: np.ndarray            # s from rising edge n
    phase_error_ui: float             # ring phase at rising edge n+1 against the lock point, before injection
    frequency_error: float            # free-running frequency over 8 fref, less 1, nan while stopped
    sample_error_ui: float            # ring phase at the measured edge against the lock point
    ring_cycles: int                  # ring edges in the period
    injected: bool                    # rising edge n injected


@dataclasses.dataclass
class Period:
    times: list
    states: list
    initial: int                      # div8 count before the first edge
    frequency_hz: float
    start_phase: float
    ring_period: float


class Loop:
    def __init__(self, params, reference_hz=500e6, seed=1):
        self.params = params
        self.reference_hz = reference_hz
        self.random = np.random.default_rng(seed)
        self.noise = Noise(params, self.random)

        # ring and bias, cold
        self.running = False
        self.bias_on = False
        self.bias_time = 0.0
        self.level = 0.0              # trim seen by the ring through the starving-bias filter

        # ring phase in cycles at the next rising edge, whose lock point is base
        self.phase = 0.0
        self.base = 0
        self.last_edge = -1
        self.divider = int(self.random.integers(8))

        # injector, sampler and monitor
        self.injecting = False
        self.strength = STRENGTHS - 1
        self.window = False
        self.count = 0
        self.bb_sample = 0
        self.bb_early = 0
        self.bb_late = 1
        self.div_state = state_bits(self.divider)

    # TIMES AND PHASES
    @property
    def period_s(self):
        return 1.0 / self.reference_hz

    @property
    def ideal_s(self):
        return self.period_s / 8

    @property
    def error_ui(self):
        """Ring phase at the next rising edge against its lock point, unwrapped."""
        return self.phase - self.base + self.params.lock_point_s / self.ideal_s

    # START IN LOCK
    def preset(self, controls, phase_error_ui=0.0, divider_offset=0):
        """Running ring with the bias settled at the controls' codes, the divider aligned
        or divider_offset ring cycles ahead, and the window closed."""
        controls.check()
        self.running = self.bias_on = True
        self.bias_time = self.params.start_s
        self.level = float(controls.trim)
        self.phase = self.base + phase_error_ui - self.params.lock_point_s / self.ideal_s
        self.last_edge = math.ceil(self.phase) - 1
        self.divider = (self.last_edge - self.base + divider_offset) % 8
        self.injecting = bool(controls.inj_en)
        self.strength = controls.inj_strength
        self.window = False
        self.count = 0
        self.noise.reset()

    # ONE REFERENCE PERIOD
    def cycle(self, controls):
        controls.check()
        length = self.period_s
        params = self.params

        # injection at rising edge n
        injected = self.running and self.injecting
        if injected:
            jitter = self.noise.injector() / self.ideal_s
            self.phase -= params.correction(self.strength, self.error_ui + jitter)

        # bias
        self.bias(controls)

        # ring edges, divider and sampler
        period = self.run(controls, length, self.align_target(controls, length))
        measured = length / 2 + params.lock_point_s
        decision = measured + params.divider_delay_s - params.offset(controls.sample_delay) + self.noise.sampler()
        self.bb_sample = self.state_at(period, decision)[3]
        self.bb_early = self.state_at(period, decision - params.window_early_s)[3]
        self.bb_late = self.state_at(period, decision + params.window_late_s)[3]
        if period.times:
            decision -= period.ring_period / 2
        q1, q2, q3, q0 = self.state_at(period, decision)
        self.div_state = q0 | q1 << 1 | q2 << 2 | q3 << 3

        # monitor window, retimed at the falling edge
        early = sum(1 for time in period.times if time < length / 2)
        self.counter(controls, early, self.window)
        self.counter(controls, len(period.times) - early, bool(controls.cnt_en))
        self.window = bool(controls.cnt_en)

        sample_error = math.nan
        if self.running:
            sample_error = period.start_phase + measured / period.ring_period - (self.base + 4)
        return self.finish(controls, period, injected, sample_error, False)

    def gap(self, duration_s, controls):
        """Reference absent for duration_s from the last rising edge to its return."""
        controls.check()
        self.bias(controls)
        period = self.run(controls, duration_s, None)
        self.counter(controls, len(period.times), self.window)
        return self.finish(controls, period, False, math.nan, True)

    # STEPS OF A PERIOD
    def bias(self, controls):
        if not controls.bias_en:
            self.running = self.bias_on = False
            self.level = 0.0
            return
        if not self.bias_on:
            self.bias_on = True
            self.bias_time = 0.0
        if not self.running and self.bias_time >= self.params.start_s:
            self.running = True
            self.level = float(controls.trim)
            self.phase = self.base + self.random.uniform(-0.5, 0.5) - self.params.lock_point_s / self.ideal_s
            self.last_edge = math.ceil(self.phase) - 1

    def time_constant(self, bypass):
        if bypass:
            # a full-scale step settles to one code within bypass_settle_cycles
            return self.params.bypass_settle_cycles / (self.reference_hz * math.log(TRIM_CODES))
        return 1 / (2 * math.pi * self.params.pole_hz)

    def align_target(self, controls, length):
        if not controls.div_rst or not self.running:
            return None
        return length / 2 + self.params.lock_point_s

    def run(self, controls, length, align_at):
        if self.bias_on:
            self.bias_time += length
        if not self.running:
            self.base += round(length / self.ideal_s)
            return Period([], [], self.divider, math.nan, math.nan, math.nan)

        # trim level through the starving-bias filter
        tau = self.time_constant(controls.bypass)
        keep = math.exp(-length / tau)
        start = self.level
        self.level = controls.trim + (start - controls.trim) * keep
        mean = controls.trim + (start - controls.trim) * tau / length * (1 - keep)
        frequency = self.params.frequency(controls.band, mean)
        drift = self.noise.drift(length, 1 / (2 * math.pi * tau))
        ring_period = (1 - drift) / frequency

        # edges after the last one seen, up to the end of the period
        start_phase = self.phase
        first = self.last_edge + 1
        count = max(math.ceil(start_phase + length / ring_period) - first + 2, 0)
        times = []
        wander = 0.0
        for number, jitter in zip(range(first, first + count), self.noise.cycles(count, ring_period)):
            wander += jitter
            time = (number - start_phase) * ring_period + wander
            if time >= length:
                break
            times.append(time)

        # div8 count after each edge
        target = None
        if align_at is not None and times:
            target = min(range(len(times)), key=lambda position: abs(times[position] - align_at))
        states = []
        initial = index = self.divider
        for position in range(len(times)):
            index = RISE if position == target else (index + 1) % 8
            states.append(index)
        self.divider = index

        # phase at the next rising edge
        if times:
            self.last_edge = first + len(times) - 1
            self.phase = self.last_edge + (length - times[-1]) / ring_period
        else:
            self.phase = start_phase + length / ring_period
        return Period(times, states, initial, frequency, start_phase, ring_period)

    def state_at(self, period, time):
        """(q1, q2, q3, q0) at the divider's output at time."""
        state = period.initial
        for edge, after in zip(period.times, period.states):
            if edge + self.params.divider_delay_s > time:
                break
            state = after
        return JOHNSON[state]

    def counter(self, controls, edges, enabled):
        if controls.cnt_clr:
            self.count = 0
        elif enabled:
            self.count = (self.count + edges) % COUNTER_MODULUS

    def finish(self, controls, period, injected, sample_error, after_gap):
        # next lock point: eight ring cycles on, or the nearest one after a gap
        if self.running:
            if after_gap:
                self.base = round(self.phase + self.params.lock_point_s / self.ideal_s)
            else:
                self.base += 8
        self.injecting = bool(controls.inj_en)
        self.strength = controls.inj_strength
        self.rebase()

        befores = [period.initial] + period.states[:-1]
        rises = np.array([edge + self.params.divider_delay_s
                          for edge, before, after in zip(period.times, befores, period.states)
                          if not JOHNSON[before][3] and JOHNSON[after][3]])
        frequency_error = period.frequency_hz / (8 * self.reference_hz) - 1
        phase_error = wrap(self.error_ui) if self.running else math.nan
        return Observation(bb_sample=int(self.bb_sample), bb_early=int(self.bb_early), bb_late=int(self.bb_late),
                           div_state=int(self.div_state), cnt=int(self.count),
                           div8_edges=rises, phase_error_ui=phase_error, frequency_error=frequency_error,
                           sample_error_ui=sample_error, ring_cycles=len(period.times), injected=injected)

    def rebase(self):
        # keep the phase small so that float rounding stays far below a femtosecond
        if self.base >= 1 << 20:
            shift = self.base - self.base % 8
            self.base -= shift
            self.phase -= shift
            self.last_edge -= shift
