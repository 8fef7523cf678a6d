# Logic: a frequency error in lock that no window could see

A reference step inside the lock range never dropped lock. The injection holds the ring, every window counts 512, and only tracking gear walks the trim, at one code per 512 cycles. Lock therefore stayed high for thousands of cycles with the free-running error over 0.1 %, and the sawtooth between injections grew with it.

## Run that isolates it

`sumilo_logic_tb` on commit ab17136, whose logic has no frequency detector in lock: with the behavioural stand-in's ring drifted 0.6 % fast, inside the stand-in's lock range of 0.8 %, the check "a held ring keeps lock" passed after 300 cycles with lock high (tests/rtl/run.sh, Icarus, stand-in not model). Lock dropped only when the test forced one window to count 513.

## Fix

On commit ffce739 two detectors act on the accepted samples in tracking gear. Either one drops lock, returns the accumulator to acquisition gear and starts the relock walk.

- A window of two sampler flops at w_early before and w_late after the bb_sample decision trips on bb_early high or bb_late low. It is centred on the tracking point and sized never to trip on dither, so it catches large errors only.
- A run of 512 accepted samples of one sign. Dither and thermal drift make runs under about 80, and the walk back after acquisition's overshoot makes up to about 410.

The same testbench on ffce739 drops lock 3 cycles after a 0.6 % drift (window) and 514 cycles after a 0.2 % drift that stays inside the window (run), and relocks both with the stand-in's ring within 0.1 %.

Around the model (logic bench on 65327bc, tt parameters of tests/cases with window widths of 7.5 ps, Icarus and Verilator), every reference step of 0.5 to 1.5 % at 400 and 500 MHz tripped the window and dropped lock 3 or 4 cycles after the step, and a ring ramp of -2.3 % a millisecond over 30000 cycles at 500 MHz kept lock throughout with the free-running error within 0.039 %. No case in the model exercised the run alone, because the smallest step there (0.5 %) is well outside the window of 0.22 % (400 MHz) to 0.28 % (500 MHz) of free-running error.
