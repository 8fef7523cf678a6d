# Sampler design

The sampler is seven TSPC flip-flops clocked on the falling edge of refb. Flop 0 takes the divider output q0 and gives bb_sample, flops 1 to 4 take the divider's half-cycle copies and give div_state[3:0], and the early and late flops form the window of doc/notes/sampler-window.md. The sample clock does not come straight from refb. It passes through a replica of the path that the ring's edge takes from the reference to the divider output, so that flop 0 compares q0 with the reference's falling edge as the ring would see it.

| Port | Direction | Function |
|---|---|---|
| refb | in | buffered reference from the injector, gate load 16 fins |
| d0 | in | divider output q0, gate load 4 fins |
| d1 to d4 | in | divider copies c1, c2, c3, c0, gate load 4 fins each |
| dly0 to dly3 | in | sample delay trim code from the logic, 2 fins each |
| q0 | out | bb_sample |
| q1 to q4 | out | div_state0 to div_state3 |
| qe | out | bb_early, the divider output w_early before q0's decision |
| ql | out | bb_late, the divider output w_late after q0's decision |
| vdd, vss | supply | |

The subcircuit parameter offset_fins (default 2) sets the fixed offset of the bb_sample path.

## Flip-flops

Each flop is a TSPC flip-flop with a 1-fin, 42 nm keeper on y and a keeper inverter of the same size on m, because the outputs must hold for a whole reference cycle at 400 MHz. The outputs are full CMOS levels from the sample until the next falling edge, and the logic takes them on the next rising edge. Flops 1 to 4 are clocked through a two-inverter buffer about 10 ps after flop 0. The divider changes its copies half a ring cycle from the measured edge, so this skew does not matter.

## Sample clock replica

The replica copies the following stages with their loads, in order. The falling edge of refb enters the copy of the pulse clock driver, so every copied stage switches in the same direction as in the injector.

1. The injector's pulse clock driver, pulse gate, pulse inverter and pull-up gate driver.
2. The injection pull-up device, driving a phase buffer input in place of the ring node.
3. A phase buffer (20-fin input stage, both 12/13-fin drivers, the output with its 3 fF lane load).
4. The tap clock buffer with the rest of the divider's clock load (62 fins in all).
5. The divider's third stage and output inverter at three times their size, with three times every load.
6. The sample delay trim: two 2-fin inverters with binary gate loads of 3, 6, 13 and 31 fins on the node between them.

The data path of flop 0 has two loaded inverters (the first carries offset_fins of dummy gates, about 0.6 ps per fin at tt) and then a copy of the trim stage with its loads fixed at code 8. The trim stage therefore cancels at code 8 over the corners, and every code step moves the sample clock alone.

| Code | refb to sample clock (ps) |
|---|---|
| 0 | 90.92 |
| 1 | 91.52 |
| 2 | 92.08 |
| 3 | 92.69 |
| 4 | 93.19 |
| 7 | 95.01 |
| 8 | 95.44 |
| 15 | 99.78 |

These are schematic figures at tt from dev/div8_sampler/sampler_trim.sp (commit d47f656 plus the changes in this clone). The mean step is 0.59 ps, and the step from 7 to 8 is 0.43 ps. A higher code delays the sample clock, which lowers the loop bench's delta by about 0.6 ps a step.

## Timing offset

The timing offset, its tuning over the corners and the attempts made are in the note on sampler delta.
