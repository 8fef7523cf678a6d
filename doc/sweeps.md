# Benches run from make

The model, phase-spacing and reference-stop benches, and the loop bench's restarts for the
deterministic jitter, take more CPU time than the architecture's table leaves in signoff's own runs.
They run from make at one corner (`make model CORNER=tt` and so on, configuration
`signoff/sweeps.toml`), and their results are kept here, misses included. All of them are on the
schematic, and every row figure of the model bench comes from the model with the parameters that
the same run measured.

## Model bench

`make model CORNER=tt` on commit 8d199c1 (circuits of the `.ci/run` of 9be08d0), 24.2 CPU-minutes.
The parameters it wrote are in `doc/results/model_params_tt.json`, whose source field says where
each comes from. signoff sim exits non-zero because freq_hold is missed.

| Row | Limit | tt |
|---|---|---|
| rj, an estimate from the impulse sensitivity and .noise | at most 4 ps (stretch 3 ps) | 1.42 ps |
| cold_start | at most 4 us | 2.23 us |
| tracking_bw | at most 1 MHz | 0.065 MHz |
| freq_hold | at most 0.1 % | 0.203 % (missed) |
| monitor_latency | at most 1 window | 1 |
| monitor_false | 0 | 0 |

The block figures it measured on the way: f0 4.08 GHz in band 8 at trim 342, trim LSB 0.0265 %,
band step 4.32 %, Pmax 0.038 UI at strength 1 (0.049 UI scaled to full strength), pulse 114.2 ps,
lock point 43.6 ps, divider delay 31.8 ps, delta 7.9 ps at its own centred delay code 13, delay
step 0.59 ps, bias pole 2.56 MHz, bypassed settling 9.8 cycles (estimate), sampler jitter 0.35 ps
rms. freq_hold misses because delta holds the ring off 8 fref in tracking. The model's change of
the sampled error 10 cycles after a 0.5 % reference step is -23.4 ps (`step_change_ps`); the loop
bench does not yet take the same step, so step_agreement has no figure.

ss and ff have not run on these circuits.

## Reference-stop bench

`make refstop CORNER=tt` on commit a1d74bd (circuits of 9be08d0), 35.7 CPU-minutes: lock in band 8
at trim 256, a 10 ns stop, then eight returns spread over a ring period, each watched for three
injections (4.4 ns). The shortest high or low time on any phase is 45.48 % of a period (row
refstop_pulse, at least 40 %, met), at returns 0.625 and 0.75 of a period after the lock phase.
Over 7 ns of the stop the free-running period moved 0.0036 % and the bias 0.063 mV. The stop and
the windows are shorter than the architecture's (10 ns against 50 ns, 4.4 ns against 40 ns), as the
note on the reference-stop bench explains.

| Return, share of a ring period after the lock phase | 0 | 0.125 | 0.25 | 0.375 | 0.5 | 0.625 | 0.75 | 0.875 |
|---|---|---|---|---|---|---|---|---|
| shortest pulse (%) | 48.9 | 49.0 | 49.0 | 49.0 | 47.5 | 45.5 | 45.5 | 46.1 |

## Phase-spacing bench

`make spacing CORNER=tt` on commit a1d74bd. Seeds 1 to 4 locked and read a worst adjacent-phase
error of 0.48, 0.61, 0.90 and 0.62 ps (row phase_spacing, at most 2 ps). Seed 5 stopped with
"frequency does not rise with the trim code": with its own mismatch the trim curve in band 8 is not
monotonic between the two codes the bench reads. A seed that fails leaves the row without a figure,
so the bench printed none. The run was stopped during seed 6, so seeds 6 to 8 have no figure.

## Deterministic jitter at tracking's two codes

`make dj CORNER=tt` on commit 8d199c1 (circuits of 9be08d0), 57.3 CPU-minutes: the loop bench settled as in CI, then
restarted the settled loop at the codes either side of the tracking point that the sampler's margin
gives (+0.118 %, code 267.8), with the reference duty error of 1 ps in the worse sign (-1 ps). Both
restarts locked with 8 ring cycles a reference cycle. bb_sample read 1 in every cycle at code 268
and 0 in every cycle at code 267, so tracking toggles between these two codes.

| Code | bb_sample | dj, peak-to-peak TIE at 4.0 GHz (noiseless) |
|---|---|---|
| 267 | 0 | 4.13 ps |
| 268 | 1 | 4.46 ps |

dj_pp_ps = 4.46 ps against the specification's 4.0 ps, so the row is missed at tt by 0.46 ps. ss and
ff have not run.
