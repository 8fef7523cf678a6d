# Loop bench: the locked phase kept drifting

## Symptom
At tt the loop counted exactly 8 ring cycles in every reference cycle from the first injection on,
but the injected phase still moved 4.8 ps over the 4 measured cycles (cycles 6 to 10), so `locked`
read 0. An earlier version of this note blamed the band-capacitor plates pumping up from the uic
start. Presetting every plate to its pumped level changed the settling by one cycle only, so that was
not the cause.

## Cause
The bench started the closed loop with uic, because the TSPC blocks have no DC operating point. The
bias's node voltages were set from its own operating point, but the device-internal nodes started at
zero, and the bias took about 8 ns to recover. The ring therefore ran slow for the first reference
cycles and the injection had to pull the phase back from well past its 0.2 UI start.

The run that isolates it is the loop bench's own deck (`loop_deck` of benches/loop.py at commit
e017306) with the reference held low, run free for 12 ns at tt (band 8, trim 263) twice: once from
the uic start and once from the restart described below.

| Time | Period, uic start | vtn, uic start | Period, restart | vtn, restart |
|---|---|---|---|---|
| 0.3 to 1 ns | 249.41 ps | 0.316 V | 249.54 ps | 0.311 V |
| 2 to 4 ns | 253.67 ps | 0.264 V | 249.52 ps | 0.311 V |
| 6 to 8 ns | 251.04 ps | 0.303 V | 249.50 ps | 0.311 V |
| 10 to 12 ns | 249.51 ps | 0.311 V | 249.48 ps | 0.311 V |

From the uic start the ring runs up to 1.7 % slow between 2 and 6 ns, beyond the 0.64 % lock range.
From the restart the period holds within 0.06 ps over the 12 ns.

## Fix
The bench now runs a 0.4 ns warm-up from the uic start and writes every node with `wrnodev`. The
free-running run and the closed loop restart from that snapshot without uic. The bias's nodes are
taken from its own operating point instead of the snapshot, and the transient's operating point
solves every device-internal node. The closed loop then pauses after each reference edge and stops
once the injection-instant phase has moved less than 1 ps in each of 4 cycles, with a cap of 20
cycles. `locked` is judged on those last 4 cycles.
