# Accumulator in d_cosim: trim at the operating point

## Symptom
In the first behavioural loop runs the ring started about 6 % slow and took over ten reference cycles to reach its preset frequency, so the lock from a 0.2 UI phase error looked slower than the injection allows.

## Cause
d_cosim publishes its outputs only from the first event at time zero. At the operating point the dac_bridges hold the trim at 0, and the bias stand-in's 2 ns filter started from code 0. Reset then gave 256, and the preset arrived only with load on the first reference edge.

## Fix
The loop deck sets `.ic` on vtn and vtp at the preset's level, releases reset before the first reference edge and holds load across it. The trim then differs from the preset only for the 0.2 ns before that edge. A transistor loop will need the same care: the bias must start from the preset, or the settling run must begin after the bias has settled.
