# Loop bench: results with the settle rule on the movement still to come

The loop bench closes the whole IP on transistors with the tracking accumulator in co-simulation. It
starts from preset codes about 0.2 % fast and a phase error of about 0.2 UI, at the injection strength
(3) and the sample delay code (8) that the logic applies after reset. The closed loop runs until the
movement still to come of the injection-instant phase is under 0.1 ps, with a cap of 44 reference
cycles, and the figures are taken over the 4 reference cycles that follow (note on settling). The
reference runs at 500 MHz unless `REFERENCE` is given to make (`make loop REFERENCE=400e6 CORNER=tt`),
and the ring's target is 8 times the reference.

Every figure below is from the schematic.

## Runs

| Bench | Corner | Reference | Commit | Outcome |
|---|---|---|---|---|
| loop | tt | 500 MHz | 3f59930 | stopped at cycle 19 of 44, after 50 CPU-minutes, because the lags were quantised to 10 fs (note on measure digits) |
| loop | tt | 500 MHz | 268a64c | RESULT |

The bench was not run at ss or ff, and not at 400 MHz.

## Typical corner, 500 MHz

RESULTS
