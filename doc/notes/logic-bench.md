# Logic bench around the model

The logic bench runs `sumilo_logic` in Icarus and in Verilator through cocotb, with the edge-by-edge model in Python standing in for the ring, injector, divider, sampler and counter. Each case checks what a user of the clocking IP would expect to see on the logic's ports and registers, and fails when it does not. The bench (`python3 benches/logic.py`, a signoff command bench with no corners) runs every case under both simulators with tests/cases/model_params_tt.json, then the whole-logic reset test of tests/rtl in Icarus, and prints `failures` and `reset_unknown_outputs`.

## Closing the loop

`benches/logic_loop.py` builds the logic with the cocotb Python runner and runs the cases of `tests/cocotb/logic_cases.py`. The harness in `tests/cocotb/closed_loop.py` steps one reference cycle at a time:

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
| reference_step_up_1pct, reference_step_down_1pct, reference_step_up_1p5pct | in lock at 500 MHz with injection on, right after a window closes, the reference steps +1, -1 or +1.5 % | lock drops when the step is beyond the lock range (Pmax/8), the frequency flag of every window read agrees with its count, lock is never high without two windows of 512 taken before it, no band search, lock again within 12 us |

Band and trim are held from the state that follows the return (recover, or align after a misalignment) until tracking resumes, and must then be within one trim code of the codes at the stop. Until the flag reaches the reference domain the accumulator may still take the samples from before the stop, which can move the trim by the one code of tracking dither.

The long stops run at 400 MHz because at 500 MHz a 1.5 % move either way leaves the typical tuning table's band 8 and lands between bands, which the band_overlap row already covers. The 1.5 % is more than the lock range, so both stops end in a relock walk, and in a new band search if the trim reaches its end first.

The step cases print when lock drops and when the flag rises, counted in reference cycles from the step, the counts of the windows that follow, the relock time and whether a band search ran. They show behaviour and are judged only on what the architecture requires. With injection on, a ring that the injection holds has no output error, so neither a flag nor a lock drop is required of a step inside the lock range.

## Misses

A case that fails stays in and is listed in `tests/cocotb/misses.txt` with its simulator and reason. The bench counts every failed case, listed or not, so the logic_bench row stays pending while a miss is listed. A listed miss that passes is printed and counted as `stale_misses` so that the list can be cut.

## Figures for the model bench

`logic_loop.model_rows(params_path, folder, windows=1000)` runs the cold starts at 400 and 500 MHz and both monitor cases under Icarus with a given parameter file and returns `cold_start_us` (the worse of 400 and 500 MHz), `monitor_latency_windows`, `monitor_readout_cycles` and `monitor_false_flags` over at least 1000 locked windows. A start that never locks, or an error that is never flagged, reads infinite. The random jitter in these runs is the model's estimate from its noise parameters.

## Results

`make logic` (`signoff sim signoff/sumilo.toml logic`) on commit 4d657cd, with Icarus 13 and Verilator 5.046. Every figure comes from the model (tests/cases/model_params_tt.json, the typical corner) around the RTL. Both simulators gave the same figures in every case.

| Case | Result | Key figures |
|---|---|---|
| cold_start_400 | fail (listed) | lock 5.56 us, band 13, trim 346, free-running error in lock 0.155 % |
| cold_start_450 | fail (listed) | lock 4.46 us, band 10, trim 113, free-running error in lock 0.181 % |
| cold_start_500 | fail (listed) | lock 3.56 us, band 8, trim 200, free-running error in lock 0.210 % |
| calibration_failure | pass | failure state after 1503 cycles, bands 9 then 8 tried |
| band_edge | fail (listed) | lock 4.86 us, band 8, trim 212, reach 1.40 % down and 1.95 % up |
| handover_largest_error | fail (listed) | lock 5.33 us handed over 0.2 % fast, 1.72 us 0.2 % slow |
| misalignment_k1 to _k7 | pass | lock low 1 cycle after the return, lock again after 0.31 us |
| reference_gap_5ns | pass | no loss of reference, lock again after 0.31 us |
| reference_stop_50ns | pass | loss of reference flagged, codes held at band 8 and trim 200, lock again after 0.41 us |
| long_stop_ring_drift | pass | relock walk in band 13 (trim 346 to 109), lock again 2.75 us after the return |
| long_stop_reference_change | pass | relock walk in band 13 (trim 346 to 106), lock again 2.80 us after the return |
| reset_every_state | fail (listed) | all eight states reset to the reset values, lock 4.40 us after the last release |
| registers | pass | sample delay reads its reset code of 8 |
| monitor_latency | pass | flagged by the first whole errored window (count 506), read out 2 cycles after it closes |
| monitor_locked | pass | no flag and no lock drop over 100 windows |

| Reference step | Lock low after | Flag after | Windows after the step | Relock | Band search | Free-running error at relock |
|---|---|---|---|---|---|---|
| +1 % | 9 cycles | 68 cycles | 507, 507, 506, 507, 508, 509, 510, 512 | 1.77 us | no | -0.20 % |
| -1 % | 69 cycles | never | 513, 512, 512, 512, 511, 512 | 1.44 us | no | -0.21 % |
| +1.5 % | 6 cycles | 68 cycles | 504, 504, 504, 505, 505, 506 | 2.14 us | no | -0.20 % |

The bench printed `failures = 12`, `reset_unknown_outputs = 0` and `stale_misses = 0`, and took 2.7 CPU-minutes beside other runs.

Every step is beyond the widest lock range of these parameters (0.95 % on the retard side of the response, 0.64 % on the advance side). The +1 % and +1.5 % steps leave the ring slow, so it slips, the first whole window counts 507 or 504 and the flag rises with it. The relock walk then moves the trim up in band 8. The -1 % step leaves the ring 0.8 % fast, where the injection still holds it, so only the window that spans the pull-in counts 513 (inside the threshold of 2) and no flag rises. That window restarts acquisition, and the walk brings the trim down from 200 to 41 before lock returns. Lock is back within 2.2 us of every step, in the same band, with the free-running error at the tracking point that the sampler offset of these parameters gives (about -0.2 %).

Every listed miss comes from the parameters rather than from the logic. The model's sampler offset at the reset code is -12.4 ps (delta_s of -17.2 ps plus 8 steps of 0.6 ps), so tracking settles where the ring runs about 0.2 % slow, and the acquisition gear walks there at 1/32 of a 0.0065 % code a cycle. On a copy of the parameters with the offset at zero (commit 4d657cd, Icarus), every cold start locks in 1.86 to 3.55 us and holds within 0.016 %, and only band_edge still fails, on the trim's span of 3.4 % (trim 244 leaves 1.61 % down and 1.74 % up). With every band's trim spanning 12 % as well, all six of these cases pass.

## Planted fault

tests/faults/logic_band_retry.patch drops the retry limit from the fine search's move to a neighbouring band. With the target between two bands the search then moves between bands 9 and 8 without end and never flags a calibration failure, so calibration_failure fails under both simulators. On a copy of commit 26d4718 with the fault applied, the bench read `failures = 14` against 12 without it, the two more being calibration_failure under both simulators.
