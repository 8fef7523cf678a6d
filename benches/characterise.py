import concurrent.futures
import json
import math
import os
import re
import resource
import signal
import subprocess
import sys
from pathlib import Path

import numpy as np

import lib  # noqa: F401  puts benches/lib, the shared measurement code, on the import path
from benchlib import FATAL, ROOT, BenchError, echoed, figure, main, ngspice_slot, read_wrdata, run_ngspice
import injection
import loop
import measure
import noise
import ring
import settings as registers
import window

TARGET = 4.0e9
OUTPUT_RANGE = (3.2e9, 4.0e9)     # 8 times a 400 to 500 MHz reference
GRID_TRIMS = (0, 128, 256, 384, 511)
TRIM_REACH = 0.07                 # half the trim range, with margin, for placing the grid's bands
RING_NODES = [f"p{k}" for k in range(8)] + [f"n{k}" for k in range(8)]
MID_CODE = 256
SENSITIVITY_VOLTS = 5e-3

# every frequency and kick run takes the same step, 125 steps a period at 4 GHz
STEP = "2p"
KICKS = 24
KICK_SPACING = 1.25               # periods
KICK_SETTLE = 0.8                 # periods left out after each kick while the ring recovers
WARM_PERIODS = 3
KICK_CHARGE = 0.2e-15             # a few per cent of the swing charge of a ring node
BUFFER_KICK_CHARGE = 0.1e-15
KICK_WIDTH = 6e-12
BUFFER_SLOTS = ((4, 5), (12, 13), (2, 3), (10, 11))  # two buffers a net, a sixteenth of a period apart

# noise at the cycle's bias points
BIAS_POINTS = 16
WHITE_AT = 1e9
FLICKER_AT = 1e5
JITTER_BAND = (10e3, 250e6)
FM_FREQUENCIES = (1e3, 1e9)

# divider and sampler delays
REFERENCE = TARGET / 8
DELAY_STEP = "1.25p"
EDGE = 20e-12
TRIM_CODES_RUN = (0, 8, 15)       # sampler delay trim

# settled transistor loops for delta, and the logic's reference steps around the model
LOOP_REFERENCES = (REFERENCE, 400e6)   # the first one's delta goes into the main parameter file
SETTLED_RESULT = "settled.json"
SETTLED_LOG = "settled.log"
STEP_WAYS = ("up", "down")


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


# MAIN RUN: NEIGHBOURING BANDS, BIAS SENSITIVITY AND KICKS

def pulse_train(times, charge):
    peak = 2 * charge / KICK_WIDTH
    points = ["0 0"]
    for time in times:
        points += [f"{time - KICK_WIDTH / 2:.6e} 0", f"{time:.6e} {peak:.6e}", f"{time + KICK_WIDTH / 2:.6e} 0"]
    return "PWL(" + " ".join(points) + ")"


def net_node(order, slot, net):
    return order[slot][1] if net == "out" else f"xbuffer{slot}.{net}"


def held_nodes(order, nets):
    """Ring nodes and every driven net of the buffers whose noise is sensed, as node names of the deck."""
    nodes = list(RING_NODES)
    for slots in BUFFER_SLOTS[:len(nets)]:
        nodes += [net_node(order, slots[0], net) for net in nets]
    return list(dict.fromkeys(nodes))


def main_run(corner, band, code, table, order, nets):
    estimate = 1 / (1 / table[band, 0] + (1 / table[band, 511] - 1 / table[band, 0]) * code / 511)
    period_estimate = 1 / estimate
    if len(nets) > len(BUFFER_SLOTS):
        raise BenchError("phase buffer has more driven nets than the bench has slots for")

    # SEGMENTS: BAND, NEIGHBOURS, KICK TRAIN
    segments = [(0.1e-9 + segment(estimate, 3), [])]
    for neighbour in (band - 1, band + 1):
        if 0 <= neighbour <= 31:
            segments.append((segment(estimate / 1.1, 3.5), band_levels(neighbour, corner.vdd)))
    segments.append((segment(estimate, WARM_PERIODS), band_levels(band, corner.vdd)))
    start = sum(length for length, _ in segments)
    segments.append(((KICK_SPACING * KICKS + 2.0) * period_estimate, []))
    # the bias steps start from their own operating points, because the bias settles slowly from a step
    before = [([f"alter vfm_{pin} dc={SENSITIVITY_VOLTS}"], [f"alter vfm_{pin} dc=0"], segments[0][0])
              for pin in ("n", "p")]

    ring_kicks = start + (KICK_SPACING * np.arange(KICKS) + (np.arange(KICKS) + 0.5) / KICKS) * period_estimate
    buffer_kicks = ring_kicks + 0.5 * KICK_SPACING * period_estimate
    sources = [f"Ikick_ring 0 p0 {pulse_train(ring_kicks, KICK_CHARGE)}"]
    kicked = []
    for slots, net in zip(BUFFER_SLOTS, nets):
        for slot in slots:
            sources.append(f"Ikick_{slot} 0 {net_node(order, slot, net)} {pulse_train(buffer_kicks, BUFFER_KICK_CHARGE)}")
            kicked.append((slot, net))
    nodes = held_nodes(order, nets)
    watched = list(dict.fromkeys(nodes + [order[slot][0] for slot, _ in kicked] + [order[slot][1] for slot, _ in kicked]))
    frequency, time, columns = chained(corner, "main", band, code, segments, "\n".join(sources),
                                       probes=" ".join(f"v({node})" for node in watched), before=before)
    waves = dict(zip(watched, columns))

    # FREQUENCIES
    moved, frequency = frequency[:2], frequency[2:]
    index = 1
    table[band, code] = frequency[0]
    for neighbour in (band - 1, band + 1):
        if 0 <= neighbour <= 31:
            table[neighbour, code] = frequency[index]
            index += 1
    gains = {"vtn": (moved[0] - frequency[0]) / SENSITIVITY_VOLTS,
             "vtp": (moved[1] - frequency[0]) / SENSITIVITY_VOLTS}

    # RING KICKS
    half = corner.vdd / 2
    window = time > start - 2 * period_estimate
    edges = [measure.crossings(time[window], waves[node][window], half) for node in RING_NODES]
    # the trim bends, so the interpolated code can miss the target by a few per cent; count cycles on the
    # period measured in the band's own segment
    period, steps, residual = noise.kick_shifts(edges, ring_kicks, 1 / frequency[0],
                                                settle=KICK_SETTLE * period_estimate, drift=3)
    p0 = measure.crossings(time, waves["p0"], half)
    isf = {"ring": (noise.kick_phases(p0, ring_kicks, period), steps / KICK_CHARGE)}

    # BUFFER KICKS, EACH AGAINST THE RISING EDGE OF ITS OWN INPUT
    for slots, net in zip(BUFFER_SLOTS, nets):
        phases, values = [], []
        for slot in slots:
            inputs = measure.crossings(time[window], waves[order[slot][0]][window], half)
            outputs = measure.crossings(time[window], waves[order[slot][1]][window], half)
            _, shifts = noise.edge_shifts(inputs, outputs, buffer_kicks, period)
            phases.append(noise.kick_phases(inputs, buffer_kicks, period))
            values.append(shifts / BUFFER_KICK_CHARGE)
        isf[net] = (np.concatenate(phases), np.concatenate(values))

    # BIAS POINTS OVER ONE CLEAN CYCLE BEFORE THE FIRST KICK
    clean = p0[(p0 > start - 2.5 * period_estimate) & (p0 < start - 0.1 * period_estimate)]
    if clean.size < 2:
        raise BenchError("no clean cycle before the first kick")
    phases = (np.arange(BIAS_POINTS) + 0.5) / BIAS_POINTS
    instants = clean[-2] + phases * (clean[-1] - clean[-2])
    points = {node: np.interp(instants, time, waves[node]) for node in nodes}
    # the buffers' noise is placed against their own inputs, as their kicks are
    offsets = {}
    for slots, net in zip(BUFFER_SLOTS, nets):
        inputs = measure.crossings(time, waves[order[slots[0]][0]], half)
        offsets[net] = float(np.mean(measure.first_after(inputs, clean) / (clean[-1] - clean[-2]))) % 1.0
    return {"period": period, "residual": residual, "isf": isf, "phases": phases, "points": points,
            "offsets": offsets, "gains": gains}


