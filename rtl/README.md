# Logic

The logic runs on the rising edge of the buffered reference. It calibrates the ring at start-up (band search, then fine search with the starving filter bypassed), turns the injection on, aligns the divider and then tracks the ring's free-running frequency with the bang-bang accumulator. A frequency monitor counts the ring over 64-cycle windows, the divider bits are checked every cycle, and a detector on div8 notices when the reference stops. The sampler's outputs are captured on the falling edge and taken here on the next rising edge.

| Module | File | Function |
|---|---|---|
| `sumilo_logic` | sumilo_logic.sv | top level, reset release and the code multiplexers |
| `start_sequencer` | start_sequencer.sv | states, band and fine search, alignment check, lock, recovery |
| `frequency_monitor` | frequency_monitor.sv | window timing of cnt_en and cnt_clr, window history, frequency flag |
| `reference_loss_detector` | reference_loss_detector.sv | loss of reference on div8, handshake into the reference domain |
| `register_block` | register_block.sv | control and status registers |
| `tracking_accumulator` | tracking_accumulator.sv | fine trim with its fraction and the two gears |

## Ports

| Port | Direction | Width | Meaning |
|---|---|---|---|
| clk | in | 1 | buffered reference, rising edge |
| rst_n | in | 1 | asynchronous reset, active low, released after two rising edges of clk (and of div8 in the detector) |
| div8 | in | 1 | ring divided by 8, clocks only the loss-of-reference detector |
| bb_sample | in | 1 | sampled sign, 1 = ring fast |
| bb_early | in | 1 | divider output w_early before the bb_sample decision, 1 = ring fast beyond the window |
| bb_late | in | 1 | divider output w_late after the bb_sample decision, 0 = ring slow beyond the window |
| div_state | in | 4 | the four divider bits from the sampler |
| cnt | in | 11 | monitor counter |
| reg_addr, reg_wdata, reg_we | in | 4, 8, 1 | register write, taken on the rising edge |
| band | out | 5 | band code, 0 = fastest |
| trim | out | 9 | fine trim, higher = faster |
| inj_en | out | 1 | injection enable |
| inj_strength | out | 2 | injection strength from the control register, 3 = full |
| div_rst | out | 1 | one-cycle divider alignment pulse |
| cnt_en, cnt_clr | out | 1, 1 | monitor window enable and counter clear |
| bias_en | out | 1 | bias on, follows the enable bit |
| bypass | out | 1 | starving filter bypassed, high in reset, the searches, the relock walk and a calibration failure |
| sample_delay | out | 4 | delay trim of the sampled bit from its register |
| lock | out | 1 | injection-locked, tracking gear, aligned, the two latest windows counted exactly 512, and no frequency error seen by the window or the run of one sign |
| reg_rdata | out | 8 | read data for reg_addr, combinational |

Every output except reg_rdata is decoded from registers of the reference domain, so the outputs change only just after a rising edge of clk. The reset values are band 16, trim 256, bias on, bypass on, injection off at strength 3, cnt_clr high, lock low and a status of zero.

| Parameter | Default | Meaning |
|---|---|---|
| ALIGNED_STATE | 4'b1110 | div_state of an aligned divider, the model's `ALIGNED_STATE` |
| RELOCK_CYCLES | 1024 | reference cycles from the end of the relock walk to lock before the band search restarts |
| WALK_SHIFT | 2 | step of the relock walk in 2^-shift LSB, a quarter code a cycle |
| TRIM_MARGIN | 98 | trim codes that a search should leave either way (2.3 % at 0.0235 % a code) |
| RUN_LIMIT | 512 | accepted samples of one sign in tracking gear taken as a frequency error |

## Start-up

A cold start walks through the states below. The state number is the one read in the status register.

| State | Name | Cycles | What happens |
|---|---|---|---|
| 0 | reset | 52 | bias on, injection off, band 16, trim 256, bypass on, counter cleared |
| 1 | band | 157 | binary search over the five band bits, then the neighbouring band |
| 2 | fine | 654 | binary search over trim[8:2], then 8 cycles with the final codes still bypassed |
| 3 | inject | 32 | bypass off, injection on, watch windows start |
| 4 | align | 16 | div_rst high for the first cycle |
| 5 | track | | acquisition gear, then tracking gear, lock |
| 6 | recover | 32 | after a loss of reference: codes held, injection on, then align |
| 7 | fail | | calibration failure: codes held, injection off, bypass on, lock low |

