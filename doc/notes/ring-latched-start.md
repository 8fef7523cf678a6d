# Ring: latched state of the even single-ended loop

## Symptom
Started with pk = nk alternating between stages and 20 mV of difference on p0, the ring with 4-fin keepers stayed static. This is the state that a symmetric power-up approaches.

## Cause
Crossed once, the single-ended path p0 to p7 and on through n0 to n7 has 16 inverters, an even loop with a stable static state. The keepers are the only coupling between the p and n rails of a stage. At a fifth of the main inverter they are too weak to make the common-mode state unstable, so the rails of each stage stay equal.

The run that isolates it is the design review's (finding 15) at tt, with 4-fin keepers: from this state the ring stayed static for 5 ns with p0 = n0 = 0.063 V and p3 = n3 = 0.602 V, and fell back to it even with stage 0 fully differential. In the same review 10-fin keepers escaped the same start. We did not rerun the 4-fin ring in this clone.

## Fix
The keepers are 10 fins, half of the 20-fin main inverter. The cross-coupled pair then has enough gain to split the p and n rails of a stage from 20 mV, and the differential mode takes over.

| Run (tt) | Keepers | start_latched | First ph0 rise |
|---|---|---|---|
| ring bench | 10 fins | 1 | 0.80 ns |

The ring bench prints start_latched at every corner. It was run at tt only. The 10-fin keepers add load to every ring node and slowed band 0 by about 11 % in the design review's run, which the band re-centring takes up.

## Later change
The stage grew to 28 fins and the keepers with it to 14, still half the main inverter (see the note on the range at ss). The latched start has not run with these sizes yet (see the note on the ring's results).
