# Loop model

The model in `model/` steps the loop one reference period at a time, from rising edge n to rising edge n+1, and inside each period it places every ring edge, divider edge and sample. It is the plant around which the logic's cocotb bench closes its loops, and it gives the rows that the specification assigns to the model. Its parameters come from block simulations at one corner, written by the model bench (on branch `model-bench`, not yet in the signed-off runs), or from `tests/cases/model_params_tt.json`, which holds figures taken from the schematic runs named in the notes and the README, with estimates where no run gives one (its `source` field names each).

## Equations

The ring runs at T(band, trim) from the tuning table, with the trim taken through the starving-bias filter. Its phase error e is counted in UI against the lock point of each rising edge (positive means the ring is early, so fast). With the ideal period T0 = Tref/8 and a free-running error eps = T0/T - 1:

- Injection at a rising edge whose inj_en was set in the cycle before: e becomes e - P_s(e), with P_s the phase response of strength s, read periodically in e.
- Free run to the next rising edge: e grows by Tref/T - 8, which is 8 eps.
- Lock: P(e) = 8 eps, so the lock range is the smaller peak of P over 8, and near the lock point e = 8 eps / beta.
- Sampled error at the falling edge, four ring cycles after the injection: e_s = e - P(e) + 4 eps, which near the lock point is G eps with G = 4 (2/beta - 1).
- bb_sample is 1 when e_s T0 > delta + sample_delay x step - duty error, so tracking holds eps at delta / (G T0).
- Bias: a first-order lag from the trim code to the trim that the ring sees, with a time constant of 1/(2 pi 3 MHz), or with bypass high one that settles a full-scale step to one code within 8 reference cycles.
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
| sample_delay | delays the sampled bit, so each code raises the offset by one step (0.6 ps at tt) |
| div8_edges | times of q0's rising edges caused by the ring edges of the period, from rising edge n, divider delay included |

The ring starts cold. After bias_en rises it starts at the first rising edge that comes 50 ns or more later, at a random phase, with the trim settled at its code. bias_en low stops it at once, and the divider then holds its count. `Loop.preset(controls, phase_error_ui, divider_offset)` starts a warm ring instead, with the divider aligned or offset by whole ring cycles. `Loop.gap(duration_s, controls)` lets the ring run free between the last rising edge and the returning one. The next injection then pulls the ring to the nearest lock point, so a gap that is not a whole number of reference periods leaves the divider misaligned.

## Parameters

Every field is required, and `Params.load` fails on a missing, extra or garbled one. The ring's white level follows from the timing diffusion D of the impulse-sensitivity analysis (s^2 of jitter a second) as L(1 MHz) = f0^2 D / (1 MHz)^2, and the flicker corner is the offset where the flicker FM equals it. The tt values come from `tests/cases/model_params_tt.json`, whose `source` field names the run behind each. "Estimate" marks a value that no run gives yet.

| Field | Meaning | tt |
|---|---|---|
| tuning.frequency_hz | frequency over band (rows) and trim (columns) | 4.008 GHz at band 8 and trim 263 (schematic), the rest a straight-line estimate |
| trim LSB | derived from the table | 0.0065 % (schematic, ring bench trim range of 3.3 %) |
| band step near 4 GHz | derived from the table | 4.8 to 5.2 % (estimate) |
| injection.response | P(e) for strengths 0 to 3 | tanh shapes through the peaks (estimate) |
| injection.pmax_ui | smaller peak at full strength | 0.051 UI (schematic) |
| injection.beta | slope of P at the lock point, full strength | 0.3 (estimate from the in-loop range of 0.2 to 0.4) |
| injection.pulse_width_s | pulse width in the loop | 103 ps (schematic) |
| timing.lock_point_s | ring edge after the reference's rising edge, in lock | 29.3 ps (schematic) |
| timing.divider_delay_s | ring edge to q0 | 25.76 ps (schematic) |
| timing.delta_s | sampler offset at sample_delay 0 | -17.2 ps (schematic loop bench) |
| timing.sample_delay_step_s | sample_delay step | 0.6 ps (estimate) |
| timing.duty_error_s | reference duty error | 0 |
| bias.pole_hz, bypass_settle_cycles, start_s | starving-bias filter and start | 3 MHz, 8 cycles, 50 ns (estimates) |
| noise.ring_white_dbc, ring_flicker_corner_hz | ring white FM at 1 MHz from f0, flicker corner | -88 dBc/Hz at 4 GHz, 1 MHz (estimates) |
| noise.bias_dbc | starving-bias FM at 1 MHz before the pole | -84.1 dBc/Hz (estimate) |
| noise.buffer_rms_s, injector_rms_s, sampler_rms_s | white jitter per edge, injection and sample | 0.2, 0.2 and 0.3 ps (estimates) |

## Rows

`model/rows.py` computes each row from a Params set.

- `rj_rms_ps` integrates the time-error spectrum of every source from 10 kHz to 250 MHz at 8 fref. The ring's white and flicker FM and the starving bias pass the injection's high-pass, whose corner is beta fref / (2 pi). The injector's jitter passes its low-pass, and the buffers add a white floor. The sampler reaches the output only through the trim, and we take its part as half the lock-point step of one code, 4 LSB / beta UI. It is an estimate, and `rj_parts_ps` gives the parts by source for `plot_phase_noise`.
- `tracking_bw_mhz` steps the reference by a quarter of the sampled jitter's worth of frequency, in lock with the behavioural accumulator (9 integer and 9 fraction bits, as the logic's tracking accumulator). It runs a stepped and an unstepped copy of each seed with the same noise, and the bandwidth is 1/(2 pi tau), with tau the time that their mean difference takes to reach 63 % of the needed trim change.
- `freq_hold_pct` is the largest free-running error over 4 seeds of 4000 tracked cycles at either sign of a 1 ps duty error.
- `step_response` takes a +0.5 % reference step from the tracked lock without noise and gives the change of the sampled error 10 cycles later, the figure that the loop bench compares with the transistors.

Figures of the model at tt with the estimated parameters above, from the functions' defaults on `tests/cases/model_params_tt.json` at a 500 MHz reference (commit d47f656 plus the changes in this clone):

| Row | Specification | Model, tt |
|---|---|---|
| random jitter, an estimate | at most 4 ps (3 ps stretch) | 0.73 ps |
| tracking bandwidth | at most 1 MHz | 0.061 MHz (0.05 to 0.06 MHz over runs of 16 and 32 seeds) |
| frequency hold | at most 0.1 % | 0.30 %, not met (0.16 % at sample_delay 15) |
| step response, change 10 cycles after the step | within 20 % of the transistors | -46.5 ps, and the ring slips later |

The random jitter splits into 0.56 ps from the ring's white noise, 0.26 ps flicker, 0.30 ps starving bias, 0.07 ps buffers, 0.08 ps injector and 0.22 ps sampler. It is 0.85 ps at 400 MHz, where the injection bandwidth is narrower. The acquisition gear (g = 5) measures 1.7 MHz by the same method. The frequency hold and the step follow from delta, which holds the ring 0.30 % slow, as the note on the step after the sampler offset describes.

## Limits

- The phase response is one table a strength, so the dead zone and the pulse-width effects of the review's finding 14 are only as good as the table.
- The trim reaches the ring through one pole. Band changes act at once.
- The cold start is a fixed delay and a random phase, not the bias's own start-up.
- The monitor is the counter alone, with no synchroniser timing.
- Reference noise is not modelled, so the reference is ideal in every row.
