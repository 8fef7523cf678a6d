# div8 design

The divider is a four-stage Johnson counter of true single-phase clock (TSPC) flip-flops behind its own clock buffer, which takes the tap of ph0. The shift order is q1, q2, q3, q0, and q0 is the divider output: its rising edge is the one that the sampler compares with the reference's falling edge. Every output has a 50 % duty cycle and a period of eight clk cycles.

Each flip-flop has a first stage that holds x while clk is low, a precharged second stage (y), a clocked third stage (m) and an output inverter. With y already high, the rising clk edge pulls m low through the clocked stack and the inverter raises q, so the output's rising edge is two gates from clk. The clocked device of the second stage sits at the rail, so y shares no charge with the stack when it must stay high.

| Port | Direction | Function |
|---|---|---|
| tap | in | auxiliary tap of ph0, 3.2 to 4.0 GHz, loaded by the clock buffer's 6 + 6-fin input like every other tap |
| refb | in | buffered reference, 2 + 2 fins |
| rst | in | div_rst from the logic, 2 + 2 fins |
| q0 | out | divider output, to the sampler's bb_sample path |
| c0 to c3 | out | copies of q0 to q3 taken on the falling edge of clk, to the sampler's state flops |

## Clock buffer

The tap drives div8_clock_buffer, a 6 + 6-fin inverter and a 16 + 16-fin inverter. The top level puts the same buffer on every other tap (the monitor's two and thirteen dummies), so every tap and every ring node sees the same load. The buffer drives about 60 fins: the four counter flops, the input stages and an 8 + 8-fin inverter that makes clkb for the five flops clocked on the falling edge. The sampler's replica contains a copy of the buffer.

## Reset and alignment

div_rst is taken in two steps:

1. A TSPC flip-flop with weak keepers takes rst on the falling edge of refb. Its keepers hold the result for a whole reference cycle.
2. A plain TSPC flip-flop takes that result on the rising edge of clkb, which is the falling edge of clk.

In lock the falling edge of refb lies a fixed time after the injection, and the next clkb edge lies half a ring cycle from the clk edges on either side, so the second step never races. The reset gates stage 1 only: the next q1 is NOT q0 OR reset. While reset is high, ones shift through the chain and the counter reaches 1111 within four clk edges from any state, legal or not. After release, q1 falls on the first clk edge and q0 rises on the eighth. With the release taken at the falling reference edge, that eighth edge is the ring edge that lies at the falling edge a reference cycle later, so the divider's rising edge lands there whatever the logic's delay. A change of div_rst that races the falling edge of refb only moves the release by a whole reference cycle, which is eight ring cycles and leaves the alignment unchanged.

The divider holds 1111 while div_rst is high, so div8 pauses for the length of the pulse. The logic pulses div_rst for one reference cycle.

## State copies

Four further flip-flops on clkb copy q0 to q3 half a ring cycle after each clk edge. The sampler takes these copies at the measured edge, half a ring cycle from any change. When aligned, the copies read q1 = q2 = q3 = 1 and q0 = 0 there. The top wires copy k to div_state k, so an aligned divider reads div_state[3:0] = 1110, the model's ALIGNED_STATE. A divider off by k ring cycles reads another of the eight Johnson states.

## Illegal states

Stage 3 computes q2 AND (q1 OR q3) instead of q2. The legal sequence is unchanged, and every illegal state reaches the legal cycle within five clk edges.

## Results

The alignment figures are in the note on div8 alignment. The other testbenches drive the tap through a phase buffer from a ring-like edge of about 17 ps at 4 GHz and load every output with a sampler data pin. Schematic, tt, commit d47f656 plus the changes in this clone:

| Testbench | Figure | Value |
|---|---|---|
| div8_function.sp | first q0 rise after release, clk edges after the first one that follows the refb fall | 8 |
| div8_function.sp | tap to divider clock, with the phase buffer (ps) | 20.2 |
| div8_function.sp | clk to q0 rise / fall (ps) | 12.96 / 24.78 |
| div8_function.sp | division, q0 duty | 8.000, 50.6 % |
| div8_function.sp | own supply power at 4 GHz, clock buffer and copies included (uW) | 48.2 |
| div8_function.sp | glitch on a low q0 (V) | 0.058 |
| div8_recovery.sp | sixteen power-up states legal within tap edges 2 to 7, and staying legal | 16 of 16 |

We did not run ss or ff on this design.
