import functools
import json
import math
import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import ReadOnly

from closed_loop import FS, ClosedLoop
import figures
from model import ALIGNED_STATE, Controls, Params

PARAMS = Params.load(os.environ["LOGIC_PARAMS"])
FIGURES = Path(os.environ["LOGIC_FIGURES"])
LOCKED_WINDOWS = int(os.environ.get("LOGIC_WINDOWS", "100"))

# LIMITS
COLD_START_US = 4.0                   # the specification's cold-start row
FREQUENCY_HOLD_PCT = 0.1              # the specification's hold of 8 fref in lock
RELOCK_US = 4.0                       # after a gap or a misalignment, held to the cold-start figure
RECOVERY_US = 12.0                    # a long stop that needs a new band search
REACH = 0.023                         # trim reach kept either way after a search
HANDOVER_ERROR = 0.002                # largest free-running error that the fine search hands over
MONITOR_ERROR = 0.01
STEP_RELOCK_US = 12.0                 # after a reference step in lock
WINDOW_PERIOD = 67                    # cycles from one watch window to the next
HOLD_WINDOWS = 4
RELOCK_HOLD_WINDOWS = 16              # after a relock, long enough for tracking's walk back and the filter
RUN_LIMIT = 512                       # the logic's one-sign run in tracking gear
LOCK_FALL_CYCLES = RUN_LIMIT + 3      # the run, then the sample's path to lock
THRESHOLD_DEFAULT = 2                 # monitor threshold register after reset

# REGISTERS
CONTROL, SAMPLE_DELAY, BAND, TRIM_LOW, TRIM_HIGH, GAINS, THRESHOLD, STATUS, COUNT_LOW, COUNT_HIGH = range(10)
LOCKED, LOST, CALIBRATION_FAIL, MISALIGNED, TRIM_AT_END = (1 << bit for bit in range(5))
FREQUENCY_FLAG = 0x80                 # in COUNT_HIGH
STATES = ("reset", "band", "fine", "inject", "align", "track", "recover", "fail")
RESET_OUTPUTS = {"band": 16, "trim": 256, "inj_en": 0, "div_rst": 0, "cnt_en": 0, "bias_en": 1, "bypass": 1,
                 "lock": 0}


# CASE RECORD
class Record:
    def __init__(self, name):
        self.name = name
        self.figures = {}
        self.misses = []

    def check(self, condition, message):
        if not condition:
            self.misses.append(message)
        return bool(condition)

    def save(self):
        (FIGURES / f"{self.name}.json").write_text(json.dumps(self.figures, indent=1) + "\n")


def case(function):
    """A cocotb test that gathers every failed check, writes its figures and fails if any check failed."""
    @functools.wraps(function)
    async def test(dut):
        record = Record(function.__name__)
        before = ClosedLoop.simulated
        try:
            await function(dut, record)
        except AssertionError as error:
            record.misses.append(str(error))
        finally:
            record.figures["reference_cycles"] = ClosedLoop.simulated - before
            record.save()
        assert not record.misses, "; ".join(record.misses)
    return cocotb.test()(test)


# HELPERS
def state(loop):
    return loop.outputs["reg_rdata"] >> 5


def locked(loop):
    return loop.outputs["lock"] == 1


def transitions(loop, start=0):
    """(cycle, state) at every change of the sequencer state, from the watched status register."""
    found = []
    for index, value in enumerate(loop.trace["reg_rdata"][start:], start):
        if not found or found[-1][1] != STATES[value >> 5]:
            found.append((index, STATES[value >> 5]))
    return found


def window_counts(loop, start=0):
    """Counter value at the close of every whole window that opens at or after start."""
    return [loop.counts[last + 1] for first, last in figures.windows(loop.trace["cnt_en"])
            if first >= start and last + 1 < len(loop.counts)]


def cycles_for(loop, microseconds):
    return math.ceil(microseconds * 1e-6 * loop.loop.reference_hz)


def since_us(loop, start_fs):
    return (loop.edge_fs - start_fs) * FS * 1e6


async def until_lock(loop, limit_us):
    """Cycles until lock reads high, or None."""
    cycles = await loop.run(cycles_for(loop, limit_us), until=locked)
    return cycles if locked(loop) else None


async def until_state(loop, wanted, limit):
    cycles = await loop.run(limit, until=lambda loop: state(loop) == wanted)
    return cycles if state(loop) == wanted else None


async def cold_start(dut, record, reference_hz, params=PARAMS, seed=1, label=""):
    """Reset, release and run to lock. Records the lock time and returns the loop."""
    loop = ClosedLoop(dut, params, reference_hz, seed=seed, watch=STATUS)
    await loop.reset()
    cycles = await until_lock(loop, 2 * COLD_START_US)
    lock_us = since_us(loop, loop.release_fs) if cycles is not None else None
    record.figures[f"lock_cycles{label}"] = cycles
    record.figures[f"lock_us{label}"] = lock_us
    record.figures[f"states{label}"] = transitions(loop)
    record.check(lock_us is not None, f"no lock{label} within {2 * COLD_START_US} us of reset release")
    return loop, lock_us


