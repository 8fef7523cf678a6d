# Loop model

The model in `model/` steps the loop one reference period at a time, from rising edge n to rising edge n+1, and inside each period it places every ring edge, divider edge and sample. It is the plant around which the logic's cocotb bench closes its loops, and it gives the rows that the specification assigns to the model. Its parameters come from block simulations at one corner, written by the model bench (`benches/characterise.py`, `make model CORNER=...`). `make params` runs that bench at tt and writes its parameters to `tests/cases/model_params_tt.json`, whose first `source` line names the command and the commit of the run.

## Equations

The ring runs at T(band, trim) from the tuning table, with the trim taken through the starving-bias filter. Its phase error e is counted in UI against the lock point of each rising edge (positive means the ring is early, so fast). With the ideal period T0 = Tref/8 and a free-running error eps = T0/T - 1:

- Injection at a rising edge whose inj_en was set in the cycle before: e becomes e - P_s(e), with P_s the phase response measured at strength s, read periodically in e. A strength with no measured response stops the model with an error.
- Free run to the next rising edge: e grows by Tref/T - 8, which is 8 eps.
- Lock: P(e) = 8 eps, so the lock range is the smaller peak of P over 8, and near the lock point e = 8 eps / beta.
- Sampled error at the falling edge, four ring cycles after the injection: e_s = e - P(e) + 4 eps, which near the lock point is G eps with G = 4 (2/beta - 1).
- Sampler offset at delay code c: delta + (c - c_delta) step - duty error, where delta was measured at code c_delta and step is the measured change of delta for one code up. A larger code delays the decision, so step is negative.
- bb_sample is 1 when e_s T0 is above the offset, so tracking holds eps at offset / (G T0).
- The window flops read the divider output at the same decision less w_early and plus w_late: bb_early is 1 when e_s T0 is above the offset plus w_early, and bb_late is 0 when e_s T0 is below the offset less w_late. The window is therefore centred on the tracking point, and at G and T0 it spans free-running errors of offset / (G T0) plus w_early / (G T0) and less w_late / (G T0).
- Bias: a first-order lag from the trim code to the trim that the ring sees, through the measured pole, or with bypass high one that settles a full-scale step to one code within the measured number of reference cycles.
- Noise: every ring cycle carries white period jitter sigma_c, with sigma_c^2 = L(1 MHz) (1 MHz)^2 / f0^3 from the white-FM level. Flicker FM and the starving bias's FM noise change the period once a reference cycle, the flicker from 13 first-order sources between 100 Hz and 100 MHz and the bias through its own pole. The injector's jitter moves the injection instant and the sampler's the decision instant.

The divider is a Johnson count stepped by every ring edge. div_rst high at a falling edge sets the count so that q0 rises on the ring edge nearest the measured instant (the fourth ring edge after the injection). The monitor counter counts ring edges while the window is open, and the window opens and closes at the falling edge. cnt_clr holds the count at zero.

## Conventions

| Quantity | Convention |
|---|---|
| phase_error_ui | ring phase at rising edge n+1 against its lock point, before that edge's injection, wrapped to plus or minus half a UI, positive when the ring is early |
| frequency_error | free-running frequency over 8 fref, less 1, from the tuning table (no noise), NaN while the ring is stopped |
| sample_error_ui | ring phase at the measured edge against its lock point |
| div_state | bit k is qk of the divider (q0 is the output), read half a ring cycle before the measured edge |
| ALIGNED_STATE | 0b1110: q1 to q3 high and q0 about to rise. A divider k = 1 to 7 ring cycles ahead reads 1111, 1101, 1001, 0001, 0000, 0010 and 0110 |
| delta | the divider edge of a ring at its lock point minus the sampler's decision, so a negative delta holds the ring slow |
| duty error | reference high time minus half a period, so a late falling edge lowers the sampler offset |
| sample_delay | delays the decision, so each code up lowers the offset by the magnitude of the step; `Controls` starts at the logic's reset code 8 |
| div8_edges | times of q0's rising edges caused by the ring edges of the period, from rising edge n, divider delay included |
| bb_early, bb_late | the divider output at the decision less w_early and plus w_late, with the sampler's jitter of that cycle shared by all three flops; 1 and 0 respectively mean the ring is fast or slow beyond the window |

The ring starts cold. After bias_en rises it starts at the first rising edge that comes 50 ns or more later, at a random phase, with the trim settled at its code. bias_en low stops it at once, and the divider then holds its count. `Loop.preset(controls, phase_error_ui, divider_offset)` starts a warm ring instead, with the divider aligned or offset by whole ring cycles. `Loop.gap(duration_s, controls)` lets the ring run free between the last rising edge and the returning one. The next injection then pulls the ring to the nearest lock point, so a gap that is not a whole number of reference periods leaves the divider misaligned.

