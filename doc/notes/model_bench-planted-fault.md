# Model bench: planted circuit fault on freq_hold

`tests/faults/model_row_sampler_replica.patch` draws the sampler's copy of the injection device (Nr4p) with 2 fins instead of 4, as if it had followed the half-size segment driver copies in front of it. The copy then pulls the phase buffer copy's input up more slowly, and the sample clock reaches the flops later. The row it aims at is freq_hold, through the tracking point that the lock runs read.

## Run

The patch was applied to a copy of the work tree at 889f8e5 and the model bench run there at tt (`signoff sim signoff/sweeps.toml model --corner tt`), beside the bench's own run on the unpatched tree. Both are on the schematic, and the rows are from the model with the parameters that each run measured.

| Figure | without the patch | with the patch |
|---|---|---|
| sampler margin at 500 MHz, trims 287 and 301 | -5.004, +4.090 ps | +4.045, +13.122 ps |
| tracking point at 500 MHz | +0.0157 % | -0.3086 % |
| tracking point at 400 MHz | -0.0020 % | -0.2719 % |
| delta without duty error, 500 and 400 MHz | +0.42, -0.07 ps | -9.12, -9.93 ps |
| freq_hold (at most 0.1 %) | 0.0717 %, met | 0.3599 %, missed |
| cold_start (at most 4 us) | 2.157 us | 2.994 us |
| rj, tracking_bw, monitor_latency, monitor_false | 0.859 ps, 0.0891 MHz, 1, 0 | 0.861 ps, 0.0891 MHz, 1, 0 |

The later clock moves the margin by about 9 ps at both trims, so bb_sample reads the ring fast at both and the tracking point falls 0.32 % (500 MHz) and 0.27 % (400 MHz) on the slow side. With the patch the relocks after the 1 % steps also fail the logic bench's own 0.1 % check (0.29 to 0.33 % with lock high). Only tt was run; ss and ff were not run with the patch.
