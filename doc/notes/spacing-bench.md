# Spacing bench

The spacing bench (benches/spacing.py) gives `spacing.spacing_error_ps` for the specification's phase-spacing row. It locks the ring on transistors at 4.0 GHz, then runs 8 fixed mismatch seeds in lock from one written lock state and reads the worst adjacent spacing error of each.

## Deck

The deck is the top level of circuits/sumilo.sp with the divider, sampler and monitor front end left out, because nothing they switch reaches a ring node except through the auxiliary taps and refb. Each pin of theirs on a kept net is replaced by an inverter with the same NMOS and PMOS gate fins, found by walking the block's netlist, so every ring node, phase output and tap keeps its load. A pin that reaches a channel instead of a gate stops the bench. At the current netlist this gives:

| Net | Block pin | Gate load (NMOS / PMOS fins) |
|---|---|---|
| aux0 | div8 tap (its local clock buffer) | 6 / 6 |
| refb | div8 refb | 2 / 2 |
| refb | sampler refb | 8 / 8 |
| refb | monitor refb | 2 / 2 |
| clock2 | monitor clk | 2 / 2 |
| clock10 | monitor sclk | 2 / 2 |

The tap buffers of aux2 and aux10 and the dummy tap loads stay as they are in the top level. The control pins of the left-out blocks (div_rst, cnt_en, cnt_clr, dly0 to dly3) and their outputs drop out with them. The reference is a 500 MHz pulse with 20 ps edges behind 50 ohm, every control bit comes from a logic driver, and every phase output carries 3 fF of lane samplers plus wire. The top-level pins and their levels in lock are listed once, in benches/lib/lockstate.py, and a pin with no known role stops the bench. The IP in the deck holds 1001 devices, 464 of them in the injector (316 in its replica stages).

## Mismatch

Every device of the IP carries its own threshold offset through `delvtrand`, the buffers', the injector's and the load stubs' included. The offset is 15 mV sigma at two fins, scaled by the square root of 2/nfin, and each device's draw comes from a generator seeded by the seed number and the device's instance path. A seed therefore repeats exactly, and a change elsewhere in the netlist leaves the other devices' draws alone. Each instance gets its own copy of its subcircuit so that the offsets differ between instances.

The cell netlist may name a block's own file through `.include` instead of copying it. The bench reads such includes in place, because a block that it does not parse would be instantiated without offsets. Before this was added, the injector would have run mismatch-free whenever its netlist came in by include.

## Sequence

1. Band and trim of the mismatch-free ring for 8 fref, from free-running runs: the band from the period's straight line over the band code (two periods a run), then secant steps on the trim (three periods a run).
2. The injection bench runs in the bench's own folder and gives the lock point of the phase response. A free-running run places the first reference edge on it (see the note on placing the first reference edge), and the mismatch-free lock runs until the settle rule holds (the movement still to come under 0.1 ps, at most 20 reference cycles), then writes its end state 0.4 ns before the next reference edge. The bench fails unless every one of its cycles counts 8 ring cycles.
3. For each seed, two free-running runs of two periods start from that state: one at the nominal code and one a secant step away on the nominal slope. The seed's code is the one nearest 8 fref on the line through the two, because the mismatch can halve the trim slope. Tracking leaves the ring there when the sampler's offset is within its budget.
4. Where that line ends at code 0 or 511 more than 0.1 % from 8 fref, the seed moves to the neighbouring band, as the band search would, and step 3 is repeated there once on the seed's own slope. A seed that still misses is reported as failed.
5. The seed then runs in lock from the same state until the settle rule holds for its own injection-instant phase, and four reference cycles more. A seed that the cap of 20 cycles stops prints no figure and fails.

A seed that fails its trim or its lock does not stop the others. The bench then prints every measured seed and exits with the list of failed seeds, without `spacing_error_ps`.

For each of the 16 adjacent pairs (ph15 to ph0 included) the bench takes the mean delay from each rising edge of the first output to the next rising edge of the second, over the four cycles, and subtracts T/16 with T = 250 ps. The window opens at the first reference edge after the cycle at which the settle rule held, midway between ph15 and ph0 before the next ph0 edge, so no output has an edge near either end of it. A seed's figure is its largest magnitude, and `spacing_error_ps` is the worst seed. Every seed must count exactly 8 ring cycles in each measured reference cycle, or it fails. The bench prints the settled cycle of each seed, the movement still to come there and how far the injection-instant phase moved over the window.

Every run takes a 2 ps step (125 steps a period), the searches included. No run has compared the spacing at two steps.

## Results

These figures come from the sequence before the settle rule, in which every seed measured from its first injection. Schematic, bench `spacing` at tt, commit d486de3 plus the changes in this clone. signoff stops on the injector's schematic, which uses `ring_stage` from the ring's file, so the bench was run with `signoff sim` on a copy of signoff/sumilo.toml whose injector entry names circuits/injector.sp as its netlist. The circuits are the same text.

