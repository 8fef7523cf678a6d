# Ring: 3.2 GHz out of reach at ff after the stage grew

## Symptom
With the 28-fin stage (see the note on the range at ss) and the 0.7 fF band unit, the ring bench at tt read f_low 2.217 GHz and a tuning ratio of 2.65 (run tt_4, schematic, commit d486de3 plus the changes in this clone). At ff, band 31 at code 0 ran at 3.544 GHz, above the specification's 3.2 GHz.

The run that isolates it is a single point of the ring bench's own sweep at ff (band 31 and band 30 at code 0, 1.4 ns from the travelling edge at a 1.25 ps step), which read 3.544 and 3.605 GHz.

## Cause
The wider stage raised the fixed capacitance of every ring node, so the 31 units of band capacitance add a smaller share of it. Band 31 at code 0 is also the point that moves most with the corner: the trim devices are nearly off, the ring runs on its fixed footers alone, and ff (cold, 0.735 V) runs it 1.6 times faster than tt.

## Fix
The band unit is 0.95 fF. The bit weights and switch fins are unchanged, and the plate ties are 370 kOhm over the weight, so the tie keeps its time constant and stays about nine times the unit's reactance at 4 GHz. The same point at ff then read 2.986 GHz (with the 500 kOhm ties, which do not set the DC level). The ring bench at every corner with these sizes is in the note on the ring's results.
