# Loop bench: a steady drift after the pull-in never met the settle rule

## Symptom
With the half-period injector and the sample clock on its own tap, the loop bench at ss (commit acecaf6, schematic, 500 MHz) pulled in with a ratio of about 0.6 a cycle until cycle 13, and then kept moving by about 30 fs every cycle:

| Cycle | 13 | 14 | 15 | 16 | 17 | 18 | 19 | 20 | 21 | 22 | 23 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| move (fs) | 69.1 | 55.4 | 64.9 | 29.5 | 30.5 | 30.7 | 30.6 | 30.3 | 29.4 | 28.8 | 28.2 |

The movement still to come, last move times r / (1 - r) with r the median ratio of the last four move sizes, never fell under 0.1 ps, because r stays near 1. The run would have gone on to the cap of 36 cycles and printed `locked = 0`, although every cycle counted 8 and the phase moved 0.03 ps a cycle. tt on the same commit settled at cycle 12 with 0.086 ps to come, before its own drift took over.

## Cause
The drift is not part of the injection's pull-in. The tracking accumulator started its fraction at zero, so the first fast sample after the preset load lowered the code by one LSB at once. That step reaches the ring through the starving filter, whose time constant is about 32 reference cycles, so the free-running frequency, and with it the phase at injection, creeps for tens of cycles after the pull-in has ended. A constant move has r = 1, which the rule reads as endless.

## First fix, withdrawn
Four moves that agree within 5 fs, each under 0.1 ps, counted as a steady drift and the pull-in as ended. That let the run stop while the code's step still had most of its effect to come: delta was then taken against the preset code while the ring already saw part of the step. By arithmetic on the filter's time constant, about 0.7 ps of phase movement was still to come at tt when the clause let the run stop.

## Fix
- The accumulator's fraction starts at one half on reset and on every load, so the code moves only after half an LSB of net samples, never on the first sample (rtl/README.md, Tracking accumulator).
- The settle rule has no steady-drift clause. Settled means that the movement still to come, the last move times r / (1 - r), is under 0.1 ps, in ngspice's control and in `loop.settle_point` alike (`measure.steady_drift` is gone, and the ss trace above is now a test that does not settle).

`make loop` at tt on f3b5d37 in a fresh clone (schematic, 500 MHz, the loop's own tracking gear of 2^-9 LSB a cycle) settled at cycle 10 with 0.079 ps to come and locked:

| Cycle | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| move (ps) | 4.610 | 2.551 | 1.328 | 0.755 | 0.337 | 0.210 | 0.095 | 0.028 | 0.008 | -0.010 | -0.020 | -0.048 |
| still to come (ps) | 10.33 | 4.33 | 1.65 | 0.94 | 0.37 | 0.28 | 0.079 | 0.023 | 0.003 | 0.004 | | |

No steady drift shows before the settle cycle. After it the phase turns back by 10 to 48 fs a cycle over cycles 13 to 15, while the monitor window is open and just after it closes; the code cannot have moved by then at 2^-9 LSB a cycle from a fraction of one half. That movement was not isolated, and it stays far under the 1 ps that the lock verdict allows over the measured cycles (0.048 ps). The same bench with the fraction at zero was not rerun on this commit, so the size of the withdrawn clause's error at tt rests on the ss trace above and on arithmetic.
