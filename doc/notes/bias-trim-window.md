# bias: a linear trim needs a more starved ring

## Symptom
With the ring's 18-fin trim devices beside 28-fin fixed footers, no gate law kept the trim LSB inside 0.02 to 0.03 % over a 12 % range. At tt band 0 the largest LSB was 2.4 to 3.5 times the smallest, whether vtn and vdd - vtp rose linearly with the code, followed a diode with a series resistor, or came from a current mirror.

## Cause
The ring is starved lightly. Its frequency rises with the footer conductance with an exponent of about 0.26, so a 12 % range needs 1.6 times the conductance and the slope falls by about as much along the way. Full gate drive gives only 12.8 to 13.6 %, so a 12 % code range has to reach into the flat ends of the trim device curve as well.

We swept the frequency along vtn = vdd - vtp at tt band 0 for resized footers. The ratio is the largest over the smallest LSB for the best linear voltage law over a 12.2 % span.

| fixed fins | trim fins | full-drive range | LSB ratio | gate window |
|---|---|---|---|---|
| 28 | 18 | 12.8 % | 3.0 to 3.5 | 0.23 to 0.65 V |
| 28 | 36 | 19.0 % | 1.8 to 1.9 | 0.25 to 0.45 V |
| 28 | 72 | 24.9 % | 1.35 to 1.5 | 0.25 to 0.37 V |
| 20 | 54 | 32.6 % | 1.2 to 1.25 | 0.27 to 0.36 V |

## Fix
The bias is designed for fixed footers and headers of 1.25 times the main inverter's fins and trim devices of 3.4 times, all 30 nm. The window then stays near threshold, where the trim device's own rise offsets the ring's compression.

| main inverter | fixed fins | trim fins | tt band 0 range | LSB at tt band 0 |
|---|---|---|---|---|
| 16 | 20 | 54 | 13.2 % | 0.0208 to 0.0263 % (64-code steps) |
| 20 | 25 | 68 | 12.9 % | 0.0210 to 0.0258 % (128-code steps) |
| 20 | 36 | 22 | 3.3 % | 0.0055 to 0.0067 % (128-code steps) |

The last row is the ring with its present footers, which the bias cannot serve. Band 0 with the 20 and 54 fin footers runs about 6 % slower at code 0 than the 28 and 18 fin ring at zero trim.

## Present sizes
The ring kept its 36-fin fixed footers and headers, and its trim devices went from 22 to 30 fins. The bias now spans a gate window of about 0.33 V at tt (Rtrim_n 52 kOhm, Rtrim_p 41.6 kOhm), from just below threshold into the flat upper end of the trim curve. The ring bench at tt (schematic, commit d47f656 plus the changes in this clone) gives a range of 12.7 % at band 0 and up to 14.4 % at band 11 between codes 0 and 511, a mean LSB of 0.0249 to 0.0282 %.

The table above measured the LSB code by code. We have not done that for the present sizes. From the sweep above, the local LSB at the ends of such a wide window can differ from the mean by a factor of about 1.8 to 3, so the mean figure does not show that every code meets 0.02 to 0.03 %.
