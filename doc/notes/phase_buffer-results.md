# Phase buffer results

The buffer is two inverters. The input inverter has 8 fins per device at 21 nm and is the only load the buffer puts on its ring node. It drives two identical inverters of 8 NMOS and 9 PMOS fins, one for `out` and one for `aux`, so the auxiliary load never reaches `out`. The extra PMOS fin evens out the rise and fall delays over the corners.

## Testbenches

- benches/buffer_dev/phase_buffer.sp drives `in` at 4 GHz from a PULSE source through 50 ohm and two 16-fin inverters at 30 nm. The node carries `node_load` (12 fF by default, scaled by cap_scale) for the rest of the ring node's load, which gives the edge of a ring node at 4 GHz at tt (16 ps rise and 12 ps fall, 20 to 80 %). `out` carries 3 fF plus wire, and `aux` drives a 4-fin inverter input plus wire. The delay sigma adds the shifts from one device at a time, each offset by its own threshold sigma.
- benches/buffer_dev/ring_loaded.sp runs circuits/ring.sp with sixteen loaded buffers and measures the buffer on n0.
- benches/lib/run_dev.sh takes a deck, a corner and a run folder, plus optional parameter overrides (for example `band=1 trim=1`).

## Figures at 4 GHz (phase_buffer.sp)

| Corner | node_load | Input edge rise / fall (ps) | Delay rise / fall (ps) | Aux delay rise / fall (ps) | Duty error (%) | Power per buffer (uW) | Sixteen buffers (mW) | Delay sigma rise / fall (ps) |
|---|---|---|---|---|---|---|---|---|
| tt | 12 fF | 16.2 / 12.2 | 15.20 / 15.75 | 11.06 / 11.51 | +0.22 | 16.6 | 0.27 | 0.33 / 0.30 |
| ss | 12 fF | 29.0 / 19.8 | 23.23 / 23.23 | 15.98 / 16.15 | 0.00 | 16.1 | 0.26 | 0.56 / 0.47 |
| ss | 7 fF | 18.5 / 12.8 | | | +0.03 | | | 0.42 / 0.39 |
| ff | 12 fF | 9.0 / 7.4 | 10.03 / 10.61 | 7.76 / 8.17 | +0.23 | 17.9 | 0.29 | 0.19 / 0.19 |
| ff | 24 fF | 15.9 / 13.1 | 11.32 / 12.23 | 8.97 / 9.70 | +0.36 | 18.1 | 0.29 | 0.28 / 0.26 |
| ss_cold | 12 fF | 22.3 / 16.8 | 20.49 / 20.99 | 14.56 / 14.93 | +0.20 | 15.0 | 0.24 | 0.50 / 0.44 |
| ff_hot | 12 fF | 12.5 / 9.4 | 12.95 / 13.44 | 9.95 / 10.35 | +0.20 | 15.2 | 0.24 | 0.27 / 0.26 |

The duty error is the output duty cycle minus the input's. The rows at 7 fF (ss) and 24 fF (ff) match the edge of the ring's own nodes at those corners, so they are the ones to use for the spacing budget. The crossings are ss_cold (SS models at -40 C and 0.665 V) and ff_hot (FF models at 105 C and 0.665 V).

## Figures in the ring (ring_loaded.sp)

| Corner | Band, trim | Ring frequency (GHz) | Node edge rise / fall (ps) | Delay rise / fall (ps) | Duty error (%) | Sixteen buffers (mW) |
|---|---|---|---|---|---|---|
| tt | 6, 0.5 | 4.10 | 17.1 / 13.6 | 15.07 / 15.78 | +0.29 | 0.29 |
| ss | 1, 1 | 4.09 | 17.0 / 13.1 | 20.43 / 20.84 | +0.17 | 0.27 |
| ff | 20, 0.5 | 3.95 | 17.3 / 14.5 | 11.28 / 12.23 | +0.37 | 0.30 |

Trim is the fraction of vdd on vtn (vtp is its complement). The ring's nodes run at about 49.5 % duty, so the outputs come out between 49.7 and 49.9 %.

## Tap load

A heavier load on `aux` couples back through the tap driver and makes `out` slightly earlier. Against a 4-fin tap load, an 8-fin load moves `out` by -0.04 ps and a 44-fin load by -0.21 ps (tt). The divider's clock input is about 44 fins, so ph0 leads the other phases by about 0.2 ps unless the other taps carry the same load.

The delay sigma misses its 0.2 ps target at every corner but ff with its fast edge. The note on the phase buffer delay spread gives the cause.
