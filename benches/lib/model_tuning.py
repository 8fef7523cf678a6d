import concurrent.futures
import math
import re

import numpy as np

from benchlib import ROOT, BenchError, echoed, read_wrdata, run_ngspice
import measure
import ring

TARGET = 4.0e9
REFERENCE = TARGET / 8
OUTPUT_RANGE = (3.2e9, 4.0e9)     # 8 times a 400 to 500 MHz reference
GRID_TRIMS = (0, 128, 256, 384, 511)
TRIM_REACH = 0.07                 # half the trim range, with margin, for placing the grid's bands
MID_CODE = 256

# every frequency and kick run takes the same step, 125 steps a period at 4 GHz
STEP = "2p"


# NETLIST

def subcircuits(corner):
    """Ports and device lines of every subcircuit that the benches include."""
    text = corner.netlist.read_text() + "\n" + (ROOT / "circuits/sumilo.sp").read_text()
    found, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            found[current] = {"ports": [word for word in words[2:] if "=" not in word], "lines": []}
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            found[current]["lines"].append(words)
    return found


def driven_nets(cells, name):
    """Nets of a subcircuit that a transistor drain drives, internal ones first, supplies left out."""
    if name not in cells:
        raise BenchError(f"subcircuit {name} not found in the netlist")
    ports = cells[name]["ports"]
    drains = []
    for words in cells[name]["lines"]:
        if words[0][0].lower() == "n" and len(words) > 2 and words[1] not in drains:
            drains.append(words[1])
    drains = [net for net in drains if net not in ("vdd", "vss", "0")]
    internal = [net for net in drains if net not in ports]
    return internal + [net for net in drains if net in ports]


def buffer_order(corner):
    """Ring node that drives each phase buffer in the ring bench's deck."""
    text = ring.deck(corner, "")
    order = {}
    for match in re.finditer(r"(?m)^Xbuffer(\d+)\s+(\S+)\s+(ph\d+)\s", text):
        order[int(match.group(1))] = (match.group(2), match.group(3))
    if sorted(order) != list(range(16)):
        raise BenchError("the ring bench's deck does not hold sixteen phase buffers")
    return order


def split_bias(text):
    """Put a zero-volt source between the bias and the ring on vtn and vtp, for sensitivity runs."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == "xring":
            if words.count("vtn") != 1 or words.count("vtp") != 1:
                raise BenchError("ring instance has no single vtn and vtp pin")
            words = [{"vtn": "vtn_ring", "vtp": "vtp_ring"}.get(word, word) for word in words]
            lines[index] = " ".join(words)
            lines.insert(index + 1, "Vfm_n vtn_ring vtn DC 0\nVfm_p vtp_ring vtp DC 0")
            return "\n".join(lines)
    raise BenchError("ring bench deck has no ring instance")


def settings(band, code):
    return [f"alterparam band={band}", f"alterparam code={code}", "reset"]


# CHAINED FREQUENCY RUNS

def band_levels(band, vdd):
    return [f"alter vband{index} dc={vdd if (band >> index) & 1 else 0}" for index in range(5)]


def chained(corner, name, band, code, segments, extra="", stop_extra=0.0, probes="v(p0)", before=()):
    """One transient from an operating point, changed at the start of every segment and resumed.

    segments holds (length in seconds, control lines) and the frequency of each is read from the
    rising edges of p0 over its last two whole periods. before holds (changes, restores, length) of
    short runs from their own operating points ahead of it, whose frequencies come first.
    """
    lines = [".control", *settings(band, code)]
    for index, (changes, restores, length) in enumerate(before):
        lines += [*changes, f"tran {STEP} {length:.6e}", f"wrdata {name}_before{index}.txt v(p0)", *restores,
                  "destroy all"]
    total = sum(length for length, _ in segments) + stop_extra
    mark = 0.0
    for index, (length, changes) in enumerate(segments):
        lines += changes
        mark += length
        if index == 0:
            lines += [f"stop when time > {mark:.6e}", f"tran {STEP} {total:.6e}"]
        else:
            lines += [f"stop when time > {mark:.6e}", "resume"]
        lines += ["delete all"]
    if stop_extra > 0:
        lines.append("resume")
    lines += [f"wrdata {name}.txt {probes}", f"echo point {name} done", ".endc"]
    text = run_ngspice(split_bias(ring.deck(corner, "\n".join([ring.START, extra] + lines))), corner.folder, name)
    if not echoed(text, "point"):
        raise BenchError(f"run {name} did not finish")
    frequency = []
    for index in range(len(before)):
        time, (value,) = read_wrdata(corner.folder / f"{name}_before{index}.txt")
        frequency.append(measure.mean_frequency(measure.crossings(time, value, corner.vdd / 2), 2))
    time, columns = read_wrdata(corner.folder / f"{name}.txt")
    edges = measure.crossings(time, columns[0], corner.vdd / 2)
    start = 0.0
    for length, _ in segments:
        inside = edges[(edges > start) & (edges <= start + length)]
        if inside.size < 3:
            raise BenchError(f"{name}: a segment of {length * 1e9:.2f} ns holds {inside.size} rising edges")
        frequency.append(measure.mean_frequency(inside, 2))
        start += length
    return frequency, time, columns


def segment(frequency, periods=3.3):
    return periods / frequency


def probed_bands(text):
    """Band that the injection bench chose, and the frequency of every band that it ran free at mid-code."""
    chosen = re.findall(r"(?m)^corner \S+ band (\d+) strength", text)
    if len(chosen) != 1:
        raise BenchError("the injection bench's report names no single band")
    table = {}
    for band, period in re.findall(r"(?m)^(?:probe|check)\d+: band (\d+) free-running period ([0-9.]+) ps", text):
        if not 0 < float(period) < 1000:
            raise BenchError(f"free-running period of {period} ps in the injection bench's report")
        table[int(band), MID_CODE] = 1e12 / float(period)
    if not table:
        raise BenchError("the injection bench's report holds no free-running period")
    return int(chosen[0]), table


def period_line(table):
    """Period against band code, a straight line through the mid-trim frequencies in table."""
    points = sorted((band, 1 / value) for (band, trim), value in table.items() if trim == MID_CODE)
    if len({band for band, _ in points}) < 2:
        raise BenchError("two bands at mid-trim are needed for the period's line")
    slope, intercept = np.polyfit([band for band, _ in points], [period for _, period in points], 1)
    if not slope > 0:
        raise BenchError("period does not grow with the band code")
    return slope, intercept


def bands_to_run(table, low=OUTPUT_RANGE[0], high=OUTPUT_RANGE[1], reach=TRIM_REACH):
    """Bands whose trim range may meet low to high on the period's line, and one more on each side."""
    slope, intercept = period_line(table)
    first = math.floor((1 / (high * (1 + reach)) - intercept) / slope) - 1
    last = math.ceil((1 / (low * (1 - reach)) - intercept) / slope) + 1
    return list(range(max(first, 0), min(last, 31) + 1))


