"""Ring bench: free-running frequency over every band at both trim ends, band-change creep and start-up."""
import re
import resource

import numpy as np

from benchlib import BenchError, echoed, figure, main, read_wrdata, run_ngspice
import measure

BANDS = 32
TRIM_ENDS = (0, 511)
STEP = "1.25p"
PERIODS = 2
STEPS_PER_PERIOD = 125
GROUPS = ((0, 8), (8, 16), (16, 24), (24, 32))
SETTLE_PERIODS = 1.5
LEAD = 0.8e-9
WARM_STEP = 1.6e-12
CREEP_DELAY = 3e-9
CREEP_PERIODS = 4
START_SPAN = 3e-9
SNAPSHOT_LINE = re.compile(r"\.ic\s+v\(([^()\s]+)\)\s*=\s*\S+", re.I)
BENCH_NODES = re.compile(r"vdd|ref|refsrc|xinjector\.\S*\.s\d|\w+src\d*|band\d|trim\d|x(band|trim|biasen|bypass|injen|str)\d*\.\w+")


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
        f"Xinjector ref inj_en str0 str1 band0 band1 band2 band3 band4 vtn vtp {nodes} refb vdd 0 injector",
        "Xrefload refb vdd 0 tap_load",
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


def sweep(corner, points, stop_of, name):
    """Separate runs at fixed band and code, each from the travelling edge, at the fixed STEP."""
    lines = [".control"]
    for band, code in points:
        lines += [f"alterparam band={band}", f"alterparam code={code}", "reset",
                  f"tran {STEP} {stop_of(band):.4g}",
                  f"wrdata {name}_{band}_{code}.txt v(ph0)", f"echo point {band} {code} done", "destroy all"]
    lines += [".endc"]
    text = run_ngspice(deck(corner, START + "\n" + "\n".join(lines)), corner.folder, name)
    done = echoed(text, "point")
    if len(done) != len(points):
        raise BenchError(f"{name}: {len(done)} of {len(points)} points ran")
    result = {}
    for band, code in points:
        time, (value,) = read_wrdata(corner.folder / f"{name}_{band}_{code}.txt")
        edges = measure.crossings(time, value, corner.vdd / 2)
        result[band, code] = measure.mean_frequency(edges[1:], PERIODS - 1) if edges.size > PERIODS else np.nan
        if not np.isfinite(result[band, code]):
            raise BenchError(f"band {band} code {code}: {edges.size} rising edges, too few to measure")
    return result


# WARM START
def warm_up(corner, code, step):
    """Band 0 then band 31 from the travelling edge; writes the node voltages for the chains."""
    span = 0.8e-9
    control = [".control", f"stop when time={span:.4g}", f"tran {step:.4g} {span + 1.2e-9:.4g} 0 {step:.4g}",
               *band_alters(corner, BANDS - 1), "resume",
               f"wrdata warm_{code}.txt v(ph0)", f"wrnodev warm_{code}.ic", "echo point warm done", ".endc"]
    text = run_ngspice(deck(corner, "\n".join([START, *control]), code=code), corner.folder, f"warm_{code}")
    if not echoed(text, "point"):
        raise BenchError(f"warm-up at code {code} did not finish")
    time, (value,) = read_wrdata(corner.folder / f"warm_{code}.txt")
    edges = measure.crossings(time, value, corner.vdd / 2)
    fast = measure.mean_frequency(edges[edges < span], 2)
    slow = measure.mean_frequency(edges[edges > span], 1)
    return fast, slow, (corner.folder / f"warm_{code}.ic").read_text()


def band_alters(corner, band):
    return [f"alter vband{index} dc={corner.vdd if bit else 0}" for index, bit in enumerate(bits(band, 5))]


def snapshot_ic(text):
    """The written node voltages as .ic lines. Bench sources and the band and trim pins are left to the
    operating point, because a chain may start at another band than the one written."""
    keep = []
    for line in text.splitlines():
        found = SNAPSHOT_LINE.fullmatch(line.strip())
        if found is None:
            continue
        if "#" not in found.group(1) and not BENCH_NODES.fullmatch(found.group(1).lower()):
            keep.append(line.strip())
    if not any(line.lower().startswith(".ic v(xring.") for line in keep):
        raise BenchError("snapshot holds no node of the ring")
    return "\n".join(keep)


# CHAINED SEGMENTS
def chain(corner, code, bands, period_of, snapshot, name, creep=False):
    """One transient over several bands: stop, set the band sources, resume. Returns the edge list and segment spans."""
    step = min(period_of(band) for band in bands) / STEPS_PER_PERIOD
    spans = []
    time = LEAD
    for band in bands:
        length = (SETTLE_PERIODS + PERIODS + 1.05) * period_of(band)
        spans.append((band, time, time + length))
        time += length
    if creep:
        length = 2 * CREEP_DELAY
        spans.append((bands[0], time, time + length))
        time += length
    control = [".control"]
    control += [f"stop when time={start:.6g}" for _, start, _ in spans]
    control.append(f"tran {step:.4g} {time:.6g} 0 {step:.4g}")
    for band, _, _ in spans:
        control += [*band_alters(corner, band), "resume"]
    control += [f"wrdata {name}.txt v(ph0)", f"echo point {name} done", ".endc"]
    text = run_ngspice(deck(corner, "\n".join([snapshot, *control]), band=bands[0], code=code), corner.folder, name)
    if not echoed(text, "point"):
        raise BenchError(f"chain {name} did not finish")
    stops = text.lower().count("condition met")
    if stops != len(spans):
        raise BenchError(f"chain {name}: {stops} of {len(spans)} band changes were made")
    time_points, (value,) = read_wrdata(corner.folder / f"{name}.txt")
    return measure.crossings(time_points, value, corner.vdd / 2), spans


