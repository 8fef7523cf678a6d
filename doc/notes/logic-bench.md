# Logic bench around the model

The logic bench runs `sumilo_logic` in Icarus and in Verilator through cocotb, with the edge-by-edge model in Python standing in for the ring, injector, divider, sampler and counter. Each case checks what a user of the clocking IP would expect to see on the logic's ports and registers, and fails when it does not. The bench (`python3 benches/logic.py`, a signoff command bench with no corners) runs every case under both simulators with tests/cases/model_params_tt.json, then the whole-logic reset test of tests/rtl in Icarus, and prints `failures` and `reset_unknown_outputs`.

## Closing the loop

`benches/lib/logic_loop.py` builds the logic with the cocotb Python runner and runs the cases of `tests/cocotb/logic_cases.py`. The harness in `tests/cocotb/closed_loop.py` steps one reference cycle at a time:

| Time in cycle n | Harness action |
|---|---|
| rising edge n | clk goes high; the logic's outputs are read once they settle and become the model's controls for period n |
| after the edge | `Loop.cycle()` runs period n; its div8 rising edges are placed at the times it returns, each with a falling edge half a reference period later |
| falling edge n | clk goes low; bb_sample, div_state and cnt take the values that the model says the logic sees at rising edge n+1 |

A reference gap keeps clk low from falling edge n until the duration after the rising edge that was due, so the next edge comes that much late. `Loop.gap()` runs the ring free over the same time, and its div8 edges keep the loss-of-reference detector clocked. A reference change or a drift of the ring is applied to the model between cycles and takes effect from the next one. The status register (or, in the monitor cases, the count register that holds the frequency flag) is read every cycle.

`run()` reads `results.xml` from the build folder. A case that failed, errored, was skipped or is absent fails, and so does a case that passed without writing its figures. A missing simulator, a build that fails or a results file that is missing or cannot be parsed raises `LoopError`, which the bench turns into a non-zero exit.

## Cases

| Case | Stimulus | Checks |
|---|---|---|
| cold_start_400, _450, _500 | reset released at 400, 450 or 500 MHz | lock within 4 us of release, divider aligned, no failure flag, state track, lock held for 4 windows, the model's free-running error against 8 fref within 0.1 % over those windows |
| calibration_failure | every band's trim spans only 0.5 % and the target lies halfway between the two bands nearest 4 GHz | failure state reached, failure flag held, lock and injection never on over the next 1000 cycles |
| band_edge | target 0.1 % under the mid-trim frequency of the band nearest 4 GHz | lock within 4 us, that band kept, at least 2.3 % of trim reach either way, lock held |
| handover_largest_error | as injection starts, the reference moves so that the ring is 0.2 % fast, then 0.2 % slow | lock within 4 us in both, no misalignment seen, lock held |
| misalignment_k1 to _k7 | in lock, the next reference edge returns one period plus k eighths late (k ring cycles of divider offset, too short for the loss-of-reference detector) | misalignment flagged, lock low within 4 cycles, div_rst pulsed, no loss of reference, lock within 4 us, same band, flag cleared by a written one, lock held from its return through the window that spanned the gap |
| reference_gap_5ns | 5 ns gap at 500 MHz (half a period of phase, four ring cycles of divider offset) | lock low within 8 cycles, no loss of reference, band and trim held through the realignment, lock again within 4 us, same band, lock held |
| reference_stop_50ns | 50 ns stop at 500 MHz | lock low within 8 cycles, loss of reference flagged, band and trim held through recovery and realignment, lock again within 4 us, same band, lock held, flag kept in the status until a written one clears it |
| long_stop_ring_drift | 1 us stop at 400 MHz while the ring's tuning moves 1.5 % faster | as the 50 ns stop, but lock again within 12 us in any band |
| long_stop_reference_change | 1 us stop at 400 MHz, the reference returns 1.5 % low | as above |
| reset_every_state | reset asserted between clock edges in reset, band, fine, inject, align, track, recover and fail | reset values on the outputs before the next edge, status zero, lock within 4 us after the last release |
| registers | reads and writes in lock | reset values, live band and trim, a locked count of 512, writes that reach sample_delay and inj_strength, band and trim overrides, an unused address, disable, reset restoring every register |
| monitor_latency | in lock, right after a window closes, injection is held off in the model and the reference steps 1 % up | frequency flag raised by the first whole window (latency at most 1), none before the error |
| monitor_locked | 100 windows of a locked loop with the model's noise | no frequency flag, lock never drops |
| reference_step_up_0p5pct_400mhz and the other steps | in lock at 400 or 500 MHz with injection on, right after a window closes, the reference steps by 0.5, 1 or 1.5 % either way, or by a step that stays inside the window (+0.12 and -0.13 % at 400 MHz, +0.16 and -0.16 % at 500 MHz) | lock drops when the step is beyond the lock range (Pmax/8 of its sign), lock low within 515 cycles of the ring's free-running error passing 0.1 %, the frequency flag of every window read agrees with its count, lock is never high without two windows of 512 taken before it, no band search, lock again within 12 us, free-running error within 0.1 % in every cycle with lock high over 16 windows from the relock |
| ring_thermal_ramp | in lock at 500 MHz, the ring's tuning moves -2.3 % a millisecond for 30000 cycles, rescaled every 64 cycles | lock never low, free-running error within 0.1 % throughout |

