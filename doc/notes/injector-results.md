# Injector: results

## Design
The reference is buffered and drives a chain of nine of the ring's own stages (`ring_stage`), with the ring's band code and trim bias, and every chain node loaded like a ring node.
The pulse starts when the first stage's n node rises and ends when the ninth stage's n node rises, so its width is eight stage delays, half a period at every band and corner.
Both edges pass a 20-fin inverter and 8-fin drivers with equal loads into the pulse gate, and the end path has one more 8-fin inverter that makes up for the NMOS stacks on the start side (see the note on logic delay in the pulse width).
During the pulse two stages are injected: n7 and n0 are pulled up, p7 and p0 pulled down.
Each tap is a switch from the rail in parallel with a follower from the same rail, and every other ring node carries the same devices held off.
Enable and strength are latched while the pulse clock is low, so every pulse is whole.

refb, which clocks the sampler, the divider's reset retiming, the monitor and the logic, is driven from the same node as the pulse clock, after the chain's first stage.
The reference's falling edge passes that stage as the rising edge does, so by construction the sampler's replica of the pulse gate, pulse inverter, segment driver and injection device starts from the same point as the pulse, whatever the band and corner.

| Strength code (str1 str0) | Switch fins per tap | Follower fins per tap |
|---|---|---|
| 0 | 2 | 6 |
| 1 | 2 | 7 |
| 2 | 3 | 7 |
| 3, after reset | 3 | 8 |

## Phase response at strength 3
Every figure below is from the schematic, printed by the injection bench (`benches/lib/injection.py`) under `signoff sim` with a development configuration that adds the bench to the project's, at the commit named in each row.
The bench chooses the band nearest 4 GHz, runs a train of reference edges every 8 periods with injection on, and measures each point of the response on the third pulse of the train.
Advance and retard are the largest shifts of the 8-point sweep, and Pmax is the smaller of the two.
Eleven dense points 0.01 UI apart are then run around the stable point, and the slope is the least-squares fit over the five of them within 0.02 UI of it.
The gate lag is the ring's n0 rising edge minus the falling edge of the pull-up gate (gpa), in the dense run at the stable point.
The supply is the injector's own, averaged over one reference period of the train.

| Corner | Commit | Band | Period (ps) | Advance (UI) | Retard (UI) | Pmax (UI) | Cap (UI) | Slope at lock | Pulse (ps) | Pulse (T) | Gate lag (ps) | Supply (uW) | CPU (min) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | bb8c195 | 8 | 252.10 | 0.0605 | 0.0688 | 0.0605 | 0.069 | 0.544 | 127.8 | 0.507 | +11.2 | 221 | 13.2 |
| ss | 0b627ed | 0 | 244.33 | 0.0574 | 0.0642 | 0.0574 | 0.065 | 0.507 | 124.3 | 0.509 | +13.2 | 186 | 7.9 |
| ff | c42fcd3 | 22 | 251.59 | 0.0596 | 0.0623 | 0.0596 | 0.066 | 0.518 | 125.3 | 0.498 | +9.7 | 255 | 12.0 |

The three commits carry the same circuits, and the bench differs between them only in code that no figure passes through.
Pmax is inside 0.055 to 0.08 UI at every corner, and no injection moves an edge by more than 0.069 UI.
The slope at lock is over 0.5 at every corner, 0.507 to 0.544 (see the note on the slope at lock).
The pulse is 0.498 to 0.509 of the period, so it holds within 0.011 T over the corners and is just under half a period at ff.
In lock the ring's n0 edge follows the falling edge of gpa by 9.7 to 13.2 ps, a spread of 3.5 ps over the corners. With the old injector the sampler's delta spread over 22.9 ps (loop bench, CI run of c96318d).
The supply is taken at about 500 MHz of reference. It is well inside the 0.7 mW that the divider, sampler, monitor and injector share, where the divider takes about 48 uW and the monitor about 30 uW at 4 GHz (their own results notes).

## Points out to 0.15 UI
Between 0.05 and 0.15 UI from the stable point on either side the bench now adds points until no gap there is wider than 0.03 UI, counting the sweep points that already fall in that stretch (`injection.wide_offsets`). Each is one more short transient from the train's snapshot, like the dense points, and it is logged under the dense points' name so that the model bench reads it. Advance and retard are now the largest shifts of either sign over every measured point, not only the sweep's.

The loop bench at tt on f3b5d37 (schematic, `make loop` in a fresh clone) added 7 such points, one fewer than it would without the sweep point at +0.067 UI. Offsets are from the sweep's zero crossing at +0.3078 UI, around which the bench places the points (the fitted stable point is +0.3089 UI), and shifts are the advance in UI.

| Offset (UI) | -0.150 | -0.127 | -0.104 | -0.081 | -0.058 (sweep) | -0.050 | +0.050 | +0.067 (sweep) | +0.095 | +0.122 | +0.150 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Shift (UI) | -0.0623 | -0.0554 | -0.0475 | -0.0389 | -0.0292 | -0.0257 | +0.0253 | +0.0340 | +0.0461 | +0.0533 | +0.0569 |

The slope between neighbouring points falls steadily from about 0.5 next to the dense points to 0.30 at -0.15 UI and 0.13 at +0.15 UI, with no step between them. The run took 31 ngspice runs and 14,275 time points for the whole phase response, against 24 without them.

## Ring-node load
Every ring node now carries dummy followers of 8 fins where it carried 6, the same as the active taps at strength 3.
The ring bench (`signoff sim signoff/sumilo.toml ring --corner ss`, schematic, commit c42fcd3, 25.2 CPU-minutes) still meets its rows at ss, where range_high is thinnest:

| Figure | Limit | ss, before (CI run of c96318d) | ss, this injector |
|---|---|---|---|
| lowest frequency, band 31 at trim 0 | at most 3.2 GHz | 1.12 GHz | 1.115 GHz |
| highest frequency, band 0 at trim 511 | at least 4.0 GHz | 4.30 GHz | 4.252 GHz |
| band overlap | at least 5 % | 7.81 % | 7.829 % |

Both start states oscillated. The ring bench was not run at tt or ff with this injector.

## In the loop
The sample clock was later taken from the chain's second stage (see the note on the sampler's clock tap).
With that, the loop bench in the `.ci/run` of 94c7002 locked at every corner in 11 / 11 / 12 reference cycles at tt / ss / ff, with an in-loop slope of 0.368 / 0.364 / 0.303 and delta of +0.16 / -0.77 / +2.38 ps.

## Not run
- The injection bench ran at 4 GHz only (about 500 MHz of reference), and the supply figure scales with the reference frequency.
