# Ring: start state and the loop bench's free-running run

## Symptom
The loop bench at tt (schematic, commit d47f656 plus the changes in this clone) stopped with "ring did not run in the free-running run". The ring was running with a period of 250 ps, but its 1 ns free-running run held only two rising edges of n0 after the 0.3 ns that the bench skips, and the bench needs three.

## Cause
The loop bench starts its warm-up from the ring bench's travelling-edge state (START), runs 0.4 ns, and restarts the free-running run from the written node voltages. The phase of n0 at that restart follows from START and from the ring's stage delay. With the present ring the first rising edge came 4 ps after the restart, so the edges fell at 254, 503 and 753 ps, and a 0.7 ns window after the cut can hold only two edges for some start phases.

A first try inverted START (n0 high, p0 low). The operating point of the loop bench's search run (search_0_256) then printed a singular-matrix warning during gmin stepping at an internal node of the injector's pull-down segment, and the bench's fatal-line scan rejects that.

## Fix
START keeps n0 low and p0 high and places its one travelling edge at stage 7 instead of stage 1. That moves the n0 edges by about six stage delays, so a rising edge falls in the middle of the window after the cut. The ring bench's frequencies do not depend on the start phase.

The check in the loop bench remains sensitive to the start phase. A free-running run of 1.3 ns or more would hold three edges after the cut for any phase.
