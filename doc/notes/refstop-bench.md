# Reference-stop bench

The reference-stop bench (benches/refstop.py) gives `refstop.min_pulse_pct` for the specification's row on output pulses while the reference stops for 50 ns and returns. It uses the deck of the spacing bench without mismatch (the divider, sampler and monitor replaced by their gate loads, as the note on the spacing bench describes).

## Sequence

1. Band and trim for 8 fref from free-running runs, and the injection bench's lock point, run in the bench's own folder at the logic's reset strength.
2. A free-running run places the first reference edge on that lock point (see the note on placing the first reference edge). The lock run then pauses at every reference edge and runs until the movement still to come of the injection-instant phase is under 0.1 ps, at most 20 reference cycles, and 6 reference edges more. It ends 0.75 of a reference period after the last edge, with the reference low, and writes its state with `wrnodev`. A run that the cap stops prints no figure.
3. The stop run restarts from that state with the reference held low and runs to 10 ns after the last falling edge, then writes its own end state. The bench fails unless the 5 reference cycles of the window count 8 ring cycles each, and it takes the lock phase (`lock_delay_ps`, reference edge to the next ph0 edge) as the mean over the window's 6 edges.
4. Eight runs restart from the stop's end state (`.ic` with an operating point, the bias left to the operating point) and return the reference with its first rising edge at 0, 1/8, ... 7/8 of the free-running period after the ring's lock phase. Each run holds three reference edges and ends 0.4 ns after the third, 4.4 ns after the first.
5. For every output, the window of the lock run, the stop and each return run are joined end to end, and the shortest high or low time between alternating mid-supply crossings is taken over all outputs and runs, in % of T = 250 ps.

Runs save only the vectors that the bench reads. The return runs write no snapshot.

## Shorter stop and window

The stop runs 10 ns on transistors in place of 50 ns. With the reference stopped the ring only runs free, and the state that it reaches differs from that at 50 ns only in its phase, which the eight returns sweep anyway, as long as nothing slow is still moving. The bench shows this with two figures taken between a stretch early in the stop and its last 2 ns, about 7 ns apart: `stop_period_change_pct`, the change of the free-running period, and `stop_bias_shift_mv`, the largest change of the bias outputs averaged over whole cycles.

The window also runs short of the architecture's figure definition (10 ns before the stop to 40 ns after the return). It opens at the first reference edge after the settle rule held, 6 reference edges and 10.9 ns before the stop, and it ends 0.4 ns after the third injection of each return. The bench prints the window it ran.

One injection moves an edge by at most Pmax, and the eight returns start 1/8 of a period apart, so one of them meets a correction near Pmax at its first injection. A return far from the lock phase is not followed through its whole pull-in. The shortest pulse after the last reference edge of each run is printed beside the run's shortest, and where the two are close the pull-in was still under way at the end of the run.

## Results

Schematic, `signoff sim signoff/sweeps.toml refstop --corner tt` on 1174197 (the bench and lockstate.py as on the branch head), while other runs shared the 8-core machine (load 9 to 13). The injection bench put the lock point at 0.309 UI (band 8, 252.0 ps). The ring sat in band 8 at trim 288, 0.0004 % below 8 fref.

| Return, share of a ring period after the lock phase | Shortest pulse (%) | Output | Shortest after the last reference edge (%) |
|---|---|---|---|
| 0.000 | 47.8 | ph9 | 47.9 |
| 0.125 | 47.8 | ph9 | 49.0 |
| 0.250 | 47.8 | ph9 | 49.7 |
| 0.375 | 47.8 | ph9 | 49.7 |
| 0.500 | 45.4 | ph13 | 49.1 |
| 0.625 | 43.7 | ph13 | 43.7 |
| 0.750 | 43.7 | ph9 | 44.0 |
| 0.875 | 44.3 | ph14 | 46.7 |

| Figure | tt |
|---|---|
| min_pulse_pct (at least 40 %) | 43.68 |
| stop_period_change_pct, over 7.0 ns of the stop | 0.0002 |
| stop_bias_shift_mv | 0.004 |
| lock_delay_ps | 88.72 |
| settle_cycles, settle_left_ps | 6, 0.094 |
| cpu_cycle_min (lock run, 12.9 reference cycles) | 1.125 |
| cpu_min | 65.9 |

The row holds at tt with 3.7 % of margin. The 47.8 % of returns 0 to 3 is the settled lock itself: in every window cycle ph9 has a high pulse of 47.8 % that starts 16 ps before the reference edge, so the injection shortens one pulse a cycle by 5.5 ps in steady lock. The shortest pulses come from returns 0.625 and 0.75 of a period after the lock phase, and the one at 0.625 is as short after its third injection as anywhere, so that pull-in was still under way at the end of the run.

The injection-instant phase of the lock run read 78.2, 84.2, 86.7, 87.8, 88.3, 88.5 and 88.6 ps over cycles 0 to 6, where the rule held with 0.094 ps to come. The phase then moved 0.17 ps more over the 6 window cycles, in moves of 60 fs falling to 15 fs whose ratio rose from 0.6 to 0.9. A slower part of the settling is left after the fast pull-in, and the rule, which takes one ratio, reads it as about 0.09 ps to come at every later cycle. Its source has not been isolated. It is 0.07 % of T over the window, which no pulse figure here resolves.

## Open points

- Only tt has run with this sequence. At ss the shared band choice stopped before this change (see the note on the band 8 probe).
- The bench took 65.9 CPU-minutes at tt, 14.5 of them in the lock run at 1.125 CPU-minutes a reference cycle, more than twice the rate of 0.5 that the architecture's CPU table takes for the reduced deck.
- The returns hold three injections, 4.4 ns, against 6 ns in the architecture's CPU table. The return at 0.625 was still pulling in at its end, so a longer run could find a shorter pulse there.
- The window is shorter than the architecture's after the return, as described above.
- Every run takes the 2 ps step (125 steps a period). No run has compared the figure at two steps.
