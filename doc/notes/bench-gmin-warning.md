# Benches: a gmin-stepping warning stopped the ring bench at ff

## Symptom
In the `.ci/run` of commit f7cb42f the ring bench stopped at ff with "ngspice run ring failed
(singular matrix)", so range_low, range_high and band_overlap had no ff value.

## Cause
The log of that run (build/signoff/sumilo/spec/ring/ff/ring.log) shows the warning
"singular matrix: check nodes aux15 and vdd#branch" between "Starting dynamic gmin stepping" and
"Dynamic gmin stepping completed". The operating point converged. The bench's scan for fatal lines
read every singular-matrix line as a failure (see the known traps on KLU and gmin stepping). The
heavier tap loads of the divider and sampler changes brought the warning out at ff.

## Fix
benchlib.run_ngspice drops a singular-matrix warning only when the stepping's completion note follows
it directly; any other singular-matrix line still fails the run (tests/test_slips.py). Applied to the
CI log above, the scan finds nothing. A ring bench at ff on 4dae22c got past the same warning in its
tuning runs.

## Second case
The chained ring bench at tt on d486de3 with the 28-fin ring (run by hand, its chain_511_0 and
chain_0_0 runs) stopped although gmin stepping completed: the first singular-matrix warning came
before "Starting dynamic gmin stepping", and in one run a second came during the stepping. The rule
now drops every singular-matrix warning of a block that holds only such warnings, blank lines and the
notes that start a stepping, up to the completion note. A warning whose stepping failed, or one after
the operating point, still fails the run. The lock-state benches had their own looser copy of the
rule and now use benchlib's. The `.ci/run` of 9be08d0 ran the ring and loop benches at every corner
with the rule in place.
