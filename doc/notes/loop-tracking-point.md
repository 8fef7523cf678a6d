# Loop bench: the first guess of tracking's codes was three codes short

## Symptom
`make dj` at ff (commit ca08fa6) placed the tracking point at code 239.4 from the preset run. Restarts
at codes 239, 240, 241 and 242 all read slow (dj 7.7 to 7.2 ps), so no pair was found in four runs.

## Cause
The guess took the loop gain as G = 4 (2 / beta - 1) with the settling trace's slope of 0.46 (G about
13). The sampler margins of those runs (build folder of that run: loop, code239 to code241) moved 0.41 ps
a code, against the 0.13 ps a code that G = 13 predicts, so the real small-signal gain near the lock
point is about 40: the injector's response is flat there (the dead zone of the 0.41 T pulse).

## Fix
The bench now puts the preset run and every restart on a straight line of margin against code and
takes the next code where that line crosses zero, between the codes already seen to read fast and
slow (loop.next_code, tests/test_loop_figures.py). It has not yet run at a corner with this change.
