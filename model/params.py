import bisect
import dataclasses
import functools
import json
import math
from pathlib import Path

import numpy as np

BANDS = 32
TRIM_CODES = 512
STRENGTHS = 4
SAMPLE_DELAY_CODES = 16

SECTIONS = {
    "tuning": ("bands", "trims", "frequency_hz"),
    "injection": ("beta", "pmax_ui", "pulse_width_s", "response"),
    "timing": ("lock_point_s", "divider_delay_s", "delta_s", "delta_code", "sample_delay_step_s", "duty_error_s",
               "window_early_s", "window_late_s"),
    "bias": ("pole_hz", "bypass_settle_cycles", "start_s"),
    "noise": ("f0_hz", "ring_white_dbc", "ring_flicker_corner_hz", "bias_dbc", "buffer_rms_s",
              "injector_rms_s", "sampler_rms_s"),
}


class ParamsError(ValueError):
    pass


def number(value, name, low=-math.inf, high=math.inf):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParamsError(f"{name} is not a number: {value!r}")
    if not math.isfinite(value) or not low <= value <= high:
        raise ParamsError(f"{name} = {value} is outside {low} to {high}")
    return float(value)


def code(value, name):
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < SAMPLE_DELAY_CODES:
        raise ParamsError(f"{name} is not a sample delay code: {value!r}")
    return value


def numbers(values, name, low=-math.inf, high=math.inf):
    if not isinstance(values, list) or not values:
        raise ParamsError(f"{name} is not a list of numbers")
    return np.array([number(value, f"{name}[{index}]", low, high) for index, value in enumerate(values)])


def section(data, name):
    part = data.get(name)
    if not isinstance(part, dict):
        raise ParamsError(f"section {name} is missing")
    missing = [key for key in SECTIONS[name] if key not in part]
    unknown = [key for key in part if key not in SECTIONS[name]]
    if missing or unknown:
        raise ParamsError(f"section {name}: missing {missing}, unknown {unknown}")
    return part


def layout(value, indent=0):
    """JSON with every list of numbers on one line."""
    inner = " " * (indent + 1)
    if isinstance(value, dict):
        items = [f"{inner}{json.dumps(key)}: {layout(item, indent + 1)}" for key, item in value.items()]
        return "{\n" + ",\n".join(items) + "\n" + " " * indent + "}"
    if isinstance(value, list) and any(isinstance(item, (dict, list, str)) for item in value):
        return "[\n" + ",\n".join(inner + layout(item, indent + 1) for item in value) + "\n" + " " * indent + "]"
    return json.dumps(value)