# NOISE AT THE BIAS POINTS

def noise_deck(corner, band, code, nodes, fm_gains):
    body = ["Vnoise_in noise_in 0 DC 0 AC 1", "Rnoise_in noise_in 0 1k noisy=0", "Iprobe 0 vtn DC 0 AC 1",
            f"Efm_n fm fm_p vtn 0 {fm_gains['vtn']:.6e}", f"Efm_p fm_p 0 vtp 0 {fm_gains['vtp']:.6e}"]
    for index, node in enumerate(nodes):
        body += [f"Vsense{index} {node} hold{index} DC 0", f"Vhold{index} hold{index} 0 DC 0",
                 f"Hsense{index} sense{index} 0 Vsense{index} 1"]
    return hold_bypass_low(split_bias(ring.deck(corner, "\n".join(body + ["CONTROL"]))))


def hold_bypass_low(text):
    """Drive the bias's bypass pin low so that the starving-bias filter is in, as while tracking.
    Returns the deck and the name of the bypass pin's source."""
    match = re.search(r"(?m)^X\w+\s+(\S+)\s+bypass\s+\S+\s+\S+\s+logic_out\s*$", text)
    if match is None:
        raise BenchError("the ring bench's deck has no logic driver on the bypass pin")
    source = re.compile(rf"(?m)^((V\w+)\s+{re.escape(match.group(1))}\s+0\s+).*$")
    found = source.search(text)
    if not found:
        raise BenchError("the bypass driver has no source")
    return source.sub(lambda line: line.group(1) + "0", text), found.group(2).lower()


def run_tolerant(deck, folder, name):
    """run_ngspice, except that a singular matrix met inside gmin stepping of a held operating point is
    taken as the warning that it is; every figure read afterwards is still checked."""
    deck_path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    errors = folder / f"{name}.err"
    deck_path.write_text(deck)
    # stderr goes to its own file, so that its warnings cannot split the echoed lines
    with open(log, "w") as out, open(errors, "w") as err, ngspice_slot():
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, stdout=out, stderr=err,
                              stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace") + "\n" + errors.read_text(errors="replace")
    scanned = re.sub(r"Warning: singular matrix:[ \t]+check nodes? \S+( and \S+)?", "", text)
    bad = FATAL.search(scanned)
    if done.returncode != 0 or bad:
        reason = bad.group(0).strip() if bad else f"exit code {done.returncode}"
        raise BenchError(f"ngspice run {name} failed ({reason}); see {log}")
    return text


def noise_points(corner, band, code, run, order, nets, fm_gains):
    nodes = held_nodes(order, nets)
    sensed = {"ring": nodes.index("p0")}
    for slots, net in zip(BUFFER_SLOTS, nets):
        sensed[net] = nodes.index(net_node(order, slots[0], net))
    deck, bypass = noise_deck(corner, band, code, nodes, fm_gains)
    lines = [".control", *settings(band, code), "set filetype=ascii",
             f"alter {bypass} dc={corner.vdd}", "ac dec 10 1e3 1e11", "let impedance = mag(v(vtn))",
             "wrdata vtn_bypassed.txt impedance", "destroy all", f"alter {bypass} dc=0",
             "ac dec 10 1e3 1e11", "let impedance = mag(v(vtn))", "wrdata vtn_impedance.txt impedance", "destroy all",
             f"noise v(fm) vnoise_in dec 5 {FM_FREQUENCIES[0]:g} {FM_FREQUENCIES[1]:g}",
             "setplot previous", "write noise_fm.raw", "destroy all"]
    for point in range(BIAS_POINTS):
        lines += [f"alter vhold{index} dc={run['points'][node][point]:.6f}" for index, node in enumerate(nodes)]
        for name, index in sensed.items():
            lines += [f"noise v(sense{index}) vnoise_in lin 2 {FLICKER_AT:g} {WHITE_AT:g} 1", "setplot previous",
                      f"write noise_{name}_{point}.raw", "destroy all"]
        lines.append(f"echo point noise {point} done")
    lines.append(".endc")
    deck = deck.replace("CONTROL", "\n".join(lines))
    # KLU breaks .noise, so these runs take the default solver
    text = run_tolerant(deck, corner.folder, "noise")
    if len(echoed(text, "point noise")) != BIAS_POINTS:
        raise BenchError("noise runs did not finish")
    return read_noise_points(corner, sensed)


