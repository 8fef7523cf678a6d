import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

import lib  # noqa: F401  puts benches/lib, the shared measurement code, on the import path
from benchlib import ROOT, BenchError, echoed, figure, main, read_wrdata
import injection
import lockstate
import measure
import refstop_figures as figures

LOCKED_CYCLES = 6  # reference edges after the settle rule holds; the window then runs 11 ns to the stop
PARK = 0.75  # share of a reference period from the last edge to the lock run's end, with the reference low
STOP = 50e-9  # last falling reference edge to the earliest return
RETURNS = 8
RETURN_DELAY = 0.3e-9  # earliest return after the restart, past its first ring cycle
TAIL = 1.3e-9  # run at the return step that places the returns on the ring's own phase
TAIL_SETTLE = 0.3e-9
FOLLOW_CAP = 10  # reference edges of a return; a return still growing there fails the bench
DRIFT_SPAN = 2e-9
LIMITS = ROOT / "signoff" / "sumilo.limits.toml"

# With the reference stopped the ring only runs free, and the coarse step moves nothing but its phase, which the
# returns sweep. From the lock state 8 ps already stops on "timestep too small" at the ref node, so the stop
# takes 4 ps. The returns take the lock run's 2 ps. Every run repeats its worst return at 4 ps from a tail at
# 4 ps, and 4 ps may serve for the returns only where that moves the figure by less than a tenth of its margin
# (doc/notes/refstop-step.md).
STOP_STEP = "4p"
RETURN_STEP = lockstate.STEP
CHECK_STEP = "4p"


# RUNS
def phase_response(corner):
    """The injection bench in this bench's own folder, at the logic's reset strength."""
    folder = corner.folder / "injection"
    folder.mkdir(exist_ok=True)
    try:
        return injection.run(corner.header, corner.netlist, folder, corner.name, corner.vdd,
                             lambda text: print(text, file=sys.stderr))
    except injection.MeasureError as error:
        raise BenchError(f"phase response failed: {error}") from None


def stepped_run(design, name, band, code, reference, length, probes, start, step):
    """A run at its own time step, its waveforms and the restart levels of its end state."""
    control = [f"save {' '.join(probes)}", f"tran {step} {length:.6e} 0 {step}", f"wrnodev {name}.ic",
               f"wrdata {name}.txt {' '.join(probes)}"]
    design.run(name, band, code, reference, control, start)
    time, columns = read_wrdata(design.corner.folder / f"{name}.txt")
    levels = lockstate.restart_levels((design.corner.folder / f"{name}.ic").read_text(), design.bias_nets)
    return time, columns, levels


def follow_control(first_edge, probes, name, step, half):
    """Control lines of a return that pauses after every reference edge, echoes the injection-instant phase
    and stops once a correction is no larger than the one before it (figures.passed_peak), or at FOLLOW_CAP.
    It ends 0.3 of a reference period after its last edge, past the pulses that edge's injection moves."""
    period = 1 / lockstate.REFERENCE
    return [
        f"let mark = {first_edge - 0.25 * period:.6e}",
        "let cycle = 0", "let lag = 0", "let move = 0", "let moves = 0", "let left = 1", "let last = 0",
        "let passed = -1",
        *[f"let size{index} = 0" for index in range(measure.RATIO_MOVES)],
        f"stop when time > {first_edge + 0.3 * period:.6e}",
        "save " + " ".join(probes),
        f"tran {step} {first_edge + (FOLLOW_CAP + 2) * period:.6e} 0 {step}",
        f"while cycle le {FOLLOW_CAP}",
        *measure.settle_rule_lines(half, lockstate.target_period()),
        "  let whole = floor(lag * 1e15)",
        "  let part = lag * 1e15 - whole",
        "  echo settle $&cycle $&refedge $&whole $&part",
        "  if cycle ge 2",
        "    if abs(move) le last",
        "      let passed = cycle",
        "    end",
        "  end",
        "  let last = abs(move)",
        "  if passed ge 0",
        "    break",
        "  end",
        f"  if cycle ge {FOLLOW_CAP}",
        "    break",
        "  end",
        "  let cycle = cycle + 1",
        f"  let mark = mark + {period:.6e}",
        f"  let next = mark + {0.55 * period:.6e}",
        "  delete all",
        "  stop when time > $&next",
        "  resume",
        "end",
        f"wrdata {name}.txt {' '.join(probes)}"]


