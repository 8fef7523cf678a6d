import math
import resource
import sys

import lib  # noqa: F401  puts benches/lib, the shared measurement code, on the import path
from benchlib import BenchError, figure, main
import measure
import model_delays
import model_noise
import model_params
import model_tracking
import model_tuning
import noise
import settings as registers
import window

LOOP_REFERENCES = (model_tuning.REFERENCE, 400e6)   # the first one's delta goes into the main parameter file
STEP_WAYS = ("up", "down")


# BLOCK RUNS

def characterise(corner, report):
    cells = model_tuning.subcircuits(corner)
    order = model_tuning.buffer_order(corner)
    nets = [net for net in model_tuning.driven_nets(cells, "phase_buffer") if net != "aux"]

    response = model_params.phase_response(corner, report)
    report(f"phase response done, {cpu_minutes():.1f} CPU-minutes so far")
    _, probes = model_tuning.probed_bands(response["text"])
    band, code, table = model_tuning.tuning(corner, probes)
    report(f"tuning done over bands {' '.join(str(one) for one in model_tuning.grid_bands(table))}, "
           f"{cpu_minutes():.1f} CPU-minutes so far")

    # TRACKING POINT AT EACH REFERENCE FREQUENCY
    grid = {}
    for reference_hz in LOOP_REFERENCES:
        one = model_tracking.band_for(table, 8 * reference_hz)
        grid[reference_hz] = (one, {trim: table[one, trim] for trim in model_tuning.GRID_TRIMS})
    points, tracking_cost = model_tracking.tracking_points(corner, grid, response["figures"], report)
    report(f"tracking points done, {cpu_minutes():.1f} CPU-minutes so far")

    # DIVIDER, SAMPLER AND WINDOW
    timing = model_delays.delays(corner, cells, model_tuning.frequency_at(table, band, code), band, code)
    sampler_rms, parts = model_noise.sampler_noise(corner, cells, timing)
    report("sampler nets: " + ", ".join(f"{net.split('.', 1)[1]} {value * 1e15:.0f} fs"
                                        for net, value in parts.items()))
    timing["trim_delays_s"] = model_delays.delay_trim(corner)
    timing["window"] = window.window(corner, registers.reset_settings()["sample_delay"])
    report(f"window flops {timing['window']['window_early'] * 1e12:.2f} ps early and "
           f"{timing['window']['window_late'] * 1e12:.2f} ps late of bb_sample's decision")
    report(f"delays and sampler done, {cpu_minutes():.1f} CPU-minutes so far")

    # KICKS AND NOISE
    run = model_noise.main_run(corner, band, code, table, order, nets)
    report(f"main run done, {cpu_minutes():.1f} CPU-minutes so far")
    tune = model_tuning.tuning_figures(band, code, table)
    frequency = table[band, code]
    report(f"band {band} trim {code}: {frequency / 1e9:.4f} GHz, LSB {tune['trim_lsb_pct']:.4f} %, "
           f"range {tune['trim_range_pct']:.2f} %, band step {tune['band_step_pct']:.2f} %")
    report(f"kick fit residual {run['residual'] * 1e15:.1f} fs, period {run['period'] * 1e12:.2f} ps")
    sources = model_noise.noise_points(corner, band, code, run, order, nets, run["gains"])
    jitter = model_noise.ring_noise(run, sources, nets, run["gains"], frequency)
    report(f"noise runs done, {cpu_minutes():.1f} CPU-minutes so far")
    return {"band": band, "code": code, "table": table, "tuning": tune, "run": run, "sources": sources,
            "noise": jitter, "timing": timing, "sampler_rms_s": sampler_rms, "response": response,
            "points": points, "tracking_cost": tracking_cost}


def tracking_part(points, reference_hz):
    """What the parameter file says of the lock runs at one reference frequency."""
    one = points[reference_hz]
    return {"reference_hz": reference_hz, "error": one["error"], "band": one["band"], "codes": one["codes"],
            "errors": one["errors"], "margins": one["margins"], "cycles": model_tracking.LOCK_CYCLES,
            "measured": model_tracking.MEASURED_CYCLES}


# ROWS

