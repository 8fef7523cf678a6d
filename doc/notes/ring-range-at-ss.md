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

## Second miss, after the buffer and tap loads grew
The merge of the ring, bias and injector repairs (d486de3) brought 20-fin phase-buffer inputs and an equal clock buffer on every auxiliary tap. With 20-fin stages the ring then ran 4.52 GHz at tt in band 0 at code 0 (the ring bench, schematic, d486de3 unchanged), against about 5.3 GHz before, and 3.73 GHz at ss in band 0 at code 511.

The run that isolates it is a single point of the ring bench's own sweep (band 0, code 511 and then code 0, 1.4 ns from the travelling edge at a 1.25 ps step, all other blocks as in the bench) at ss. It read 3.733 and 3.291 GHz with the 20-fin stage. By fin count the buffer input puts 40 gate fins on each node, beside 120 fins of the ring's own gates and drains (the next stage's main pair, the cross keeper and its own drains), and the tap buffer, band switches and injector dummies add more. That load does not shrink with the band code, so a wider stage gains speed where the ring's own load alone would not.

## Fix
Every device of the stage grows by 1.4: main inverters 28 fins, keepers 14, fixed footers and headers 50, trimmed pair 42. The keepers stay at half the main pair, and the rails are starved as before. The same point at ss then read 4.310 GHz at code 511 and 3.801 GHz at code 0, so the trim range at band 0 stayed at 13.4 %. The ring bench at every corner with these sizes is in the note on the ring's results.

The injector's pulse-width replica instantiates ring_stage, so it grew with the ring. Its node loads did not, which moves the pulse width as a share of the period. That was not run here.