Reset release takes two cycles, so track is entered 913 reference cycles after rst_n rises. Lock follows as soon as the accumulator has seen its sample reverse sign twice, provided the two latest windows counted 512. With the behavioural stand-in of the testbench (tests/rtl/run.sh on commit ffce739, not the model) this gave lock after 1037 cycles at 500 MHz and 1101 cycles at 400 MHz, so the start-up stays near the 1120 cycles of the architecture. A fine search that has to try the neighbouring band (below) takes another 646 cycles.

Each search step is one count of the ring. The counter is cleared for 8 cycles while the new code settles, enabled for the window and read two cycles after the window closes, so a step takes the window plus 10 cycles. The first band step starts one cycle late because the monitor follows the sequencer's state.

| Step | Window | Target | Steps | Cycles |
|---|---|---|---|---|
| band bits 4 to 0 | 16 | 128 | 5 | 130 |
| neighbouring band | 16 | 128 | 1 | 26 |
| trim bits 8 to 4 | 64 | 512 | 5 | 370 |
| trim bits 3 and 2 | 128 | 1024 | 2 | 276 |

### Band search

Each trial keeps its band bit when the count is 128 or more (the ring is still fast, so it needs the extra capacitance) and clears it otherwise. After bit 0 the last trial has been counted, and we count its neighbour: one band slower if the trial was fast, one band faster if it was slow. The band whose count is nearer 128 is kept, the trial on a tie. If band 31 is still fast, the neighbour count is skipped. An end band code by itself is never a failure.

### Fine search

The fine search runs over the seven upper trim bits with trim[1:0] at zero, starting from trim 256. A trial bit is kept when the count is at or below the target and cleared when the ring is fast. In the two 128-cycle steps a count within 1 of 1024 is accepted at once and ends the search. The search therefore hands over within one step of the upper bits, 4 trim codes, which is under 0.1 % at the trim LSB of the architecture.

The result should leave TRIM_MARGIN codes either way. When it does not, and a band in the needed direction exists and the band was found by the search, the fine search is run once more in the neighbouring band (one band slower for a low trim). Of the two results the one with more codes to its nearer end is kept, with its band. A kept result of code 0 or 127 in trim[8:2] is a calibration failure. The sequencer then stops in state 7 with the calibration-failure bit set, the injection off and lock low, until enable is cleared or reset is asserted.

The final codes are held for 8 more cycles with the bypass on, because the last decision can change the trim by 4 codes and the band when the first result is kept. Without the bypass that step would settle through the 3 MHz pole during the injection.

## Tracking and lock

In state 5 the accumulator takes one sample a cycle in acquisition gear (2^-5 LSB) until the sample has reversed its sign twice, and in tracking gear (2^-9 LSB) after that. After a realignment the trim first walks at a larger step (see Recovery). Both shifts come from the gains register. A sample enters the accumulator two cycles after it was taken, and only when the divider bits have read the aligned pattern in its own cycle and in every cycle since, with no loss of reference pending. This delay is what lets the sequencer drop the samples taken before a loss of reference reaches the reference domain.

Lock is registered and is high only in state 5 with tracking gear, an aligned divider, no pending loss of reference and both of the two latest watch windows at exactly 512. A window that counts anything else drops lock at the edge that reads it, returns the accumulator to acquisition gear and starts a relock walk (see Recovery). Without that, a ring that the injection still holds far from its tracking point would count 512 again at once and regain lock in tracking gear, which needs about 512 cycles for every code it has to move. With the trim override set, the tracking-gear condition is waived because the accumulator does not run.

### Frequency error in lock

A reference step inside the lock range leaves every window at 512, because the injection holds the ring. Two detectors therefore watch the accepted samples in tracking gear, and either one drops lock, returns the accumulator to acquisition gear and starts a relock walk, as a missed window does:

- The window. Two more sampler flops take the divider output w_early before and w_late after the bb_sample decision, on the same clock and delay code. bb_early high or bb_late low means the edge lies outside the window, and the first such sample trips it. The window is centred on the tracking point, not on zero error, and w is sized never to trip on tracking's dither (about 4.5 ps plus the largest delta), so it only catches large errors, within about 4 cycles.
- The run. RUN_LIMIT accepted samples of one sign in a row. Steady dither and thermal drift make runs under about 80 samples, and the walk back after acquisition's overshoot makes up to about 410, so a run of 512 is an error that tracking's own dither cannot make. This sets the 0.1 % boundary, and lock falls within RUN_LIMIT + 3 cycles of the ring leaving it.

