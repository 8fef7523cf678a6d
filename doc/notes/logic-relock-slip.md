# Logic: relock after a reference step fell back to the band search

After a +1 % reference step in lock the logic did not walk the trim at all. It waited for the relock timer and
then ran a whole band search, although band 8 could reach the new target by its trim alone.

## Run that isolates it

Logic bench cases reference_step_up_1pct and reference_step_up_1p5pct on commit aac77a6, under Icarus, around
the model with tests/cases/model_params_tt.json (typical parameters, 500 MHz). Both figures come from the model.

| Step | Windows after the step | Trim over the first 1030 cycles | Band search | Relock |
|---|---|---|---|---|
| +1 % | 506 to 507 | held at 200 | yes, after 1024 cycles | 5.82 us |
| +1.5 % | 503 to 504 | held at 200 | yes, after 1024 cycles | 7.33 us |

A trace of the same run showed the ring slipping one cycle about every 12 reference cycles, with bb_sample
mostly reading slow.

## Cause

- With these parameters the lock range is about 0.64 %, so the ring slips after either step.
- Every slip misaligns the divider. The realignment then waits 16 cycles in state 4, which is longer than the
  time to the next slip, so state 5 always opens on a misaligned pattern. The alignment check never passes two
  aligned cycles in a row, and no sample reaches the accumulator.
- Even with every sample taken, the acquisition gear would need about 4900 cycles to walk the 154 codes of a 1 %
  step at 0.0065 % a code, well past the 1024-cycle relock timer.

## Fix

On commit 7619c47 a realignment after lock starts a relock walk at a quarter code a cycle. The walk follows the
window counts while two windows in a row are off the same way, because those stay valid while the ring slips.
It then follows the sample until the sample reverses once. The relock timer is held at zero while the trim
walks, and a trim that reaches its end still starts a band search. The same cases on 7619c47 relock in
1.77 us (+1 %) and 2.14 us (+1.5 %) in band 8 with no band search. The Icarus testbench checks the same
behaviour against its stand-in.
