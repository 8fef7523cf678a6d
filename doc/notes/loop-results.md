# Loop bench: runs with the settle rule on the movement still to come

The loop bench closes the whole IP on transistors with the tracking accumulator in co-simulation. It
starts from preset codes about 0.2 % fast and a phase error of about 0.2 UI, at the injection strength
(3) and the sample delay code (8) that the logic applies after reset. The closed loop runs until the
movement still to come of the injection-instant phase is under 0.1 ps, and the figures are taken over
the 4 reference cycles that follow (note on settling). The reference runs at 500 MHz unless
`REFERENCE` is given to make (`make loop REFERENCE=400e6 CORNER=tt`), and the ring's target is 8
times the reference.

Every figure below is from the schematic, on the circuits of this branch.

## Runs

| Bench | Corner | Reference | Commit | Cap | Outcome |
|---|---|---|---|---|---|
| loop | tt | 500 MHz | 3f59930 | 44 | stopped at cycle 19, after about 50 minutes, because the lags were quantised to 10 fs (note on measure digits) |
| loop | tt | 500 MHz | 268a64c | 44 | stopped at cycle 22 before it settled, after 54 minutes, for lack of time |

Neither run reached its figures, so locked, delta, the sampler margin, power and the monitor count
were not measured on these circuits with the new rule. The bench was not run at ss or ff, and not
at 400 MHz. The cap is now 36 cycles (commit 39b1f28).

## Typical corner, 500 MHz

The preset search chose band 8. The phase-response bench inside the loop bench (run 268a64c) logged a
stable point at +0.178 UI, a steady pulse of 114.3 ps (0.457 T), a largest shift of 0.058 UI over its
8-point sweep and shifts of -0.0142 and +0.0140 UI at +0.138 and +0.218 UI, a slope of 0.35 between
those two points. The bench's own printed Pmax and beta come at the end of the run and were not
reached.

The settling trace of run 268a64c, injection-instant lag against the reference edge:

| Cycle | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| lag (ps) | 15.386 | 23.553 | 29.624 | 33.888 | 36.733 | 38.638 | 39.922 | 40.710 | 41.241 | 41.582 |
| move (ps) | 9.391 | 8.168 | 6.070 | 4.265 | 2.844 | 1.906 | 1.284 | 0.788 | 0.531 | 0.341 |
| still to come (ps) | | | | 12.34 | 6.72 | 3.87 | 2.61 | 1.60 | 1.10 | 0.61 |

| Cycle | 11 | 12 | 13 | 14 | 15 | 16 | 17 | 18 | 19 | 20 | 21 | 22 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| lag (ps) | 41.817 | 41.998 | 42.138 | 42.242 | 42.355 | 42.411 | 42.459 | 42.503 | 42.542 | 42.580 | 42.615 | 42.648 |
| move (ps) | 0.235 | 0.181 | 0.140 | 0.104 | 0.113 | 0.056 | 0.048 | 0.043 | 0.040 | 0.037 | 0.035 | 0.034 |
| still to come (ps) | 0.49 | 0.40 | 0.39 | 0.35 | 0.38 | 0.16 | 0.32 | 0.29 | 0.34 | 0.42 | 0.49 | 0.58 |

The moves shrink by about 0.7 a cycle down to 0.3 ps, then by about 0.9, and from cycle 19 by only
0.93 to 0.95. The in-loop slope falls from about 0.3 far from the lock point to about 0.05 near it,
which is the flat stretch of the phase response near the stable point. At that rate the rule will not
hold within the 36-cycle cap, so on these circuits the bench will print `locked = 0` at tt until the
injector's slope near the lock point is raised. Under the old rule (4 moves under 1 ps) the same run
would have stopped at cycle 11, and the phase moved another 0.83 ps by cycle 22.
