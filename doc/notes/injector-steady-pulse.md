# Injector: the steady pulse was shorter than the first

## Symptom
The phase-response bench measured the first pulse after a DC rest, 125.6 ps or 0.50 of the period at tt.
In the closed loop every later pulse was about 103 ps (0.41 T), as the design review reports in finding 14, so the loop locked on a response that the bench never saw.
With the same switch-only taps at tt, the slope at the lock point was 0.555 on the first pulse of the old replica and 0.469 on a steady pulse of the new one.

## Cause
The replica switches once at each reference edge and then rests for a nanosecond.
The first edge after the DC operating point finds the pulse path in another state than every later edge, and its pulse is longer, by 5 % at ff to 22 % at ss.
With the replica built from the ring's own stage, a train of reference edges at tt (phase-response bench, development header, commit d47f656 plus the changes in this clone, switch-only taps) shows it directly:

| Pulse of the train | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|
| Width (ps) | 136.2 | 119.7 | 119.7 | 119.6 | 119.6 |

The width settles from the second pulse on.
To test the floating band plates as the cause, we tied every band plate of the ring and of the replica to ground through 1 Mohm in a scratch copy of the ring netlist and ran the same train at tt in band 8 with the final injector.
The widths were 138.5, 122.1 and 122.1 ps against 138.2 and 121.7 ps untied, so the plates are not the main cause at that tie strength, and the state that differs was not isolated further.
The fix below does not depend on it.
All figures here are from the schematic.

## Fix
- The replica is now a chain of seven `ring_stage` instances from the ring's own netlist, each node loaded like a ring node (phase buffer input, dummy segments, wire), so it takes over any change to the ring stage.
- The phase-response bench drives a train of reference edges every 8 periods with injection on, as in the loop, and measures on the third pulse.
  It fails when that pulse differs from the one before by more than 1 % of the period.
- The bench prints the width of the measured pulse as `pulse_width_ps` and `pulse_width_t`.

## Width over the corners
The pulse is not yet inside 0.47 to 0.5 T at every corner.
The replica tracks the ring, but the logic on the pulse path (reference buffer, squaring inverters and pulse gate) adds a fixed delay of about 10 ps.
That delay is a larger share of the period at ss, where few band capacitors are switched in and the logic is slow, than at ff, where band 19 is switched in and the logic is fast.

| Replica | tt | ss | ff |
|---|---|---|---|
| seven stages, last node loaded like the others | 0.471 | not run | not run |
| seven stages, one more ring-node load on the last node | 0.479 | 0.501 | not run |
| seven stages, one more phase buffer input on the last node | 0.474 | 0.494 | 0.463 |

These are steady pulses from the phase-response bench on the development headers, with the two-stage injection of the asymmetry note (the first row with 3-fin switches and 5-fin followers, the others with 2-fin switches and 4-fin followers or more).
The next step is an eighth replica stage with the pulse start delayed by as many gates as the end path adds, so that little fixed delay is left.

The off band plates of the ring and of the replica get a DC tie in the ring stage itself, and the ring stage gets stronger keepers.
The replica takes both over, so the width must be taken again once that change is in.
