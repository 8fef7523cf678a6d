# Reference-stop bench

The reference-stop bench (benches/refstop.py) gives `refstop.min_pulse_pct` for the specification's row on
output pulses while the reference stops for 50 ns and returns. It uses the deck of the spacing bench without
mismatch, with the divider, sampler and monitor replaced by their gate loads.

## Sequence

1. Band and trim for 8 fref from free-running runs, and the injection bench's lock point and Pmax, run in the
   bench's own folder at the logic's reset strength.
2. The lock run starts with its first reference edge on that lock point, pauses at every reference edge and
   runs until the movement still to come of the injection-instant phase is under 0.1 ps (at most 20
   reference cycles), then 6 reference edges more. It ends 0.75 of a reference period after the last edge,
   with the reference low, and writes its state. The 5 window cycles must count 8 ring cycles each, and the
   lock delay (reference edge to the next ph0 rise) is their mean.
3. The stop runs at 8 ps from that state with the reference held low, then two tails of 1.3 ns run side by
   side from the stop's end state, one at 2 ps and one at 4 ps. The first return edge comes 50 ns after the
   last falling edge at the earliest.
4. Eight returns run side by side at 2 ps from the 2 ps tail's end state. Return k puts its first rising edge
   k/8 of the tail's ring period after the ring's lock phase, so the eight sweep one ring period. Each return
   pauses at every reference edge, echoes the injection-instant phase and stops at the first edge whose
   correction (the move of that phase since the edge before) is no larger than the one before it, at most
   10 edges. It ends 0.6 ns after that edge, past the pulses that the edge's injection moves.
5. The worst return runs again at 4 ps from the 4 ps tail (see the note on the time steps).
6. For every output, the window of the lock run, the stop, the tail and each return are joined end to end,
   and the shortest high or low time between alternating mid-supply crossings is taken over all outputs, in
   % of T = 250 ps. The figure is the shortest over the returns.

The choices of the figure are small functions in benches/lib/refstop_figures.py with tests in
tests/test_refstop.py: the return placement, the corrections and their peak, the edge at which they have
passed it, the worst return, the largest step between neighbouring returns (the last and the first are
neighbours across the ring period), the step check and the drift over the stop. The ngspice control block
applies the peak rule while it runs, and the bench reads the echoed trace again with `passed_peak` and fails
where the corrections were still growing.

A correction no larger than the one before it means the peak has passed. One injection moves an edge by the
correction it applies, so the later, smaller corrections shorten no pulse more. A return is not followed
to the end of its pull-in.

## Printed figures

| Figure | Meaning |
|---|---|
| min_pulse_pct | shortest pulse over every output and return, % of T |
| worst_return_offset | offset of the worst return, share of a ring period after the lock phase |
| return_step_pct | largest change of the shortest pulse between neighbouring returns, % of T |
| max_correction_ui | largest correction of any return up to its peak, UI |
| pmax_ui | Pmax of the injection bench run of the same invocation |
| follow_edges_max, follow_edges_sum | reference edges of the longest return and of all eight |
| step_change_pct, coarse_step_serves | worst return at 2 ps less at 4 ps, and 1 where that is under a tenth of the margin |
| stop_pulse_pct | shortest pulse from the last falling edge to the end of the stop |
| stop_period_change_pct | change of the free-running period from early in the stop to its last 2 ns |
| stop_ns | last falling edge to the first edge of return 0 |
| cpu_cycle_min | CPU-minutes a reference cycle of the lock run |
| cpu_min | CPU-minutes of the whole bench |

## Results

Schematic, `signoff sim signoff/sweeps.toml refstop --corner tt` on 1a02104 (the bench as on 0ace4b7 but
for one comment), while other benches shared the 8-core machine and its 8 ngspice slots. The injection
bench put the lock point at 0.309 UI with Pmax 0.0605 UI. The ring sat in band 8 at trim 288, 0.0004 %
below 8 fref, and the lock run settled at cycle 6 with 0.094 ps still to come. The first edge of return 0
came 50.01 ns after the last falling edge.