def bench(corner):
    def report(text):
        print(text, file=sys.stderr)

    # the commit is taken before the runs, which the parameter files name
    commit = model_params.revision()
    try:
        result = characterise(corner, report)
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None
    package, rows = model_params.import_model()
    written, paths = {}, {}
    for reference_hz in LOOP_REFERENCES:
        data = model_params.parameters(corner, result, commit, tracking_part(result["points"], reference_hz))
        written[reference_hz] = package.Params.from_dict(data)
        paths[reference_hz] = corner.folder / model_params.params_file(reference_hz)
        written[reference_hz].save(paths[reference_hz])
        report(f"parameters with the delta of {reference_hz / 1e6:.0f} MHz written to {paths[reference_hz]}")
    params, path = written[model_tuning.REFERENCE], paths[model_tuning.REFERENCE]

    # BLOCK FIGURES
    figure("f0_ghz", params.f0_hz / 1e9)
    figure("band", result["band"])
    figure("trim", result["code"])
    figure("trim_lsb_pct", result["tuning"]["trim_lsb_pct"])
    figure("band_step_pct", result["tuning"]["band_step_pct"])
    measured = result["response"]
    figure("strength", measured["strength"])
    figure("pmax_ui", measured["figures"]["pmax_ui"])
    figure("beta", measured["figures"]["beta"])
    figure("lock_range_pct", measured["figures"]["pmax_ui"] / 8 * 100)
    figure("pulse_width_ps", params.pulse_width_s * 1e12)
    figure("lock_point_ps", params.lock_point_s * 1e12)
    figure("divider_delay_ps", params.divider_delay_s * 1e12)
    for reference_hz in LOOP_REFERENCES:
        mhz = f"{reference_hz / 1e6:.0f}"
        figure(f"tracking_point_{mhz}_pct", result["points"][reference_hz]["error"] * 100)
        figure(f"delta_zero_duty_{mhz}_ps", written[reference_hz].delta_s * 1e12)
    figure("delta_code", params.delta_code)
    figure("sample_delay_step_ps", params.sample_delay_step_s * 1e12)
    figure("window_early_ps", params.window_early_s * 1e12)
    figure("window_late_ps", params.window_late_s * 1e12)
    figure("sample_delay_centre", model_delays.centred_code(params))
    figure("bias_pole_mhz", params.pole_hz / 1e6)
    figure("bypass_settle_cycles", params.bypass_settle_cycles)
    figure("ring_white_dbc", params.ring_white_dbc)
    figure("ring_flicker_corner_mhz", params.ring_flicker_corner_hz / 1e6)
    figure("bias_dbc", params.bias_dbc)
    figure("buffer_rms_fs", params.buffer_rms_s * 1e15)
    figure("sampler_rms_fs", params.sampler_rms_s * 1e15)
    cost = result["tracking_cost"]
    figure("cpu_cycle_min", cost["cpu_cycle_min"])
    report(f"cpu_cycle_min is the rate of the four lock runs of the tracking point (the IP less its monitor), "
           f"{cost['cpu_min']:.1f} CPU-minutes over {cost['cycles']:.1f} reference cycles of 500 MHz's length, "
           f"a reference cycle taken as 1000 time points of the {model_tuning.STEP} step")

    # CROSS-CHECK OF THE BIAS PART
    # The model takes the bias as white FM at its 1 MHz level, so the measured density, flicker
    # included, is integrated here through the same injection high-pass as a check.
    freq, density = result["sources"]["fm"]
    injection_hz = params.beta * model_tuning.REFERENCE / (2 * math.pi)
    timing_density = density / (params.f0_hz ** 2 * (2 * math.pi * freq) ** 2) * freq ** 2 / (freq ** 2 + injection_hz ** 2)
    bias_part = math.sqrt(noise.band_power(freq, timing_density, *model_noise.JITTER_BAND))
    report(f"starving-bias FM over its measured density, 10 kHz to 250 MHz: {bias_part * 1e12:.3f} ps (estimate)")
    report(f"ring free-running white FM {params.ring_white_dbc:.1f} dBc/Hz at 1 MHz, flicker corner "
           f"{params.ring_flicker_corner_hz / 1e3:.0f} kHz, vtn {result['noise']['vtn_hz_per_v'] / 1e6:.0f} MHz/V, "
           f"vtp {result['noise']['vtp_hz_per_v'] / 1e6:.0f} MHz/V")

    # MODEL ROWS AT THE LOGIC'S DELAY CODE
    code = registers.reset_settings()["sample_delay"]
    if package.Controls().sample_delay != code or any(one.delta_code != code for one in written.values()):
        raise BenchError(f"the model's reset delay code or delta's code is not the logic's {code}")
    print("rj_rms_ps is an estimate from the impulse sensitivity and .noise, through the model", file=sys.stderr)
    sampler = rows.sampler_part_s(params)
    for name, value in rows.rj_parts_ps(params, sampler_s=sampler).items():
        report(f"random jitter part, {name}: {value:.3f} ps (estimate)")
    figure("rj_rms_ps", rows.rj_rms_ps(params, sampler_s=sampler))
    # a step response that never settles leaves the row unmeasured, which fails it, and the other rows still run
    try:
        figure("tracking_bw_mhz", rows.tracking_bw_mhz(params))
    except RuntimeError as error:
        report(f"tracking_bw_mhz not measured: {error}")
    # the transistors' side of this comparison is the loop bench's
    step = rows.step_response(params)
    if step["slipped"]:
        report("step_change_ps not measured: the model slipped a ring cycle after the 0.5 % reference step")
    else:
        figure("step_change_ps", step["change_ps"])
    import logic_loop
    try:
        logic = logic_loop.model_rows(path, corner.folder / "logic")
    except logic_loop.LoopError as error:
        raise BenchError(f"logic in the loop: {error}") from None
    # a start that never locked or an error never flagged reads infinite; that row is left unmeasured, which
    # fails it, and the bench goes on
    for name in ("cold_start_us", "monitor_latency_windows", "monitor_false_flags"):
        if math.isfinite(logic[name]):
            figure(name, logic[name])
        else:
            report(f"{name} not measured: the model with the logic read {logic[name]}")
    report(f"monitor read-out delay {logic['monitor_readout_cycles']} reference cycles")

    # FREQUENCY HOLD OVER THE REFERENCE RANGE
    # the step cases run last, so that a logic bench without them still leaves every other figure printed
    missed = hold_figures(rows, written, paths, code, corner.folder, report)

    figure("cpu_min", cpu_minutes())
    if missed:
        raise BenchError(f"freq_hold_pct not measured: {missed}")


