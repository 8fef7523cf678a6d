import math
import re

import numpy as np

from benchlib import BenchError, echoed, read_wrdata, run_ngspice
import measure
import noise
import ring
from model_tuning import settings

DELAY_STEP = "1.25p"
EDGE = 20e-12
TRIM_CODES_RUN = (0, 8, 15)       # sampler delay trim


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


# SAMPLER DELAY TRIM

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


def centred_code(params):
    """Delay code that brings the sampler's offset nearest zero, within 0 to 15."""
    code = params.delta_code - params.delta_s / params.sample_delay_step_s
    return int(min(max(round(code), 0), 15))
