# bias: the code sweep falls back to gmin stepping at every code

## Symptom
The bias bench ran one `dc` sweep of a code source over 0 to 511 for each run, with B-sources that decoded the code into the nine trim bits behind logic output cells. Every code needed dynamic gmin stepping, so a run cost about 3.5 CPU-minutes at tt, and at every corner some runs found no operating point at some code (gmin stepping, true gmin stepping and source stepping all failed). A slow transient that stepped the bits through the codes from PWL sources stopped with "timestep too small" at the first bit edge.

## Runs that isolate it
The first table holds development decks made from the bench's nominal deck at tt as it was before its options line (schematic, the bias of commit a073f5a, one thread, not kept):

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

The second table holds development decks on the bias of commit 41542a2 at tt (schematic, one thread, not kept). The bits were driven as rail levels without logic output cells, so no switching driver sat in the Newton path.

| Deck | Result |
|---|---|
| `dc` in Gray order over codes 0 to 63, the one changing bit ramped over the last 1/8, 1/16 or 1/32 of a code | gmin fall-back at 13, 15 and 2 points, source stepping as well at some, 26 CPU-seconds for the 1/32 ramp |
| the same with `itl1=500 itl2=200` to `itl2=300`, bits switched at once or ramped over 1/2 to 1/8 of a code | gmin fall-back at 18 to 64 points, 250 to 390 CPU-seconds |
| `op` of one code, bits tied to the rails | plain Newton fails, dynamic gmin stepping converges, 275 iterations |
| `op` of 16 codes as 16 copies of the bias and load in one deck | 373 iterations by default, 272 with `noopiter`, 71 with `noopiter gminsteps=0` (source stepping alone) |
| the 16-copy `op` at 64 copies, source stepping alone | 40.6 CPU-seconds, so one large matrix costs more than separate solves |
| source stepping alone at ff, one code a solve | fails at code 0 (nominal), and the transient operating point after it fails too |
| `noopiter` at ff, codes 0 to 7 of the nominal run and seed 3 | gmin stepping converges at every code, about 0.5 CPU-seconds a code |

## Cause
Newton iteration does not converge on this circuit, neither from the initial guess nor from the previous code's solution once a bit changes. It fails even when the bit level moves by a small fraction of the supply with no logic cell in the path, and raising the iteration limits makes it slower, not better. The continuation of a `dc` sweep therefore buys nothing, and every point ends in a gmin or source stepping that may or may not find the solution from a foreign starting point. Why the models do not converge here was not found.

## Fix
The bench solves every code from scratch. Each run is one ngspice deck that holds the bias and its load, with the nine bits as static rail levels (`Vselect` sources scaled by `{vdd}` in B-sources), and a control loop that alters the bits and runs `op` once per code. The codes are taken in Gray order and put back in code order by the table's code column before the DNL. `noopiter` skips the plain Newton start, which fails at nearly every code, and the operating point goes straight to gmin stepping, with source stepping behind it. A code that finds no operating point still fails the bench.

Bias bench, commit 76a516f, schematic:

| Corner | Runs that reached every code | cpu_min |
|---|---|---|
| tt | all 9 | 28.75 |
| ss | all 9 | 29.21 |
| ff | nominal, seeds 1, 2, 5 and 7 | not printed, the bench failed |

At ff gmin stepping, true gmin stepping, source stepping and the transient operating point all fail at seed 3 code 179, seed 4 codes 356 and 414, seed 6 code 285 and seed 8 code 160, so the bench fails there and signoff records no value. The other codes of those seeds were solved. The target of every code at every corner and the target of about 5 CPU-minutes a corner are not met. Source stepping alone would cost about a quarter at tt, but it fails at ff, so the bench keeps one solver route for every corner.

## Route check
We compared the bench's table with a separate deck per code that solves the same code by a plain `op` with the default options (plain Newton, then gmin stepping), the bits and the enable tied to the rails. Bias bench at tt, commit 76a516f, against those development decks (schematic, not kept):

| Code | Nominal, bench minus `op` | Seed 7, bench minus `op` |
|---|---|---|
| 0 | +0.06 uV | +0.03 uV |
| 15 | +0.04 uV | -0.03 uV |
| 16 | +0.04 uV | +0.07 uV |
| 255 | +0.38 uV | -0.07 uV |
| 256 | +0.02 uV | +0.14 uV |
| 511 | -0.14 uV | +0.03 uV |

The largest difference, 0.38 uV, is 0.0003 LSB. The solver option does not move the answer. The figures also repeat those of the old sweep for the runs it finished (at tt seed 3 at code 64, seed 7 at code 256 and the nominal DNL, at ss seed 5 at codes 32 and 128).
