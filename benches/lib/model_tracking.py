import concurrent.futures
import copy
import math
import re

import numpy as np

from benchlib import ROOT, STEPS_PER_CYCLE, BenchError, cpu_minutes, cycle_cost, echoed, read_wrdata, run_ngspice
import lockstate
import loop
import measure
import ring
import settings as registers

# The lock runs take the grid's step, because the trims come from the grid and the step moves the
# free-running frequency.
STEP = "2p"
EDGE = 20e-12
SOURCE_OHMS = 50
BRACKET = 0.0015                  # free-running error of each fixed trim, either side of 8 fref
BRACKET_LIMITS = (0.0005, 0.004)  # measured error of a trim that still serves
# 0.25 ps of margin moves the tracking point by 0.008 % at G 12 and 500 MHz, inside the 0.01 % within which
# the loop bench must agree with it
MARGIN_SPREAD = 0.25e-12
LOCK_CYCLES = 10
MEASURED_CYCLES = 3
ALIGN_CYCLE = 1
LOGIC_DELAY = 30e-12
WARM_UP = 0.4e-9
FIRST_EDGE_AFTER = 0.6e-9
FREE_PERIODS = 5
LEFT_OUT = ("monitor_counter",)
OUTPUTS = re.compile(r"refb|bb_sample|bb_early|bb_late|div_state\d+")
CONTROLS = re.compile(r"band\d+|trim\d+|str\d+|dly\d+|inj_en|bias_en|bypass|div_rst")
PROBES = ["v(ref)", "v(xip.n0)", "v(xip.xsampler.sclk)", "v(xip.xsampler.db)", "v(bb_sample)"]


# FIGURE CHOICES

def tracking_point(errors, margins):
    """Free-running error at which the sampler's margin crosses zero, on the straight line through two lock
    runs at fixed trims. The crossing may lie beyond the runs by at most their own spacing, where the line
    still serves; farther out, or with equal errors or margins, there is no tracking point."""
    errors = np.asarray(errors, dtype=float)
    margins = np.asarray(margins, dtype=float)
    if errors.shape != (2,) or margins.shape != (2,) or not (np.all(np.isfinite(errors)) and np.all(np.isfinite(margins))):
        raise BenchError("a tracking point needs two finite errors and two finite margins")
    span = abs(errors[1] - errors[0])
    if span == 0 or margins[1] == margins[0]:
        raise BenchError("the two lock runs share their error or their margin")
    slope = (margins[1] - margins[0]) / (errors[1] - errors[0])
    if slope <= 0:
        raise BenchError("the sampler's margin does not grow with the free-running error")
    point = float(errors[0] - margins[0] / slope)
    if not min(errors) - span <= point <= max(errors) + span:
        raise BenchError(f"the margin crosses zero at {point * 100:+.3f} %, more than the runs' spacing beyond them")
    return point


def settled_margin(counts, margins, limit=MARGIN_SPREAD, ratio=8):
    """Mean margin over the measured cycles of a lock run. Each reference cycle must count exactly ratio ring
    cycles and the margins must agree within limit, or the run is not in lock or still pulling in."""
    counts = np.asarray(counts)
    margins = np.asarray(margins, dtype=float)
    if counts.size == 0 or margins.size < 2 or not np.all(np.isfinite(margins)):
        raise BenchError("a lock run measured too few margins")
    if not np.all(counts == ratio):
        raise BenchError(f"a lock run counted {list(counts)} ring cycles a reference cycle, not {ratio}")
    if np.ptp(margins) >= limit:
        raise BenchError(f"the margins of a lock run still spread over {np.ptp(margins) * 1e12:.3f} ps")
    return float(np.mean(margins))


