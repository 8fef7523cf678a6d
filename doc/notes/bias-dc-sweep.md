# bias: operating point fails in the code sweep

## Symptom
The DC sweep over the trim codes stopped at ff with gmin and source stepping failing, and ngspice printed its notes into the middle of the printed results.

## Cause
Most of the bias runs in weak inversion at a few nA per fin, and the DAC's dump nodes float when their switches are off.

## Fix
The sweep deck sets `.options rshunt=1e12 itl1=500`, prints each code on one `echo` line and reads standard error apart from the results.
