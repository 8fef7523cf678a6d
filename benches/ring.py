"""Ring bench: free-running frequency over every band at both trim ends, and start-up from power-up states."""
import resource

import numpy as np

from benchlib import BenchError, echoed, figure, main, read_wrdata, run_ngspice
import measure

BANDS = 32
TRIM_ENDS = (0, 511)
STEP = "1.25p"
PERIODS = 2


def deck(corner, body):
    bits = []
    for index in range(5):
        bits.append(f"Vband{index} bandsrc{index} 0 {{vdd*(floor(band/{2**index})-2*floor(band/{2**(index+1)}))}}")
        bits.append(f"Xband{index} bandsrc{index} band{index} vdd 0 logic_out")
    for index in range(9):
        bits.append(f"Vtrim{index} trimsrc{index} 0 {{vdd*(floor(code/{2**index})-2*floor(code/{2**(index+1)}))}}")
        bits.append(f"Xtrim{index} trimsrc{index} trim{index} vdd 0 logic_out")
    nodes = "p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7"
    order = ["n0", "p1", "n2", "p3", "n4", "p5", "n6", "p7", "p0", "n1", "p2", "n3", "p4", "n5", "n6", "n7"]
    order[14] = "p6"
    buffers = [f"Xbuffer{k} {node} ph{k} aux{k} vdd 0 phase_buffer\nXlane{k} ph{k} 0 lane_load\nXtap{k} aux{k} vdd 0 tap_load"
               for k, node in enumerate(order)]
    return "\n".join([
        corner.preamble("ring bench"),
        ".param band=0 code=0",
        ".options method=trap",
        "Vdd vdd 0 {vdd}",
        "Vbiasen biasensrc 0 {vdd}",
        "Xbiasen biasensrc bias_en vdd 0 logic_out",
        "Vinjen injensrc 0 0",
        "Xinjen injensrc inj_en vdd 0 logic_out",
        "Vstr strsrc 0 0",
        "Xstr0 strsrc str0 vdd 0 logic_out",
        "Xstr1 strsrc str1 vdd 0 logic_out",
        "* reference parked low behind its source impedance",
        "Vref refsrc 0 0",
        "Rref refsrc ref 50",
        *bits,
        "Xbias bias_en trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 vtn vtp vdd 0 bias",
        f"Xring {nodes} band0 band1 band2 band3 band4 vtn vtp vdd 0 ring",
        f"Xinjector ref inj_en str0 str1 band0 band1 band2 band3 band4 vtn vtp {nodes} refb vdd 0 injector",
        "Xrefload refb vdd 0 tap_load",
        *buffers,
        body,
        ".end",
    ])


# A travelling edge at stage 0, so each run starts close to its steady oscillation
START = ".ic v(n0)=0 v(p0)={vdd} " + " ".join(
    f"v(p{k})={{vdd*{k % 2}}} v(n{k})={{vdd*{(k + 1) % 2}}}" for k in range(1, 8))


def sweep(corner, points, stop_of, name):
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


def startup(corner):
    """From all nodes low with the supply ramping, and from all nodes high, the ring must oscillate in order."""
    ramp = "Vdd vdd 0 {vdd}"
    cases = {
        "low": ("PWL(0 0 200p {vdd})", ""),
        "high": ("{vdd}", ".ic " + " ".join(f"v(p{k})={{vdd}} v(n{k})={{vdd}}" for k in range(8))),
    }
    good = 0
    for name, (supply, ic) in cases.items():
        body = "\n".join([ic, ".control", "alterparam band=15", "alterparam code=256", "reset",
                          f"tran {STEP} 3n uic", f"wrdata start_{name}.txt v(ph0) v(ph1) v(ph8)", "echo point start done", ".endc"])
        text = run_ngspice(deck(corner, body).replace(ramp, f"Vdd vdd 0 {supply}"), corner.folder, f"start_{name}")
        if not echoed(text, "point"):
            raise BenchError(f"start-up run {name} did not finish")
        time, (ph0, ph1, ph8) = read_wrdata(corner.folder / f"start_{name}.txt")
        late = time > 1.5e-9
        edges0 = measure.crossings(time[late], ph0[late], corner.vdd / 2)
        edges1 = measure.crossings(time[late], ph1[late], corner.vdd / 2)
        edges8 = measure.crossings(time[late], ph8[late], corner.vdd / 2)
        if edges0.size < 3 or edges1.size < 2 or edges8.size < 2:
            continue
        period = np.mean(np.diff(edges0))
        lag1 = measure.first_after(edges1, edges0[:-1]).mean() / period
        lag8 = measure.first_after(edges8, edges0[:-1]).mean() / period
        good += abs(lag1 - 1 / 16) < 0.03 and abs(lag8 - 0.5) < 0.03
    return good == len(cases)


def tuning_figures(low, high):
    """Range, overlap and step figures from each band's slowest and fastest free-running frequency."""
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    if low.ndim != 1 or low.shape != high.shape or low.size < 2 or not np.all(np.isfinite(low) & np.isfinite(high)):
        raise BenchError("tuning table is incomplete")
    if np.any(high <= low):
        raise BenchError("a band's fastest trim is not faster than its slowest")
    if np.any(np.diff(low) >= 0):
        raise BenchError("frequency does not fall with every band step")
    overlap = (high[1:] - low[:-1]) / low[:-1] * 100
    return {
        "f_low_ghz": low[-1] / 1e9,
        "f_high_ghz": high[0] / 1e9,
        "overlap_min_pct": overlap.min(),
        "band_step_max_pct": ((low[:-1] / low[1:] - 1) * 100).max(),
        "trim_range_min_pct": ((high / low - 1) * 100).min(),
        "tuning_ratio": high[0] / low[-1],
    }


def bench(corner):
    first = sweep(corner, [(0, 0), (BANDS - 1, 0)], lambda band: 2.5e-9, "ring_ends")
    fast, slow = first[0, 0], first[BANDS - 1, 0]

    def stop_of(band):
        estimate = fast * (slow / fast) ** (band / (BANDS - 1))
        return 0.1e-9 + (PERIODS + 1.4) / (0.9 * estimate)

    points = [(band, code) for band in range(BANDS) for code in TRIM_ENDS]
    freq = sweep(corner, points, stop_of, "ring")
    low = np.array([freq[band, TRIM_ENDS[0]] for band in range(BANDS)])
    high = np.array([freq[band, TRIM_ENDS[1]] for band in range(BANDS)])
    table = corner.folder / "tuning.csv"
    table.write_text("band,slowest_ghz,fastest_ghz\n" + "".join(
        f"{band},{low[band] / 1e9:.5f},{high[band] / 1e9:.5f}\n" for band in range(BANDS)))
    for name, value in tuning_figures(low, high).items():
        figure(name, value)
    figure("start_ok", 1.0 if startup(corner) else 0.0)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figure("cpu_min", (used.ru_utime + used.ru_stime) / 60)


if __name__ == "__main__":
    main(bench)
