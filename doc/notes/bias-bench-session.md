# bias: bench cost of one ngspice process a code

## Symptom
The bias bench ran one ngspice process for every solve, 4608 of them a corner (512 codes of the nominal run and 8 seeds, failed first routes included). The .ci/run of fa6a469 took 4.2 / 4.0 / 4.0 CPU-minutes at tt / ss / ff against 2 in the architecture's CPU table. On this machine, with other benches holding most of the eight ngspice slots, the same bench read 1.999 / 1.967 / 2.312 CPU-minutes (bias bench, schematic, commit 82ae068 at tt and ss and 0576435 at ff), so about half of the CI figure is the load of that run.

## Runs that isolate it
We timed the bench's own ss deck of one code by hand (ngspice, one thread, 40 runs each, with the signoff run's .spiceinit, not kept):

| Deck | CPU a run |
|---|---|
| a voltage source and a resistor, no models | 6.4 ms |
| the same with the corner's model file included | 7.0 ms |
| one FinFET added | 7.5 ms |
| the bench's deck of one code (Newton from the guess) | 19.4 ms |

About a third of a solve is starting ngspice and loading the device library, a third is reading the deck and a third is the operating point. Each code needs its own nodesets, and a second `op` in one process after `alter` of a bit started again from the junction guesses and needed gmin stepping (about 400 iterations against 6), so the deck must still be read for every code. In one process that sources the decks one after another, the time of a solve grew from 14 to 66 ms over 300 solves, because every `op` leaves a plot in memory. With `destroy all` after each solve it grew from about 13 to 18 ms.

## Fix
Each run of the bench (nominal or one seed) now keeps one ngspice process in pipe mode. For every code it writes the same deck as before, sources it, removes the circuit and destroys its plots, and reads the output up to a marker. A fresh process is started after 128 solves, and a solve whose process ends fails that route only, so the bench falls back to its next route as before. The process holds one ngspice slot while it lives.

A hand comparison at ss (nominal run and seed 3, through the bench's own one_run) gave transfers equal to the last bit between the two ways of running, with 8.5 against 14.7 CPU-seconds for the nominal run and 10.5 against 19.7 for seed 3.

| Corner | Commit | dnl_lsb | dnl_worst_lsb | step_min_lsb | cpu_min | cpu_min before |
|---|---|---|---|---|---|---|
| tt | ab49d06 | 0.2238 | 31.87 | -26.21 | 1.379 | 1.999 (82ae068) |
| ff | ab49d06 | 0.2631 | 39.4 | -38.4 | 1.585 | 2.312 (0576435) |

Both runs are the bias bench through `signoff sim`, on the schematic. At ff every printed line but the two CPU figures is the same as in the run of 0576435, the per-run step lines and solver routes included. At tt the three figures are those of 82ae068, whose per-run lines were not kept. The run at ss was not repeated.
