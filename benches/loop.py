"""Loop bench: the whole transistor loop with the tracking accumulator in co-simulation, from preset codes."""
import concurrent.futures
import math
import os
import re
import subprocess
import sys
from time import monotonic

import numpy as np

import lib  # noqa: F401  puts benches/lib, the shared measurement code, on the import path
from benchlib import ROOT, BenchError, cpu_minutes, cycle_cost, echoed, figure, main, read_snapshot, read_wrdata, run_ngspice
import injection
import loop_figures
from loop_figures import lock_verdict
import measure
import noise
import ring
import settings

REFERENCE = float(os.environ.get("LOOP_REFERENCE", "500e6"))
DUTY_ERROR = 1e-12
EDGE = 20e-12
SOURCE_OHMS = 50
PRESET_ERROR = 0.002
PHASE_ERROR_UI = 0.2
PRESET_LIMIT = 0.01  # beyond the largest lock range that the architecture allows
CYCLES = 36  # cap on the reference cycles run before the settle rule holds; 41 cycles stay inside the bench time limit
MEASURE_CYCLES = 4
SLOPE_MOVES = (0.1e-12, 2e-12)  # moves that read the small-signal slope, above the measure's few fs
WARM_UP = 0.4e-9
FREE_RUN = 1.0e-9
ALIGN_CYCLE = 1
LOGIC_DELAY = 30e-12
# 125 steps a 250 ps ring period. The free-running search takes the same step, because the step moves
# the free-running frequency.
STEP = "2p"
FIRST_EDGE_AFTER = 0.6e-9
# Restarts at tracking's two codes settle from a reference placed at their own lock phase, so a few cycles
# serve; the cap only stops a restart that does not settle.
TOGGLE_CYCLES = 16
TOGGLE_ROUNDS = 2
SETTLED_PERIODS = 18  # free-running periods at each of tracking's codes, the last 8 read
REFERENCE_STEP = 0.005
STEP_CYCLES = 10
# The loop's phase error stays within about 0.05 UI of the stable point (the preset, tracking's codes and
# the step at a slope of 0.45), so its phase-response points stop at 0.08 UI; the model bench takes them
# out to 0.15 UI for its larger steps.
RESPONSE_REACH_UI = 0.08

# nodes held by the bench's own sources
BENCH_DRIVEN = re.compile(r"vdd|vddl|ref|refsrc|logic_high|logic_low|trim_l\d+|\w+_src")


def target():
    return 8 * REFERENCE


# FREE-RUNNING SEARCH
def free_frequency(corner, band, code, lowest=None):
    """Free-running frequency of the ring bench's deck at one band and trim code, long enough for
    three edges at the lowest frequency expected."""
    name = f"search_{band}_{code}"
    lowest = lowest or 0.9 * target()
    control = [".control", "save v(ph0)", f"tran {STEP} {0.1e-9 + 3.4 / lowest:.4g} 0 {STEP}",
               f"wrdata {name}.txt v(ph0)", "echo point search done", ".endc"]
    text = run_ngspice(ring.deck(corner, "\n".join([ring.START, *control]), band=band, code=code), corner.folder, name)
    if not echoed(text, "point"):
        raise BenchError(f"search run at band {band} code {code} did not finish")
    time, (value,) = read_wrdata(corner.folder / f"{name}.txt")
    edges = measure.crossings(time, value, corner.vdd / 2)
    if edges.size < 3:
        raise BenchError(f"band {band} code {code}: {edges.size} rising edges, too few to measure")
    return measure.mean_frequency(edges[1:], 1)


def settled_frequency(corner, band, code):
    """Free-running frequency of the ring bench's deck at one band and trim code once its start has died
    away. The search's short runs read the first periods, which run up to about 0.15 % long at tt."""
    name = f"settled_{band}_{code}"
    control = [".control", "save v(ph0)", f"tran {STEP} {SETTLED_PERIODS / (0.9 * target()):.4g} 0 {STEP}",
               f"wrdata {name}.txt v(ph0)", "echo point settled done", ".endc"]
    text = run_ngspice(ring.deck(corner, "\n".join([ring.START, *control]), band=band, code=code), corner.folder, name)
    if not echoed(text, "point"):
        raise BenchError(f"free-running run at band {band} code {code} did not finish")
    time, (value,) = read_wrdata(corner.folder / f"{name}.txt")
    return loop_figures.settled_frequency(measure.crossings(time, value, corner.vdd / 2))


def choose_codes(corner):
    """Preset band, trim code, its free-running frequency and the trim slope there (see search_codes)."""
    band, code, table, slope = search_codes(corner)
    return band, code, table[code], slope


def search_codes(corner):
    """Band from the period's straight line over the band code, then the trim by secant, for a ring
    PRESET_ERROR fast. The band capacitors add period in equal steps, so two end points place it. Returns
    the band, the code, every code measured in that band with its frequency, and the last secant's slope;
    a second code is always measured, so that the slope is the ring's own."""
    goal = target() * (1 + PRESET_ERROR)
    ends = {0: free_frequency(corner, 0, 256)}
    ends[8] = free_frequency(corner, 8, 256, ends[0] / 2)
    step = (1 / ends[8] - 1 / ends[0]) / 8
    if step <= 0:
        raise BenchError("period does not grow with the band code")
    band = int(min(max(round((1 / goal - 1 / ends[0]) / step), 0), 31))
    seen = dict(ends)
    if band not in seen:
        seen[band] = free_frequency(corner, band, 256)
    neighbour = band + 1 if seen[band] > goal else band - 1
    if 0 <= neighbour <= 31:
        if neighbour not in seen:
            seen[neighbour] = free_frequency(corner, neighbour, 256)
        if abs(seen[neighbour] - goal) < abs(seen[band] - goal):
            band = neighbour

    codes = {256: seen[band]}
    code = 256
    slope = 0.00026 * seen[band]
    for attempt in range(3):
        change = int(round((goal - codes[code]) / slope))
        following = min(max(code + change, 0), 511)
        if change == 0 or following in codes:
            break
        codes[following] = free_frequency(corner, band, following)
        slope = (codes[following] - codes[code]) / (following - code)
        if slope <= 0:
            raise BenchError(f"frequency does not rise with the trim code in band {band}")
        code = following
    if len(codes) < 2:
        other = code + 16 if code + 16 <= 511 else code - 16
        codes[other] = free_frequency(corner, band, other)
        slope = (codes[other] - codes[code]) / (other - code)
        if slope <= 0:
            raise BenchError(f"frequency does not rise with the trim code in band {band}")
    code = min(codes, key=lambda one: abs(codes[one] - goal))
    check_preset(codes[code], band, code)
    return band, code, codes, slope


def check_preset(frequency, band, code):
    """A preset farther from 8 fref than any lock range can't lock, and the bench stops there."""
    error = frequency / target() - 1
    if abs(error) > PRESET_LIMIT:
        raise BenchError(f"the nearest preset, band {band} trim {code}, runs at {frequency / 1e9:.4f} GHz, "
                         f"{error * 100:+.2f} % from {target() / 1e9:.1f} GHz, beyond any lock range")


