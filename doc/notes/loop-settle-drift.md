# Loop bench: a steady drift after the pull-in never met the settle rule

## Symptom
With the half-period injector and the sample clock on its own tap, the loop bench at ss (commit acecaf6, schematic, 500 MHz) pulled in with a ratio of about 0.6 a cycle until cycle 13, and then kept moving by about 30 fs every cycle:

| Cycle | 13 | 14 | 15 | 16 | 17 | 18 | 19 | 20 | 21 | 22 | 23 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| move (fs) | 69.1 | 55.4 | 64.9 | 29.5 | 30.5 | 30.7 | 30.6 | 30.3 | 29.4 | 28.8 | 28.2 |

The movement still to come, last move times r / (1 - r) with r the median ratio of the last four move sizes, never fell under 0.1 ps, because r stays near 1. The run would have gone on to the cap of 36 cycles and printed `locked = 0`, although every cycle counted 8 and the phase moved 0.03 ps a cycle. tt on the same commit settled at cycle 12 with 0.086 ps to come, before its own drift took over.

## Cause
The drift is not part of the injection's pull-in. The tracking accumulator moves the trim every cycle, and each step reaches the ring through the bias filter's 3 MHz pole, so the free-running frequency, and with it the phase at injection, creeps at a steady rate. A constant move has r = 1, which the rule reads as endless.

## Fix
Four moves that agree within 5 fs, each under 0.1 ps, count as a steady drift, and the pull-in as ended (`measure.steady_drift`, with the ss trace above as a test). ngspice's control applies the same clause. A synthetic deck with a ring 1.5e-5 slow against 8 fref (30 fs a cycle and no pull-in) settled at cycle 4 in both the control and `loop.settle_point`. A steady move of 0.1 ps or more, or moves that alternate, still never count.
