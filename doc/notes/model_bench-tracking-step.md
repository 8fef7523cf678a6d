# Model bench: the tracking bandwidth's step was under one trim code

## Symptom
The model bench at tt on a073f5a printed every model row but tracking_bw, with `tracking reached 0.48 of a 0.17-code step in 3562 cycles`.

## Cause
The step was a quarter of the sampled jitter's worth of frequency. With the present circuits the sampled jitter is small against one trim code (G times the LSB is about 1.1 ps at the sampler at tt), so the step came to 0.17 codes. Below a code the loop follows only by the duty of its dither between two codes. Runs of the model alone on that bench's parameter file (tracking_bw_mhz with 14248 cycles, four times the bench's) show it: the 0.17-code step reached 0.53 of its trim change, while steps of 0.5, 1 and 2 codes crossed 63 % and gave 0.060, 0.108 and 0.098 MHz.

## Fix
The step is a quarter of the sampled jitter but never under one code (`bandwidth_step_codes`, a9593ac). On the same parameter file tracking_bw then reads 0.109 MHz (model), against at most 1 MHz.
