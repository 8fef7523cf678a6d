# Benches run from make

The model, phase-spacing and reference-stop benches, and the loop bench's restarts for the
deterministic jitter, take more CPU time than the architecture's table leaves in signoff's own runs.
They run from make at one corner (`make model CORNER=tt`, `make spacing`, `make refstop`, `make dj`,
with the configuration `signoff/sweeps.toml` where the bench is not in `signoff/sumilo.toml`), and
their results are kept here, misses included. All of them are on the schematic, and every row figure
of the model bench comes from the model with the parameters that the same run measured.

The injector and the sample clock were changed after the reference-stop, phase-spacing and
deterministic-jitter runs below (the pulse from a chain of the ring's own stage, the sample clock one
stage later, commits 4d21378 to 7767e48), so their figures are not repeated here. The last figure of
each of those rows, with its commit, stands in `signoff/pending` as the record of that attempt.

## Model bench

`make model CORNER=C` ran at tt, ss and ff on commit 849be48, the present circuits (sampler offset of
4 fins), one corner to a work tree, beside other runs. Every row is met at every corner. rj is an
estimate from the impulse sensitivity and .noise.

| Row | tt | ss | ff | Limit |
|---|---|---|---|---|
| rj, 10 kHz to 250 MHz (estimate) | 0.859 ps | 0.861 ps | 0.435 ps | at most 4 ps |
| cold_start | 2.19 us | 2.16 us | 2.44 us | at most 4 us |
| tracking_bw | 0.136 MHz | 0.044 MHz | 0.225 MHz | at most 1 MHz |
| freq_hold | 0.0578 % | 0.0632 % | 0.0718 % | at most 0.1 % |
| monitor_latency | 1 window | 1 window | 1 window | at most 1 |
| monitor_false | 0 | 0 | 0 | at most 0 |
| model's sampled phase change 10 cycles after a +0.5 % step | -18.76 ps | -17.65 ps | -17.91 ps | (the loop bench's side is not built) |
| delta without duty error, from the settled transistor loop | -0.37 ps | -0.07 ps | +0.85 ps | |
| CPU-minutes | 116.3 | 92.95 | 119.4 | 18 in the table |

Earlier runs of the same bench on a073f5a (tt, ff) and de915db (ss), with the 2-fin sampler offset
and the loop's delta taken as if it had no duty error, read freq_hold 0.0577 / 0.0624 / 0.1075 %; ff
missed there (doc/notes/sampler-delta-corners.md). Those runs also found the bench's single probed band
at ss and its tracking step under one code (doc/notes/model_bench-single-probe.md,
doc/notes/model_bench-tracking-step.md).

The logic bench's parameter file, `tests/cases/model_params_tt.json`, is still the one that
`make params` wrote on 95edbe9 with the old injector. The tt run above finished after the last
`.ci/run` had started, so its parameters were not published into the file.

## Reference-stop, phase-spacing and deterministic-jitter runs

`make refstop` and `make spacing` last ran on a1d74bd, and `make dj` on 8d199c1, all with the
injector and sampler of 9be08d0. The reference-stop bench still stops for 10 ns rather than the 50 ns
that the row names, and the spacing bench does not yet trim each seed to its tracking point.