def read_noise_points(corner, sensed):
    fm = noise.read_ascii_raw(corner.folder / "noise_fm.raw")
    result = {"fm": (fm["frequency"], fm["onoise_spectrum"] ** 2)}
    frequency, (impedance,) = read_wrdata(corner.folder / "vtn_impedance.txt")
    result["pole_hz"] = noise.pole(frequency, impedance)
    frequency, (impedance,) = read_wrdata(corner.folder / "vtn_bypassed.txt")
    result["bypassed_pole_hz"] = noise.pole(frequency, impedance)
    for name in sensed:
        white, flicker = [], []
        for point in range(BIAS_POINTS):
            vectors = noise.read_ascii_raw(corner.folder / f"noise_{name}_{point}.raw")
            # the bias's own devices reach the ring through vtn and vtp, which the FM term carries
            level, devices = noise.split_noise(vectors, WHITE_AT, FLICKER_AT, exclude=(".xbias.",))
            white.append(level)
            flicker.append(devices)
        names = sorted(set().union(*flicker))
        table = np.array([[point.get(device, 0.0) for point in flicker] for device in names])
        result[name] = (np.array(white), table)
    return result


# DIVIDER AND SAMPLER ON THE RING'S TAPS

def flat_nets(cells, name, prefix=""):
    """Every net inside a subcircuit, its children's included, as hierarchical names."""
    ports = cells[name]["ports"]
    nets = []
    for words in cells[name]["lines"]:
        kind = words[0][0].lower()
        if kind == "x":
            child = [word for word in words if "=" not in word][-1]
            if child in cells:
                inner = [net for net in flat_nets(cells, child, f"{prefix}{words[0].lower()}.")
                         if net.split(".")[-1] not in cells[child]["ports"]]
                nets += inner
            pins = [word for word in words[1:] if "=" not in word][:-1]
        elif kind in "ncrl":
            pins = words[1:5] if kind == "n" else words[1:3]
        else:
            continue
        nets += [f"{prefix}{pin}" for pin in pins if pin not in ports and pin not in ("0",)]
    return list(dict.fromkeys(nets))


def tap_blocks(corner, cells):
    """The divider and sampler instances of the IP's top level, their nets and the IP's ports they use."""
    top = cells.get("sumilo")
    if top is None:
        raise BenchError("the IP's top level is not in the netlist")
    found = []
    for words in top["lines"]:
        if words[0][0].lower() == "x" and [word for word in words if "=" not in word][-1] in ("div8", "sampler"):
            found.append([word for word in words if "=" not in word])
    if sorted(words[-1] for words in found) != ["div8", "sampler"]:
        raise BenchError("the IP's top level has no single div8 and sampler")
    return found, top["ports"]


def delay_deck(corner, cells, probes, falling, band, code):
    blocks, ports = tap_blocks(corner, cells)
    text = ring.deck(corner, "BODY")
    used = {net for words in blocks for net in words[1:-1]} - {"vdd", "vss"}
    drop = {f"Xtap{net[3:]}" for net in used if re.fullmatch(r"aux\d+", net)}
    lines = []
    for line in text.splitlines():
        name = line.split()[0] if line.split() else ""
        if name in drop:
            continue
        if name == "Xrefload" and "refb" in used:
            line = "Xrefload refb vdd 0 logic_in"
        if line.startswith("Vref refsrc 0"):
            # high from the operating point, so the only edge is the falling one that the sampler takes
            line = f"Vref refsrc 0 PWL(0 {{vdd}} {falling - EDGE / 2:.6e} {{vdd}} {falling + EDGE / 2:.6e} 0)"
        lines.append(line)
    if not any(line.startswith("Vref refsrc 0 PWL") for line in lines):
        raise BenchError("the ring bench's deck has no reference source to drive")
    text = "\n".join(lines)
    tokens = set(text.split())
    body = []
    for words in blocks:
        body.append(" ".join(words[:1] + [{"vss": "0"}.get(net, net) for net in words[1:]]))
        for net in words[1:-1]:
            if net in ("vdd", "vss") or net in tokens:
                continue
            if net in ports and net not in ("ref", "refb") and not net.startswith(("div_state", "bb_", "cnt")):
                # logic inputs held low; the divider runs from its start state, because its reset is
                # retimed on refb's falling edge, which comes only once here
                body += [f"V{net} {net}_src 0 0", f"X{net}_drive {net}_src {net} vdd 0 logic_out"]
            elif net in ports:
                body.append(f"X{net}_read {net} vdd 0 logic_in")
            else:
                body.append(f"Cw{net} {net} 0 {{cwire}}")
    # the TSPC stages' dynamic nodes have no DC operating point, so the start holds them low
    start = []
    for words in blocks:
        start += [f"v({words[0].lower()}.{net})=0" for net in flat_nets(cells, words[-1])]
    # the divider's first q0 edge comes on the fourth clock edge, near 0.8 ns at tt, and its data edge
    # before the falling reference edge, so the two paths switch apart
    stop = falling + 0.3e-9
    body += [ring.START, ".ic " + " ".join(start), ".control", *settings(band, code), f"tran {DELAY_STEP} {stop:.6e}", f"wrdata delays.txt {probes}",
             "echo point delays done", ".endc"]
    return text.replace("BODY", "\n".join(dict.fromkeys(body)))


