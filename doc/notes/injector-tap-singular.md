# Injector: taps on stage 1 failed the ring bench's start

## Symptom
With the second tap on stage 1 (p1 pulled up, n1 pulled down), the loop bench stopped in its first code-search run at tt.
The log of that run (`search_0_256`, the ring bench's deck) reported `singular matrix: check node n.xinjector.xdnn1.npstr1#di` during dynamic gmin stepping.
The stepping completed and the transient ran, but the shared bench library reads any singular-matrix line as fatal.
The phase-response bench never showed it, because it starts from a written snapshot.

## Cause
We reran the operating point of that deck, followed by a 5 ps transient, at tt with the injector's subcircuits varied one at a time:

| Injector variant | Singular matrix reported |
|---|---|
| taps on stages 0 and 1 | yes, on a tap device of n1 |
| tap on stage 0 only | no |
| tap on stage 1 only | yes, on a tap device of n1 |
| pull-up on p1 only, with stage 0 | yes, on a tap device of p1 |
| pull-down on n1 only, with stage 0 | yes, on a tap device of n1 |
| taps on stages 7 and 0 | no |
| taps on stages 0 and 1 with 2-fin strength devices | yes |
| taps on stages 0 and 1 with the followers' drain and source swapped | yes |

The cold operating point of the ring is the symmetric state with every node near 0.335 V, and some step of the gmin stepping leaves an internal node of a tap device on p1 or n1 without conductance.
Why stage 1 and not stage 0 or 7 was not found.

## Fix
The second tap moved from stage 1 to stage 7: n7 is pulled up and p7 down, which advances the edge one stage before ph0's rising edge.
Its own response is that of stage 1 shifted by two stage delays, so the sum keeps its peaks and its lock point moves by about one stage delay (1/16 UI).
The loop bench ran through its start at tt with this injector.