async def hold(loop, record, windows=HOLD_WINDOWS, label=""):
    """Lock must stay high for some windows."""
    start = len(loop.trace["lock"])
    await loop.run(windows * WINDOW_PERIOD)
    dropped = loop.trace["lock"][start:].count(0)
    record.check(dropped == 0, f"lock{label} dropped in {dropped} of {windows * WINDOW_PERIOD} cycles after it rose")


def aligned(loop):
    return loop.observation.div_state == ALIGNED_STATE


async def lock_figures(loop, record, label=""):
    """Aligned divider, no failure flag and the tracking state at lock."""
    status = loop.outputs["reg_rdata"]
    record.check(aligned(loop), f"divider reads {loop.observation.div_state:04b} at lock{label}, "
                                f"not {ALIGNED_STATE:04b}")
    record.check(not status & CALIBRATION_FAIL, f"calibration failure flagged at lock{label}")
    record.check(STATES[status >> 5] == "track", f"state {STATES[status >> 5]} at lock{label}")


def tuning_copy(params, scale):
    return params.replace(frequency_hz=params.frequency_hz * scale)


def nearest_band(params, target_hz):
    return min(params.bands, key=lambda band: abs(math.log(params.frequency(band, 256) / target_hz)))


# COLD START
async def start_and_hold(dut, record, reference_hz):
    loop, lock_us = await cold_start(dut, record, reference_hz)
    if lock_us is None:
        return
    await lock_figures(loop, record)
    record.check(lock_us <= COLD_START_US, f"lock after {lock_us:.3f} us, more than {COLD_START_US} us")
    locked_from = len(loop.errors)
    await hold(loop, record)
    record.figures["band"] = loop.outputs["band"]
    record.figures["trim"] = loop.outputs["trim"]

    # free-running error over the held windows, tracking gear included
    hold_pct = 100 * figures.frequency_hold(loop.errors[locked_from:])
    record.figures["frequency_hold_pct"] = hold_pct
    record.check(hold_pct <= FREQUENCY_HOLD_PCT,
                 f"free-running error {hold_pct:.3f} % in lock, more than {FREQUENCY_HOLD_PCT} %")


@case
async def cold_start_400(dut, record):
    await start_and_hold(dut, record, 400e6)


@case
async def cold_start_450(dut, record):
    await start_and_hold(dut, record, 450e6)


@case
async def cold_start_500(dut, record):
    await start_and_hold(dut, record, 500e6)


# CALIBRATION THAT CAN'T SUCCEED
@case
async def calibration_failure(dut, record):
    # Every band keeps its centre but its trim spans only 0.5 %, and the target sits halfway (in ratio) between
    # the two bands nearest 4 GHz, so the fine search ends at a trim end in whichever band it tries.
    centre = np.array([[PARAMS.frequency(band, 256)] for band in PARAMS.bands])
    table = centre * np.array([[1 - 0.0025, 1 + 0.0025]])
    params = PARAMS.replace(trims=(0.0, 511.0), frequency_hz=table)
    band = nearest_band(params, 4.0e9)
    target = math.sqrt(params.frequency(band, 256) * params.frequency(band + 1, 256))
    record.figures["reference_mhz"] = target / 8 / 1e6

    loop = ClosedLoop(dut, params, target / 8, watch=STATUS)
    await loop.reset()
    cycles = await until_state(loop, STATES.index("fail"), cycles_for(loop, 2 * COLD_START_US))
    record.figures["fail_cycles"] = cycles
    fine = [band for band, value in zip(loop.trace["band"], loop.trace["reg_rdata"]) if value >> 5 == STATES.index("fine")]
    record.figures["fine_search_bands"] = [band for index, band in enumerate(fine) if index == 0 or fine[index - 1] != band]
    record.check(cycles is not None, f"the sequencer did not stop in its failure state (state {STATES[state(loop)]})")

    # the sequencer must stay stopped, flagged and unlocked
    start = len(loop.trace["lock"])
    await loop.run(1000)
    status = loop.trace["reg_rdata"][start:]
    record.check(all(value & CALIBRATION_FAIL for value in status), "calibration failure flag not held")
    record.check(all(value >> 5 == STATES.index("fail") for value in status), "the sequencer left its failure state")
    record.check(not any(loop.trace["lock"][loop.release_cycle:]), "lock rose although calibration failed")
    record.check(not any(loop.trace["inj_en"][start:]), "injection on after a calibration failure")
    record.figures["band"] = loop.outputs["band"]
    record.figures["trim"] = loop.outputs["trim"]


