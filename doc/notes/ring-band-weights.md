# Ring: band steps grow at the carries

## Symptom
With exactly binary band capacitors (0.7 fF unit) the band steps at tt alternated between 3.6 and 5.4 % and jumped at every carry: 6.5 % from band 3 to 4 and 7.0 % from band 7 to 8. The largest step has to stay under 6.5 %, because the overlap of adjacent bands is about the trim range less the step.

The run was the ring bench's first two chains at tt, code 0, bands 0 to 15 (schematic, commit d47f656 plus the changes in this clone, with binary plates, the plate ties and 10-fin keepers).

## Cause
An off plate still loads its node through the capacitor in series with its switch junction and the plate's own wire capacitance. The wire part does not scale with the bit, so the unit bit keeps the largest share of its capacitance while off and removes the least when it turns on. We fitted the 16 periods to a period that grows as a quadratic in the switched capacitance (residual 0.4 ps). The effective bit weights came out as 8.2, 18.8, 40.3 and 84.4 ps, that is ratios of 2.28, 2.15 and 2.09 instead of 2.

## Fix
Bits 0, 1 and 2 are enlarged by 28, 12 and 5 %, and bit 4 is trimmed by 2.5 % (from the trend, as bands 16 to 31 had not run). Switch fins stay binary, so the switch RC of the small bits rises slightly. The results are in the note on the ring's results.

## Later change
The unit is now 0.95 fF (see the note on the range at ff). The enlargements of bits 0 to 2 and the trim of bit 4 were kept and not refitted. Because the off-state share of a larger plate is smaller, they now overcorrect slightly; the largest band step at each corner is in the note on the ring's results.
