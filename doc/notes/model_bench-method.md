# Model bench

The model bench (`benches/model_bench.py`, bench `model`) measures the blocks at one corner on transistors, writes the loop model's parameters into the run folder as `model_params.json`, and runs the model's rows on them. Every figure before the rows is from the schematic. The rows are from the model, and random jitter is an estimate from the impulse sensitivity and .noise.

## Runs

The frequency and kick runs use the ring bench's deck (ring, injector with injection off, bias with its filter in, sixteen loaded phase buffers and their tap loads) at 2 ps a step, which is 125 steps a period at 4 GHz and 156 at 3.2 GHz. The runs follow in this order.

| Run | What it gives |
|---|---|
| `injection/` | the phase response on a train of reference edges (`injection.run`) at the logic's strength, read from its report; its free-running runs at mid-trim also give the bands that the grid must hold |
| `grid_N` | one chained transient for each trim N of 0, 128, 256, 384 and 511, from its own operating point, stepping through every band that 8 times a 400 to 500 MHz reference uses and one more on each side; the five run side by side |
| `lock_*` | four lock runs on the lock deck (the IP with the monitor as its gate loads, no accumulator) at two fixed trims either side of 8 fref at 400 and at 500 MHz, side by side; the sampler's margin crosses zero between each pair at the tracking point (`model_bench-tracking-point.md`) |
| `balance_*` | the balance skews of the bb_sample, early and late flops by bisection at the logic's delay code (`benches/window.py`), for the window widths |
| `delays` | divider and sampler on the ring's taps at the grid's band and code for 4.0 GHz, 500 MHz reference through 50 ohm with 20 ps edges, injection off |
| `sampler_noise` | .noise at the crossing of each switching net of the sampler, all its nets held |
| `delay_trim` | the sampler alone, its clock delay from refb at codes 0, 8 and 15 of the delay trim |
| `main` | vtn and vtp each moved by 5 mV from their own operating points; then one chained transient over the band, both neighbours, and a train of 24 kicks on p0 1.25 periods apart, with 24 kicks on each of four phase buffers (two buffers for each driven net) |
| `noise` | the impedance of vtn with bypass high and low; starving-bias FM; .noise at 16 bias points of one clean cycle of `main`, every ring node and the sensed buffers' nets held |

## Method

The kicks are triangular current pulses of 6 ps, 0.2 fC on p0 and 0.1 fC on the buffers. We fit the rising edges of all sixteen ring nodes with one period, an offset per node, a step per kick and a cubic creep of the frequency, and leave out the edges within 0.8 period of each kick. The steps over the kick charge give the impulse sensitivity in seconds per coulomb. The creep term is needed because the off band plates still move after the band changes of the same run. A buffer kick moves one output edge only, so its sensitivity is the change of that edge's delay against its own input.

For the noise we hold every ring node at its voltage at each bias point and read the short-circuit current of p0 through a zero-volt source and a current-controlled voltage source. ngspice lists each device's flicker part, so flicker is weighted by the sensitivity device by device, and devices of opposite sides do not cancel. The bias's own devices are left out there, because they reach the ring through vtn and vtp. Their FM noise is read as Kn v(vtn) + Kp v(vtp) with the Hz per volt measured in `main`.

- Ring white FM: D = 16 x (1/2) mean over the cycle of h^2 S_white, and L(1 MHz) = f0^2 D / (1 MHz)^2.
- Ring flicker: k = 16 sum over devices of (mean of h sqrt(S_flicker f))^2 / (4 pi^2), with the timing density k/f^3. The flicker corner is 2 pi^2 k / D.
- Buffers: (1/2) T mean of h^2 S_white for each net, with the flicker between 10 kHz and 250 MHz added at the same in-band power.
- Sampler: for each net of its clock and data paths, (1/2) S_white t / I^2 plus its flicker, where I is the current into the held net at its crossing and t its 20 to 80 % transition time over 0.6. The flip-flops' own nets, the divider and the reference buffer are left out.
- Bias: FM density at 1 MHz, referred to before the measured pole of vtn with bypass low.

delta comes from the whole transistor loop. The bench runs the loop bench's own steps (preset search, accumulator model, bias operating point, sampler balance, warm-up, free run and the closed loop that pauses after every reference edge) in a folder of its own, at the strength and delay code that the logic applies after reset, and takes delta as that bench does: the sampled lead of the preset's frequency error, G eps T0 with G from the in-loop slope, less the sampler's margin in each measured cycle. The model takes the mean of those cycles and the code at which they were taken. The delay trim's step is the sampler's clock delay from code 0 to code 15 over 15 codes, with its sign turned, because a later clock takes the decision later and so lowers delta.

## Hazards met while building it

- A 5 mV step of vtn or vtp inside a running transient reads the ring's Hz per volt wrong by 20 to 30 %, because the bias node takes up the step through its own output impedance over a few periods. At tt, steps placed after the band changes gave 745 and -699 MHz/V, steps placed after the kick train 973 and -529 MHz/V, and runs from their own operating points 817 and -865 MHz/V (development runs of `main` at tt). The bench therefore takes the bias steps from their own operating points.
- The off band plates still move after the band changes of `main`, so the ring's frequency creeps through the kick train. Fitted with a constant period, the kick steps at tt came out with a false offset of about -300 s/C on alternate kicks. The cubic creep term removes it, and the fit then leaves 5 fs rms.
- The trim is not straight, so the code taken from the straight line between the trim ends can miss 4.0 GHz by a few per cent. The kick fit counts cycles on the period measured in the band's own segment (see the note on the trim bend).
- With all ring nodes held, ngspice reports a singular matrix at some buffer nodes during gmin stepping of the noise deck's operating point, and the analysis goes on. The bench lets that one warning pass for the noise decks and still checks every point and table it reads.

