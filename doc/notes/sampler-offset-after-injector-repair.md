# Sampler: the offset after the injector repair read the wrong sign

## Symptom
The loop bench at tt on commit d486de3, as merged, settled in 14 reference cycles with exactly 8 ring
cycles in each of the last 4 and 0.62 ps of injection-instant movement. bb_sample read 0 in all four
of those cycles although the preset ring ran 0.198 % fast, so `locked` read 0 and lock_tt failed.
The run was made through a copy of the project configuration whose injector cell also names the
ring's netlist (see the note on loop cost for why), and all figures here are from the schematic.

## Cause
The settled run isolates it, because count and phase were steady and only the sampled bit was wrong.
The divider's edge reached flop 0 8.2 ps after the flop's balance point (`sampler_margin_ps` -8.23),
while a ring 0.198 % fast with the in-loop gain G = 22.3 leads by 11.0 ps at the falling edge. The
sampler's timing offset was therefore +19.3 ps (18.8, 19.2, 19.5 and 19.6 ps cycle by cycle). A margin
below zero with the ring fast gives the wrong sign whatever the gain, so the verdict does not rest on G.

offset_fins (33) had been tuned for the lock point of the earlier injector, where delta read -11.3 ps
at tt in the CI run of f7cb42f. Between that run and this one the injector (taps on stages 7 and 0,
ring_stage replica, a steady pulse of 0.445 T at tt), the ring and the bias all changed, and these
runs do not separate their shares of the 30.6 ps move. What the replica assumes is that the locked
n0 edge crosses mid-swing with the injection pull-up gate. In the run after the fix the n0 edge leads
the falling pull-up gate (gpa) by 11.2 ps (`node_after_gate_ps` -11.16).

## Fix
offset_fins goes from 33 to 2, which at the 0.62 ps a fin of the aperture runs (note on sampler
delta) takes about 19 ps out of the data path. The loop bench then locks at tt.

| Run (loop bench, tt, schematic, d486de3 plus this clone's changes) | offset_fins | Trim code | Margin (ps) | delta (ps) | Samples | locked |
|---|---|---|---|---|---|---|
| as merged, 1.25 ps step | 33 | 8 | -8.2 | +19.3 | 0, 0, 0, 0 | 0 |
| 2 ps step | 2 | 8 | +12.8 | -2.27 (-3.04 to -1.70) | 1, 1, 1, 1 | 1 |
| the same at ff | 2 | 8 | +12.8 | -2.16 (-2.79 to -1.64) | 1, 1, 1, 1 | 1 |

delta moved by 21.6 ps, 0.70 ps a fin. The two runs also differ in step and in the first reference edge (note on loop cost), which moved the
preset from 0.198 to 0.185 % fast. The smallest offset is now spent, so a lock point that moves later
again can only be taken up by the delay trim code, or by a replica that copies the lock point itself.
