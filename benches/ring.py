"""Ring bench: free-running frequency over every band at both trim ends, band-change creep and start-up."""
import re
import resource
import sys

import numpy as np

import lib  # noqa: F401  puts benches/lib, the shared measurement code, on the import path
from benchlib import STEPS_PER_CYCLE, BenchError, cpu_minutes, cycle_cost, echoed, figure, main, read_wrdata, run_ngspice
import measure

BANDS = 32
TRIM_ENDS = (0, 511)
STEPS_PER_PERIOD = 125
PHASES = 16

# Each chain walks one block of eight bands in Gray order, so every band change flips one bit. Band 0
# at code 0 is read in the creep segment instead, after a three-bit change from band 7. Every later
# chain starts from the snapshot of its code's first chain, whose last band (0, or 4 at the upper
# end) holds no bit that the chain's first band clears: a plate that turns off needs about 0.5 ns.
CHAINS = {
    TRIM_ENDS[0]: ((1, 3, 2, 6, 4, 5, 7), (8, 9, 11, 10, 14, 15, 13, 12),
                   (16, 17, 19, 18, 22, 23, 21, 20), (24, 25, 27, 26, 30, 31, 29, 28)),
    TRIM_ENDS[1]: ((0, 1, 3, 2, 6, 7, 5, 4), (12, 13, 15, 14, 10, 11, 9, 8),
                   (20, 21, 23, 22, 18, 19, 17, 16), (28, 29, 31, 30, 26, 27, 25, 24)),
}
SETTLE_SHARE = 0.6                # of the code's fastest period, after every band change
WINDOW_PERIODS = 1.25
FIRST_SETTLE_PERIODS = 0.75
SPREAD_LIMIT = 0.1
PILOT_STEP = 4e-12
PILOT_SPAN = 2e-9
CREEP_DELAY = 2e-9
CREEP_PERIODS = 4
START_CHECK = 1.5e-9
START_STEPS_PER_PERIOD = 64
START_BAND, START_CODE = 15, 256
PHASE_TOLERANCE = 0.03            # of a period
SNAPSHOT_LINE = re.compile(r"\.ic\s+v\(([^()\s]+)\)\s*=\s*\S+", re.I)
BENCH_NODES = re.compile(r"vdd|ref|refsrc|xinjector\.\S+|\w+src\d*|band\d|trim\d|x(band|trim|biasen|bypass|injen|str)\d*\.\w+")
BIAS_NODES = re.compile(r"vtn|vtp|xbias\.\S+")
PHASE_VECTORS = " ".join(f"v(ph{k})" for k in range(PHASES))


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


def deck(corner, body, band=0, code=0, bypass=0):
    bits_lines = []
    for index in range(5):
        bits_lines.append(f"Vband{index} bandsrc{index} 0 {{vdd*(floor(band/{2**index})-2*floor(band/{2**(index+1)}))}}")
        bits_lines.append(f"Xband{index} bandsrc{index} band{index} vdd 0 logic_out")
    for index in range(9):
        bits_lines.append(f"Vtrim{index} trimsrc{index} 0 {{vdd*(floor(code/{2**index})-2*floor(code/{2**(index+1)}))}}")
        bits_lines.append(f"Xtrim{index} trimsrc{index} trim{index} vdd 0 logic_out")
    nodes = "p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7"
    order = ["n0", "p1", "n2", "p3", "n4", "p5", "n6", "p7", "p0", "n1", "p2", "n3", "p4", "n5", "p6", "n7"]
    buffers = [f"Xbuffer{k} {node} ph{k} aux{k} vdd 0 phase_buffer\nXlane{k} ph{k} 0 lane_load\nXtap{k} aux{k} vdd 0 tap_load"
               for k, node in enumerate(order)]
    trims = " ".join(f"trim{index}" for index in range(9))
    return "\n".join([
        corner.preamble("ring bench"),
        f".param band={band} code={code}",
        ".options method=trap",
        "Vdd vdd 0 {vdd}",
        "Vbiasen biasensrc 0 {vdd}",
        "Xbiasen biasensrc bias_en vdd 0 logic_out",
        f"Vbypass bypasssrc 0 {corner.vdd if bypass else 0}",
        "Xbypass bypasssrc bypass vdd 0 logic_out",
        "Vinjen injensrc 0 0",
        "Xinjen injensrc inj_en vdd 0 logic_out",
        "Vstr strsrc 0 0",
        "Xstr0 strsrc str0 vdd 0 logic_out",
        "Xstr1 strsrc str1 vdd 0 logic_out",
        "* reference parked low behind its source impedance",
        "Vref refsrc 0 0",
        "Rref refsrc ref 50",
        *bits_lines,
        f"Xbias bias_en bypass {trims} vtn vtp vdd 0 bias",
        f"Xring {nodes} band0 band1 band2 band3 band4 vtn vtp vdd 0 ring",
        f"Xinjector ref inj_en str0 str1 band0 band1 band2 band3 band4 vtn vtp {nodes} refb srefb vdd 0 injector",
        "Xrefload refb vdd 0 tap_load",
        "Xsrefload srefb vdd 0 tap_load",
        *buffers,
        body,
        ".end",
    ])


