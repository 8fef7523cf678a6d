# Benches run from make

The model, phase-spacing and reference-stop benches, and the loop bench's restarts for the
deterministic jitter, take more CPU time than the architecture's table leaves in signoff's own runs.
They run from make at one corner (`make model CORNER=tt`, `make spacing`, `make refstop`, `make dj`,
with the configuration `signoff/sweeps.toml` where the bench is not in `signoff/sumilo.toml`), and
their results are kept here, misses included. All of them are on the schematic, and every row figure
of the model bench comes from the model with the parameters that the same run measured.

The injector and the sample clock were changed after the reference-stop and phase-spacing runs
below (the pulse from a chain of the ring's own stage, the sample clock one stage later, commits
4d21378 to 7767e48), so their figures are not repeated here. The last figure of
each of those rows, with its commit, stands in `signoff/pending` as the record of that attempt.

## Model bench

The model bench ran at tt, ss and ff on commit f1a24c6, the present circuits with the sampler's window
flops, the three side by side: tt by `make params`, ss and ff each in a work tree of the same commit through a
development configuration that gives the bench 240 minutes instead of the 120 of `signoff/sweeps.toml`, at
the lowest scheduling priority. Every row figure comes from the model with the parameters that the same run
measured on the schematic. rj is an estimate from the impulse sensitivity and .noise. freq_hold is the worst
over 400 and 500 MHz, each with delta from the run's own settled loop at that frequency, of the settled loop's
hold and the worst error with lock high after the +1 % and -1 % steps' relock (doc/model.md, Rows).

| Row | tt | ss | ff | Limit |
|---|---|---|---|---|
| rj, 10 kHz to 250 MHz (estimate) | 0.850 ps | 0.856 ps | 0.435 ps | at most 4 ps |
| cold_start | 2.19 us | 2.27 us | 2.57 us | at most 4 us |
| tracking_bw | 0.104 MHz | not measured (see below) | 0.219 MHz | at most 1 MHz |
| freq_hold | 0.0931 % | 0.0965 % | 0.0712 % | at most 0.1 % |
| monitor_latency | 1 window | 1 window | 1 window | at most 1 |
| monitor_false | 0 | 0 | 0 | at most 0 |
| model's sampled phase change 10 cycles after a +0.5 % step | -15.26 ps | -17.03 ps | -15.96 ps | (the loop bench's side is not built) |
| CPU-minutes | 171.7 | 151.3 | 177.1 | 42 in the table |

| Part of freq_hold | tt | ss | ff |
|---|---|---|---|
| delta without duty error, settled loop at 500 MHz | -0.39 ps | -0.72 ps | -0.66 ps |
| delta without duty error, settled loop at 400 MHz | -1.67 ps | -2.48 ps | -0.67 ps |
| settled hold at 500 MHz | 0.0578 % | 0.0627 % | 0.0712 % |
| settled hold at 400 MHz | 0.0931 % | 0.0965 % | 0.0514 % |
| locked error after the +1 % / -1 % relock at 500 MHz | 0.0653 / 0.0070 % | 0.0407 / 0.0571 % | 0.0343 / 0.0360 % |
| locked error after the +1 % / -1 % relock at 400 MHz | 0.0920 / 0.0800 % | 0.0836 / 0.0670 % | 0.0326 / 0.0415 % |
| window widths, early and late | 7.97, 8.45 ps | 7.02, 7.26 ps | 8.03, 8.91 ps |

freq_hold is met at every corner, with 0.007 % of margin at tt and 0.0035 % at ss, both set by the settled loop
at 400 MHz. At ss the tracking bandwidth was not measured: the bench's 1-code step reached 0.54 of its trim
change in the 4393 cycles that its rate estimate allowed (doc/notes/model_bench-tracking-cycles.md).

