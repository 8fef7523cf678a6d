# div8 alignment

The divider used to take div_rst on the tap of ph4. That flop sampled correctly only when rst crossed 10 ps or more before its clock, and at tt the tap of ph4 lands 103 to 118 ps after the reference edge over 4.0 to 3.2 GHz, so a logic delay of about 93 to 111 ps misaligned the divider by a ring cycle at some frequency (the review of the first loop, finding 19). We did not rerun the old circuit. The divider now takes div_rst on the falling edge of refb and then on the falling edge of its own clock, as the note on the div8 design describes, and the monitor takes cnt_en on the same refb edge.

## Testbench

dev/div8_sampler/div8_alignment.sp drives the injector's two reference buffer stages from a PULSE source through 50 ohm, and a ring-like edge on n0 at eight times the reference that rises 16 ps after each rising reference edge, where the loop bench at tt finds the locked ring. n0 feeds a phase buffer, and its tap drives the divider and the sampler at trim code 8. div_rst comes from a logic output cell, high for one reference period from a set fraction of the period after a rising edge. The testbench reads the delay from each of two later falling edges of refb to the next rising edge of q0, and bb_sample and div_state[3:0] before the next rising edge. It runs as `sh dev/run_dev.sh dev/div8_sampler/div8_alignment.sp tt RUNDIR reference=2n` (or 2.5n).

## Results

Schematic, tt, commit 3edd509, where the top and this testbench wire copy k of the divider to div_state k. Before that commit the copies of q1 to q3 went to div_state0 to div_state2 and q0 to div_state3, and the same runs read 0111 for the same state.

| Reference | div_rst delay after the rising edge (share of the period) | refb fall to q0 rise, two later edges (ps) | div_state[3:0] |
|---|---|---|---|
| 500 MHz | 0, 0.3, 0.5, 0.7, 0.95 | 47.96, 47.96 at every delay | 1110 at every delay |
| 400 MHz | 0, 0.3, 0.5, 0.7, 0.95 | 47.95, 47.95 at every delay | 1110 at every delay |

At a delay of half a period div_rst changes together with the falling edge, and the release then falls a reference cycle earlier or later, which leaves the same ring edge. The aligned pattern is therefore div_state[3:0] = 1110 (q1 to q3 high, q0 low), which is the model's ALIGNED_STATE and the logic's parameter. The closed loop at tt (loop bench, commit d47f656 plus the divider changes) also locked with the sample of the right sign after its release at reference cycle 1.

## Limits of these runs

- The retiming flop came up with its output high, so the divider was held from power-up to the first falling edge, and the runs show where the release lands rather than a recovery from a divider running a few ring cycles off.
- The lock point of 16 ps is the tt figure. We did not run ss or ff, nor the ring phase moved against the reference. The second retiming step has about 110 ps of margin on either side at 4 GHz, by design rather than by run.
