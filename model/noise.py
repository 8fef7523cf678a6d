import math

import numpy as np

FLICKER_POLES_HZ = np.logspace(2, 8, 13)
POLE_RATIO = 10 ** 0.5


def power(dbc):
    return 10 ** (dbc / 10)


def cycle_jitter(params, dbc):
    """Period jitter of one ring cycle at f0 for white FM noise of dbc at 1 MHz offset."""
    return math.sqrt(power(dbc) * 1e12 / params.f0_hz ** 3)


def white_level(params, dbc):
    """One-sided white level h0 of the fractional frequency, 1/Hz."""
    return 2 * params.f0_hz * cycle_jitter(params, dbc) ** 2


class Noise:
    def __init__(self, params, random):
        self.params = params
        self.random = random
        self.relative_cycle = cycle_jitter(params, params.ring_white_dbc) * params.f0_hz
        flicker = white_level(params, params.ring_white_dbc) * params.ring_flicker_corner_hz
        self.flicker_variance = flicker * math.log(POLE_RATIO)
        self.flicker = np.zeros(len(FLICKER_POLES_HZ))
        self.bias_level = white_level(params, params.bias_dbc)
        self.bias = 0.0
        self.cache = {}
        self.reset()

    def reset(self):
        # stationary start, so a run needs no warm-up to reach its noise level
        if self.flicker_variance > 0:
            self.flicker = self.random.normal(0.0, math.sqrt(self.flicker_variance), len(FLICKER_POLES_HZ))
        self.bias = 0.0

    def steps(self, duration, bias_pole_hz):
        key = (duration, bias_pole_hz)
        if key not in self.cache:
            keep = np.exp(-2 * math.pi * FLICKER_POLES_HZ * duration)
            bias_keep = math.exp(-2 * math.pi * bias_pole_hz * duration)
            bias_variance = self.bias_level * bias_pole_hz * math.pi / 2
            self.cache[key] = (keep, np.sqrt(self.flicker_variance * (1 - keep ** 2)),
                               bias_keep, math.sqrt(bias_variance * (1 - bias_keep ** 2)))
        return self.cache[key]

    def drift(self, duration, bias_pole_hz):
        """Fractional frequency offset of the ring over the next duration: flicker and bias."""
        keep, spread, bias_keep, bias_spread = self.steps(duration, bias_pole_hz)
        if self.flicker_variance > 0:
            self.flicker = keep * self.flicker + self.random.normal(0.0, 1.0, len(keep)) * spread
        if self.bias_level > 0:
            self.bias = bias_keep * self.bias + self.random.normal() * bias_spread
        return float(self.flicker.sum()) + self.bias

    def cycles(self, count, period):
        """White period jitter of count ring cycles, s each."""
        if self.relative_cycle == 0:
            return [0.0] * count
        return self.random.normal(0.0, self.relative_cycle * period, count).tolist()

    def sampler(self):
        return self.random.normal(0.0, self.params.sampler_rms_s) if self.params.sampler_rms_s else 0.0

    def injector(self):
        return self.random.normal(0.0, self.params.injector_rms_s) if self.params.injector_rms_s else 0.0