The logic bench's parameter file, `tests/cases/model_params_tt.json`, holds the parameters of the tt run
above, copied by `make params`. The logic bench on them (`make logic` on fa6a469, Icarus and Verilator with
identical figures) read failures = 0 and reset_unknown_outputs = 0 over its 38 cases.

## Deterministic jitter and the tracking point

`make dj CORNER=C` ran at tt, ss and ff on commit 62a39a3 (the circuits and loop bench of the
present tree, which since prints one more figure, the duty error it ran with). Each run went through a
development configuration that gave the loop bench a longer time limit than its 90 minutes, with
`LOOP_TOGGLE_RUNS=3`; `make dj` now runs the same command from its own entry in `signoff/sweeps.toml`,
whose limit is 180 minutes. After the settled loop the bench restarts it at trim codes around the tracking
point, with the reference 1 ps longer or shorter than half high, whichever sign puts the tracking point
farther from zero error, and looks for two adjacent codes whose samples read opposite signs.

| Corner | Duty error | Tracking point from G | Codes run (sample) | Pair | dj_pp | cpu_min |
|---|---|---|---|---|---|---|
| tt | +1 ps | -0.046 %, code 291.9 | 292 (0), 293 (0), 294 (1) | 293 and 294 | 3.547 ps | 104.1 |
| ss | +1 ps | -0.031 %, code 181.5 | 182 (0), 183 (1) | 182 and 183 | 3.831 ps | 78.3 |
| ff | -1 ps | +0.050 %, code 292.2 | 292 (1), 289 (0), 290 (0) | none within 3 runs | not printed (2.92 to 3.21 ps at the codes run) | 97.1 |

dj is within the specification's 4 ps at tt and ss, with 0.45 ps and 0.17 ps of margin. At tt the
search found the turn-over 1.6 codes above the point that G placed, so the tracking point there lies
about 0.03 % nearer zero error than the estimate (1.6 codes of about 0.022 % in the model's tuning table). At ff the three runs left code 291 untried, so dj is
not printed there. Every run locked with exactly 8 ring cycles a reference cycle.

## Loop at 400 MHz

The loop bench ran at tt with a 400 MHz reference on commit 62a39a3 (`LOOP_REFERENCE=400e6`, through
the same development configuration). It locked in band 14 at trim 314 after 10 cycles. With the
reference 1 ps over half high delta was -1.895 ps (-0.895 ps without duty error), G 12.09 from an
in-loop slope of 0.497, so the tracking point at the worse duty sign is -0.050 %, an estimate from G.
With the ring bench's largest LSB (0.0294 % at tt) and a DNL of 0.5 the hold budget is 0.094 %
against 0.1 %. Power was 1.67 mW and the bench took 49.6 CPU-minutes.

## Reference-stop and phase-spacing runs

Both benches now take the lock point from an injection run of their own invocation and open every measured
window only after the settle rule holds (doc/notes/lockstate-placement.md). `make refstop` ran at tt on
1174197 (schematic, through `signoff/sweeps.toml`): the ring locked in band 8 at trim 288, settled at cycle 6
with 0.094 ps still to come, and the shortest pulse over the 10.9 ns before the stop and the eight returns was
43.68 % of a period, from the returns at 0.625 and 0.75 of a period after the lock phase (row refstop_pulse,
at least 40 %). The stop is still 10 ns, not the 50 ns that the row names. The bench took 65.9 CPU-minutes and
1.125 CPU-minutes a reference cycle of its lock deck, on a machine at a load of 9 to 13.

`make spacing` at tt on 65cbd92 was stopped after two of its eight seeds, when the run that started it ended.
Seed 1 read a worst adjacent pair of 0.469 ps (ph14 to ph15) and seed 2 0.714 ps (ph7 to ph8), each settled at
cycle 4 and trimmed to zero free-running error, not yet to its tracking point. No spacing figure of the whole
bench exists. The runs at ss, which had stopped in their band choice, now pass it
(doc/notes/lockstate-band-probe.md); a reference-stop run at ss on 65cbd92 was stopped in its injection run.