def code_at(codes, frequencies, frequency):
    """Trim code of a frequency on the piecewise straight line through the given codes' frequencies, the end
    pieces carried on past the ends."""
    codes = np.asarray(codes, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if codes.size < 2 or codes.shape != frequencies.shape or not np.all(np.isfinite(frequencies)):
        raise BenchError("two or more codes with finite frequencies are needed")
    order = np.argsort(codes)
    codes, frequencies = codes[order], frequencies[order]
    if np.any(np.diff(frequencies) <= 0):
        raise BenchError("frequency does not rise with the trim code")
    piece = int(min(max(np.searchsorted(frequencies, frequency) - 1, 0), codes.size - 2))
    low, high = frequencies[piece], frequencies[piece + 1]
    return float(codes[piece] + (frequency - low) * (codes[piece + 1] - codes[piece]) / (high - low))


def bracket_codes(codes, frequencies, goal, bracket=BRACKET):
    """Trim codes for free-running errors of -bracket and +bracket against goal. The two codes must differ,
    so that they lie either side of it."""
    low, high = (int(round(min(max(code_at(codes, frequencies, goal * (1 + sign * bracket)), 0), 511)))
                 for sign in (-1, 1))
    if low >= high:
        raise BenchError(f"the trims for {bracket * 100:.2f} % either side of 8 fref fall on one code")
    return low, high


def band_for(table, goal, trims=(0, 128, 256, 384, 511), middle=256):
    """Band of the grid whose mid-trim frequency is nearest goal, as the band search leaves it and the model
    takes it. table maps (band, trim) to frequency; only bands with every trim count."""
    bands = [band for band in {band for band, _ in table} if all((band, trim) in table for trim in trims)]
    if not bands or not goal > 0:
        raise BenchError("the grid holds no whole band, or the goal is not a frequency")
    for band in bands:
        if not all(math.isfinite(table[band, trim]) and table[band, trim] > 0 for trim in trims):
            raise BenchError(f"band {band} of the grid holds a frequency that is not usable")
    return min(sorted(bands), key=lambda band: abs(table[band, middle] / goal - 1))


def brackets(errors, limits=BRACKET_LIMITS):
    """True when the slower trim runs slow and the faster fast, each by limits[0] to limits[1]."""
    slow, fast = errors
    return limits[0] <= -slow <= limits[1] and limits[0] <= fast <= limits[1]


# DECK

def lock_cells(corner):
    """The IP with the monitor front end as the gate loads of its pins, as cell text, and its ports."""
    cells = lockstate.parse_subckts(lockstate.netlist_text(corner.netlist))
    top_text = (ROOT / "circuits" / f"{lockstate.TOP}.sp").read_text()
    # reduced_top takes its blocks from the module, and the divider and sampler must stay in this deck
    kept = lockstate.LEFT_OUT
    lockstate.LEFT_OUT = LEFT_OUT
    try:
        ports, core, others = lockstate.reduced_top(cells, top_text)
    finally:
        lockstate.LEFT_OUT = kept
    unknown = [port for port in ports if not (CONTROLS.fullmatch(port) or OUTPUTS.fullmatch(port)
                                              or re.fullmatch(r"ph\d+|ref|vdd|vss", port))]
    if unknown:
        raise BenchError(f"top-level pins with no known role: {', '.join(unknown)}")
    text = core + "\n\n" + "\n\n".join(
        f".subckt {sub.name} {' '.join(sub.ports)} {sub.params}\n" + "\n".join(sub.lines) + "\n.ends"
        for sub in others.values())
    return ports, text


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


def reference_source(first_edge, period):
    """50 % duty with real edges, low until first_edge, the middle of the first rising ramp."""
    width = period / 2 - EDGE
    return f"PULSE(0 {{vdd}} {first_edge - EDGE / 2:.6e} {EDGE:.3e} {EDGE:.3e} {width:.6e} {period:.6e})"


def lock_deck(corner, design, band, code, reference, release, control, start, cold=False):
    """The lock deck: the IP less its monitor, the reference through its source resistance, every control
    through a logic driver at the logic's settings after reset, a fixed trim and no accumulator. The divider
    leaves reset at release, or stays in it where release is None."""
    ports, cells = design
    vdd = corner.vdd
    static = {f"band{index}": bit for index, bit in enumerate(bits(band, 5))}
    static |= {f"trim{index}": bit for index, bit in enumerate(bits(code, 9))}
    static |= {f"str{index}": bit for index, bit in enumerate(bits(registers.reset_settings()["strength"], 2))}
    static |= {f"dly{index}": bit for index, bit in enumerate(bits(registers.reset_settings()["sample_delay"], 4))}
    static |= {"inj_en": 1, "bias_en": 1, "bypass": 0}
    missing = [port for port in ports if CONTROLS.fullmatch(port) and port not in static and port != "div_rst"]
    if missing:
        raise BenchError(f"no level for the pins {', '.join(missing)}")
    preamble = corner.preamble("tracking point lock run").replace(f'.include "{ROOT}/circuits/sumilo.sp"\n', "")
    lines = [preamble, cells, "", ".options method=trap rshunt=1e9", "Vdd vdd 0 {vdd}", "Vlogic vddl 0 {vdd}",
             f"Vref refsrc 0 {reference}", f"Rref refsrc ref {SOURCE_OHMS}"]
    for name, bit in static.items():
        if name in ports:
            lines += [f"V{name} {name}_src 0 {vdd if bit else 0}", f"X{name} {name}_src {name} vddl 0 logic_out"]
    held = "{vdd}" if release is None else f"PWL(0 {{vdd}} {release:.6e} {{vdd}} {release + EDGE:.6e} 0)"
    lines += [f"Vdiv_rst div_rst_src 0 {held}", "Xdiv_rst div_rst_src div_rst vddl 0 logic_out"]
    lines.append(f"Xip {' '.join({'vss': '0'}.get(port, port) for port in ports)} {lockstate.TOP}_core")
    lines += [f"Xlane{port[2:]} {port} 0 lane_load" for port in ports if re.fullmatch(r"ph\d+", port)]
    lines += [f"Xread_{port} {port} vddl 0 logic_in" for port in ports if OUTPUTS.fullmatch(port)]
    levels = dict(start)
    for name, bit in (static | {"div_rst": 1}).items():
        if name in ports:
            levels[name] = vdd if bit else 0.0
            levels[f"x{name}.mid"] = 0.0 if bit else vdd
    if cold:
        lines.append(ring.START.replace("v(", "v(xip."))
    lines.append(".ic " + " ".join(f"v({node})={value:.6g}" for node, value in levels.items()))
    lines += [".control", *control, "echo point run done", ".endc", ".end"]
    return "\n".join(lines)


def run(corner, name, deck):
    text = run_ngspice(deck, corner.folder, name)
    if ["run", "done"] not in echoed(text, "point"):
        raise BenchError(f"run {name} did not finish")
    return text


# RUNS

class Frequency:
    """The lock runs at one reference frequency: band, trims, start state and placed reference edges."""

    def __init__(self, reference_hz, band, codes):
        self.reference_hz = reference_hz
        self.band = band
        self.codes = codes
        self.start = {}
        self.free = {}
        self.placed = {}

    @property
    def mhz(self):
        return f"{self.reference_hz / 1e6:.0f}"

    @property
    def goal(self):
        return 8 * self.reference_hz


def middle(codes):
    return (codes[0] + codes[1]) // 2


def warm(corner, design, one, held):
    """A short cold run at the middle of the two trims that writes the state every later run starts from."""
    name = f"warm_{one.mhz}"
    control = ["save v(xip.n0)", f"tran {STEP} {WARM_UP:.6e} 0 {STEP} uic", f"wrnodev {name}.ic"]
    run(corner, name, lock_deck(corner, design, one.band, middle(one.codes), "0", None, control, held, cold=True))
    return (corner.folder / f"{name}.ic").read_text()


def bias_points(corner, codes, held):
    """The bias's operating point at every code not yet in held. These runs share one deck name, so they run
    one after another."""
    for code in sorted(set(codes) - set(held)):
        held[code] = loop.bias_point(corner, code)
    return held


def free_run(corner, design, one, code, snapshot, held):
    """Free-running frequency at one trim with injection enabled and the reference low, from the written state,
    and the n0 edge that places the lock run's first reference edge. The lock run starts from the same state,
    so it repeats this run up to that edge."""
    name = f"free_{one.mhz}_{code}"
    start = loop.restart_levels(snapshot, held)
    stop = FIRST_EDGE_AFTER + (FREE_PERIODS + 1.5) * 1.02 / one.goal
    control = ["save v(xip.n0)", f"tran {STEP} {stop:.6e} 0 {STEP}", f"wrdata {name}.txt v(xip.n0)"]
    run(corner, name, lock_deck(corner, design, one.band, code, "0", None, control, start))
    time, (node,) = read_wrdata(corner.folder / f"{name}.txt")
    edges = measure.crossings(time, node, corner.vdd / 2)
    edges = edges[edges > lockstate.PLACE_AFTER]
    if edges.size < FREE_PERIODS + 1:
        raise BenchError(f"{name}: {edges.size} rising edges, too few for {FREE_PERIODS} periods")
    frequency = measure.mean_frequency(edges, FREE_PERIODS)
    anchor = float(edges[np.searchsorted(edges, FIRST_EDGE_AFTER)])
    return start, frequency, anchor


def steady_offset(response, error):
    """Offset from the lock point, in UI, where a ring that runs free at error sits in lock: the measured phase
    response there takes 8 error off each cycle. The first reference edge is placed there, so that the lock
    run has little to pull in."""
    try:
        _, offset = loop.operating_slope(response["points"], response["lock_point_ui"], error)
    except (BenchError, KeyError, TypeError) as failure:
        raise BenchError(f"no steady phase for a ring {error:+.4%} off: {failure}") from None
    return offset


def lock_run(corner, design, one, code, response, balance):
    """The injector holds the ring at a fixed trim for LOCK_CYCLES reference cycles, the divider released after
    ALIGN_CYCLE of them, with no accumulator. Returns the sampler's mean margin over the last MEASURED_CYCLES,
    the samples, and the run's time points."""
    name = f"lock_{one.mhz}_{code}"
    period = 1 / one.reference_hz
    error = one.free[code] / one.goal - 1
    lag = response["lock_point_ui"] + steady_offset(response, error)
    first_edge = lockstate.placed_edge(one.placed[code], lag, 1 / one.free[code])
    release = first_edge + ALIGN_CYCLE * period + LOGIC_DELAY
    stop = first_edge + (LOCK_CYCLES - 0.15) * period
    control = [f"save {' '.join(PROBES)}", f"tran {STEP} {stop:.6e} 0 {STEP}", f"wrdata {name}.txt {' '.join(PROBES)}"]
    run(corner, name, lock_deck(corner, design, one.band, code, reference_source(first_edge, period), release,
                                control, one.start[code]))
    time, (reference, node, clock, data, sample) = read_wrdata(corner.folder / f"{name}.txt")
    half = corner.vdd / 2
    rises = measure.crossings(time, reference, half)
    falls = measure.crossings(time, reference, half, "fall")
    ring_edges = measure.crossings(time, node, half)
    if rises.size != LOCK_CYCLES or falls.size != LOCK_CYCLES:
        raise BenchError(f"{name}: {rises.size} rising and {falls.size} falling reference edges, not {LOCK_CYCLES}")
    lags = measure.first_after(ring_edges, rises)
    moves = loop.phase_moves(lags, 1 / one.goal)
    window = LOCK_CYCLES - MEASURED_CYCLES
    left = measure.remaining_movement(moves[:window - 1])
    counts = measure.cycles_per_interval(ring_edges, rises[window - 1:])
    measured = falls[window - 1:-1]
    clock_edges = measure.first_after(measure.crossings(time, clock, half), measured)
    data_edges = measure.first_after(measure.crossings(time, data, half), measured)
    margins = clock_edges + balance - data_edges
    reads = (np.interp(rises[window:] - 30e-12, time, sample) > half).astype(int)
    return {"margin": settled_margin(counts, margins), "margins": margins, "reads": reads, "left": left,
            "lags": lags, "points": time.size, "first_edge": first_edge}


def side_by_side(job, items):
    """One thread a run, each holding its own ngspice process; the first failure is raised."""
    if not items:
        return []
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(items)) as pool:
        return list(pool.map(lambda item: job(*item), items))