def delays(corner, cells, frequency, band, code):
    falling = 1.1e-9
    nets = [f"xsampler.{net}" for net in flat_nets(cells, "sampler")]
    watched = ["ref", "refb", "n0", "div0", "xsampler.sclk", "xsampler.db"]
    for net in watched[4:]:
        if net not in nets:
            raise BenchError(f"sampler has no net {net.split('.')[-1]}")
    ports = cells["sampler"]["ports"]
    blocks, _ = tap_blocks(corner, cells)
    outer = dict(zip(ports, [words for words in blocks if words[-1] == "sampler"][0][1:-1]))
    port_nets = [outer[port] for port in ports if outer[port] not in ("vdd", "vss")]
    columns = list(dict.fromkeys(watched + port_nets + nets))
    text = run_ngspice(delay_deck(corner, cells, " ".join(f"v({net})" for net in columns), falling, band, code),
                       corner.folder, "delays")
    if not echoed(text, "point"):
        raise BenchError("divider and sampler run did not finish")
    time, values = read_wrdata(corner.folder / "delays.txt")
    waves = dict(zip(columns, values))
    half = corner.vdd / 2
    period = 1 / frequency

    fall = measure.crossings(time, waves["ref"], half, "fall")
    fall = fall[(fall > falling - 0.1e-9)]
    if fall.size != 1:
        raise BenchError(f"{fall.size} falling reference edges in the delay run")
    clock = measure.first_after(measure.crossings(time, waves["xsampler.sclk"], half), fall)[0]
    ring_edges = measure.crossings(time, waves["n0"], half)
    divider = measure.crossings(time, waves["div0"], half)
    divider = divider[divider > 2 * period]
    data = measure.crossings(time, waves["xsampler.db"], half)
    data = data[data > divider[0]] if divider.size else data[:0]
    if divider.size == 0 or data.size == 0:
        raise BenchError("the divider did not run in the delay run")
    result = {"divider_delay_s": float(np.mean(noise.edge_delay(ring_edges, divider, period))),
              "data_delay_s": float(np.mean(noise.edge_delay(divider, data[:1], period))),
              "clock_delay_s": float(clock)}

    # BIAS POINTS OF THE SAMPLER'S SWITCHING NETS
    windows = [(fall[0], fall[0] + clock + 5e-12), (divider[0], data[0] + 5e-12)]
    if windows[1][1] > windows[0][0]:
        raise BenchError("the divider's data edge reaches the sampler after the falling reference edge")
    # the flip-flops' own nets switch after the decision, so only the sampler's paths are counted
    crossings = {}
    for net in [net for net in nets if net.count(".") == 1]:
        for start, stop in windows:
            for sense in ("rise", "fall"):
                edges = measure.crossings(time, waves[net], half, sense)
                edges = edges[(edges > start) & (edges <= stop)]
                if edges.size and noise.transition(time, waves[net], edges[-1], corner.vdd) is not None:
                    crossings[net] = float(edges[-1])
    result["switching"] = crossings
    result["waves"] = (time, waves, port_nets, outer)
    return result


def sampler_noise(corner, cells, timing):
    """Timing noise of one sample from the sampler's own switching nets: each net's white and flicker
    current at its crossing, over the current that charges it, across its transition time."""
    time, waves, _, outer = timing["waves"]
    nets = [f"xsampler.{net}" for net in flat_nets(cells, "sampler")]
    ports = cells["sampler"]["ports"]
    inner = {port: f"pin_{port}" for port in ports}
    lines = [corner.preamble("sampler noise"), "Vnoise_in noise_in 0 DC 0 AC 1", "Rnoise_in noise_in 0 1k noisy=0",
             "Xsampler " + " ".join(inner[port] for port in ports) + " sampler"]
    held = [inner[port] for port in ports] + nets
    source_of = {inner[port]: outer[port] for port in ports}
    for index, net in enumerate(held):
        lines += [f"Vsense{index} {net} hold{index} DC 0", f"Vhold{index} hold{index} 0 DC 0",
                  f"Hsense{index} sense{index} 0 Vsense{index} 1"]
    lines += [".control", "set filetype=ascii"]
    chosen = sorted(timing["switching"].items(), key=lambda item: item[1])
    transitions = []
    for point, (net, instant) in enumerate(chosen):
        for index, node in enumerate(held):
            wave = waves[source_of.get(node, node)] if source_of.get(node, node) in waves else None
            level = corner.vdd if source_of.get(node) == "vdd" else 0.0 if source_of.get(node) == "vss" else None
            if level is None:
                if wave is None:
                    raise BenchError(f"no waveform for {node}")
                level = float(np.interp(instant, time, wave))
            lines.append(f"alter vhold{index} dc={level:.6f}")
        index = held.index(net)
        lines += ["op", f"print i(vsense{index})", f"noise v(sense{index}) vnoise_in lin 2 {FLICKER_AT:g} {WHITE_AT:g} 1",
                  "setplot previous", f"write sampler_{point}.raw", "destroy all", f"echo point sampler {point} done"]
        transitions.append(noise.transition(time, waves[net], instant, corner.vdd))
    lines += [".endc", ".end"]
    text = run_tolerant("\n".join(lines), corner.folder, "sampler_noise")
    currents = [abs(float(value)) for value in re.findall(r"(?m)^i\(vsense\d+\)\s*=\s*(\S+)", text)]
    if len(currents) != len(chosen) or len(echoed(text, "point sampler")) != len(chosen):
        raise BenchError("sampler noise runs did not finish")
    parts = {}
    for point, ((net, _), current, duration) in enumerate(zip(chosen, currents, transitions)):
        vectors = noise.read_ascii_raw(corner.folder / f"sampler_{point}.raw")
        level, devices = noise.split_noise(vectors, WHITE_AT, FLICKER_AT)
        if not current > 0:
            raise BenchError(f"{net} carries no charging current at its crossing")
        parts[net] = math.sqrt(noise.switching_variance(level, sum(devices.values()), duration, current, *JITTER_BAND))
    return math.sqrt(sum(part ** 2 for part in parts.values())), parts


