# Sampler: the locked ring edge is not at the injection gate

The sample clock replica copies the injector's path up to the injection pull-up gate, so on its own it assumes that the locked ring edge (n0 rising) crosses vdd/2 when that gate does. Closed-loop runs show that the ring edge leads the gate.

**Run.** Ring, injector, sixteen phase buffers, div8 and sampler at tt, with the trim gates at vdd/2 from ideal sources (a development shortcut, not a testbench) and full injection strength. The ring first ran free for 20 periods, and the reference was set to exactly an eighth of that frequency. It then locked for twelve reference cycles. The divider was released by its reset rule, its q0 edge landed within 15 ps of the sample clock, and div_state read 111.

**Symptom.** Each injection moved the ring edge by a factor of 0.85 less than the one before, so the lock had not settled after twelve cycles. Fitted to the last six cycles:

| Injector and ring | Band, frequency | Settled n0 minus injection gate (ps) | Error ratio per cycle |
|---|---|---|---|
| current files | 8, 4.08 GHz | -6.7 | 0.85 |
| two-stage pulse replica, earlier ring | 3, 4.45 GHz | -7.5 | 0.89 |

**Cause.** A pulse injector locks where its phase response crosses zero, and that depends on the pulse's width and shape against the ring's waveform. A copy of the gate path cannot know it.

**Fix.** The sampler's d0 delay now also takes the 6.7 ps of the current injector at tt: the dummy on the first d0 inverter went from 4 to 14 fins, at about 0.66 ps per fin. The lock point was not run at ss or ff. If it stays near 6.7 ps there (the pulse width follows the ring period), the gate-scaled trim also narrows the ss to ff spread of the offset. When the injector's pulse changes, this run must be repeated and the trim moved.

The error ratio of 0.85 per cycle near lock also means a phase response slope of only about 0.15 there, against the 0.35 to 0.5 that the architecture's loop behaviour assumes.

The d0 delay has since been rebuilt and retuned for the 20-fin phase buffer, the tap clock buffer and the sample delay trim (note on sampler delta).
