# Loop bench: tracking point where the margins do not bracket zero

The loop bench reads the tracking point on the straight line through the two codes that tracking toggles
between, at the free-running error where the mean sampler margin crosses zero. At ff on 4648890 (loop bench,
schematic, run from `make loop CORNER=ff` in a fresh clone) bb_sample read 0 0 0 0 at code 286 and 1 1 1 1 at
code 287, so the pair was found and dj printed (3.557 ps), but the mean margins were +0.302 and +0.885 ps.
The bench refused the tracking point because the margins did not bracket zero, and because it exits non-zero
on that, every row of the loop at ff was lost.

## Cause

The margin is read against the flop's balance point, which the bench measures once at the preset code.
bb_sample's own flop turns over about half a code below where that margin reaches zero at ff, so the two
can disagree by a few tenths of a ps. The run above isolates it: the same restarts at the two codes, with
the samples and the margins printed side by side.

## Fix

`loop_figures.tracking_point` takes a reach: the crossing may lie up to that many spacings of the pair past
its nearer code. The loop bench allows one spacing and prints a line when it reads past the pair. At ff the
crossing lies 0.52 of a spacing below code 286 (-0.0556 % in the `.ci/run` of 767334c). A crossing farther
out still fails the bench. The flop's own balance at the two codes is not measured yet
(`sampler_margin_turnover` in `signoff/pending`).