def delay_trim(corner, codes=TRIM_CODES_RUN):
    """Clock delay of the sampler, refb's falling edge to sclk, at a few codes of its delay trim."""
    # the flip-flops' dynamic nodes have no operating point, so the runs start from uic and settle first
    falling = 0.5e-9
    lines = [corner.preamble("sampler delay trim"), ".param code=0", "Vdd vdd 0 {vdd}",
             f"Vref refsrc 0 PWL(0 {{vdd}} {falling - EDGE / 2:.6e} {{vdd}} {falling + EDGE / 2:.6e} 0)",
             "Xref refsrc refb vdd 0 logic_out",
             *[f"Vd{index} d{index} 0 0" for index in range(5)],
             *[f"Vdly{index} dly{index} 0 {{vdd*(floor(code/{2 ** index})-2*floor(code/{2 ** (index + 1)}))}}"
               for index in range(4)],
             "Xsampler refb d0 d1 d2 d3 d4 dly0 dly1 dly2 dly3 q0 q1 q2 q3 q4 qe ql vdd 0 sampler",
             *[f"Xread{index} q{index} vdd 0 logic_in" for index in range(5)],
             ".control"]
    for code in codes:
        lines += [f"alterparam code={code}", "reset", f"tran {DELAY_STEP} {falling + 0.3e-9:.6e} uic",
                  f"wrdata trim_{code}.txt v(refb) v(xsampler.sclk)", f"echo point trim {code} done", "destroy all"]
    lines += [".endc", ".end"]
    text = run_ngspice("\n".join(lines), corner.folder, "delay_trim")
    if len(echoed(text, "point trim")) != len(codes):
        raise BenchError("sampler delay trim runs did not finish")
    half = corner.vdd / 2
    delays = {}
    for code in codes:
        time, (reference, clock) = read_wrdata(corner.folder / f"trim_{code}.txt")
        fall = measure.crossings(time, reference, half, "fall")
        if fall.size != 1:
            raise BenchError(f"{fall.size} falling refb edges in the trim run at code {code}")
        delays[code] = float(measure.first_after(measure.crossings(time, clock, half), fall)[0])
    return delays


def delta_step(delays):
    """Change of delta for one code up: the sampler's clock delay from its lowest to its highest code run,
    with the sign turned, because a later clock takes the decision later and so lowers delta."""
    if len(delays) < 2:
        raise BenchError("the delay trim needs two codes")
    for code, delay in delays.items():
        if not isinstance(code, int) or not 0 <= code <= 15 or not math.isfinite(delay) or not 0 < delay < 1e-9:
            raise BenchError(f"delay trim point {code}: {delay} is not usable")
    low, high = min(delays), max(delays)
    step = -(delays[high] - delays[low]) / (high - low)
    if step == 0:
        raise BenchError("the sampler's clock delay does not move with the delay code")
    return step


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


# JITTER FIGURES FROM THE SENSITIVITIES AND SOURCES

def ring_noise(run, sources, nets, fm_gains, frequency):
    period = run["period"]
    phase_h, h = run["isf"]["ring"]
    white, flicker = sources["ring"]
    result = {
        "white_s2_per_s": noise.white_diffusion(phase_h, h, run["phases"], white, period, len(RING_NODES)),
        "flicker_s2_hz2": noise.flicker_coefficient(phase_h, h, run["phases"], flicker, len(RING_NODES)),
    }
    freq, density = sources["fm"]
    result["bias_frequency_hz"] = [float(value) for value in freq]
    result["bias_timing_s2_per_hz"] = [float(value) for value in density / (frequency ** 2 * (2 * math.pi * freq) ** 2)]
    buffer_white = buffer_flicker = 0.0
    for net in nets:
        phase_h, h = run["isf"][net]
        white, flicker = sources[net]
        own = (run["phases"] - run["offsets"][net]) % 1.0
        buffer_white += noise.edge_variance(phase_h, h, own, white, period)
        buffer_flicker += noise.edge_flicker(phase_h, h, own, flicker, period, *JITTER_BAND)
    result["buffer_white_rms_s"] = math.sqrt(buffer_white)
    result["buffer_flicker_rms_s"] = math.sqrt(buffer_flicker)
    result["vtn_hz_per_v"] = fm_gains["vtn"]
    result["vtp_hz_per_v"] = fm_gains["vtp"]
    return result


def characterise(corner, report):
    cells = subcircuits(corner)
    order = buffer_order(corner)
    nets = [net for net in driven_nets(cells, "phase_buffer") if net != "aux"]

    # the settled loops run beside the block runs, each in a process and folder of its own, and take the
    # phase response's figures on their stdin once they are measured
    loops = {reference_hz: start_settled(corner, reference_hz) for reference_hz in LOOP_REFERENCES}
    try:
        response = phase_response(corner, report)
        hand_over(loops, response["figures"])
        report(f"phase response done, {cpu_minutes():.1f} CPU-minutes so far")
        _, probes = probed_bands(response["text"])
        band, code, table = tuning(corner, probes)
        report(f"tuning done over bands {' '.join(str(one) for one in grid_bands(table))}, "
               f"{cpu_minutes():.1f} CPU-minutes so far")

        timing = delays(corner, cells, frequency_at(table, band, code), band, code)
        sampler_rms, parts = sampler_noise(corner, cells, timing)
        report("sampler nets: " + ", ".join(f"{net.split('.', 1)[1]} {value * 1e15:.0f} fs"
                                            for net, value in parts.items()))
        timing["trim_delays_s"] = delay_trim(corner)
        timing["window"] = window.window(corner, registers.reset_settings()["sample_delay"])
        report(f"window flops {timing['window']['window_early'] * 1e12:.2f} ps early and "
               f"{timing['window']['window_late'] * 1e12:.2f} ps late of bb_sample's decision")
        report(f"delays and sampler done, {cpu_minutes():.1f} CPU-minutes so far")

        run = main_run(corner, band, code, table, order, nets)
        report(f"main run done, {cpu_minutes():.1f} CPU-minutes so far")
        tune = tuning_figures(band, code, table)
        frequency = table[band, code]
        report(f"band {band} trim {code}: {frequency / 1e9:.4f} GHz, LSB {tune['trim_lsb_pct']:.4f} %, "
               f"range {tune['trim_range_pct']:.2f} %, band step {tune['band_step_pct']:.2f} %")
        report(f"kick fit residual {run['residual'] * 1e15:.1f} fs, period {run['period'] * 1e12:.2f} ps")
        sources = noise_points(corner, band, code, run, order, nets, run["gains"])
        jitter = ring_noise(run, sources, nets, run["gains"], frequency)
        report(f"noise runs done, {cpu_minutes():.1f} CPU-minutes so far")
        settled = {reference_hz: finish_settled(*started, reference_hz) for reference_hz, started in loops.items()}
    finally:
        stop_settled(loops)
    for reference_hz, one in settled.items():
        report(f"settled loop at {reference_hz / 1e6:.0f} MHz: band {one['band']} trim {one['code']}, "
               f"{one['cycles']} cycles, locked {int(one['locked'])}, delta by cycle ps "
               f"{' '.join(f'{value * 1e12:.2f}' for value in one['delta_by_cycle_s'])}, "
               f"phase movement {one['movement_s'] * 1e12:.2f} ps, loop gain {one['gain']:.2f}")
    return {"band": band, "code": code, "table": table, "tuning": tune, "run": run, "sources": sources,
            "noise": jitter, "timing": timing, "sampler_rms_s": sampler_rms, "response": response, "loops": settled}


