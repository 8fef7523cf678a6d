"""Loop bench: the whole transistor loop with the tracking accumulator in co-simulation, from preset codes."""
import subprocess
import sys

import numpy as np

from benchlib import ROOT, BenchError, echoed, figure, main, read_wrdata, run_ngspice
import injection
import measure
import ring

REFERENCE = 500e6
DUTY_ERROR = 1e-12
EDGE = 20e-12
SOURCE_OHMS = 50
PRESET_ERROR = 0.002
PHASE_ERROR_UI = 0.2
SETTLE_CYCLES = 10
MEASURE_CYCLES = 4
STEP = "1.25p"
FIRST_EDGE_AFTER = 0.6e-9


def target():
    return 8 * REFERENCE


# FREE-RUNNING SEARCH
def free_frequency(corner, points, name):
    """Free-running frequency of the ring bench's deck at (band, code) points."""
    return ring.sweep(corner, points, lambda band: 1.6e-9, name)


def choose_codes(corner):
    """Band by binary search at mid trim, then the trim by secant, for a ring PRESET_ERROR fast."""
    goal = target() * (1 + PRESET_ERROR)
    low, high = 0, 31
    seen = {}
    while low < high:
        band = (low + high + 1) // 2
        seen[band] = free_frequency(corner, [(band, 256)], f"search_band{band}")[band, 256]
        if seen[band] >= goal:
            low = band
        else:
            high = band - 1
    band = low
    if band not in seen:
        seen[band] = free_frequency(corner, [(band, 256)], f"search_band{band}")[band, 256]
    # the next band may sit nearer the goal at mid trim
    if band < 31:
        if band + 1 not in seen:
            seen[band + 1] = free_frequency(corner, [(band + 1, 256)], f"search_band{band + 1}")[band + 1, 256]
        if abs(seen[band + 1] - goal) < abs(seen[band] - goal):
            band += 1

    codes = {256: seen[band]}
    code = 256
    slope = 0.00026 * seen[band]
    for attempt in range(3):
        step = int(round((goal - codes[code]) / slope))
        if step == 0:
            break
        following = min(max(code + step, 0), 511)
        if following in codes:
            break
        codes[following] = free_frequency(corner, [(band, following)], f"search_code{following}")[band, following]
        slope = (codes[following] - codes[code]) / (following - code) if following != code else slope
        if slope <= 0:
            raise BenchError(f"frequency does not rise with the trim code in band {band}")
        code = following
    code = min(codes, key=lambda one: abs(codes[one] - goal))
    return band, code, codes[code]


