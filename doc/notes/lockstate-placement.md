# Lock-state benches: placing the first reference edge

The spacing and reference-stop benches place the first reference edge from a free-running run and
the delay from the reference to the locked ph0 edge. They took that delay from the loop bench's fixed
injection delay of 31 ps. When the loop bench moved to placing its edge from the measured lock point
of the phase response, the constant left loop.py, and `make spacing` and `make refstop` at tt on
9be08d0 stopped at once with "module 'loop' has no attribute 'INJECTION_DELAY'". The unit tests did
not reach the placing code, so the CI of that commit passed.

## Fix
lockstate.py keeps its own delay per corner, the lock point of the loop bench's phase response in
the `.ci/run` of 9be08d0 (43.6, 58.3 and 33.5 ps at tt, ss and ff), and fails on any other corner
(tests/test_refstop.py). With it, `make refstop` at tt on a1d74bd ran through (45.48 %) and
`make spacing` locked seeds 1 to 4. The delay must follow the injector whenever its lock point moves.