def frequency_at(table, band, code):
    return float(np.interp(code, GRID_TRIMS, [table[band, trim] for trim in GRID_TRIMS]))


def grid_bands(table):
    return sorted(band for band in {one for one, _ in table} if all((band, trim) in table for trim in GRID_TRIMS))


# DELTA FROM THE SETTLED TRANSISTOR LOOPS

def settled_folder(corner, reference_hz):
    return corner.folder / f"loop_{reference_hz / 1e6:.0f}mhz"


def start_settled(corner, reference_hz):
    """Start the settled loop at one reference frequency as a child process of this script in a folder of its
    own. benches/loop.py takes its reference from LOOP_REFERENCE when it is imported, so each frequency needs
    a process of its own. The child's session is its own, so that stopping it also stops its ngspice."""
    folder = settled_folder(corner, reference_hz)
    folder.mkdir(exist_ok=True)
    (folder / SETTLED_RESULT).unlink(missing_ok=True)
    environment = dict(os.environ, SIGNOFF_HEADER=str(corner.header), SIGNOFF_NETLIST=str(corner.netlist),
                       SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=corner.name, SIGNOFF_VDD=repr(corner.vdd),
                       SIGNOFF_TEMP=repr(corner.temp), LOOP_REFERENCE=repr(float(reference_hz)))
    with open(folder / SETTLED_LOG, "w") as log:
        process = subprocess.Popen([sys.executable, str(Path(__file__).resolve()), "settled"], cwd=folder,
                                   env=environment, stdin=subprocess.PIPE, stdout=log, stderr=subprocess.STDOUT,
                                   text=True, start_new_session=True)
    return process, folder


def hand_over(loops, figures):
    """Write the phase response's figures that the settled loops need to each child's stdin."""
    line = json.dumps({"lock_point_ui": float(figures["lock_point_ui"]), "beta": float(figures["beta"])})
    for process, _ in loops.values():
        # a child that has already stopped is reported when it is waited for
        try:
            process.stdin.write(line + "\n")
            process.stdin.close()
        except BrokenPipeError:
            pass


def finish_settled(process, folder, reference_hz):
    """Wait for one settled loop and read its result, which must be at the frequency asked for."""
    process.wait()
    log = (folder / SETTLED_LOG).read_text(errors="replace").strip().splitlines()
    if process.returncode != 0:
        raise BenchError(f"settled loop at {reference_hz / 1e6:.0f} MHz failed: "
                         f"{log[-1] if log else 'no output'}; see {folder / SETTLED_LOG}")
    path = folder / SETTLED_RESULT
    if not path.is_file():
        raise BenchError(f"settled loop at {reference_hz / 1e6:.0f} MHz wrote no {SETTLED_RESULT}")
    result = json.loads(path.read_text())
    if result.get("reference_hz") != reference_hz:
        raise BenchError(f"the settled loop in {folder} ran at {result.get('reference_hz')} Hz, "
                         f"not {reference_hz:.0f} Hz")
    return result


def stop_settled(loops):
    """Stop every settled loop still running, with the ngspice run it started."""
    for process, _ in loops.values():
        if process.stdin and not process.stdin.closed:
            process.stdin.close()
        if process.poll() is None:
            os.killpg(process.pid, signal.SIGTERM)
            process.wait()


class HandOver:
    """The phase response's figures, which the model bench writes to this process's stdin once measured."""

    def __init__(self, stream):
        self.stream = stream

    def result(self):
        line = self.stream.readline()
        if not line:
            raise BenchError("the model bench stopped before it handed over the phase response")
        try:
            figures = json.loads(line)
            return {"lock_point_ui": float(figures["lock_point_ui"]), "beta": float(figures["beta"])}
        except (ValueError, KeyError, TypeError):
            raise BenchError(f"the phase response handed over is not understood: {line.strip()[:80]}") from None


def settled_main(corner):
    """Body of a child process: the settled loop at the reference of LOOP_REFERENCE, written to its folder."""
    result = settled_loop(corner, HandOver(sys.stdin))
    (corner.folder / SETTLED_RESULT).write_text(json.dumps(result))


