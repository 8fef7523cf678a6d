# Model bench: tracking point from two lock runs

The model bench no longer runs the whole transistor loop. It took delta from two settled closed loops (500 and 400 MHz) that cost most of its 151 to 177 CPU-minutes a corner (model bench on f1a24c6), and it read delta through G, which moves with the slope that the settling reads. It now reads the tracking point itself, without G, from block runs of its own.

## Runs

At each reference frequency (500 and 400 MHz) the bench takes the band whose mid-trim frequency in its own tuning grid lies nearest 8 fref, as the band search leaves it and as the model takes it. The lock deck is the IP less its monitor front end, which stands as the gate loads of its pins, with the divider and sampler in and no accumulator. Every control goes through a logic driver at the logic's settings after reset (strength 3, sample delay code 8, filter bypass low), the reference is 50 % duty through 50 ohm, and the step is the grid's 2 ps.

| Run | What it gives |
|---|---|
| `tracking/balance` | the bb_sample flop's balance skew (db against sclk at the decision), by bisection on the sampler alone |
| `tracking/warm_F` | 0.4 ns from a travelling edge at the middle trim, which writes the state that every later run at F starts from |
| `tracking/free_F_C` | the ring free with injection enabled and the reference low, from that state at trim C: its free-running frequency over 5 periods and an n0 edge to place the reference on |
| `tracking/lock_F_C` | 10 reference cycles at the fixed trim C, the divider released after the first, the first reference edge placed where a ring that runs free at that error sits in lock on the measured phase response |

The two trims are placed 0.15 % either side of 8 fref on the grid. The grid's ring deck reads about 0.14 % away from the lock deck (below), so a second pair of free runs places them again by the secant through the first pair. The four lock runs then run side by side, one ngspice process each.

The sampler's margin in each cycle is the sample clock's edge plus the balance skew, less the divider's edge at db, so it is positive where bb_sample reads the ring fast. The bench averages it over the last 3 cycles. A run counts only where every one of those cycles holds exactly 8 ring cycles and the margins agree within 0.25 ps, which moves the tracking point by under 0.01 % at G 12. The tracking point is the free-running error where the straight line through the two runs' margins crosses zero. It may lie beyond the two runs by no more than their spacing.

The model is then given the delta at which its own tracking point lies there: its sampled error, noiseless, with injection holding a ring that runs free at that error (`model.rows.tracking_delta`). The parameter file's timing note names the trims, their errors and margins.

## Results at tt

Model bench at tt on 889f8e5, schematic.

| Figure | 500 MHz | 400 MHz |
|---|---|---|
| band | 8 | 14 |
| first trims from the grid, free-running error | 293, 307: -0.0220, +0.2971 % | 302, 316: -0.0340, +0.2806 % |
| trims run, free-running error | 287, 301: -0.1634, +0.1622 % | 297, 310: -0.1497, +0.1477 % |
| margin, mean of the last 3 cycles | -5.004, +4.090 ps | -4.939, +5.007 ps |
| tracking point | +0.0157 % | -0.0020 % |

## Results at ss

Model bench at ss on 889f8e5 (one untracked note in the work tree, no code changed), schematic. The model's freq_hold there is 0.1204 %, set by the relock after the -1 % step at 500 MHz, and misses its 0.1 % limit; the settled holds are 0.0946 % (500 MHz) and 0.1113 % (400 MHz).

| Figure | 500 MHz | 400 MHz |
|---|---|---|
| band | 0 | 5 |
| trims run, free-running error | 178, 188: -0.1127, +0.2113 % | 344, 359: -0.1630, +0.1437 % |
| margin, mean of the last 3 cycles | -4.821, +4.950 ps | -7.378, +2.517 ps |
| tracking point | +0.0472 % | +0.0657 % |

## Hazards met while building it

- Placed on the injection bench's lock point, a ring 0.39 % fast still had 0.18 to 0.31 ps to move after 10 cycles (a development run of the lock runs at tt with the tuning table and lock point of the typical parameter file, code of 88dfad5 with the bias operating points taken one after another), because the response bends and its slope falls away from the lock point. The bench now places the first edge at the steady phase read from the measured response and keeps the trims within about 0.15 % of 8 fref.
- In the run at 889f8e5 the first moves were still 3.7 to 4.6 ps at 500 MHz and 1.3 to 1.4 ps at 400 MHz, the same sign at both trims, so the injection bench's lock point (band 7, its own deck) lies a few ps from the lock deck's.
- At 400 MHz both runs drift by about 0.04 to 0.05 ps a cycle after the pull-in, the same way at both trims, which moves the tracking point by about -0.0017 % a cycle over the measured cycles. Its source is not isolated. The same slow tail appears in the loop bench's settling (the pending item loop_settle_tail).
- The bias's operating points for the trims run in one deck name, so they must run one after another, never in the parallel threads.
