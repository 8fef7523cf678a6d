import math

WINDOW_CYCLES = 64
LOCKED_COUNT = 512
TAKEN = 3                   # from a window's last enabled cycle to the cycle whose outputs show its count


def first_high(values, start=0):
    """Index of the first true value at or after start, or None."""
    for index in range(start, len(values)):
        if values[index]:
            return index
    return None


def rising_edges(values):
    """Number of low-to-high changes; a sequence that starts high counts one."""
    count = 0
    previous = 0
    for value in values:
        if value and not previous:
            count += 1
        previous = value
    return count


def run_lengths(values):
    """Lengths of the runs of true values, a run still open at the end included."""
    lengths = []
    count = 0
    for value in list(values) + [0]:
        if value:
            count += 1
        elif count:
            lengths.append(count)
            count = 0
    return lengths


def windows(enables, length=WINDOW_CYCLES):
    """(first, last) cycle of every run of cnt_en that lasts exactly length cycles.

    cnt_en set after rising edge n is taken on falling edge n, so a run from n to n+63 opens the counter for the
    64 periods from falling edge n to falling edge n+64, and its count can be read from rising edge n+65 on.
    """
    found = []
    start = None
    # a run still open at the end of the record is not known to be whole
    for index, value in enumerate(enables):
        if value and start is None:
            start = index
        elif not value and start is not None:
            if index - start == length:
                found.append((start, index - 1))
            start = None
    return found


def monitor_latency(enables, flags, onset):
    """Whole windows read from the first window that opens at or after onset until the flag is seen.

    Returns (windows, readout cycles): 1 window means the first errored window's own count raised the flag, and
    the readout is the cycles from that window's close (falling edge n+64) to the rising edge where the flag
    reads high. Returns None when the flag never rises after onset.
    """
    flagged = first_high(flags, onset)
    if flagged is None:
        return None
    whole = [window for window in windows(enables) if window[0] >= onset]
    closed = [window for window in whole if window[1] + 1 < flagged]
    if not closed:
        return 0, None
    return len(closed), flagged - (closed[-1][1] + 1)


def window_reads(enables, counts, watching=None):
    """(cycle, count) for every whole window, where cycle is the first whose outputs show the window taken.

    counts[n] is the counter value that the logic sees at rising edge n+1. With watching given, only the windows
    during which it stayed high up to that cycle are kept, so that search windows are left out.
    """
    reads = []
    for first, last in windows(enables):
        taken = last + TAKEN
        if taken >= len(enables) or last + 1 >= len(counts):
            continue
        if watching is not None and not all(watching[first:taken + 1]):
            continue
        reads.append((taken, counts[last + 1]))
    return reads


def flag_mismatches(reads, flags, threshold):
    """Windows whose frequency flag disagrees with their count: (cycle, count, flag) for each.

    The flag must be high exactly when the count differs from 512 by more than the threshold.
    """
    wrong = []
    for cycle, count in reads:
        expected = abs(count - LOCKED_COUNT) > threshold
        if bool(flags[cycle]) != expected:
            wrong.append((cycle, count, int(bool(flags[cycle]))))
    return wrong


def false_locks(reads, lock, start=0):
    """Cycles from start on where lock is high although one of the two latest windows taken before that cycle
    counted other than 512, or fewer than two windows had been taken."""
    wrong = []
    for cycle in range(start, len(lock)):
        if not lock[cycle]:
            continue
        before = [count for taken, count in reads if taken < cycle][-2:]
        if len(before) < 2 or any(count != LOCKED_COUNT for count in before):
            wrong.append(cycle)
    return wrong


def frequency_hold(errors):
    """Largest free-running error against 8 fref over the cycles given, as a fraction."""
    errors = list(errors)
    if not errors:
        raise ValueError("no cycles")
    if any(not math.isfinite(error) for error in errors):
        raise ValueError("the ring was not running in every cycle")
    return max(abs(error) for error in errors)


def worst(values):
    """Largest value; None (never reached) is worse than any number."""
    values = list(values)
    if not values:
        raise ValueError("no values")
    return max(float("inf") if value is None else value for value in values)


def lock_fall(errors, lock, start, limit):
    """(left, fall) after a step at cycle start: left is the first cycle whose free-running error passes limit
    (None if it never does), and fall counts the cycles from there to the first cycle with lock low at or after
    start (None if lock never fell; negative if it fell before the ring left)."""
    errors, lock = list(errors), list(lock)
    if not errors or len(errors) != len(lock) or not 0 <= start < len(errors):
        raise ValueError(f"{len(errors)} errors, {len(lock)} lock values and start {start} do not match")
    if any(not math.isfinite(error) for error in errors[start:]):
        raise ValueError("the ring was not running in every cycle after the step")
    left = next((index for index in range(start, len(errors)) if abs(errors[index]) > limit), None)
    if left is None:
        return None, None
    fell = first_high([not value for value in lock], start)
    return left, None if fell is None else fell - left


def lock_fell_late(left, fall, bound):
    """True where the ring left the hold and lock fell more than bound cycles later, or never."""
    if left is None:
        return False
    return fall is None or fall > bound


def locked_error(errors, lock, start):
    """Largest free-running error, as a fraction, over the cycles from start on with lock high."""
    errors, lock = list(errors), list(lock)
    if len(errors) != len(lock) or not 0 <= start < len(errors):
        raise ValueError(f"{len(errors)} errors, {len(lock)} lock values and start {start} do not match")
    held = [error for error, value in zip(errors[start:], lock[start:]) if value]
    if not held:
        raise ValueError(f"lock is never high from cycle {start} on")
    return frequency_hold(held)
