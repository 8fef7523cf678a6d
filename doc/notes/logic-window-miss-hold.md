# Logic: lock returned with the ring 0.8 % off after a -1 % reference step

After a -1 % reference step in lock, lock came back within half a microsecond while the ring's free-running
frequency stayed 0.8 % fast, eight times the specification's hold.

## Run that isolates it

Logic bench case reference_step_down_1pct on commit 7619c47, under Icarus and Verilator alike, around the model
with tests/cases/model_params_tt.json (typical parameters, 500 MHz). The figures come from the model.

- The step leaves the ring 0.8 % fast, which the injection's retard side (0.95 % of lock range with these
  parameters) still holds.
- One window counted 513, lock dropped 69 cycles after the step, and every later window counted 512.
- Lock returned 0.41 us after the step with the trim still at 200 and a free-running error of 0.80 %.

## Cause

The miss dropped lock but changed nothing else. The accumulator stayed in tracking gear, which moves the trim
by 1/512 of a code a cycle, so the 120 codes back to the tracking point would take about 60000 cycles. Lock
only needs tracking gear and two windows of 512, and a ring that the injection holds counts 512 whatever its
free-running error.

## Fix

On commit 4d657cd a window that misses 512 in lock restarts acquisition. It forces the accumulator back to
acquisition gear for a cycle and starts the relock walk, which then follows the sample at a quarter code a
cycle until it reverses. The relock flag is now cleared by the lock that is about to rise rather than by the
lock already high, because the old lock is still high in the cycle after the miss and cleared the walk at once.
The same case on 4d657cd relocks 1.44 us after the step with the free-running error at -0.21 %, the tracking
point that these parameters' sampler offset gives. The Icarus testbench checks the same behaviour against its
stand-in (a ring held 0.6 % fast and one window of 513).
