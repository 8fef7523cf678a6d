# Model bench: the injection bench's probes stopped the tuning grid

## Symptom
The first run of the model bench with the tuning grid (`make params`, model bench at tt, commit cef6ee4, schematic) stopped after 55 minutes, once all five trims of the grid had run, with "band 0 lacks a trim of the grid". No parameters were written.

## Cause
The grid's bands are placed from the injection bench's free-running probes at trim 256 (bands 0, 12 and 7 at tt). The bench kept those probes in the same table as the grid, and the choice of the bands in use took every band of the table that had any trim of the grid. Trim 256 is one of them, so band 0 counted as a grid band with four trims missing. The grid itself had run every band from 4 to 18 at every trim. Its frequencies over the last two periods of each segment were (GHz):

| Trim | band 4 | 6 | 8 | 10 | 12 | 14 | 16 | 18 |
|---|---|---|---|---|---|---|---|---|
| 0 | 4.317 | 3.944 | 3.637 | 3.355 | 3.111 | 2.894 | 2.734 | 2.563 |
| 256 | 4.726 | 4.330 | 3.994 | 3.689 | 3.421 | 3.183 | 3.004 | 2.815 |

## Fix
The grid's table is kept apart from the probes until the bands in use and the band for 4.0 GHz are chosen. A probe then stays only for a band that the grid leaves out. A unit test runs the tuning step with probes beside a grid that holds their bands. The five trims now run side by side as separate ngspice processes, because each took about 5.5 minutes and the grid had become the longest part of the bench.
