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
Bias bench, schematic, commit 9e48da2, where every run reaches every code at every corner (note on the code sweep). The figures at tt and ss repeat those of the earlier route on 76a516f to the last printed digit but one.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| nominal DNL (dnl_lsb) | 0.2238 LSB | 0.2834 LSB | 0.2631 LSB | at most 0.5 LSB |
| largest step over the seeds | 32.87 LSB (seed 1, code 256) | 26.65 LSB (seed 1, code 256) | 40.40 LSB (seed 1, code 256) | |
| smallest step over the runs (step_min_lsb) | -26.21 LSB (seed 5, code 128) | -19.24 LSB (seed 5, code 128) | -38.40 LSB (seed 5, code 128) | above 0 |

At tt the gate drive spans 0.65 V nominally and 0.53 to 0.87 V over the seeds (bias bench, commit 76a516f).

## Open points
- The DAC in the design is not monotonic under mismatch. Attempt 3 below is monotonic at tt but is not taken in.
- The ring bench's LSB at ss stays at 0.0313 % against 0.03 %.

## Attempt 3
### Design
The bias of commit 88bd51b (branch dac3, not merged) replaces both current DACs by a current-fed two-level resistor string on each side. On the vtn side a constant current of about 1024 units (Nn_source, a mirror of rb) runs down a coarse string of 16 resistors of 445 Ohm into the trim device replica at dn. A fine string of 32 resistors is switched across the selected segment k (its bottom end to tap k, its top end to tap k + 1) by two 16:1 trees of trim8..trim5, and a 32:1 tree of trim4..trim0 puts fine tap j on vtn_set. The vtp side is the mirror image from dp down into a sink of about 1024 units (Np_sink, a mirror of nb). Every tap voltage is dn plus a sum of drops that the string current makes, and the output draws no DC current, so the code can only move the output one way whatever the devices' thresholds do. The enable, start-up, reference, filter and bypass are those of the current-steering DAC.

| Part | Size | Reason |
|---|---|---|
| string current | about 1024 units (45 uA on vtn, 55 uA on vtp at tt) | twice the old full scale, so that the strings are half the resistance for settling |
| offset legs | unchanged (40 fins) | the replicas (112 and 163 fins) grew with the string current, so their density and the code-0 level stay as before |
| coarse resistors | 445 Ohm (vtn), 376 Ohm (vtp) | the window at tt within a few mV of the old one |
| fine resistors | 31 of 3 kOhm, the last one 450 Ohm (vtn) or 790 Ohm (vtp) | the last one is short by the nominal on-resistance of the two coarse trees, so that a carry is one code |
| coarse switches | 32 fins at the taps, 64 fins above; NMOS below about 0.35 V, PMOS above, a transmission gate where a group spans both | the trees carry the fine string's current, and their on-resistance (1 to 2.7 kOhm for both trees) must stay under a fine resistor |
| fine switches | transmission gates, 4 + 4 fins at the taps, 8 + 8 above | no DC current, sized for settling |
| bit complements | 4 fins | each drives half the switch gates of its bit |
| unit diode rb | four units a fin (28 and 8 fins of replica and PTAT share) | rb carries four times the current into a quarter of the gate load, so it recovers fast from the kick of a code step (below) |

Two errors remain in the nominal transfer, both at the carries. The fine string (96 kOhm) loads the selected segment and makes a carry about 32 R_coarse / R_fine = 0.15 code larger. The coarse trees' on-resistance moves with the tap voltage (most at mid-window, where neither device type is strong), so a fixed compensation in the last fine resistor cannot hold every carry at one code. In the bench's nominal run the carries range from 0.74 codes (code 480) to 1.18 codes (code 128), and every step inside a segment is within 0.013 code of one.

### Runs and figures
Every figure is from the schematic, at tt unless a corner is named. The bias bench ran with two runs side by side (an uncommitted change of its worker count) and finished the nominal run and seeds 1 and 2 inside its 40-minute limit. Its runs of the other seeds were stopped, and their decks, made by the bench's own code, were run unchanged by ngspice, one thread each. The first 12 codes of the nominal deck run that way agree with the bench's table within 0.5 nV. The development decks hold the bias with the bias bench's trim load. The window at tt is within 2 mV of the old one, so the ring bench was not rerun.

