# bias: the code sweep falls back to gmin stepping at every code

## Symptom
The bias bench runs one `dc` sweep of a code source over 0 to 511 for each run, with B-sources that decode the code into the nine trim bits behind logic output cells. Every code needs dynamic gmin stepping, so a run costs about 3.5 CPU-minutes at tt instead of a few seconds, and some seeds still find no operating point at some code (gmin stepping, true gmin stepping and source stepping all fail). A slow transient that steps the bits through the codes from PWL sources was tried as the other route, and it stops with "timestep too small" at the first bit edge.

## Runs that isolate it
Development decks made from the bench's nominal deck at tt as it was before its options line (schematic, the bias of commit a073f5a, one thread, not kept):

| Deck | Result |
|---|---|
| `dc` over codes 0 to 63 in steps of 1 | gmin stepping at all 64 codes, 2.3 CPU-minutes |
| `dc` over 0 to 0.7 in steps of 0.1 (no bit changes) | gmin stepping only for the first point |
| `dc` over 0 to 64 in steps of 0.25, bits ramped over half a code | gmin stepping at 129 points, slower still |
| `dc` over codes 0 to 15 with `abstol=1e-10 vntol=1e-5 reltol=1e-3` | gmin stepping at all 16 codes |
| transient, bits from PWL with 0.5 ns edges, tmax 2.5 ns | timestep too small at 20.15 ns, the first edge of trim0 |
| the same with `method=gear`, `reltol=1e-4`, `chgtol=1e-16`, `rshunt=1e9`, KLU or `uic` | timestep too small at the same edge |
| the same with a step of 10 ps | runs, but 28 CPU-seconds for 100 ns (5 codes) |
| the transient with only the PWL sources and one logic output cell on trim0, no bias | timestep too small at 60.15 ns |

## Cause
Newton iteration does not converge from the previous code's solution once a bit and its driver flip, so each point is solved again by gmin stepping. The last transient shows that a logic output cell alone, switched by a 0.5 ns PWL edge, already fails at the default step, so the failure sits in the driver's devices as these models solve them and not in the DAC. Why the model does not converge there was not found.

## Fix
Not fixed. The bench keeps the DC sweep, because it is the route that reaches every code, with a 40-minute limit. With `.options rshunt=1e10 itl1=500 itl2=200` seed 8 at tt reached code 268 instead of 12 before failing, but the nominal sweep then failed at code 66, where it had finished without them (bias bench at tt, commit 6e493d4), so the bench sets no solver option. A code that finds no operating point fails the bench, and every run that did finish is printed before it fails. The planned 2 CPU-minutes a corner are not met.
