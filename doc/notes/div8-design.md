# div8 design

The divider is a four-stage Johnson counter of true single-phase clock (TSPC) flip-flops, clocked by the tap of ph0. The shift order is q1, q2, q3, q0, and q0 is the divider output: its rising edge is the one that the sampler compares with the reference's falling edge. Every output has a 50 % duty cycle and a period of eight clk cycles.

Each flip-flop has a first stage that holds x while clk is low, a precharged second stage (y), a clocked third stage (m) and an output inverter. With y already high, the rising clk edge pulls m low through the clocked stack and the inverter raises q, so the output's rising edge is two gates from clk. The clocked device of the second stage sits at the rail, so y shares no charge with the stack when it must stay high.

| Port | Direction | Function |
|---|---|---|
| clk | in | tap of ph0 at 3.2 to 4.0 GHz, gate load 44 fins (16 PMOS, 28 NMOS) |
| rclk | in | tap of ph4, a quarter period after clk, gate load 8 fins |
| rst | in | div_rst from the logic, asserted high for some reference cycles, gate load 4 fins |
| q0 | out | divider output, to sampler d0 (bb_sample) |
| q1, q2, q3 | out | first three stages in shift order, to sampler d1 to d3 (div_state0 to div_state2) |

## Reset and alignment
A TSPC flip-flop on rclk retimes rst, and its held node gates stage 1 only: the next q1 is NOT q0 AND NOT rst. While rst is asserted, zeros shift through the other stages, so the counter reaches 0000 within four clk edges from any state, legal or not, and never leaves reset in an illegal state. The retimed signal changes a quarter period after a clk edge, far from both clk edges around it.

At tt the retiming flop takes a falling rst at an rclk edge when rst crosses vdd/2 at least 10 ps before that edge. With 7 ps or less, the next rclk edge takes it. The logic's div_rst must therefore fall outside this window before the rclk edge that the alignment counts on.

The rule is: q0 first rises on the fourth clk rising edge after the first rclk rising edge that samples rst low (q1, q2 and q3 rise on the first three). The aligned state, sampled at q0's rising edge, is q1 = q2 = q3 = 1 with q0 undecided. One ring cycle early the sampler reads q0 = 0 with q3 switching, and one ring cycle late q0 = 1 with q1 switching.

## Illegal states
Stage 3 computes q2 AND (q1 OR q3) instead of q2. The legal sequence is unchanged, and every one of the eight illegal states reaches the legal cycle within five clk edges.

## Results
Testbenches benches/tspc_dev/div8_function.sp and div8_recovery.sp drive clk and rclk through phase buffers from ring-like edges of 17 to 19 ps (20 to 80 %) and load every output with a sampler data pin. They run as `sh benches/lib/run_dev.sh DECK CORNER RUNDIR edge_fins=N`, with N = 6, 11 and 3 at tt, ss and ff, and `period=` sets the clk period.

| Corner | clk to q0 rise (ps) | clk to q0 fall (ps) | q0 duty (%) | Own supply power at 4 GHz (uW) | Glitch on a low q0 (V) | Highest clk run, divides by 8 |
|---|---|---|---|---|---|---|
| tt | 12.5 | 23.6 | 50.6 | 14.1 | 0.045 | 20 GHz |
| ss | 16.3 | 32.3 | 50.8 | 12.6 | 0.067 | 16.7 GHz |
| ff | 9.9 | 17.6 | 50.4 | 16.3 | 0.029 | 20 GHz |

The first rise of q0 fell on the fourth clk edge at every corner. At every corner each of the sixteen start states was legal within five clk edges and stayed legal. The clk pin's 44 fins (about 2.6 fF) take a further 5 uW at 4 GHz from the phase buffer tap, which the table leaves out. At 20 GHz and ss the count failed, and we did not separate the divider from the testbench's ring-like edge there.
