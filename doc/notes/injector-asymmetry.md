# Injector: retard outgrows advance

## Symptom
With 7-fin pull-up and pull-down segments and a pulse of 0.46 of the period, the phase response at tt (band 4, 4.15 GHz) peaked at +0.056 UI of advance but -0.105 UI of retard.
Pmax met its 0.055 UI floor only on the advance side, and the retard broke the 0.08 UI cap.

## Cause
A switch holds a node at its rail far better than it pulls the node off the other rail.
When the pulse overlaps the falling edge of n0, it holds n0 high and p0 low against a starved stage, and the stage's own keepers help it.
When the pulse comes before the rising edge, it can only pre-charge n0 against the stage and the keepers, and the pre-charge stops short of the next stage's threshold, or the stage flips and the injection turns hard.
So the advance saturates near half a node transition, about 0.05 UI, while the retard keeps growing with strength.
The pulse width only moves the dead zone and the slope at lock, not the peaks.

Peaks measured at tt, band 4, pulse 0.46 of the period:

| Pull-up / pull-down fins | Advance peak (UI) | Retard peak (UI) |
|---|---|---|
| 4 / 4 | 0.033 | 0.039 |
| 6 / 6 | 0.049 | 0.076 |
| 7 / 7 | 0.056 | 0.105 |
| 8 / 4 | 0.046 | 0.064 |
| 10 / 3 | 0.047 | 0.069 |
| 7 / 0 | 0.024 | 0.025 |
| 12 / 0 | 0.038 | 0.057 |
| 7 / 7, ring keepers cut to 2 fins | 0.059 | 0.099 |

A reduced gate drive on the segments (0.5 V of overdrive with 12 fins) made the response lopsided in phase and was dropped.

## Fix
None inside the injector so far.
The table above was taken on an earlier ring with 16-fin stages.
On the present ring (20-fin stages) full strength is 7 fins on each side, which keeps the retard just under the cap at tt (0.076 UI).
The advance peak of about 0.05 UI then sets the lock range at about 0.64 % for a slow ring (0.69 % planned).
The 0.5 % reference step needs 0.04 UI of steady correction, so it still holds, with less margin.
