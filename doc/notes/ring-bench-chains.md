# Ring bench: what a short chained segment can read

The ring bench reads 64 free-running frequencies from chained transients with segments of under two periods. Three effects set how short a segment can be and where a chain can start. Every run below is a hand run of benches/ring.py at tt (schematic, commit d486de3 plus the changes in this clone), with the waveforms of all sixteen phase outputs written by the chain. The labels name successive versions of the bench and ring: new_tt_1 (20-fin stages, segments of 0.5 + 1.5 periods, plates left to the operating point, a 0.8 ns pilot), tt_2 (28-fin stages, 0.25 + 1.25 periods, plates kept, a 0.8 ns pilot) and tt_3 (0.5 + 1.25 periods, a 2 ns pilot). The unchanged bench of d486de3 was run at tt as well and stopped after its first chain.

## A plate solved at its DC level
### Symptom
With every band plate left to the operating point at the start of a chain, the first bands of the first chain read slow and the error faded over about 3 ns. Against the same bands read late in the unchanged bench's chain (chain_0_0 of that bench, 20-fin stages), band 1 read 0.065 % slow, band 3 0.04 %, band 2 0.025 %, band 6 0.014 % and band 7 agreed (chain_0_0 of the run new_tt_1).

### Cause
A plate behind an off switch swings with its ring node through the 0.7 fF unit. The operating point holds the ring nodes at their written voltages and puts every plate at its DC level, so each capacitor starts with the wrong charge, and that charge leaks away through the 500 kOhm tie over about 2 ns. The pilot run, which starts from the travelling edge and an operating point, has the same error. With the plates kept in the snapshots but a pilot of 0.8 ns, band 1 still moved from 198.15 to 199.17 ps across its segment (run tt_2, 28-fin stages). With a pilot of 2 ns the periods of band 1 were flat within 0.03 ps from 58 ps after the start of the chain (run tt_3).

### Fix
The snapshots keep the ring's plates and ties, and the pilot runs 2 ns before its snapshot is written. Its step (4 ps) only sets the first estimate of the period, which reads about 1 % long at that step. Every later chain starts from the snapshot of the first chain of its code, whose last band (0, or 4 at code 511) holds no bit that the next chain's first band clears, so no plate turns off at a chain start.

## Singular operating points
The fatal-line scan of the benches passes a singular-matrix warning only when the note that gmin stepping has completed follows it directly. Three operating points printed other warnings:

- Keeping every plate made chain_0_0 at tt print "singular matrix: check nodes n.xinjector.xrep.xs3.xbandp.ntie0#t" before gmin stepping (run tt_2).
- The first chain at code 511, started from a snapshot at code 0 with the bias left to the operating point, printed a warning at the replica's trim device (xinjector.xrep.xs7) before the stepping (tt, the run after tt_3).
- The latched start at tt and ss printed two warnings in a row during the stepping, at idle tap devices of the injector (xinjector.xupn7), with the 28-fin ring.

The injector is static while the reference is parked, so every inner node of it is now left to the operating point, and only the ring nodes it taps are written. The start runs add 1 TOhm from every node (`.options rshunt=1e12`), which gives those idle devices a DC path and adds under 1 pA to any node. The rshunt line was written after the last tt and ss bench runs and has not run yet.

## The band change itself
A band bit reaches the 16 banks through one logic output cell, which drives up to 272 gate fins (bit 4). After a change that turns a plate on, the periods settle about 90 to 110 ps after the stop at tt, 0.4 to 0.5 of a period in bands 0 to 7 (band 3 read 213.8 to 214.1 ps in a window from 0.25 of a period against 214.2 settled, run tt_2). The delay belongs to the drivers and not to the band, so the bench waits 0.6 of the code's fastest period after each change (115 ps at tt) and reads the next 1.25 periods, where every pair of successive rising or falling edges of one output is one period (about 8 pairs).

A change that turns a plate off settles more slowly, through the tie. In run tt_3 band 4 (from 6, bit 1 off) still moved from 222.58 to 222.41 ps between 89 and 145 ps after the change, and band 0 after the three-bit change from 7 moved 0.08 % between 0.16 and 0.95 ns. Such a band therefore reads up to about 0.1 % slow at tt. This is under a tenth of the margins of the overlap and trim-range rows and under 1 % of the trim LSB, and the chains visit their bands in Gray order so that no change clears more than one bit.
