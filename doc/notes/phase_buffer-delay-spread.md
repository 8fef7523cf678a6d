# Phase buffer delay spread

The buffer was an 8-fin input inverter and two identical drivers (8 NMOS and 9 PMOS fins) on the same internal node, one for `out` and one for `aux`. The delay sigma comes from the testbench dev/phase_buffer/phase_buffer.sp, which offsets one device at a time by its threshold sigma (15 mV at two fins, over the square root of fins/2) and adds the delay shifts as a root sum of squares.

**Symptom.** At tt the delay sigma is 0.33 ps on the rising edge of `out` and 0.30 ps on the falling edge, against a target of 0.2 ps. With the input edge matched to the ring's nodes it is 0.42 ps and 0.39 ps at ss, and 0.28 ps and 0.26 ps at ff.

**Cause.** The input device that switches first sets the edge, and its threshold offset moves the edge by about the offset divided by the slope of the ring node. With 8 fins (7.5 mV) and a ring node of 16 ps rise and 12 ps fall (20 to 80 %), the input NMOS alone gives 0.29 ps on the rising edge. Resizing the drivers does not help, because a larger driver slows the internal node and raises the input stage's share.

| Input fins (each device) | Driver fins | Sigma rise (ps) | Sigma fall (ps) |
|---|---|---|---|
| 8 | 6 | 0.34 | 0.30 |
| 8 | 8 | 0.33 | 0.29 |
| 8 | 10 | 0.33 | 0.30 |
| 16 | 12 | 0.23 | 0.20 |
| 20 | 12 | 0.21 | 0.18 |
| 24 | 16 | 0.19 | 0.16 |

These are tt figures from a copy of the testbench with the sizes as parameters (drivers with equal NMOS and PMOS fins).

**Fix.** The input devices went to 20 fins each and the drivers to 12 NMOS and 13 PMOS fins. At tt the delay sigma is now 0.21 ps rising and 0.18 ps falling (dev/phase_buffer/phase_buffer.sp, 12 fF, schematic, commit d47f656 plus the changes in this clone), 0.12 / 0.11 ps at ff, and 0.35 / 0.28 ps at ss with the slow 12 fF edge. Every ring node carries about 1.4 fF more, which the band codes take up. The sixteen buffers draw 0.38 mW at tt and 4 GHz, against 0.27 mW before.
