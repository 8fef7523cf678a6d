# bias: trim DAC and starving bias

## Design
The bias sets vtn and vtp, the gates of the ring's trim footers and headers, from the 9-bit trim code. Each output is the gate-source voltage of a copy of the trim device plus a DAC current across a resistor (Rtrim_n, Rtrim_p), so the gate voltage rises almost linearly with the code from just below the trim threshold. The ring's frequency then rises by a near-constant fraction per code while the trim devices stay close to threshold.

Two references set the currents:

- a one-fin copy of the ring's fixed footer at full gate drive, which sets both offset currents and 7 of the 9 fins that feed the unit diode, so the window moves with the ring's drive over the corners;
- a beta multiplier with a start-up kick, which feeds the other 2 and keeps the DAC swing from shrinking at ss.

The DACs are binary, 1 to 256 fins of about 12 nA each at tt, and steer each unit either to the output or to a dump rail. A PMOS DAC drives vtn and an NMOS copy drives vtp. Every source keeps running, so a code change only moves charge on the outputs, and the steps stay smooth across the major carries. Each output has 20 fF of filtering besides the trim gates.

With bias_en low, every mirror gate is pulled to its off rail, vtn goes to ground and vtp to vdd, and only leakage flows (0.1 uA at tt).

| Port | Direction | Meaning |
|---|---|---|
| bias_en | in | high enables the bias |
| trim0 to trim8 | in | trim code, trim0 is the LSB, full-swing CMOS |
| vtn | out | gate of the ring's NMOS trim footers, rises with the code |
| vtp | out | gate of the ring's PMOS trim headers, falls with the code |

The sizes assume fixed footers and headers of 1.25 times the ring's main inverter fins and trim devices of 3.4 times (20 and 54 fins beside 16-fin inverters, 25 and 68 beside 20-fin ones). The note on the trim window gives the reason.

## Results
Measured with the 16-fin ring on 20-fin fixed and 54-fin trim devices, every node loaded by an 8-fin inverter, trim bits through logic output cells. LSB is the frequency change per code averaged over 64 codes at band 0 and over 128 codes at band 31.

| Corner | Band | LSB min | LSB max | Range | Bias power |
|---|---|---|---|---|---|
| tt | 0 | 0.0208 % | 0.0263 % | 13.2 % | 61 uW |
| tt | 31 | 0.0230 % | 0.0276 % | 13.9 % | 61 uW |
| ss | 0 | 0.0217 % | 0.0298 % | 14.7 % | 44 uW |
| ss | 31 | 0.0239 % | 0.0308 % | 15.4 % | 44 uW |
| ff | 0 | 0.0215 % | 0.0301 % | 14.8 % | 92 uW |
| ff | 31 | 0.0244 % | 0.0319 % | 15.8 % | 92 uW |

At tt the step 255 to 256 settles to within 0.1 mV (about half an LSB) in 5.7 ns, the full-scale step 0 to 511 in 12.3 ns and 511 to 0 in 4.0 ns. From bias_en rising, vtn and vtp settle at code 256 within 10.8 ns. The voltage steps fall smoothly from 1.10 to 0.92 of their mean from code 0 to 511, with no jump at any carry.

## Open points
- The LSB goes above 0.03 % at band 31 at ss and ff (by up to 6 %), because the ring's trim gain rises by 5 to 7 % from band 0 to band 31 and the LSB bows by 1.26 to 1.4 over the codes at each corner.
- Mismatch is not modelled in this kit, so the binary MSB has no measured DNL. A unary top segment would be the first change if a seeded mismatch run shows a non-monotonic carry.
