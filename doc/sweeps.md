# Benches run from make

The model, phase-spacing and reference-stop benches, and the loop bench's restarts for the
deterministic jitter, take more CPU time than the architecture's table leaves in signoff's own runs.
They run from make at one corner (`make model CORNER=tt`, `make spacing`, `make refstop`, `make dj`,
with the configuration `signoff/sweeps.toml` where the bench is not in `signoff/sumilo.toml`), and
their results are kept here, misses included. All of them are on the schematic, and every row figure
of the model bench comes from the model with the parameters that the same run measured.

The injector and the sample clock were changed after the runs below (the pulse from a chain of the
ring's own stage, the sample clock one stage later, commits 4d21378 to 7767e48). None of these benches
has run on the present circuits, so their figures are not repeated here. The last figure of each row,
with its commit, stands in `signoff/pending` as the record of that attempt.

## Model bench

`make params` (the model bench at tt, then its parameters written to
`tests/cases/model_params_tt.json`) ran on commit 95edbe9 with the old injector, 91.7 CPU-minutes.
It is the source of the parameter file that the logic bench uses today. On the merged tree the same
command stopped in its settled loop, because the loop bench's settle interface had changed; the call
was mended in 94c7002 and has not been run again.

## Reference-stop, phase-spacing and deterministic-jitter runs

`make refstop` and `make spacing` last ran on a1d74bd, and `make dj` on 8d199c1, all with the
injector and sampler of 9be08d0. The reference-stop bench still stops for 10 ns rather than the 50 ns
that the row names, and the spacing bench does not yet trim each seed to its tracking point.