Band and trim are held from the state that follows the return (recover, or align after a misalignment) until tracking resumes, and must then be within one trim code of the codes at the stop. Until the flag reaches the reference domain the accumulator may still take the samples from before the stop, which can move the trim by the one code of tracking dither.

The long stops run at 400 MHz because at 500 MHz a 1.5 % move either way leaves the typical tuning table's band 8 and lands between bands, which the band_overlap row already covers. The 1.5 % is more than the lock range, so both stops end in a relock walk, and in a new band search if the trim reaches its end first.

The step cases print when lock drops, counted in reference cycles from the first cycle whose free-running error passes 0.1 %, when the flag rises, counted from the step, the counts of the windows that follow, the relock time from the step, the worst free-running error with lock high after the relock and whether a band search ran. A step of 0.5 % or more is meant for the window of the bb_early and bb_late flops, and the smaller steps for the run of 512 samples of one sign. The bound of 515 cycles is RUN_LIMIT plus the sample's three cycles to lock. With injection on, a ring that the injection holds has no output error, so neither a flag nor a window other than 512 is required of a step inside the lock range.

## Misses

A case that fails stays in and is listed in `tests/cocotb/misses.txt` with its simulator and reason. The bench counts every failed case, listed or not, so the logic_bench row stays pending while a miss is listed. A listed miss that passes is printed and counted as `stale_misses` so that the list can be cut.

## Figures for the model bench

`logic_loop.model_rows(params_path, folder, windows=1000)` runs the cold starts at 400 and 500 MHz and both monitor cases under Icarus with a given parameter file and returns `cold_start_us` (the worse of 400 and 500 MHz), `monitor_latency_windows`, `monitor_readout_cycles` and `monitor_false_flags` over at least 1000 locked windows. A start that never locks, or an error that is never flagged, reads infinite. The random jitter in these runs is the model's estimate from its noise parameters.

## Results

`benches/lib/logic_loop.py` ran every case on commit 8fbe1ce, once under Icarus 13 and once under Verilator 5.046. The parameters were a development copy of tests/cases/model_params_tt.json (model bench at tt on a9ac518, schematic) with window widths of 7.5 ps added on each side, because the file has no window fields yet and the sampler has not measured them. Every figure comes from the model around the RTL. Every case passed, both simulators gave the same figures in every case, and each run took 2.6 CPU-minutes beside other jobs. The signoff bench (`make logic`) was not run.

