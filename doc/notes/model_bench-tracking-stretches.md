# Model bench: tracking bandwidth run in stretches

The model's tracking_bw steps the reference by about one trim code and times the trim's rise to 63 % of the change that the step needs. At ss on f1a24c6 the row printed nothing, because the run stopped at the count that the bench's rate estimate allowed (4393 cycles) with the mean response at 0.54 of the step (doc/notes/model_bench-tracking-cycles.md).

## Fix

The count of one stretch still follows from counts: eight time constants of the bang-bang loop's linear rate, from the loop gain G, the trim LSB of the band in use and the sampled jitter, held within 200 to 100000 cycles (`model.rows.tracking_cycles`). The sixteen seed pairs then run on a stretch at a time, and after each stretch the mean response over all the cycles run so far is smoothed over a fiftieth of a stretch and searched for its first 63 % crossing (`model.rows.rise_cycles`). The run stops at the first stretch that crosses, and fails only after 16 stretches, so a loop about 16 times slower than its estimate still prints. The estimate's smoothing width is kept, so a loop that crosses within the first stretch prints the same figure as before.

The unit tests run the same step with a first stretch of 10 cycles, far too short for the step, and the stretches reach the figure of the full count within 25 %; with a single stretch of 10 cycles the row fails.

## Results

Model bench on 889f8e5, schematic parameters of the same run, figures from the model. The ss run started with one untracked note in the work tree, so its parameter file names 889f8e5 plus the changes in the work tree; no code differed. ff was not run.

| Corner | tracking_bw |
|---|---|
| tt | 0.0891 MHz |
| ss | 0.0576 MHz |
