# bias: trim DAC linearity under mismatch

## Design
The trim DAC is unchanged: two 9-bit binary current-steering DACs (PMOS units into the vtn load, NMOS units out of the vtp load), each unit one fin, steered to the load or to a dump rail. The full-scale current into the vtn load is about 25 uA (0.33 V across 13.4 kOhm at tt), so a unit carries about 48 nA and runs in weak inversion. The window, the trim range and the LSB that the ring bench reads are those of the README's results.

The bias bench judges the DAC. It solves an operating point at every one of the 512 codes, in Gray order, in one deck of the bias alone for each run, nominal and with the threshold offsets of seeds 1 to 8 on every device (15 mV at two fins, over the square root of fins/2). The load is the trim and fixed devices of the 17 stages on vtn and vtp (the ring's 8 and the injector replica's 9). The DNL is taken on the trim gate drive, vtn - vtp, since both trim devices see it and the frequency follows it nearly in proportion inside the window.

## Carry error
We took the unit mismatch from the carries of the seeds that finished at tt (bias bench, commit 0e3a086, schematic). Over the carries into codes 16, 32, 64, 128 and 256 of seeds 3, 4 and 7, the error against the nominal step, squared and divided by the number of units that change (2k - 1 at code k), gives an rms error of about 0.49 LSB for a single-fin unit on the gate drive. In weak inversion it falls only with the square root of a unit's fins, whatever its current.

A step sigma of about 0.3 LSB is needed for 8 seeds at 3 corners. At 0.49 a unit:

| Structure | Worst carry (units that change) | Step sigma, single-fin units | Fins a unit for 0.3 LSB |
|---|---|---|---|
| 9 binary bits (today) | 511 | 11 LSB | about 1400 |
| 4 unary MSBs as 15 segments, 5 binary LSBs | 63 | 3.9 LSB | about 170 |
| 6 unary MSBs as 63 segments, 3 binary LSBs | 15 | 1.9 LSB | about 40 |

Even 63 segments need about 20,000 fins of unit on each side and several hundred fF on the unit gates (an estimate from the fin count). A unit in strong inversion would need a current many times larger than the window allows at the DAC load that keeps the bypassed steps fast. The structure that can be monotonic at a reasonable size therefore must not rest on the unit's threshold. Two were considered and not drawn:

- Degenerated units, where the resistor takes most of the unit's drive. The earlier branch reached 1.2 % a unit at 32 fins this way, but its unit reference moved by a factor of two with the seed and took the units out of saturation.
- A current-driven resistor string for the window, with a coarse string of 16 segments and a fine string of 32 taps switched across the selected segment. The string is monotonic by construction whatever the switches do, and the loading of the fine string gives a carry DNL of 32 times the coarse resistor over the fine string's total (0.25 LSB for a fine string of 128 coarse resistors).

## Results
Bias bench, schematic. At tt and ss every run reached every code (commit 76a516f). At ff the nominal run and seeds 1, 2, 5 and 7 reached every code, seeds 3, 4, 6 and 8 found no operating point at one or two codes each, and the bench failed (commit 76a516f). The ff column lists the runs that finished.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| nominal DNL (dnl_lsb) | 0.2237 LSB (code 1), 76a516f | 0.2834 LSB (code 1), 76a516f | 0.263 LSB (code 1), no bench value, 76a516f | at most 0.5 LSB | bias bench, commits as given |
| largest step over the finished seeds | 32.87 LSB (seed 1, code 256), 76a516f | 26.65 LSB (seed 1, code 256), 76a516f | 40.40 LSB (seed 1, code 256), 76a516f | | bias bench, commits as given |
| smallest step over the finished runs | -26.21 LSB (seed 5, code 128), 76a516f | -19.24 LSB (seed 5, code 128), 76a516f | -38.40 LSB (seed 5, code 128), 76a516f | above 0 | bias bench, commits as given |
| runs that reached every code | all 9, 76a516f | all 9, 76a516f | nominal, seeds 1, 2, 5 and 7 | all 9 | bias bench, commits as given |

At tt the gate drive spans 0.65 V nominally and 0.53 to 0.87 V over the seeds (bias bench, commit 76a516f).

## Open points
- The DAC is not monotonic under mismatch, and no new DAC was drawn.
- The bench reaches every code of every run at tt and ss but not at ff, and it costs 28.75 and 29.21 CPU-minutes a corner at tt and ss instead of the planned 2 (note on the code sweep).
- The ring bench was not rerun, because the circuit is unchanged. The largest trim LSB at ss stays at 0.0313 % against 0.03 %.
