# Logic: a frequency error in lock that no window could see

A reference step inside the lock range never dropped lock. The injection holds the ring, every window counts 512, and only tracking gear walks the trim, at one code per 512 cycles. Lock therefore stayed high for thousands of cycles with the free-running error over 0.1 %, and the sawtooth between injections grew with it.

## Run that isolates it

`sumilo_logic_tb` on commit ab17136, whose logic has no frequency detector in lock: with the behavioural stand-in's ring drifted 0.6 % fast, inside the stand-in's lock range of 0.8 %, the check "a held ring keeps lock" passed after 300 cycles with lock high (tests/rtl/run.sh, Icarus, stand-in not model). Lock dropped only when the test forced one window to count 513.

## Fix

On commit ffce739 two detectors act on the accepted samples in tracking gear. Either one drops lock, returns the accumulator to acquisition gear and starts the relock walk.

- A window of two sampler flops at w_early before and w_late after the bb_sample decision trips on bb_early high or bb_late low. It is centred on the tracking point and sized never to trip on dither, so it catches large errors only.
- A run of 512 accepted samples of one sign. Dither and thermal drift make runs under about 80, and the walk back after acquisition's overshoot makes up to about 410.

The same testbench on ffce739 drops lock 3 cycles after a 0.6 % drift (window) and 514 cycles after a 0.2 % drift that stays inside the window (run), and relocks both with the stand-in's ring within 0.1 %.

Around the model (logic bench on 65327bc, tt parameters of tests/cases with window widths of 7.5 ps, Icarus and Verilator), every reference step of 0.5 to 1.5 % at 400 and 500 MHz tripped the window and dropped lock 3 or 4 cycles after the step, and a ring ramp of -2.3 % a millisecond over 30000 cycles at 500 MHz kept lock throughout with the free-running error within 0.039 %. On that commit no case around the model exercised the run alone, because the smallest step (0.5 %) is well outside the window of 0.22 % (400 MHz) to 0.28 % (500 MHz) of free-running error.

## The run around the model

A reference step of 0.2 % lies inside the nominal window at both frequencies, but with the model's noise it trips the window. We checked this in the model alone, with the tracked loop of model/rows.py as on 8fbe1ce, the same parameters and 7.5 ps windows, seeds 1 to 6 and 11 to 22, counting window trips over the 520 cycles after the step (model, not RTL). Without noise, 0.2 % stays inside the window at both frequencies. With noise, the starving bias's frequency noise carries samples past the window's edge long before the mean error reaches it, and 0.2 % tripped the window in most seeds at both frequencies.

| Step | 400 MHz seeds tripped | 500 MHz seeds tripped |
|---|---|---|
| none, 3000 cycles | 0 of 12 | 0 of 12 |
| +0.12 % | 1 of 18 | |
| -0.13 % | 2 of 18 | |
| +0.15 %, -0.15 % | 5 of 6, 5 of 6 | 0 of 12, 0 of 12 |
| +0.16 %, -0.16 % | 6 of 6, 5 of 6 | 0 of 18, 0 of 18 |
| +0.18 %, -0.18 % | | 2 of 6, 1 of 6 |
| +0.2 %, -0.2 % | 3 of 3, 3 of 3 | 8 of 9, 8 of 9 |

The logic bench therefore steps the reference by +0.12 and -0.13 % at 400 MHz and by +0.16 and -0.16 % at 500 MHz. Each leaves the ring's free-running error past 0.1 % from the step on. On commit 8fbe1ce (logic bench, same parameter copy, Icarus and Verilator with the same figures) lock fell on the run 511, 513 and 514 cycles after three of these steps, within the bound of RUN_LIMIT + 3 = 515, and the locked error after the relock was at most 0.059 %. The +0.12 % step at 400 MHz tripped the window after 86 cycles, as 1 seed in 18 did in the model, and still dropped lock within the bound. Every relock kept its band.

With these windows the run alone catches steps of about 0.11 to 0.14 % at 400 MHz, where the nominal window is narrower (0.22 % against 0.28 %), and of about 0.11 to 0.17 % at 500 MHz. Above that the window usually trips first, which drops lock sooner, so the bound holds for every step that we ran. The range will move with the window widths that the sampler measures.
