# Injector: retard over the 0.08 UI cap with 4-fin switches

## Symptom
With every segment scaled by about 1.4 for the 28-fin ring stage (3-fin switch and 6-fin follower in the base segment, so 4 and 8 fins per tap at strength 3), the phase response at tt peaked at +0.068 UI of advance and -0.090 UI of retard.
The refined retard peak was 0.090 UI, over the 0.08 UI that no injection may move an edge by, and the slope between points 0.04 UI either side of the stable point was 0.53, over 0.5.

## Cause
The switch holds a node at its rail and sets most of the retard, while the advance saturates near half a node transition (see the note on retard outgrowing advance).
Scaling the switch with the follower moved the retard up by more than the advance.

## Fix
The base switch stays at 2 fins, and only the followers grow with the ring stage, so strength 3 has 3 switch fins and 8 follower fins per tap.

The run above is the injection bench at tt (`signoff sim` with a development configuration, schematic, working tree between bced99a and 4d21378, band 8, pulse 0.488 of the period).
The response with the final segments is in the results note.
