# sumilo datasheet

sumilo multiplies a 400 to 500 MHz reference by 8 and gives sixteen phases at 3.2 to 4.0 GHz to the
samplers of four 32 Gb/s receive lanes. The ring is injected on every rising reference edge, one
TSPC flip-flop samples the ring divided by 8 at the falling edge, and the tracking accumulator turns
the sampled sign into the ring's fine trim. Every figure below is from the schematic (transistor
netlists with junction areas and 0.15 fF of wire on every local net) unless it says otherwise. No
layout exists yet, and the model is not built yet.

## Pins

| Pin | Direction | Meaning |
|---|---|---|
| ref | in | reference, 400 to 500 MHz, 50 % duty within 1 ps |
| ph0 to ph15 | out | ph[k] rises at k/16 of the period; ph[k+8] is the complement of ph[k] |
| band[4:0] | in | coarse band, band 0 fastest |
| trim[8:0] | in | fine trim from the tracking accumulator, higher is faster |
| inj_en, str[1:0] | in | injection enable and strength |
| bias_en | in | bias enable |
| div_rst | in | divider reset, retimed on ph4 inside the divider |
| cnt_en, cnt_clr | in | monitor window and clear |
| refb | out | buffered reference for the logic |
| bb_sample, div_state[2:0] | out | sampled divider output and the other three divider bits |
| cnt[10:0] | out | monitor count |
| vdd, vss | supply | 0.7 V |

## Figures

The measured figures, with the run that made each, are in the results table of the README. Every
row of the specification that is not met yet is in `signoff/pending` with its reason.

## Blocks

| Block | File | Devices | Main sizes |
|---|---|---|---|
| ring | circuits/ring.sp | 192 | 20-fin stage inverters at 21 nm, 4-fin keepers, 36-fin fixed and 22-fin trim footers and headers at 30 nm, band unit 0.8 fF with one switch fin a unit |
| injector | circuits/injector.sp | 240 | 12-fin reference input, 4 + 1 + 2 fin pull-up and pull-down segments on stage 0, equal dummies on stages 1 to 7, three replica stages for the pulse width |
| phase buffer | circuits/phase_buffer.sp | 6 | 8-fin input stage, 8/9-fin output and tap drivers |
| div8 | circuits/div8.sp | 59 | TSPC Johnson counter, reset retimed on ph4 |
| sampler | circuits/sampler.sp | 104 | four TSPC flip-flops with keepers, sample clock through a replica of the injector and divider clock paths |
| bias | circuits/bias.sp | 107 | beta multiplier, footer replica, binary 9-bit current DACs for vtn and vtp, 20 fF filters |
| monitor front end | circuits/monitor_counter.sp | 338 | two-stage TSPC enable synchroniser, TSPC first bit, static master-slave upper bits |

## Plots

The plots are written by `benches/plots.py` from the folders of a signoff run.

- `doc/tuning.png`: free-running frequency of every band over the trim codes at tt, ss and ff, from
  the ring bench (schematic, `signoff sim signoff/sumilo.toml ring` at each corner on commit 31fc964).
- `doc/lock_transient.png`: the ph0 edge after each reference edge in the loop bench at tt, from the
  start error of -0.20 UI until the phase has moved less than 1 ps in each of 4 cycles (schematic,
  `signoff sim signoff/sumilo.toml loop --corner tt` on commit 31fc964).

## CPU time

CPU time of each command bench at one corner, as printed by the bench (`cpu_min`) in the whole
`.ci/run` of commit b52de57 in a fresh clone on 2026-12-20, with the six bench runs sharing the 8-core
machine. The whole run took 53 minutes and 206 CPU-minutes.

| Bench | tt | ss | ff | Architecture's table |
|---|---|---|---|---|
| ring (66 runs of about 1 ns at 1.25 ps) | 42.3 | 52.6 | 34.9 | 15 |
| loop (code search, phase response, sampler balance, warm-up, free run, closed loop of 11 or 12 reference cycles) | 25.3 | 24.8 | 25.9 | 20 |

Both benches are over the table and stand in `signoff/pending`.
