# Sampler: the locked ring edge is not at the injection gate

The sample clock replica copies the injector's path up to the injection pull-up gate, so it assumes that the locked ring edge (n0 rising) crosses vdd/2 when that gate does. A closed-loop run shows how far the ring edge lies from it.

**Run.** Ring, injector, sixteen phase buffers, div8 and sampler at tt, band 3 with the trim gates at vdd/2 from ideal sources (a development shortcut, not a bench), full injection strength. The ring ran free for 20 periods to set the reference to exactly an eighth of its frequency (4.45 GHz, T = 224.5 ps), then locked for twelve reference cycles. The divider was released by the reset rule and its q0 edge landed within 15 ps of the sample clock, with div_state = 111.

**Symptom.** After each injection the ring edge moved by a factor of about 0.89 less than before, so the lock had not settled after twelve cycles. Fitted to the last six cycles, n0 settles 7.5 ps before the injection gate crosses vdd/2. The sampled error was still moving (-1.9, -2.5 and -3.1 ps in the last three cycles).

**Cause.** The lock point of a pulse injector is where its phase response crosses zero, and that depends on the pulse's width and shape against the ring's waveform. A copy of the gate path cannot know it.

**Consequence.** The offset against the gate crossing is +0.24 ps in this run (-0.32 ps in the sampler testbench), so the loop's delta is about +7.7 ps at tt with this injector. The tracking loop would settle with the ring slow by delta/G.

**Fix.** Not made here. Once the injector's lock point is final at each corner, either the injector moves its pulse so that the locked edge meets the gate crossing, or the sampler's d0 trim takes the difference. The first d0 inverter's dummy load moves the decision by about 0.66 ps per fin at tt (earlier decision for more fins), so 7.5 ps is about 11 more fins. The ratio of 0.89 per cycle near lock also means a phase response slope of only about 0.11 there, against 0.35 to 0.5 in the plan.