# TARGET JUST UNDER A BAND EDGE
@case
async def band_edge(dut, record):
    band = nearest_band(PARAMS, 4.0e9)
    target = PARAMS.frequency(band, 256) * (1 - 0.001)
    record.figures["reference_mhz"] = target / 8 / 1e6
    loop, lock_us = await cold_start(dut, record, target / 8)
    if lock_us is None:
        return
    await lock_figures(loop, record)
    record.check(lock_us <= COLD_START_US, f"lock after {lock_us:.3f} us, more than {COLD_START_US} us")

    chosen, trim = loop.outputs["band"], loop.outputs["trim"]
    slower = PARAMS.frequency(chosen, trim) / PARAMS.frequency(chosen, 0) - 1
    faster = PARAMS.frequency(chosen, 511) / PARAMS.frequency(chosen, trim) - 1
    record.figures.update(band=chosen, trim=trim, reach_down_pct=100 * slower, reach_up_pct=100 * faster)
    record.check(chosen == band, f"band {chosen} kept, where band {band} is 0.1 % above the target at mid-trim")
    record.check(min(slower, faster) >= REACH,
                 f"trim {trim} leaves {100 * slower:.2f} % down and {100 * faster:.2f} % up, under {100 * REACH} %")
    await hold(loop, record)


# HAND-OVER AT THE LARGEST ACCEPTED ERROR
@case
async def handover_largest_error(dut, record):
    # As injection starts, the reference moves so that the ring's free-running frequency is off by exactly the
    # largest error that the fine search may hand over, once fast and once slow.
    for sign, label in ((1, "_fast"), (-1, "_slow")):
        loop = ClosedLoop(dut, PARAMS, 500e6, seed=2, watch=STATUS)
        await loop.reset()
        started = await loop.run(cycles_for(loop, 2 * COLD_START_US), until=lambda loop: loop.outputs["inj_en"])
        if not record.check(loop.outputs["inj_en"], f"injection never started{label}"):
            continue
        ring_hz = 8 * loop.loop.reference_hz * (1 + loop.observation.frequency_error)
        loop.loop.reference_hz = ring_hz / (8 * (1 + sign * HANDOVER_ERROR))
        record.figures[f"handover_cycle{label}"] = started

        cycles = await until_lock(loop, 2 * COLD_START_US)
        lock_us = since_us(loop, loop.release_fs) if cycles is not None else None
        record.figures[f"lock_us{label}"] = lock_us
        if not record.check(lock_us is not None, f"no lock{label}"):
            continue
        record.check(lock_us <= COLD_START_US, f"lock{label} after {lock_us:.3f} us, more than {COLD_START_US} us")
        await lock_figures(loop, record, label)
        slipped = [value & MISALIGNED for value in loop.trace["reg_rdata"]]
        record.check(not any(slipped), f"the divider slipped after hand-over{label}")
        await hold(loop, record, label=label)


# DIVIDER MISALIGNMENT
async def misalignment(dut, record, offset):
    # A reference edge that returns one period plus offset eighths late finds the ring's phase unchanged but the
    # divider offset ring cycles away, and the gap is too short for the loss-of-reference detector.
    loop, lock_us = await cold_start(dut, record, 500e6)
    if lock_us is None:
        return
    band_before = loop.outputs["band"]
    await hold(loop, record, windows=2)

    await loop.gap((1 + offset / 8) / loop.loop.reference_hz)
    returned = loop.now
    start = len(loop.trace["lock"])
    await loop.cycle()
    record.figures["misaligned_state"] = int(loop.observation.div_state)
    record.check(loop.observation.div_state != ALIGNED_STATE, "the gap left the divider aligned")
    await loop.cycle()
    cycles = await until_lock(loop, RELOCK_US)
    lock = loop.trace["lock"][start:]
    relocked = len(loop.trace["lock"]) - 1
    record.figures["lock_drop_cycles"] = figures.first_high([not value for value in lock])
    record.figures["relock_cycles"] = None if cycles is None else cycles + 2
    record.figures["relock_us"] = since_us(loop, returned) if cycles is not None else None
    status = loop.trace["reg_rdata"][start:]

    record.check(any(value & MISALIGNED for value in status), "misalignment not flagged")
    record.check(0 in lock[:4], "lock did not drop within 4 cycles of the reference's return")
    record.check(any(loop.trace["div_rst"][start:]), "no div_rst pulse after the misalignment")
    record.check(not any(value & LOST for value in status), "a short gap was taken as a loss of reference")
    if not record.check(cycles is not None, f"no lock within {RELOCK_US} us of the reference's return"):
        return
    await lock_figures(loop, record)
    record.check(loop.outputs["band"] == band_before, "a new band search after a misalignment")

    # the flag clears on a written one
    await loop.write(STATUS, MISALIGNED)
    await loop.cycle()
    record.check(not loop.outputs["reg_rdata"] & MISALIGNED, "misalignment flag did not clear on a written one")

    # lock must hold from the moment it rose again, through the windows that spanned the gap
    await loop.run((HOLD_WINDOWS + 2) * WINDOW_PERIOD)
    record.figures["window_counts"] = window_counts(loop, start - WINDOW_PERIOD)
    dropped = loop.trace["lock"][relocked:].count(0)
    record.check(dropped == 0, f"lock fell again for {dropped} cycles after it rose")