# CLOSED-LOOP DECK
def logic_model(corner, code, name="accumulator"):
    """Compile the accumulator with the preset code as its reset value, into the run folder under name."""
    folder = corner.folder / "cosim"
    folder.mkdir(exist_ok=True)
    sources = [ROOT / "rtl/tracking_accumulator.sv", ROOT / "rtl/cosim/tracking_accumulator_cosim.sv"]
    done = subprocess.run(["iverilog", "-g2012", "-s", "tracking_accumulator_cosim",
                           f"-Ptracking_accumulator_cosim.RESET_TRIM={code}", "-o", str(folder / f"{name}.vvp"),
                           *map(str, sources)], capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed: {done.stderr.strip()[:300]}")
    return f'.model accumulator d_cosim simulation="ivlng" sim_args=["{folder / f"{name}.vvp"}"] delay=2.013p'


def bias_point(corner, code, name="bias_op"):
    """Node voltages of the bias at a trim code, from an operating point of the bias alone.

    The bias sits inside a shell instance named like the IP, so its node names match the loop deck's.
    """
    trims = " ".join(f"trim{index}" for index in range(9))
    lines = [corner.preamble("bias operating point"), "Vdd vdd 0 {vdd}", "Vbias_en bias_en_src 0 {vdd}",
             "Xbias_en bias_en_src bias_en vdd 0 logic_out", "Vbypass bypass_src 0 0",
             "Xbypass bypass_src bypass vdd 0 logic_out"]
    for index, bit in enumerate(bits(code, 9)):
        lines += [f"Vtrim{index} trim_src{index} 0 {corner.vdd if bit else 0}",
                  f"Xtrim{index} trim_src{index} trim{index} vdd 0 logic_out"]
    lines += [f".subckt bias_shell bias_en bypass {trims} vdd vss",
              f"Xbias bias_en bypass {trims} vtn vtp vdd vss bias", ".ends",
              f"Xip bias_en bypass {trims} vdd 0 bias_shell",
              ".control", "op", "print all", "echo point op done", ".endc", ".end"]
    text = run_ngspice("\n".join(lines), corner.folder, name)
    if not echoed(text, "point"):
        raise BenchError("bias operating point did not finish")
    held = {}
    for name, value in re.findall(r"(?m)^(?:v\()?(xip\.[\w.#]+?)\)?\s*=\s*([-+0-9.eE]+)\s*$", text):
        if "#" not in name:
            held[name] = float(value)
    if "xip.vtn" not in held or "xip.vtp" not in held:
        raise BenchError("bias operating point gave no vtn or vtp")
    return held


def sampler_balance(corner, steps=13):
    """Data-to-clock offset at which the bb_sample flop is balanced, found by bisection.

    Returned as t(db) - t(sclk) at the decision, on the sampler's own inner nodes, so the loop run can
    turn its measured margin into a timing offset.
    """
    falling = 1.0e-9
    lines = [corner.preamble("sampler balance"), ".param skew=0", "Vdd vdd 0 {vdd}",
             f"Vref refsrc 0 PWL(0 {{vdd}} {falling - EDGE / 2:.6e} {{vdd}} {falling + EDGE / 2:.6e} 0)",
             "Xref refsrc refb vdd 0 logic_out",
             f"Vd0 d0src 0 PWL(0 0 {{{falling:.6e}+skew}} 0 {{{falling + EDGE:.6e}+skew}} {{vdd}})",
             "Xd0 d0src d0 vdd 0 logic_out",
             "Vd1 d1 0 0", "Vd2 d2 0 0", "Vd3 d3 0 0", "Vd4 d4 0 0",
             *[f"Vdly{index} dly{index} 0 {corner.vdd if bit else 0}" for index, bit in enumerate(bits(sample_delay(corner), 4))],
             "Xsampler refb d0 d1 d2 d3 d4 dly0 dly1 dly2 dly3 q0 q1 q2 q3 q4 qe ql vdd 0 sampler",
             "Xread q0 vdd 0 logic_in",
             ".control"]
    # the sample clock trails the reference by up to about 100 ps at ss, so the window leans late
    low, high = -100e-12, 250e-12
    floor, ceiling = low, high
    # one run per step; the interval halves each time on the sign of the sampled bit
    for step in range(steps):
        skew = (low + high) / 2
        deck = "\n".join(lines + [f"alterparam skew={skew:.6e}", "reset", f"tran {STEP} {falling + 0.6e-9:.6e} 0 {STEP} uic",
                                   "wrdata balance.txt v(q0) v(xsampler.db) v(xsampler.sclk)", "echo point done", ".endc", ".end"])
        text = run_ngspice(deck, corner.folder, "balance")
        if not echoed(text, "point"):
            raise BenchError("sampler balance run did not finish")
        time, (q0, data, clock) = read_wrdata(corner.folder / "balance.txt")
        if q0[-1] > corner.vdd / 2:
            low = skew
        else:
            high = skew
    data_edge = measure.crossings(time, data, corner.vdd / 2)
    clock_edge = measure.crossings(time, clock, corner.vdd / 2)
    if data_edge.size == 0 or clock_edge.size == 0:
        raise BenchError("sampler balance run shows no data or clock edge")
    if high - low > 0.1e-12 or low <= floor + 1e-12 or high >= ceiling - 1e-12:
        raise BenchError("sampler balance did not converge inside the search window")
    return float(data_edge[-1] - clock_edge[-1])


def sample_delay(corner):
    """The sampler's delay code after reset, the same at every corner."""
    return settings.reset_settings()["sample_delay"]


def first_reference_edge(anchor, lock_point_ui, period):
    """First reference edge for a ring that runs PHASE_ERROR_UI early against the lock point, given a
    free-running ring edge (anchor) and the lock point as the ring edge's lag on the reference."""
    return anchor + (PHASE_ERROR_UI - lock_point_ui) * period


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


def loop_deck(corner, band, code, strength, first_edge, model, start, control, cold=False, duty=DUTY_ERROR,
              aligned=False, reference=None):
    """The whole IP with its loads, the reference and the accumulator. An aligned deck restarts a settled
    loop: the divider is already released and the trim is held at the code. reference, where given, is the
    reference source's waveform in place of the steady pulse train."""
    vdd = corner.vdd
    period = 1 / REFERENCE
    width = period / 2 + duty - EDGE
    if reference is None:
        reference = f"PULSE(0 {{vdd}} {first_edge - EDGE / 2:.6e} {EDGE:.3e} {EDGE:.3e} {width:.6e} {period:.6e})"
    # 1 GOhm from every node, as in the injection bench, for the operating point at ff
    lines = [corner.preamble("closed loop"), ".options method=trap rshunt=1e9",
             "* IP SUPPLY AND BENCH LOGIC SUPPLY",
             "Vdd vdd 0 {vdd}", "Vlogic vddl 0 {vdd}",
             "* REFERENCE",
             f"Vref refsrc 0 {reference}",
             f"Rref refsrc ref {SOURCE_OHMS}",
             "* STATIC CONTROLS"]
    static = {f"band{index}": bit for index, bit in enumerate(bits(band, 5))}
    static |= {f"str{index}": bit for index, bit in enumerate(bits(strength, 2))}
    static |= {"inj_en": 1, "bias_en": 1, "bypass": 0}
    static |= {f"dly{index}": bit for index, bit in enumerate(bits(sample_delay(corner), 4))}
    for name, bit in static.items():
        lines += [f"V{name} {name}_src 0 {vdd if bit else 0}", f"X{name} {name}_src {name} vddl 0 logic_out"]
    # The divider is held in reset and released just after a reference edge, as the logic's align
    # step does, once the injection has pulled the ring in; the accumulator starts after that.
    release = first_edge + ALIGN_CYCLE * period + LOGIC_DELAY
    enable = first_edge + (ALIGN_CYCLE + 2) * period + LOGIC_DELAY
    if aligned:
        lines += ["Vdiv_rst div_rst_src 0 0"]
    else:
        lines += [f"Vdiv_rst div_rst_src 0 PWL(0 {{vdd}} {release:.6e} {{vdd}} {release + EDGE:.6e} 0)"]
    lines += ["Xdiv_rst div_rst_src div_rst vddl 0 logic_out"]
    lines += ["* monitor window, opened and closed by the settling control",
              "Vcnt_en cnt_en_src 0 0",
              "Xcnt_en cnt_en_src cnt_en vddl 0 logic_out",
              "Vcnt_clr cnt_clr_src 0 PWL(0 {vdd} 0.3013n {vdd} 0.3213n 0)",
              "Xcnt_clr cnt_clr_src cnt_clr vddl 0 logic_out",
              "* TRACKING ACCUMULATOR",
              model,
              ".model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=2.013p fall_delay=2.013p)",
              ".model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=15.07p t_fall=15.07p input_load=0)",
              "Vrst rst_src 0 PWL(0 0 100p 0 120p {vdd})",
              "Vhigh logic_high 0 {vdd}",
              "Vlow logic_low 0 0",
              "Ain [refb rst_src bb_sample] [d_clk d_rst_n d_sample] to_logic",
              "Venable enable_src 0 0" if aligned else
              f"Venable enable_src 0 PWL(0 0 {enable:.6e} 0 {enable + EDGE:.6e} {{vdd}})",
              "Actl [enable_src logic_high logic_low logic_low logic_low] [d_enable d_gear d_auto d_hold d_load] to_logic",
              "Aacc [d_clk d_rst_n d_sample d_enable d_gear d_auto d_hold d_load "
              + " ".join(["d_low"] * 9) + "] [" + " ".join(f"d_trim{index}" for index in range(8, -1, -1))
              + " d_at_end d_tracking] accumulator",
              "Alow [logic_low] [d_low] to_logic",
              "Aout [" + " ".join(f"d_trim{index}" for index in range(9)) + "] ["
              + " ".join(f"trim_l{index}" for index in range(9)) + "] to_analog"]
    lines += [f"Xtrim{index} trim_l{index} trim{index} vddl 0 logic_out" for index in range(9)]
    cnt = " ".join(f"cnt{index}" for index in range(11))
    phases = " ".join(f"ph{k}" for k in range(16))
    trims = " ".join(f"trim{index}" for index in range(9))
    lines += ["* IP",
              f"Xip ref inj_en str0 str1 band0 band1 band2 band3 band4 bias_en bypass {trims} div_rst cnt_en cnt_clr dly0 dly1 dly2 dly3 "
              f"refb bb_sample div_state0 div_state1 div_state2 div_state3 bb_early bb_late {cnt} {phases} vdd 0 sumilo",
              "* LOADS"]
    lines += [f"Xlane{k} ph{k} 0 lane_load" for k in range(16)]
    lines += [f"Xread_{net} {net} vddl 0 logic_in" for net in ["refb", "bb_sample", "div_state0", "div_state1", "div_state2", "div_state3", "bb_early", "bb_late"]
              + [f"cnt{index}" for index in range(11)]]
    # A cold start (uic) puts the ring on a travelling edge; a restart takes every other node from
    # the snapshot and lets the operating point solve the device-internal ones.
    if cold:
        lines += [ring.START.replace("v(", "v(xip.")]
    levels = dict(start)
    driven = dict(static) | {"div_rst": 0 if aligned else 1, "cnt_en": 0, "cnt_clr": 1} | {f"trim{index}": bit for index, bit in enumerate(bits(code, 9))}
    for name, bit in driven.items():
        levels[name] = vdd if bit else 0.0
        levels[f"x{name}.mid"] = 0.0 if bit else vdd
        if name.startswith("trim"):
            levels[name.replace("trim", "trim_l")] = vdd if bit else 0.0
    lines += [".ic " + " ".join(f"v({node})={value:.6g}" for node, value in levels.items())]
    lines += [".control", *control, "echo point loop done", ".endc", ".end"]
    return "\n".join(lines)


def settle_control(corner, first_edge, probes, cap=CYCLES, monitor=True, name="loop"):
    """Control lines of a closed-loop run. It pauses after every reference edge, measures the
    injection-instant phase and applies the settle rule of measure.remaining_movement to the last
    measure.RATIO_MOVES moves. Once the rule holds it runs MEASURE_CYCLES + 1 further cycles, with the monitor
    window open over the first MEASURE_CYCLES of them, so that the counter is gated and static when it is
    read. Without settling it stops at cap. The run then goes on to the low half of the reference and
    writes every node for the runs that restart from it.
    """
    period = 1 / REFERENCE
    ring_period = 1 / target()
    half = corner.vdd / 2
    # A measure keeps seven digits, 10 fs at 30 ns, which is as coarse as the last moves. The lag is
    # therefore measured as one interval, and echoed in whole femtoseconds and a fraction.
    lines = [
        f"let mark = {first_edge - 0.25 * period:.6e}",
        "let cycle = 0", "let lag = 0", "let move = 0", "let moves = 0", "let left = 1", "let settled = -1",
        "let window = 0", *[f"let size{index} = 0" for index in range(measure.RATIO_MOVES)],
        f"stop when time > {first_edge + 0.3 * period:.6e}",
        "save " + " ".join(probes),
        f"tran {STEP} {first_edge + (cap + MEASURE_CYCLES + 3) * period:.6e} 0 {STEP}",
        f"while cycle le {cap + MEASURE_CYCLES + 1}",
        *measure.settle_rule_lines(half, ring_period),
        "  let whole = floor(lag * 1e15)",
        "  let part = lag * 1e15 - whole",
        "  echo settle $&cycle $&refedge $&whole $&part $&move $&left $&window",
        f"  if settled lt 0 and left lt {measure.SETTLE_LEFT:.6e}",
        "    let settled = cycle",
        "    echo settled $&cycle $&left"]
    if monitor:
        lines += [f"    alter vcnt_en dc={corner.vdd}", "    let window = 1"]
    lines += ["  end"]
    if monitor:
        lines += [f"  if window eq 1 and cycle ge settled + {MEASURE_CYCLES}",
                  "    alter vcnt_en dc=0",
                  "    let window = 2",
                  "  end"]
    lines += [
        f"  if settled ge 0 and cycle ge settled + {MEASURE_CYCLES + 1}",
        "    break",
        "  end",
        f"  if settled lt 0 and cycle ge {cap}",
        "    break",
        "  end",
        "  let cycle = cycle + 1",
        f"  let mark = mark + {period:.6e}",
        f"  let next = mark + {0.55 * period:.6e}",
        "  delete all",
        "  stop when time > $&next",
        "  resume",
        "end",
        "echo point window $&window",
        f"let park = mark + {period:.6e}",
        "delete all",
        "stop when time > $&park",
        "resume",
        "echo park $&park",
        f"wrnodev {name}.ic",
        f"wrdata {name}.txt {' '.join(probes)}"]
    return lines


def read_trace(text):
    """Cycle, reference edge, lag, move and movement still to come of every settle line that the run echoed."""
    rows = echoed(text, "settle")
    if any(len(row) != 7 for row in rows):
        raise BenchError("a settle line of the closed-loop run is cut short or too long")
    try:
        values = np.array([[float(value) for value in row[:6]] for row in rows], dtype=float)
    except ValueError:
        raise BenchError("a settle line of the closed-loop run does not parse") from None
    if values.ndim != 2 or values.shape[0] == 0 or values.shape[1] != 6:
        raise BenchError("the closed-loop run echoed no complete settle line")
    return {"cycle": values[:, 0], "reference": values[:, 1], "lag": (values[:, 2] + values[:, 3]) * 1e-15,
            "move": values[:, 4], "left": values[:, 5]}


def phase_moves(lags, ring_period):
    """Cycle-to-cycle moves of the injection-instant phase. A lag measured past the next ring edge wraps by a
    ring period."""
    moves = np.diff(np.asarray(lags, dtype=float))
    return (moves + ring_period / 2) % ring_period - ring_period / 2


def settle_point(trace, reference_period, ring_period, limit=measure.SETTLE_LEFT, count=measure.RATIO_MOVES):
    """First cycle at which the movement still to come is under limit, with that movement; None for the cycle
    when the rule never holds. The trace must run cycle by cycle on the reference, with every lag inside a
    ring period, or a measure failed and the trace is rejected."""
    cycles = np.asarray(trace["cycle"], dtype=float)
    references = np.asarray(trace["reference"], dtype=float)
    lags = np.asarray(trace["lag"], dtype=float)
    if cycles.size == 0 or not (cycles.size == references.size == lags.size):
        raise BenchError("settling trace is empty or ragged")
    if not (np.all(np.isfinite(references)) and np.all(np.isfinite(lags))):
        raise BenchError("settling trace holds a non-finite value")
    if not np.array_equal(cycles, np.arange(cycles.size)):
        raise BenchError("settling trace skips or repeats a cycle")
    if np.any(np.abs(np.diff(references) - reference_period) > 0.05 * reference_period):
        raise BenchError("settling trace has a reference edge out of step, so a measure failed")
    if np.any(lags < 0) or np.any(lags > 1.05 * ring_period):
        raise BenchError("settling trace has a lag outside one ring period, so a measure failed")
    moves = phase_moves(lags, ring_period)
    left = np.inf
    for cycle in range(1, cycles.size):
        left = measure.remaining_movement(moves[:cycle], count)
        if left < limit:
            return cycle, left
    return None, left


def trace_lines(lags, ring_period, count=measure.RATIO_MOVES):
    """One line a cycle: the injection-instant phase, the move into it and the movement still to come, all as
    settle_point reads them; a cycle with too few moves behind it shows no movement still to come."""
    lags = np.asarray(lags, dtype=float)
    if lags.ndim != 1 or not np.all(np.isfinite(lags)):
        raise BenchError("settling trace holds a non-finite value")
    moves = phase_moves(lags, ring_period)
    lines = []
    for cycle, lag in enumerate(lags):
        if cycle == 0:
            lines.append(f"{cycle:3d} {lag * 1e12:9.3f}")
            continue
        left = measure.remaining_movement(moves[:cycle], count)
        shown = f"{left * 1e12:9.4f}" if math.isfinite(left) else "        -"
        lines.append(f"{cycle:3d} {lag * 1e12:9.3f} {moves[cycle - 1] * 1e12:+9.4f} {shown}")
    return lines


def restart_levels(snapshot, held):
    """Start levels from a written snapshot. The bias takes its own operating point, so that the
    transient's operating point also solves its device-internal nodes; the bench's sources set the nodes
    that they drive."""
    levels = {node: value for node, value in read_snapshot(snapshot).items()
              if not (BENCH_DRIVEN.fullmatch(node) or node.startswith("xip.xbias.") or node in held)}
    if not any(node.startswith("xip.xring.") for node in levels):
        raise BenchError("snapshot holds no ring node")
    return levels | held


PROBES = ([f"v(ph{k})" for k in range(16)] + ["v(ref)", "v(bb_sample)", "i(vdd)", "v(xip.xsampler.sclk)",
                                               "v(xip.xsampler.db)"] + [f"v(cnt{index})" for index in range(11)]
          + ["v(xip.n0)", "v(xip.xinjector.gpa)"])


def settle_of_run(text):
    """Settling trace of a closed-loop run, judged again here: the cycle at which the settle rule held and the
    movement still to come there. A cycle that differs from the one that the run's own control claimed
    counts as not settled."""
    trace = read_trace(text)
    settled_at, left = settle_point(trace, 1 / REFERENCE, 1 / target())
    claimed = echoed(text, "settled")
    script_cycle = int(float(claimed[-1][0])) if claimed else None
    if script_cycle != settled_at:
        print(f"the run's control settled at cycle {script_cycle} and the trace at {settled_at}; not settled",
              file=sys.stderr)
        return trace, None, left
    return trace, settled_at, left


def settled_figures(corner, name, balance, settled_at, cycles=MEASURE_CYCLES):
    """Lock verdict, samples, jitter, power and the sampler's margin, cycle by cycle, over the last cycles of
    a closed-loop run, which must follow the settle cycle. The margin is how early the divider's edge reaches
    the sampler against the sampler's balance point."""
    time, columns = read_wrdata(corner.folder / f"{name}.txt")
    outputs, (reference, sample, supply, clock, data), counts = columns[:16], columns[16:21], columns[21:32]
    node, gate = columns[32:34]
    half = corner.vdd / 2
    ref_edges = measure.crossings(time, reference, half)
    ring_edges = [measure.crossings(time, output, half) for output in outputs]
    _, per_cycle, movement = measure.locked(ring_edges[0], ref_edges, cycles, settle_s=math.inf)
    window = ref_edges[-(cycles + 1):]
    if settled_at is not None and ref_edges.size - (cycles + 1) != settled_at + 1:
        raise BenchError(f"the measured cycles start at reference edge {ref_edges.size - (cycles + 1)}, "
                         f"not just after the settle cycle {settled_at}")
    # the sample taken at each falling edge is read just before the following rising edge
    reads = (np.interp(window[1:] - 30e-12, time, sample) > half).astype(int)
    tie = [measure.tie_peak_to_peak(edges[(edges >= window[0]) & (edges < window[-1])], 1 / target())
           for edges in ring_edges]
    inside = (time >= window[0]) & (time <= window[-1])
    power = -np.trapezoid(supply[inside], time[inside]) / (window[-1] - window[0]) * corner.vdd
    falls = measure.crossings(time, reference, half, "fall")
    falls = falls[(falls > window[0]) & (falls < window[-1])]
    if falls.size != cycles:
        raise BenchError(f"{falls.size} falling reference edges in {cycles} cycles")
    data_edges = measure.first_after(measure.crossings(time, data, half), falls) + falls
    margin = loop_figures.sample_margins(measure.crossings(time, clock, half), data_edges, falls, balance)
    # the divider delay serves only the model's side of the step, so a run that gives none still measures
    try:
        delay = loop_figures.divider_delay(measure.crossings(time, node, half), data_edges, 1 / target())
    except BenchError as error:
        print(f"{name}: no divider delay ({error})", file=sys.stderr)
        delay = None
    # lock point: the injected node's rising edge against the start of the pull-up pulse
    gate_edges = measure.crossings(time, gate, half, "fall")
    gate_edges = gate_edges[(gate_edges >= window[0]) & (gate_edges < window[-1])]
    if gate_edges.size != cycles:
        raise BenchError(f"{gate_edges.size} injection pulses in {cycles} cycles")
    node_lag = signed_lag(measure.crossings(time, node, half), gate_edges, 0.5 / target())
    return {"locked": lock_verdict(settled_at, per_cycle), "counts": per_cycle, "movement": movement, "reads": reads, "tie": tie,
            "power": power, "margin": margin, "node_after_gate": node_lag, "counts_bits": counts,
            "divider_delay": delay,
            "window": window, "ring_edges": ring_edges}


def signed_lag(edges, marks, reach):
    """Delay from each mark to the edge within reach either side of it, negative where the edge leads."""
    lags = measure.first_after(edges, np.asarray(marks, dtype=float) - reach) - reach
    if np.any(lags >= reach):
        raise BenchError("a mark has no edge within reach")
    return lags


def loop_slope(lags, window=SLOPE_MOVES):
    """Slope of the injection's phase response as the loop sees it, from the settling trace: near the lock
    point each cycle leaves (1 - slope) of the previous cycle's move. Only moves inside window count,
    because the pull-in's large moves read the response far from the lock point (0.30 at ff on 94c7002,
    against 0.42 from the same trace's small moves)."""
    low, high = window
    moves = phase_moves(lags, 1 / target())
    ratios = [after / before for before, after in zip(moves[:-1], moves[1:]) if low < abs(before) < high]
    if len(ratios) < 2:
        return None
    return float(1 - np.median(ratios))


def loop_gain(slope, beta):
    """G = 4 (2 / beta - 1) from the in-loop slope where it reads as a slope, else from the phase-response
    bench. A settling trace that overshoots gives a large-signal ratio of 1 or more, which is no slope."""
    chosen = slope if slope is not None and 0.05 < slope < 1 else beta
    if not 0 < chosen < 2:
        raise BenchError(f"no usable slope for the loop gain ({slope}, {beta})")
    return 4 * (2 / chosen - 1)


def slope_ratio(measured, in_loop):
    """The phase-response bench's slope over the slope that the loop's own settling read, or None where the
    trace gave none."""
    if in_loop is None:
        return None
    if not (math.isfinite(measured) and math.isfinite(in_loop) and measured > 0 and in_loop > 0):
        raise BenchError(f"no slope ratio from {measured} and {in_loop}")
    return measured / in_loop


def operating_slope(points, stable, preset_error, reach=injection.WIDE_HALF_SPAN_UI):
    """Slope of the measured phase response where a loop with its ring preset_error off 8 fref settles, and
    that point's offset from the stable point. There the injection takes 8 preset_error off each cycle, which
    the bench reads as a shift of the opposite sign. The response bends away from the stable point, so this
    is the slope that the loop's own settling sees, not the one at the stable point."""
    if not (math.isfinite(stable) and math.isfinite(preset_error)):
        raise BenchError(f"stable point {stable} or preset error {preset_error} is not usable")
    offsets, shifts = [], []
    for phase, shift in points:
        if not (math.isfinite(phase) and math.isfinite(shift)):
            raise BenchError("a phase-response point is not finite")
        offset = float(injection.wrap_ui(phase - stable))
        if abs(offset) <= reach:
            offsets.append(offset)
            shifts.append(shift)
    order = np.argsort(offsets)
    offsets, shifts = np.asarray(offsets)[order], np.asarray(shifts)[order] + 8 * preset_error
    crossings = [offsets[index] - shifts[index] * (offsets[index + 1] - offsets[index]) / (shifts[index + 1] - shifts[index])
                 for index in range(offsets.size - 1)
                 if shifts[index] * shifts[index + 1] <= 0 and shifts[index] != shifts[index + 1]]
    if not crossings:
        raise BenchError(f"the phase response never gives the steady correction of a ring {preset_error:+.4%} off")
    point = min(crossings, key=abs)
    try:
        slope, _ = injection.local_slope(points, stable + point)
    except injection.MeasureError as error:
        raise BenchError(f"no slope at the operating point: {error}") from None
    return slope, point


def bench(corner):
    begun = monotonic()
    # preset codes and the free-running error
    band, code, tuning, _ = search_codes(corner)
    preset_frequency = tuning[code]
    searched = cpu_minutes()
    (corner.folder / "injection").mkdir(exist_ok=True)
    response = injection.run(corner.header, corner.netlist, corner.folder / "injection", corner.name, corner.vdd,
                             lambda text: print(text, file=sys.stderr), band, 1 / tuning[256], RESPONSE_REACH_UI)
    responded = cpu_minutes()
    responded_at = monotonic()
    strength = settings.reset_settings()["strength"]
    model = logic_model(corner, code)
    held = bias_point(corner, code)
    balance = sampler_balance(corner)

    # A cold start leaves the bias's device-internal nodes at zero, and the bias then dips for about
    # 8 ns. A short warm-up writes every node, and the runs below restart from it with the bias at its
    # operating point.
    far = 50e-9
    control = ["save v(xip.n0)", f"tran {STEP} {WARM_UP:.6e} 0 {STEP} uic", "wrnodev warm.ic"]
    warm = loop_deck(corner, band, code, strength, far, model, held, control, cold=True)
    if not echoed(run_ngspice(warm, corner.folder, "warm"), "point"):
        raise BenchError("warm-up run did not finish")
    start = restart_levels((corner.folder / "warm.ic").read_text(), held)

    # free-running run from the same start, to place the first reference edge
    # long enough for three edges after FIRST_EDGE_AFTER at the preset's frequency
    free_run = max(FREE_RUN, FIRST_EDGE_AFTER + 3 / preset_frequency)
    control = ["save v(xip.n0)", f"tran {STEP} {free_run:.6e} 0 {STEP}", "wrdata loop.txt v(xip.n0)"]
    text = run_ngspice(loop_deck(corner, band, code, strength, far, model, start, control), corner.folder, "free")
    if not echoed(text, "point"):
        raise BenchError("free-running run did not finish")
    time, (node,) = read_wrdata(corner.folder / "loop.txt")
    edges = measure.crossings(time, node, corner.vdd / 2)
    edges = edges[edges > 0.3e-9]
    if edges.size < 3:
        raise BenchError("ring did not run in the free-running run")
    period = float(np.mean(np.diff(edges)))
    anchor = edges[np.searchsorted(edges, FIRST_EDGE_AFTER)]
    # the ring starts early against the phase-response bench's lock point, so the injection must retard it
    first_edge = first_reference_edge(anchor, response["lock_point_ui"], period)

    # CLOSED LOOP FROM PRESET CODES, SETTLED BY COUNT
    control = settle_control(corner, first_edge, PROBES)
    prepared = cpu_minutes()
    measured_at = monotonic()
    text = run_ngspice(loop_deck(corner, band, code, strength, first_edge, model, start, control), corner.folder, "loop")
    if ["loop", "done"] not in echoed(text, "point"):
        raise BenchError("closed-loop run did not finish")
    trace, settled_at, left = settle_of_run(text)
    looped = cpu_minutes()
    parked = echoed(text, "park")
    if not parked:
        raise BenchError("closed-loop run did not reach its park point")
    cycles = float(parked[-1][0]) * REFERENCE
    figure("cpu_cycle_min", cycle_cost(looped - prepared, cycles, 1))
    print(f"cpu_cycle_min: CPU-minutes of one reference cycle of the whole loop deck, over the closed-loop run's "
          f"{cycles:.1f} cycles; the injection bench's own deck took {response['cpu_cycle_min']:.3g} a cycle",
          file=sys.stderr)
    print(f"CPU-minutes: search {searched:.1f}, phase response {responded - searched:.1f}, balance and "
          f"warm-up {prepared - responded:.1f}, closed loop {looped - prepared:.1f}", file=sys.stderr)
    window_state = echoed(text, "point window")
    preset = settled_figures(corner, "loop", balance, settled_at)
    locked = lock_verdict(settled_at, preset["counts"], preset["reads"], preset_frequency > target())
    settled = measure.first_after(preset["ring_edges"][0], preset["window"]).mean()
    initial = ((anchor - first_edge) - settled) / period
    initial -= np.round(initial)
    slope = loop_slope(trace["lag"])
    gain = loop_gain(slope, response["beta"])
    preset_lead = gain * (preset_frequency / target() - 1) / target()
    delta = preset_lead - preset["margin"]

    figure("locked", 1.0 if locked else 0.0)
    figure("power_mw", preset["power"] * 1e3)
    figure("delta_ps", float(np.mean(delta)) * 1e12)
    figure("duty_error_ps", DUTY_ERROR * 1e12)
    figure("delta_spread_ps", float(np.ptp(delta)) * 1e12)
    for index, value in enumerate(delta, 1):
        figure(f"delta_cycle{index}_ps", float(value) * 1e12)
    figure("sampler_margin_ps", float(np.mean(preset["margin"])) * 1e12)
    figure("node_after_gate_ps", float(np.mean(preset["node_after_gate"])) * 1e12)
    figure("loop_gain", gain)
    figure("pmax_ui", response["pmax_ui"])
    figure("lock_range_pct", response["lock_range_pct"])
    figure("lock_range_advance_pct", response["lock_range_advance_pct"])
    figure("lock_range_retard_pct", response["lock_range_retard_pct"])
    figure("beta", response["beta"])
    figure("pulse_width_t", response["pulse_width_t"])
    if slope is not None:
        figure("beta_loop", slope)
        figure("beta_ratio", slope_ratio(response["beta"], slope))
        operating, offset = operating_slope(response["points"], response["lock_point_ui"],
                                            preset_frequency / target() - 1)
        print(f"the preset ring settles {offset:+.4f} UI from the stable point, where the measured response's "
              f"slope is {operating:.4f}", file=sys.stderr)
        figure("beta_operating", operating)
        figure("beta_operating_ratio", slope_ratio(operating, slope))
    else:
        print("the settling trace gave no slope, so no beta_loop or beta_ratio", file=sys.stderr)
    figure("preset_error_pct", (preset_frequency / target() - 1) * 100)
    figure("initial_error_ui", initial)
    figure("phase_movement_ps", preset["movement"] * 1e12)
    # no settle count is printed for a run that the cap stopped, so the cap never reads as a settling time
    if settled_at is None:
        print(f"the settle rule did not hold within {CYCLES} cycles, so no settle_cycles", file=sys.stderr)
    else:
        figure("settle_cycles", settled_at)
    if math.isfinite(left):
        figure("settle_left_ps", left * 1e12)
    else:
        print("the last moves of the trace do not shrink, so no movement still to come is printed", file=sys.stderr)
    if window_state and window_state[-1] == ["2"]:
        figure("monitor_count", sum(1 << index for index, bit in enumerate(preset["counts_bits"])
                                    if bit[-1] > corner.vdd / 2))
    else:
        print("monitor window did not close before the cap; no monitor count", file=sys.stderr)
    figure("band", band)
    figure("trim", code)
    figure("strength", strength)
    figure("sample_delay", sample_delay(corner))
    figure("reference_mhz", REFERENCE / 1e6)
    print(f"preset: ring cycles per reference cycle {list(preset['counts'])}, samples {list(preset['reads'])}, "
          f"delta by cycle ps {[round(float(value) * 1e12, 2) for value in delta]}", file=sys.stderr)
    print("settle trace: cycle, injection-instant phase, move and movement still to come, ps", file=sys.stderr)
    for line in trace_lines(trace["lag"], 1 / target()):
        print(line, file=sys.stderr)

    # SIDE BY SIDE FROM THE WRITTEN STATE
    side = side_by_side(corner, band, code, tuning, strength, response, preset, balance, locked, delta)
    print(f"CPU-minutes: side-by-side runs {cpu_minutes() - looped:.1f}; wall minutes: search and phase response "
          f"{(responded_at - begun) / 60:.1f}, balance, warm-up and free run {(measured_at - responded_at) / 60:.1f}, "
          f"closed loop and its figures {(side['begun'] - measured_at) / 60:.1f}, side-by-side runs "
          f"{(monotonic() - side['begun']) / 60:.1f}, whole bench {(monotonic() - begun) / 60:.1f}", file=sys.stderr)
    figure("cpu_min", cpu_minutes())
    if side["failures"]:
        raise BenchError("; ".join(side["failures"]))


# TRACKING'S TWO CODES AND THE STEP
def side_by_side(corner, band, code, tuning, strength, response, preset, balance, locked, delta):
    """From the settled run's written state, in separate ngspice processes at once: the two trim codes that
    tracking toggles between, placed from the measured response and trim slope, at the worse duty sign, and
    the reference step. A second pair runs only where the first gave no adjacent codes of opposite sample.
    A part that fails leaves its figures unprinted and is named in failures, and the others still print."""
    failures = []
    begun = monotonic()
    if not locked:
        return {"failures": ["the settled loop did not lock, so tracking's codes and the step were not run"],
                "begun": begun}
    snapshot = (corner.folder / "loop.ic").read_text()
    ring_period = 1 / target()
    preset_error = tuning[code] / target() - 1
    phases, shifts = zip(*response["points"])
    points = noise.response_points(phases, shifts, response["lock_point_ui"])
    lock_point = response["lock_point_ui"]

    try:
        duty, margin, estimate = loop_figures.worse_duty(points, lock_point, preset_error,
                                                         float(np.mean(preset["margin"])), ring_period, DUTY_ERROR)
        place = loop_figures.code_at(tuning, target() * (1 + estimate))
        pair = loop_figures.toggle_pair(place)
    except BenchError as error:
        failures.append(f"tracking's codes not placed: {error}")
        duty, pair = DUTY_ERROR, ()
    else:
        figure("tracking_estimate_pct", estimate * 100)
        print(f"tracking point from the measured response {estimate:+.4%} at code {place:.2f}, duty error "
              f"{duty * 1e12:+.0f} ps; codes {pair[0]} and {pair[1]} run", file=sys.stderr)

    def toggle(trial):
        error = loop_figures.frequency_at(tuning, trial) / target() - 1
        shift = loop_figures.steady_error(points, error) - loop_figures.steady_error(points, preset_error)
        result = restart(corner, band, trial, strength, balance, snapshot, 0.25 / REFERENCE + shift * ring_period,
                         duty, f"code{trial}")
        result["line_error"] = error
        # the tracking point needs this frequency and dj does not, so a failure here spoils the first alone
        try:
            result["free_frequency"] = settled_frequency(corner, band, trial)
        except BenchError as failure:
            result["free_frequency"] = None
            print(f"code {trial}: {failure}", file=sys.stderr)
        return result

    runs, errors, found = {}, {}, None
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        stepped = pool.submit(step_run, corner, band, code, strength, balance, snapshot)
        pending = {pool.submit(toggle, trial): trial for trial in pair}
        for attempt in range(TOGGLE_ROUNDS if pair else 0):
            for future in concurrent.futures.as_completed(pending):
                trial = pending[future]
                try:
                    runs[trial] = future.result()
                except Exception as error:
                    errors[trial] = str(error)
                    print(f"code {trial} failed: {error}", file=sys.stderr)
                    continue
                result = runs[trial]
                print(f"code {trial}: locked {int(result['locked'])}, counts {list(result['counts'])}, bb_sample "
                      f"{list(result['reads'])}, margin ps {[round(float(value) * 1e12, 3) for value in result['margin']]}, "
                      f"dj {measure.worst(result['tie']) * 1e12:.3f} ps, settled at cycle {result['settled_at']} "
                      f"with {result['left'] * 1e12:.3f} ps to come", file=sys.stderr)
            found = loop_figures.adjacent_pair({trial: (run["locked"], run["reads"]) for trial, run in runs.items()})
            if found or errors or attempt + 1 == TOGGLE_ROUNDS:
                break
            try:
                following = loop_figures.next_pair({trial: float(np.mean(run["margin"])) for trial, run in runs.items()},
                                                   {trial: run["reads"] for trial, run in runs.items()})
            except BenchError as error:
                failures.append(f"no second pair: {error}")
                break
            print(f"bb_sample did not change sign between codes {sorted(runs)}; codes {following} run", file=sys.stderr)
            if not following:
                break
            pending = {pool.submit(toggle, trial): trial for trial in following}
        try:
            step = stepped.result()
        except Exception as error:
            step = None
            failures.append(f"reference step: {error}")

    figure("toggle_runs", len(runs) + len(errors))
    if errors:
        failures.append("; ".join(f"code {trial}: {text}" for trial, text in sorted(errors.items())))
    if pair and found is None:
        figure("toggle_found", 0)
        failures.append(f"no adjacent locked codes with opposite bb_sample among {sorted(runs)}, so no dj")
    elif found is not None:
        try:
            pair_figures(tuning, runs, found, duty)
        except BenchError as error:
            failures.append(f"tracking's codes: {error}")

    if step is not None:
        try:
            step_comparison(corner, band, code, tuning, response, points, preset, step, delta)
        except Exception as error:
            failures.append(f"step agreement: {error}")
    return {"failures": failures, "begun": begun}


TRACKING_REACH = 1.0  # spacings of the pair past its codes


def pair_figures(tuning, runs, pair, duty):
    """dj, the samples and the tracking point read between the two codes of the pair."""
    low, high = pair
    figure("toggle_found", 1)
    figure("toggle_low", low)
    figure("bb_sample_low", loop_figures.sign_of(runs[low]["reads"]))
    figure("bb_sample_high", loop_figures.sign_of(runs[high]["reads"]))
    print(f"bb_sample reads {list(runs[low]['reads'])} at code {low} and {list(runs[high]['reads'])} at code "
          f"{high}", file=sys.stderr)
    figure("dj_duty_ps", duty * 1e12)
    figure("dj_pp_ps", loop_figures.worst_jitter({one: runs[one]["tie"] for one in pair}, pair) * 1e12)
    if any(runs[one]["free_frequency"] is None for one in pair):
        raise BenchError("a code of the pair has no settled free-running frequency, so no tracking point")
    errors = [runs[one]["free_frequency"] / target() - 1 for one in pair]
    margins = [float(np.mean(runs[one]["margin"])) for one in pair]
    print(f"free-running error once settled {errors[0]:+.4%} and {errors[1]:+.4%} (on the search's line "
          f"{runs[low]['line_error']:+.4%} and {runs[high]['line_error']:+.4%}), mean margin "
          f"{margins[0] * 1e12:+.3f} and {margins[1] * 1e12:+.3f} ps", file=sys.stderr)
    # bb_sample's flop can turn over where the mean margin is a few tenths of a ps from zero (0.30 and 0.89 ps at
    # ff on 4648890), so the line may be taken up to one spacing of the pair past the two codes
    if margins[0] * margins[1] > 0:
        print("the mean margins of the pair do not bracket zero, so the tracking point is read on the line past "
              "them", file=sys.stderr)
    figure("tracking_point_pct", loop_figures.tracking_point(errors, margins, reach=TRACKING_REACH) * 100)
    # the run's later falling edge samples duty later, which adds duty to every margin
    figure("tracking_point_zero_duty_pct", loop_figures.tracking_point(errors, margins, -duty, extend=True) * 100)


def restart(corner, band, code, strength, balance, snapshot, first_edge, duty, name):
    """The settled loop restarted from its written state with the trim held at code, settled by the rule and
    measured over the cycles after it."""
    held = bias_point(corner, code, f"bias_{name}")
    start = restart_levels(snapshot, held)
    model = logic_model(corner, code, name)
    control = settle_control(corner, first_edge, PROBES, cap=TOGGLE_CYCLES, monitor=False, name=name)
    deck = loop_deck(corner, band, code, strength, first_edge, model, start, control, duty=duty, aligned=True)
    text = run_ngspice(deck, corner.folder, name)
    if ["loop", "done"] not in echoed(text, "point"):
        raise BenchError(f"restart {name} did not finish")
    _, settled_at, left = settle_of_run(text)
    result = settled_figures(corner, name, balance, settled_at)
    result.update(settled_at=settled_at, left=left)
    return result


def step_reference(first_edge, period, duty, step, cycles):
    """PWL of a reference that runs one cycle of period from first_edge and then cycles + 1 of
    period / (1 + step), high for half its period plus duty."""
    lengths = [period] + [period / (1 + step)] * (cycles + 1)
    rise = first_edge
    values = ["0 0"]
    for length in lengths:
        fall = rise + length / 2 + duty
        values += [f"{rise - EDGE / 2:.9e} 0", f"{rise + EDGE / 2:.9e} {{vdd}}",
                   f"{fall - EDGE / 2:.9e} {{vdd}}", f"{fall + EDGE / 2:.9e} 0"]
        rise += length
    return "PWL(" + " ".join(values) + ")"


def step_run(corner, band, code, strength, balance, snapshot, name="step"):
    """The settled loop restarted from its written state at the preset code, one cycle before the reference
    steps up and STEP_CYCLES after. Returns the sampled error (the sampler's margin) at each falling edge, the
    cycle before the step first."""
    period = 1 / REFERENCE
    first_edge = 0.25 * period
    held = bias_point(corner, code, f"bias_{name}")
    start = restart_levels(snapshot, held)
    model = logic_model(corner, code, name)
    reference = step_reference(first_edge, period, DUTY_ERROR, REFERENCE_STEP, STEP_CYCLES)
    stop = first_edge + period + (STEP_CYCLES + 0.3) * period / (1 + REFERENCE_STEP)
    control = ["save " + " ".join(PROBES), f"tran {STEP} {stop:.6e} 0 {STEP}", f"wrdata {name}.txt {' '.join(PROBES)}"]
    deck = loop_deck(corner, band, code, strength, first_edge, model, start, control, aligned=True,
                     reference=reference)
    text = run_ngspice(deck, corner.folder, name)
    if ["loop", "done"] not in echoed(text, "point"):
        raise BenchError("step run did not finish")
    time, columns = read_wrdata(corner.folder / f"{name}.txt")
    half = corner.vdd / 2
    reference_wave, clock, data = columns[16], columns[19], columns[20]
    rises = measure.crossings(time, reference_wave, half)
    if rises.size != STEP_CYCLES + 2:
        raise BenchError(f"the step run shows {rises.size} rising reference edges, not {STEP_CYCLES + 2}")
    counts = measure.cycles_per_interval(measure.crossings(time, columns[0], half), rises)
    falls = measure.crossings(time, reference_wave, half, "fall")
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    if falls.size != STEP_CYCLES + 1:
        raise BenchError(f"the step run shows {falls.size} falling reference edges, not {STEP_CYCLES + 1}")
    data_edges = measure.crossings(time, data, half)
    margins = loop_figures.sample_margins(measure.crossings(time, clock, half), data_edges, falls, balance)
    return {"counts": counts, "margin": margins}


def step_comparison(corner, band, code, tuning, response, points, preset, step, delta):
    """step_agreement: the transistors' sampled error after the step against the model's, at the same corner
    with its parameters from this run."""
    counts = np.asarray(step["counts"])
    print(f"step: ring cycles per reference cycle {list(counts)}", file=sys.stderr)
    if not np.all(counts == 8):
        raise BenchError("the ring slipped a cycle after the reference step")
    if preset["divider_delay"] is None:
        raise BenchError("the settled run gave no divider delay for the model")
    params = model_parameters(corner, band, code, tuning, response, preset, delta)
    package, rows = model_package()
    preset_error = tuning[code] / target() - 1
    model = rows.step_response(params, REFERENCE, REFERENCE_STEP, STEP_CYCLES, preset_error=preset_error)
    if model["slipped"]:
        raise BenchError("the model slipped a ring cycle after the reference step")
    loop_sampled = np.asarray(step["margin"]) * 1e12
    model_sampled = np.asarray(model["sample_error_ps"])
    print("step: cycle, sampled error change of the transistors and of the model, ps", file=sys.stderr)
    for cycle, (one, other) in enumerate(zip(loop_figures.step_changes(loop_sampled),
                                             loop_figures.step_changes(model_sampled)), 1):
        print(f"{cycle:3d} {one:+9.3f} {other:+9.3f}", file=sys.stderr)
    print(f"step: sampled error before the step {loop_sampled[0]:+.3f} ps against {np.mean(preset['margin']) * 1e12:+.3f} "
          f"ps over the settled run's measured cycles", file=sys.stderr)
    figure("step_change_ps", loop_sampled[-1] - loop_sampled[0])
    figure("step_model_change_ps", model_sampled[-1] - model_sampled[0])
    figure("step_agreement_pct", loop_figures.step_agreement(loop_sampled, model_sampled))


# MODEL'S SIDE OF THE STEP
# A noiseless step at a held trim never reads these entries of the model's parameter set: the accumulator's
# fraction starts at one half and moves 1/512 of a code a cycle, so in the model's 211 cycles no code
# changes, the starving filter carries no step, and bb_early and bb_late feed nothing back. The bench does not
# measure them.
UNREAD_BY_THE_STEP = {"window_early_s": 1e-12, "window_late_s": 1e-12, "pole_hz": 2.5e6,
                      "bypass_settle_cycles": 8.0, "start_s": 50e-9}


def model_package():
    from model_params import import_model
    return import_model()


def model_parameters(corner, band, code, tuning, response, preset, delta):
    """The model's parameter set from this run's own measurements, through the model bench's assembly of the
    phase response and of delta: P(e), beta, Pmax and the pulse at the logic's strength from the phase
    response, the local tuning of the preset band, the lock point, the divider delay and delta of the settled
    loop. Noise is off."""
    from model_params import response_table
    package, _ = model_package()
    logic = settings.reset_settings()
    period = response["period_ps"] * 1e-12
    phases, shifts = zip(*response["points"])
    table = response_table({"strength": response["strength"],
                            "points": noise.response_points(phases, shifts, response["lock_point_ui"])},
                           logic["strength"])
    codes = sorted(tuning)
    data = {
        "source": [f"Written by the loop bench (benches/loop.py) at {corner.name} from its own ngspice runs on the "
                   "schematic: the phase response, the free-running codes of the preset band, the divider delay "
                   "and delta of the settled loop. Noise is off, and the window, bias and start entries are not "
                   "measured, because a noiseless step at a held trim never reads them."],
        "corner": corner.name,
        "tuning": {"bands": [band], "trims": codes, "frequency_hz": [[float(tuning[one]) for one in codes]]},
        "injection": {"beta": float(response["beta"]), "pmax_ui": float(response["pmax_ui"]),
                      "pulse_width_s": response["pulse_width_ps"] * 1e-12, "response": table},
        "timing": {"lock_point_s": response["lock_point_ui"] * period, "divider_delay_s": preset["divider_delay"],
                   "delta_s": loop_figures.settled_delta({"locked": True, "delta_by_cycle_s": [float(one) for one in delta],
                                             "duty_s": DUTY_ERROR}),
                   "delta_code": sample_delay(corner), "sample_delay_step_s": 0.0, "duty_error_s": 0.0,
                   "window_early_s": UNREAD_BY_THE_STEP["window_early_s"],
                   "window_late_s": UNREAD_BY_THE_STEP["window_late_s"]},
        "bias": {name: UNREAD_BY_THE_STEP[name] for name in ("pole_hz", "bypass_settle_cycles", "start_s")},
        "noise": {"f0_hz": float(tuning[code]), "ring_white_dbc": -300.0, "ring_flicker_corner_hz": 0.0,
                  "bias_dbc": -300.0, "buffer_rms_s": 0.0, "injector_rms_s": 0.0, "sampler_rms_s": 0.0},
    }
    try:
        params = package.Params.from_dict(data)
    except package.ParamsError as error:
        raise BenchError(f"the model's parameters from this run are not usable: {error}") from None
    params.save(corner.folder / "step_params.json")
    return params


if __name__ == "__main__":
    main(bench)
