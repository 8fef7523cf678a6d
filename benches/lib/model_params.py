import math
import re
import subprocess
import sys

import numpy as np

from benchlib import ROOT, BenchError
import injection
import noise
from model_delays import delta_step
from model_noise import BIAS_POINTS, JITTER_BAND, KICKS
from model_tuning import GRID_TRIMS, MID_CODE, REFERENCE, full_table
import settings as registers


# PHASE RESPONSE IN THE LOOP'S ENVIRONMENT

def phase_response(corner, report):
    """The injection bench's figures, and its sweep as P(e) in the model's convention."""
    lines = []

    def keep(text):
        lines.append(text)
        report(text)

    folder = corner.folder / "injection"
    folder.mkdir(exist_ok=True)
    try:
        figures = injection.run(corner.header, corner.netlist, folder, corner.name, corner.vdd, keep)
    except injection.MeasureError as error:
        raise BenchError(f"injection bench: {error}") from None
    if not isinstance(figures, dict):
        raise BenchError("injection bench gave no figures")
    text = "\n".join(lines)
    result = read_response(text)
    result.update(figures=figures, text=text)
    return result


def read_response(text):
    """Lock point, pulse width, strength and P(e) in the model's convention, from the injection bench's report."""
    sweep = re.findall(r"(?m)^sweep\d+: phase ([-+0-9.]+) shift ([-+0-9.]+)", text)
    dense = re.findall(r"(?m)^dense\d+: phase ([-+0-9.]+) shift ([-+0-9.]+)", text)
    stable = re.findall(r"period ([0-9.]+) ps .* stable point ([-+0-9.]+) UI", text)
    width = re.findall(r"pulse width ([0-9.]+) ps", text)
    strength = re.findall(r"strength (\d+)", text)
    if len(sweep) < 8 or len(dense) < 3 or len(stable) != 1 or len(width) != 1 or len(strength) != 1:
        raise BenchError("the injection bench's report was not understood")
    sweep += dense
    try:
        period = float(stable[0][0]) * 1e-12
        zero = float(stable[0][1])
        points = noise.response_points([float(phase) for phase, _ in sweep], [float(shift) for _, shift in sweep], zero)
        pulse = float(width[0]) * 1e-12
    except ValueError as error:
        raise BenchError(f"the injection bench's report holds a bad number: {error}") from None
    if not 0 < period < 1e-9:
        raise BenchError(f"the injection bench's period of {period * 1e12:.1f} ps is out of range")
    return {"period": period, "lock_point_s": zero * period, "pulse_width_s": pulse, "strength": int(strength[0]),
            "points": points, "sweep_points": len(sweep) - len(dense), "dense_points": len(dense)}


def response_table(response, strength):
    """P(e) at the strength that the logic applies, which the injection bench must have run at."""
    if response["strength"] != strength:
        raise BenchError(f"the phase response was measured at strength {response['strength']}, "
                         f"the logic applies {strength}")
    points = response["points"]
    error = [point[0] for point in points]
    if len(set(round(value, 6) for value in error)) != len(error):
        raise BenchError("two phase-response points share a phase")
    return {str(strength): {"error_ui": [round(value, 6) for value in error],
                            "correction_ui": [round(point[1], 6) for point in points]}}


# MODEL PARAMETERS