## Parameters that no run gives

- P(e) is measured only at the strength that the logic applies after reset. The model has no response at another strength and stops if one is asked for.
- The bias start time (50 ns) and the injector's jitter (0.2 ps) are the figures of the architecture and of the typical parameter file.
- The settling of a trim step while bypassed is taken from the pole of vtn with bypass high. It leaves out the trim DAC's own settling.
- Bands outside the grid lie on the period's piecewise straight line over the band code through the grid's bands and the injection bench's other mid-trim bands, with the trim shape of the nearest grid band. The injection bench runs free at 3 ps a step, which reads those bands up to about 0.5 % low. No 400 to 500 MHz reference uses them.

## Results at tt

The figures below are of commit 95edbe9, when the bench still ran two settled transistor loops for delta. The present bench's runs are in `model_bench-cpu.md` and `model_bench-tracking-point.md`.

`make params` ran the bench at tt on commit 95edbe9 (schematic), with the other benches of the machine running beside it. The block figures are from the schematic. The rows are from the model on the parameters that the same run wrote, and random jitter is an estimate from the impulse sensitivity and .noise. ss and ff have not run on this bench.

| Figure | Target or row | tt | Source |
|---|---|---|---|
| bands that 3.2 to 4.0 GHz use |  | 6 to 15 (grid 4 to 18) | schematic, grid |
| band and trim nearest 4.0 GHz |  | band 7, trim 148, 4.010 GHz | schematic |
| trim LSB, mean of codes 0, 148, 511 | 0.02 to 0.03 % (architecture) | 0.0265 % | schematic |
| trim range of band 7 |  | 14.9 % | schematic, grid |
| band step at trim 148 | at most 6.5 % (architecture) | 4.28 % | schematic |
| Pmax at strength 3 | 0.055 to 0.08 UI (architecture) | 0.0536 UI | schematic, injection bench |
| slope at the lock point, beta | 0.35 to 0.5 (architecture) | 0.352 | schematic, injection bench |
| lock range, Pmax/8 |  | 0.67 % | schematic, injection bench |
| steady injection pulse | 0.47 to 0.5 T (architecture) | 114.3 ps, 0.457 T | schematic, injection bench |
| lock point, n0 after the reference |  | 44.5 ps (0.178 UI) | schematic, injection bench |
| divider delay, n0 to q0 |  | 31.9 ps | schematic |
| delta at delay code 8, mean of 4 cycles | within 1.5 ps (architecture) | +1.92 ps (1.29, 1.80, 2.17, 2.43) | schematic, settled loop |
| settled loop |  | band 8, trim 271, locked, 12 cycles, G 22.9 | schematic |
| change of delta for one code up |  | -0.59 ps | schematic, sampler alone |
| vtn pole, bypass low | near 3 MHz (architecture) | 2.67 MHz | schematic |
| trim settling while bypassed | within 8 cycles (architecture) | 7.9 cycles | schematic, estimate from the pole |
| ring white FM at 1 MHz |  | -85.1 dBc/Hz | schematic, estimate |
| ring flicker corner |  | 94 kHz | schematic, estimate |
| starving-bias FM at 1 MHz, before the pole |  | -71.7 dBc/Hz | schematic, estimate |
| buffer jitter per edge |  | 36 fs | schematic, estimate |
| sampler jitter per sample |  | 349 fs | schematic, estimate |
| rj_rms_ps | at most 4 ps (3 ps stretch) | 1.25 ps | model, estimate |
| tracking_bw_mhz | at most 1 MHz | 0.150 MHz | model |
| freq_hold_pct | at most 0.1 % | 0.083 % | model |
| cold_start_us | at most 4 us | 2.16 us | model with the logic under Icarus |
| monitor_latency_windows | at most 1 | 1 | model with the logic under Icarus |
| monitor_false_flags | 0 | 0 | model with the logic under Icarus |
| step_change_ps, 10 cycles after +0.5 % |  | -26.1 ps | model, noiseless |
| cpu_min |  | 91.7 | the whole bench, both threads |

The grid shows how bent the trim is. In band 8 the first 128 codes add 5.2 % and the last 127 add 1.6 %, so the LSB is about 0.041 % a code at the bottom of the trim and 0.013 % at the top. The table now carries that bend at five codes in every band in use.

delta is still moving in the measured window, by about +0.4 ps a cycle. The loop bench's settle rule (four moves under 1 ps) stopped it with moves of 0.78 and 0.53 ps in its last cycles, a ratio near 0.68, so roughly 1 ps of pull-in was still to come. The model takes the mean of the four cycles, and the true settled delta is probably nearer 3 ps. The rule belongs to the loop bench.

The random jitter estimate is 1.25 ps. It splits into 1.02 ps of starving bias, 0.72 ps of ring white FM, 0.10 ps of ring flicker, 0.11 ps through the sampler, 0.08 ps of injector (an estimate that no run gives) and 0.01 ps of buffers. The sampler's part is now the in-band wander that its 349 fs adds to the trim's dither (see the note on the sampler's part). Integrated over its measured density, flicker included, the bias part is 1.02 ps, the same as the model's white-FM form of it.

The bench took 91.7 CPU-minutes and 44 minutes of wall time. Its progress marks count the CPU of both threads, so they do not split by stage. The phase response was done at 11.5 CPU-minutes and the grid at 47.9, with the settled loop running beside both, and the noise deck ended at 89.6. The first run of the grid, one trim after another, took about 5.5 minutes a trim.
