# Injector: slope at lock over 0.5

## Symptom
With the pulse at half a period and strength 3, the phase response is steep through the stable point.
The least-squares slope of the dense points within 0.02 UI of it is 0.544, 0.507 and 0.518 at tt, ss and ff, over the 0.5 that the loop's gain budget assumes, while Pmax is 0.0605, 0.0574 and 0.0596 UI, only 4 to 10 % over its 0.055 UI floor (figures from the results note).

## Runs
All from the injection bench at tt (`signoff sim` with a development configuration, schematic, band 8, period about 252 ps):

| Change | Commit | Pulse (T) | Advance / retard (UI) | Slope at lock |
|---|---|---|---|---|
| 4-fin switches, 8-fin followers, equal end path | working tree before 4d21378 | 0.488 | 0.068 / 0.090 | 0.53 (two points 0.04 UI either side) |
| 3-fin switches, 8-fin followers, 8-fin end inverter | bb8c195 | 0.507 | 0.0605 / 0.0688 | 0.544 |
| the same with a 3-fin end inverter | f5485d2 | 0.522 | 0.0605 / 0.0690 | 0.571 (run stopped after nine of the eleven dense points) |

## Cause
Not isolated.
The runs show that a longer pulse steepens the response near the stable point, where we expected the advance and the retard to overlap and flatten it, and that the slope does not follow Pmax when the switch is cut.
A lower strength would lower the slope and Pmax together, and Pmax has no room for it.

## Next steps
- A pulse a little under half a period, with the slope and Pmax taken at every corner, to find where the slope crosses 0.5 before the dead zone returns.
- A slower gate edge on the segments, which spreads the injected charge around the stable point without lowering the peaks.