def segment_frequencies(edges, spans, period_of):
    """Frequency over the last whole periods of every segment."""
    result = {}
    for band, start, stop in spans:
        inside = edges[(edges > start + SETTLE_PERIODS * period_of(band)) & (edges < stop)]
        if inside.size < PERIODS + 1:
            raise BenchError(f"band {band}: {inside.size} rising edges in its segment, too few to measure")
        result.setdefault(band, measure.mean_frequency(inside, PERIODS))
    return result


def creep_figure(edges, start, period):
    """Change of frequency between the last CREEP_PERIODS before start + CREEP_DELAY and before
    start + 2 CREEP_DELAY, in %. The plates settle in about 0.5 ns, so both windows lie beyond that."""
    first = edges[(edges > start + SETTLE_PERIODS * period) & (edges < start + CREEP_DELAY)]
    second = edges[(edges > start + CREEP_DELAY) & (edges < start + 2 * CREEP_DELAY)]
    if first.size < CREEP_PERIODS + 1 or second.size < CREEP_PERIODS + 1:
        raise BenchError("creep windows hold too few edges")
    early = measure.mean_frequency(first, CREEP_PERIODS)
    late = measure.mean_frequency(second, CREEP_PERIODS)
    return (late / early - 1) * 100


# START-UP
def started(time, ph0, ph1, ph8, vdd, after):
    """True when ph0, ph1 and ph8 run in order: ph1 a sixteenth and ph8 half a period after ph0."""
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
    return bool(abs(lag1 - 1 / 16) < 0.03 and abs(lag8 - 0.5) < 0.03)


def startup(corner, case, step):
    """Latched: the static pk = nk state from an operating point. Cold: supply ramped from zero, all nodes low."""
    ramp = "Vdd vdd 0 {vdd}"
    supply, ic, option = {"latched": ("{vdd}", LATCHED, ""), "cold": ("PWL(0 0 200p {vdd})", "", " uic")}[case]
    body = "\n".join([ic, ".control", f"tran {step:.4g} {START_SPAN:.4g} 0 {step:.4g}{option}",
                      f"wrdata start_{case}.txt v(ph0) v(ph1) v(ph8)", "echo point start done", ".endc"])
    text = run_ngspice(deck(corner, body, band=15, code=256, bypass=1).replace(ramp, f"Vdd vdd 0 {supply}"), corner.folder, f"start_{case}")
    if not echoed(text, "point"):
        raise BenchError(f"start-up run {case} did not finish")
    time, (ph0, ph1, ph8) = read_wrdata(corner.folder / f"start_{case}.txt")
    return started(time, ph0, ph1, ph8, corner.vdd, START_SPAN / 2)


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
    table = {}
    creep = None
    warm = {code: warm_up(corner, code, WARM_STEP) for code in TRIM_ENDS}
    for code in TRIM_ENDS:
        fast, slow, written = warm[code]

        def period_of(band, fast=fast, slow=slow):
            return (1 / fast + (1 / slow - 1 / fast) * band / (BANDS - 1)) * 1.02

        snapshot = snapshot_ic(written)
        for first, last in GROUPS:
            bands = list(range(first, last))
            with_creep = code == TRIM_ENDS[0] and first == 0
            edges, spans = chain(corner, code, bands, period_of, snapshot, f"chain_{code}_{first}", creep=with_creep)
            for band, value in segment_frequencies(edges, spans[:len(bands)], period_of).items():
                table[band, code] = value
            if with_creep:
                creep = creep_figure(edges, spans[-1][1], period_of(bands[0]))
    low = np.array([table[band, TRIM_ENDS[0]] for band in range(BANDS)])
    high = np.array([table[band, TRIM_ENDS[1]] for band in range(BANDS)])
    (corner.folder / "tuning.csv").write_text("band,slowest_ghz,fastest_ghz\n" + "".join(
        f"{band},{low[band] / 1e9:.5f},{high[band] / 1e9:.5f}\n" for band in range(BANDS)))
    for name, value in tuning_figures(low, high).items():
        figure(name, value)
    figure("creep_pct", creep)
    step = 1 / warm[TRIM_ENDS[1]][0] / STEPS_PER_PERIOD
    figure("start_latched", 1.0 if startup(corner, "latched", step) else 0.0)
    figure("start_cold", 1.0 if startup(corner, "cold", step) else 0.0)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figure("cpu_min", (used.ru_utime + used.ru_stime) / 60)


if __name__ == "__main__":
    main(bench)