def parameters(corner, result, revision, tracking):
    """The model's parameters from the block runs, with delta set so that the model's tracking point lies where
    the lock runs at one reference frequency put it (tracking gives that frequency, its point and its runs)."""
    noise_result = result["noise"]
    timing = result["timing"]
    response = result["response"]
    band, code, table = result["band"], result["code"], result["table"]
    f0 = table[band, code]
    trims, rows, measured = full_table(table)
    logic = registers.reset_settings()

    white = noise_result["white_s2_per_s"]
    white_dbc = 10 * math.log10(white * f0 ** 2 / 1e12)
    corner_hz = 2 * math.pi ** 2 * noise_result["flicker_s2_hz2"] / white
    pole = result["sources"]["pole_hz"]
    fm_freq, fm_density = result["sources"]["fm"]
    at_1mhz = math.exp(np.interp(math.log(1e6), np.log(fm_freq), np.log(fm_density)))
    bias_dbc = 10 * math.log10(at_1mhz * (1 + (1e6 / pole) ** 2) / 2e12)
    low, high = JITTER_BAND
    # the model spreads a buffer's jitter as a white floor up to half the output frequency, so the
    # in-band flicker is scaled up to give the same in-band power there
    buffer_rms = math.sqrt(noise_result["buffer_white_rms_s"] ** 2
                           + noise_result["buffer_flicker_rms_s"] ** 2 * (4 * REFERENCE) / (high - low))
    settle = max(math.log(511) / (2 * math.pi * result["sources"]["bypassed_pole_hz"]) * REFERENCE, 0.5)
    probed = " and ".join(str(one) for (one, trim) in sorted(table) if trim == MID_CODE and one not in measured)
    run = f"model bench at {corner.name}, {revision}, schematic"
    mhz = f"{tracking['reference_hz'] / 1e6:.0f}"
    codes, errors, margins = tracking["codes"], tracking["errors"], tracking["margins"]
    source = [
        f"Parameters written by the model bench (benches/model_bench.py) at {corner.name} from its own ngspice runs "
        f"on the schematic, {revision}.",
        f"tuning: bands {measured[0]} to {measured[-1]}, which hold every band that a 400 to 500 MHz reference uses "
        f"and a neighbour on each side, at trims {', '.join(str(trim) for trim in GRID_TRIMS)} are free-running runs "
        f"at 2 ps a step, chained over the bands at each trim ({run}); the other bands are estimates from the "
        f"period's piecewise straight line over the band code through those bands and the injection bench's "
        f"free-running runs of bands {probed or 'none'} at trim {MID_CODE} (3 ps a step), with the trim shape of "
        "the nearest measured band.",
        f"injection: the pulse width, beta, Pmax and P(e) at strength {response['strength']}, the strength that the "
        f"logic applies after reset, from the injection bench (benches/lib/injection.py, {corner.name}, on a train of "
        f"reference edges, {response['sweep_points']} points over the period and {response['dense_points']} more, "
        f"every {injection.DENSE_STEP_UI} UI within {injection.DENSE_HALF_SPAN_UI} UI of the stable point and no "
        f"more than {injection.WIDE_GAP_UI} UI apart out to {injection.WIDE_HALF_SPAN_UI} UI either side); no "
        "other strength was measured, so the model has no response at another strength.",
        f"timing: lock point from the injection bench's stable point; divider delay (ring node n0 to q0) from the "
        f"divider and sampler on the ring's taps with a 500 MHz reference through 50 ohm ({run}); delta is set so "
        f"that the model's tracking point is the one that two lock runs read at {mhz} MHz ({run}). Each run held the "
        f"IP less its monitor (divider and sampler in, the monitor as the gate loads of its pins, no accumulator) "
        f"at a fixed trim of band {tracking['band']}, injected by a 50 % reference through 50 ohm at the logic's "
        f"strength {logic['strength']} and sample delay code {logic['sample_delay']}, for {tracking['cycles']} "
        f"reference cycles from a state written by the same bench, at 2 ps a step. Trims {codes[0]} and "
        f"{codes[1]} ran free at {errors[0] * 100:+.4f} and {errors[1] * 100:+.4f} % of 8 fref, and the sampler's "
        f"margin (sclk plus the bb_sample flop's balance skew, less the divider's edge at db) averaged over the last "
        f"{tracking['measured']} cycles read {margins[0] * 1e12:+.3f} and {margins[1] * 1e12:+.3f} ps. The straight "
        f"line through them crosses zero at {tracking['error'] * 100:+.4f} %, the tracking point, and delta is the "
        "model's own sampled error (noiseless, its ring held by injection at that free-running error) there, so G "
        "does not enter; duty error zero. The sample delay step is the change of delta for one code up, the "
        "sampler's clock delay from its lowest to its highest code run with its sign turned, because a later clock "
        "takes the decision later; the window widths are the balance skews of the early and late flops against "
        f"bb_sample's flop, each found by bisection at the logic's delay code with a real reference and data edge "
        f"(benches/window.py, {run}).",
        f"bias: pole from the impedance of vtn in the noise deck with bypass low ({run}); the bypass settling is "
        "the time for a full-scale trim step through the pole of the same impedance with bypass high to settle "
        "within one code, which leaves out the trim DAC's own settling (estimate); the start time of 50 ns is the "
        "architecture's figure (estimate).",
        "noise, an estimate from the impulse sensitivity and .noise: ring white FM and flicker corner from "
        f"{KICKS} kicks on p0 and .noise at {BIAS_POINTS} bias points of the cycle; starving-bias FM from .noise of "
        "vtn and vtp weighted by the ring's measured Hz per volt, taken at 1 MHz and referred to before the pole; "
        "buffer jitter from kicks on the buffer's nets, its in-band flicker folded into the white figure; sampler "
        "from .noise at the crossing of each of its switching nets over its charging current (the divider and the "
        "reference buffer left out); injector 0.2 ps is an estimate carried from the first parameter set (not run).",
    ]
    data = {
        "source": source,
        "corner": corner.name,
        "tuning": {"bands": list(range(32)), "trims": trims, "frequency_hz": [[float(value) for value in row] for row in rows]},
        "injection": {"beta": float(response["figures"]["beta"]), "pmax_ui": float(response["figures"]["pmax_ui"]),
                      "pulse_width_s": response["pulse_width_s"],
                      "response": response_table(response, logic["strength"])},
        "timing": {"lock_point_s": response["lock_point_s"], "divider_delay_s": timing["divider_delay_s"],
                   "delta_s": 0.0, "delta_code": logic["sample_delay"],
                   "sample_delay_step_s": delta_step(timing["trim_delays_s"]), "duty_error_s": 0.0,
                   "window_early_s": timing["window"]["window_early"],
                   "window_late_s": timing["window"]["window_late"]},
        "bias": {"pole_hz": pole, "bypass_settle_cycles": settle, "start_s": 50e-9},
        "noise": {"f0_hz": f0, "ring_white_dbc": white_dbc, "ring_flicker_corner_hz": corner_hz,
                  "bias_dbc": bias_dbc, "buffer_rms_s": buffer_rms, "injector_rms_s": 0.2e-12,
                  "sampler_rms_s": result["sampler_rms_s"]},
    }
    # delta does not move the model's sampled error at a given free-running error, so a first set serves
    package, rows = import_model()
    data["timing"]["delta_s"] = rows.tracking_delta(package.Params.from_dict(data), tracking["error"],
                                                    tracking["reference_hz"])
    return data