The mismatch-free ring sits in band 5 at trim 319, 0.002 % below 8 fref. Seeds 1 to 5 ran in that signoff run, which stopped at seed 6 (see the note on a seed that the trim could not bring to 8 fref). Seeds 6 to 8 were then run by hand from the same run's written lock state, band, trim and nominal slope, calling the bench's own functions as they now stand (seed trim with the band move, lock run and measurement). Each seed prints its worst pair, its band and trim, its free-running error there (from a run, or from the line through two runs), the movement of the injection-instant phase over the four cycles, and all 16 pair errors.

| Seed | Free-running error at band 5, code 319 (%) | Band | Trim | Free-running error there (%) | Worst pair | Error (ps) | Phase movement (ps) |
|---|---|---|---|---|---|---|---|
| 1 | -0.42 | 5 | 337 | +0.008 (line) | ph12-ph13 | +0.490 | 1.66 |
| 2 | -1.12 | 5 | 403 | -0.002 (line) | ph7-ph8 | +0.629 | 4.78 |
| 3 | +2.40 | 5 | 235 | +0.001 (line) | ph1-ph2 | +0.960 | 0.96 |
| 4 | -0.06 | 5 | 323 | -0.005 (line) | ph7-ph8 | +0.670 | 1.53 |
| 5 | +0.26 | 5 | 310 | +0.013 (line) | ph3-ph4 | +0.803 | 1.96 |
| 6 | +4.27 | 6 | 132 | +0.000 (line, reaching 160 codes past its runs) | ph15-ph0 | -0.980 | 13.91 |
| 7 | -0.38 | 5 | 332 | -0.009 (line) | ph11-ph12 | -0.660 | 2.18 |
| 8 | +0.43 | 5 | 299 | -0.010 (line) | ph8-ph9 | +0.567 | 1.80 |

Over the eight seeds the worst adjacent error is 0.98 ps (seed 6, ph15-ph0) and, without seed 6, 0.96 ps (seed 3, ph1-ph2), against the specification's 2.0 ps. Because seeds 6 to 8 ran by hand, the bench has not printed `spacing_error_ps` at tt, and the row stays open until one signoff run gives all eight. The hand run of seeds 6 to 8 took 23.2 CPU-minutes, seed 6 with four free-running runs.

The mismatch-free lock that every seed starts from was still pulling in when its state was written. Its injection-instant phase read 30.9, 40.4 and 46.9 ps over the three cycles, because the loop bench's 31 ps delay from the reference to ph0 is short of this injector's lock phase (about 55 to 60 ps at tt, see the note on the reference-stop bench). The seeds therefore start about 50 ps after the reference and each moves toward its own lock phase, by the amounts in the table. Among the seeds that kept band 5, seed 2 moved most, 4.78 ps, which by the estimate above puts up to 0.15 ps on ph7-ph8, its worst pair. Seed 6 moved 13.9 ps, because its code was not checked by a run (see its note).

## CPU time

The signoff run printed no `cpu_min`, because it stopped at seed 6. From the times of its runs, on an 8-core machine shared with other runs, the nominal search took 9 minutes (4 band runs, 3 trim runs, the placing run and the 6 ns lock), and each seed about 6.3 minutes, of which 4.6 are its 8.55 ns lock run and 1.7 its two free-running runs. Eight seeds then come to about 60 CPU-minutes a corner, against 12 in the architecture's CPU table.

The table assumed 653 devices at 23 to 28 us per device and time step. The deck holds 1001 devices of the IP (the injector's replica stages alone are 316) and about 90 of drivers and loads, and a 2 ps step costs about 55 ms, about 4 Newton iterations of 13 ms. The table's own sequence (a 12 ns lock, then 8 seeds of 8 ns) comes to about 45 minutes at that rate, so the table's 12 minutes cannot be met by the sequence alone. The bench takes the table's shape: one written lock state for every seed, two short free-running runs per seed, and only the probed vectors saved. It now also runs the injection bench and settles the nominal lock and every seed, and its signoff time-out is 240 minutes.

## Open points

- Only tt has run. The ss and ff runs are still to be made.
- No whole signoff run of the bench as it now stands has been made; seeds 6 to 8 ran by hand as described above.
- The results above come from the earlier sequence (a typed lock delay, 3 nominal cycles, no settling). The settled sequence has not yet printed a figure (see the note on placing the first reference edge).
- The nominal trim slope that the first secant step takes is measured between the last two codes of the trim search, which at tt were one code apart (0.0192 % a code). The seeds' lines do not depend on it.
- The trim target is 8 fref exactly. The offset term of the tracking loop (delta/G) would move it, and the sampler's delta is not yet within its 2 ps budget.
