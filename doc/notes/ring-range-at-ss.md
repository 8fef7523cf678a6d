# Ring: 4.0 GHz out of reach at ss once loaded

## Symptom
With 16-fin stages, 28-fin fixed footers and two band-switch fins a unit, the ring reached 6.0 GHz at
tt in the ring bench with the stand-in loads, but only 3.95 GHz at ss (band 0, full trim) once the real
phase buffers and the injector's dummy devices hung on every node.

## Cause
Every device carries its junction areas. The drain perimeters of the band switches, the buffer input
stage and the injector devices add a fixed load per node that does not shrink with the band code, and
at ss (0.665 V, 105 C) the starved stage drives it slowly.

## Fix
- Stage inverters from 16 to 20 fins, so the fixed external load weighs less.
- Fixed footers and headers from 28 to 36 fins and trim devices from 18 to 22, which keeps the trim range
  near 13 %.
- One switch fin per capacitor unit instead of two, which halves the off-state drain load.
- Band unit from 0.6 to 0.8 fF, because the larger stage needs more capacitance to reach 3.2 GHz at ff.

Single points after the change (stand-in bias, real injector and phase buffers): 5.10 GHz at ss in band 0
at full trim, a first band step of 6.2 % there, and 2.99 GHz at ff in band 31 at zero trim.

Later the keepers went to 10 fins for the latched start, the trim devices to 30 fins, and the band unit to 0.7 fF with corrected bit weights. The note on the ring's results has the present figures.
