# Loop bench: tracking's codes and the reference step side by side

Every run of the loop bench now goes on from the state that its settled run wrote (`loop.ic`, parked a
quarter of a reference period before a rising edge). Three restarts run at once, each in its own ngspice
process and thread under the machine's cap of 8:

- the two trim codes that tracking toggles between, both held fixed (the accumulator is not enabled in a
  restart), at the worse sign of the 1 ps duty error, each settled by the settle rule (at most 16 cycles)
  and measured over the 4 cycles after it;
- the +0.5 % reference step, from the preset code with the settled run's duty error, one cycle before the
  step and 10 after it.

A second pair of codes runs only where the first pair's bb_sample reads the same sign at both codes.

## Placing the two codes

The codes are placed before any restart, from the measured phase response and the trim slope of the
preset band. In lock at a free-running error x the injection must take 8x off every cycle, so the
steady error e(x) solves P(e) = 8x on the measured points (model convention, e positive when the ring is
early). The sampler sees that error less what the ring gains up to the sample, as the model counts it:

    s(x) = e(x) - (4 - lock point in UI) x

The margin measured at the preset error x0 moves with s, so the tracking point is where
margin + (s(x) - s(x0)) T reaches zero. The duty sign is the one whose point lies farther from zero
error, with the other sign's margin 2 ps lower. The codes on either side of that point, on straight lines
through the codes that the preset search measured, are the first pair. Where both read one sign, a
straight line through the margins of the codes run places the second pair, held between the codes known
to read slow and fast.

Each restart's first reference edge is moved by the change of e(x) from the preset, so that it starts
near its own lock phase.

## Figures