bb_early and bb_late are captured on the falling edge and delayed with bb_sample, so each is judged in the cycle that its sample enters the accumulator. Neither detector acts in acquisition gear or under the trim override. No detector can drop lock at the instant of a step.

## Frequency monitor

From state 3 on, the monitor runs watch windows back to back: one cycle of cnt_clr, 64 cycles of cnt_en and two cycles before the read, a window every 67 cycles. cnt_en is high for exactly 64 rising edges, so the circuits enable the counter for 64 falling edges. The count is read on the rising edge two cycles after cnt_en falls, and lock, the window history and the frequency flag change on that edge.

A misalignment clears the window history, so lock returns only after two windows read after the realignment have counted 512, and never on windows read before it. The monitor also keeps the direction of the two latest windows (both under 512, or both over) for the relock walk. A misalignment leaves it, and only a loss of reference or leaving the watch mode clears it. The window in progress keeps running, because a ring that slips on a frequency error misaligns every few cycles and its windows must still reach the frequency flag. A loss of reference also drops the window in progress, because its count spans the gap, and the next window starts after one cycle of cnt_clr.

The frequency flag (bit 7 of the high count register) is raised when a window's count differs from 512 by more than the threshold register (2 by default) and cleared by the next window within it. It is independent of lock, which needs exactly 512. A window with a 1 % frequency error raises the flag on the edge that reads that window.

## Alignment check

Every cycle in state 5 the sampler's div_state is compared with ALIGNED_STATE. Any other pattern drops lock, sets the misalignment bit, pulses div_rst and restarts acquisition after the 16 cycles of state 4. The check covers every divider offset of 1 to 7 ring cycles, as long as the model's patterns for those offsets differ from the aligned one.

## Loss of reference

A 3-bit Gray count of reference edges is sampled on div8 through two flip-flops. When four div8 cycles pass with no change, the detector raises a flag in the div8 domain and holds it until the reference domain has acknowledged it and reference edges are seen again. We use a Gray count rather than a toggle because during the searches the ring can run well below the target, and a toggle sampled at a sub-multiple of the reference looks constant. The flag cannot reach the reference domain while the reference is stopped. After two synchroniser stages the sequencer takes it on the third rising edge after the reference returns.

The flag sets the loss-of-reference status bit. In states 3 to 6 the sequencer drops lock and enters state 6 with band and trim held and the injection on, waits 32 cycles, re-aligns and resumes in acquisition gear. The samples taken in the cycles before the flag arrived are dropped from the two-cycle delay. The two samples that were in the delay when the reference stopped were taken before the stop, and they can still be applied in the two cycles before the flag arrives (at 2^-9 LSB each in tracking gear), so band and trim are held from the flag's arrival. When the reference returns at a new phase, the alignment check sees the new pattern one cycle before the flag arrives, so a short visit to state 4 and the misalignment bit can come first. In states 1 and 2 a loss of reference restarts the band search, because the count in progress is wrong. In state 7 it is only flagged, and in state 0 it is ignored, because div8 can run before the reference-domain reset is released.

Note that a ring running more than four times faster than its target also looks like a lost reference. The fastest ring in the project's results (the ring bench at ff on commit 31fc964, schematic, 8.72 GHz against the 3.2 GHz target) is 2.7 times its target.

## Recovery

A realignment after lock (a misalignment, or the end of state 6), a window that misses 512 in lock, or a frequency error seen in tracking gear starts a relock. The trim then walks at WALK_SHIFT, a quarter code a cycle:

- While the two latest watch windows both counted under 512, or both over, the trim follows the counts (up for a slow ring, down for a fast one), in state 4 as well as state 5. We steer by the counts here because a ring beyond the lock range slips every few cycles and is misaligned again before a sample can be accepted.
- Once the counts stop it, the sample steers the trim at the same step until its sign reverses once. Acquisition gear and then tracking gear follow as at start-up.

The starving filter stays bypassed through both parts of the walk. Through the filter (tau of about 32 reference cycles) the ring would trail a code that moves a quarter LSB a cycle by about 8 codes, and lock could return on a ring that then drifts 0.15 % off. The automatic gear is held off during the walk, so the reversal that ends the walk clears the count of reversals instead of counting toward the gear change, and acquisition needs two reversals of its own.

The relock timer is held at zero while the counts lead the walk, and while the sample keeps one sign with the latest window at 512. From then on lock must come within RELOCK_CYCLES, and the count runs through every further realignment. A single window that spans a gap cannot start a walk, because two windows in a row must agree.

Two cases turn the injection off and restart from the band search (state 1):

