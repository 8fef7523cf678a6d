# Model bench

The model bench (`benches/characterise.py`, bench `model`) measures the blocks at one corner on transistors, writes the loop model's parameters into the run folder as `model_params.json`, and runs the model's rows on them. Every figure before the rows is from the schematic. The rows are from the model, and random jitter is an estimate from the impulse sensitivity and .noise.

## Runs

The frequency and kick runs use the ring bench's deck (ring, injector with injection off, bias with its filter in, sixteen loaded phase buffers and their tap loads) at 2 ps a step, which is 125 steps a period at 4 GHz. The runs follow in this order.

| Run | What it gives |
|---|---|
| `injection/` | the phase response on a train of reference edges (`injection.run`), read from its report; its free-running runs at mid-trim also give the band nearest 4.0 GHz and the frequency of bands 0 and 12 |
| `ends_N` | trims 0 and 511 of that band from their own operating points, and the trim code nearest 4.0 GHz on the straight line between them |
| `delays` | divider and sampler on the ring's taps at that band and code, 500 MHz reference through 50 ohm with 20 ps edges, injection off, delay trim at code 0 |
| `sampler_noise` | .noise at the crossing of each switching net of the sampler, all its nets held |
| `balance` | the sampler's balance point (`sampler_balance` of the loop bench) |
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

delta is the lock point plus the divider delay plus the sampler's data path, less its clock path and its balance, all measured here with the delay trim at code 0, which the logic sets after reset. The lock point is the stable point of the phase response, so delta is the offset of a ring that runs exactly at 8 fref. The delay trim's step is the clock delay from code 0 to code 15 over 15 codes. Each code adds delay to the sample clock, so a higher code lowers delta.

## Hazards met while building it

- A 5 mV step of vtn or vtp inside a running transient reads the ring's Hz per volt wrong by 20 to 30 %, because the bias node takes up the step through its own output impedance over a few periods. At tt, steps placed after the band changes gave 745 and -699 MHz/V, steps placed after the kick train 973 and -529 MHz/V, and runs from their own operating points 817 and -865 MHz/V (development runs of `main` at tt). The bench therefore takes the bias steps from their own operating points.
- The off band plates still move after the band changes of `main`, so the ring's frequency creeps through the kick train. Fitted with a constant period, the kick steps at tt came out with a false offset of about -300 s/C on alternate kicks. The cubic creep term removes it, and the fit then leaves 5 fs rms.
- The trim is not straight, so the code taken from the straight line between the trim ends can miss 4.0 GHz by a few per cent. The kick fit counts cycles on the period measured in the band's own segment (see the note on the trim bend).
- With all ring nodes held, ngspice reports a singular matrix at some buffer nodes during gmin stepping of the noise deck's operating point, and the analysis goes on. The bench lets that one warning pass for the noise decks and still checks every point and table it reads.

## Parameters that no run gives

