# Model bench: the kick fit lost count on a bent trim

## Symptom
The first run of the model bench on the repaired ring and bias stopped in the kick fit with "edge series 0 skips or repeats a cycle" (`signoff sim` of bench `model` at tt, commit d486de3 plus the changes in this clone, schematic).

## Cause
The bench picks the trim code for 4.0 GHz on a straight line between the two trim ends, and counts the ring's cycles in the kick train on the period of that line. The current-steered trim is not straight. In that run band 4 ran at 3.770 GHz at code 0 and 4.284 GHz at code 511, so the line put 4.0 GHz at code 229, but the ring ran at 4.085 GHz there (245.15 ps against 250 ps). Over the 42 edges of each node in the fit window the 2 % error adds up to most of a cycle, and the rounding skips one. We refitted the saved waveform of that run (`main.txt`, tt) offline: with the period of the band's own first segment the fit converges, with 5.7 fs rms of residual.

The same three points give about 0.034 % a code over the lower half of the trim and 0.017 % over the upper half, so the trim LSB is far from uniform along the code.

## Fix
The fit now counts cycles on the period measured in the band's own segment of the chained run. The model table keeps the measured middle point, so the bend is carried into the model between codes 0, the chosen code and 511. The ring still runs a few per cent off 4.0 GHz in the kick and noise runs, and the note on the method gives the frequency of each run.