def misalignment_case(offset):
    async def body(dut, record):
        await misalignment(dut, record, offset)
    body.__name__ = body.__qualname__ = f"misalignment_k{offset}"
    return case(body)


misalignment_k1 = misalignment_case(1)
misalignment_k2 = misalignment_case(2)
misalignment_k3 = misalignment_case(3)
misalignment_k4 = misalignment_case(4)
misalignment_k5 = misalignment_case(5)
misalignment_k6 = misalignment_case(6)
misalignment_k7 = misalignment_case(7)


# REFERENCE GAPS AND STOPS
async def stop_and_return(dut, record, reference_hz, duration_s, lost_expected, limit_us, change=None):
    loop, lock_us = await cold_start(dut, record, reference_hz)
    if lock_us is None:
        return None
    await hold(loop, record, windows=2)
    band_before, trim_before = loop.outputs["band"], loop.outputs["trim"]

    if change is not None:
        change(loop)
    await loop.gap(duration_s)
    returned = loop.now
    start = len(loop.trace["lock"])
    record.figures["band_trim_before"] = [band_before, trim_before]
    await loop.run(8, until=lambda loop: not locked(loop))
    record.figures["lock_drop_cycles"] = figures.first_high([not value for value in loop.trace["lock"][start:]])
    record.check(not locked(loop), "lock still high 8 cycles after the reference's return")
    cycles = await until_lock(loop, limit_us)
    status = loop.trace["reg_rdata"][start:]
    record.figures["relock_us"] = since_us(loop, returned) if cycles is not None else None
    record.figures["states_after_return"] = sorted({STATES[value >> 5] for value in status})
    seen = any(value & LOST for value in status)
    record.figures["loss_of_reference_flagged"] = seen
    if lost_expected:
        record.check(seen, "loss of reference not flagged")
    else:
        record.check(not seen, "loss of reference flagged for a gap shorter than four div8 cycles")
    held_codes(loop, record, start, band_before, trim_before)
    if not record.check(cycles is not None, f"no lock within {limit_us} us of the reference's return"):
        return None
    await lock_figures(loop, record)
    record.figures["band_trim_locked"] = [loop.outputs["band"], loop.outputs["trim"]]
    relocked = len(loop.trace["lock"]) - 1
    await hold(loop, record, windows=RELOCK_HOLD_WINDOWS)
    locked_after(loop, record, relocked)
    return loop, band_before, trim_before


def locked_after(loop, record, relocked):
    """Worst free-running error over the cycles with lock high from the relock on, held to the specification."""
    error_pct = 100 * figures.locked_error(loop.errors, loop.trace["lock"], relocked)
    record.figures["locked_error_after_relock_pct"] = error_pct
    record.check(error_pct <= FREQUENCY_HOLD_PCT,
                 f"free-running error {error_pct:.3f} % with lock high after the relock, more than "
                 f"{FREQUENCY_HOLD_PCT} %")


def held_codes(loop, record, start, band_before, trim_before):
    """Band and trim held from the flag's arrival through the realignment.

    Up to the flag the accumulator may still take the samples from before the stop, so the trim may differ from
    its value at the stop by the one code of tracking dither.
    """
    held = (STATES.index("recover"), STATES.index("align"))
    states = [value >> 5 for value in loop.trace["reg_rdata"][start:]]
    first = next((index for index, value in enumerate(states) if value in held), None)
    if not record.check(first is not None, "neither recovery nor realignment after the reference's return"):
        return
    last = first
    while last + 1 < len(states) and states[last + 1] in held:
        last += 1
    codes = sorted(set(zip(loop.trace["band"][start + first:start + last + 1],
                           loop.trace["trim"][start + first:start + last + 1])))
    record.figures["band_trim_held"] = codes
    record.check(len(codes) == 1, f"band or trim moved during recovery and realignment: {codes}")
    band, trim = codes[0]
    record.check(band == band_before and abs(trim - trim_before) <= 1,
                 f"band and trim {band}, {trim} after the return against {band_before}, {trim_before} at the stop")