def settled_loop(corner, pending):
    """The loop bench's closed loop at the logic's settings, settled as that bench settles it, and delta
    taken as that bench takes it, in corner's folder at the loop bench's reference. pending gives the phase
    response's figures once they are measured."""
    folder = corner.folder
    band, code, preset_frequency, _ = loop.choose_codes(corner)
    strength = registers.reset_settings()["strength"]
    model = loop.logic_model(corner, code)
    held = loop.bias_point(corner, code)
    balance = loop.sampler_balance(corner)
    response = pending.result()

    # warm-up from uic, then a free run from its snapshot to place the first reference edge
    far = 50e-9
    control = ["save v(xip.n0)", f"tran {loop.STEP} {loop.WARM_UP:.6e} 0 {loop.STEP} uic", "wrnodev warm.ic"]
    if not echoed(run_ngspice(loop.loop_deck(corner, band, code, strength, far, model, held, control, cold=True),
                              folder, "warm"), "point"):
        raise BenchError("warm-up run of the settled loop did not finish")
    start = loop.restart_levels((folder / "warm.ic").read_text(), held)
    free_run = max(loop.FREE_RUN, loop.FIRST_EDGE_AFTER + 3 / preset_frequency)
    control = ["save v(xip.n0)", f"tran {loop.STEP} {free_run:.6e} 0 {loop.STEP}", "wrdata loop.txt v(xip.n0)"]
    if not echoed(run_ngspice(loop.loop_deck(corner, band, code, strength, far, model, start, control), folder,
                              "free"), "point"):
        raise BenchError("free run of the settled loop did not finish")
    time, (node,) = read_wrdata(folder / "loop.txt")
    edges = measure.crossings(time, node, corner.vdd / 2)
    edges = edges[edges > 0.3e-9]
    if edges.size < 3:
        raise BenchError("ring did not run in the free run of the settled loop")
    period = float(np.mean(np.diff(edges)))
    anchor = edges[np.searchsorted(edges, loop.FIRST_EDGE_AFTER)]
    first_edge = loop.first_reference_edge(anchor, response["lock_point_ui"], period)

    control = loop.settle_control(corner, first_edge, loop.PROBES)
    duty = loop.DUTY_ERROR
    before = loop.cpu_minutes()
    text = run_ngspice(loop.loop_deck(corner, band, code, strength, first_edge, model, start, control, duty=duty),
                       folder, "loop")
    spent = loop.cpu_minutes() - before
    if ["loop", "done"] not in echoed(text, "point"):
        raise BenchError("closed-loop run did not finish")
    parked = echoed(text, "park")
    if not parked:
        raise BenchError("closed-loop run did not reach its park point")
    trace, settled_at, _ = loop.settle_of_run(text)
    figures = loop.settled_figures(corner, "loop", balance, settled_at)
    locked = loop.lock_verdict(settled_at, figures["counts"], figures["reads"], preset_frequency > loop.target())
    slope = loop.loop_slope(trace["lag"])
    gain = loop.loop_gain(slope, response["beta"])
    delta = loop_delta(gain, preset_frequency / loop.target() - 1, figures["margin"])
    return {"locked": bool(locked), "band": band, "code": code, "cycles": len(trace["lag"]),
            "delta_by_cycle_s": [float(value) for value in delta], "gain": gain, "slope": slope,
            "movement_s": float(figures["movement"]), "sample_delay": loop.sample_delay(corner), "duty_s": duty,
            "reference_hz": loop.REFERENCE, "deck": str(folder / "loop.sp"), "deck_cpu_min": spent,
            "deck_cycles": deck_cycles(parked[-1][0], loop.REFERENCE)}


def deck_cycles(park, reference_hz):
    """Reference cycles that the closed-loop deck ran, from the time of its park point echoed by the run."""
    try:
        seconds = float(park)
    except (TypeError, ValueError):
        raise BenchError(f"park point {park!r} of the closed-loop run is not a time") from None
    if not math.isfinite(seconds) or seconds <= 0 or not reference_hz > 0:
        raise BenchError(f"park point {park!r} or reference {reference_hz} is not usable")
    return seconds * reference_hz


def cycle_cost(result):
    """CPU-minutes of one reference cycle of a settled loop's closed-loop deck."""
    minutes, cycles = result.get("deck_cpu_min"), result.get("deck_cycles")
    if not isinstance(minutes, (int, float)) or not isinstance(cycles, (int, float)):
        raise BenchError("the settled loop does not say what its deck cost")
    if not (math.isfinite(minutes) and minutes > 0 and math.isfinite(cycles) and cycles >= 1):
        raise BenchError(f"the settled loop's deck took {minutes} CPU-minutes over {cycles} cycles")
    return minutes / cycles


def loop_delta(gain, preset_error, margins):
    """delta in every measured cycle, as the loop bench takes it: the sampled error that the preset's
    frequency error leads by, G dT T, less the sampler's margin."""
    margins = np.asarray(margins, dtype=float)
    if margins.ndim != 1 or margins.size == 0 or not np.all(np.isfinite(margins)):
        raise BenchError("no sampler margin from the settled loop")
    if not gain > 0 or not math.isfinite(preset_error):
        raise BenchError(f"loop gain {gain} or preset error {preset_error} is not usable")
    return gain * preset_error / loop.target() - margins


def settled_delta(result):
    """Mean delta of a settled loop, which must hold lock, referred to a reference without duty error. The loop
    ran with its high time longer by duty_s, and that later falling edge samples later, so delta read duty_s less."""
    if not result["locked"]:
        raise BenchError("the settled loop did not lock, so it gives no delta")
    values = result["delta_by_cycle_s"]
    if not values:
        raise BenchError("the settled loop measured no cycle")
    duty = result.get("duty_s")
    if duty is None or not math.isfinite(duty):
        raise BenchError("the settled loop does not say the duty error it ran with")
    return float(np.mean(values)) + duty


# MODEL PARAMETERS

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