## Parameters

Every field is required, and `Params.load` fails on a missing, extra or garbled one. The ring's white level follows from the timing diffusion D of the impulse-sensitivity analysis (s^2 of jitter a second) as L(1 MHz) = f0^2 D / (1 MHz)^2, and the flicker corner is the offset where the flicker FM equals it. The model bench measures them as follows.

- Tuning: every band that 8 times a 400 to 500 MHz reference uses, with a neighbour on each side, at trims 0, 128, 256, 384 and 511. Each trim is one transient from its own operating point at 2 ps a step (125 steps a period at 4 GHz), stopped after each band's segment, its band sources changed and resumed. The frequency is read over the last two periods of each segment. Bands outside the grid are estimates on the period's straight line over the band code.
- Injection: P(e), beta, Pmax and the pulse width from the injection bench at the strength that the logic applies after reset (3), with no scaling to other strengths. The response holds eight points over the period and two at 0.04 UI either side of the stable point.
- delta: the loop bench's own delta (the sampled lead G eps T0 less the sampler's margin), in the whole transistor loop settled by `benches/loop.py`'s functions at the logic's strength and delay code, averaged over its measured cycles. The loop is settled twice, with a 500 MHz and with a 400 MHz reference. `model_params.json` carries the 500 MHz delta, and `model_params_400mhz.json` beside it holds the same block parameters with the 400 MHz delta.
- Delay step: the sampler alone, its clock delay from refb at codes 0, 8 and 15, from the lowest to the highest code, with its sign turned.
- Noise: as the note on the model bench's method describes.

Each settled loop is a child process of the bench with a folder of its own (`loop_500mhz/`, `loop_400mhz/`), because `benches/loop.py` takes its reference from LOOP_REFERENCE when it is imported. Both start with the bench and run beside the block runs, one ngspice process at a time each, and wait for the lock point and slope of the phase response, which the bench writes to their stdin. While the five trims of the tuning grid run side by side the bench therefore runs seven ngspice processes at once, and otherwise three. `cpu_cycle_min` is the CPU-minutes of one reference cycle of the 500 MHz loop's closed-loop deck in the same run, and the bench names that deck on stderr beside the 400 MHz deck's rate.

The tt values in `tests/cases/model_params_tt.json`, from the model bench at tt on commit f1a24c6 (`make params`, schematic), copied into the file by the model bench's `publish` step (then `benches/characterise.py`, now `benches/model_bench.py`):

| Field | Meaning | tt |
|---|---|---|
| tuning.frequency_hz | frequency over band (rows) and trim (columns 0, 128, 256, 384, 511) | bands 4 to 18 measured, 4.013 GHz at band 7 and trim 172 (schematic); the other bands estimates |
| trim LSB | derived from the table | 0.0263 % mean in band 7 (schematic) |
| injection.response | P(e) at the measured strength | strength 3 only, 26 points: eight over the period, eleven 0.01 UI apart within 0.05 UI of the lock point, and seven more that leave no gap over 0.03 UI out to 0.15 UI either side (schematic) |
| injection.pmax_ui, beta | smaller peak and slope at the lock point, strength 3 | 0.0605 UI, 0.543 (schematic) |
| injection.pulse_width_s | steady pulse on a train of edges | 127.7 ps (schematic) |
| timing.lock_point_s | ring edge after the reference's rising edge, in lock | 77.8 ps (schematic) |
| timing.divider_delay_s | ring edge to q0 | 31.9 ps (schematic) |
| timing.delta_s, delta_code | delta without duty error in the settled loop and the code it was taken at | -0.39 ps at code 8 with a 500 MHz reference, -1.67 ps in the 400 MHz file (schematic) |
| timing.sample_delay_step_s | change of delta for one code up | -0.60 ps (schematic) |
| timing.window_early_s, window_late_s | the early and late window flops' decisions against bb_sample's | 7.97 ps and 8.45 ps (schematic) |
| timing.duty_error_s | reference duty error | 0, and the rows apply 1 ps of either sign; the settled loop runs with its reference 1 ps over half high, and the model bench adds that 1 ps back to delta |
| bias.pole_hz, bypass_settle_cycles, start_s | starving-bias filter and start | 2.54 MHz, 8.5 cycles (estimate from the pole), 50 ns (estimate) |
| noise.ring_white_dbc, ring_flicker_corner_hz | ring white FM at 1 MHz from f0, flicker corner | -86.5 dBc/Hz at 4.01 GHz, 70 kHz (estimates from ISF and .noise) |
| noise.bias_dbc | starving-bias FM at 1 MHz before the pole | -71.2 dBc/Hz (estimate from .noise) |
| noise.buffer_rms_s, injector_rms_s, sampler_rms_s | jitter per edge, injection and sample | 35 fs and 335 fs (estimates from ISF and .noise), injector 0.2 ps (estimate, not run) |