def step_cases(reference_hz):
    """The logic bench's 1 % reference steps of either sign at one reference frequency."""
    return [f"reference_step_{way}_1pct_{reference_hz / 1e6:.0f}mhz" for way in STEP_WAYS]


def step_holds(results, cases):
    """Worst free-running error in % over the cycles with lock high after each step case's relock, from the
    logic bench's results. A case that is absent, wrote no figures or not this one, or whose lock never
    returned (a null figure), fails, so that no case reads as a hold of zero."""
    found = {}
    verdicts = results.get("cases") if isinstance(results, dict) else None
    if not isinstance(verdicts, dict):
        raise BenchError("the logic bench's results hold no cases")
    for case in cases:
        if case not in verdicts:
            raise BenchError(f"{case} is not in the logic bench's results")
        figures = verdicts[case].get("figures") or {}
        if "locked_error_after_relock_pct" not in figures:
            raise BenchError(f"{case} wrote no locked_error_after_relock_pct ({verdicts[case].get('reason')})")
        value = figures["locked_error_after_relock_pct"]
        if value is None:
            raise BenchError(f"{case}: lock never returned after the step")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise BenchError(f"{case}: locked_error_after_relock_pct {value!r} is not an error in %")
        found[case] = float(value)
    return found


def hold_figures(rows, written, paths, code, folder, report):
    """freq_hold over the reference range: at each frequency the settled loop's hold (the model from its
    settled code, with that frequency's delta) and the logic's 1 % steps of either sign with their relock,
    around the model with the same parameters. Prints the parts and the worst, and returns why the row could
    not be measured, or None."""
    import logic_loop

    parts, missed = {}, []
    for reference_hz, params in written.items():
        mhz = f"{reference_hz / 1e6:.0f}"
        settled = rows.freq_hold_pct(params, reference_hz=reference_hz, sample_delay=code)
        figure(f"freq_hold_settled_{mhz}_pct", settled)
        parts[reference_hz] = {f"settled loop at {mhz} MHz": settled}
    for reference_hz, params_path in paths.items():
        cases = step_cases(reference_hz)
        try:
            results = logic_loop.run(params_path, cases, "icarus", folder / f"logic_steps_{reference_hz / 1e6:.0f}mhz")
            parts[reference_hz] |= step_holds(results, cases)
        except (logic_loop.LoopError, BenchError) as error:
            missed.append(str(error))
            report(f"reference steps at {reference_hz / 1e6:.0f} MHz not measured: {error}")
            continue
        for case in cases:
            verdict = results["cases"][case]
            fall = verdict["figures"].get("lock_fall_cycles")
            report(f"{case}: {'pass' if verdict['passed'] else 'FAIL ' + verdict['reason']}, worst error with lock "
                   f"high after the relock {parts[reference_hz][case]:.4f} %, lock fell "
                   + ("never" if fall is None else f"{fall} cycles after the ring left 0.1 %"))
    if missed:
        return "; ".join(missed)

    for reference_hz, found in parts.items():
        value, _ = rows.worst_hold(found)
        figure(f"freq_hold_{reference_hz / 1e6:.0f}_pct", value)
    value, name = rows.worst_hold({part: hold for found in parts.values() for part, hold in found.items()})
    figure("freq_hold_pct", value)
    report(f"freq_hold_pct is set by {name}")
    return None


def cpu_minutes():
    """CPU of this process and of every simulator it ran."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        used = resource.getrusage(who)
        total += used.ru_utime + used.ru_stime
    return total / 60


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "plot":
        model_params.write_plot(sys.argv[2], sys.argv[3])
    elif len(sys.argv) == 5 and sys.argv[1] == "publish":
        try:
            model_params.publish(*sys.argv[2:])
        except (BenchError, ValueError) as error:
            print(f"publish failed: {error}", file=sys.stderr)
            sys.exit(1)
    else:
        main(bench)
