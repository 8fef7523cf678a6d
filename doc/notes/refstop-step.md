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

The bench checks the 4 ps lever on every run. It reruns its worst return at 4 ps, from a tail at 4 ps that
starts from the same stop and places the return on that tail's own ring phase, and prints `step_change_pct`
(the figure at 2 ps less the figure at 4 ps, in % of a period) and `coarse_step_serves` (1 where the change is
under a tenth of the margin that the 2 ps run leaves over the row's 40 %).

At tt on 1a02104 (schematic, the bench run of the note on the reference-stop bench) the worst return, 0.625
of a ring period after the lock phase, read 43.68 % at 2 ps and 43.78 % at 4 ps. The change of -0.10 % is
under a tenth of the 3.68 % margin (0.37 %), so by the architecture's rule 4 ps serves at tt.

The returns still take 2 ps, for two reasons:

- At 4 ps the free-running ring reads 0.49 % slower than at 1 ps (table above), about 10 ps of drift a
  reference cycle against the trim found at 2 ps. The 4 ps return read corrections of -4.99 and -4.53 ps
  where the 2 ps one read -12.55, -12.56 and -12.41 ps, so the peak rule stopped it one edge earlier, and the
  two runs agree on the shortest pulse more closely than on the pull-in behind it.
- Only tt has been compared. The check is printed at every corner, and 4 ps can be taken once ss and ff show
  the same. It would save about 7 of the 13.5 CPU-minutes that the returns took at tt.