# One travelling edge, at stage 7, so each run starts close to its steady oscillation. The loop bench's
# free-running run needs a rising n0 edge well after its 0.3 ns cut, which the edge at stage 7 gives at tt.
START = ".ic v(n0)=0 v(p0)={vdd} " + " ".join(
    f"v(p{k})={{vdd*{(k + 1) % 2 if k < 7 else k % 2}}} v(n{k})={{vdd*{k % 2 if k < 7 else (k + 1) % 2}}}"
    for k in range(1, 8))

# The even single-ended loop's static state: pk = nk, alternating along the ring, p0 20 mV apart
LATCHED = ".ic v(n0)=0 v(p0)=0.02 " + " ".join(
    f"v(p{k})={{vdd*{k % 2}}} v(n{k})={{vdd*{k % 2}}}" for k in range(1, 8))


# SNAPSHOTS
def snapshot_ic(text, bias=True):
    """The written node voltages as .ic lines. Bench sources, the band and trim pins and the injector's
    inner nodes, which are static while the reference is parked, are left to the operating point (held
    there, the replica's nodes made it singular). With bias False the bias nodes are left to it as well,
    for a start at another code. The ring's band plates are kept: a plate solved at its DC level would lose
    the ring's swing across its capacitor, and the charge error takes about 2 ns to leak away through
    the plate tie."""
    keep = []
    for line in text.splitlines():
        found = SNAPSHOT_LINE.fullmatch(line.strip())
        if found is None:
            continue
        node = found.group(1).lower()
        if "#" in node or BENCH_NODES.fullmatch(node):
            continue
        if not bias and BIAS_NODES.fullmatch(node):
            continue
        keep.append(line.strip())
    if not any(line.lower().startswith(".ic v(xring.") for line in keep):
        raise BenchError("snapshot holds no node of the ring")
    return "\n".join(keep)


def band_alters(corner, band):
    return [f"alter vband{index} dc={corner.vdd if bit else 0}" for index, bit in enumerate(bits(band, 5))]


# MEASUREMENT
def phase_edges(time, phases, vdd):
    """Rising and then falling edges of every phase output."""
    if len(phases) != PHASES:
        raise BenchError(f"{len(phases)} phase outputs, {PHASES} expected")
    try:
        return [measure.crossings(time, value, vdd / 2, edge) for edge in ("rise", "fall") for value in phases]
    except measure.MeasureError as error:
        raise BenchError(f"phase outputs could not be read: {error}") from None


def window_period(edges, start, stop):
    """Mean period over a window from the edges of all phases: every pair of successive edges of one
    sense on one phase inside the window is one period. A spread of over 10 % means a lost or extra edge."""
    if len(edges) != 2 * PHASES:
        raise BenchError(f"{len(edges)} edge lists, {2 * PHASES} expected")
    periods = []
    for phase in edges:
        inside = phase[(phase >= start) & (phase <= stop)]
        periods.extend(np.diff(inside))
    periods = np.asarray(periods)
    if periods.size < PHASES // 4:
        raise BenchError(f"{periods.size} whole periods between {start * 1e9:.3f} and {stop * 1e9:.3f} ns, too few")
    mean = periods.mean()
    if not mean > 0 or periods.max() - periods.min() > SPREAD_LIMIT * mean:
        raise BenchError(f"periods between {start * 1e9:.3f} and {stop * 1e9:.3f} ns spread from "
                         f"{periods.min() * 1e12:.1f} to {periods.max() * 1e12:.1f} ps")
    return mean


