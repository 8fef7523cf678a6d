# Model bench: one probed band left no period line at ss

## Symptom
The model bench at ss on a073f5a (`make model CORNER=ss`) stopped after its phase response with `two bands at mid-trim are needed for the period's line`, so no model row was printed at ss.

## Cause
The grid's bands are placed on a straight line of period against band code through the injection bench's free-running probes. At ss the injection bench found its band (band 0) at its first probe, so its report held one band only (`probe0: band 0 free-running period 245.94 ps`). At tt and ff it probed several bands before settling on 8 and 22, and the same bench ran there.

## Fix
Where the probes hold one band, the model bench runs the ring free at mid-trim in a second band four codes away (`second_probe`, a9593ac) before it draws the line. The grid itself is unchanged.
