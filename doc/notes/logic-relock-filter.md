# Logic: lock returned on a ring that the starving filter still trailed

After a reference step in lock, the relock walk moved the trim a quarter code a cycle with the starving filter in circuit, because the bypass followed the injection alone. Through the filter's pole the ring trails such a walk by about 8 codes, so the sample reverses late and acquisition starts far from the code that the ring will reach. The reversal that ended the walk also counted toward the gear change, so one more reversal was enough for tracking gear and lock.

## Run that isolates it

Logic bench cases on a copy of commit 65327bc in which only two lines of `start_sequencer` were put back as before (no bypass during the walk, and the automatic gear held off only while the counts lead the walk), under Icarus, around the model with the tt parameters of tests/cases and window widths of 7.5 ps. The same cases on 65327bc itself are beside them. Every figure comes from the model.

| Case | Locked error after the relock, before | Lock drops after the relock, before | Locked error after the relock, 65327bc |
|---|---|---|---|
| reference_step_up_1pct_500mhz | 0.128 % | 1 | 0.025 % |
| reference_step_up_1p5pct_500mhz | 0.145 % | 1 | 0.089 % |
| reference_step_down_1pct_400mhz | 0.060 % | 0 | 0.050 % |
| long_stop_ring_drift | 0.062 % | | 0.090 % |

The locked error is the worst free-running error over the cycles with lock high from the relock to 16 windows later. Before the fix, lock came back with the ring within 0.1 % (0.055 and 0.082 % after the two up steps) and the error then rose past 0.1 % with lock high, until lock dropped again.

## Fix

- The bypass is registered high whenever the next cycle is part of a relock walk in state 4 or 5, the count-led and the sample-led part alike.
- The automatic gear is held off for the whole walk, so the accumulator's count of reversals is cleared through the cycle whose reversal ends the walk. Acquisition then needs two reversals of its own.

`sumilo_logic_tb` checks both on every walk that it runs (tests/rtl/run.sh on commit ffce739).

## What is left

While the walk runs bypassed, the starving bias's noise reaches the ring without its pole. With the tt parameters at 500 MHz the model gives it about 0.09 % rms of frequency noise, against 0.02 % with the filter in. Samples taken as the bypass ends can then make the two reversals of acquisition early. On 65327bc the +1.5 % step at 500 MHz relocked with the ring 0.083 % slow and held 0.089 % at worst, and the long stop with ring drift held 0.090 %. The same step with the bias noise removed from the parameters (bias_dbc at -300 dBc/Hz, otherwise unchanged) relocked at -0.005 % and held 0.018 %, so the bias noise takes most of the 0.1 % margin in these two cases.
