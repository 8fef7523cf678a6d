# Reference-stop bench

The reference-stop bench (benches/refstop.py) gives `refstop.min_pulse_pct` for the specification's row on output pulses while the reference stops for 50 ns and returns. It uses the deck of the spacing bench without mismatch (the divider, sampler and monitor replaced by their gate loads, as the note on the spacing bench describes).

## Sequence

1. Band and trim for 8 fref from free-running runs, and a free-running run that places the first reference edge on the lock phase.
2. One run locks for 6 reference cycles, then holds the reference low after its last falling edge for 10 ns, and writes its end state with `wrnodev`. The bench fails unless the last three cycles before the stop count 8 ring cycles each, and it takes the lock phase (`lock_delay_ps`, reference edge to the next ph0 edge) from the last two.
3. Eight runs restart from that state (`.ic` with an operating point, the bias left to the operating point) and return the reference with its first rising edge at 0, 1/8, ... 7/8 of the free-running period after the ring's lock phase. Each run holds three reference edges and ends 0.4 ns after the third, 4.4 ns after the first.
4. For every output, the stretch before the restart and each return run are joined end to end, and the shortest high or low time between alternating mid-supply crossings is taken over all outputs and runs, in % of T = 250 ps.

Runs save only the vectors that the bench reads. The return runs write no snapshot.

## Shorter stop and window

The stop runs 10 ns on transistors in place of 50 ns. With the reference stopped the ring only runs free, and the state that it reaches differs from that at 50 ns only in its phase, which the eight returns sweep anyway, as long as nothing slow is still moving. The bench shows this with two figures taken between a stretch early in the stop and its last 2 ns, about 7 ns apart: `stop_period_change_pct`, the change of the free-running period, and `stop_bias_shift_mv`, the largest change of the bias outputs averaged over whole cycles.

The window also runs short of the architecture's figure definition (10 ns before the stop to 40 ns after the return). It starts 8 ns before the stop, because the first reference cycle and a half pull in from the placed start, and it ends 0.4 ns after the third injection of each return. The bench prints the window it ran.

One injection moves an edge by at most Pmax, and the eight returns start 1/8 of a period apart, so one of them meets a correction near Pmax at its first injection. A return far from the lock phase is not followed through its whole pull-in. The shortest pulse after the last reference edge of each run is printed beside the run's shortest, and where the two are close the pull-in was still under way at the end of the run.

## Results

Schematic, bench `refstop` at tt, commit d486de3 plus the changes in this clone. signoff stops on the injector's schematic, which uses `ring_stage` from the ring's file, so the bench was run with `signoff sim` on a copy of signoff/sumilo.toml whose injector entry names circuits/injector.sp as its netlist. The circuits are the same text. Band 5 and trim 319 put the free-running ring 0.002 % below 8 fref.

| Return, share of a ring period after the lock phase | Shortest pulse (%) | Output | Shortest after the last reference edge (%) |
|---|---|---|---|
| 0.000 | 48.9 | ph9 | 48.9 |
| 0.125 | 49.1 | ph9 | 49.7 |
| 0.250 | 49.1 | ph9 | 49.7 |
| 0.375 | 49.1 | ph9 | 49.7 |
| 0.500 | 46.7 | ph13 | 47.4 |
| 0.625 | 44.4 | ph9 | 44.4 |
| 0.750 | 44.4 | ph9 | 44.7 |
| 0.875 | 45.5 | ph14 | 47.3 |

| Figure | tt |
|---|---|
| min_pulse_pct (at least 40 %) | 44.38 |
| stop_period_change_pct, over 7.0 ns of the stop | -0.0018 |
| stop_bias_shift_mv | 0.050 |
| lock_delay_ps | 55.1 |
| cpu_min | 39.6 |

The row holds at tt with 4.4 % of margin. The shortest pulses come from returns 0.625 and 0.75 of a period after the lock phase, and the one at 0.625 is as short after its third injection as anywhere, so that pull-in was still under way at the end of the run. The 49.1 % of returns 0.125 to 0.375 is a pulse of the locked stretch before the stop, which still pulls in by about 2 ps a cycle there. In the stop itself the shortest pulse is 49.7 %. The free-running period moved by 0.002 % over 7 ns of the stop and the bias outputs by 0.05 mV, so the state at the end of the 10 ns stop stands for that of a 50 ns stop up to the ring's phase.

The reference-to-ph0 delay of the loop bench (31 ps at tt) places the first edge well short of this injector's lock phase. In the stop run the injection-instant phase read 30.9, 40.4, 46.9, 51.1, 54.1 and 56.2 ps over the six reference cycles, each move about 0.7 of the one before, so it was still about 5 ps from its lock point at the stop. `lock_delay_ps` is the mean of the last two, and the returns are placed from it.

## Open points

- Only tt has run. The ss and ff runs are still to be made.
- The bench takes 39.6 CPU-minutes at tt against 10 in the architecture's CPU table. The stop run (6 reference cycles and 10 ns, 21.6 ns) took 9.5 minutes and each return run 2.5 to 3.3 minutes. The deck holds 1001 devices of the IP and about 90 of drivers and loads, and a time step costs about 55 ms here on an 8-core machine shared with other runs (about 4 Newton iterations a step, so about 50 us per device and step), against the 653 devices at 23 to 28 us per device and step that the architecture's CPU table assumed. Its sequence (lock, 10 ns stopped, 8 returns of 6 ns) would take about 35 minutes at that rate.
- The returns hold three injections, 4.4 ns, against 6 ns in the architecture's CPU table. The return at 0.625 was still pulling in at its end, so a longer run could find a shorter pulse there.
- The window is shorter than the architecture's on both sides, as described above.
- Every run takes the spacing bench's 2 ps step (125 steps a period). No run has compared the figure at two steps.