@case
async def reference_gap_5ns(dut, record):
    # 5 ns is 2.5 reference periods at 500 MHz, so the reference returns half a period away: the divider is
    # off by four ring cycles while the ring's phase is unchanged.
    outcome = await stop_and_return(dut, record, 500e6, 5e-9, False, RELOCK_US)
    if outcome is not None:
        loop, band_before, _ = outcome
        record.check(loop.outputs["band"] == band_before, "a new band search after a 5 ns gap")


@case
async def reference_stop_50ns(dut, record):
    outcome = await stop_and_return(dut, record, 500e6, 50e-9, True, RELOCK_US)
    if outcome is not None:
        loop, band_before, _ = outcome
        record.check(loop.outputs["band"] == band_before, "a new band search after a 50 ns stop")
        record.check(loop.outputs["reg_rdata"] & LOST, "loss of reference not held in the status after lock")
        await loop.write(STATUS, LOST)
        await loop.cycle()
        record.check(not loop.outputs["reg_rdata"] & LOST, "loss-of-reference flag did not clear on a written one")


# The long stops run at 400 MHz, where one band of the typical tuning table covers the target both before
# and after a 1.5 % move.
@case
async def long_stop_ring_drift(dut, record):
    def drift(loop):
        loop.loop.params = tuning_copy(loop.loop.params, 1.015)
    await stop_and_return(dut, record, 400e6, 1e-6, True, RECOVERY_US, change=drift)


@case
async def long_stop_reference_change(dut, record):
    def change(loop):
        loop.loop.reference_hz *= 1 - 0.015
    await stop_and_return(dut, record, 400e6, 1e-6, True, RECOVERY_US, change=change)


# RESET IN EVERY SEQUENCER STATE
async def reset_here(loop, record, label):
    """Assert reset between clock edges and check the outputs before the next edge."""
    async def assert_reset(loop):
        loop.dut.rst_n.value = 0
        await ReadOnly()
        outputs = loop.read_outputs()
        wrong = {name: outputs[name] for name, value in RESET_OUTPUTS.items() if outputs[name] != value}
        record.check(not wrong, f"outputs after reset in {label}: {wrong}")
        record.check(outputs["reg_rdata"] == 0, f"status {outputs['reg_rdata']:#04x} after reset in {label}")
    await loop.cycle(midway=assert_reset)
    await loop.run(4)
    await loop.release()


@case
async def reset_every_state(dut, record):
    loop = ClosedLoop(dut, PARAMS, 500e6, watch=STATUS)
    await loop.reset()
    limit = cycles_for(loop, 2 * COLD_START_US)
    visited = []

    # states of a normal start, each entered afresh after the reset before
    for name in ("reset", "band", "fine", "inject", "align", "track"):
        cycles = await until_state(loop, STATES.index(name), limit)
        if not record.check(cycles is not None, f"state {name} not reached"):
            return
        await loop.run(2)
        await reset_here(loop, record, name)
        visited.append(name)

    # recovery after a loss of reference
    cycles = await until_lock(loop, 2 * COLD_START_US)
    if not record.check(cycles is not None, "no lock before the stop"):
        return
    await loop.gap(50e-9)
    if record.check(await until_state(loop, STATES.index("recover"), 100) is not None, "state recover not reached"):
        await reset_here(loop, record, "recover")
        visited.append("recover")

    # calibration failure, with a tuning table that the search can't use
    loop.loop.params = tuning_copy(PARAMS, 0.5)
    if record.check(await until_state(loop, STATES.index("fail"), limit) is not None, "state fail not reached"):
        await reset_here(loop, record, "fail")
        visited.append("fail")
    loop.loop.params = PARAMS

    # a clean start after the last reset
    cycles = await until_lock(loop, 2 * COLD_START_US)
    lock_us = since_us(loop, loop.release_fs) if cycles is not None else None
    record.figures["states"] = visited
    record.figures["lock_us_after"] = lock_us
    record.check(lock_us is not None and lock_us <= COLD_START_US,
                 f"lock {'never' if lock_us is None else f'{lock_us:.3f} us'} after the last reset")