def creep_figure(edges, start, period):
    """Change of frequency between the last CREEP_PERIODS before start + CREEP_DELAY and before
    start + 2 CREEP_DELAY, in %, and the later frequency. The plates settle in about 0.5 ns, so
    both windows lie beyond that."""
    first = start + CREEP_DELAY
    second = start + 2 * CREEP_DELAY
    early = window_period(edges, first - CREEP_PERIODS * period, first)
    late = window_period(edges, second - CREEP_PERIODS * period, second)
    return (early / late - 1) * 100, 1 / late


def chain_spans(bands, predicted, creep=False):
    """Each band's segment of a chain as (band, start, stop), the creep segment last, and the run's length.
    The first band waits FIRST_SETTLE_PERIODS of its own period before its window."""
    # A band change takes about 100 ps at tt, set by the band-bit drivers and not by the band's period,
    # so every segment waits the same share of the fastest period.
    settle = SETTLE_SHARE * min(predicted.values())
    spans = []
    time = 0.0
    for index, band in enumerate(bands):
        length = (FIRST_SETTLE_PERIODS * predicted[band] if index == 0 else settle) + WINDOW_PERIODS * predicted[band]
        spans.append((band, time, time + length))
        time += length
    if creep:
        spans.append((0, time, time + 2 * CREEP_DELAY))
        time += 2 * CREEP_DELAY
    return spans, time


def band_frequencies(edges, spans, predicted):
    """Frequency of each band over the last WINDOW_PERIODS of its predicted period in its segment."""
    return {band: 1 / window_period(edges, stop - WINDOW_PERIODS * predicted[band], stop) for band, _, stop in spans}


# RUNS
class Runs:
    """ngspice runs of one bench invocation, with the CPU that each took."""

    def __init__(self, corner):
        self.corner = corner
        self.rows = []

    def run(self, text, name, step, stop):
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        log = run_ngspice(text, self.corner.folder, name)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        self.rows.append((name, step, stop, cpu))
        self.write()
        if not echoed(log, "point"):
            raise BenchError(f"run {name} did not finish")
        return log

    def cycle_cost(self):
        """CPU-minutes of one reference cycle (STEPS_PER_CYCLE time steps) over every run so far."""
        if not self.rows:
            raise BenchError("no run to take the cost from")
        return cycle_cost(sum(cpu for *_, cpu in self.rows) / 60,
                          sum(stop / step for _, step, stop, _ in self.rows))

    def write(self):
        (self.corner.folder / "runs.csv").write_text("run,step_ps,stop_ns,steps,cpu_s\n" + "".join(
            f"{name},{step * 1e12:.4f},{stop * 1e9:.4f},{stop / step:.0f},{cpu:.1f}\n"
            for name, step, stop, cpu in self.rows))


def pilot(runs):
    """Band 0 at code 0 from the travelling edge: the first period estimate and the first snapshot. Its
    operating point leaves the band plates at their DC level, so it runs until their charge has settled,
    at a coarse step that only the estimate uses."""
    corner = runs.corner
    control = [".control", f"save {PHASE_VECTORS}", f"tran {PILOT_STEP:.4g} {PILOT_SPAN:.4g} 0 {PILOT_STEP:.4g}",
               f"wrdata pilot.txt {PHASE_VECTORS}", "wrnodev pilot.ic", "echo point pilot done", ".endc"]
    runs.run(deck(corner, "\n".join([START, *control])), "pilot", PILOT_STEP, PILOT_SPAN)
    time, phases = read_wrdata(corner.folder / "pilot.txt")
    period = window_period(phase_edges(time, phases, corner.vdd), PILOT_SPAN * 0.6, PILOT_SPAN)
    return period, (corner.folder / "pilot.ic").read_text()


