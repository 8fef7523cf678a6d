# Spacing bench: a seed that the trim could not bring to 8 fref

## Symptom
In the spacing bench at tt (commit d486de3 plus the changes in this clone, schematic) seed 6 ran 4.27 % fast at band 5, code 319 and still 2.90 % fast at code 96, a trim slope of 0.006 % a code against 0.019 % for the mismatch-free ring. The line through the two runs put the code at 0. The lock run there counted 7, 8, 7 and 7 ring cycles per reference cycle, because at code 0 the ring ran 9.6 % slow (276.5 ps). The bench stopped with no figure, and seeds 7 and 8 did not run.

## Cause
At code 319 the operating point of seed 6 puts vtn at 0.682 V and vtp at 0.015 V, against 0.481 V and 0.213 V without mismatch. The starving devices are then close to fully on, so the ring runs fast and the trim has almost nothing left to steer. Three operating points of the seed's free-running deck at code 319 (tt, run by hand in the bench's run folder) isolate the block:

| Offsets applied | vtn (V) | vtp (V) |
|---|---|---|
| every device of seed 6 | 0.682 | 0.015 |
| every device but the bias's | 0.481 | 0.213 |
| the bias's devices only | 0.682 | 0.015 |

The bias's own threshold offsets move its outputs to the rails. Its reference, replica and unit legs rest on one-fin devices (21 mV sigma each), and this seed draws a combination that the bias does not absorb. The bias has no mismatch figure of its own yet.

## Fix in the bench
The logic's band search would move such a die one band slower. The bench now does the same: where the line through a seed's two runs ends at code 0 or 511 more than 0.1 % from 8 fref, it moves the seed one band toward the goal and trims again there on the seed's own slope. A seed that still misses, or does not lock, is reported and the other seeds run on; the bench then exits without `spacing_error_ps`. tests/test_spacing.py covers the band move with a made-up seed in both directions and at the band ends.

Run by hand from the tt run's written lock state with the bench's current functions, seed 6 moved to band 6 and read +0.155 % at code 319 and +0.135 % at code 294, a slope of only 0.0008 % a code, and the line through the two put it at code 132. It locked there (8 ring cycles in each measured cycle) with a worst pair of ph15-ph0 at -0.98 ps, but its injection-instant phase moved 13.9 ps over the four cycles. Code 132 is 160 codes beyond the two runs, on a trim that is far from straight in this seed, and was not checked by a run. The movement puts up to about 0.4 ps of pull-in on the injected pairs, ph15-ph0 among them, so this figure is not a clean one. A third free-running run at the chosen code, whenever the line reaches well beyond its two points, would settle that; it has not been added or run.

The bias itself is not changed here. With a quarter of its trim slope, seed 6 keeps little trim reach for drift and tracking, which the bias must answer for.