# REGISTERS
@case
async def registers(dut, record):
    loop, lock_us = await cold_start(dut, record, 500e6)
    if lock_us is None:
        return
    await hold(loop, record, windows=2)

    async def expect(address, wanted, label):
        value = await loop.read(address)
        record.check(value == wanted, f"{label} reads {value:#04x}, expected {wanted:#04x}")
        return value

    # reset values and live codes
    await expect(CONTROL, 0x31, "control (enabled, full strength)")
    await expect(SAMPLE_DELAY, 0x08, "sample delay (mid-code)")
    await expect(GAINS, 0x95, "gains (acquisition 5, tracking 9)")
    await expect(THRESHOLD, 0x02, "monitor threshold")
    await expect(BAND, loop.outputs["band"], "band")
    trim = loop.outputs["trim"]
    low = await loop.read(TRIM_LOW)
    high = await loop.read(TRIM_HIGH)
    record.check(abs((high << 8 | low) - trim) <= 1, f"trim registers read {high << 8 | low}, output {trim}")
    await expect(COUNT_LOW, 0x00, "count of a locked window, low byte")
    await expect(COUNT_HIGH, 0x02, "count of a locked window, high byte and flag")
    status = await loop.read(STATUS)
    record.check(status & LOCKED and status >> 5 == STATES.index("track"), f"status {status:#04x} in lock")

    # writes that act on the outputs
    await loop.write(SAMPLE_DELAY, 0x0A)
    await expect(SAMPLE_DELAY, 0x0A, "sample delay after a write")
    record.check(loop.outputs["sample_delay"] == 0x0A, f"sample_delay output {loop.outputs['sample_delay']}")
    await loop.write(THRESHOLD, 0x5C)
    await expect(THRESHOLD, 0x5C, "threshold after a write")
    await loop.write(GAINS, 0x84)
    await expect(GAINS, 0x84, "gains after a write")
    await loop.write(CONTROL, 0x39)
    await expect(CONTROL, 0x39, "control after a write")
    record.check(loop.outputs["bypass"] == 1, "bypass low under the bypass override")
    await loop.write(0x0C, 0xFF)
    await expect(0x0C, 0x00, "an unused address")
    await expect(CONTROL, 0x39, "control after a write to an unused address")

    # band and trim overrides
    await loop.write(BAND, 20)
    await loop.write(TRIM_LOW, 0x34)
    await loop.write(TRIM_HIGH, 0x01)
    record.check(loop.outputs["band"] != 20 or loop.outputs["trim"] != 0x134, "override values acted before the override")
    await loop.write(CONTROL, 0x37)
    await loop.cycle()
    record.check(loop.outputs["band"] == 20, f"band output {loop.outputs['band']} under override 20")
    record.check(loop.outputs["trim"] == 0x134, f"trim output {loop.outputs['trim']} under override 0x134")
    await expect(BAND, 20, "band under override")

    # disabling holds the sequencer in reset with the bias off
    await loop.write(CONTROL, 0x30)
    await loop.run(4)
    record.check(loop.outputs["bias_en"] == 0, "bias on while disabled")
    record.check(loop.outputs["lock"] == 0 and loop.outputs["inj_en"] == 0, "lock or injection while disabled")
    record.check(state(loop) == STATES.index("reset"), f"state {STATES[state(loop)]} while disabled")

    # The model has a phase response only at the strength that the logic applies, so the strength field
    # is written while the injection is off.
    await loop.write(CONTROL, 0x20)
    await expect(CONTROL, 0x20, "control with another strength")
    record.check(loop.outputs["inj_strength"] == 2, f"inj_strength {loop.outputs['inj_strength']} after a write")

    # reset restores every register
    await loop.reset()
    await expect(CONTROL, 0x31, "control after reset")
    await expect(SAMPLE_DELAY, 0x08, "sample delay after reset")
    await expect(GAINS, 0x95, "gains after reset")
    await expect(THRESHOLD, 0x02, "threshold after reset")
    cycles = await until_lock(loop, 2 * COLD_START_US)
    record.check(cycles is not None, "no lock after the register writes and a reset")


# FREQUENCY MONITOR
@case
async def monitor_latency(dut, record):
    loop, lock_us = await cold_start(dut, record, 500e6)
    if lock_us is None:
        return
    await hold(loop, record, windows=2)
    await loop.watch_register(COUNT_HIGH)
    watched = len(loop.trace["reg_rdata"])

    # Right after a window closes, injection is held off in the model and the reference steps up 1 %, so the
    # ring runs free 1 % slow through the next whole window.
    await loop.run(2 * WINDOW_PERIOD, until=lambda loop: loop.trace["cnt_en"][-2:] == [1, 0])
    onset = len(loop.trace["cnt_en"])
    loop.forced["inj_en"] = 0
    loop.loop.reference_hz *= 1 + MONITOR_ERROR
    await loop.run(4 * WINDOW_PERIOD)

    flags = [0] * watched + [value & FREQUENCY_FLAG for value in loop.trace["reg_rdata"][watched:]]
    latency = figures.monitor_latency(loop.trace["cnt_en"], flags, onset)
    record.figures["latency_windows"] = None if latency is None else latency[0]
    record.figures["readout_cycles"] = None if latency is None else latency[1]
    record.figures["window_lengths_after_onset"] = figures.run_lengths(loop.trace["cnt_en"][onset:])
    record.figures["window_counts_after_onset"] = window_counts(loop, onset)
    record.check(latency is not None, "a 1 % frequency error was never flagged")
    if latency is not None:
        record.check(latency[0] <= 1, f"flagged after {latency[0]} windows, more than 1")
    record.check(not any(flags[watched:onset]), "frequency flag raised in lock before the error")


