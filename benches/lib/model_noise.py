import math
import re
import subprocess

import numpy as np

from benchlib import FATAL, BenchError, echoed, ngspice_slot, read_wrdata
import measure
import noise
import ring
from model_delays import flat_nets
from model_tuning import band_levels, chained, segment, settings, split_bias

RING_NODES = [f"p{k}" for k in range(8)] + [f"n{k}" for k in range(8)]
SENSITIVITY_VOLTS = 5e-3

# kicks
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


# NEIGHBOURING BANDS, BIAS SENSITIVITY AND KICKS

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
