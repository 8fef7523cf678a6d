# Injector: slow replica edge gave a runt pulse

## Symptom
The first pulse generator used one replica ring stage with six ring-node loads on each output.
The pulse gate output fell only to 0.3 V and the pulse at the injection gates was 44 ps wide at tt, where about 100 ps was expected.

## Cause
The complementary replica input came one gate later through a weak clock driver.
The loaded replica output fell quickly to mid-rail and then stalled against the stage's own keeper until the other side switched, so the pulse gate saw a slow ramp that ended the pulse early.
One heavily loaded stage also tracked the ring poorly across the bands, because its intrinsic capacitance does not scale with the added load.

## Fix
The replica is now three ring stages in a chain, each output carrying two more ring-node loads, and its output is squared by two inverters before it ends the pulse.
The pulse-start clock has its own 8-fin driver.
At tt the pulse is 0.49 to 0.51 of the period from band 0 to band 16.

The three loaded stages were later replaced by seven of the ring's own stages with ring-node loads, and the squaring inverters were kept (see the note on the steady pulse).