@case
async def monitor_locked(dut, record):
    loop, lock_us = await cold_start(dut, record, 500e6)
    if lock_us is None:
        return
    await hold(loop, record, windows=2)
    await loop.watch_register(COUNT_HIGH)

    start = len(loop.trace["lock"])
    whole = 0
    while whole < LOCKED_WINDOWS:
        await loop.run(WINDOW_PERIOD * (LOCKED_WINDOWS - whole) + 1)
        whole = len([w for w in figures.windows(loop.trace["cnt_en"]) if w[0] >= start])
    flags = [value & FREQUENCY_FLAG for value in loop.trace["reg_rdata"][start:]]
    lock = loop.trace["lock"][start:]
    record.figures["windows"] = whole
    record.figures["flags"] = figures.rising_edges(flags)
    record.figures["lock_drops"] = figures.rising_edges([not value for value in lock])
    record.check(record.figures["flags"] == 0, f"{record.figures['flags']} frequency flags in {whole} locked windows")
    record.check(record.figures["lock_drops"] == 0, f"lock dropped {record.figures['lock_drops']} times")


# REFERENCE STEP IN LOCK
def lock_ranges(params):
    """(advance, retard): each peak of the phase response at the logic's strength, over 8.

    The advance peak (negative errors, a late ring) holds a ring that runs slow, so it bounds a step of the
    reference up. The retard peak (positive errors) holds a fast ring and bounds a step down.
    """
    _, correction = params.response[Controls().inj_strength]
    return float(-correction.min()) / 8, float(correction.max()) / 8


def step_lock_range(params, step):
    advance, retard = lock_ranges(params)
    return advance if step > 0 else retard


async def reference_step(dut, record, step, reference_hz, limit_us):
    # Injection stays on, so the ring is pulled part of the way and the windows count what the output does.
    loop, lock_us = await cold_start(dut, record, reference_hz)
    if lock_us is None:
        return
    await hold(loop, record, windows=2)
    band_before = loop.outputs["band"]
    await loop.watch_register(COUNT_HIGH)

    # the step lands right after a window closes
    await loop.run(2 * WINDOW_PERIOD, until=lambda loop: loop.trace["cnt_en"][-2:] == [1, 0])
    onset = len(loop.trace["lock"])
    stepped = loop.now
    loop.loop.reference_hz *= 1 + step

    def relocked(loop):
        return 0 in loop.trace["lock"][onset:] and locked(loop)
    cycles = await loop.run(cycles_for(loop, limit_us), until=relocked)
    relock_us = since_us(loop, stepped) if relocked(loop) else None
    relock_at = len(loop.trace["lock"]) - 1 if relock_us is not None else None
    if relock_us is not None:
        await loop.run(RELOCK_HOLD_WINDOWS * WINDOW_PERIOD)

    lock = loop.trace["lock"]
    flags = [value & FREQUENCY_FLAG for value in loop.trace["reg_rdata"]]
    reads = figures.window_reads(loop.trace["cnt_en"], loop.counts, watching=loop.trace["inj_en"])
    after = [(cycle, count) for cycle, count in reads if cycle >= onset]
    searched = 0 in loop.trace["inj_en"][onset:]
    left, fall = figures.lock_fall(loop.errors, lock, onset, FREQUENCY_HOLD_PCT / 100)
    flag = figures.first_high(flags, onset)
    advance, retard = lock_ranges(PARAMS)
    record.figures.update(
        step_pct=100 * step,
        reference_mhz=reference_hz / 1e6,
        lock_range_pct=100 * min(advance, retard),
        lock_range_advance_pct=100 * advance,
        lock_range_retard_pct=100 * retard,
        ring_left_cycles=None if left is None else left - onset,
        lock_fall_cycles=fall,
        flag_cycles=None if flag is None else flag - onset,
        window_counts=[count for _, count in after[:12]],
        window_cycles=[cycle - onset for cycle, _ in after[:12]],
        relock_cycles=cycles if relock_us is not None else None,
        relock_us=relock_us,
        free_running_error_at_relock_pct=None if relock_at is None else 100 * loop.errors[relock_at],
        lock_drops_after_relock=None if relock_at is None else figures.rising_edges(
            [not value for value in lock[relock_at:]]),
        band_search=searched,
        band_before_after=[band_before, loop.outputs["band"]],
        trim_after=loop.outputs["trim"])
    record.figures["locked_error_after_relock_pct"] = None
    if relock_at is not None:
        locked_after(loop, record, relock_at)

    # what the architecture requires of a step in lock
    if abs(step) > step_lock_range(PARAMS, step):
        record.check(fall is not None, f"lock never dropped after a {100 * step:+.1f} % step")
    record.check(not figures.lock_fell_late(left, fall, LOCK_FALL_CYCLES),
                 f"lock fell {'never' if fall is None else f'{fall} cycles'} after the ring left "
                 f"{FREQUENCY_HOLD_PCT} %, more than {LOCK_FALL_CYCLES}")
    wrong = figures.flag_mismatches(after, flags, THRESHOLD_DEFAULT)
    record.check(not wrong, f"frequency flag against the count (cycle, count, flag): {wrong[:4]}")
    false = figures.false_locks(reads, lock, onset)
    record.check(not false, f"lock high in {len(false)} cycles without two windows of 512, first {false[:1]}")
    record.check(not searched, "a new band search while the trim could still reach the target")
    record.check(relock_us is not None, f"no lock within {limit_us} us of the step")