def bands_in_use(table, trims=GRID_TRIMS, low=OUTPUT_RANGE[0], high=OUTPUT_RANGE[1]):
    """Bands of the grid whose measured trim range meets low to high, with one neighbour on each side."""
    bands = sorted({band for band, trim in table if trim in trims})
    used = []
    for band in bands:
        row = [table.get((band, trim)) for trim in trims]
        if None in row:
            raise BenchError(f"band {band} lacks a trim of the grid")
        if min(row) <= high and max(row) >= low:
            used.append(band)
    if not used:
        raise BenchError(f"no measured band reaches {low / 1e9:.2f} to {high / 1e9:.2f} GHz")
    return list(range(max(min(used) - 1, 0), min(max(used) + 1, 31) + 1))


def grid(corner, bands, slope, intercept, name="grid"):
    """Free-running frequency of every band at every trim of the grid: a chained transient a trim, from its
    own operating point, that steps through the bands. A trim change moves the bias too slowly to chain."""
    # the slowest trim sets the segments, so each holds 3.5 periods or more
    slowest = [1 / ((slope * band + intercept) * (1 + TRIM_REACH)) for band in bands]
    segments = [(0.1e-9 + segment(slowest[0], 3.5), [])]
    segments += [(segment(frequency, 3.5), band_levels(band, corner.vdd))
                 for band, frequency in zip(bands[1:], slowest[1:])]

    # the trims are independent runs, so they run side by side, one ngspice process each
    def one(trim):
        frequency, _, _ = chained(corner, f"{name}_{trim}", bands[0], trim, segments)
        return {(band, trim): value for band, value in zip(bands, frequency)}

    found = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(GRID_TRIMS)) as pool:
        for part in pool.map(one, GRID_TRIMS):
            found.update(part)
    return found


def line_band(band):
    """Band for a second free-running probe, four codes from the only one probed, inside 0 to 31."""
    return band + 4 if band + 4 <= 31 else band - 4


def second_probe(corner, probes):
    """A free-running run at mid-trim in a second band, where the injection bench found its band at its first
    probe and so leaves too few bands for the period's line."""
    bands = {band for band, trim in probes if trim == MID_CODE}
    if len(bands) != 1:
        return {}
    (band,) = bands
    other = line_band(band)
    # the segment is sized for a ring a third slower than the probe, so it holds its periods either way
    frequency, _, _ = chained(corner, "probe_line", other, MID_CODE,
                              [(0.1e-9 + segment(probes[band, MID_CODE] / 1.5, 3.5), [])])
    return {(other, MID_CODE): frequency[0]}


