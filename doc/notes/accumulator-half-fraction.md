# Tracking accumulator: the first sample moved the code

The accumulator started its fraction at zero on reset and on every load, so the first fast sample after a search or a preset lowered the code at once. A settle rule that watched the loop then saw that step still arriving through the starving filter, and the sampler offset taken against the preset code read high.

## Run that isolates it

`tracking_accumulator_tb` on commit 0b88ee6 (tests/rtl/run.sh, Icarus): its check "fast lowers the trim" required the trim to go from 256 to 255 on the first fast cycle after reset, and passed.

## Fix

On commit ab17136 the fraction starts at one half on reset and on every load, in the RTL and in the model's `Accumulator`. The code then moves only after half an LSB of net samples in either direction (16 samples in acquisition gear, 256 in tracking gear). The testbench now checks that the first 16 fast cycles keep the code and the 17th lowers it, and its reference model starts from the same half fraction.