- Lock is not reached within RELOCK_CYCLES once the walk has ended, for example when the divider keeps slipping on a ring with no frequency error.
- The accumulator's trim reaches either end while lock is low. This ends a walk towards a target that the band cannot reach.

The alignment that follows the searches does not start a relock, so the first acquisition keeps its own gears. The restart search keeps no codes from before.

The logic bench on commits 65327bc, eb07875 and 8fbe1ce (the same figures on each) ran the steps of 0.5 % and more below around the model with the tt parameters of tests/cases (model bench at tt on a9ac518, schematic) and window widths of 7.5 ps on each side, which the sampler has not yet measured. The smaller steps ran on 8fbe1ce with the same parameters. Icarus and Verilator gave the same figures. The ring's free-running error is past 0.1 % from every step on. Every step of 0.5 % or more tripped the window, so lock fell 3 or 4 cycles after the step. The smaller steps lie inside the nominal window, and lock fell on the run 511 to 514 cycles after the step, except at +0.12 % and 400 MHz, where the bias's noise tripped the window after 86 cycles (see the note on the frequency error in lock in doc/notes). Every relock kept the band. The relock is counted from the step, and the locked error is the worst free-running error over the cycles with lock high from the relock to 16 windows later.

| Step | 400 MHz relock | locked error | 500 MHz relock | locked error |
|---|---|---|---|---|
| +0.5 % | 0.33 us | 0.036 % | 0.28 us | 0.036 % |
| -0.5 % | 0.24 us | 0.060 % | 0.27 us | 0.025 % |
| +1 % | 0.70 us | 0.070 % | 0.55 us | 0.025 % |
| -1 % | 0.52 us | 0.050 % | 0.39 us | 0.007 % |
| +1.5 % | 1.20 us | 0.034 % | 0.87 us | 0.089 % |
| -1.5 % | 1.03 us | 0.021 % | 0.82 us | 0.077 % |
| +0.12 % (400), +0.16 % (500) | 0.34 us | 0.017 % | 1.15 us | 0.059 % |
| -0.13 % (400), -0.16 % (500) | 1.38 us | 0.028 % | 1.28 us | 0.027 % |

The 1 us stops at 400 MHz with a 1.5 % drift of the ring or of the reference relock in 1.02 and 1.27 us in the same band, with locked errors of 0.090 and 0.030 %. The largest locked errors come from the starving bias's noise while the walk runs bypassed (see the note on the relock walk's filter in doc/notes).

Before the walk (commit aac77a6), the +1 % and +1.5 % steps fell back to the band search after 1024 cycles and took 5.8 and 7.3 us, because the 16 cycles of state 4 outlast the 12 cycles between slips and no sample reached the accumulator.

## Registers

| Address | Name | Bits | Reset | Access |
|---|---|---|---|---|
| 0 | control | [0] enable, [1] band override, [2] trim override, [3] bypass override, [5:4] injection strength | 0x31 | read and write |
| 1 | sample delay | [3:0] sample_delay | 0x08 | read and write |
| 2 | band | [4:0] override value, reads the band in use | 16 | read and write |
| 3 | trim low | [7:0] override value trim[7:0], reads the trim in use | 0x00 | read and write |
| 4 | trim high | [0] override value trim[8], reads the trim in use | 0x01 | read and write |
| 5 | gains | [3:0] acquisition shift, [7:4] tracking shift | 0x95 | read and write |
| 6 | monitor threshold | [7:0] counts of frequency error allowed in a window | 2 | read and write |
| 7 | status | see below | 0x00 | read, write one to clear bits 1 and 3 |
| 8 | count low | [7:0] of the last count read | 0x00 | read |
| 9 | count high | [2:0] count[10:8], [7] frequency flag | 0x00 | read |

| Status bit | Meaning |
|---|---|
| 0 | lock, as on the lock output |
| 1 | loss of reference seen since last cleared |
| 2 | calibration failure |
| 3 | misalignment seen since last cleared |
| 4 | trim at an end (accumulator clipped, or a calibration failure) |
| 7:5 | sequencer state |

Clearing enable holds the sequencer in state 0 with the bias and injection off, and setting it again starts a full calibration. The band override skips the band search and drives band from its register. The trim override skips the fine search, drives trim from its two registers and loads the accumulator with that value every cycle, so tracking continues from it when the override is cleared. A gain shift above 9 is taken as 9. Other addresses read zero.

## Tracking accumulator

