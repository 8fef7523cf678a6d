# Sampler: delta at ff rests on the loop gain, not on the clock path

## Symptom
In the `.ci/run` of 94c7002 the loop bench (schematic, 500 MHz, strength 3, delay code 8) read delta
+0.16 / -0.77 / +2.38 ps at tt / ss / ff, and the loop bench at tt at 400 MHz on 7767e48 read
-0.94 ps. ff is 0.9 ps outside the 1.5 ps of the hold budget. The loop bench at ff on a073f5a, whose
circuits are those of 94c7002, read the same: delta +2.38 ps (2.37 to 2.40 over the four cycles),
locked, 44.2 CPU-minutes.

## Cause
The sample clock follows the injection gate at every corner. A development deck held the bias, ring,
injector and sampler at each corner's band and trim from the loop bench (8 and 304, 0 and 190, 22 and
299), drove the reference at 500 MHz through 50 Ohm and timed each part of both paths from its own
reference edge (a073f5a, schematic):

| Path (ps) | tt | ss | ff |
|---|---|---|---|
| reference rise to the pulse start (startn) | 28.8 | 34.8 | 24.7 |
| pulse start to the pull-up gate (gpa) | 34.9 | 45.4 | 27.4 |
| tap stage (samplep after the fall, less startn after the rise) | 13.9 | 13.2 | 14.2 |
| samplep to the sampler clock (sclk) | 103.1 | 133.5 | 81.5 |
| pulse width | 126.3 | 126.6 | 124.3 |

The gate path and the clock's inverters both scale by 1.30 at ss and 0.79 at ff against tt, and the
tap stage stays within 1 ps at every corner, as a ring stage in lock must. The srefb inverters and
the replica's band plates therefore follow the gate. The deck has no divider, so the divider replica
was not set against the real divider here.

delta is not measured directly. The bench subtracts the sampler margin at the preset error (8.88 ps at
ff) from the lead that the gain predicts, G e T, with G = 4 (2 / beta - 1) and beta from the
settling trace. At ff that slope is 0.3025, G = 22.4 and the lead 11.26 ps (e = 0.2007 %), which
gives the +2.38 ps. The slope is the median of the cycle-to-cycle ratios of moves larger than 2 ps,
and at ff those are the five moves of the pull-in from -0.2 UI (ratios 0.92, 0.71, 0.70, 0.58, 0.57),
where the phase response is near its peak. The later moves of the same trace, 0.1 to 2 ps, keep a
ratio of 0.54 to 0.72, a slope of 0.42. The phase-response bench of the same run gives 0.518.

| Slope taken at ff (a073f5a) | beta | G | delta (ps) | delta / (G T) |
|---|---|---|---|---|
| pull-in moves over 2 ps, as the bench | 0.303 | 22.4 | +2.38 | +0.042 % |
| moves of 0.1 to 2 ps, the same trace | 0.424 | 14.9 | -1.43 | -0.039 % |
| phase-response bench at the lock point | 0.518 | 11.4 | -3.14 | -0.110 % |

So the +2.38 ps of ff is the large-signal slope of the pull-in, and the same run supports anything from
-3.1 to +2.4 ps. The spread over the corners cannot be placed in the sampler until delta rests on a
small-signal gain or on the settled trim itself. The tt and ss traces of the `.ci/run` were not kept,
so the same split has not been made there.

## What was tried
- A ring stage added to the clock path in place of inverter delay would move ff and ss towards tt
  (about -0.21 ps at ff and +0.30 ps at ss for every ps exchanged, from the scale factors above), but
  it also follows T, which costs 0.25 ps for every ps at 400 MHz, where delta is already -0.94 ps. It
  was not built.
- One fin less of offset moves every case by about -0.65 ps, which leaves ff at about +1.7 ps and
  takes 400 MHz to about -1.6 ps. It was not committed.

The sampler is unchanged.

## Fix
The loop bench's in-loop slope now takes only the moves of 0.1 to 2 ps (`loop_slope`, `SLOPE_MOVES`).
From the settling traces of the `.ci/run` of 94c7002 that slope is 0.506 / 0.450 / 0.424 at tt / ss / ff,
and the bench's own arithmetic then gives delta -2.70 / -3.03 / -1.38 ps: the corners sit 1.7 ps apart,
all on the slow side. offset_fins goes from 2 to 6, which at 0.6 to 0.7 ps a fin at tt (scaled by 1.3 at
ss and 0.79 at ff, as the clock path above) should move every corner by about +2 to +3 ps.

That centred the bench's delta, which is taken with the bench's reference 1 ps over half a period high,
and not delta without duty error. The loop bench at tt on 4cdc4f7 (`make dj`, 6 fins) read delta
+0.10 ps, in-loop slope 0.5035, G 11.89, and put the tracking point at +0.0707 % with the worse duty
sign (-1 ps), where delta is +2.10 ps. A later falling edge samples later, so delta without duty error
was +1.10 ps, and the duty error moves it by 1 ps either way. The model bench had also taken the bench's
delta as delta without duty error (its parameter file said duty error zero), so its freq_hold swept
+0 to +2 ps of duty. offset_fins goes to 4, about -1.3 ps at tt, and the model bench adds the loop's
1 ps back before it writes delta (`settled_delta`).

With 4 fins the loop bench read delta -1.37 / -1.08 / -0.15 ps at tt / ss / ff with its reference 1 ps over
half high, so -0.37 / -0.08 / +0.85 ps without duty error, and put the tracking point at -0.046 / -0.031 /
+0.050 % at the worse duty sign (`.ci/run` of 9e027d5, schematic). The model bench on 849be48 read
freq_hold 0.0578 / 0.0632 / 0.0718 %, where ff had read 0.1075 % on a073f5a.
