# bias: planted fault on the vtp DAC's bit-1 unit

## Fault
tests/faults/bias_vtp_bit1_unit.patch is a deliberate test bug for the trim_dnl row. It draws the vtp DAC's bit-1 unit (Np_unit1) with 4 fins instead of 2, as though its line had been copied from bit 2 with only the node names edited. The circuit in circuits/bias.sp is not changed, and the patch is applied to a copy only.

Bit 1 then sinks 4 units on the vtp side and still 2 on the vtn side. Each side carries about half of the gate drive, so a step that sets bit 1 and clears bit 0 (codes 2, 6, 10 and so on) moves vtn - vtp by about 2 LSB, and a step that sets bit 2 and clears bits 0 and 1 moves it by about 0. The nominal DNL therefore rises by about 1 LSB at every corner, well past the 0.5 LSB of the row.

## Runs
Every figure below is from the bias bench on the schematic, run with `signoff sim signoff/sumilo.toml bias --corner C`, one corner at a time. The runs without the fault are in the branch's own worktree, on commit 82ae068 at tt and ss and on commit 0576435 at ff (the bench's code was reorganised in between, and bias.sp is the same). The runs with the fault are on a copy of 82ae068 with the patch applied by `patch -p1`.

| Corner | dnl_lsb without the fault | dnl_lsb with the fault | largest nominal step with the fault | smallest nominal step with the fault |
|---|---|---|---|---|
| tt | 0.2238 LSB | 1.428 LSB | 2.428 LSB at code 2 | -0.027 LSB at code 288 |
| ss | 0.2834 LSB | 1.554 LSB | 2.554 LSB at code 2 | -0.032 LSB at code 492 |
| ff | 0.2631 LSB | 1.503 LSB | 2.503 LSB at code 2 | -0.045 LSB at code 284 |

The row's limit is 0.5 LSB, so trim_dnl is met at every corner without the fault and missed at every corner with it. Without the fault the largest nominal step is at code 1 at every corner (1.224, 1.283 and 1.263 LSB at tt, ss and ff, the tt figure from the bench's run on commit ab49d06, which prints the same figures as 82ae068). trim_monotonic is missed with and without the fault, because the binary DAC is not monotonic under mismatch (-26.21, -19.24 and -38.40 LSB at tt, ss and ff without it).

Each run took 1.9 to 2.3 CPU-minutes (cpu_min) and 2.7 to 7.5 wall minutes, with other benches holding most of the eight ngspice slots.
