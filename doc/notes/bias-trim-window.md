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
The bias is designed for Nfixn and Nfixp of 20 fins and Ntrimn and Ntrimp of 54 fins, all 30 nm. The window then stays near threshold, where the trim device's own rise offsets the ring's compression, and band 0 runs about 6 % slower at code 0 than the ring with 28-fin footers at zero trim. With 18-fin trim devices the same bias gives only about 4 % of range.
