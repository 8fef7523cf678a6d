# Injector: results

## Design
The reference is buffered and starts a pulse on its rising edge.
The pulse ends when the same edge has passed a replica of seven ring stages, which instantiates the ring's own `ring_stage` with the ring's band code and trim bias, so the pulse stays near half a period over bands and corners.
During the pulse two stages are injected: n7 and n0 are pulled up, p7 and p0 pulled down.
Each tap is a switch from the rail in parallel with a follower from the same rail, and every other ring node carries the same devices held off.
Enable and strength are latched while the reference is low, so every pulse is whole.

| Strength code (str1 str0) | Switch fins per tap | Follower fins per tap |
|---|---|---|
| 0 | 2 | 4 |
| 1 | 2 | 5 |
| 2 | 3 | 5 |
| 3 | 3 | 6 |

The phase-response bench takes code 1 at tt and ff and code 0 at ss.

## Phase response
With the final taps on stages 7 and 0, the phase response was taken once, at tt, by the loop bench, which calls the phase-response bench before it closes the loop (signoff header, schematic, commit d47f656 plus the changes in this clone):

| Corner | Band | Period (ps) | Code | Advance (UI) | Retard (UI) | Pmax (UI) | Slope at lock | Lock point (UI) | Pulse (ps) | Pulse (T) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 8 | 255.66 | 1 | 0.0645 | 0.0633 | 0.0633 | 0.413 | +0.181 | 121.4 | 0.475 |

The peaks and the slope match the run with the second tap on stage 1 (table below) within 0.001 UI and 0.003, and the lock point moved by 0.059 UI, close to one stage delay.
The slow corner was not run again with the final taps. A run at ff was stopped after seven of its eight sweep points for lack of time: the steady pulse was 114.3 ps in the train, the advance peak 0.0639 UI and the retard peak 0.0583 UI, so Pmax is about 0.058 UI there too, and the slope was not measured.

The figures below, with the second tap on stage 1, come from the phase-response bench (`benches/injection.py`) run by hand on the development headers in `benches/injector_dev`, from the schematic, at commit d47f656 plus the changes in this clone.
The pulse is measured after two earlier pulses of a reference train with injection on, every 8 periods.
The tap moved to stage 7 afterwards (see the note on the tap singular matrix).
Advance and retard are the largest sampled shifts of the 8-point sweep, Pmax is the smaller of the two, and the cap is the larger peak refined between samples.

| Corner | Band | Period (ps) | Code | Advance (UI) | Retard (UI) | Pmax (UI) | Cap (UI) | Slope at lock | Lock point (UI) | Pulse (ps) | Pulse (T) | CPU (min) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 8 | 255.66 | 1 | 0.0648 | 0.0635 | 0.0635 | 0.072 | 0.416 | +0.122 | 121.3 | 0.474 | 6.0 |
| ss | 2 | 256.64 | 0 | 0.0578 | 0.0561 | 0.0561 | 0.058 | 0.434 | +0.176 | 126.8 | 0.494 | 5.6 |
| ff | 19 | 245.54 | 1 | 0.0636 | 0.0584 | 0.0584 | 0.064 | 0.372 | +0.084 | 113.6 | 0.463 | 5.8 |

In these runs Pmax and the slope are inside 0.055 to 0.08 UI and 0.35 to 0.5 at every corner, and no injection moved an edge by more than 0.072 UI.
The margin on the Pmax floor is small at ss and ff, where the retard side sets Pmax.
The pulse is inside 0.47 to 0.5 T at tt and ss but 0.463 T at ff (see the note on the steady pulse).
The CPU times were taken while other simulations shared the machine, and the bench costs more than the 4 minutes a corner that the loop bench can spare.

## Closed loop
The loop bench ran once at tt with the final injector (signoff header, schematic, commit d47f656 plus the changes in this clone).
Because signoff looks up `ring_stage` only in the injector's own file, that run used a scratch copy of the project configuration whose injector cell also lists the ring's netlist as its schematic.

| Figure | Value |
|---|---|
| locked | 1 |
| ring cycles in the last 4 reference cycles | 8, 8, 8, 8 |
| injection-instant movement | 0.55 ps |
| settling cycles | 12 |
| Pmax, lock range, slope | 0.0633 UI, 0.791 %, 0.413 |
| preset error, initial phase error | -0.285 %, -0.349 UI |
| band, trim | 8, 511 |
| deterministic jitter | 6.38 ps |
| delta, sampler margin | 5.2 ps, -16.2 ps |
| power | 0.985 mW |
| monitor count | 32 |
| CPU | 35.3 min |

The trim ended at its top code with the ring still 0.285 % slow, so the preset was slow where the bench asks for 0.2 % fast, and the 8 dT sawtooth of that error alone is about 5.7 ps of the jitter.
The start error was 0.35 UI against the 0.2 UI that the bench aims for, because the bench places the first edge with a fixed injection delay of 31 ps while the lock point is now 0.181 UI (46 ps) after the reference at the ring node.
