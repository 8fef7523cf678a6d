# Monitor counter results

The counter counts rising edges of `clk` (ph2's tap, through its tap clock buffer) while the window is open. The enable from the logic is first taken on the falling edge of `refb` by a TSPC flip-flop with weak keepers, so the window is exactly 64 reference periods whatever the logic's delay. It is then inverted and passes two TSPC flip-flops clocked by `sclk` (ph10's tap through its clock buffer, 180 degrees from `clk`). The synchronised enable then opens a NAND gate on `clk`. Because it changes just after `sclk` rises, which is just after `clk` falls, the gate opens and closes while `clk` is low and no counted edge is cut. Bit 0 is a TSPC toggle on the gated clock with a weak keeper on its output node. Bits 1 to 10 are static master-slave toggles, each clocked by the complement of the bit below, so the count goes up. The note on the gated hold explains why only bit 0 is TSPC.

| Port | Direction | Meaning |
|---|---|---|
| clk | in | counted clock, ph2's tap clock buffer output, 3.2 to 4.0 GHz, 4 fins of gate load |
| sclk | in | synchroniser clock, ph10's tap clock buffer output, 4 fins of gate load |
| refb | in | buffered reference, 2 + 2 fins |
| en | in | cnt_en from the logic, taken on the falling edge of refb |
| clr | in | clear, asserted high, only while the window is closed |
| cnt0 to cnt10 | out | count, CMOS levels, cnt0 the least significant bit |

## Rules for the logic

- Every rising edge of `sclk` that samples the retimed enable high lets exactly one rising edge of `clk` through, one and a half cycles later. `en` high at N consecutive falling edges of `refb` therefore counts exactly 8N in lock. The retimed enable changes just after the falling edge of `refb`, far from the `sclk` edges on either side, so the logic's delay never reaches the synchroniser.
- The count is read at least two reference cycles after the close, as in the testbench.
- `clr` must be asserted only after `en` has been low for three `sclk` cycles, and released before `en` rises again.

## Testbench

dev/monitor/monitor_counter.sp feeds `clk` and `sclk` from ring-like edges at 4 GHz (PULSE source, 50 ohm, two 16-fin inverters, 12 fF, then circuits/phase_buffer.sp with its taps). `en` and `clr` come from PWL sources through 50 ohm and two 2-fin inverters, and every `cnt` output drives a 2-fin inverter input. `en` rises 60 ps after a reference edge and falls `window` reference cycles later at the same phase. The testbench reads the count two cycles after the close (read 1) and after the hold (read 2), clears it (read 3), and counts a second window from zero (read 4). It is run with dev/run_dev.sh, for example `run_dev.sh dev/monitor/monitor_counter.sp ss RUNDIR window=3 hold=100n`.

## Figures

The table below was measured before the enable was retimed on `refb` and before the taps had clock buffers, with `en` driven directly into the synchroniser. The counter itself is unchanged. dev/monitor/monitor_counter.sp now drives `refb` and the tap clock buffers; its results with the retimed enable are at the end of this note.

All rows are at 4 GHz except the last.

| Corner | Window (cycles) | Read 1 / 2 / 3 / 4 | Expected | Gated hold (ns) | Enable rise: after clk fall / before clk rise (ps) | Enable fall: after / before (ps) | Power counting / gated (uW) |
|---|---|---|---|---|---|---|---|
| tt | 64, then 1 | 512 / 512 / 0 / 8 | 512 / 512 / 0 / 8 | 5 | 40 / 85 | 30 / 96 | 29.6 / 4.0 |
| tt | 16, then 2 | 128 / 128 / 0 / 16 | 128 / 128 / 0 / 16 | 10 | 40 / 85 | 29 / 96 | 29.2 / 3.9 |
| ss | 16, then 2 | 128 / 128 / 0 / 16 | 128 / 128 / 0 / 16 | 10 | 58 / 71 | 42 / 86 | 25.8 / 3.6 |
| ss | 3, then 2 | 24 / 24 / 0 / 16 | 24 / 24 / 0 / 16 | 100 | 58 / 71 | 42 / 86 | 24.4 / 3.5 |
| ff | 16, then 2 | 128 / 128 / 0 / 16 | 128 / 128 / 0 / 16 | 100 | 29 / 95 | 21 / 103 | 34.2 / 4.8 |
| ff_hot | 3, then 1 | 24 / 24 / 0 / 8 | 24 / 24 / 0 / 8 | 50 | 38 / 87 | 28 / 97 | 27.9 / 4.4 |
| ss at 5 GHz | 2, then 1 | 16 / 16 / 0 / 8 | 16 / 16 / 0 / 8 | 5 | 57 / 46 | 42 / 61 | 29.0 / 4.4 |

ff_hot is the crossing with the FF models at 105 C and 0.665 V, where these models leak most. The run at 5 GHz (period=200p) shows the speed margin of the TSPC bit and of the enable path at ss. A count of 24 holds ones and zeros with the bit clocks resting both high and low. The gated clock stays below 2 mV through every hold. The gated power is the enable synchroniser and its clock buffer, which must keep sampling `en`. The counter bits do not switch.

## Results with the retimed enable

Schematic, tt, commit d47f656 plus the changes in this clone, `run_dev.sh dev/monitor/monitor_counter.sp tt RUNDIR window=4 second_window=2 hold=3n`. `refb` falls half a reference period after each rising edge, and `en` changes 60 ps after a rising edge.

| Read 1 / 2 / 3 / 4 | Expected | Enable rise: after clk fall / before clk rise (ps) | Enable fall: after / before (ps) | Power counting (uW) |
|---|---|---|---|---|
| 32 / 32 / 0 / 16 | 32 / 32 / 0 / 16 | 40 / 85 | 29 / 96 | 25.8 |

The testbench's check of the gated clock starts 1 ns after `en` falls, which is now before the retimed enable closes the gate, so it read the last counted pulses (0.72 V) and a gated power of 11.8 uW that still contains counting. Neither figure stands for the gated hold, and we did not rerun it with a later start.
