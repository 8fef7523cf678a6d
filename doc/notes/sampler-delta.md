# Sampler delta

delta is the loop bench's timing offset of the sampler in lock: the ring's lead at the falling reference edge that the tracking loop would settle on, taken cycle by cycle from the margin of flop 0 against its balance point. The target is within 2 ps of zero at every corner, with the 1 ps duty error. It depends on three things:

- the sampler's replica against the real path (injector gate path, phase buffer, tap clock buffer, divider clock to q0), which a block run can measure;
- the lock point, the time by which the locked ring edge at n0 leads the injection pull-up gate, which only the closed loop gives;
- the sample delay trim code, about 0.6 ps a step, set by corner in the loop bench.

## Replica against the real path

dev/div8_sampler/sampler_aperture.sp bisects the reference timing against a ring-like edge until bb_sample turns, and gives the offset of the sampler against the injection gate (a more negative offset means more delay in front of flop 0, which raises the loop's delta by the same amount). Schematic runs, commit d47f656 plus the changes in this clone:

| Design | Corner | Replica, refb to sample clock (ps) | Offset to the gate (ps) |
|---|---|---|---|
| earlier sampler (note on the sampler design, commit 31fc964) | tt / ss / ff | 61.1 / 80.5 / 47.5 | -6.94 / -6.67 / -6.77 |
| new blocks, offset_fins 14 | tt | 84.4 | -2.31 |
| new blocks, offset_fins 33 | tt | 84.4 | -14.08 |
| final: offset_fins 33, 18-fin second dummy, trim stage at code 8 | tt | 95.6 | -28.04 |

The replica tracked the real path within 0.3 ps over the three corners in the earlier design, while the loop bench measured delta at -17.2, -30.6 and -7.8 ps at tt, ss and ff on commit 31fc964. The 23 ps spread therefore comes from the lock point and not from the replica. With the injector of that commit the pulse was about 0.41 T wide in the loop (the review of the first loop, finding 14), which leaves a dead zone of about T/2 less the pulse width where the injection does not act. The ring settles at one edge of that dead zone, and its width follows the pulse's share of the period, which differs by corner. No copy of the gate path can follow it, and the trim's 9 ps of range cannot take up 23 ps. Once the pulse is 0.47 to 0.5 T, the dead zone closes and the lock point should sit within a few ps of the gate at every corner, where the gate-path replica does track.

## Retuning

The fixed offset is offset_fins on the first d0 inverter and the 18-fin dummy on the second. The
aperture runs gave 0.62 ps a fin at tt, and the loop runs of the note on the offset after the injector
repair gave 0.70. When the injector's pulse or taps change, the lock point must be read again from a
loop run at tt and offset_fins moved by the change in delta over that figure. A smaller correction at
any corner is the trim code, which the loop bench sets by corner (`SAMPLE_DELAY` in benches/loop.py).
offset_fins is now 2, so there is no fixed offset left to remove.

## Attempts

| Attempt | Change | Run | Figure |
|---|---|---|---|
| 1 | 20-fin phase buffer, tap clock buffer and trim stage copied into the replica, offset_fins 14 | sampler_aperture.sp, tt | offset -2.31 ps, so about -21.8 ps of delta expected with the lock point of commit 31fc964 |
| 2 | offset_fins 33 | sampler_aperture.sp, tt | offset -14.08 ps, about -10.1 ps of delta expected |
| 3 | dummy on the second d0 inverter from 4 to 18 fins, trim stage at 2 fins | loop bench, tt, trim code 8 | delta -8.2 ps (margin 17.3 ps), locked |
| 4 | none: the injector, ring and bias repairs merged (d486de3) | loop bench, tt, code 8, 1.25 ps step | delta +19.3 ps, margin -8.2 ps, bb_sample read slow with the ring 0.198 % fast, not locked |
| 5 | offset_fins 33 to 2 | loop bench, tt, code 8, 2 ps step | delta -2.27 ps (-3.04 to -1.70 over the 4 cycles), margin 12.8 ps, locked |
| 6 | trim code 4 at tt, from attempt 5 and the trim table of the note on the sampler design (2.25 ps from code 4 to 8) | not run | about 0 ps expected |

Attempts 4 and 5 are schematic runs of d486de3 plus this clone's changes.

## Over the corners

With offset_fins 2, loop bench at each corner, schematic, d486de3 plus this clone's changes:

| Corner | Trim code run | Margin (ps) | G | n0 against the pull-up gate (ps) | delta (ps) | Code now set |
|---|---|---|---|---|---|---|
| tt | 8 | +12.8 | 22.9 | -11.2 | -2.27 | 4 (not run) |
| ss | | | | | no value: the ring reaches only 3.72 GHz | 8 |
| ff | 8 | +12.8 | 20.9 | -11.9 | -2.16 | 4 (not run) |

delta rests on G, taken from the settling trace's slope, so a 10 % error in G moves it by about 10 % of
the preset's lead (1.1 ps at tt). The two restarts at tracking's codes (`make dj`) would read the
turn-over directly, and they were not run. The trim code is a register setting, so a code chosen by
corner assumes that the corner is known when the register is written. A replica that follows the lock
point itself would need a ring_stage copy in the sample clock path, which the sampler's pins (no band
or bias inputs) do not allow today.
