# Sampler delta

delta is the loop bench's timing offset of the sampler in lock: the ring's lead at the falling reference edge that the tracking loop would settle on, taken cycle by cycle from the margin of flop 0 against its balance point. The target is within 2 ps of zero at every corner, with the 1 ps duty error. It depends on three things:

- the sampler's replica against the real path (injector gate path, phase buffer, tap clock buffer, divider clock to q0), which a block run can measure;
- the lock point, the time by which the locked ring edge at n0 leads the injection pull-up gate, which only the closed loop gives;
- the sample delay trim code, about 0.6 ps a step, 8 in the loop bench.

## Replica against the real path

benches/tspc_dev/sampler_aperture.sp bisects the reference timing against a ring-like edge until bb_sample turns, and gives the offset of the sampler against the injection gate (a more negative offset means more delay in front of flop 0, which raises the loop's delta by the same amount). Schematic runs, commit d47f656 plus the changes in this clone:

| Design | Corner | Replica, refb to sample clock (ps) | Offset to the gate (ps) |
|---|---|---|---|
| earlier sampler (note on the sampler design, commit 31fc964) | tt / ss / ff | 61.1 / 80.5 / 47.5 | -6.94 / -6.67 / -6.77 |
| new blocks, offset_fins 14 | tt | 84.4 | -2.31 |
| new blocks, offset_fins 33 | tt | 84.4 | -14.08 |
| final: offset_fins 33, 18-fin second dummy, trim stage at code 8 | tt | 95.6 | -28.04 |

The replica tracked the real path within 0.3 ps over the three corners in the earlier design, while the loop bench measured delta at -17.2, -30.6 and -7.8 ps at tt, ss and ff on commit 31fc964. The 23 ps spread therefore comes from the lock point and not from the replica. With the current injector the pulse is about 0.41 T wide in the loop (the review of the first loop, finding 14), which leaves a dead zone of about T/2 less the pulse width where the injection does not act. The ring settles at one edge of that dead zone, and its width follows the pulse's share of the period, which differs by corner. No copy of the gate path can follow it, and the trim's 9 ps of range cannot take up 23 ps. Once the pulse is 0.47 to 0.5 T, the dead zone closes and the lock point should sit within a few ps of the gate at every corner, where the gate-path replica does track.

## Retuning

The fixed offset is offset_fins on the first d0 inverter (about 0.62 ps per fin at tt, from the two aperture runs above) and the 18-fin dummy on the second. When the injector's pulse changes, the lock point must be read again from a loop run at tt and offset_fins moved by the change in delta divided by 0.62 ps. A smaller correction at any corner is the trim code.

## Attempts

| Attempt | Change | Run | Figure |
|---|---|---|---|
| 1 | 20-fin phase buffer, tap clock buffer and trim stage copied into the replica, offset_fins 14 | sampler_aperture.sp, tt | offset -2.31 ps, so about -21.8 ps of delta expected with the lock point of commit 31fc964 |
| 2 | offset_fins 33 | sampler_aperture.sp, tt | offset -14.08 ps, about -10.1 ps of delta expected |
| 3 | dummy on the second d0 inverter from 4 to 18 fins, trim stage at 2 fins | loop bench, tt, trim code 8 | delta -8.2 ps (margin 17.3 ps), locked |

With the lock point of commit 31fc964 the final offset of -28.04 ps would have given about +3.9 ps of delta, so the lock point of the new ring and buffers moved by about 12 ps against the gate. The closed loop was run at tt only, so delta at ss and ff is not known for this design. With the earlier spread of the lock point it would lie near -21 ps at ss and near +1 ps at ff.

## Next step

At tt, trim code 0 would give about -3.7 ps, and offset_fins near 46 would bring code 8 to about zero (0.62 ps per fin). Neither was run. The ss and ff figures need the injector's wider pulse first, because the present dead zone sets the corner spread.
