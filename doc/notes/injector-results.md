# Injector: results

## Design
The reference is buffered and drives a chain of nine of the ring's own stages (`ring_stage`), with the ring's band code and trim bias, and every chain node loaded like a ring node.
The pulse starts when the first stage's n node rises and ends when the ninth stage's n node rises, so its width is eight stage delays, half a period at every band and corner.
Both edges pass a 20-fin inverter and 8-fin drivers with equal loads into the pulse gate, and the end path has one more inverter (3 fins) that makes up for the NMOS stacks on the start side and leaves the pulse a few ps over half a period.
During the pulse two stages are injected: n7 and n0 are pulled up, p7 and p0 pulled down.
Each tap is a switch from the rail in parallel with a follower from the same rail, and every other ring node carries the same devices held off.
Enable and strength are latched while the pulse clock is low, so every pulse is whole.

refb, which clocks the sampler, the divider's reset retiming, the monitor and the logic, is driven from the same node as the pulse clock, after the chain's first stage.
The reference's falling edge passes that stage as the rising edge does, so the sampler's replica of the pulse gate, pulse inverter, segment driver and injection device starts from the same point as the pulse, at every corner and at 400 and 500 MHz.

| Strength code (str1 str0) | Switch fins per tap | Follower fins per tap |
|---|---|---|
| 0 | 2 | 6 |
| 1 | 2 | 7 |
| 2 | 3 | 7 |
| 3, after reset | 3 | 8 |

## Phase response at strength 3
Every figure below is from the schematic, printed by the injection bench (`benches/injection.py`) under `signoff sim` with a development configuration that adds the bench to the project's, at the commit named in each row.
The bench chooses the band nearest 4 GHz, runs a train of reference edges every 8 periods with injection on, and measures each point of the response on the third pulse of the train.
Advance and retard are the largest shifts of the 8-point sweep, and Pmax is the smaller of the two.
Eleven dense points 0.01 UI apart are then run around the stable point, and the slope is the least-squares fit over the five of them within 0.02 UI of it.
The gate lag is the ring's n0 rising edge minus the falling edge of the pull-up gate (gpa), in the dense run at the stable point.
The supply is the injector's own, averaged over one reference period of the train.

RESULTS_TABLE

## Not run
- The loop bench was not run with this injector, so the in-loop slope, the settling and the sampler's delta are not known yet.
  The sampler's replica was resized with the injector's drivers, and its d0 delay still holds the lock point of the old injector.
- The injection bench ran at 4 GHz only (about 500 MHz of reference), and the supply figure scales with the reference frequency.