| Return, share of a ring period after the lock phase | Corrections by edge (ps) | Passed the peak at edge | Shortest pulse (%) | Output | Shortest after the last edge (%) |
|---|---|---|---|---|---|
| 0.000 | +2.05 +0.62 | 2 | 47.71 | ph15 | 47.84 |
| 0.125 | +16.47 +8.68 | 2 | 47.71 | ph15 | 49.01 |
| 0.250 | +19.55 +18.97 | 2 | 47.71 | ph15 | 49.66 |
| 0.375 | +2.02 +19.58 +19.54 | 3 | 47.71 | ph15 | 49.67 |
| 0.500 | +9.49 +17.31 +19.35 +2.07 | 4 | 45.49 | ph13 | 49.67 |
| 0.625 | -12.55 -12.56 -12.41 | 3 | 43.68 | ph9 | 43.73 |
| 0.750 | -12.26 -11.71 | 2 | 43.70 | ph9 | 44.03 |
| 0.875 | -8.17 -4.58 | 2 | 44.34 | ph14 | 46.63 |

| Figure | tt |
|---|---|
| min_pulse_pct (at least 40 %) | 43.68 |
| worst_return_offset | 0.625 |
| return_step_pct (returns 0.875 and 0) | 3.37 |
| max_correction_ui | 0.0783 |
| follow_edges_max, follow_edges_sum | 5, 28 |
| step_change_pct, coarse_step_serves | -0.099, 1 |
| stop_pulse_pct | 49.67 |
| stop_period_change_pct, over 45.5 ns of the stop | -0.012 |
| cpu_cycle_min (lock run, 12.9 reference cycles) | 0.421 |
| cpu_min | 39.3 |
| wall time | 33 minutes |

The CPU-minutes split into 10.2 for the band and trim search and the injection bench, 5.4 for the lock run,
9.0 for the stop and the two tails, 13.5 for the eight returns and 0.9 for the worst return at 4 ps. The
returns took 28 reference edges in all, the 8 x 3.5 of the architecture's table.

The row holds at tt with 3.7 % of margin, the same figure as the earlier bench with a 10 ns stop, and again
from ph9 in the return 0.625 of a period after the lock phase. The 47.71 % of returns 0 to 3 is the settled
lock before the stop. The largest correction, 19.6 ps (0.078 UI), is under the 0.08 UI cap but above the
injection bench's Pmax of 0.0605 UI, which is taken on a train of edges from lock rather than after a stop.

## Open points

- At ss on 0ace4b7 the bench locked (settled at cycle 6) and ran its stop and all eight returns, then
  failed in its measurement: return 0.5 echoed an injection-instant phase of 263.6 ps, past the 1.05 ring
  periods that the lock run's trace allows, because its injection retarded the next ph0 rise beyond a
  period. Its corrections were +9.80, +17.65 and +2.57 ps, so the run had passed its peak at edge 3. The
  returns now read their trace with `return_trace`, which allows 1.25 ring periods, and the wrapped
  corrections are unchanged. No ss or ff run of the mended bench has been made.
- Returns 0.625 and 0.75 move on a flat stretch of the phase response, about 12.5 ps an edge. The peak rule
  stopped return 0.625 on a fall of 0.15 ps, and its shortest pulse after the last edge (43.73 %) is within
  0.05 % of its shortest, so its pulses were still being shortened at the same rate when it stopped. The
  injection bench's response is flat there and falls towards the lock point, so a later edge is not expected
  to shorten a pulse more, but no run has followed that return further.
- The window before the stop opens at the first reference edge after the settle rule held, about 11 ns
  before the stop, against the 10 ns of the architecture's figure definition.
- The stop takes 4 ps, not the 16 ps of the architecture's CPU table, and the returns take 2 ps, not 4 ps
  (see the note on the time steps).
- The bench took 39.3 CPU-minutes at tt against 24 in the architecture's table.
