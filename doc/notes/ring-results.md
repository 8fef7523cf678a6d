# Ring: results of the ring bench

## Design
The ring has eight pseudo-differential stages, crossed once at the end. These sizes are judged here:

- main inverters of 28 fins at 21 nm and keepers of 14, half the main pair, so the common-mode state of the 16-inverter single-ended loop is unstable (see the notes on the range at ss and on the latched start);
- fixed footers and headers of 50 fins and trim devices of 42, all 30 nm, which keeps the starving ratio of the earlier 36 and 30 fins, driven by the bias unchanged;
- a band unit of 0.95 fF with bits 0 to 2 enlarged by 28, 12 and 5 % and bit 4 trimmed by 2.5 % (see the notes on the range at ff and on the band weights);
- a 370 kOhm tie from every band plate to vdd, over the bit weight (see the note on the plate tie).

## Bench
The bench runs the ring with the bias, the injector (injection off, the reference parked low behind 50 Ohm), the sixteen phase buffers with their lane loads and one tap buffer on every auxiliary output. Bypass is low for the frequencies, which are set at DC, and high for the two starts.

A pilot runs 2 ns at band 0 and code 0 from a travelling edge at a 4 ps step. It gives the first estimate of the period and, once the band plates have settled, the first snapshot of every node voltage. Four chained transients at each trim end then start from snapshots with an operating point. Each chain walks a block of eight bands in Gray order, stopping at the end of a segment, setting the band sources and resuming. After each change the bench waits 0.6 of the code's fastest period, for the band-bit drivers, and reads the next 1.25 periods, in which every pair of successive rising or falling edges of one output is one period. Each chain's step puts 125 steps in the middle of its periods, which gives its fastest band about 110 and its slowest about 140. The note on the chained segments explains these lengths and where each chain starts.

The creep figure follows the change from band 7 to band 0 at code 0, the largest turn-off of plates in the chains. It is the change in the mean frequency of the last 4 periods before 2 ns against the last 4 periods before 4 ns after the change. The later window also gives band 0 at code 0.

Both starts run at band 15 and code 256. The latched start begins from pk = nk alternating along the ring with 20 mV of difference on p0, solved as an operating point. The symmetric start ramps the supply from zero in 200 ps with every node at zero (uic). A start counts when ph0, ph1 and ph8 run in order (ph1 a sixteenth and ph8 half a period after ph0, within 0.03 of a period) from 1.5 ns to the end of the run, which lasts 1.5 ns plus at least four periods of band 15 at code 0, so the window holds at least three edges of ph0 at every corner. These two runs take 64 steps a period, because they judge only the phase order.

