# Lock-state benches: placing the first reference edge

The spacing and reference-stop benches place the first reference edge of their lock run on the ring's lock
point, so that the lock run starts close to its end state.

## Earlier failures
The benches first took the delay from the reference to ph0 from the loop bench's fixed injection delay of
31 ps. When that constant left loop.py, `make spacing` and `make refstop` at tt on 9be08d0 stopped at once
with "module 'loop' has no attribute 'INJECTION_DELAY'".

lockstate.py then kept its own delay per corner (43.6, 58.3 and 33.5 ps at tt, ss and ff), typed from the
loop bench's phase response in the `.ci/run` of 9be08d0. Once the pulse replica moved the lock point, the
loop settled at 78.9, 97.6 and 64.8 ps, so every lock run started about 0.14 UI off. The spacing seeds ran a
fixed 3 nominal cycles and measured from their first injection, so the pull-in fell inside the measured
window.

## Placement
Each bench now runs the injection bench (`injection.run`, at the logic's reset strength) in its own folder
at its corner, and takes `lock_point_ui` from it. A free-running run of the lock deck, from the same start
and with injection enabled but the reference low, gives an n0 edge and the period. The first reference edge
is placed so that its ramp starts lock_point_ui of a period before that edge, because the phase response
times the reference from the start of its ramp (`placed_edge`). No figure of another run is kept.

## Settling
A lock run pauses after every reference edge and measures the injection-instant phase, from the reference
edge to the next ph0 edge. It is settled once the movement still to come, the last move times r/(1 - r)
with r the median ratio of the last four moves, is under 0.1 ps. The run decides when to stop with the same
rule in its control block, and the bench reads the settled cycle again from the echoed trace with
`measure.remaining_movement`. Every measured window opens at the first reference edge after the settled
cycle. The run stops at 20 reference cycles when the rule has not held, and then prints no figure.