`tracking_accumulator` keeps the fine trim as 9 integer and 9 fraction bits. Each enabled cycle it subtracts 2^-shift LSB when the ring ran fast (sample high) and adds 2^-shift LSB when it ran slow, because a higher trim makes the ring faster. The count saturates at 0 and at 511 + 511/512, so the trim holds at either end. The fraction starts at one half on reset and on every load. The code then moves only after half an LSB of net samples in either direction, so a search or a preset is never followed at once by a step of the code.

| Port | Direction | Width | Meaning |
|---|---|---|---|
| clk | in | 1 | reference, rising edge |
| rst_n | in | 1 | asynchronous reset, active low: trim 256, fraction one half, acquisition gear |
| sample | in | 1 | bb_sample, 1 = ring fast |
| enable | in | 1 | accumulate in this cycle |
| gear | in | 1 | 0 = acquisition, 1 = tracking; used while auto_gear is low |
| auto_gear | in | 1 | acquisition until the sample has reversed its sign twice, then tracking; low clears the count of reversals |
| acquire_shift, track_shift | in | 4, 4 | step of each gear in 2^-shift LSB, above 9 taken as 9 |
| hold | in | 1 | freezes the trim, the fraction and the count of reversals |
| load | in | 1 | trim = preset with a fraction of one half; clears at_end and the count of reversals |
| preset | in | 9 | code for load |
| trim | out | 9 | integer part of the count |
| at_end | out | 1 | the latest accumulating cycle was clipped at either end |
| tracking | out | 1 | the gear in use, 1 = tracking |

Reset takes priority over load, load over hold, and hold over enable. Only cycles that accumulate count as reversals, and at_end keeps its value while the trim is frozen.

## Co-simulation

`cosim/tracking_accumulator_cosim.sv` packs the accumulator's ports into one input vector and one output vector, because vlnggen reorders separate ports, and ties the gears to shifts of 5 and 9. d_cosim maps its node lists onto the vectors most significant bit first.

| Vector | Bits, first node first |
|---|---|
| din[16:0] | clk, rst_n, sample, enable, gear, auto_gear, hold, load, preset[8:0] |
| dout[10:0] | trim[8:0], at_end, tracking |

`cosim/build.sh OUT [icarus|verilator]` compiles the vvp (or the Verilator library) into OUT, which must lie outside this tree, and writes `OUT/accumulator.model` with the matching `.model accumulator d_cosim` line. Decks include that file from their run folder.

## Tests

`tests/rtl/run.sh [BUILD]` runs every testbench under Icarus, lints the logic with Verilator and maps it with Yosys. It exits non-zero on any failure.

| Testbench | What it checks |
|---|---|
| tracking_accumulator_tb | the accumulator against a reference model over 40000 random cycles, both ends, both gears, the gain shifts |
| tracking_accumulator_reset_tb | no unknown accumulator output once reset is asserted |
| sumilo_logic_reset_tb | no unknown output of sumilo_logic from reset onwards, with the sampler and counter unknown until they are first clocked or cleared, every read address, and a second reset in mid-run; prints `reset_unknown_outputs N` |
| sumilo_logic_tb | the whole logic against `loop_standin`, a behavioural ring, divider and counter at reference-cycle level |

`sumilo_logic_tb` covers cold starts at 500 and 400 MHz, the registers, every divider offset, a 50 ns reference stop, a 3 ns gap at a new phase, a 500 ns stop with 1.5 % of drift and a 1.5 % reference change (both relocked by the walk in the same band), a ring held 0.6 % fast that trips the window, one held 0.2 % fast that only the run of 512 catches, a walk that must run bypassed and leave the count of reversals at zero, a window of 513 that starts the walk back when the window is too wide to trip, a divider that slips every 60 cycles until the relock timer starts a band search, a trim end with lock lost, a loss of reference during the band search, the monitor threshold, the overrides, calibration failures at both ends, an end band code and a band step too wide for the trim. The stand-in is not the model, and its figures only show that the sequence does what is written here. The closed loop around the model is the cocotb bench (benches/lib/logic_loop.py).

On commit eb07875, run.sh passed every testbench (sumilo_logic_tb 85 checks, reset test `reset_unknown_outputs 0`), and `verilator --lint-only -Wall` is clean with no waivers. run.sh does not build sumilo_logic_tb under Verilator.

## Synthesis

```
yosys -p "read_slang rtl/*.sv; synth -top sumilo_logic; stat"
```

Yosys 0.69 maps sumilo_logic on commit eb07875 with no error to 1641 generic cells, of which 218 are flip-flops with asynchronous reset (152 of them with an enable). This is a generic mapping, not the ASAP7 flow, which has not been run on this logic.
