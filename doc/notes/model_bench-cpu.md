# Model bench: CPU against its plan

The architecture's CPU table gives the model bench about 20 whole-deck reference cycles, 14 CPU-minutes a corner at 0.7 CPU-minutes a cycle. With the settled loops gone the bench took 71.2 CPU-minutes at tt (model bench on 889f8e5, schematic, run beside the planted-fault copy and the other benches of the machine, 0.567 CPU-minutes a lock-deck cycle), against 151 to 177 before (f1a24c6). Its parts, from the bench's own running totals:

| Part | CPU-minutes at tt |
|---|---|
| phase response (`injection.run`, 29 runs on the injection deck) | 9.0 |
| tuning grid, bands 4 to 18 at five trims, five chained runs side by side | 19.4 |
| tracking point: four lock runs of 10 cycles (45.0 cycles of 500 MHz's length) | 26.1 |
| tracking point: balance bisection, bias operating points, two warm runs, two passes of four free runs | 7.0 |
| divider and sampler delays, sampler .noise, delay trim, window flops | 2.2 |
| main run (bias steps, neighbouring bands, kicks) | 2.9 |
| .noise at 16 bias points | 3.8 |
| model rows, logic in the loop | 0.8 |

The lock runs alone hold 40 to 45 cycles, twice the table's 20 for the whole bench, so the table's figure can't be met with four runs of 10 cycles. What would bring the bench nearer it, none of it run yet:

- Place the lock runs' first edge from the lock deck's own lock point. At 500 MHz both runs still pulled in 3.7 to 4.6 ps on their first move, because the injection bench's lock point lies a few ps from the lock deck's, and with that gone 7 cycles would serve.
- Place the trims from the lock deck's own frequency. The grid's ring deck read 0.14 % away from the lock deck at both frequencies, so every run needed a second pass of free runs.
- Run the grid over fewer bands. At tt the bench's own band choices were 7 (4.0 GHz at trim 172), 8 (500 MHz) and 14 (400 MHz), and the grid ran bands 4 to 18.
