# Spacing bench

The spacing bench (benches/spacing.py) gives `spacing.spacing_error_ps` for the specification's phase-spacing row. It locks the mismatch-free ring on transistors at 4.0 GHz, writes that lock, and then runs 8 fixed mismatch seeds side by side from it. Each seed is trimmed to the code at which its own bb_sample turns over, as tracking would hold it, and is measured once its lock has settled.

## Deck

The deck is the top level of circuits/sumilo.sp with the monitor front end replaced by the gate loads that its pins put on clock2, clock10 and refb (an inverter of the same NMOS and PMOS gate fins on each, found by walking the block's netlist). The divider and the sampler stay in as transistors, because the tracking point is where their bb_sample turns over and no gate load can say where that is. The sample delay code and the injection strength are the logic's values after reset (rtl/register_block.sv), and every output of the sampler is read by one logic input.

The reference is a 500 MHz pulse with 20 ps edges behind 50 ohm, every control bit comes from a logic driver, and every phase output carries 3 fF of lane samplers plus wire. The top-level pins and their levels in lock are listed once, in benches/lib/lockstate.py, and a pin with no known role stops the bench.

The divider's and the sampler's dynamic nodes have no DC operating point. A cold start therefore holds every inner net of both blocks low, beside the ring's travelling edge (`Design.cold_start`). Without it, the first free-running run at tt on 8692bb0 failed its operating point (dynamic and true gmin stepping failed, source stepping passed) and the bench stopped on the singular-matrix warnings.

## Mismatch

Every device of the IP carries its own threshold offset through `delvtrand`, the divider's and the sampler's included. The offset is 15 mV sigma at two fins, scaled by the square root of 2/nfin, and each device's draw comes from a generator seeded by the seed number and the device's instance path, so a seed repeats exactly. Each instance gets its own copy of its subcircuit so that the offsets differ between instances, and a cell netlist that names a block's file through `.include` is read in place.

## Sequence

1. Side by side: band and trim of the mismatch-free ring for 8 fref from free-running runs, the injection bench's lock point at the logic's strength, and the balance point of bb_sample's flop (`loop.sampler_balance`, the mismatch-free sampler).
2. A free-running run places the first reference edge on the lock point. The mismatch-free lock runs until the settle rule holds (the movement still to come of the injection-instant phase under 0.1 ps, at most 20 reference cycles) and 5 reference cycles more. div_rst falls 30 ps after the second reference edge, as the logic's align step releases it. The run writes its state 0.4 ns before the next reference edge. It runs alone, so that the CPU time a reference cycle that the bench prints is its own.
3. A second mismatch-free lock, 3 codes toward the turn-over, restarts from that state. The two give the sampler's margin per trim code.
4. The 8 seeds then run side by side, each in its own folder and ngspice process. A seed first finds its own code for 8 fref from two free-running runs of two periods, and moves one band where the trim cannot reach, as the band search would. It then runs in lock from the written mismatch-free state at that code plus the mismatch-free ring's own offset to its turn-over (scaled by the seed's trim slope). Where the margin's line puts the turn-over a code or more away from every code run, the seed runs again at the nearest code, from its own last state, at most 3 lock runs in all.

The sampler's margin is how early the divider's edge reaches bb_sample's flop against the flop's balance point, at each falling reference edge of the measured window. It grows with the code, because a faster ring brings the divider's edge earlier. The turn-over is where the straight line through the runs' mean margins crosses zero, and tracking toggles between the two codes either side of it. The seed's figure comes from the run whose code lies nearest the turn-over and less than a code from it. The seed's own flop offset is left out, because the balance point comes from the mismatch-free flop, while its divider and sample-clock path carry their mismatch.

For each of the 16 adjacent pairs (ph15 to ph0 included) the bench takes the mean delay from each rising edge of the first output to the next rising edge of the second, over the 4 reference cycles that follow the settled cycle, and subtracts T/16 with T = 250 ps. The window opens midway between ph15 and ph0 before the first ph0 edge after its first reference edge. Every measured cycle must count exactly 8 ring cycles. A seed's figure is its largest magnitude, and `spacing_error_ps` is the worst seed. A seed that fails its trim, its lock or its turn-over does not stop the others, and the bench then prints every measured seed and exits without `spacing_error_ps`.

## Figure choices

Each choice is a small function of benches/spacing.py with its tests in tests/test_spacing.py and tests/test_spacing_figures.py.

| Choice | Function | Tested with |
|---|---|---|
| which edge | `rising_edges` | outputs whose rising and falling edges carry different errors, read to 2 fs |
| pairs, ph15 to ph0 included | `spacing_errors` | planted errors of both signs, the wrapped pair, missing, reversed and non-finite edges |
| worst over the 16 pairs | `worst_pair` | unequal values in both orders, the worst on ph15-ph0 |
| settle test and window | `settled_spacing`, `lockstate.settled_cycle`, `lockstate.window_edges` | a pull-in that moves the ring and squeezes ph0 until the settled cycle, steady errors after it; a slipped cycle, an unsettled or short run |
| sampler margin | `sampler_margins` | known margins of both signs, an early divider edge, missing or distant clock and data edges |
| turn-over and tracking code | `turn_over`, `tracking_code`, `next_trial` | two or three runs in either order, one run and a slope, a falling or missing margin, a bent margin that needs a third run |
| worst over seeds | `worst_seed` | unequal values in both orders, the worst on the last seed, a missing or negative figure |

