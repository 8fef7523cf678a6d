"""Window of the sample flops: the balance skews of bb_sample, bb_early and bb_late, found by bisection."""
import math
import resource

import lib  # noqa: F401  puts benches/lib, the shared measurement code, on the import path
from benchlib import BenchError, echoed, figure, main, read_wrdata, run_ngspice
import loop

FLOPS = {"sample": "q0", "early": "qe", "late": "ql"}
FALLING = 1.0e-9
READ_AFTER = 0.6e-9
# d0's edge against the reference's falling edge; the sample clock trails by up to about 100 ps at ss
SEARCH = (-150e-12, 350e-12)
STEPS = 14  # 500 ps halved 14 times leaves 0.03 ps
CODES = (0, 15)  # besides the reset code; the window must follow the code


def balance_deck(corner, code, skew, output):
    """Reference through a logic output cell, d0 through another one skew after it, every output read by
    a logic input. The other divider bits stay low."""
    lines = [corner.preamble("sample flop balance"), "Vdd vdd 0 {vdd}",
             f"Vref refsrc 0 PWL(0 {{vdd}} {FALLING - loop.EDGE / 2:.6e} {{vdd}} {FALLING + loop.EDGE / 2:.6e} 0)",
             "Xref refsrc refb vdd 0 logic_out",
             f"Vd0 d0src 0 PWL(0 0 {FALLING + skew:.6e} 0 {FALLING + skew + loop.EDGE:.6e} {{vdd}})",
             "Xd0 d0src d0 vdd 0 logic_out",
             "Vd1 d1 0 0", "Vd2 d2 0 0", "Vd3 d3 0 0", "Vd4 d4 0 0",
             *[f"Vdly{index} dly{index} 0 {corner.vdd if bit else 0}" for index, bit in enumerate(loop.bits(code, 4))],
             "Xsampler refb d0 d1 d2 d3 d4 dly0 dly1 dly2 dly3 q0 q1 q2 q3 q4 qe ql vdd 0 sampler",
             *[f"Xread_{net} {net} vdd 0 logic_in" for net in ("q0", "q1", "q2", "q3", "q4", "qe", "ql")],
             ".control",
             f"tran {loop.STEP} {FALLING + READ_AFTER:.6e} 0 {loop.STEP} uic",
             f"wrdata balance.txt v({output})",
             "echo point balance done",
             ".endc", ".end"]
    return "\n".join(lines)


def sampled(output, vdd):
    """The bit that a flop took on the falling reference edge, which must have resolved to a full level."""
    after = float(output[-1])
    if not math.isfinite(after) or abs(after - vdd / 2) < 0.3 * vdd:
        raise BenchError(f"flop output is still resolving at {after:.3f} V")
    return after > vdd / 2


def narrowed(low, high, skew, sampled_high):
    """The search interval after one run at skew. An edge that arrives in time is sampled high, so the
    decision then lies later."""
    return (skew, high) if sampled_high else (low, skew)


def turnover(low, high):
    """Middle of the last interval. An interval that still touches an end of SEARCH means that the flop
    decided the same way over the whole search, so the balance lies outside it or the flop never turned."""
    if low <= SEARCH[0] + 1e-12 or high >= SEARCH[1] - 1e-12:
        raise BenchError(f"balance lies outside {SEARCH[0] * 1e12:g} to {SEARCH[1] * 1e12:g} ps")
    return (low + high) / 2


def balance(corner, flop, code, steps=STEPS):
    """d0's skew on the reference's falling edge, at the sources, at which the flop's decision turns over."""
    if flop not in FLOPS:
        raise BenchError(f"no sample flop named {flop}")
    low, high = SEARCH
    for step in range(steps):
        skew = (low + high) / 2
        text = run_ngspice(balance_deck(corner, code, skew, FLOPS[flop]), corner.folder, f"balance_{flop}")
        if not echoed(text, "point balance"):
            raise BenchError(f"balance run of the {flop} flop did not finish")
        _, (output,) = read_wrdata(corner.folder / "balance.txt")
        low, high = narrowed(low, high, skew, sampled(output, corner.vdd))
    try:
        return turnover(low, high)
    except BenchError as error:
        raise BenchError(f"the {flop} flop's {error}") from None


def window_widths(sample, early, late):
    """w_early and w_late from the three balance skews. The early flop sees d0 as it was before the
    decision, so it needs an earlier edge and its balance lies below bb_sample's; the late flop's lies above.
    Either width at or below zero means a swapped or broken window."""
    values = (sample, early, late)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise BenchError(f"balance skews not all finite numbers: {values}")
    widths = (sample - early, late - sample)
    if min(widths) <= 0:
        raise BenchError(f"window not around bb_sample: early {widths[0] * 1e12:.3f} ps, late {widths[1] * 1e12:.3f} ps")
    return widths


def window(corner, code):
    skews = {flop: balance(corner, flop, code) for flop in FLOPS}
    early, late = window_widths(skews["sample"], skews["early"], skews["late"])
    return {"balance_sample": skews["sample"], "window_early": early, "window_late": late}


def bench(corner):
    codes = (loop.sample_delay(corner), *CODES)
    for code in codes:
        for name, value in window(corner, code).items():
            figure(f"{name}_ps_code{code}", value * 1e12)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figure("cpu_min", (usage.ru_utime + usage.ru_stime) / 60, 3)


if __name__ == "__main__":
    main(bench)
