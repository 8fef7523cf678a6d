# Loop bench: results after the ring, bias and injector repairs

The loop bench closes the whole IP on transistors at 4.0 GHz (500 MHz reference) with the tracking
accumulator in co-simulation. It starts from preset codes about 0.2 % fast and a phase error, runs
until the injection-instant phase has moved less than 1 ps in each of 4 cycles, and judges lock on
those 4 cycles. Every figure below is from the schematic, printed by `signoff sim` of the loop bench on
commit d486de3 plus this clone's changes, through the copy of the configuration that the note on loop
cost describes. The jitter of these noiseless runs is not given, and dj was not searched.

| Figure | tt | ss | ff |
|---|---|---|---|
| locked | 1 | no value | 1 |
| settle cycles | 12 | | 13 |
| start phase error | -0.186 UI | | -0.178 UI |
| preset: band, trim, error | 5, 338, +0.185 % | band 0, trim 511, about -7 % | 18, 302, +0.204 % |
| phase movement over the last 4 cycles | 0.88 ps | | 0.68 ps |
| ring cycles in each of the last 4 reference cycles | 8, 8, 8, 8 | | 8, 8, 8, 8 |
| bb_sample over the last 4 cycles | 1, 1, 1, 1 | | 1, 1, 1, 1 |
| monitor count over 4 cycles | 32 | | 32 |
| power | 1.48 mW | | 1.99 mW |
| Pmax (phase-response bench inside the loop bench) | 0.0535 UI | 0.0477 UI at 3.59 GHz | 0.0516 UI |
| slope, phase-response bench and in the loop | 0.305, 0.298 | 0.316 at 3.59 GHz | 0.266, 0.321 |
| loop gain G | 22.9 | | 20.9 |
| steady pulse | 0.445 T | 0.456 T at 3.59 GHz | 0.433 T |
| n0 edge against the falling pull-up gate | -11.2 ps | | -11.9 ps |
| sampler margin, trim code 8 | +12.8 ps | | +12.8 ps |
| delta, trim code 8, mean of 4 cycles | -2.27 ps | | -2.16 ps |
| tracking point from the margin | -0.040 % | | -0.041 % |
| CPU | 29.1 min (1.52 a cycle) | 12.4 min, stopped in the free run | 37.7 min (1.67 a cycle) |

## Typical corner
The loop locks from a start 0.19 UI early in 12 reference cycles. The settling trace (injection-instant
phase 3.1, 12.3, 20.3, 26.4, 30.6, 33.5, 35.5, 36.8, 37.7, 38.3, 38.8, 39.1 ps) leaves about 0.70 of
each move, an in-loop slope of 0.30, against the 0.35 to 0.5 that the architecture asks of the
injector. The phase-response bench agrees (0.305), so the loop gain is 22.9, above the 12 to 19 of the
architecture. delta is measured at trim code 8 and misses 2 ps by 0.27 ps. Its cycle values move from
-3.04 to -1.70 ps as the phase creeps the last 0.9 ps. Code 4 is now set for tt, 2.25 ps later in the
sample clock by the trim table of the note on the sampler design, which should bring delta to about
zero. That code was not run.

## Fast corner
The loop locks at ff in 13 cycles from a start 0.18 UI early. delta at code 8 is -2.16 ps (-2.79 to
-1.64 over the 4 cycles), within 0.1 ps of tt, and the n0 edge leads the pull-up gate by 11.9 ps
against 11.2 at tt, so between tt and ff the replica now follows the lock point. Code 4 is set for ff
as for tt and was not run. The injector misses its block figures at ff too (Pmax 0.0516 UI, slope
0.27 on the bench, pulse 0.433 T), and the slope read in the loop (0.32) differs from the bench's.

## Slow corner
The bench did not reach the closed loop at ss. The ring's fastest setting, band 0 at trim 511, ran at
a 268 to 270 ps period (3.72 GHz) in the bench's own search (search_0_511, ss, 2 ps step), 7 % slow of
4.0 GHz and far outside any lock range. The bench went on with that preset and stopped in the
free-running run, whose 1 ns held only two edges of the slow ring after its 0.3 ns cut. The bench now
stops after the search when the preset lies more than 1 % from 8 fref, and the free run is long enough
for three edges after 0.6 ns at the preset's frequency. Run again at ss with these changes, the bench
stopped after 2.4 CPU-minutes with "the nearest preset, band 0 trim 511, runs at 3.7261 GHz, -6.85 %
from 4.0 GHz". The longer free run was not exercised there.
The range shortfall belongs to the ring and bias (ring bench rows range_high and band_overlap) and was
not repaired here. The phase-response figures in the table come from the bench's own band 0 at 3.59 GHz.
