# Phase buffer results

The buffer is two inverters. The input inverter has 20 fins per device at 21 nm and is the only load the buffer puts on its ring node. It drives two identical inverters of 12 NMOS and 13 PMOS fins, one for `out` and one for `aux`, so the auxiliary load never reaches `out`. The extra PMOS fin evens out the rise and fall delays over the corners. Every `aux` drives one tap clock buffer (div8_clock_buffer, a 6 + 6-fin input), whether the divider, the monitor or nothing uses it.

## Testbenches

- dev/phase_buffer/phase_buffer.sp drives `in` at 4 GHz from a PULSE source through 50 ohm and two 16-fin inverters at 30 nm. The node carries `node_load` (12 fF by default, scaled by cap_scale) for the rest of the ring node's load, which gives the edge of a ring node at 4 GHz at tt (16 ps rise and 12 ps fall, 20 to 80 %). `out` carries 3 fF plus wire, and `aux` drives a 4-fin inverter input plus wire. The delay sigma adds the shifts from one device at a time, each offset by its own threshold sigma.
- dev/phase_buffer/ring_loaded.sp runs circuits/ring.sp with sixteen loaded buffers and measures the buffer on n0.
- dev/run_dev.sh takes a deck, a corner and a run folder, plus optional parameter overrides (for example `band=1 trim=1`).

## Figures at 4 GHz (phase_buffer.sp)

Schematic runs of dev/phase_buffer/phase_buffer.sp on commit d47f656 plus the changes in this clone, with the 20-fin input stage, 12/13-fin drivers and a 6 + 6-fin tap clock buffer input on `aux`.

| Corner | node_load | Input edge rise / fall (ps) | Delay rise / fall (ps) | Aux delay rise / fall (ps) | Duty error (%) | Power per buffer (uW) | Sixteen buffers (mW) | Delay sigma rise / fall (ps) |
|---|---|---|---|---|---|---|---|---|
| tt | 12 fF | 18.2 / 13.4 | 12.03 / 12.38 | 9.62 / 9.99 | +0.14 | 23.6 | 0.38 | 0.21 / 0.18 |
| ss | 12 fF | 31.7 / 21.5 | 18.39 / 18.05 | 13.92 / 13.86 | -0.13 | 22.7 | 0.36 | 0.35 / 0.28 |
| ff | 12 fF | 10.4 / 8.4 | 7.94 / 8.40 | 6.74 / 7.16 | +0.19 | 25.9 | 0.41 | 0.12 / 0.11 |

The input stage now adds its own 40 fins to the 12 fF, so the node edge is slower than in the earlier table at the same node_load. At ss a 12 fF node gives an edge of 32 ps, far slower than the ring's own node at 4 GHz, so that row overstates the sigma at ss. We did not rerun ss with a node_load matched to the ring.

The figures of the 8-fin buffer that these rows replace were:

| Corner | node_load | Delay rise / fall (ps) | Sixteen buffers (mW) | Delay sigma rise / fall (ps) |
|---|---|---|---|---|
| tt | 12 fF | 15.20 / 15.75 | 0.27 | 0.33 / 0.30 |
| ss | 7 fF | | | 0.42 / 0.39 |
| ff | 24 fF | 11.32 / 12.23 | 0.29 | 0.28 / 0.26 |

## Figures in the ring (ring_loaded.sp)

The earlier figures of the 8-fin buffer in the ring no longer hold, because the 20-fin input adds about 1.4 fF to every ring node and moves the band that reaches 4 GHz. dev/phase_buffer/ring_loaded.sp now loads every tap with the tap clock buffer. We ran it once at tt with its default band 2 and trim 0.5, where the ring runs at 5.40 GHz rather than 4 GHz: node edges 13.6 ps rising and 10.6 ps falling, delay 11.14 / 11.41 ps, duty error +0.15 %, and 0.69 mW for the sixteen buffers with their tap clock buffers (schematic, commit d47f656 plus the changes in this clone). The closed loop at tt drew 1.22 mW in all, against 0.97 mW before.

## Tap load

A heavier load on `aux` couples back through the tap driver and makes `out` slightly earlier. With the 8-fin buffer, the divider's 44-fin clock pin against 8-fin dummies moved ph0 by about -0.2 ps (tt). The divider now has its own clock buffer, and every other tap drives an identical one, so every `aux` and every ring node carries the same load. The clock buffer's output load differs between taps, but it is two inverters away from `aux`.