def chain(runs, code, bands, predicted, snapshot, name, creep=False):
    """One transient over several bands: stop, set the band sources, resume. Each band is read over the
    last WINDOW_PERIODS of its segment. Returns the frequencies, the creep figure and the last snapshot."""
    corner = runs.corner
    # the middle of the chain's periods gets STEPS_PER_PERIOD, so its ends get about 110 and 140
    timed = [predicted[band] for band in (*bands, 0)] if creep else [predicted[band] for band in bands]
    step = np.sqrt(min(timed) * max(timed)) / STEPS_PER_PERIOD
    spans, time = chain_spans(bands, predicted, creep)
    control = [".control", f"save {PHASE_VECTORS}", *[f"stop when time={start:.6g}" for _, start, _ in spans[1:]],
               f"tran {step:.4g} {time:.6g} 0 {step:.4g}"]
    for band, _, _ in spans[1:]:
        control += [*band_alters(corner, band), "resume"]
    control += [f"wrdata {name}.txt {PHASE_VECTORS}", f"wrnodev {name}.ic", f"echo point {name} done", ".endc"]
    log = runs.run(deck(corner, "\n".join([snapshot, *control]), band=bands[0], code=code), name, step, time)
    stops = log.lower().count("condition met")
    if stops != len(spans) - 1:
        raise BenchError(f"chain {name}: {stops} of {len(spans) - 1} band changes were made")
    time_points, phases = read_wrdata(corner.folder / f"{name}.txt")
    edges = phase_edges(time_points, phases, corner.vdd)
    result = band_frequencies(edges, spans[:len(bands)], predicted)
    creep_pct = None
    if creep:
        creep_pct, result[0] = creep_figure(edges, spans[-1][1], predicted[0])
    return result, creep_pct, (corner.folder / f"{name}.ic").read_text()


def predict(measured, fallback):
    """Periods of all bands from those measured at this code, else from the fallback table; bands past
    the last measured one grow by the mean step so far."""
    predicted = {}
    for band in range(BANDS):
        if band in measured:
            predicted[band] = 1 / measured[band]
        elif band in fallback:
            predicted[band] = fallback[band]
    known = sorted(predicted)
    growth = (predicted[known[-1]] / predicted[known[0]]) ** (1 / (known[-1] - known[0])) if len(known) > 1 else 1.04
    for band in range(BANDS):
        if band not in predicted:
            below = max(known_band for known_band in known if known_band < band)
            predicted[band] = predicted[below] * growth ** (band - below)
    return predicted


# START-UP
def phase_order(lag1, lag8):
    """True when ph1 trails ph0 by a sixteenth of a period and ph8 by half, within PHASE_TOLERANCE. Lags
    are in periods, from each ph0 edge to the next edge of the other output."""
    return bool(abs(lag1 - 1 / 16) < PHASE_TOLERANCE and abs(lag8 - 0.5) < PHASE_TOLERANCE)


def started(time, ph0, ph1, ph8, vdd, after):
    """True when ph0, ph1 and ph8 run in order after the given time, on their rising edges."""
    late = time > after
    edges0 = measure.crossings(time[late], ph0[late], vdd / 2)
    edges1 = measure.crossings(time[late], ph1[late], vdd / 2)
    edges8 = measure.crossings(time[late], ph8[late], vdd / 2)
    if edges0.size < 3 or edges1.size < 2 or edges8.size < 2:
        return False
    period = np.mean(np.diff(edges0))
    try:
        lag1 = measure.first_after(edges1, edges0[:-1]).mean() / period
        lag8 = measure.first_after(edges8, edges0[:-1]).mean() / period
    except measure.MeasureError:
        return False
    return phase_order(lag1, lag8)


def start_span(slowest):
    """Run length that leaves at least three whole periods of the slowest expected ring after START_CHECK."""
    return START_CHECK + max(START_CHECK, 4 * slowest)


def startup(runs, case, step, span):
    """Latched: the static pk = nk state from an operating point. Symmetric: supply ramped from zero,
    every node low (uic)."""
    corner = runs.corner
    ramp = "Vdd vdd 0 {vdd}"
    supply, ic, option = {"latched": ("{vdd}", LATCHED, ""), "symmetric": ("PWL(0 0 200p {vdd})", "", " uic")}[case]
    # 1 TOhm from every node: with the 28-fin ring the latched state left two idle injector taps without
    # a DC path, and the singular-matrix warnings of that operating point read as a failed run
    body = "\n".join([ic, ".options rshunt=1e12", ".control", "save v(ph0) v(ph1) v(ph8)",
                      f"tran {step:.4g} {span:.4g} 0 {step:.4g}{option}",
                      f"wrdata start_{case}.txt v(ph0) v(ph1) v(ph8)", "echo point start done", ".endc"])
    text = deck(corner, body, band=START_BAND, code=START_CODE, bypass=1).replace(ramp, f"Vdd vdd 0 {supply}")
    runs.run(text, f"start_{case}", step, span)
    time, (ph0, ph1, ph8) = read_wrdata(corner.folder / f"start_{case}.txt")
    return started(time, ph0, ph1, ph8, corner.vdd, START_CHECK)