def follow_return(design, name, band, code, edge, start, step, before, offset):
    """One return from the tail's end state: its corrections, the cycle at which they passed their peak and
    the shortest pulse of every output joined to what came before."""
    probes = lockstate.phase_probes(design) + ["v(ref)"]
    half = design.corner.vdd / 2
    text = design.run(name, band, code, lockstate.reference_source(edge),
                      follow_control(edge, probes, name, step, half), start)
    references, lags = figures.return_trace(echoed(text, "settle"), 1 / lockstate.REFERENCE,
                                            lockstate.target_period())
    moves = figures.corrections(lags, lockstate.target_period())
    passed = figures.passed_peak(moves)
    if passed is None:
        raise BenchError(f"{name}: the corrections still grew after {FOLLOW_CAP} reference edges")
    time, columns = read_wrdata(design.corner.folder / f"{name}.txt")
    outputs = lockstate.phase_columns(design, columns)
    records = []
    for output in range(16):
        whole_time, whole_value = figures.joined(before[output], (time, outputs[output]), offset)
        records.append((measure.crossings(whole_time, whole_value, half, "rise"),
                        measure.crossings(whole_time, whole_value, half, "fall")))
    width, worst_output = figures.shortest_pulse(records)
    last, _ = figures.shortest_pulse(records, offset + references[-1])
    peak_index, peak = figures.correction_peak(moves[:passed])
    return {"width": width, "output": worst_output, "last": last, "passed": passed, "peak": peak,
            "peak_index": peak_index, "moves": moves, "edges": len(references)}


def row_limit():
    limits = tomllib.loads(LIMITS.read_text())
    rows = [row for row in limits.get("spec", []) if row.get("name") == "refstop_pulse"]
    if len(rows) != 1 or "min" not in rows[0]:
        raise BenchError(f"no refstop_pulse minimum in {LIMITS}")
    return float(rows[0]["min"])