def tracking_points(corner, rows, response, report):
    """The tracking point at each reference frequency from two lock runs either side of 8 fref. rows maps a
    reference frequency to its band and that band's grid row ({trim: frequency}); response is the phase
    response (its lock point and points). The runs go into their own folder, so that their balance runs do
    not meet the window's."""
    corner = copy.copy(corner)
    corner.folder = corner.folder / "tracking"
    corner.folder.mkdir(exist_ok=True)
    design = lock_cells(corner)
    balance = loop.sampler_balance(corner)
    report(f"bb_sample flop balances with db {balance * 1e12:.2f} ps after sclk")
    found = []
    for reference_hz, (band, row) in rows.items():
        codes = bracket_codes(list(row), list(row.values()), 8 * reference_hz)
        found.append(Frequency(reference_hz, band, codes))
    held = bias_points(corner, [middle(one.codes) for one in found], {})
    snapshots = dict(zip([one.mhz for one in found],
                         side_by_side(lambda one: warm(corner, design, one, held[middle(one.codes)]),
                                      [(one,) for one in found])))

    # FREE RUNS AT THE TRIMS, AND ONCE MORE WHERE THEY MISS THE BRACKET
    for attempt in range(2):
        jobs = [(one, code) for one in found for code in one.codes if code not in one.free]
        bias_points(corner, [code for _, code in jobs], held)
        results = side_by_side(lambda one, code: free_run(corner, design, one, code, snapshots[one.mhz], held[code]),
                               jobs)
        for (one, code), (start, frequency, anchor) in zip(jobs, results):
            one.start[code], one.free[code], one.placed[code] = start, frequency, anchor
        for one in found:
            errors = [one.free[code] / one.goal - 1 for code in one.codes]
            report(f"{one.mhz} MHz band {one.band}: trims {one.codes[0]} and {one.codes[1]} run free at "
                   f"{errors[0] * 100:+.4f} and {errors[1] * 100:+.4f} %")
            if not brackets(errors):
                tried = sorted(one.free)
                one.codes = bracket_codes(tried, [one.free[code] for code in tried], one.goal)
        if all(brackets([one.free.get(code, 0) / one.goal - 1 for code in one.codes]) for one in found):
            break
    for one in found:
        if not brackets([one.free[code] / one.goal - 1 for code in one.codes]):
            raise BenchError(f"no trims at {one.mhz} MHz run {BRACKET_LIMITS[0] * 100:.2f} to "
                             f"{BRACKET_LIMITS[1] * 100:.2f} % either side of 8 fref")

    # LOCK RUNS SIDE BY SIDE
    before = cpu_minutes()
    jobs = [(one, code) for one in found for code in one.codes]
    runs = side_by_side(lambda one, code: lock_run(corner, design, one, code, response, balance), jobs)
    spent = cpu_minutes() - before
    points = {}
    for (one, code), result in zip(jobs, runs):
        report(f"lock run {one.mhz} MHz trim {code}: margin by cycle "
               f"{' '.join(f'{value * 1e12:+.3f}' for value in result['margins'])} ps, samples "
               f"{' '.join(str(value) for value in result['reads'])}, {result['left'] * 1e12:.4f} ps still to come")
    for one in found:
        chosen = [result for (other, _), result in zip(jobs, runs) if other is one]
        errors = [one.free[code] / one.goal - 1 for code in one.codes]
        point = tracking_point(errors, [result["margin"] for result in chosen])
        report(f"tracking point at {one.mhz} MHz: {point * 100:+.4f} % (band {one.band}, trims {one.codes[0]} "
               f"and {one.codes[1]})")
        points[one.reference_hz] = {"error": point, "band": one.band, "codes": list(one.codes), "errors": errors,
                                    "margins": [result["margin"] for result in chosen]}
    cost = cycle_cost(spent, sum(result["points"] for result in runs), STEPS_PER_CYCLE)
    cycles = sum(LOCK_CYCLES * 500e6 / one.reference_hz for one, _ in jobs)
    return points, {"cpu_min": spent, "cpu_cycle_min": cost, "cycles": cycles}
