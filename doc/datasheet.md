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
  from the ring bench (schematic) in the `.ci/run` of commit fa6a469.
- `doc/phase_noise.png`: phase noise at 4.0 GHz by source from the model with the parameters that the
  model bench measured at tt on commit f1a24c6 (`make params`, schematic), an estimate from the impulse
  sensitivity and .noise.
- `doc/lock_transient.png`: the ph0 edge after each reference edge in the loop bench at tt, from the
  preset phase error until the settle rule held and the 4 cycles after (schematic, the `.ci/run` of
  commit fa6a469).

## CPU time

CPU time of each command bench at one corner, as printed by the bench (`cpu_min`, and `cpu_cycle_min` for one
reference cycle of its own deck) in the whole `.ci/run` of commit fa6a469 in a fresh clone on 2026-12-22, with
`signoff run -j 8`, every bench one ngspice process at a time, so no more than 8 at once. The signoff step took
49 minutes (the spec group 2916 s) and the whole `.ci/run` 51 minutes.

| Bench | tt | ss | ff | cpu_cycle_min (tt) | Architecture's table |
|---|---|---|---|---|---|
| ring (pilot, eight chained transients at about 125 steps a period, creep, two starts) | 22.9 | 20.4 | 23.4 | 1.36, a reference period of its deck | 10 |
| loop (code search, phase response with 26 points, sampler balance, warm-up, free run, closed loop until the movement still to come is under 0.1 ps, then 4 cycles) | 43.7 | 40.1 | 48.3 | 1.31, a reference cycle of the whole loop deck | 42 |
| bias (an operating point at each of 512 codes from the previous code's solution, nominal and 8 mismatch seeds one after another) | 4.2 | 4.0 | 4.0 | 0.0009, one code's solve | 2 |
| logic (38 cases under Icarus and Verilator, reset test), once | 4.4 | | | 1.8e-5, a simulated reference cycle | 6 with the flow |

Inside the loop bench the phase response took 15.9 / 10.2 / 15.6 CPU-minutes and the closed loop 24.4 / 22.5 /
21.1. The model bench (171.7 / 151.3 / 177.1 CPU-minutes at tt / ss / ff on f1a24c6, the three corners
sharing the machine), the loop bench's restarts for dj (`make dj`, 104.1 / 78.3 / 97.1 CPU-minutes for the whole
bench on 62a39a3), the spacing bench and the reference-stop bench (65.9 CPU-minutes at tt on 1174197) run from
make.