# FIGURES
def tuning_figures(low, high):
    """Range, overlap, step and LSB figures from each band's slowest and fastest free-running frequency."""
    try:
        low = np.asarray(low, dtype=float)
        high = np.asarray(high, dtype=float)
    except (TypeError, ValueError):
        raise BenchError("tuning table holds a value that is not a number") from None
    if low.ndim != 1 or low.shape != high.shape or low.size < 2 or not np.all(np.isfinite(low) & np.isfinite(high)):
        raise BenchError("tuning table is incomplete")
    if np.any(high <= low):
        raise BenchError("a band's fastest trim is not faster than its slowest")
    if np.any(np.diff(low) >= 0) or np.any(np.diff(high) >= 0):
        raise BenchError("frequency does not fall with every band step")
    overlap = (high[1:] - low[:-1]) / low[:-1] * 100
    trim = (high / low - 1) * 100
    return {
        "f_low_ghz": low[-1] / 1e9,
        "f_high_ghz": high[0] / 1e9,
        "overlap_min_pct": overlap.min(),
        "band_step_max_pct": ((low[:-1] / low[1:] - 1) * 100).max(),
        "trim_range_pct": trim.min(),
        "trim_lsb_max_pct": trim.max() / (TRIM_ENDS[1] - TRIM_ENDS[0]),
        "trim_lsb_min_pct": trim.min() / (TRIM_ENDS[1] - TRIM_ENDS[0]),
        "tuning_ratio": high[0] / low[-1],
    }


def bench(corner):
    runs = Runs(corner)
    period, written = pilot(runs)
    low, high = {}, {}
    creep = None

    snapshot = snapshot_ic(written)
    for index, bands in enumerate(CHAINS[TRIM_ENDS[0]]):
        predicted = predict(low, {0: period})
        result, creep_pct, written = chain(runs, TRIM_ENDS[0], bands, predicted, snapshot,
                                           f"chain_{TRIM_ENDS[0]}_{index}", creep=index == 0)
        low.update(result)
        if index == 0:
            creep = creep_pct
            snapshot = snapshot_ic(written)
            other = snapshot_ic(written, bias=False)

    # the upper trim end starts from band 0 at code 0 and takes the bias from its operating point
    snapshot = other
    for index, bands in enumerate(CHAINS[TRIM_ENDS[1]]):
        ratio = np.mean([low[band] / high[band] for band in high]) if high else 1 / 1.16
        predicted = predict(high, {band: ratio / low[band] for band in low})
        result, _, written = chain(runs, TRIM_ENDS[1], bands, predicted, snapshot, f"chain_{TRIM_ENDS[1]}_{index}")
        high.update(result)
        if index == 0:
            snapshot = snapshot_ic(written)

    if sorted(low) != list(range(BANDS)) or sorted(high) != list(range(BANDS)):
        raise BenchError("a band was not measured at both trim ends")
    low = np.array([low[band] for band in range(BANDS)])
    high = np.array([high[band] for band in range(BANDS)])
    (corner.folder / "tuning.csv").write_text("band,slowest_ghz,fastest_ghz\n" + "".join(
        f"{band},{low[band] / 1e9:.5f},{high[band] / 1e9:.5f}\n" for band in range(BANDS)))
    for name, value in tuning_figures(low, high).items():
        figure(name, value)
    figure("creep_pct", creep)

    # START-UP CASES
    # the start runs judge only the phase order, so they take half the step density of the chains
    middle = 1 / np.sqrt(low[START_BAND] * high[START_BAND])
    step = middle / START_STEPS_PER_PERIOD
    span = start_span(1 / low[START_BAND])
    figure("start_latched", 1.0 if startup(runs, "latched", step, span) else 0.0)
    figure("start_symmetric", 1.0 if startup(runs, "symmetric", step, span) else 0.0)
    runs.write()
    figure("cpu_min", cpu_minutes())
    figure("cpu_cycle_min", runs.cycle_cost())
    print(f"cpu_cycle_min: CPU-minutes of one reference period of the ring bench's deck, {STEPS_PER_CYCLE} time "
          f"steps (8 ring periods at {STEPS_PER_PERIOD} steps), at the mean rate of its {len(runs.rows)} runs",
          file=sys.stderr)


if __name__ == "__main__":
    main(bench)
