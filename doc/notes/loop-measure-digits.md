# Loop bench: edge times kept too few digits for the settle rule

## Symptom
In the loop bench at tt, 500 MHz, schematic, commit 3f59930, every injection-instant lag came out as
a whole number of 10 fs (42.24, 42.35, 42.41 ps). From cycle 16 the moves read 0.06, 0.05, 0.04 and
0.04 ps, only four to six steps of 10 fs, so the ratio of successive moves could not be read to better
than about 25 %. The run was stopped at cycle 19 of its 44-cycle cap, after about 50 minutes.

## Cause
A `meas` in the control block stores its result with seven significant digits
(`refedge = 2.866186e-08` in that run's loop.log). The control took the lag as the difference of two
absolute edge times, each about 30 ns, so it was quantised to 10 fs. The ratio rule needs moves of
about 0.02 ps near the end of the pull-in, only two steps of that size.

## Fix
The lag is now measured as one interval (`meas ... trig v(ref) ... targ v(ph0)`), which keeps seven
digits of a 40 ps value. The control echoes it as whole femtoseconds and a fraction, because `echo`
prints only six digits, and the bench rebuilds the lag from both parts. The change was checked on a
small deck with PWL edges, where ngspice's control and `loop.settle_point` found the same settle
cycle. The loop run at tt on commit 268a64c is the first on the whole IP with it. It read the same moves within
the 10 fs steps (0.1044, 0.1129 and 0.0557 ps at cycles 14 to 16), so the uneven moves there
come from the loop and not from the measure.