| Figure | Old DAC | Attempt 3 | Limit or target | Run |
|---|---|---|---|---|
| nominal DNL (dnl_lsb) | 0.224 LSB (code 1) | 0.183 LSB (code 128) | at most 0.5 LSB | bias bench, tt, 76a516f and 88bd51b |
| smallest nominal step | | 0.742 LSB (code 480) | | bias bench, tt, 88bd51b |
| smallest step over the runs (step_min_lsb) | -26.21 LSB (seed 5, code 128) | 0.696 LSB (seed 2, code 480), over the nominal run and seeds 1 to 5 | above 0 | bias bench and its decks, tt, 88bd51b |
| largest step over the seeds | 32.87 LSB (seed 1, code 256) | 1.270 LSB (seed 1, code 160), seeds 1 to 5 | | bias bench and its decks, tt, 88bd51b |
| gate drive span over the seeds | 0.53 to 0.87 V | 0.52 to 0.84 V, seeds 1 to 5 | | bias bench and its decks, tt, 88bd51b |
| gate drive vtn - vtp at codes 0 and 511 | -0.1746 to 0.4766 V (0.651 V) | -0.1745 to 0.4749 V (0.6495 V) | | development deck of operating points, tt, 62a39a3; bias bench, tt, 88bd51b |
| vtn at codes 0 and 511 | 0.2633 to 0.5843 V | 0.2632 to 0.5844 V | | the same |
| vtp at codes 0 and 511 | 0.4379 to 0.1077 V | 0.4378 to 0.1095 V | | the same |
| settling within 0.5 LSB, 256 to 320 | | 14.0 ns | 16 ns (8 cycles at 500 MHz) | development deck, tt, 88bd51b |
| settling within 0.5 LSB, 256 to 192 | | 8.9 ns | 16 ns | development deck, tt, 88bd51b |
| settling within 0.5 LSB, carry 255 to 256 | | 8.4 ns (a glitch of 5.6 LSB) | 16 ns | development deck, tt, 88bd51b |
| settling within 0.5 LSB, 256 to 272 (fine tap 16) | | 21.4 ns | 16 ns | development deck, tt, 88bd51b, run for 80 ns |
| transistors in the bias | 113 | 445 | | circuits/bias.sp, 62a39a3 and 88bd51b |
| CPU time of one code's operating point | 0.37 s | 1.5 s nominal, 1.8 s with mismatch | | bias bench, tt, 76a516f and 88bd51b |

The settling decks drive the nine bits from logic_out cells whose inputs switch in 20 ps at 10 ns, with bias_en and bypass high, and run 40 ns at a step of at most 5 ps (about 1.5 CPU-minutes each). The settling time is the last time the gate drive at the trim gates is more than 0.5 LSB from its value at the end of the run, less 10 ns. A first version with the unit diode at one unit a fin took 18.1 ns from 256 to 320 (development deck, tt, 78f3ca9). Its coarse taps and even dn crept back with a time constant of about 4.5 ns after the fast part, so the string current itself was recovering. rb was then a diode of about 1 uA with the gates of the 1022-fin string source on it, which the step kicks through their gate-drain capacitance. With four units a fin the source is 262 fins and rb carries four times the current, and the same step takes 14.0 ns.

### ss and ff
The bench's nominal deck was also run at ss and ff with the corner's models, supply, temperature and resistor and capacitor scales in its header (ngspice outside the bench, one thread each), and the settling deck at both corners. No seed ran at ss or ff.

| Figure | ss | ff | Limit or target | Run |
|---|---|---|---|---|
| nominal DNL | 0.376 LSB (code 128) | 0.040 LSB (code 128) | at most 0.5 LSB | nominal deck of the bias bench, 88bd51b |
| smallest nominal step | 0.823 LSB (code 480) | 0.686 LSB (code 480) | | the same |
| gate drive at codes 0 and 511 | -0.2057 to 0.4805 V (0.686 V) | -0.1564 to 0.5143 V (0.671 V) | | the same |
| settling within 0.5 LSB, 256 to 320 | 17.5 ns | 10.6 ns | 16 ns | development deck, 88bd51b |

The carries move together with the corner, as the switches' on-resistance moves against the fixed compensation: from 0.82 to 1.38 codes at ss and from 0.69 to 1.04 codes at ff. Every code of the nominal run at ff found its operating point.

### What stands in the way
- Settling to a fine tap away from the segment ends. At fine tap j the output sees about j (32 - j) / 32 fine resistors (24 kOhm at tap 16) besides the switch trees, against the filter capacitor and the trim gates (about 200 fF together, an estimate from the tail time constant). The fine search's later steps land on such taps, and the step from 256 to 272 takes 21.4 ns, with a tail time constant of about 6 ns. A lower fine resistor needs coarse trees of lower resistance to keep the carry compensation positive, so wider switches on bits 5 to 8, and a larger string current to keep the fine string's loading small.
- Device count and CPU. The bias grows from 113 to 445 transistors (the fine trees alone are 248). At about 50 us a device and step under load, the loop deck of about 1090 devices grows by about 30 %, from 1.45 to 1.58 CPU-minutes a reference cycle to about 1.9 to 2.1, and the loop bench at tt from 51.6 to about 67 CPU-minutes. Both are estimates from the architecture's planning figure, not runs. The bias bench costs about 1.5 to 1.8 CPU-seconds a code, about 130 CPU-minutes a corner for its nine runs, and with two runs side by side it passes its 40-minute limit. Those runs solved each code from scratch, and the bench's later route from a first guess (commit 9e48da2) was not run on the string.
- The trees' compensation is one fixed resistor. At ss the switches' on-resistance grows more than the resistors, and the nominal DNL rises to 0.376 LSB, leaving little margin for the seeds at ss.
- Settling at ss. The step from 256 to 320, which lands on a segment end, takes 17.5 ns at ss.
