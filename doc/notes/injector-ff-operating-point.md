# Injector: no operating point at ff once the sample clock had its own tap

## Symptom
With the sample clock taken from the pulse replica's second stage (commit acecaf6), the loop bench stopped at ff in its first phase-response run (`probe0`, a free-running run of the ring with the injector and the buffers).
Dynamic gmin stepping, true gmin stepping and source stepping all failed, and the transient's own operating point stopped with "timestep too small" on node `ref`.
tt and ss ran past the same point.
The injector without the tap (commit 90dbd22) had run the same bench at ff.

## Cause
We reran that `probe0` deck alone at ff, from the netlist of acecaf6, with the deck's options varied one at a time:

| Options | Operating point |
|---|---|
| as the bench wrote them | failed |
| rshunt 1 TOhm | failed |
| gminsteps and srcsteps 100 | failed |
| gmin 1e-10 | failed |
| itl1 500, gminsteps 50 | failed |
| rshunt 1 GOhm | found, and the run measured its edges |

The circuit itself is unchanged in DC except for three more inverters on the replica's second stage, so we take the failure as the solver's, not the design's. The ff models at -40 C have very little leakage, and the replica's chain of eighteen starved nodes then has no well-conditioned path to ground during stepping.

## Fix
The injection bench's and the loop bench's decks carry `rshunt=1e9` (commit 7767e48). That is 0.7 nA a node at the supply, which moves a dynamic node by under 1 mV a nanosecond, far below anything the benches measure.
