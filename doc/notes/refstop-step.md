# Reference-stop bench: time steps of the stop and the returns

The reference-stop bench runs its lock at 2 ps (125 steps a ring period), the 50 ns stop at 4 ps and the
eight returns at 2 ps. The architecture's CPU table plans the stop at 16 ps and the returns at 4 ps.

## Stop

While the reference is stopped the ring only runs free. A coarse step moves its frequency, and so only the
phase at which it meets the returning reference, and the eight returns sweep that phase over a ring period
anyway. The bias and the ring's waveform recover within the 1.3 ns tail at the return step that follows the
stop.

We ran the reduced deck of the bench free-running at tt (band 8, trim 256, injection off), 6 to 8 ns from a
travelling edge and from a state written after 2 ns at 2 ps, with a development script outside the project
on 82ae068 (schematic). It is not kept.

| Step | Method | Start | Result |
|---|---|---|---|
| 1 ps | trap | travelling edge | period 252.04 ps |
| 4 ps | trap | travelling edge | period 253.28 ps (+0.49 %) |
| 8 ps | trap | travelling edge | period 256.01 ps (+1.58 %) |
| 8 ps | trap | written state | period 256.00 ps |
| 12 ps | trap | both | "Timestep too small" at node ref within 0.17 ns |
| 12 ps | gear | travelling edge | the same |
| 16 ps | trap, gear | both | the same |
| 16 ps largest, 1 ps given | trap | travelling edge | the same |

The stop then ran at 8 ps in the bench (`signoff sim signoff/sweeps.toml refstop --corner tt` on 85ebac4).
From the lock run's written state it stopped after 0.35 ns with "Timestep too small" at node ref. The same
deck, copied out of that run, stopped after 0.06 ns at 8 ps with gear and ran the whole 47.9 ns at 4 ps with
trap. The bench's own stop at 4 ps on 1a02104 ran through as well.

The reference input is held low through 50 Ohm onto a few fF of gate and wire, a time constant far under
these steps, and ngspice stops on it from 8 ps up. We did not isolate it further. The stop takes 4 ps, four
times the cost that the table plans for it.

## Returns

At 4 ps the free-running ring reads 0.49 % slower than at 1 ps (table above). Locked, that costs about
8 x 0.49 % = 0.04 UI of steady correction an injection, about 10 ps, ten times the tenth of the margin
(0.37 % of a period, 0.9 ps, at the 43.68 % of the earlier 10 ns bench) that the architecture allows a
coarser step to move the figure. The returns therefore keep 2 ps.

The bench still checks the 4 ps lever on every run. It reruns its worst return at 4 ps, from a tail at
4 ps that starts from the same stop, and prints `step_change_pct` (the figure at 2 ps less the figure at
4 ps, in % of a period) and `coarse_step_serves` (1 where the change is under a tenth of the margin).
