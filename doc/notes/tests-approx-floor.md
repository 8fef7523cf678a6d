# Measurement tests: pytest's absolute floor on figures in seconds

`pytest.approx(x, rel=r)` also accepts any value within an absolute 1e-12 of x. A figure in seconds is
therefore checked only to about 1 ps, whatever its relative tolerance. A drift of 2 ps read as 1 ps passed,
and so did the early and late window widths swapped (unit tests of the ring, bias and window benches,
checked by planting those slips in a copy).

Every comparison of seconds in the bench tests now passes `abs=0`, or compares values in ps. With that,
two tests of the noise integration fail (tests/test_model_bench.py). The linear interpolation of 64 points
onto the integration grid reads a sine sensitivity's power 0.16 % low against the test's 0.1 %. It reads a
sensitivity with a step at half a cycle 4.2 % low against 2 %. Both stay in as listed misses (strict
xfail), and `noise_interpolation` in `signoff/pending` keeps them open. A periodic interpolation of the
sensitivity, in place of the straight lines, is not tried yet.