def parameters(corner, result, revision, settled):
    """The model's parameters from the block runs, with delta from the settled loop given."""
    noise_result = result["noise"]
    timing = result["timing"]
    response = result["response"]
    band, code, table = result["band"], result["code"], result["table"]
    f0 = table[band, code]
    trims, rows, measured = full_table(table)
    logic = registers.reset_settings()
    if settled["sample_delay"] != logic["sample_delay"]:
        raise BenchError("the settled loop ran at another sample delay code than the logic's")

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
    source = [
        f"Parameters written by the model bench (benches/characterise.py) at {corner.name} from its own ngspice runs "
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
        f"divider and sampler on the ring's taps with a 500 MHz reference through 50 ohm ({run}); delta is the mean "
        f"over {len(settled['delta_by_cycle_s'])} cycles of the loop bench's delta in the transistor loop settled "
        f"by that bench's own functions with a {settled['reference_hz'] / 1e6:.0f} MHz reference at sample delay "
        f"code {settled['sample_delay']}, band {settled['band']}, trim {settled['code']}, after {settled['cycles']} "
        f"cycles ({run}); the sample delay step is the change of delta for one code up, the sampler's clock delay "
        "from its lowest to its highest code run with its sign turned, because a later clock takes the decision "
        f"later; the loop's reference ran {settled['duty_s'] * 1e12:.0f} ps "
        "over half a period high, and delta is referred to zero duty error by adding that back; duty error zero; "
        "the window widths are the balance skews of the early and late flops against bb_sample's flop, each found "
        f"by bisection at the logic's delay code with a real reference and data edge (benches/window.py, {run}).",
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
    return {
        "source": source,
        "corner": corner.name,
        "tuning": {"bands": list(range(32)), "trims": trims, "frequency_hz": [[float(value) for value in row] for row in rows]},
        "injection": {"beta": float(response["figures"]["beta"]), "pmax_ui": float(response["figures"]["pmax_ui"]),
                      "pulse_width_s": response["pulse_width_s"],
                      "response": response_table(response, logic["strength"])},
        "timing": {"lock_point_s": response["lock_point_s"], "divider_delay_s": timing["divider_delay_s"],
                   "delta_s": settled_delta(settled), "delta_code": settled["sample_delay"],
                   "sample_delay_step_s": delta_step(timing["trim_delays_s"]), "duty_error_s": 0.0,
                   "window_early_s": timing["window"]["window_early"],
                   "window_late_s": timing["window"]["window_late"]},
        "bias": {"pole_hz": pole, "bypass_settle_cycles": settle, "start_s": 50e-9},
        "noise": {"f0_hz": f0, "ring_white_dbc": white_dbc, "ring_flicker_corner_hz": corner_hz,
                  "bias_dbc": bias_dbc, "buffer_rms_s": buffer_rms, "injector_rms_s": 0.2e-12,
                  "sampler_rms_s": result["sampler_rms_s"]},
    }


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


def bench(corner):
    def report(text):
        print(text, file=sys.stderr)

    # the commit is taken before the runs, which the parameter files name
    commit = revision()
    try:
        result = characterise(corner, report)
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None
    package, rows = import_model()
    written, paths = {}, {}
    for reference_hz in LOOP_REFERENCES:
        data = parameters(corner, result, commit, result["loops"][reference_hz])
        written[reference_hz] = package.Params.from_dict(data)
        paths[reference_hz] = corner.folder / params_file(reference_hz)
        written[reference_hz].save(paths[reference_hz])
        report(f"parameters with the delta of {reference_hz / 1e6:.0f} MHz written to {paths[reference_hz]}")
    params, path = written[REFERENCE], paths[REFERENCE]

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
        figure(f"delta_zero_duty_{mhz}_ps", written[reference_hz].delta_s * 1e12)
        figure(f"loop_settle_{mhz}_cycles", result["loops"][reference_hz]["cycles"])
    figure("delta_code", params.delta_code)
    figure("sample_delay_step_ps", params.sample_delay_step_s * 1e12)
    figure("window_early_ps", params.window_early_s * 1e12)
    figure("window_late_ps", params.window_late_s * 1e12)
    figure("sample_delay_centre", centred_code(params))
    figure("bias_pole_mhz", params.pole_hz / 1e6)
    figure("bypass_settle_cycles", params.bypass_settle_cycles)
    figure("ring_white_dbc", params.ring_white_dbc)
    figure("ring_flicker_corner_mhz", params.ring_flicker_corner_hz / 1e6)
    figure("bias_dbc", params.bias_dbc)
    figure("buffer_rms_fs", params.buffer_rms_s * 1e15)
    figure("sampler_rms_fs", params.sampler_rms_s * 1e15)
    cost = {reference_hz: cycle_cost(one) for reference_hz, one in result["loops"].items()}
    figure("cpu_cycle_min", cost[REFERENCE])
    report(f"cpu_cycle_min is from the settled loop's closed-loop deck {result['loops'][REFERENCE]['deck']}")
    for reference_hz, one in result["loops"].items():
        report(f"closed-loop deck at {reference_hz / 1e6:.0f} MHz: {one['deck_cycles']:.1f} reference cycles, "
               f"{one['deck_cpu_min']:.1f} CPU-minutes, {cost[reference_hz]:.3f} a cycle")

    # CROSS-CHECK OF THE BIAS PART
    # The model takes the bias as white FM at its 1 MHz level, so the measured density, flicker
    # included, is integrated here through the same injection high-pass as a check.
    freq, density = result["sources"]["fm"]
    injection_hz = params.beta * REFERENCE / (2 * math.pi)
    timing_density = density / (params.f0_hz ** 2 * (2 * math.pi * freq) ** 2) * freq ** 2 / (freq ** 2 + injection_hz ** 2)
    bias_part = math.sqrt(noise.band_power(freq, timing_density, *JITTER_BAND))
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


def centred_code(params):
    """Delay code that brings the sampler's offset nearest zero, within 0 to 15."""
    code = params.delta_code - params.delta_s / params.sample_delay_step_s
    return int(min(max(round(code), 0), 15))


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


def cpu_minutes():
    """CPU of this process and of every simulator it ran."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        used = resource.getrusage(who)
        total += used.ru_utime + used.ru_stime
    return total / 60


if __name__ == "__main__":
    if len(sys.argv) == 2 and sys.argv[1] == "settled":
        main(settled_main)
    elif len(sys.argv) == 4 and sys.argv[1] == "plot":
        write_plot(sys.argv[2], sys.argv[3])
    elif len(sys.argv) == 5 and sys.argv[1] == "publish":
        try:
            publish(*sys.argv[2:])
        except (BenchError, ValueError) as error:
            print(f"publish failed: {error}", file=sys.stderr)
            sys.exit(1)
    else:
        main(bench)
