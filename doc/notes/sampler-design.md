# Sampler design

The sampler is four TSPC flip-flops clocked on the falling edge of refb. Flop 0 takes the divider output q0 and gives bb_sample, and flops 1 to 3 take the divider's other bits and give div_state. The sample clock does not come straight from refb. It passes through a replica of the path that the ring's edge takes from the reference to the divider output, so that the flop compares q0 with the reference's falling edge as the ring would see it.

| Port | Direction | Function |
|---|---|---|
| refb | in | buffered reference from the injector, gate load 16 fins |
| d0 | in | divider output q0, gate load 4 fins |
| d1, d2, d3 | in | divider bits q1, q2, q3, gate load 4 fins each |
| q0 | out | bb_sample |
| q1, q2, q3 | out | div_state0 to div_state2 |
| vdd, vss | supply | |

## Flip-flops
Each flop is a TSPC flip-flop with a 1-fin, 42 nm keeper on y and a keeper inverter of the same size on m, because the outputs must hold for a whole reference cycle at 400 MHz. The outputs are full CMOS levels from the sample until the next falling edge, and the logic takes them on the next rising edge. Flops 1 to 3 are clocked through a two-inverter buffer about 10 ps after flop 0. Their bits are a ring cycle away from any edge when the divider is aligned, so this skew does not matter.

## Sample clock replica
The replica copies the following stages with their loads, in order. The falling edge of refb enters the copy of the pulse clock driver, so every copied stage switches in the same direction as in the injector.

1. The injector's pulse clock driver, pulse gate, pulse inverter and pull-up gate driver.
2. The injection pull-up device, driving a phase buffer input in place of the ring node.
3. A phase buffer's input stage and both drivers, the output with its 3 fF lane load.
4. The divider's third stage and output inverter at three times their size, with three times every load, because the sample clock and the state-bit buffer weigh about three data pins.

The sample clock therefore carries one stage that the injection clock does not (the injector's refb driver), and the flop decides about 5 ps after its clock because a rising d pulls x down through an unclocked device. Two loaded inverters in front of flop 0 delay d0 to cancel these, together with the injection edge stage and the 6.7 ps by which the locked ring edge leads the injection gate (see the note on the injection offset). The 14-fin dummy on the first inverter is the offset trim, about 0.66 ps per fin at tt.

## Timing offset
We define the offset as the sampler's decision time minus the time at which the divider output would cross if the ring's locked edge coincided with the injection pull-up gate crossing vdd/2:

offset = (ref fall to refb) + (refb to sample clock) + (aperture) minus [(ref rise to injection gate) + (ring node to divider clock) + (divider clock to q0)].

The loop's delta is this offset minus the delay from the injection gate crossing to the locked ring edge, which only a closed-loop run can give. A run at tt with the current injector puts the locked edge 6.7 ps ahead of the gate crossing, so delta is the offset plus 6.7 ps. The trim aims at that sum.

## Results
The testbench benches/tspc_dev/sampler_aperture.sp drives the injector's reference input from a 500 MHz source through 50 ohm, with the injector's ring nodes on plain capacitors. A divider clocked through two phase buffers from ring-like edges drives d0 to d3, and every output carries a 2-fin logic input. The reference start is halved twelve times over 200 ps to find the point where bb_sample turns from 0 to 1 (0.05 ps). The delays are then read at that point, and clock-to-q is read with 30 ps of setup. It runs as `sh benches/lib/run_dev.sh benches/tspc_dev/sampler_aperture.sp CORNER RUNDIR edge_fins=N`, with N = 6, 11 and 3 at tt, ss and ff. Sizes are those in circuits/sampler.sp, with the injector front end copied from the current circuits/injector.sp.

| Corner | Decision, d0 minus sample clock (ps) | Replica, refb to sample clock (ps) | ref fall to refb (ps) | ref rise to injection gate (ps) | Ring node to divider clock (ps) | Divider clock to q0 (ps) | Offset to the gate (ps) | delta with the tt lock point (ps) | Clock to bb_sample (ps) | Power (uW) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -19.08 | 61.06 | 12.82 | 35.99 | 13.22 | 12.54 | -6.94 | -0.29 | 15.7 | 11.7 |
| ss | -23.43 | 80.49 | 15.59 | 46.63 | 16.40 | 16.28 | -6.67 | -0.02 | 20.5 | 10.2 |
| ff | -15.79 | 47.53 | 10.73 | 28.35 | 10.99 | 9.90 | -6.77 | -0.12 | 12.4 | 14.7 |

The decision point includes the two d0 inverters (about 23.7 ps at tt). At the flop's own data pin the flop decides about 4.6 ps after its clock. Power is the sampler's own supply with a 500 MHz reference and the divider running at 4 GHz.

The delta column assumes the tt lock point at every corner, because the lock point was run at tt only. With the earlier 4-fin trim, the offset to the gate spread from +1.39 ps at ss to -1.00 ps at ff (-0.32 ps at tt). That spread comes mostly from the ring node's edge. The real phase buffer sees a ring edge of about 17 ps at every corner, because the ring always runs near 4 GHz, while the replica's injection edge stage is a plain gate whose edge scales with the corner. The longer d0 delay also scales with the corner and cancels most of that spread, provided the lock point stays near 6.7 ps at ss and ff.

