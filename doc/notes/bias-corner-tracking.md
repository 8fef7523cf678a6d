# bias: the trim window moves with the corner

## Symptom
With every current taken from a copy of the fixed footer, the range over the 512 codes was 14.9 % at tt, 13.9 % at ss and 17.2 % at ff. Taking the unit current from the beta multiplier alone overshot the other way at ss.

## Cause
The ring's linear window on the 54-fin trim devices is 0.27 to 0.36 V at tt, 0.23 to 0.34 V at ss and 0.29 to 0.37 V at ff. A diode at a current that follows the fixed footer's drive lands within about 5 mV of each window's start. The swing is another matter. The replica current times Rtrim shrinks at ss (0.69 times the current, 1.2 times the resistor) and grows at ff, while the ring needs a wider swing at ss. The beta multiplier runs in moderate inversion, so its current stays nearly flat over the corners (0.74, 0.72 and 0.88 uA of unit share at ss, tt and ff).

## Fix
The offsets come from the footer replica. The unit diode takes 7 fins of replica share (from a 20-fin split diode) and 2 fins of beta multiplier current, and the offset diodes carry about twice the full DAC current, which keeps their logarithmic part of the swing small. The LSB still spans 0.0208 to 0.0301 % over tt, ss and ff in 64-code steps, a ratio of 1.45 against the 1.5 that the window allows.

The resistors, trim devices and gate window have changed since. The same mix of replica and beta-multiplier current is kept, but the tracking over ss and ff has not been rerun with the present sizes.