| Figure | Meaning |
|---|---|
| `tracking_estimate_pct` | the tracking point that placed the first pair (from the measured response) |
| `toggle_runs`, `toggle_found`, `toggle_low` | codes run, whether an adjacent pair with opposite samples was found, its lower code |
| `bb_sample_low`, `bb_sample_high` | bb_sample at the two codes of the pair (0 slow, 1 fast) |
| `dj_pp_ps`, `dj_duty_ps` | worst peak-to-peak TIE of the 16 outputs at the worse of the two codes, and the duty error it ran with |
| `tracking_point_pct` | free-running error where the mean margin crosses zero, interpolated between the two codes, at that duty error, read without G |
| `tracking_point_zero_duty_pct` | the same with every margin referred to zero duty error (margin less the duty error) |
| `step_change_ps`, `step_model_change_ps` | change of the sampled error (the sampler's margin) from the cycle before the step to the tenth after it, transistors and model |
| `step_agreement_pct` | worst difference over the 10 cycles after the step between the two changes, in % of the model's change in the tenth cycle |

The free-running error of a code is read on the same straight lines through the search's codes that the
model's tuning table uses.

## The model's side of the step

The model runs `model.rows.step_response` from the preset error of the run, noiseless, on a parameter
set that the loop bench builds from its own runs. The phase response table and delta go through the model
bench's own functions (`response_table` and `settled_delta`), and the set is written to
`step_params.json` in the run folder.

| Entry | Source in the same invocation |
|---|---|
| tuning | the preset band, at every code that the preset search measured (free-running runs at 2 ps) |
| P(e), beta, Pmax, pulse width | the phase-response bench inside the loop bench, at the logic's strength |
| lock point | the stable point of that bench |
| divider delay | ring node n0 to the sampler's data node over the settled run's measured cycles |
| delta | the settled run's delta, referred to zero duty error |
| noise | off |
| window widths, bias pole, bypass settling, start time | not measured here |

The last row never enters the step: the accumulator's fraction starts at one half and moves 1/512 of a
code a cycle, so no code changes in the model's 211 cycles, the starving filter carries no step and
bb_early and bb_late feed nothing back. A unit test changes all five and sees the same step.

## Phase-response points

The points of the phase-response bench now run side by side, the 8 sweep points at once and then every
dense and wider point at once. Inside the loop bench the wider points stop at 0.08 UI from the stable
point, because the loop's phase error stays within about 0.05 UI of it (the preset settles 0.030 UI off,
tracking's codes nearer, and the step at about 0.05 UI). The model bench keeps its points out to 0.15 UI.
The loop bench also hands its own search's band and period to the phase-response bench, which then skips
its three band probes.

## Runs

| Run | Bench, corner | Commit | Netlist |
|---|---|---|---|
| A | loop, tt, 500 MHz, before this change (`signoff sim`) | 82ae068 | schematic |
| B | loop, tt, 500 MHz | ef9541e | schematic |
| C | loop, tt, 500 MHz, with the settled free-running frequency at tracking's codes | 04801f5 | schematic |

Runs A, B and C shared the 8-core machine with other benches under the cap of 8 ngspice processes, at a
load average of about 8. The bench was not run at ss or ff, and not at 400 MHz.

### Tracking's codes, dj and the step (runs B and C)

Run C repeated run B's codes, samples, margins, dj and step to the printed digit. It differs only in the
free-running errors of the pair, which it takes from 18-period runs at each code (note on the search's
start).


The measured response placed the tracking point at -0.0671 % (code 292.34) with the worse duty error of
+1 ps. Codes 292 and 293 both read slow (mean margins -0.76 and -0.16 ps), so the line through their
margins sent the second round to code 294 alone, which read fast.

| Code | Locked | bb_sample | Mean margin (ps) | TIE p-p, worst output (ps) | Settled at cycle |
|---|---|---|---|---|---|
| 292 | 1 | 0 0 0 0 | -0.764 | 3.641 | 4 |
| 293 | 1 | 0 0 0 0 | -0.157 | 3.450 | 4 |
| 294 | 1 | 1 1 1 1 | +0.505 | 3.547 | 5 |

| Figure | Value |
|---|---|
| dj_pp_ps (codes 293 and 294, +1 ps duty error) | 3.547 |
| tracking_point_pct, free-running errors on the search's line (run B) | -0.0456 |
| tracking_point_zero_duty_pct, same line (run B) | -0.0095 |
| tracking_point_pct, settled free-running errors +0.0083 % and +0.0339 % (run C) | +0.0144 |
| tracking_point_zero_duty_pct, same errors (run C) | +0.0531 |
| step_change_ps, transistors | -14.51 |
| step_model_change_ps | -14.44 |
| step_agreement_pct | 1.58 |

The transistors' and the model's changes of the sampled error after the step, in ps:

| Cycle | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| transistors | -5.18 | -10.07 | -12.40 | -13.52 | -14.03 | -14.31 | -14.44 | -14.50 | -14.51 | -14.51 |
| model | -5.18 | -9.91 | -12.17 | -13.31 | -13.89 | -14.17 | -14.31 | -14.38 | -14.42 | -14.44 |

The worst difference is in cycle 3 (0.23 ps). The step run's sampled error in the cycle before the step
read +7.519 ps, against +7.432 ps over the settled run's measured cycles, so the restart from the written
state moved it by 0.09 ps.

### Phase-response points (runs A and B)

Run A ran the points one after another, out to 0.15 UI, with the bench's own band probes. Run B ran them
side by side, out to 0.08 UI, at the search's band.

| Figure | Run A | Run B | Change | A tenth of the margin |
|---|---|---|---|---|
| pmax_ui | 0.0605 | 0.06048 | -0.00002 | 0.00055 (0.055 to 0.08) |
| lock_range_pct | 0.7562 | 0.7561 | -0.0001 | 0.0066 (Pmax over 8) |
| beta | 0.5432 | 0.5435 | +0.0003 | 0.0043 (0.5, already missed by 0.043) |
| pulse_width_t | 0.5067 | 0.5068 | +0.0001 | 0.0007 (0.5, already missed) |
| beta_operating | 0.5002 | 0.5007 | +0.0005 | |
| stable point (UI) | 0.3089 | 0.3090 | +0.0001 | |
| delta_ps | -1.387 | -1.378 | +0.009 | |
| runs, time points | 31, 14,275 | 23, 11,262 | | |
| CPU-minutes, wall minutes | 8.0, 9.2 | 6.9, 3.6 | | |

On run A's own points, the model's step with the points beyond 0.085 UI left out matches the step with
every point to 0.001 ps in every cycle (-14.451 ps after 10 cycles both ways), and Pmax and the slope at
the operating point do not move.

### Cost (run B)

| Part | CPU-minutes | Wall minutes |
|---|---|---|
| search and phase response | 9.0 | 6.4 |
| balance, warm-up and free run | 1.5 | 1.5 |
| settled run, 16.1 cycles (0.802 a cycle) | 12.9 | 12.9 |
| tracking's codes (three restarts) and the step, side by side | 32.8 | 22.1 |
| whole bench (`cpu_min`) | 56.2 | 42.9 |

Run C took 54.2 CPU-minutes (search 1.5, phase response 5.7, balance and warm-up 1.1, settled run 11.6 at
0.722 a cycle, side-by-side runs 34.4 with the two settled free-running runs) and 44.5 wall minutes.
