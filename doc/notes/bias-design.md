# bias: trim DAC, starving filter and bypass

## Design
The bias sets vtn and vtp, the gates of the ring's trim footers and headers (30 fins, 30 nm, beside 36-fin fixed devices at full drive). Each gate comes from a DAC load: a copy of the trim device carries an offset current plus the DAC current, and the DAC current also flows through a resistor above it (Rtrim_n 13.4 kOhm, Rtrim_p 11.2 kOhm). The gate then rises almost linearly with the code, from just below the trim threshold to about 0.32 V above it at tt.

Two references set the currents:

- a one-fin copy of the ring's fixed footer at full gate drive, which sets both offset currents and 7 of the 9 fins that feed the unit diode, so the window moves with the ring's drive over the corners;
- a beta multiplier with a start-up kick, which feeds the other 2 fins.

The DACs are 9-bit binary current-steering DACs. Each unit is steered either into the load or to a dump rail, so every source keeps running and a code change only moves charge on the output. A PMOS DAC drives vtn and an NMOS copy drives vtp.

Each output is filtered by 400 kOhm into 100 fF, to which the trim gates add roughly as much again, for a pole near 3 MHz. While bypass is high a switch shorts the resistor, and the output settles behind the DAC load alone. The capacitor is ideal and stands for a MOS capacitor of the same value.

The DAC load is kept low (about 14 kOhm) so that a bypassed search step settles within 8 reference cycles against the gate load. The first version had 52 kOhm loads with a 0.5 pF capacitor that followed through the filter resistor while bypassed. That capacitor loaded the DAC output, and a 128-code step at tt was still moving 0.5 mV/ns after 35 ns. Moving the capacitor onto the gates with a 52 kOhm load still gave a time constant of 11.6 ns. Scaling every DAC and offset current by 4 and the resistors by 1/4 brought it to 3.8 ns, for about 30 uW more.

With bias_en low every mirror gate is pulled to its off rail, vtn goes to ground and vtp to vdd.

| Port | Direction | Meaning |
|---|---|---|
| bias_en | in | high enables the bias |
| bypass | in | high bypasses the starving filter (band and fine searches) |
| trim0 to trim8 | in | trim code, trim0 is the LSB, full-swing CMOS |
| vtn | out | gate of the ring's NMOS trim footers, rises with the code |
| vtp | out | gate of the ring's PMOS trim headers, falls with the code |

Note that the ring's trim devices work in triode on the starved rails. The DAC steers a current, but what it adds to the ring is a conductance set by the gate voltage, not a copy of that current. A leg that adds a true current needs a ring that is starved by current sources, which costs the headroom that 4.0 GHz at ss needs.

## Results
Transient and operating-point decks of the bias alone at tt, schematic, commit d47f656 plus the changes in this clone (scratch decks, not kept). The load is 306 fins of trim device on each output (the ring's 8 stages of 30 fins and the injector's 3 replica stages of 22) with its rail 50 mV from the supply. The trim bits and bias_en come through logic output cells.

| Figure | tt | Goal |
|---|---|---|
| vtn, codes 0 / 256 / 511 | 0.263 / 0.443 / 0.584 V | rising with the code |
| vtp, codes 0 / 256 / 511 | 0.438 / 0.254 / 0.107 V | falling with the code |
| 64-code step (192 to 256), bypassed, to within half an LSB (0.65 mV) | 13.5 ns (vtn), 12.8 ns (vtp) | 16 ns |
| cold start, bias_en rising at code 256, bypassed, to within half an LSB | 19.1 ns (vtn), 18.4 ns (vtp) | 50 ns |
| filter time constant, bypass low, 64-code step | 34 ns with 250 kOhm (4.6 MHz) | pole near 3 MHz |

The filter resistor was raised from 250 to 400 kOhm after that run, which scales the time constant to about 53 ns (3.0 MHz). That figure is scaled, not simulated.

The ring bench at tt ran before the DAC currents were scaled by 4. In the same operating-point deck the earlier bias gave 0.263 to 0.587 V on vtn and 0.438 to 0.098 V on vtp, so the present window is 3 mV shorter on vtn and 9 mV shorter on vtp at code 511. From the ring's slope there, the trim range at band 0 should fall by about 0.2 %, from 12.7 to about 12.5 %. That is an estimate, and the ring bench was not rerun.

## Open points
- The code-by-code LSB and monotonicity over all 512 codes were not measured. The operating points at codes 0, 1, 2, 128, 255, 256 and 511 move in order, and the binary DAC steers every unit from sources that keep running, but the carries were not swept.
- Only tt was run. The corner tracking of the window is described in the note on corner tracking, for the earlier sizes.
- With the capacitor at about 200 fF in all, kT/C on the trim gates is about 0.14 mV rms, a fifth of an LSB, where the design review asked for a pF-class capacitor. A larger capacitor needs a buffer that drives it from the DAC output while bypassed.
- The filter pole and the bias noise have not been fed to the jitter estimate.

## Later change in the load
The ring's trim devices are now 42 fins (see the note on the ring's range at ss), and the injector's replica instantiates seven ring stages. Each output therefore drives 630 fins of trim gate, about twice the 306 fins of the runs above. The bypassed step, the cold start and the filter pole were not rerun with that load, so the 13.5 ns of the 64-code step and the 53 ns filter time constant are figures of the lighter load only. The ring bench's trim range and mean LSB with the heavier load are in the note on the ring's results.