# BENCH
def bench(corner):
    design = lockstate.Design(corner)
    band, code, frequency, _ = lockstate.nominal_codes(design)
    response = phase_response(corner)
    reference_period = 1 / lockstate.REFERENCE
    ring_period = lockstate.target_period()
    half = corner.vdd / 2
    probes = lockstate.phase_probes(design) + ["v(ref)"]
    costs = {"searches and phase response": lockstate.cpu_minutes()}

    # lock until settled, then LOCKED_CYCLES more reference edges, parked in the low half after the last
    cold = lockstate.travelling_start(corner.vdd)
    first_edge, _ = lockstate.first_reference_edge(design, band, code, cold, response["lock_point_ui"])
    lock = lockstate.settled_lock_run(design, "lock", band, code, first_edge, probes, cold, LOCKED_CYCLES, PARK)
    print(lock.cost_line(), file=sys.stderr)
    figure("cpu_cycle_min", lock.cpu / lock.cycles)
    print("injection-instant phase by cycle, ps: " + " ".join(f"{lag * 1e12:.3f}" for lag in lock.lags),
          file=sys.stderr)
    if lock.settled is None:
        raise BenchError(f"the lock did not settle within {lockstate.SETTLE_CAP} reference cycles, so no stop is run "
                         f"(movement still to come {lock.left * 1e12:.3f} ps)")
    window = lockstate.window_edges(lock.references, lock.settled, LOCKED_CYCLES - 1)
    outputs = lockstate.phase_columns(design, lock.columns)
    ring_edges = measure.crossings(lock.time, outputs[0], half)
    held, counts = lockstate.lock_held(ring_edges, window)
    if not held:
        raise BenchError(f"not locked before the stop: ring cycles per reference cycle {list(counts)}")
    delay = float(measure.first_after(ring_edges, window).mean())
    window_start = window[0] + delay - ring_period / 32
    stop_start = window[-1] + reference_period / 2
    park = float(lock.time[-1])
    stop_length = stop_start + STOP - TAIL - RETURN_DELAY - park
    tail_start = park + stop_length
    return_start = tail_start + TAIL
    costs["lock"] = lock.cpu

    # the stop at the coarse step, then a tail at the return step and one at the check step
    spent = lockstate.cpu_minutes()
    stop_time, stop_columns, stop_levels = stepped_run(design, "stop", band, code, "0", stop_length, probes,
                                                       lock.levels, STOP_STEP)
    stop_outputs = lockstate.phase_columns(design, stop_columns)
    change, span = figures.stop_drift(measure.crossings(stop_time + park, stop_outputs[0], half), stop_start,
                                      tail_start, DRIFT_SPAN)
    with ThreadPoolExecutor(max_workers=2) as pool:
        tails = dict(zip((RETURN_STEP, CHECK_STEP), pool.map(
            lambda step: stepped_run(design, f"tail_{step}", band, code, "0", TAIL, probes, stop_levels, step),
            (RETURN_STEP, CHECK_STEP))))
    costs["stop and tails"] = lockstate.cpu_minutes() - spent

    keep = lock.time >= window_start
    stopped = {index: figures.joined((lock.time[keep], outputs[index][keep]), (stop_time, stop_outputs[index]),
                                     park) for index in range(16)}
    stop_records = [(measure.crossings(*stopped[index], half, "rise"), measure.crossings(*stopped[index], half, "fall"))
                    for index in range(16)]
    stop_pulse, _ = figures.shortest_pulse(stop_records, stop_start)
    befores, placements = {}, {}
    for step, (tail_time, tail_columns, _) in tails.items():
        tail_outputs = lockstate.phase_columns(design, tail_columns)
        befores[step] = {index: figures.joined(stopped[index], (tail_time, tail_outputs[index]), tail_start)
                         for index in range(16)}
        tail_edges = measure.crossings(tail_time, tail_outputs[0], half)
        placements[step] = figures.return_edges(tail_edges[tail_edges > TAIL_SETTLE], TAIL, delay,
                                                figures.return_offsets(RETURNS), RETURN_DELAY)
    edges, tail_period = placements[RETURN_STEP]

    # the returns side by side from the tail's end state
    spent = lockstate.cpu_minutes()
    offsets = figures.return_offsets(RETURNS)
    with ThreadPoolExecutor(max_workers=RETURNS) as pool:
        results = list(pool.map(
            lambda index: follow_return(design, f"return_{index}", band, code, edges[index], tails[RETURN_STEP][2],
                                        RETURN_STEP, befores[RETURN_STEP], return_start),
            range(RETURNS)))
    costs["returns"] = lockstate.cpu_minutes() - spent
    for index, (offset, result) in enumerate(zip(offsets, results)):
        print(f"return {index}: reference back {offset:.3f} of a ring period after the lock phase "
              f"({figures.phase_error_ui(offset):+.3f} UI), {(return_start + edges[index] - stop_start) * 1e9:.2f} ns "
              f"after the last falling edge; corrections by edge, ps: "
              + " ".join(f"{move * 1e12:+.2f}" for move in result["moves"])
              + f"; passed their peak at edge {result['passed']}; shortest pulse "
              f"{result['width'] / ring_period * 100:.2f} % on ph{result['output']}, "
              f"{result['last'] / ring_period * 100:.2f} % after the last reference edge", file=sys.stderr)
    width, worst = figures.shortest_return(result["width"] for result in results)
    step_change, pair = figures.neighbour_step(result["width"] for result in results)

    # the worst return again at the check step, from the tail at that step
    spent = lockstate.cpu_minutes()
    check_edges, _ = placements[CHECK_STEP]
    check = follow_return(design, f"return_{worst}_{CHECK_STEP}", band, code, check_edges[worst],
                          tails[CHECK_STEP][2], CHECK_STEP, befores[CHECK_STEP], return_start)
    costs[f"return {worst} at {CHECK_STEP}"] = lockstate.cpu_minutes() - spent
    print(f"return {worst} at {CHECK_STEP}: corrections by edge, ps: "
          + " ".join(f"{move * 1e12:+.2f}" for move in check["moves"])
          + f"; passed their peak at edge {check['passed']}; shortest pulse "
          f"{check['width'] / ring_period * 100:.2f} % on ph{check['output']}", file=sys.stderr)
    pair_pct = (width / ring_period * 100, check["width"] / ring_period * 100)
    coarse_first = lockstate.spice_number(RETURN_STEP) > lockstate.spice_number(CHECK_STEP)
    limit = row_limit()
    change_pct, serves = figures.step_serves(*(pair_pct if coarse_first else pair_pct[::-1]), limit)

    figure("min_pulse_pct", width / ring_period * 100)
    figure("worst_return_offset", offsets[worst])
    figure("return_step_pct", step_change / ring_period * 100)
    figure("max_correction_ui", max(abs(result["peak"]) for result in results) / ring_period)
    figure("pmax_ui", response["pmax_ui"])
    figure("follow_edges_max", max(result["edges"] for result in results))
    figure("follow_edges_sum", sum(result["edges"] for result in results))
    figure("step_change_pct", change_pct)
    figure("coarse_step_serves", int(serves))
    figure("stop_pulse_pct", stop_pulse / ring_period * 100)
    figure("stop_period_change_pct", change)
    figure("stop_ns", (return_start + edges[0] - stop_start) * 1e9)
    figure("band", band)
    figure("trim", code)
    figure("free_running_error_pct", (frequency * ring_period - 1) * 100)
    figure("lock_point_ui", response["lock_point_ui"])
    figure("lock_delay_ps", delay * 1e12)
    figure("settle_cycles", lock.settled)
    figure("settle_left_ps", lock.left * 1e12)
    figure("cpu_min", lockstate.cpu_minutes())
    print("CPU-minutes: " + ", ".join(f"{name} {value:.2f}" for name, value in costs.items()), file=sys.stderr)
    print(f"window: {(stop_start - window_start) * 1e9:.1f} ns before the stop, from the first reference edge after "
          f"the settle rule held (cycle {lock.settled}); stop at {STOP_STEP} over {stop_length * 1e9:.2f} ns and tail "
          f"at {RETURN_STEP} over {TAIL * 1e9:.1f} ns, ring period {tail_period * 1e12:.2f} ps there; the period "
          f"changed {change:+.4f} % over {span * 1e9:.1f} ns of the stop; largest change between neighbouring "
          f"returns {pair}", file=sys.stderr)
    if coarse_first and not serves:
        raise BenchError(f"the return step {RETURN_STEP} does not serve: return {worst} moved {change_pct:+.3f} % "
                         f"at {CHECK_STEP}, not under a tenth of the margin over {limit:g} %")


def checked(corner):
    try:
        bench(corner)
    except measure.MeasureError as error:
        raise BenchError(f"measurement failed: {error}") from None


if __name__ == "__main__":
    main(checked)
