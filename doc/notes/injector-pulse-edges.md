# Injector: logic delay in the pulse width

## Symptom
The steady pulse was 0.456, 0.476 and 0.442 of the period at tt, ss and ff (CI run of c96318d, schematic).
Below half a period there is a dead zone in which neither edge of n0 falls inside the pulse, and the loop locked at its edge, where the response is flat.

## Cause
The pulse started on the buffered reference edge and ended after seven replica stages, two squaring inverters and the pulse gate.
Seven stages give 7/16 of the period, and the rest of half a period had to come from logic whose delay does not scale with the period and moves with the corner.

## Fix
Both pulse edges now come from one chain of nine ring stages.
The pulse starts when the first stage's n node rises and ends when the ninth stage's n node rises, so the width is eight stage delays of the ring's own stage at the ring's band and bias.
Each tap drives a 20-fin inverter in place of the phase buffer input, and both paths then pass 8-fin inverters with equal loads into the pulse gate.

With equal paths the pulse was still short:

| End path | tt | ss | ff | Commit |
|---|---|---|---|---|
| equal to the start path | 0.488 T (band 8) | 0.481 T (band 0) | 0.482 T (band 22) | working tree between bced99a and 4d21378 |
| two more inverters (2 and 4 fins) | 0.539 T | not run | not run | 4d21378 |
| one more 8-fin inverter, final | 0.507 T | see the results note | see the results note | bb8c195 |
| one more 3-fin inverter | 0.522 T | not run | not run | f5485d2, reverted |

These are steady pulses of the reference train in the injection bench (`benches/lib/injection.py` under `signoff sim` with a development configuration, schematic).
The tt figure of the first row was taken with 4-fin injection switches, the others with the final segments.
The 3-fin inverter was tried to soften the slope at lock and raised it instead (see the note on the slope at lock).

A copy of the bench's train deck at tt with the final injector (bb8c195, second pulse of the train, band 8, period about 253 ps) gave the delay of each gate on both paths:

| Path | 20-fin inverter | 8-fin inverters | Pulse gate | Segment driver (gpa) | Tap to gpa |
|---|---|---|---|---|---|
| start (ps) | 5.2 | 4.6 | 10.3 (output falls) | 15.1 (output falls) | 35.2 |
| end (ps) | 5.7 | 4.8 and 4.0 | 8.1 (output rises) | 11.5 (output rises) | 34.1 |

The eight stages between the taps take 129.3 ps, 0.51 of the period, and the width at gpa is 128.2 ps.
The start loses most of its time in the NMOS stacks of the pulse gate and the segment driver, and with equal paths that cost the pulse about 4.6 ps.
One more inverter in the end path returns most of it and gives the end tap the same rising direction as the start tap.
