#!/usr/bin/env python3
"""Cycle-by-cycle figures of a behavioural loop run, read from its ngspice raw file."""
import argparse
import sys

import numpy as np


def read_raw(path):
    with open(path, "rb") as handle:
        data = handle.read()
    marker = data.index(b"Binary:\n") + len(b"Binary:\n")
    header = data[:marker].decode("latin-1").splitlines()
    count = int(next(line for line in header if line.startswith("No. Variables:")).split(":")[1])
    points = int(next(line for line in header if line.startswith("No. Points:")).split(":")[1])
    start = header.index("Variables:") + 1
    names = [header[start + k].split()[1] for k in range(count)]
    values = np.frombuffer(data[marker:marker + 8 * count * points], dtype=np.float64)
    values = values.reshape(points, count)
    return {name: values[:, k] for k, name in enumerate(names)}


def crossings(time, signal, level, rising=True):
    above = signal >= level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def at(time, signal, instants):
    return np.interp(instants, time, signal)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("raw")
    parser.add_argument("--vdd", type=float, default=0.7)
    parser.add_argument("--expect-fast", type=int, default=1, help="sign of the preset error, 1 = ring fast")
    parser.add_argument("--lock-cycles", type=int, default=4)
    parser.add_argument("--table", type=int, default=24, help="cycles printed in full")
    args = parser.parse_args()

    wave = read_raw(args.raw)
    time = wave["time"]
    half = args.vdd / 2

    # EDGES PER REFERENCE CYCLE
    ref_rise = crossings(time, wave["v(ref)"], half)
    ring_rise = crossings(time, wave["v(ph0)"], half)
    cycles = len(ref_rise) - 1
    count = np.array([np.count_nonzero((ring_rise >= ref_rise[k]) & (ring_rise < ref_rise[k + 1])) for k in range(cycles)])

    # injection-instant phase: the ph0 edge nearest the reference edge plus the settled offset
    first = np.searchsorted(ring_rise, ref_rise[:cycles])
    offset = np.median(ring_rise[first[-4:]] - ref_rise[cycles - 4:cycles])
    nearest = np.abs(ring_rise[None, :] - (ref_rise[:cycles, None] + offset)).argmin(axis=1)
    instant = ring_rise[nearest] - ref_rise[:cycles]
    moved = np.abs(np.diff(instant, prepend=np.nan))

    # the sample of each cycle is read just before the next rising edge
    sample = at(time, wave["v(bb_sample)"], ref_rise[1:cycles + 1] - 20e-12) > half
    trim = np.rint(at(time, wave["v(trim_code)"], ref_rise[1:cycles + 1] - 20e-12)).astype(int)
    period = np.diff(ref_rise[:cycles + 1])

    # LOCK
    window = args.lock_cycles
    steady = (count == 8) & (moved < 1e-12)
    locked_at = None
    for k in range(window, cycles):
        if steady[k - window + 1:k + 1].all():
            locked_at = k
            break
    settled = instant[locked_at] if locked_at is not None else np.nan

    print(f"reference cycles {cycles}, ring edges {len(ring_rise)}")
    print("cycle  ring_edges  instant_ps  moved_ps  bb_sample  trim")
    for k in range(min(cycles, args.table)):
        print(f"{k:5d}  {count[k]:10d}  {instant[k] * 1e12:10.2f}  {moved[k] * 1e12:8.2f}  {int(sample[k]):9d}  {trim[k]:4d}")

    if locked_at is None:
        print("locked: never")
        sys.exit(1)
    ring_period = period[locked_at] / 8
    print(f"ring early by {(settled - instant[0]) / ring_period:+.3f} UI at the first injection, against the settled instant")
    print(f"locked at cycle {locked_at}: {window} cycles of exactly 8 ring edges with the instant moving < 1 ps")

    # sign of the preset error, read before accumulation starts
    enable_cycle = next((k for k in range(1, cycles) if trim[k] != trim[0]), cycles)
    lock_samples = sample[locked_at:enable_cycle]
    print(f"bb_sample from lock to the first trim step (cycles {locked_at} to {enable_cycle - 1}): "
          f"{''.join(str(int(s)) for s in lock_samples)}")
    sign_ok = len(lock_samples) > 0 and bool(np.all(lock_samples == bool(args.expect_fast)))
    print(f"bb_sample has the sign of the preset error: {'yes' if sign_ok else 'no'}")

    # TRIM WALK
    changes = np.nonzero(np.diff(trim))[0] + 1
    print(f"trim from {trim[0]} to {trim[-1]}, range {trim.min()} to {trim.max()}")
    if len(changes):
        print("trim steps (cycle: code): " + ", ".join(f"{k}: {trim[k]}" for k in changes[:60]))
    reversal = next((k for k in range(enable_cycle + 1, cycles) if sample[k] != sample[k - 1]), None)
    if reversal is not None:
        tail = trim[reversal:]
        print(f"first reversal of bb_sample at cycle {reversal}, trim {trim[reversal]}; "
              f"after it the trim spans {tail.min()} to {tail.max()} and the samples are "
              f"{np.mean(sample[reversal:]) * 100:.0f} % fast")
    lost = np.nonzero(~steady[locked_at:])[0]
    print(f"cycles after lock that broke the lock test: {len(lost)}"
          + (f" (first at {locked_at + lost[0]})" if len(lost) else ""))
    if "v(tracking)" in wave:
        gear = at(time, wave["v(tracking)"], ref_rise[1:cycles + 1] - 20e-12) > half
        switched = np.nonzero(gear)[0]
        print("tracking gear " + (f"from cycle {switched[0]}" if len(switched) else "never reached"))
        ends = at(time, wave["v(at_end)"], ref_rise[1:cycles + 1] - 20e-12) > half
        print(f"cycles with at_end set: {np.count_nonzero(ends)}")
    if "v(count_code)" in wave:
        print(f"monitor count at the end: {int(round(wave['v(count_code)'][-1]))}")
    print(f"loop.locked = {int(sign_ok)}")


if __name__ == "__main__":
    main()