| Case | Result | Key figures |
|---|---|---|
| cold_start_400 | pass | lock 2.19 us, band 14, trim 309, free-running error in lock 0.007 % |
| cold_start_450 | pass | lock 2.22 us, band 10, trim 204, free-running error in lock 0.040 % |
| cold_start_500 | pass | lock 2.16 us, band 8, trim 299, free-running error in lock 0.015 % |
| calibration_failure | pass | failure state after 1503 cycles, bands 8 then 9 tried |
| band_edge | pass | lock 1.81 us, band 8, trim 252, reach 9.63 % down and 4.60 % up |
| handover_largest_error | pass | lock 2.40 us handed over 0.2 % fast, 2.29 us 0.2 % slow |
| misalignment_k1 to _k7 | pass | lock low 1 cycle after the return, lock again after 0.38 us, the window across the gap counts 512 + k + 8 |
| reference_gap_5ns | pass | no loss of reference, codes held at band 8 and trim 299, lock again after 0.38 us, locked error after it 0.036 % |
| reference_stop_50ns | pass | loss of reference flagged, codes held at band 8 and trim 299, lock again after 0.27 us, locked error 0.036 % |
| long_stop_ring_drift | pass | relock walk in band 14 (trim 309 to 244), lock again 1.02 us after the return, locked error 0.090 % |
| long_stop_reference_change | pass | relock walk in band 14 (trim 309 to 246), lock again 1.27 us after the return, locked error 0.030 % |
| reset_every_state | pass | all eight states reset to the reset values, lock 2.08 us after the last release |
| registers | pass | every read, write and override as listed above |
| monitor_latency | pass | flagged by the first whole errored window (count 507), read out 2 cycles after it closes |
| monitor_locked | pass | no flag and no lock drop over 100 windows |
| ring_thermal_ramp | pass | ring moved -0.138 %, trim 299 to 305, lock never low, free-running error within 0.039 % |

Every step below left the ring's free-running error past 0.1 % from the step's own cycle, so lock low is counted from the step. The relock is counted from the step as well, and the locked error is the worst free-running error over the cycles with lock high in the 16 windows after the relock. Every relock kept the band.

| Step | 400 MHz lock low | relock | locked error | 500 MHz lock low | relock | locked error |
|---|---|---|---|---|---|---|
| +0.5 % | 4 cycles | 0.33 us | 0.036 % | 4 cycles | 0.28 us | 0.036 % |
| -0.5 % | 3 cycles | 0.24 us | 0.060 % | 4 cycles | 0.27 us | 0.025 % |
| +1 % | 3 cycles | 0.70 us | 0.070 % | 3 cycles | 0.55 us | 0.025 % |
| -1 % | 3 cycles | 0.52 us | 0.050 % | 3 cycles | 0.39 us | 0.007 % |
| +1.5 % | 3 cycles | 1.20 us | 0.034 % | 3 cycles | 0.87 us | 0.089 % |
| -1.5 % | 3 cycles | 1.03 us | 0.021 % | 3 cycles | 0.82 us | 0.077 % |
| +0.12 % (400), +0.16 % (500) | 86 cycles | 0.34 us | 0.017 % | 514 cycles | 1.15 us | 0.059 % |
| -0.13 % (400), -0.16 % (500) | 511 cycles | 1.38 us | 0.028 % | 513 cycles | 1.28 us | 0.027 % |

The steps of 0.5 % and more trip the window 3 or 4 cycles after the step. Only +1 %, +1.5 % and -1.5 % make the ring slip. Their windows count 505 to 518, and the flag rises 68 cycles after the step with the first whole window. Every other step leaves every window at 512 and raises no flag.

Three of the four smaller steps stay inside the window, and lock falls on the run of 512, 511 to 514 cycles after the step, within the bound of 515. A run can end a little early because the last samples before the step may already have the new sign. Lock returns 42 to 127 cycles after it fell. The +0.12 % step at 400 MHz tripped the window 86 cycles after the step instead. Its mean error is inside the window, but the starving bias's frequency noise carried one sample past the window's edge. The model alone shows the same (the tracked loop of model/rows.py on the same parameter copy, 520 cycles after the step): without noise the window holds a 0.2 % step at both frequencies, while with the model's noise the window trips within 520 cycles in most seeds at 0.2 %, in 1 of 18 seeds at +0.12 % and 2 of 18 at -0.13 % (400 MHz), and in none of 18 at either sign of 0.16 % (500 MHz). With these windows the run alone therefore covers steps of about 0.11 to 0.14 % at 400 MHz and 0.11 to 0.17 % at 500 MHz, and the window usually trips first on anything larger (5 of 6 seeds at 0.15 % and 400 MHz, 3 to 5 of 6 at 0.19 % and 500 MHz). Either detector drops lock within the bound.

## Planted fault

tests/faults/logic_band_retry.patch drops the retry limit from the fine search's move to a neighbouring band. With the target between two bands the search then moves between bands 9 and 8 without end and never flags a calibration failure, so calibration_failure fails under both simulators. On a copy of commit 26d4718 with the fault applied, the bench read `failures = 14` against 12 without it, the two more being calibration_failure under both simulators.