The run folder holds tuning.csv (every band at both trim ends) and runs.csv (each run's step, length and CPU).

## Results
Every figure below comes from the schematic, in hand runs of benches/ring.py at commit d486de3 plus the changes in this clone, one corner at a time. They are not from `signoff sim`, which stops at d486de3 before running the bench because the injector's schematic uses ring_stage from the ring's file. The hand runs give the bench the development headers of the injection bench (model file, temperature, supply, cwire, cap_scale and res_scale of the corner) and a netlist of the five cells.

| Figure | tt | ss | ff | Goal |
|---|---|---|---|---|
| f_low_ghz (band 31, code 0) | 1.824 | 1.119 | 2.983 (read from the chain waveforms) | at most 3.2 |
| f_high_ghz (band 0, code 511) | 5.865 | 4.299 | 7.844 (read from the chain waveforms) | at least 4.0 |
| overlap_min_pct | 8.28 (bands 0 to 1) | 7.81 (bands 0 to 1) | not finished | at least 5 |
| band_step_max_pct | 4.81 (bands 1 to 2) | 5.91 (bands 2 to 3) | not finished | at most 6.5 (architecture) |
| trim_range_pct | 12.88 (band 0) | 13.37 (band 0) | not finished | at least 12 (architecture) |
| trim_lsb_max_pct | 0.0295 (band 15) | 0.0314 (band 11) | not finished | at most 0.03 |
| trim_lsb_min_pct | 0.0252 (band 0) | 0.0262 (band 0) | not finished | at least 0.02 |
| tuning_ratio | 3.22 | 3.84 | 2.63 (read from the chain waveforms) | at least 2.5 at ff (architecture) |
| creep_pct | 0.0021 | -0.0028 | -0.0002 (read from the chain waveforms) | under 0.01 |
| start_latched | not run | not run | not finished | 1 |
| start_symmetric | not run | not run | not finished | 1 |
| cpu_min | 22.6 | 20.3 | not finished | about 15, at most 20 |

At tt and ss the bench stopped at the latched start: its operating point printed two singular-matrix warnings in a row during gmin stepping, at idle tap devices of the injector, and the fatal-line scan passes only the last one before the stepping's completion note. Its tuning and creep figures had been printed by then, and the CPU of those corners is the `time` of the stopped run. The start runs now add 1 TOhm from every node (`.options rshunt=1e12`), but neither start case has run with the present sizes at any corner, so the start rows are open. The ff run of the present bench was stopped in its last chain at code 511, to keep to the time. Its band 31 at code 0, band 0 at code 511 and creep were read from the finished chains' waveforms with the bench's own window function, not printed by the bench. Bands 0 to 15 at code 511 read a trim range of 12.9 to 14.8 % (LSB up to 0.0290 %); bands 16 to 31 at code 511 did not run, so the overlap, band-step and LSB rows at ff are open.

The largest trim LSB at ss, 0.0314 % in band 11, misses 0.03 %. It is the one miss of these runs. The range at ss runs from 13.4 % at band 0 to 16.1 % at band 11, a ratio of 1.20 (1.17 at tt), and the LSB window allows 1.28, so a trim span about 5 % shorter would meet both ends at tt and ss. That change (Rtrim_n and Rtrim_p, or the trim devices) was not made or run.

The trim LSB is each band's range over 511 codes, the largest and smallest over the bands. The code-by-code LSB was not measured. At tt the range grows from 12.9 % at band 0 to 15.1 % at band 15 and falls to 14.3 % at band 31, so the largest LSB sits in the middle bands, close to 0.03 %. Bands read just after a change that turns a plate off read up to about 0.1 % slow (see the note on the chained segments).

## CPU
The bench's CPU is counted over its ngspice runs on the shared 8-core machine (load near 5), and it moves from run to run by more than the changes between versions. At tt:

| Version | Ring | Steps | CPU-minutes |
|---|---|---|---|
| d486de3, eight chains of 4.55-period segments, warm-ups, 6 ns creep, 3 ns starts | 20 fins, 0.7 fF | about 53 000 (estimate) | about 45 (estimate from its first three runs at 50 ms a step) |
| chains of 2-period segments, plates left to the operating point | 20 fins, 0.7 fF | 25 188 | 24.3 |
| segments of 0.5 + 1.25 periods, 125 steps at the middle of each chain, 2 ns pilot at 3 ps | 28 fins, 0.7 fF | 18 328 | 18.8 |
| the present bench | 28 fins, 0.95 fF | 15 720 | 22.6 |

A step cost 48 to 78 ms in the third run and 71 to 106 ms in the last, and a longer step took more Newton iterations (the pilot at 4 ps cost more than at 3 ps). The present bench therefore does not meet the CPU table's 15 CPU-minutes a corner on this machine, and at tt it is above 20. What is left to try is the iteration count rather than the step count: the injector's static replica is 312 of the bench's 1053 devices, and the start runs and the creep segment are a fifth of the simulated time.

## Before these sizes
The same bench at tt with 20-fin stages and the 0.7 fF unit (run new_tt_1, an earlier version of the bench with two-period segments) read f_low 1.699 GHz, f_high 5.109 GHz, overlap 8.09 %, trim 12.96 % and creep 0.0047 %, and the sweep at ss read 3.733 GHz for band 0 at code 511. With 28-fin stages and the 0.7 fF unit (run tt_4, this bench with a segment of 0.5 + 1.25 periods) tt read f_low 2.217 GHz, f_high 5.877 GHz, overlap 9.16 %, band step 3.83 %, trim 12.88 %, LSB 0.0252 to 0.0282 %, creep 0.0034 %, both starts 1, in 18.8 CPU-minutes, and the sweep at ff read 3.544 GHz for band 31 at code 0.

The unchanged bench of d486de3 was started by hand at tt and stopped after its warm-ups and first chain, to leave the machine's time to the corners. It read band 0 to 7 at code 0 as 4.521 to 3.323 GHz with the 20-fin ring. Its warm-ups and first chain took 66, 79 and about 460 s of wall time for 1250, 1250 and 9160 steps, about 50 ms a step. From its step counts the whole bench would take about 45 CPU-minutes at that cost, an estimate.

## Not run
- The loop bench and the injector's phase-response bench were not run with these sizes. The injector's replica instantiates ring_stage and grew with it while its node loads did not, so its pulse width as a share of the period will move.
- The bias's bypassed step and filter were not rerun with the heavier trim-gate load (see the bias design note).
- The crossings of the specification's ranges (slow and cold, fast and hot) were not run.
