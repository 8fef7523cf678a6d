# Lock-state benches: band 8 probe too short at ss

## Symptom
At ss both the spacing and the reference-stop bench stopped in their shared band choice with "band_8: 2
rising edges, too few for 2 periods", so neither has printed a figure at ss. The failure was repeated with
`signoff sim signoff/sweeps.toml refstop --corner ss` on 0b88ee6 (schematic).

## Cause
The band choice measures the mid-trim frequency at bands 0 and 8 from a cold travelling edge, and sized
every free-running run for a ring at most 1.15 times the target period. The run ends 1.30 ns in, and the
edges after the 0.35 ns lead count. In that ss run band 0 ran at 244 ps, but band 8 ran at 370 ps (2.70
GHz, 1.48 target periods), so its edges fell at 0.57 and 0.94 ns and the third came after the end.

## Fix
The band 8 probe is sized for up to twice the target period (`BAND_8_LONGEST` in benches/lib/lockstate.py), a
run of 2.0 ns in place of 1.3 ns. The other free-running runs are near 8 fref and keep 1.15. In
`signoff sim signoff/sweeps.toml refstop --corner ss` on 65cbd92 the band 8 probe ran 2.0 ns and showed four
edges 370.1 to 370.6 ps apart, band 0 read 244.2 ps and band 1 257.3 ps, and the bench went on to the trim
in band 1.
