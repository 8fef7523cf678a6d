# Loop bench: cost of a reference cycle

The loop bench runs, in order: the free-running search for the preset band and trim, the phase-response
bench (benches/lib/injection.py, about 15 runs), the sampler's balance point, a 0.4 ns warm-up from uic, a
1 ns free-running run that places the first reference edge, and the closed loop, which pauses after
every reference edge and stops once the phase has settled. The CPU table of the architecture gives the
loop row 20 CPU-minutes a corner for the settling run, 4 cycles at each of tracking's two trim codes,
and the 0.5 % reference step with 10 cycles after it.

## Symptom
On d486de3 as merged the bench took 42.7 CPU-minutes at tt with only the settling run. The closed loop
ran 14.1 reference cycles in 27.8 minutes, 1.97 CPU-minutes a cycle.

## Cause
The closed-loop run of that bench (loop.sp, tt) wrote 22,797 time points over 28.2 ns, 1.24 ps a
step, at 73 ms of CPU a step. Every step solves the whole IP with its loads, so the step count sets
the cost. The run used a 1.25 ps step, 200 steps a ring period, where the frequency and the timing
need about 125. The free-running search used the same step, and every node of the IP was kept in
memory although the bench reads about 35 of them.

## Fix
- The search and the closed loop take a 2 ps step (125 a 250 ps period) with the same limit on the
  largest step, so the preset error is still read at the step that the loop uses.
- The runs save only the nodes that the bench reads. `wrnodev` still writes every node, which a small
  test deck confirmed before the change.
- The first reference edge is placed from the phase-response bench's lock point instead of a fixed
  31 ps, which at tt gives a start error of -0.19 UI instead of -0.23 UI and saves two cycles.

Both runs are the loop bench at tt, schematic, d486de3 (as merged and with this clone's changes). The
second also has the sampler offset of the note on the offset after the injector repair.

| Figure | 1.25 ps step | 2 ps step |
|---|---|---|
| steps a ring period | 200 | 125 |
| CPU a step | 73 ms | 90 ms |
| CPU a reference cycle | 1.97 min | 1.52 min |
| before the closed loop | about 15 min, from the file times | 10.6 min (search 4.1, phase response 5.0, balance, warm-up and free run 1.5) |
| closed loop | 27.8 min, 14.1 cycles | 18.4 min, 12.1 cycles |
| whole bench | 42.7 min | 29.1 min |

At ff the same bench took 37.7 CPU-minutes (search 5.0, phase response 8.7, balance, warm-up and free
run 2.2, closed loop 21.9 for 13 cycles, 1.67 a cycle). At ss it stopped after 12.4 minutes (note on
the loop results).

A step costs more at 2 ps because each one takes more Newton iterations, so 1.6 times fewer steps gave
1.3 times less CPU a cycle. Both runs shared the 8-core machine with other simulations.

## What still does not fit
At 1.52 CPU-minutes a cycle the settling run alone is 18.4 minutes and the bench 29.1, against 20. The
two restarts at tracking's codes (each from the settled state, about 6 cycles to settle and measure)
would add about 18 minutes, and the 0.5 % step with one cycle before it and 10 after about 17. The
whole row would then be about 64 CPU-minutes a corner, so neither was added to the signoff run: dj stays
under `make dj`, and the step (for the specification's step_agreement row) is not built.

## Configuration used
signoff refuses the loop bench on d486de3 because the injector's replica instantiates the ring's
`ring_stage`, which signoff looks for only in the injector's own schematic file. Every run in this
note, and in the sampler notes of the same runs, was made with `signoff sim` on a copy of
signoff/sumilo.toml under build/ whose injector cell names circuits/injector.sp and circuits/ring.sp
as its schematic. The project's own configuration was not changed.

## Cost a cycle, as each bench prints it
Every bench now prints `cpu_cycle_min` beside `cpu_min`, and a line on stderr says what the cycle is. The loop bench divides the closed loop's CPU by the reference cycles it ran. The injection and ring benches count 1000 time steps, one reference cycle at 125 steps a ring period, at the mean rate of their own runs. The bias bench counts one DC solve of one code, failed first routes included.

| Bench | Corner | Commit | cpu_min | cpu_cycle_min | Cycle |
|---|---|---|---|---|---|
| loop (`make loop`, fresh clone) | tt | f3b5d37 | 52.2 | 1.535 | whole loop deck, 16.1 cycles |
| injection, inside that run | tt | f3b5d37 | 20.4 | 1.43 | 1000 steps of its deck, 31 runs and 14,275 steps |
| ring | tt | f3b5d37 | 28.6 | 1.70 | 1000 steps of its deck, 11 runs |
| bias | tt | 7dbb2c5 | 4.2 | 0.00091 | one solve, 4608 solves |

All four ran on the schematic while other simulations loaded the 8-core machine to a load average of about 12, so the rates are those of an oversubscribed machine and compare only with each other. The loop bench split its 52.2 minutes into search 4.7, phase response 20.4, balance and warm-up 2.4 and closed loop 24.7. The injection deck costs nearly as much a step as the whole loop deck because its runs are short (about 460 steps each), and each one reads the models and solves an operating point first.

signoff's own run now starts 8 bench runs at once (`signoff run -j 8` in the Makefile), and every bench in it runs one ngspice process at a time, the bias bench included, so the whole run keeps to 8 processes.
