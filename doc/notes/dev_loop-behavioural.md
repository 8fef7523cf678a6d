# Behavioural development loop

The development loop closes the whole tracking loop at tt with behavioural stand-ins for every analog block and the real tracking accumulator in d_cosim. The stand-ins in `benches/dev/behavioural.sp` carry the block names and ports of the interface table, so a real `circuits/*.sp` can replace one of them at a time. They are used only under `benches/dev/`.

## How the stand-ins work

- The ring is a phase integrator. Its phase is a unit vector (x, y) turning at 2 pi f, so the state stays bounded over a microsecond, and f follows the band code and the starving drive (0.025 % a trim LSB, band 3 near 4.0 GHz at mid-code). The sixteen nodes are tanh functions of the phase behind 300 ohm.
- The injector pushes a 30 ps current pulse into n0 and pulls it out of p0 on the reference's rising edge. The ring senses that current and turns its phase by a1 sin(phase) + a2 sin(2 phase), scaled by the charge.
- The divider, the sampler and the monitor counter are XSPICE flip-flops and gates behind bridges. The phase buffers are XSPICE limiters behind 2 kohm, and the bias maps the code to the starving drive through a 2 ns filter.
- The reference is 500 MHz with its high time 1 ps long, through 50 ohm and two transistor inverters. The trim bits leave the accumulator through 2-fin transistor inverters.

A run is `benches/dev/run_loop.sh RUN_DIR [error] [phase] [auto]`. It builds the accumulator and measures the free-running frequency at codes 256 and 320 (`loop_freerun.sp`). From these it picks the preset and the ring's starting phase (`loop_start.py`), then runs `loop_acquire.sp` for 650 reference cycles and reads the result with `loop_report.py`. The sequencer stand-in loads the preset on the first reference edge, aligns the divider in cycle 2 and enables accumulation from cycle 16 in the acquisition gear.

## Result

Run `run_loop.sh` with the defaults (+0.3 %, 0.2 UI), tt, 1 ps maximum step, 27 CPU-minutes.

| Figure | Value |
|---|---|
| preset | 271, +0.309 % from the free-running runs |
| phase at the first injection | ring early by 0.201 UI against the settled instant |
| ring edges per reference cycle | exactly 8 in every cycle from 3 on (cycle 2 counts 7 while the edge crosses the reference edge) |
| injection instant | moves less than 1 ps from cycle 9; the 4-cycle lock test holds from cycle 12 |
| bb_sample before accumulation | 1 (ring fast) from cycle 2 |
| trim walk, g = 5 | 271 to 257 in 14 steps, one every 32 cycles (cycles 16 to 432) |
| after the first reversal (cycle 435) | dithers between 257 and 258, 50 % of samples fast |
| frequency at the dither | 0.029 % below 8 fref; the free-running zero is at code 258.7 |
| monitor stand-in | 64 counts in an 8-cycle window |
| phase response, `injection_response.py` | peak +0.069 and -0.074 UI, slope 0.395 at the zero |

The dither sits 1.2 LSB below the frequency zero, which puts the sampler stand-in's offset at about -1 ps with G near 16.

With auto_gear (`run_loop.sh RUN_DIR 0.003 0.2 auto`) the walk is the same, and the tracking gear takes over at cycle 437, just after the sample's second reversal. The trim then stays at 257 for the remaining 212 cycles with 39 % of the samples fast, because the tracking gear moves it by 1/512 LSB a cycle.

## What broke and how it was fixed

### Runs stopped with a timestep too small
Runs stopped at a reference edge (8.2 ns) or at a PWL corner (10 ns) with a timestep of 1e-24 s. The adc_bridges put their events on time points, and with round delays those events landed on the same picosecond grid as the source corners, within femtoseconds of a breakpoint. Every XSPICE delay is now off the grid (1.013 ps, 8.031 ps and so on), and the reference is a clipped sine with no corners. Since then no run has stopped.

### The ring started 6 % slow
At the operating point the trim read 0, so the bias filter started from code 0 and the first cycles ran far off the preset. The loop deck now sets `.ic` on vtn and vtp at the preset's level (see the note on the accumulator's trim at the operating point).

### Injection slope of 0.34 instead of 0.4
The first phase response had the right 0.07 UI peak but a slope of 0.34, and the lock converged by 0.7 a cycle instead of 0.6. A fit of `injection_response.py` showed a second harmonic of -0.0104 UI in the sensed response against -0.0032 UI designed. a2 now compensates it (+0.004), which gives a slope of 0.395 with the same peak.

### Dither 8 LSB above the frequency zero
With a 22 ps sampler clock delay the loop dithered at +0.19 %. The sampler stand-in sampled about 8 ps before the divider's edge, and the loop settles at dT = delta / G. The edge-to-clock time at the dither and at the preset gave G = 22 at that slope, and the clock delay moved to 32.83 ps. The dither then fell within 1.2 LSB of the zero.

### Divider alignment
The divider stand-in resets to 0000 and retimes div_rst on rclk, so its first rising edge follows the first ph0 edge after the retimed release. A release straight from a reference-edge flop would put that edge one ring cycle after the injection, three cycles early. The sequencer stand-in therefore releases div_rst 2.75 ring cycles after an injection. The real divider (reset state 0111, say) or the sequencer must supply the same offset.

## Limits

- tt only. The stand-ins are set by hand, not fitted to the block benches, and the band and trim figures are the plan's, not the ring's measured gain.
- The injector's current pulls n0 45 mV past the rail through the ring's 300 ohm, and that moves the ph0 crossing of the injected cycle. The 3.6 ps of peak-to-peak TIE that ph0 shows in lock comes partly from this, so it is no jitter figure.
- The adc_bridges add up to one time step (1 ps) of jitter at the sampler, which is of the order of the real sampler's noise.
