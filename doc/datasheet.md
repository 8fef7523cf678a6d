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
| inj_en, str[1:0] | in | injection enable and strength; the logic applies strength 3 |
| bias_en | in | bias enable |
| bypass | in | 1 shorts the starving bias's filter resistor, for reset and the searches |
| div_rst | in | divider alignment, retimed on refb's falling edge inside the divider |
| cnt_en, cnt_clr | in | monitor window, retimed on refb's falling edge inside the monitor, and clear |
| dly[3:0] | in | delay trim of the sampled bit's clock, 0.59 ps a step on average (tt); the logic resets it to 8 |
| refb | out | buffered reference for the logic |
| bb_sample | out | sampled divider output at the reference's falling edge, 1 when the ring runs fast |
| div_state[3:0] | out | divider bits q3 to q0 taken half a ring cycle from the sampled edge, 1110 when aligned |
| bb_early | out | divider output sampled w_early before bb_sample's decision, 1 when the ring runs fast beyond the window |
| bb_late | out | divider output sampled w_late after bb_sample's decision, 0 when the ring runs slow beyond the window |
| cnt[10:0] | out | monitor count |
| vdd, vss | supply | 0.7 V |

The window flops follow the delay code with bb_sample's flop. At code 8, w_early is 7.97 / 7.02 / 8.03 ps and w_late 8.45 / 7.26 / 8.91 ps at tt / ss / ff (`benches/window.py` on e8de6aa, schematic).

## Figures

The measured figures, with the run that made each, are in the results table of the README. Every
row of the specification that is not met yet is in `signoff/pending` with its reason.

## Blocks

Device counts are transistors, with every subcircuit expanded.

| Block | File | Devices | Main sizes |
|---|---|---|---|
| ring | circuits/ring.sp | 256 | 28-fin stage inverters at 21 nm, 14-fin keepers, 50-fin fixed and 42-fin trim footers and headers at 30 nm, binary band plates of 0.95 fF units with gated ties that hold an off plate's switch reverse-biased |
| injector | circuits/injector.sp | 558 | 12-fin reference input into a chain of nine of the ring's own stages loaded like ring nodes; the pulse runs from the first stage's output to the ninth's, eight stage delays; refb and the pulse clock leave after the first stage and the sample clock after the second; pull-up and pull-down segments (2-fin switch and 6-fin follower at base, 3 and 8 fins at strength 3) into stages 7 and 0 with equal dummies on stages 1 to 6 |
| phase buffer | circuits/phase_buffer.sp | 6 | 20-fin input stage, 12/13-fin output and tap drivers |
| tap clock buffer | circuits/div8.sp (`div8_clock_buffer`) | 4 | 6-fin input and 16-fin output; one on every auxiliary tap, the divider's own included |
| div8 | circuits/div8.sp | 127 | TSPC Johnson counter behind its tap clock buffer, reset retimed on refb's falling edge, copies of the four bits for the alignment check |
| sampler | circuits/sampler.sp | 198 | TSPC flip-flops with keepers (bb_sample, the four divider bits, and the early and late window flops behind 10-fin PMOS pass delays), clocked from the injector's sample clock through a replica of the pulse gate, segment driver, injection device and divider clock path with a 4-fin offset load, 4-bit delay trim of binary-weighted loads |
| bias | circuits/bias.sp | 113 | beta multiplier, footer replica, 9-bit current-steered DACs for vtn and vtp, 400 kOhm and 100 fF filters with a bypass switch across each resistor |
| monitor front end | circuits/monitor_counter.sp | 354 | enable retimed on refb's falling edge and synchronised on a ring phase, TSPC first bit, static master-slave upper bits |

## Plots

The tuning and lock plots are written by `benches/lib/plots.py` from the folders of a signoff run (`make plots`). The phase-noise plot is written by `python3 benches/model_bench.py plot PARAMS doc/phase_noise.png` from a model bench run's parameter file.

- `doc/tuning.png`: free-running frequency of every band at trim codes 0 and 511 at tt, ss and ff,
  from the ring bench (schematic) in the `.ci/run` of commit 767334c.
- `doc/phase_noise.png`: phase noise at 4.0 GHz by source from the model with the parameters that the
  model bench measured at tt on commit f1a24c6 (`make params`, schematic), an estimate from the impulse
  sensitivity and .noise.
- `doc/lock_transient.png`: the ph0 edge after each reference edge in the loop bench at tt, from the
  preset phase error until the settle rule held and the 4 cycles after (schematic, the `.ci/run` of
  commit 767334c).

## CPU time

CPU time of each command bench at one corner, as printed by the bench (`cpu_min`, and `cpu_cycle_min` for one
reference cycle of its own deck) in the whole `.ci/run` of commit 767334c in a fresh clone on 2026-12-22, with
`signoff run -j 8` and every ngspice run holding one of 8 slot locks, so no more than 8 processes at once. The
spec group took 2210 s, the two planted faults 132 s, and the whole `.ci/run` 40 minutes.

| Bench | tt | ss | ff | cpu_cycle_min (tt) | Architecture's table |
|---|---|---|---|---|---|
| ring (eight chained transients at about 125 steps a period, creep, two starts) | 10.6 | 9.5 | 10.9 | 0.63, a reference period of its deck | 10 |
| loop (code search, phase response with its points side by side, sampler balance, warm-up, free run, closed loop until the movement still to come is under 0.1 ps and 4 cycles, then tracking's codes and the 0.5 % step side by side) | 57.6 | 45.0 | 52.3 | 0.67, a reference cycle of the whole loop deck | 42 |
| bias (512 codes in one ngspice session a run, nominal and 8 mismatch seeds) | 1.6 | 1.5 | 1.4 | 0.00035, one code's solve | 2 |
| logic (38 cases under Icarus and Verilator, reset test), once | 1.6 | | | 6.4e-6, a simulated reference cycle | 6 with the flow |

Inside the loop bench the phase response took 5.7 / 3.7 / 5.6 CPU-minutes, the closed loop 10.7 / 11.2 / 13.1
and the side-by-side runs at tracking's codes and the step 38.4 / 27.0 / 30.0 (three runs at tt, where the first
pair read one sign). The model bench (71.2 / 56.1 CPU-minutes at tt / ss on 889f8e5), the spacing bench (221.2
at tt on 4e60cb0) and the reference-stop bench (39.3 at tt on 1a02104) run from make.