def import_model():
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    import model as package
    import model.rows as rows
    return package, rows


def revision():
    done = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    changed = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain"], capture_output=True, text=True)
    if done.returncode != 0:
        return "commit unknown"
    return f"commit {done.stdout.strip()}" + (" plus the changes in the work tree" if changed.stdout.strip() else "")


def write_plot(params_path, path):
    """Phase noise by source from a model run on a written parameter set."""
    package, rows = import_model()
    rows.plot_phase_noise(package.Params.load(params_path), path)


def params_file(reference_hz):
    """The main parameter file carries the delta of the bench's own reference, and every other frequency's
    goes to a file of its own beside it."""
    return "model_params.json" if reference_hz == REFERENCE else f"model_params_{reference_hz / 1e6:.0f}mhz.json"


def publish(run_file, out_file, command):
    """Copy a tt run's parameters to the typical parameter file, saying which command and commit wrote it."""
    package, _ = import_model()
    params = package.Params.load(run_file)
    if params.corner != "tt":
        raise BenchError(f"{run_file} is from corner {params.corner}, not tt")
    written = params.source[0]
    if "plus the changes" in written:
        raise BenchError(f"{run_file} comes from a work tree with uncommitted changes")
    commit = re.search(r"\bcommit ([0-9a-f]{7,40})\b", written)
    if commit is None:
        raise BenchError(f"{run_file} does not name the commit of its run")
    line = f"Written to this file by `{command}` from the model bench's tt run at commit {commit.group(1)}."
    params.replace(source=(line,) + params.source).save(out_file)
