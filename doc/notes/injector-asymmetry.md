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
The table above was taken on an earlier ring with 16-fin stages.

## Attempts on the present ring
Every run below is the phase-response bench at tt on the development header, from the schematic, at commit d47f656 plus the changes in this clone, with the replica of seven ring stages and the pulse measured after earlier pulses of a reference train.
A switch is a PMOS to the supply on the pulled-up node (an NMOS to ground on the pulled-down one), and a follower is an NMOS from the supply (a PMOS from ground).
Fins are per tap at the strength code used.

| Variant | Taps | Advance peak (UI) | Retard peak (UI) | Slope at lock | Outcome |
|---|---|---|---|---|---|
| switch 7 | stage 0 | 0.051 | 0.076 | 0.469 | the starting point, Pmax short |
| follower 7 | stage 0 | 0.025 | 0.015 | 0.096 | advance now leads, far too weak |
| switch 4, follower 10 | stage 0 | 0.054 | 0.068 | 0.350 | ratio 1.25, advance still short |
| switch 5, follower 12 | stage 0 | 0.048 (half the sweep) | 0.095 | not run | retard over the cap, stopped |
| switch 4, follower 10, boost of stage 0 | stage 0 | 0.050 | 0.037 | not run | ring 11 % slower, advance fell, stopped |
| switch 3, follower 5 | stages 0 and 1 | 0.077 | 0.095 | 0.498 | both peaks grow, retard over the cap |
| switch 2, follower 4 | stages 0 and 1 | 0.059 | 0.056 | 0.408 | Pmax 0.056, cap 0.065 |
| switch 2, follower 5 | stages 0 and 1 | 0.065 | 0.064 | 0.416 | kept, Pmax 0.064, cap 0.072 |

The boost was a tri-state copy of stage 0 (6-fin devices) enabled during the pulse, meant to advance every edge by a fixed amount.
Its input and output loads, repeated on every stage, slowed the ring more than they helped.
The follower alone cannot hold the node near the rail, so it adds advance with little retard, and mixing it with the switch evens the two peaks.
The advance of one stage still stops near 0.05 UI, whatever the mix.

## Fix
- Each tap pairs a switch with a follower from the same rail.
- Two stages are injected: n7 and n0 are pulled up, p7 and p0 pulled down, so the advance of the two stages adds.
  Every other node carries the same devices held off, so the sixteen nodes keep one load.
- The attempts above put the second tap on stage 1. It moved to stage 7 because taps on stage 1 broke the cold start of the ring bench (see the note on the tap singular matrix).
- The base segment has a 2-fin switch and a 4-fin follower. str0 adds a 1-fin follower and str1 one fin of each.

The figures at every corner are in the results note. At ss and ff the retard sets Pmax at 0.056 and 0.058 UI, close to the floor.