def tuning(corner, probes):
    """The grid over every band that 8 times a 400 to 500 MHz reference uses, and the band and trim code
    nearest the target for the runs that follow. The injection bench's probes place the grid's bands and
    stay in the table only for the bands that the grid leaves out."""
    probes = probes | second_probe(corner, probes)
    slope, intercept = period_line(probes)
    table = grid(corner, bands_to_run(probes), slope, intercept)
    missing = [band for band in bands_in_use(table) if (band, GRID_TRIMS[0]) not in table]
    if missing:
        table.update(grid(corner, missing, slope, intercept, "grid_more"))
        if [band for band in bands_in_use(table) if (band, GRID_TRIMS[0]) not in table]:
            raise BenchError("the bands in use run past the grid twice")
    band, code = centre_code(table)
    return band, code, {key: value for key, value in probes.items() if key[0] not in grid_bands(table)} | table


def centre_code(table, target=TARGET):
    """Band of the grid whose trim range holds the target nearest its middle, and the code there by the
    piecewise line through the grid's trims. Where no band reaches it, the nearest trim end."""
    bands = sorted({band for band, trim in table if trim == GRID_TRIMS[0] and (band, GRID_TRIMS[-1]) in table})
    if not bands:
        raise BenchError("the grid holds no band")

    def row(band):
        return np.array([table[band, trim] for trim in GRID_TRIMS])

    for band in bands:
        if np.any(np.diff(row(band)) <= 0):
            raise BenchError(f"frequency does not rise with the trim in band {band}")
    holding = [band for band in bands if row(band)[0] <= target <= row(band)[-1]]
    if holding:
        band = min(holding, key=lambda one: abs(math.log(target / np.sqrt(row(one)[0] * row(one)[-1]))))
    else:
        band = min(bands, key=lambda one: min(abs(math.log(target / value)) for value in (row(one)[0], row(one)[-1])))
    code = float(np.interp(target, row(band), GRID_TRIMS))
    return band, int(round(code))


def tuning_figures(band, code, table):
    codes = np.array([0, code, 511], dtype=float)
    freq = np.array([table[band, one] for one in (0, code, 511)])
    slope = np.polyfit(codes, freq, 1)[0]
    if slope <= 0:
        raise BenchError(f"frequency does not rise with the trim in band {band}")
    centre = table[band, code]
    steps = [100 * (table[one, code] / table[one + 1, code] - 1) for one in (band - 1, band)
             if (one, code) in table and (one + 1, code) in table]
    if not steps:
        raise BenchError("no neighbouring band was measured")
    return {"trim_lsb_pct": 100 * slope / centre, "trim_range_pct": 100 * (table[band, 511] / table[band, 0] - 1),
            "band_step_pct": max(steps)}


def frequency_at(table, band, code):
    return float(np.interp(code, GRID_TRIMS, [table[band, trim] for trim in GRID_TRIMS]))


def grid_bands(table):
    return sorted(band for band in {one for one, _ in table} if all((band, trim) in table for trim in GRID_TRIMS))


# TUNING TABLE OF THE MODEL

def full_table(table):
    """Rows for all 32 bands at the grid's trims: the grid's bands as run, the others from the period's
    piecewise straight line over the band code through the grid's bands and the injection bench's
    mid-trim probes, with the trim shape of the nearest grid band."""
    measured = grid_bands(table)
    if len(measured) < 2:
        raise BenchError("the grid holds fewer than two bands")
    mid = GRID_TRIMS.index(MID_CODE)
    points = {band: table[band, MID_CODE] for band in measured}
    points |= {band: value for (band, trim), value in table.items() if trim == MID_CODE and band not in points}
    bands = np.array(sorted(points), dtype=float)
    periods = np.array([1 / points[band] for band in sorted(points)])
    if np.any(np.diff(periods) <= 0):
        raise BenchError("period does not grow with the band code")
    rows = []
    for band in range(32):
        if band in measured:
            rows.append([table[band, trim] for trim in GRID_TRIMS])
            continue
        if band < bands[0]:
            period = periods[0] + (band - bands[0]) * (periods[1] - periods[0]) / (bands[1] - bands[0])
        elif band > bands[-1]:
            period = periods[-1] + (band - bands[-1]) * (periods[-1] - periods[-2]) / (bands[-1] - bands[-2])
        else:
            period = np.interp(band, bands, periods)
        nearest = min(measured, key=lambda one: abs(one - band))
        shape = [table[nearest, trim] / table[nearest, MID_CODE] for trim in GRID_TRIMS]
        rows.append([ratio / period for ratio in shape])
    if any(rows[band][mid] <= rows[band + 1][mid] for band in range(31)):
        raise BenchError("the tuning table does not fall with the band code")
    return list(GRID_TRIMS), rows, measured