- P(e) at the three strengths that the injection bench does not run is scaled from the measured one by the fins of an injection tap (6 + strength, switch and follower together). The model's beta and Pmax are defined at full strength, at which the logic comes out of reset, so both are scaled the same way from the measured strength.
- The bias start time (50 ns) and the injector's jitter (0.2 ps) are the figures of the architecture and of the typical parameter file.
- The settling of a trim step while bypassed is taken from the pole of vtn with bypass high. It leaves out the trim DAC's own settling.
- Bands other than the measured ones (the band nearest the target, its two neighbours, and the injection bench's bands at mid-trim) lie on the period's piecewise straight line over the band code through them, with the measured band's trim shape. The injection bench runs free at 3 ps a step, which reads those bands up to about 0.5 % low.

## Results

The figures below were printed by `signoff sim` of bench `model` at each corner, on commit d486de3 plus the changes in this clone. Because signoff/sumilo.toml lists the injector's schematic without the ring's `ring_stage`, which the injector instantiates, those runs took a scratch copy of the configuration whose injector cell lists `circuits/ring.sp` beside `circuits/injector.sp`. Nothing else differed. The block figures are from the schematic. The rows are from the model on the parameters that the same run wrote, and random jitter is an estimate from the impulse sensitivity and .noise.

At tt the bench stopped after cold_start, because a monitor row that never flagged was then taken as a failed run. The monitor rows at tt therefore come from `logic_loop.model_rows` run by hand on the parameters that this run wrote, which is the same call that the bench makes. The bench now leaves such a row unmeasured and goes on.

The bench changed between the runs in three small ways. The delay deck's falling reference edge moved from 1.0 ns (tt) to 1.1 ns (ss and ff), a slip of the model after the reference step became an unmeasured figure rather than a failed run (ss and ff), and the parameter writer learnt to hold a trim end once (after ss). None of them changes a figure that the earlier runs printed.

| Figure | Target or row | tt | Source |
|---|---|---|---|
| band and trim nearest 4.0 GHz |  | band 5, trim 401, 4.058 GHz | schematic |
| trim LSB, mean of codes 0, chosen, 511 | 0.02 to 0.03 % (architecture) | 0.0250 % | schematic |
| band step at the chosen trim | at most 6.5 % (architecture) | 4.26 % | schematic |
| Pmax at the bench's strength | 0.055 to 0.08 UI (architecture) | 0.0535 UI, strength 1 | schematic, injection bench |
| slope at the lock point, beta | 0.35 to 0.5 (architecture) | 0.305 | schematic, injection bench |
| lock range, Pmax/8 | 0.69 to 1.0 % (architecture) | 0.669 % | schematic, injection bench |
| Pmax at full strength |  | 0.0688 UI | estimate, scaled by tap fins |
| steady injection pulse | 0.47 to 0.5 T (architecture) | 112.9 ps, 0.445 T | schematic, injection bench |
| lock point, n0 after the reference |  | 42.3 ps | schematic, injection bench |
| divider delay, n0 to q0 |  | 31.8 ps | schematic |
| delta at delay trim code 0 | within 2 ps (architecture) | +27.7 ps | schematic, from its parts |
| delay trim step | about 0.6 ps | 0.591 ps | schematic |
| vtn pole, bypass low | near 3 MHz (architecture) | 2.80 MHz | schematic |
| trim settling while bypassed | within 8 cycles (architecture) | 9.6 cycles | schematic, estimate from the pole |
| ring white FM at 1 MHz |  | -90.5 dBc/Hz | schematic, estimate |
| ring flicker corner |  | 173 kHz | schematic, estimate |
| starving-bias FM at 1 MHz, before the pole |  | -71.8 dBc/Hz | schematic, estimate |
| buffer jitter per edge | 0.5 ps (budget) | 29 fs | schematic, estimate |
| sampler jitter per sample |  | 381 fs | schematic, estimate |
| rj_rms_ps | at most 4 ps (3 ps stretch) | 1.18 ps | model, estimate |
| tracking_bw_mhz | at most 1 MHz | not measured | model |
| freq_hold_pct | at most 0.1 % | 0.733 % | model |
| cold_start_us | at most 4 us | 3.50 us | model with the logic under Icarus |
| monitor_latency_windows | at most 1 | never flagged (hand run of the same call) | model with the logic under Icarus |
| monitor_false_flags | 0 | 0 over 1000 windows (hand run of the same call) | model with the logic under Icarus |
| step_change_ps, 10 cycles after +0.5 % |  | -20.1 ps | model, noiseless |
| cpu_min | 14 (architecture) | not printed (26.2 at the end of the noise runs) | each run |

### Typical corner

At tt the band nearest 4.0 GHz is band 5. Its trim spans 3.610 to 4.108 GHz (13.8 %), and the straight line between the ends put 4.0 GHz at code 401, where the ring ran at 4.058 GHz. The mean LSB over the three points is 0.025 %, but it is about twice as large in the lower half of the trim as in the upper half (see the note on the trim bend).

delta is +27.7 ps at code 0 of the sampler's delay trim. Each code removes 0.59 ps, so code 15 leaves +18.9 ps, and no code brings it near the 2 ps of the architecture. The parts are a lock point of 42.3 ps (the stable point of the phase response on a train of edges, 0.167 UI), a divider delay of 31.8 ps, a data path of 73.8 ps, a clock path of 103.4 ps and a balance of 16.7 ps. With G = 16.4 at full strength the tracking loop settles the ring near 0.68 % fast, close to the lock range, and this one offset decides three rows:

- freq_hold reads 0.73 %.
- tracking_bw can't be measured. The model's step response reaches only 0.42 of the step within its run, and the same parameter set with delta set to 0 gives 0.115 MHz (hand run of `model.rows.tracking_bw_mhz`).
- monitor_latency never flags. The case removes the injection and raises the reference by 1 %, but the free-running ring was about 0.7 % fast, so it counts only about 0.3 % slow (511, 510, 511 and 511 in the windows after the step) against a threshold of 2 counts.

With delta set to 0 in the same parameter set the frequency hold is 0.064 % (hand run of `model.rows.freq_hold_pct`).

The random jitter estimate is 1.18 ps. It splits into 0.92 ps of starving bias, 0.65 ps through the sampler, 0.36 ps of ring white FM, 0.06 ps of ring flicker, 0.09 ps of injector (an estimate that no run gives) and 0.01 ps of buffers. The starving bias leads because its FM reads -71.8 dBc/Hz at 1 MHz, below its 2.8 MHz pole. Integrated over its measured density, flicker included, the bias part is 0.92 ps, the same as the model's white-FM form of it.

At tt the CPU splits into 6.6 minutes for the phase response, 1.6 for the trim ends, 2.7 for the divider, sampler, balance and delay trim, 5.9 for `main`, 9.4 for the noise deck and about 2.6 for the model and the logic. The noise deck computes 51 operating points with every ring node held, and each goes through dynamic gmin stepping. The phase-response bench is called as it is, with its own free-running band search.

### Slow corner

At ss the ring does not reach 4.0 GHz. The injection bench's mid-trim run put band 0 at 280.4 ps (3.57 GHz at 3 ps a step), and the trim ends of band 0 read 3.297 and 3.737 GHz, so the bench took code 511. The parameter writer then stopped, because the model's table can't hold one trim code twice. The bench now keeps a trim end once (see the tuning-table tests), but ss was not run again, so no row was printed at ss. These figures were reached before the stop (schematic):

| Figure | ss |
|---|---|
| band and trim | band 0, trim 511, 3.737 GHz in `main` |
| trim range and mean LSB | 13.35 %, 0.0230 % |
| band step to band 1 | 5.71 % |
| Pmax, slope and lock range at strength 0 | 0.0477 UI, 0.316, 0.596 % (from the injection bench's sweep, worked out by hand with `injection.figures`) |
| steady injection pulse | 127.1 ps, 0.456 T |
| lock point | 56.3 ps (0.202 UI of 278.6 ps) |
| kick fit | 267.93 ps period, 32.5 fs rms residual |
| CPU at the end of the noise runs | 24.2 minutes |

A ring at 3.74 GHz is 6.5 % short of eight times a 500 MHz reference, far outside the lock range, so the rows at 500 MHz would fail at ss whatever the model gave.

### Fast corner

The ff run was stopped in its noise deck for lack of time, so no row was printed at ff. These figures were reached before the stop (schematic):

| Figure | ff |
|---|---|
| band and trim | band 18, trim 401, 4.070 GHz in `main` |
| trim ends of band 18 | 3.608 and 4.107 GHz (13.8 %), mean LSB 0.0252 % |
| band step to band 19 | 2.45 % |
| Pmax, slope and lock range at strength 1 | 0.0515 UI, 0.266, 0.644 % (from the injection bench's sweep, worked out by hand with `injection.figures`) |
| steady injection pulse | 109.1 ps, 0.433 T |
| lock point | 32.8 ps (0.130 UI of 251.6 ps) |
| kick fit | 245.94 ps period, 4.4 fs rms residual |
| CPU at the end of `main` | 18.7 minutes |

doc/phase_noise.png is the phase noise by source that the model gives on the parameters of the tt run (`python3 benches/characterise.py plot model_params.json doc/phase_noise.png`, run folder of bench model at tt).