@dataclasses.dataclass(frozen=True)
class Params:
    source: tuple                     # the runs each figure comes from
    corner: str

    # TUNING
    bands: tuple                      # band codes in the table
    trims: tuple                      # trim codes in the table, rising
    frequency_hz: np.ndarray          # free-running frequency, one row a band

    # INJECTION
    beta: float                       # slope of P(e) at the lock point, at the logic's strength
    pmax_ui: float                    # smaller of the two peaks of P(e), at the logic's strength
    pulse_width_s: float
    response: dict                    # strength: (error_ui, correction_ui), measured strengths only

    # TIMING
    lock_point_s: float               # ring edge after the reference's rising edge, in lock
    divider_delay_s: float            # ring edge to div8 output
    delta_s: float                    # divider edge of a ring at its lock point minus the sampler's decision
    delta_code: int                   # sample delay code at which delta_s was measured
    sample_delay_step_s: float        # change of delta for one code up, negative when a code delays the decision
    duty_error_s: float               # reference high time minus half a period
    window_early_s: float             # bb_early's sample ahead of the bb_sample decision
    window_late_s: float              # bb_late's sample after the bb_sample decision

    # BIAS
    pole_hz: float
    bypass_settle_cycles: float
    start_s: float                    # cold bias to a running ring

    # NOISE
    f0_hz: float                      # frequency at which the ring's noise is given
    ring_white_dbc: float             # white FM part at 1 MHz offset
    ring_flicker_corner_hz: float
    bias_dbc: float                   # starving-bias FM noise at 1 MHz, before the pole
    buffer_rms_s: float               # white, per output edge
    injector_rms_s: float             # per injection
    sampler_rms_s: float              # per sample

    # LOAD AND SAVE
    @classmethod
    def load(cls, path):
        try:
            data = json.loads(Path(path).read_text())
        except (OSError, UnicodeDecodeError) as error:
            raise ParamsError(f"cannot read {path}: {error}") from error
        except json.JSONDecodeError as error:
            raise ParamsError(f"{path} is not JSON: {error}") from error
        return cls.from_dict(data)

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict):
            raise ParamsError("parameters are not a JSON object")
        unknown = set(data) - set(SECTIONS) - {"source", "corner"}
        if unknown:
            raise ParamsError(f"unknown fields {sorted(unknown)}")
        if not isinstance(data.get("corner"), str) or not data["corner"].strip():
            raise ParamsError("corner is missing or empty")
        source = data.get("source")
        source = [source] if isinstance(source, str) else source
        if not isinstance(source, list) or not source or not all(
                isinstance(line, str) and line.strip() for line in source):
            raise ParamsError("source is missing or empty")

        tuning = section(data, "tuning")
        bands = numbers(tuning["bands"], "tuning.bands", 0, BANDS - 1)
        trims = numbers(tuning["trims"], "tuning.trims", 0, TRIM_CODES - 1)
        if np.any(bands != np.round(bands)) or len(set(bands)) != len(bands):
            raise ParamsError("tuning.bands must be distinct whole codes")
        if len(trims) < 2 or np.any(np.diff(trims) <= 0):
            raise ParamsError("tuning.trims must rise, with at least two codes")
        rows = tuning["frequency_hz"]
        if not isinstance(rows, list) or len(rows) != len(bands):
            raise ParamsError("tuning.frequency_hz needs one row a band")
        frequency = [numbers(row, f"tuning.frequency_hz[{index}]", 1e8, 1e11) for index, row in enumerate(rows)]
        if any(len(row) != len(trims) for row in frequency):
            raise ParamsError("tuning.frequency_hz rows must match tuning.trims")
        frequency = np.array(frequency)

        injection = section(data, "injection")
        table = injection["response"]
        if not isinstance(table, dict) or not table or not set(table) <= {str(strength) for strength in range(STRENGTHS)}:
            raise ParamsError("injection.response needs one or more strengths from 0 to 3")
        response = {}
        for key, curve in table.items():
            if not isinstance(curve, dict) or sorted(curve) != ["correction_ui", "error_ui"]:
                raise ParamsError(f"injection.response.{key} needs error_ui and correction_ui")
            error = numbers(curve["error_ui"], f"injection.response.{key}.error_ui", -0.5, 0.5)
            correction = numbers(curve["correction_ui"], f"injection.response.{key}.correction_ui", -0.5, 0.5)
            if len(error) != len(correction) or len(error) < 3 or np.any(np.diff(error) <= 0):
                raise ParamsError(f"injection.response.{key} must rise in error_ui and match in length")
            response[int(key)] = (error, correction)

        timing = section(data, "timing")
        bias = section(data, "bias")
        noise = section(data, "noise")
        return cls(
            source=tuple(source),
            corner=data["corner"],
            bands=tuple(int(band) for band in bands),
            trims=tuple(float(trim) for trim in trims),
            frequency_hz=frequency,
            beta=number(injection["beta"], "injection.beta", 0.01, 1.99),
            pmax_ui=number(injection["pmax_ui"], "injection.pmax_ui", 0.0, 0.5),
            pulse_width_s=number(injection["pulse_width_s"], "injection.pulse_width_s", 0.0, 1e-9),
            response=response,
            lock_point_s=number(timing["lock_point_s"], "timing.lock_point_s", -1e-9, 1e-9),
            divider_delay_s=number(timing["divider_delay_s"], "timing.divider_delay_s", 0.0, 1e-9),
            delta_s=number(timing["delta_s"], "timing.delta_s", -1e-9, 1e-9),
            delta_code=code(timing["delta_code"], "timing.delta_code"),
            sample_delay_step_s=number(timing["sample_delay_step_s"], "timing.sample_delay_step_s", -1e-10, 1e-10),
            duty_error_s=number(timing["duty_error_s"], "timing.duty_error_s", -1e-10, 1e-10),
            window_early_s=number(timing["window_early_s"], "timing.window_early_s", 1e-15, 1e-10),
            window_late_s=number(timing["window_late_s"], "timing.window_late_s", 1e-15, 1e-10),
            pole_hz=number(bias["pole_hz"], "bias.pole_hz", 1e3, 1e11),
            bypass_settle_cycles=number(bias["bypass_settle_cycles"], "bias.bypass_settle_cycles", 0.5, 1e3),
            start_s=number(bias["start_s"], "bias.start_s", 0.0, 1e-5),
            f0_hz=number(noise["f0_hz"], "noise.f0_hz", 1e8, 1e11),
            ring_white_dbc=number(noise["ring_white_dbc"], "noise.ring_white_dbc", -300, -20),
            ring_flicker_corner_hz=number(noise["ring_flicker_corner_hz"], "noise.ring_flicker_corner_hz", 0.0, 1e10),
            bias_dbc=number(noise["bias_dbc"], "noise.bias_dbc", -300, -20),
            buffer_rms_s=number(noise["buffer_rms_s"], "noise.buffer_rms_s", 0.0, 1e-10),
            injector_rms_s=number(noise["injector_rms_s"], "noise.injector_rms_s", 0.0, 1e-10),
            sampler_rms_s=number(noise["sampler_rms_s"], "noise.sampler_rms_s", 0.0, 1e-10),
        )

    def to_dict(self):
        return {
            "source": list(self.source),
            "corner": self.corner,
            "tuning": {"bands": list(self.bands),
                       "trims": [int(trim) if trim == int(trim) else trim for trim in self.trims],
                       "frequency_hz": np.asarray(self.frequency_hz).tolist()},
            "injection": {"beta": self.beta, "pmax_ui": self.pmax_ui, "pulse_width_s": self.pulse_width_s,
                          "response": {str(strength): {"error_ui": error.tolist(), "correction_ui": correction.tolist()}
                                       for strength, (error, correction) in sorted(self.response.items())}},
            "timing": {name: getattr(self, name) for name in SECTIONS["timing"]},
            "bias": {name: getattr(self, name) for name in SECTIONS["bias"]},
            "noise": {name: getattr(self, name) for name in SECTIONS["noise"]},
        }

    def save(self, path):
        Path(path).write_text(layout(self.to_dict()) + "\n")

    def replace(self, **changes):
        return dataclasses.replace(self, **changes)

    def noiseless(self):
        return self.replace(ring_white_dbc=-300.0, ring_flicker_corner_hz=0.0, bias_dbc=-300.0,
                            buffer_rms_s=0.0, injector_rms_s=0.0, sampler_rms_s=0.0)

    # DERIVED FIGURES
    def frequency(self, band, trim):
        if band not in self.bands:
            raise ParamsError(f"band {band} is not in the tuning table")
        row = self.frequency_rows[self.bands.index(band)]
        trim = min(max(float(trim), 0.0), TRIM_CODES - 1.0)
        # straight line past the table's end codes
        low = min(max(bisect.bisect_left(self.trims, trim) - 1, 0), len(self.trims) - 2)
        slope = (row[low + 1] - row[low]) / (self.trims[low + 1] - self.trims[low])
        return row[low] + slope * (trim - self.trims[low])

    @functools.cached_property
    def frequency_rows(self):
        return np.asarray(self.frequency_hz).tolist()

    def trim_lsb(self, band):
        return (self.frequency(band, TRIM_CODES - 1) / self.frequency(band, 0)) ** (1 / (TRIM_CODES - 1)) - 1

    def band_step(self, band):
        return self.frequency(band, TRIM_CODES // 2) / self.frequency(band + 1, TRIM_CODES // 2) - 1

    def gain(self):
        return 4 * (2 / self.beta - 1)

    def offset(self, sample_delay):
        """Sampler timing offset at a delay code, duty error included."""
        return self.delta_s + (sample_delay - self.delta_code) * self.sample_delay_step_s - self.duty_error_s

    def correction(self, strength, error_ui):
        if strength not in self.periodic:
            raise ParamsError(f"no phase response was measured at injection strength {strength}")
        error, correction = self.periodic[strength]
        return float(np.interp(error_ui - np.round(error_ui), error, correction))

    @functools.cached_property
    def periodic(self):
        # a table that stops short of half a UI is joined to its own other end across it
        return {strength: (np.concatenate([error[-1:] - 1, error, error[:1] + 1]),
                           np.concatenate([correction[-1:], correction, correction[:1]]))
                for strength, (error, correction) in self.response.items()}
