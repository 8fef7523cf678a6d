# Model: the sampler's part of rj did not follow its noise

## Symptom
The model gave the sampler 0.78 ps of the 1.42 ps of random jitter at tt (model bench at tt, commit 8d199c1), and that part stayed the same whatever the sampler's own .noise figure was. `sampler_part_s` returned half the lock-point step of one trim code, 4 LSB / beta UI, for any sampler jitter above zero, so the sampler's .noise only switched the term on.

## Cause
The sampler reaches the output only through the trim. With the trim LSB near 0.027 % and G near 20, one code moves the sampled error by about 1.5 ps, several times the sampler's 0.3 to 0.35 ps. Tracking then dithers between two codes at a rate set by the loop, not by the noise, and that dither is deterministic. It is what a noiseless run shows, so it belongs to dj and not to rj. The fixed half step counted the whole dither as random.

## Fix
`sampler_part_s` now runs the tracked loop for 2^17 reference cycles twice, with the sampler as its only noise and with no noise, and takes the in-band power (10 kHz to 250 MHz) of the ring edge's wander in the first less that in the second. Runs of `rows.lock_point_wander` and `rows.band_rms` (model, synthetic parameter set of the unit tests with all other noise off, 2^14 cycles, commit b12039d) give the in-band wander in ps:

| Sampler jitter (ps rms) | 0 | 0.1 | 0.3 | 1.0 | 3.0 |
|---|---|---|---|---|---|
| trim LSB 0.0065 % | 0.045 | 0.061 | 0.079 | 0.114 | 0.000 |
| trim LSB 0.025 % | 0.255 | 0.255 | 0.289 | 0.381 | 0.524 |

At the coarse LSB, which is near the ring's, the part grows with the sampler's noise (0.14 ps at 0.3 ps, 0.28 ps at 1 ps) and is zero while the noise is small against the dither. At the fine LSB and 3 ps the trim stayed on one code for the whole run, because the noise hides the sign and the accumulator walks more slowly than one code in 2^14 cycles. The wander then lies below the band's 10 kHz edge, which is why the part is not monotonic there.

In the tt run of the model bench on commit 95edbe9 the sampler's 349 fs gave a part of 0.11 ps of the 1.25 ps estimate (model, estimate from .noise).
