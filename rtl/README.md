# Logic

The logic runs on the buffered reference. The sampler's outputs are captured on the falling edge and taken here on the next rising edge.

## Tracking accumulator

`tracking_accumulator` keeps the fine trim as 9 integer and 9 fraction bits. Each enabled cycle it subtracts 2^-g LSB when the ring ran fast (sample high) and adds 2^-g LSB when it ran slow, because a higher trim makes the ring faster. The count saturates at 0 and at 511 + 511/512, so the trim holds at either end.

| Port | Direction | Width | Meaning |
|---|---|---|---|
| clk | in | 1 | reference, rising edge |
| rst_n | in | 1 | asynchronous reset, active low: trim 256, fraction 0, acquisition gear |
| sample | in | 1 | bb_sample, 1 = ring fast |
| enable | in | 1 | accumulate in this cycle |
| gear | in | 1 | 0 = acquisition (g = 5), 1 = tracking (g = 9); used while auto_gear is low |
| auto_gear | in | 1 | acquisition until the sample has reversed its sign twice, then tracking; low clears the count of reversals |
| hold | in | 1 | freezes the trim, the fraction and the count of reversals |
| load | in | 1 | trim = preset with a zero fraction; clears at_end and the count of reversals |
| preset | in | 9 | code for load |
| trim | out | 9 | integer part of the count |
| at_end | out | 1 | the latest accumulating cycle was clipped at either end |
| tracking | out | 1 | the gear in use, 1 = tracking |

Reset takes priority over load, load over hold, and hold over enable. Only cycles that accumulate count as reversals, and at_end keeps its value while the trim is frozen.

## Co-simulation

`cosim/tracking_accumulator_cosim.sv` packs the ports into one input vector and one output vector, because vlnggen reorders separate ports. d_cosim maps its node lists onto the vectors most significant bit first.

| Vector | Bits, first node first |
|---|---|
| din[16:0] | clk, rst_n, sample, enable, gear, auto_gear, hold, load, preset[8:0] |
| dout[10:0] | trim[8:0], at_end, tracking |

`cosim/build.sh OUT [icarus|verilator]` compiles the vvp (or the Verilator library) into OUT, which must lie outside this tree, and writes `OUT/accumulator.model` with the matching `.model accumulator d_cosim` line. Decks include that file from their run folder.

## Tests

`tests/rtl/run.sh [BUILD]` compiles and runs the self-checking testbench and the reset test under Icarus and exits non-zero on any failure. Yosys maps the accumulator (`read_slang`, `synth -top tracking_accumulator`) to 214 generic cells, of which 23 are flip-flops.

## Rules for the logic still to be built

The sequencer, searches, monitor, alignment check and loss-of-reference detector are not built yet. Two
rules from the review of the plan apply to them:

- When lock is not regained within a set number of reference cycles after a realignment, or the trim
  reaches either end while lock is lost, the sequencer turns injection off and restarts from the band
  search. A long reference stop with 1.5 % of drift and a 1.5 % reference change must both end in lock.
- The alignment check reads a copy of all four divider bits retimed half a ring cycle away from the
  measured edge, so a sampler offset near the measured edge cannot hide a divider that is one ring cycle
  off.
