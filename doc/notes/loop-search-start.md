# Loop bench: the preset search reads the ring's start

## Symptom
The tracking point read between tracking's two codes moved from -0.046 % to about +0.01 % when the
free-running error of each code was taken from a long free-running run instead of the preset search's
straight line (note on the side-by-side runs, runs B and C).

## Cause
The preset search (`free_frequency`) runs the ring bench's deck for about 1 ns from a start with every
ring node at a rail and averages the periods after the first. The period is still falling over those
periods. Free-running runs of the same deck at band 8, tt, schematic:

| Code | Run | Periods (ps) | Frequency read |
|---|---|---|---|
| 256 | search, run B, 1 ns | 253.31, 252.71, 252.59 | 3958.99 MHz |
| 256 | 3.4 ns, same deck (04801f5 working tree) | 253.31, 252.72, 252.59, 252.44, 252.36, 252.32, then 252.28 to 252.34 | 3963.8 MHz over the run |
| 304 | search, run B, 1 ns | 250.28, 249.80, 249.62, 249.51 | 4007.84 MHz |
| 304 | 3.4 ns, same deck (04801f5 working tree) | 250.28 falling to 249.31 to 249.41 after 6 periods | about 4010.3 MHz settled |
| 292 | 5 ns, run C (`settled_frequency`) | 251.04 falling to 250.039 after 13 periods | -0.0157 % from 8 fref |
| 293 | 5 ns, run C | 250.98 falling to 249.979 after 13 periods | +0.0083 % |

The first periods run 0.06 to 0.15 % long, and the search reads them. The slope between codes is
close, but every free-running error that the search gives is low by about that much.

## Fix
Tracking's two codes now take their free-running frequency from a run of 18 periods, read over its last
8 (`settled_frequency`), which fails if the two halves of those periods differ by more than 0.04 %.

The preset search itself is unchanged, so `preset_error_pct` and the delta that the loop bench prints
(G times the preset error less the margin) still rest on the short runs. At G = 12.35 an error read 0.06 %
low leaves delta about 1.9 ps low at tt (code 304). The model bench's delta goes through the same search
(`choose_codes`). Moving the search to settled runs changes the preset, delta and the model bench's
parameters, and was not run.
