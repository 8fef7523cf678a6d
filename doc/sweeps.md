# Benches run from make

The model, phase-spacing and reference-stop benches each take more CPU a corner than the architecture's
table leaves them, so signoff's own runs do not hold them yet. They run from make at one corner
(`make model CORNER=tt`, `make spacing`, `make refstop`, with the configuration `signoff/sweeps.toml`), and
their results are kept here, misses included. Every figure is from the schematic, and every row figure of
the model bench comes from the model with the parameters that the same run measured. Each bench ran at one
corner at a time, beside other benches on the 8-core machine under the cap of 8 ngspice processes.

## Model bench

The bench measures blocks only: the phase response, the tuning grid, the divider and sampler delays, the
tracking point from four lock runs at two fixed trims either side of 8 fref at 400 and 500 MHz, the kicks
and .noise (`doc/notes/model_bench-tracking-point.md`). It ran at tt and ss on commit 889f8e5.

| Row | Specification | tt | ss |
|---|---|---|---|
| rj, an estimate from the impulse sensitivity and .noise | at most 4 ps | 0.859 ps | 0.862 ps |
| cold_start | at most 4 us | 2.157 us | 2.157 us |
| tracking_bw | at most 1 MHz | 0.0891 MHz | 0.0576 MHz |
| freq_hold, worst over 400 and 500 MHz | at most 0.1 % | 0.0717 % | 0.1204 %, missed |
| monitor_latency, monitor_false | at most 1 window, 0 | 1 window, 0 | 1 window, 0 |
| tracking point, 500 / 400 MHz | | +0.0157 / -0.0020 % | +0.0472 / +0.0657 % |
| cpu_min, cpu_cycle_min | | 71.2, 0.567 | 56.1, 0.539 |

At ss the miss comes from the relock after the -1 % step at 500 MHz, and the settled hold at 400 MHz
(0.1113 %) misses too. ff has not been run. The cost is set out in `doc/notes/model_bench-cpu.md`: the four
lock runs alone hold about 45 reference cycles of 500 MHz's length, against the table's 20 for the whole
bench.

The planted fault `tests/faults/model_row_sampler_replica.patch` (the sampler's copy of the injection
device at 2 fins instead of 4) moved freq_hold at tt from 0.0717 % to 0.3599 % on a copy of 889f8e5
(`doc/notes/model_bench-planted-fault.md`); ss and ff were not run with it.

## Phase spacing

The bench locks the mismatch-free deck, then runs 8 seeds side by side, each trimmed by lock runs to the
code next to where its bb_sample turns over (`doc/notes/spacing-bench.md`). At tt on commit 4e60cb0 (2 ps a
step) it took 221.2 CPU-minutes and printed no figure, because four seeds failed.

| Seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| code | 306 | 354 | | 292 | | | | 275 |
| worst adjacent pair | 0.483 ps | 0.692 ps | no turn-over in 3 runs | 0.764 ps | no turn-over in 3 runs | trim cannot reach 8 fref | not settled in 20 cycles | 0.548 ps |

A run of seed 3 at 4 ps moved its worst pair by 0.105 ps, more than a tenth of the margin, so the bench
keeps 2 ps (`doc/notes/spacing-step.md`).

## Reference stop

The bench locks, stops the reference for 50 ns at 4 ps a step, and returns it at eight phases over a ring
period side by side at 2 ps, each followed until its corrections pass their peak
(`doc/notes/refstop-bench.md`). At tt on commit 1a02104 the shortest pulse was 43.68 % (return at 0.625 of
a ring period, ph9) against at least 40 %, at 39.3 CPU-minutes. The ss run on 0ace4b7 ran every return and
then failed in its measurement, which 1d0e388 mended without a rerun. ff has not been run.