## Time step

Every run of the bench, the searches included, takes the same step, 2 ps (125 steps a period). The note on the spacing step compares seed 3 at 2 ps and at 4 ps; the worst pair moved by 0.105 ps, not under a tenth of the figure's margin, so 4 ps is not taken.

## Results

Schematic, `signoff sim signoff/sweeps.toml spacing --corner tt` on 4e60cb0, at 2 ps, while other benches shared the 8 ngspice slots of the machine. The bench printed seeds 1, 2, 4 and 8 and failed seeds 3, 5, 6 and 7, so it printed no `spacing_error_ps`. It took 221.2 CPU-minutes and 75 minutes of wall time, of which the search, injection bench, balance and the two mismatch-free locks took the first 30. The margins and pair errors of runs that the bench did not choose were read offline from their saved waveforms with the bench's own functions.

The mismatch-free ring sat in band 8 at trim 288 (0.0229 % a code, 0.0004 % below 8 fref). Its lock took 0.591 CPU-minutes a reference cycle over 11.95 cycles (`cpu_cycle_min`), settled at cycle 6, and read a sampler margin of -4.03 ps at code 288 and -2.64 ps at code 291 (0.463 ps a code), which puts its own turn-over 8.7 codes up. The balance point of bb_sample's flop was 16.87 ps.

| Seed | Code | Sampler margin (ps) | Injection-instant phase (ps) | Worst pair | Error (ps) |
|---|---|---|---|---|---|
| 1 | 318 | +6.80 | 80.4 | ph7-ph8 | +0.567 |
| 1 | 303 | -1.65 | 88.8 | ph12-ph13 | +0.481 |
| 1 | **306** (turn-over 306.9) | -1.38 | 88.5 | ph12-ph13 | **+0.483** |
| 2 | 375 | +13.54 | 73.9 | ph7-ph8 | +1.187 |
| 2 | 333 | -13.41 | 99.3 | ph15-ph0 | -0.911 |
| 2 | **354** (turn-over 353.6) | +0.58 | 87.3 | ph15-ph0 | **-0.692** |
| 3 | 211 | +8.88 | 74.8 | ph0-ph1 | -0.899 |
| 3 | 196 | -15.20 | 97.9 | ph1-ph2 | +0.960 |
| 3 | 205 | -3.41 | | | |
| 4 | 297 | +6.13 | 77.1 | ph7-ph8 | +1.011 |
| 4 | 284 | -9.45 | 92.3 | ph15-ph0 | -0.940 |
| 4 | **292** (turn-over 291.8) | +0.55 | | ph7-ph8 | **+0.764** |
| 5 | 287 | +6.07 | 77.4 | ph3-ph4 | +0.734 |
| 5 | 274 | -5.79 | 88.9 | ph15-ph0 | -0.916 |
| 5 | 280 | -2.28 | 85.9 | ph15-ph0 | -0.784 |
| 7 | 317 | not settled | | | |
| 8 | 283 | +4.87 | 82.5 | ph3-ph4 | +0.530 |
| 8 | 272 | -1.79 | 88.7 | ph3-ph4 | +0.569 |
| 8 | **275** (turn-over 274.8) | +0.26 | | ph3-ph4 | **+0.548** |

Bold rows are the bench's printed seed figures. Seeds 3 and 5 used up their 3 lock runs without a code within one of the line's crossing. Seed 6 read +0.63 % at code 0 in band 9 after its move from band 8, so its trim could not reach 8 fref (see the note on a seed that the trim could not bring to 8 fref). Seed 7 did not settle. Over the four printed seeds the worst is 0.764 ps (seed 4, ph7-ph8), and the largest error of any run is 1.187 ps (seed 2 at code 375, 13.5 ps of margin from its turn-over), against the specification's 2.0 ps.

Four things came out of this run that the bench does not yet handle:

- The margin is far from straight in the code. Seed 1 moved 0.09 ps a code between codes 303 and 306 and 0.68 ps a code between 306 and 318, and seed 3 moved 1.6 ps a code between 196 and 211, against 0.463 for the mismatch-free ring. The injection-instant phase moves with it (seed 2 by 25 ps over 42 codes), which fits a phase response that is flat near its lock point. A straight line through the runs then takes 3 runs or more, and a bracketing search on the margin's sign would serve better.
- Under mismatch the seeds' margins at the mismatch-free ring's offset to its turn-over spread from -13 to +13.5 ps, so a seed's own offset moves its tracking point by tens of codes.
- Seed 7 did not settle within the cap of 20 reference cycles. After the pull-in its injection-instant phase kept moving by about 60 fs a cycle with a ratio near 0.95 (80.7 ps at cycle 7, 79.8 ps at cycle 20), which the rule reads as about 1 ps still to come.
- Seed 6's bias leaves it outside the trim's reach in two bands, as before.

## Open points

- No run of the bench has printed `spacing_error_ps`. Only tt has run (4 of 8 seeds), and ss and ff have not.
- The turn-over search needs a bracketing rule for a margin that bends, and the settle rule needs an answer for a seed whose phase creeps after its pull-in (seed 7).
- The seed's own offset in bb_sample's flop is not in its tracking point.
- The bias of seed 6 at band 5 runs close to its rails (see the note on a seed that the trim could not bring to 8 fref). The bench moves such a seed one band, as the band search would.
