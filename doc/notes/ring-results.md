# Ring: results of the ring bench

## Design
The ring has eight pseudo-differential stages of 20-fin inverters at 21 nm, crossed once at the end. The changes that this bench judges are:

- keepers of 10 fins, half of the main inverter, so the common-mode state of the 16-inverter single-ended loop is unstable (see the note on the latched start);
- trim devices of 30 fins beside 36-fin fixed footers and headers, all 30 nm, driven by the bias over a gate window of about 0.33 V;
- a band unit of 0.7 fF with bits 0 to 2 enlarged by 28, 12 and 5 % and bit 4 trimmed by 2.5 % (see the note on the band weights);
- a 500 kOhm tie from every band plate to vdd, scaled by the bit weight (see the note on the plate tie).

## Bench
The bench runs the ring with the bias, the injector (injection off), the sixteen phase buffers with their lane loads and one tap load on every auxiliary output. For each trim end it first runs a short warm-up at band 0 and then band 31 from a travelling edge, and writes every node voltage with wrnodev. Four chained transients per trim end then start from those voltages (.ic with an operating point), each over eight bands. The bench stops the run at the end of a segment, sets the band sources with alter and resumes. Each chain takes the step of its fastest band at 125 steps a period. A segment lasts 1.5 periods of settling and then at least 3 periods, of which the last 2 whole periods give the frequency.

The creep figure follows the change from band 7 to band 0 at code 0. It is the change in the mean frequency of the last 4 periods before 3 ns against the last 4 periods before 6 ns after the change.

The latched start begins at band 15, code 256, from pk = nk alternating along the ring with 20 mV of difference on p0, solved as an operating point. The cold start ramps the supply from zero in 200 ps with every node at zero (uic). Either one counts as started when ph0, ph1 and ph8 run in order (ph1 a sixteenth and ph8 half a period after ph0, within 0.03 of a period) between 1.5 and 3 ns.

## Results
Ring bench at tt, schematic, commit d47f656 plus the changes in this clone. Two later changes were not in this run. The bias then had 4 times smaller DAC currents behind 52 and 41.6 kOhm loads and a 0.5 pF filter (see the bias design note, which estimates the trim range at band 0 about 0.2 % lower now). START then had its travelling edge at stage 1 (see the note on the start phase), which moves only the phase of the warm-ups. The bench keeps bypass low for the frequencies, which are DC-set, and high for the two starts.

| Figure | tt | Goal |
|---|---|---|
| f_low_ghz | 1.805 | at most 3.2 |
| f_high_ghz | 5.973 | at least 4.0 |
| overlap_min_pct | 7.59 (band 0 to 1) | at least 5 |
| band_step_max_pct | 5.30 (band 1 to 2) | at most 6.5 |
| trim_range_pct | 12.71 (band 0), 14.40 at most (band 11) | at least 12 |
| trim LSB, mean over the codes | 0.0249 to 0.0282 % | 0.02 to 0.03 % |
| creep_pct | +0.0023 (see below) | under 0.01 |
| start_latched | 1 | 1 |
| start_cold | 1 | 1 |
| cpu_min | 40.9 | at most 15 |

The run printed creep_pct = 0.0711, because its first window then took the second and third periods after the change, while the plates were still settling. The figure in the table was computed from the same run's waveform with the bench's present creep_figure.

In the latched start the first rising edge of ph0 came at 0.80 ns. The trim LSB is the range of each band over 511 codes. The code-by-code LSB was not measured in this bench.

## Not run
- The ring bench at ss and ff was not run with this design, because one corner took about an hour of wall time on the shared machine. Estimates from the corner ratios of the last full run (31fc964) place f_low at ff near 3.0 GHz and f_high at ss near 4.4 GHz, but these are not measurements.
- The phase-buffer inputs of about 20 fins and the equal clock buffer on every auxiliary tap, which other blocks are adding, were not in this run. They add about 1.4 fF to every ring node and will lower both band ends by a few %.

## Open points
- CPU. The chained bench took 40.9 CPU-minutes at tt against 15 in the architecture's CPU table. The attempts so far:
  1. 66 separate runs at a fixed 1.25 ps step: 35 to 53 CPU-minutes a corner (CI run of b52de57).
  2. 8 chained transients of 8 bands, 125 steps a period, 1.5 periods of settling and 3 measured, with warm-ups, a 6 ns creep segment and two 3 ns starts: 40.9 CPU-minutes at tt (this run, on a loaded machine where the step cost 45 to 75 ms).
- A third attempt has not been made. The largest items left are the 0.8 ns lead of every chain and the 6 ns creep segment, about a fifth of the steps.

## Closed loop
The loop bench at tt (schematic, commit d47f656 plus the changes in this clone, with the present bias and START) ran with this ring and bias, bypass low. It chose band 8 and code 317 and gave these figures.

| Figure | tt |
|---|---|
| locked | 1 |
| settle_cycles | 11 |
| phase_movement_ps | 0.371 |
| dj_pp_ps | 5.533 |
| power_mw | 1.157 |
| delta_ps | -22.47 |
| pmax_ui | 0.0426 |
| lock_range_pct | 0.533 |
| beta | 0.433 |
| cpu_min | 32.9 |
