# Spacing bench: 4 ps step not shown to serve

The architecture allows the spacing bench a 4 ps step where one run at twice the steps moves its figure by less than a tenth of its margin. We compared seed 3 at 2 ps and at 4 ps at tt, schematic, both on commit 4e60cb0. The comparison does not show that 4 ps serves, so the bench keeps 2 ps (125 steps a period) for every run.

## Runs

- 2 ps: `signoff sim signoff/sweeps.toml spacing --corner tt` on 4e60cb0, the whole bench with its 8 seeds.
- 4 ps: the same bench in a development folder of the same worktree (build/step_4p), with the corner's header and cell netlist copied from that signoff run, `SPACING_STEP=4p` and `SPACING_SEEDS=3`. The whole sequence ran at 4 ps, the searches included, because a search and the run that uses its result must take the same step. The sampler's balance run keeps its own 2 ps step at both.

The pair errors below were read offline from each lock run's saved waveforms with the bench's own functions (`settled_spacing`, `worst_pair`, `sampler_margins`), because neither run of seed 3 reached a code next to its turn-over.

| Step | Nominal band, trim | Nominal margin (ps) | Margin a code (ps) | Seed 3 lock run | Sampler margin (ps) | Worst pair | Error (ps) |
|---|---|---|---|---|---|---|---|
| 2 ps | 8, 288 | -4.03 | 0.463 | code 211 | +8.89 | ph0-ph1 | -0.899 |
| 4 ps | 8, 306 | -3.39 | 0.369 | code 229 | +4.47 | ph0-ph1 | -0.980 |
| 4 ps | 8, 306 | -3.39 | 0.369 | code 221 | +8.27 | ph0-ph1 | -1.004 |

The pattern of the 16 pair errors is the same at both steps (ph0-ph1 near -0.9 to -1.0 ps, ph1-ph2 near +0.85 ps). At about the same sampler margin (code 211 at 2 ps, code 221 at 4 ps) the worst pair moves by 0.105 ps. The margin of the figure is 2.0 - 1.0 = 1.0 ps, so a tenth is 0.10 ps, and the move is not below it. Across the two 4 ps runs, 8 codes apart, the worst pair moved by only 0.024 ps, so the step and not the code accounts for most of the 0.1 ps.

The 4 ps step moves the free-running frequency, as expected: the mismatch-free ring sat at code 306 at 4 ps against 288 at 2 ps, with a trim step of 0.0194 against 0.0229 % a code from the same pair of runs 32 codes apart.

## Cost

The 4 ps mismatch-free lock took 0.384 CPU-minutes a reference cycle (11.95 cycles), against 0.591 for the 2 ps one in the signoff run, which ran at the same time on the same machine. The 4 ps bench with one seed took 38.95 CPU-minutes.

## Seed 3 at 4 ps

The 4 ps bench printed no figure for seed 3: its margin rose as the code fell (+4.47 ps at code 229, +8.27 ps at code 221), and `turn_over` refuses a margin that does not grow with the code. The injection-instant phase fell with the code too (81.5 and 77.2 ps), while the mismatch-free ring's fell as the code rose (88.8 and 87.6 ps at codes 288 and 291). At 2 ps the same seed's margin grew with the code (+8.89 ps at code 211, -15.20 ps at code 196). The cause has not been isolated. A bang-bang loop whose margin falls with the code would walk the trim away from the turn-over, so this seed needs its own run to tell whether that is the circuit or the measurement.