def step_case(step_pct, reference_mhz):
    async def body(dut, record):
        await reference_step(dut, record, step_pct / 100, reference_mhz * 1e6, STEP_RELOCK_US)
    size = f"{abs(step_pct):g}".replace(".", "p")
    body.__name__ = body.__qualname__ = (f"reference_step_{'up' if step_pct > 0 else 'down'}_{size}pct_"
                                         f"{reference_mhz}mhz")
    return case(body)


# The steps under 0.5 % stay inside the window, so that only the run of one sign can drop lock. Without noise
# the model keeps a 0.2 % step inside the 7.5 ps windows at both frequencies, but the starving bias's frequency
# noise carries the sampled error past the window's edge, and 0.2 % tripped it within 520 cycles in most seeds
# of the model's tracked loop. Each of these steps tripped it in at most 2 of 18 seeds and leaves the ring
# beyond 0.1 %. At 400 MHz the band between the two is narrow, and the down step is the larger one to clear
# 0.1 % from the tracking point of about -0.01 %.
reference_step_up_0p5pct_400mhz = step_case(0.5, 400)
reference_step_down_0p5pct_400mhz = step_case(-0.5, 400)
reference_step_up_0p12pct_400mhz = step_case(0.12, 400)
reference_step_down_0p13pct_400mhz = step_case(-0.13, 400)
reference_step_up_1pct_400mhz = step_case(1, 400)
reference_step_down_1pct_400mhz = step_case(-1, 400)
reference_step_up_1p5pct_400mhz = step_case(1.5, 400)
reference_step_down_1p5pct_400mhz = step_case(-1.5, 400)
reference_step_up_0p5pct_500mhz = step_case(0.5, 500)
reference_step_down_0p5pct_500mhz = step_case(-0.5, 500)
reference_step_up_0p16pct_500mhz = step_case(0.16, 500)
reference_step_down_0p16pct_500mhz = step_case(-0.16, 500)
reference_step_up_1pct_500mhz = step_case(1, 500)
reference_step_down_1pct_500mhz = step_case(-1, 500)
reference_step_up_1p5pct_500mhz = step_case(1.5, 500)
reference_step_down_1p5pct_500mhz = step_case(-1.5, 500)


# SLOW DRIFT OF THE RING
# The ring slows as the die heats. The architecture keeps 2.3 % of trim reach for the whole -40 to 105 C move,
# and we run that move in 1 ms, far faster than a die heats, so the ramp is 2.3 % a millisecond. 30000 cycles at
# 500 MHz then move the ring 0.14 %, about six trim codes.
RAMP_PER_S = -0.023 / 1e-3
RAMP_CYCLES = 30000
RAMP_STEP_CYCLES = 64                 # the tuning table is rescaled in steps of 0.013 code


@case
async def ring_thermal_ramp(dut, record):
    loop, lock_us = await cold_start(dut, record, 500e6)
    if lock_us is None:
        return
    await hold(loop, record, windows=2)
    start = len(loop.trace["lock"])
    trim_before = loop.outputs["trim"]
    scale = 1.0
    for _ in range(RAMP_CYCLES // RAMP_STEP_CYCLES):
        scale *= 1 + RAMP_PER_S * RAMP_STEP_CYCLES / loop.loop.reference_hz
        loop.loop.params = tuning_copy(PARAMS, scale)
        await loop.run(RAMP_STEP_CYCLES)

    lock = loop.trace["lock"][start:]
    hold_pct = 100 * figures.frequency_hold(loop.errors[start:])
    record.figures.update(
        ramp_pct_per_ms=100 * RAMP_PER_S * 1e-3,
        ring_move_pct=100 * (scale - 1),
        trim_before_after=[trim_before, loop.outputs["trim"]],
        lock_drops=figures.rising_edges([not value for value in lock]),
        frequency_hold_pct=hold_pct)
    record.check(0 not in lock, f"lock low in {lock.count(0)} cycles of the ramp")
    record.check(hold_pct <= FREQUENCY_HOLD_PCT,
                 f"free-running error {hold_pct:.3f} % over the ramp, more than {FREQUENCY_HOLD_PCT} %")
