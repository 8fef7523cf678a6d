# Loop bench: lock was judged while the phase still pulled in

## Symptom
The loop bench stopped the closed loop once the injection-instant phase had moved less than 1 ps in
each of 4 successive cycles, and took delta, dj and the lock verdict over those 4 cycles. A geometric
pull-in passes that rule long before it ends. With moves of 0.87, 0.63, 0.45 and 0.33 ps about 1 ps
is still to come, and the measured cycles drift in one direction.

## Cause
The rule looks at the size of each move and not at how fast the moves shrink. Near the lock point
the injection's slope is small, so each cycle leaves most of the previous move, and many moves under
1 ps follow.

The run that shows it is the loop bench at tt, 500 MHz, schematic, commit 3f59930 (stopped at cycle
19 for the reason in the note on measure digits). Its settling trace is:

| Cycle | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 | 17 | 18 | 19 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| lag (ps) | 39.92 | 40.71 | 41.24 | 41.58 | 41.81 | 42.00 | 42.14 | 42.24 | 42.35 | 42.41 | 42.46 | 42.50 | 42.54 |
| move (ps) | 1.28 | 0.79 | 0.53 | 0.34 | 0.23 | 0.19 | 0.14 | 0.10 | 0.11 | 0.06 | 0.05 | 0.04 | 0.04 |

The old rule would have stopped at cycle 11 and measured cycles 8 to 11, over which the phase moved
1.9 ps. After cycle 11 it moved another 0.73 ps by cycle 19 and was still moving 0.04 ps a cycle.

## Fix
- The closed loop now runs until the movement still to come is under 0.1 ps. That movement is the
  last move times r / (1 - r), with r the median ratio of successive move sizes over the last 4
  moves. An r of 1 or more, a missing move or a non-finite move never counts as settled
  (`measure.remaining_movement`, tests/test_measure.py). A steady drift never counts as settled (see the
  note on the settle drift).
- The cap is 36 reference cycles, so that a run that never settles (41 cycles at about 1.7
  CPU-minutes each, after 14 minutes of search and phase response) still ends inside the bench's
  90-minute limit.
- Once the rule holds, the run goes on for 5 more cycles. Delta, the sampler margin, the counts, the
  samples and power are taken over the 4 cycles that follow the settle cycle, and the monitor window
  is open over the first 4 of them.
- ngspice's control applies the same rule while it runs. The bench then reads the echoed trace and
  judges it again with `loop.settle_point`, and `locked` is 1 only when both find the same settle
  cycle, each of the 4 cycles counts exactly 8 ring cycles and every sample has the preset error's
  sign (`loop.lock_verdict`). The restarts of `make dj` use the same control and verdict.
