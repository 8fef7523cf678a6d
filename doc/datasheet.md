# sumilo datasheet

sumilo multiplies a 400 to 500 MHz reference by 8 and gives sixteen phases at 3.2 to 4.0 GHz to the
samplers of four 32 Gb/s receive lanes. The ring is injected on every rising reference edge, one
TSPC flip-flop samples the ring divided by 8 at the falling edge, and the tracking accumulator turns
the sampled sign into the ring's fine trim. Every figure below is from the schematic (transistor
netlists with junction areas and 0.15 fF of wire on every local net) unless it says otherwise. No
layout exists yet. The edge-by-edge model (`doc/model.md`) closes the logic's loops in its testbench,
but its parameters are not yet measured at each corner in the signed-off runs, so no row of this
datasheet comes from it.

## Pins of the analog top level

The logic (`rtl/sumilo_logic.sv`, ports and registers in `rtl/README.md`) drives every control pin
from the buffered reference.

| Pin | Direction | Meaning |
|---|---|---|
| ref | in | reference, 400 to 500 MHz, 50 % duty within 1 ps |
| ph0 to ph15 | out | ph[k] rises at k/16 of the period; ph[k+8] is the complement of ph[k] |
| band[4:0] | in | coarse band, band 0 fastest |
| trim[8:0] | in | fine trim from the tracking accumulator, higher is faster |
| inj_en, str[1:0] | in | injection enable and strength |
| bias_en | in | bias enable |
| div_rst | in | divider alignment, retimed on refb's falling edge inside the divider |
| cnt_en, cnt_clr | in | monitor window, retimed on refb's falling edge inside the monitor, and clear |
| dly[3:0] | in | delay trim of the sampled bit's clock, 0.59 ps a step on average (tt) |
| refb | out | buffered reference for the logic |
| bb_sample | out | sampled divider output at the reference's falling edge, 1 when the ring runs fast |
| div_state[3:0] | out | divider bits q3 to q0 taken half a ring cycle from the sampled edge, 1110 when aligned |
| cnt[10:0] | out | monitor count |
| vdd, vss | supply | 0.7 V |

## Figures

The measured figures, with the run that made each, are in the results table of the README. Every
row of the specification that is not met yet is in `signoff/pending` with its reason.

## Blocks

Device counts are transistors, with every subcircuit expanded.

| Block | File | Devices | Main sizes |
|---|---|---|---|
| ring | circuits/ring.sp | 176 | 20-fin stage inverters at 21 nm, 4-fin keepers, 36-fin fixed and 22-fin trim footers and headers at 30 nm, band unit 0.8 fF with one switch fin a unit |
| injector | circuits/injector.sp | 220 | 12-fin reference input, 4 + 1 + 2 fin pull-up and pull-down segments on stage 0, equal dummies on stages 1 to 7, three replica stages for the pulse width |
| phase buffer | circuits/phase_buffer.sp | 6 | 20-fin input stage, 12/13-fin output and tap drivers |
| tap clock buffer | circuits/div8.sp (`div8_clock_buffer`) | 4 | 6-fin input and 16-fin output; one on every auxiliary tap, the divider's own included |
| div8 | circuits/div8.sp | 127 | TSPC Johnson counter behind its tap clock buffer, reset retimed on refb's falling edge, copies of the four bits for the alignment check |
| sampler | circuits/sampler.sp | 149 | TSPC flip-flops with keepers, sample clock through a replica of the injector and divider clock paths, 4-bit delay trim of binary-weighted loads |
| bias | circuits/bias.sp | 107 | beta multiplier, footer replica, binary 9-bit current DACs for vtn and vtp, 20 fF filters |
| monitor front end | circuits/monitor_counter.sp | 354 | enable retimed on refb's falling edge and synchronised on a ring phase, TSPC first bit, static master-slave upper bits |

## Plots

The plots are written by `benches/plots.py` from the folders of a signoff run (`make plots`).

- `doc/tuning.png`: free-running frequency of every band over the trim codes at tt and ss, from the
  ring bench (schematic) in the `.ci/run` of commit f7cb42f. The ff corner is left out because its
  ring bench stopped in that run.
- `doc/lock_transient.png`: the ph0 edge after each reference edge in the loop bench at tt, from the
  preset phase error until the phase has moved less than 1 ps in each of 4 cycles (schematic, the
  `.ci/run` of commit f7cb42f).

## CPU time

CPU time of each command bench at one corner, as printed by the bench (`cpu_min`) in the whole
`.ci/run` of commit f7cb42f in a fresh clone on 2026-12-20, with the seven bench runs sharing the
8-core machine. The whole run took 59 minutes and 229 CPU-minutes, the ring bench at ff stopping
part-way.

| Bench | tt | ss | ff | Architecture's table |
|---|---|---|---|---|
| ring (66 runs of about 1 ns at 1.25 ps) | 47.9 | 58.3 | stopped on a gmin-stepping warning | 15 |
| loop (code search, phase response, sampler balance, warm-up, free run, closed loop of 10 reference cycles) | 27.8 | 26.0 | 29.1 | 20 |
| logic (20 cases under Icarus and Verilator, reset test), once | 2.4 | | | 10 with the flow |

The ring and loop benches are over the table and stand in `signoff/pending`.