## Rows

`model/rows.py` computes each row from a Params set, at the logic's delay code.

- `rj_rms_ps` integrates the time-error spectrum of every source from 10 kHz to 250 MHz at 8 fref. The ring's white and flicker FM and the starving bias pass the injection's high-pass, whose corner is beta fref / (2 pi). The injector's jitter passes its low-pass, and the buffers add a white floor. It is an estimate, and `rj_parts_ps` gives the parts by source for `plot_phase_noise`.
- The sampler reaches the output only through the trim. `sampler_part_s` runs the tracked loop for 2^17 reference cycles with the sampler as its only noise and again with no noise, and takes the in-band power of the ring edge's wander against its lock point in the first, less that in the second. The noiseless loop's wander is the trim's dither between two codes, which is deterministic and belongs to dj, so a sampler whose noise is small against that dither adds nothing. The wander is taken at the reference edge, before the injection, which overstates the output's by up to beta/2.
- `tracking_bw_mhz` steps the reference by a quarter of the sampled jitter's worth of frequency, but never by less than one trim code (below a code the loop follows only by the duty of its dither, and a 0.17-code step at tt reached about half its trim change in 14248 cycles), in lock with the behavioural accumulator (9 integer and 9 fraction bits, as the logic's tracking accumulator). It runs a stepped and an unstepped copy of each seed with the same noise, and the bandwidth is 1/(2 pi tau), with tau the time that their mean difference takes to reach 63 % of the needed trim change.
- `freq_hold_pct` is the worst over 400 and 500 MHz, each frequency with its own delta, of two parts. The settled part is the largest free-running error over 4 seeds of 4000 tracked cycles from the settled code, at either sign of a 1 ps duty error. The relock part is the logic bench's `locked_error_after_relock_pct` for its +1 % and -1 % reference steps at that frequency (`reference_step_up_1pct_400mhz` and the like), the worst free-running error over the cycles with lock high after the step and the relock that follows, with the logic under Icarus around the model on that frequency's parameter file. A step case that is missing, or whose lock never returned, leaves the row unmeasured and fails the bench after its other figures. The bench prints `freq_hold_400_pct`, `freq_hold_500_pct` and the settled parts (`freq_hold_settled_400_pct`, `freq_hold_settled_500_pct`), and names the part that set the worst on stderr.
- `step_response` takes a +0.5 % reference step from the tracked lock without noise and gives the change of the sampled error 10 cycles later, the figure that the loop bench compares with the transistors.

The rows at tt, printed by the same run (model bench at tt, commit f1a24c6, model on the parameters above). `doc/sweeps.md` gives ss and ff.

| Row | Specification | Model, tt |
|---|---|---|
| random jitter, an estimate | at most 4 ps (3 ps stretch) | 0.85 ps |
| cold start, worst of 400 and 500 MHz, with the logic | at most 4 us | 2.19 us |
| tracking bandwidth | at most 1 MHz | 0.104 MHz |
| frequency hold, worst of 400 and 500 MHz and of the settled loop and the 1 % steps' relock | at most 0.1 % | 0.0931 %, the settled part at 400 MHz |
| monitor latency | at most 1 window | 1 |
| monitor false flags | 0 | 0 |
| step response, change 10 cycles after the step | within 20 % of the transistors | -15.26 ps |

The same run printed the parts of the hold over the reference range below.

| Figure | 500 MHz | 400 MHz |
|---|---|---|
| delta without duty error (schematic, settled loop) | -0.39 ps | -1.67 ps |
| settled loop: band, trim, cycles, G | 8, 304, 16, 12.3 | 14, 314, 15, 11.2 |
| settled part of the hold (model) | 0.0578 % | 0.0931 % |
| worst error with lock high after the +1 % step's relock (model with the logic) | 0.0653 % | 0.0920 % |
| the same after the -1 % step | 0.0070 % | 0.0800 % |

The 400 MHz delta moved from -0.90 ps (model bench at tt on 9b074d0) to -1.67 ps, mostly through G. The loop reads its slope from the settling moves, and the in-loop slope at 400 MHz now reads 0.526 (G 11.2) against 0.497 (G 12.1); at the preset's lead of about 7 ps a G 8 % lower takes about 0.6 ps off delta. The likely reason is that, with the accumulator's fraction starting at one half, no code step falls inside the settling any more, but no run isolates it. The tracking point read without G, between the two toggling codes, is not built yet. That run took 171.7 CPU-minutes, with the model benches of ss and ff and a loop run sharing the machine.
