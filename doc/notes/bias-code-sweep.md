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

# bias: no operating point at five codes at ff, and a first guess for every code

## Symptom
With the route above, the bias bench at ff found no operating point at seed 3 code 179, seed 4 codes 356 and 414, seed 6 code 285 and seed 8 code 160 (bias bench, ff, commit 76a516f, schematic). Dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point all failed there, so the bench failed and signoff recorded no value at ff. Each run also paid about 0.45 CPU-seconds of gmin stepping at every one of its 512 codes.

## Runs that isolate it
Development decks at ff, schematic, the bias of commit 10a444e (unchanged since 2bf8d64), one thread, not kept:

| Deck | Result |
|---|---|
| one logic output cell alone, input at ground, plain `op` | plain Newton fails, dynamic gmin stepping converges after 240 iterations |
| the same with a `.nodeset` at the answer | Newton converges in 5 iterations |
| bias, nominal, code 1 with a `.nodeset` of every node from code 0's solution, the bit complements at their logic levels | Newton converges in 9 iterations |
| the same for code 384 from code 128 (bit 8 flips) | Newton fails, gmin stepping after 494 iterations |
| the same with only the unit and switch nodes of bits 7 and 8 (`xn7`, `xn8`, `xp7`, `xp8`) taken from code 384's own solution | Newton converges in 7 iterations |
| the previous bench's deck (bits as `Vselect` sources behind B-sources), seed 3 code 179 alone in a fresh ngspice | dynamic gmin, true gmin, source stepping and the transient operating point fail, as in the bench |
| that deck with the B-sources replaced by linear controlled sources, or by static sources at the rails | dynamic gmin stepping converges, vtn 0.3735178 V in both |
| static sources at the rails and `noopiter`, one code a deck, at each of the five codes | dynamic gmin stepping converges at all five |
| Newton from the first guess below at the default tolerance, seed 3 code 380 | 2.9 uV from the gmin-stepping answer of the same code; 0.04 uV with `reltol=1e-6` |

## Cause
Two causes were found. With these models Newton converges only from a starting point near the answer. The solution of a neighbouring code is near enough, except at the unit node of the bit that has just flipped. That node moves by 0.2 to 0.3 V when its unit is steered from the dump rail to the output, and it throws Newton out of its range. From zero, gmin stepping has to carry every code, and at the five codes above it did not converge. That failure followed the B-sources that turned the select levels into bit levels. The same deck with linear or static sources in their place reached those codes, so the failure lies in the solver path through the behavioural source rather than in the bias. We did not find which step of the B-source evaluation is at fault.

## Fix
The bench solves each code in its own ngspice run, with the bits as static sources at the rails and a `.nodeset` on every node that no source holds. The codes are taken in Gray order, in which each bit flips in alternating directions. The first guess for a code is the previous code's solution minus the change that the same bit made the last time it flipped. That change puts the flipped unit's node and switch nodes where they belong, and the bit complements exactly at their rails. Newton from that guess runs with `reltol=1e-6`, which keeps its answer within 0.3 uV of the gmin-stepping answer (route check below). Code 0, and each bit's first flip, have no guess and are solved from scratch as before (`noopiter`). A code whose guess fails falls back to that same route. A code that neither route solves, or that only the transient operating point reaches, fails the bench. Each run prints how many codes each route solved.

Bias bench, commit 08604a6 with WORKERS lowered to 2 (uncommitted), schematic:

| Corner | Runs that reached every code | Codes by Newton from the guess, each run | Codes from scratch, each run | cpu_min |
|---|---|---|---|---|
| ff | all 9 | 502 | 10 (gmin stepping) | 3.875 |
| tt | all 9 | 502 | 10 (seed 3: 9 by gmin stepping, 1 by source stepping) | 3.466 |
| ss | all 9 | 502 | 10 (seed 2: 9 by gmin stepping, 1 by source stepping) | 3.361 |

The figures of the same runs (bias bench, commit 08604a6, schematic):

| Figure | ff | tt | ss |
|---|---|---|---|
| nominal DNL (dnl_lsb) | 0.2631 LSB | 0.2238 LSB | 0.2834 LSB |
| worst DNL over the seeds (dnl_worst_lsb) | 39.4 LSB (seed 1, code 256) | 31.87 LSB (seed 1, code 256) | 25.65 LSB (seed 1, code 256) |
| smallest step of any run (step_min_lsb) | -38.4 LSB (seed 5, code 128) | -26.21 LSB (seed 5, code 128) | -19.24 LSB (seed 5, code 128) |

At tt and ss the figures agree with those of the previous route (commit 76a516f) within one unit of the last printed digit (nominal DNL 0.2238 against 0.2237 at tt, 0.22376 against 0.22373 unrounded), and at ff the seeds that route did not finish now count.

No code needed the fall-back. At tt the bench costs 3.5 CPU-minutes against 28.75 before (commit 76a516f). A code solved by Newton costs about 0.04 CPU-seconds, about half of it spent reading the models and the deck, and each of the ten codes from scratch costs about 0.45 CPU-seconds. The planned 2 CPU-minutes a corner is not met.

## Route check
We solved codes again from scratch in development decks with the bench's own deck and `noopiter`, each in a fresh ngspice, and compared them with the bench's table (bias bench, commit 10a444e, schematic, decks not kept). The codes that failed before, at ff:

| Run, code | Bench minus `noopiter` | Bench minus `noopiter gminfactor=3` |
|---|---|---|
| seed 3, code 179 | +0.11 uV | +0.10 uV |
| seed 4, code 356 | +0.02 uV | +0.01 uV |
| seed 4, code 414 | +0.04 uV | +0.08 uV |
| seed 6, code 285 | +0.02 uV | +0.06 uV |
| seed 8, code 160 | -0.27 uV | -0.04 uV |

The carries with the largest and smallest steps, bench minus `noopiter`:

| Run, codes | ff | tt | ss |
|---|---|---|---|
| seed 5, 127 and 128 | +0.01, +0.02 uV | -0.10, +0.02 uV | -0.14, -0.22 uV |
| seed 1, 255 and 256 | -0.05, -0.02 uV | +0.02, -0.01 uV | -0.17, -0.06 uV |
| seed 7, 255 and 256 | +0.03, +0.16 uV | +0.10, +0.12 uV | not run |
| seed 3, 31 and 32 | +0.03, 0.00 uV | -0.05, -0.05 uV | not run |

The previous bench's route, every code from scratch, was run again for the nominal run over all 512 codes at tt and ff (development run of the bias.py of commit 76a516f). It differs from the new table by at most 2.2 uV at tt (code 282) and 0.9 uV at ff, 0.002 LSB. At tt code 282 a fresh `noopiter` deck lies 0.07 uV from the new table, so that difference came from the old route's default tolerance. The nominal DNL reads 0.22376 LSB against 0.22373 before.

As a check that needs no solver, the bit-0 step at each former failing code agrees with the bit-0 steps at the codes that differ from it in bit 1, 2 or 3 to within 0.03 LSB (bias bench, ff, commit 10a444e).
