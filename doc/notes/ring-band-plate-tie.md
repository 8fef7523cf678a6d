# Ring: off band plates need a DC tie

## Symptom
The design review of the first closed loop (finding 18) saw every off plate at band 0 dip 0.11 to 0.22 V below ground each cycle, its mean creep from 0.07 to 0.17 V over 25 ns, and the frequency rise by 0.10 % while still moving. That is longer than the band search's settling and larger than the fine search's resolution.

## Cause
An off plate had no DC path. Its level was set by forward conduction of the switch's drain junction on every negative swing against leakage, so it moved with temperature and took many cycles to settle. We did not rerun the floating version in this clone.

## Fix
Every plate is tied to vdd through a resistor and a 1-fin PMOS whose gate is the band bit. The resistor is 500 kOhm for the unit plate and scales down with the bit weight, so every bit has the same tie time constant. With the plate at vdd the switch junction is reverse-biased through the whole swing. The PMOS is off while the switch is on, so an on plate draws no current.

The resistor is about ten times the unit's reactance at 4 GHz, so an off plate still floats at the ring frequency and the band ratio is kept. The plates settle with a time constant of about 0.5 ns.

## Result
In the ring bench at tt (schematic, commit d47f656 plus the changes in this clone), after the change from band 7 to band 0 at code 0, the frequency settles within about 1.5 ns. The mean of the last 4 periods before 3 ns and the last 4 before 6 ns after the change differ by +0.0023 %, against the target of 0.01 %. This figure was computed with the bench's creep_figure from the waveform of that run (chain_0_0). The run itself printed the earlier definition, which compared the second and third periods with the periods before 6 ns (see the note on the ring's results).

Note that the bench reads every band segment from 1.5 periods after its change, while the plates are still settling. The frequency there reads up to 0.07 % low against the settled value, which is small beside the 5 % band step and the 12 % trim range.

## Later change
When the band unit grew from 0.7 to 0.95 fF (see the note on the range at ff), the tie went from 500 to 370 kOhm over the weight, which keeps the same time constant. The creep figure at every corner with these values is in the note on the ring's results.