# CLOSED-LOOP DECK
def logic_model(corner, code):
    """Compile the accumulator with the preset code as its reset value, into the run folder."""
    folder = corner.folder / "cosim"
    folder.mkdir(exist_ok=True)
    sources = [ROOT / "rtl/tracking_accumulator.sv", ROOT / "rtl/cosim/tracking_accumulator_cosim.sv"]
    done = subprocess.run(["iverilog", "-g2012", "-s", "tracking_accumulator_cosim",
                           f"-Ptracking_accumulator_cosim.RESET_TRIM={code}", "-o", str(folder / "accumulator.vvp"),
                           *map(str, sources)], capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed: {done.stderr.strip()[:300]}")
    return f'.model accumulator d_cosim simulation="ivlng" sim_args=["{folder / "accumulator.vvp"}"] delay=2.013p'


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


def loop_deck(corner, band, code, strength, first_edge, stop, model, probes):
    vdd = corner.vdd
    period = 1 / REFERENCE
    width = period / 2 + DUTY_ERROR - EDGE
    lines = [corner.preamble("closed loop"), ".options method=trap",
             "* IP SUPPLY AND BENCH LOGIC SUPPLY",
             "Vdd vdd 0 {vdd}", "Vlogic vddl 0 {vdd}",
             "* REFERENCE",
             f"Vref refsrc 0 PULSE(0 {{vdd}} {first_edge - EDGE / 2:.6e} {EDGE:.3e} {EDGE:.3e} {width:.6e} {period:.6e})",
             f"Rref refsrc ref {SOURCE_OHMS}",
             "* STATIC CONTROLS"]
    static = {f"band{index}": bit for index, bit in enumerate(bits(band, 5))}
    static |= {f"str{index}": bit for index, bit in enumerate(bits(strength, 2))}
    static |= {"inj_en": 1, "bias_en": 1, "div_rst": 0, "cnt_clr": 0}
    for name, bit in static.items():
        lines += [f"V{name} {name}_src 0 {vdd if bit else 0}", f"X{name} {name}_src {name} vddl 0 logic_out"]
    count_from = first_edge + (SETTLE_CYCLES - 0.25) * period
    count_to = count_from + MEASURE_CYCLES * period
    lines += ["* monitor window over the measured cycles",
              f"Vcnt_en cnt_en_src 0 PWL(0 0 {count_from:.6e} 0 {count_from + EDGE:.6e} {vdd} "
              f"{count_to:.6e} {vdd} {count_to + EDGE:.6e} 0)",
              "Xcnt_en cnt_en_src cnt_en vddl 0 logic_out",
              "* TRACKING ACCUMULATOR",
              model,
              ".model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=2.013p fall_delay=2.013p)",
              ".model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=15.07p t_fall=15.07p input_load=0)",
              "Vrst rst_src 0 PWL(0 0 100p 0 120p {vdd})",
              "Vhigh logic_high 0 {vdd}",
              "Vlow logic_low 0 0",
              "Ain [refb rst_src bb_sample] [d_clk d_rst_n d_sample] to_logic",
              "Actl [logic_high logic_high logic_low logic_low logic_low] [d_enable d_gear d_auto d_hold d_load] to_logic",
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
              f"Xip ref inj_en str0 str1 band0 band1 band2 band3 band4 bias_en {trims} div_rst cnt_en cnt_clr "
              f"refb bb_sample div_state0 div_state1 div_state2 {cnt} {phases} vdd 0 sumilo",
              "* LOADS"]
    lines += [f"Xlane{k} ph{k} 0 lane_load" for k in range(16)]
    lines += [f"Xread_{net} {net} vddl 0 logic_in" for net in ["refb", "bb_sample", "div_state0", "div_state1", "div_state2"]
              + [f"cnt{index}" for index in range(11)]]
    lines += [ring.START.replace("v(", "v(xip.")]
    lines += [".control", f"tran {STEP} {stop:.6e}", f"wrdata loop.txt {' '.join(probes)}",
              "echo point loop done", ".endc", ".end"]
    return "\n".join(lines)


def bench(corner):
    # preset codes and the free-running error
    band, code, preset_frequency = choose_codes(corner)
    (corner.folder / "injection").mkdir(exist_ok=True)
    response = injection.run(corner.header, corner.netlist, corner.folder / "injection", corner.name, corner.vdd,
                             lambda text: print(text, file=sys.stderr))
    strength = injection.STRENGTH_CODE.get(corner.name, 3)
    model = logic_model(corner, code)

    # free-running run of the closed-loop deck, to place the first reference edge
    probes = ["v(xip.n0)"]
    free = loop_deck(corner, band, code, strength, 50e-9, 1.4e-9, model, probes)
    text = run_ngspice(free.replace("PULSE(0 {vdd} 4.999", "PULSE(0 {vdd} 4.999"), corner.folder, "free")
    if not echoed(text, "point"):
        raise BenchError("free-running run did not finish")
    time, (node,) = read_wrdata(corner.folder / "loop.txt")
    edges = measure.crossings(time, node, corner.vdd / 2)
    edges = edges[edges > 0.3e-9]
    if edges.size < 3:
        raise BenchError("ring did not start in the free-running run")
    period = float(np.mean(np.diff(edges)))
    anchor = edges[np.searchsorted(edges, FIRST_EDGE_AFTER)]
    delay_guess = response.get("delay_s", 0.0)
    first_edge = anchor - delay_guess - PHASE_ERROR_UI * period

    # closed loop
    cycles = SETTLE_CYCLES + MEASURE_CYCLES
    stop = first_edge + (cycles + 0.3) / REFERENCE
    probes = [f"v(ph{k})" for k in range(16)] + ["v(ref)", "v(bb_sample)", "i(vdd)"] + [f"v(cnt{index})" for index in range(11)]
    text = run_ngspice(loop_deck(corner, band, code, strength, first_edge, stop, model, probes), corner.folder, "loop")
    if not echoed(text, "point"):
        raise BenchError("closed-loop run did not finish")
    time, columns = read_wrdata(corner.folder / "loop.txt")
    outputs, (reference, sample, supply), counts = columns[:16], columns[16:19], columns[19:]

    ref_edges = measure.crossings(time, reference, corner.vdd / 2)
    ring_edges = [measure.crossings(time, output, corner.vdd / 2) for output in outputs]
    is_locked, counts_per_cycle, movement = measure.locked(ring_edges[0], ref_edges, MEASURE_CYCLES)
    window = ref_edges[-(MEASURE_CYCLES + 1):]
    # the sample taken at each falling edge is read just before the following rising edge
    reads = np.interp(window[1:] - 30e-12, time, sample) > corner.vdd / 2
    sign_right = bool(np.all(reads == (preset_frequency > target())))
    tie = [measure.tie_peak_to_peak(edges[(edges >= window[0]) & (edges < window[-1])], 1 / target())
           for edges in ring_edges]
    inside = (time >= window[0]) & (time <= window[-1])
    power = -np.trapz(supply[inside], time[inside]) / (window[-1] - window[0]) * corner.vdd
    settled = measure.first_after(ring_edges[0], window).mean()
    initial = ((anchor - first_edge) - settled) / period
    initial -= np.round(initial)

    figure("locked", 1.0 if is_locked and sign_right else 0.0)
    figure("dj_pp_ps", measure.worst(tie) * 1e12)
    figure("power_mw", power * 1e3)
    figure("pmax_ui", response["pmax_ui"])
    figure("lock_range_pct", response["lock_range_pct"])
    figure("beta", response["beta"])
    figure("preset_error_pct", (preset_frequency / target() - 1) * 100)
    figure("initial_error_ui", initial)
    figure("phase_movement_ps", movement * 1e12)
    figure("band", band)
    figure("trim", code)
    print(f"ring cycles per reference cycle {list(counts_per_cycle)}, samples {list(reads.astype(int))}", file=sys.stderr)


if __name__ == "__main__":
    main(bench)
