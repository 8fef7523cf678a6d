# Injection bench: phase response drifted with the warm-up time

## Symptom
At tt the same injection phase gave a phase shift of 0.0529 UI when injected 0.75 periods after the start of the run, and 0.0559, 0.0574, 0.0581 and 0.0585 UI at 1.75, 2.75, 3.75 and 5.75 periods.

## Cause
The run started from a rough initial condition on the sixteen ring nodes.
The ring's waveform settles over several periods, and the floating bottom plates of the band capacitors that are switched off pump up slowly through their switches (their mean rose from 0.01 V to 0.12 V over ten periods).
A phase response taken after one period of warm-up was about 5 % low.

## Fix
The bench settles the ring once, at 3 ps steps, and saves every node voltage with `wrnodev`.
The settling run is now a train of reference edges with injection on, which also brings the pulse to its steady width (see the note on the steady pulse). It used to be six free-running periods.
The free-running run and every injected run restart from that snapshot, with the nodes of the bench's sources and of the enable latch left to the operating point.
After the snapshot the shift measured on successive edges agrees within 0.0001 UI from the second edge after the pulse.
A restart without the operating point (`uic`) was tried to save the gmin stepping at ff, and dropped: the device-internal nodes then start at zero, and the bias outputs took several periods to recover (vtn moved from 0.24 V to 0.27 V over four periods).
