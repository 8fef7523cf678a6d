# Model bench: tracking bandwidth not measured at ss

The model bench at ss on f1a24c6 printed no tracking_bw_mhz. Its step of one trim code reached 0.54 of the trim change in 4393 cycles, the count that the bench takes from its estimate of the bang-bang loop's rate (8 over the linear rate), so the 63 % point was never crossed and the row was left unmeasured. The tt and ff runs of the same commit crossed it (0.104 and 0.219 MHz).

## Run that isolates it

`rows.tracking_bw_mhz` on the parameter file of that ss run, alone in Python with the same 16 seeds: with 4393 cycles it stops at 0.54 of the step as the bench did, and with four times the cycles (17572) it crosses 63 % and gives 0.0068 MHz. The count is what failed, not the loop, whose bandwidth stays far under the specification's 1 MHz. At ss on a9ac518 the bench had read 0.128 MHz; why the ss loop now follows a one-code step about 19 times more slowly has not been isolated (the parameter sets differ in the sampler's window widths, the dense points out to 0.15 UI and the accumulator's start at half a code).

## Fix

Not made yet: the bench should run on, in whole multiples of its estimated count up to a fixed cap, until the mean response crosses 63 %, and fail only at the cap. Until then the row stands in signoff/pending at ss with the figure above.
