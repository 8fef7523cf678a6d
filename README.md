# sumilo

sumilo is a 16-phase injection-locked clock multiplier for the receiver of an ASAP7 serial link. A
400 to 500 MHz reference is multiplied by 8 to 3.2 to 4.0 GHz, and sixteen phases feed the data and
edge samplers of four 32 Gb/s lanes. An eight-stage pseudo-differential ring is injected on every
rising edge of the reference. At the falling edge, four ring cycles later, one flip-flop samples the
ring divided by 8, and the accumulated sign retunes the ring's free-running frequency through its
fine trim (background frequency acquisition with alternate injection, after the report on ILRO
frequency tuning, Section IV.B). It is a pre-layout design on the predictive low-threshold FinFET
models of the ASAP7 PDK.

```
 ref ──┬─► injector ──► pulse ───────────────┐
       │                                     ▼
       │   bias ──► starving bias ──► ring (8 pseudo-differential stages) ──► 16 phase buffers ──► ph[15:0], 3 fF each
       │    ▲ trim[8:0]                 ▲ band[4:0]      │ auxiliary taps
       │    │                           │                ├──► div8 (TSPC) ──────────► sampler D (4 bits)
       └─► sample clock (falling edge) ─┼────────────────┼──► sampler (TSPC) ────────► bb_sample, div_state[3:0]
            │                           │                └──► monitor front end ─────► cnt[10:0]
            ▼                           │
          logic (reference domain): sequencer, searches, tracking accumulator, monitor, alignment, loss of reference, registers
```

## Results

Every figure in the table is from the schematic. Each was printed by the whole `.ci/run` of commit 767334c
in a fresh clone on 2026-12-22 (`signoff run -j 8 signoff/sumilo.toml`, every bench at every corner
sharing the 8-core machine, no more than 8 ngspice processes at once; later commits change only documents).
The benches ran at the settings that the logic applies after reset (injection strength 3, sample delay code
8). "Target" marks a block figure of the architecture rather than a row of the specification.

| Figure | Specification | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| lowest frequency, band 31 at trim 0 | at most 3.2 GHz | 1.82 GHz | 1.12 GHz | 2.97 GHz | ring |
| highest frequency, band 0 at trim 511 | at least 4.0 GHz | 5.81 GHz | 4.25 GHz | 7.77 GHz | ring |
| band overlap | at least 5 % | 8.30 % | 7.83 % | 9.40 % | ring |
| largest band step | at most 6.5 % (target) | 4.77 % | 5.88 % | 3.70 % | ring |
| trim range over 512 codes | at least 12.7 % (target) | 12.88 % | 13.37 % | 12.95 % | ring |
| trim LSB, largest of the bands | 0.02 to 0.03 % (target) | 0.0294 % | 0.0313 % | 0.0290 % | ring |
| frequency creep 2 to 4 ns after a band change | under 0.01 % (target) | 0.0021 % | -0.0034 % | -0.0002 % | ring |
| start from the latched and the symmetric state | 1 (target) | 1, 1 | 1, 1 | 1, 1 | ring |
| trim DAC nominal DNL on vtn - vtp | at most 0.5 LSB | 0.224 LSB | 0.283 LSB | 0.263 LSB | bias |
| trim DAC smallest step over nominal and 8 mismatch seeds | above 0 LSB | -26.21 LSB | -19.24 LSB | -38.40 LSB | bias |
| locked: settled, then 4 cycles of exactly 8 with the right sample sign | 1 | 1 | 1 | 1 | loop |
| reference cycles until the movement still to come is under 0.1 ps |  | 10 | 11 | 12 | loop |
| power, sixteen buffers loaded | at most 7 mW | 1.83 mW | 1.33 mW | 2.49 mW | loop |
| monitor count over 4 settled reference cycles | 32 | 32 | 32 | 32 | loop |
| band used at 4.0 GHz |  | 8 | 0 | 22 | loop |
| Pmax of the phase response at strength 3 | 0.055 to 0.08 UI (target) | 0.0605 | 0.0574 | 0.0596 | loop (injection.py) |
| lock range, smaller peak over 8, and advance / retard | | 0.756 % (0.756 / 0.860) | 0.717 % (0.717 / 0.801) | 0.745 % (0.745 / 0.779) | loop (injection.py) |
| slope at the lock point, bench and in the loop | 0.35 to 0.5 (target) | 0.544, 0.489 | 0.507, 0.470 | 0.519, 0.479 | loop |
| bench slope where the preset ring settles, over the loop's | within 5 % | 1.023 | 0.981 | 0.927 | loop |
| steady injection pulse on a train of edges | 0.47 to 0.5 T (target) | 0.507 T | 0.509 T | 0.498 T | loop (injection.py) |
| timing offset delta in lock with the reference 1 ps over half high, mean of 4 cycles |  | -1.38 ps | -1.80 ps | -1.65 ps | loop |
| deterministic jitter, worst peak-to-peak TIE of the 16 outputs at tracking's two codes, duty error +1 ps | at most 4.0 ps | 3.547 ps | 3.837 ps | 3.557 ps | loop |
| tracking's two codes, and bb_sample at each | | 293 / 294, 0 / 1 | 182 / 183, 0 / 1 | 286 / 287, 0 / 1 | loop |
| tracking point read without G between the two codes, duty error +1 ps | | +0.0144 % | +0.0624 % | -0.0556 % | loop |
| 0.5 % reference step, change of the sampled error after 10 cycles, transistors / model | | -14.51 / -14.44 ps | -15.29 / -15.79 ps | -15.33 / -15.46 ps | loop |
| step agreement, worst cycle of 10 over the model's change | at most 20 % | 1.58 % | 3.17 % | 1.73 % | loop |
| CPU-minutes of the loop bench, and a reference cycle of its whole deck | | 57.6, 0.67 | 45.0, 0.65 | 52.3, 0.72 | loop |

The ring covers 3.2 to 4.0 GHz at every corner with at least 7.8 % of band overlap, and both start
states oscillate. The injection pulse runs between two taps of one chain of the ring's own stage, eight
stages apart, so it is half a period at every corner, and the sample clock leaves the same chain one
stage after the pulse starts. The loop locks at every corner from a preset 0.2 % fast and a 0.2 UI
phase error, at the logic's own strength and delay code. The tracking accumulator now starts its fraction
at one half, so no code step falls inside the settling, and the settle rule has no steady-drift clause:
the loop counts as settled once the movement still to come is under 0.1 ps, after 10, 11 and 12 cycles.
The phase response is measured out to 0.15 UI either side of the lock point with no gap over 0.03 UI. The
bench's slope at the lock point is 8 to 11 % over the slope that the loop reads, because the preset ring
settles about 0.03 UI from the lock point, where the response is flatter. At that point the bench's slope
is within 2.3 % of the loop's at tt and 1.9 % at ss, but 7.3 % at ff.

delta is taken from the sampler's margin and the preset's lead G e T, with G = 4 (2 / beta - 1) and
beta the slope that the loop's own settling reads, so it is an estimate from G. The tracking point is also
read without G, between the two codes at which bb_sample turns over. The model bench on 889f8e5 (the model,
with parameters measured on the schematic by the same run, from make) reads freq_hold, the worst over 400 and
500 MHz, as 0.0717 % at tt and 0.1204 % at ss, a miss set by the relock after the -1 % step
(`doc/sweeps.md`). The trim DAC is not monotonic under mismatch (smallest step -38 LSB at ff), and the bench
slope at the lock point is over 0.5 at every corner. These stand in `signoff/pending`.

The logic drops lock on a frequency error that tracking's dither cannot make: a window of two sample flops
about 7 to 9 ps either side of the bb_sample decision (`doc/notes/sampler-window.md`) and a one-sign run of
512 samples. The logic bench ran its 38 cases under Icarus and Verilator against the model with the typical
parameters of `tests/cases`, which the model bench's tt run on f1a24c6 measured: failures = 0, and the reset
test found no unknown output after reset. Every reference step from 0.12 to 1.5 % at 400 and 500 MHz drops
lock within 3 or 4 cycles of the ring leaving 0.1 % (the window) or within 511 to 515 cycles (the run of
one sign, for the steps that stay inside the window), and after every relock the ring stays within 0.077 %
while lock is high; a thermal ramp of the ring never drops lock.

The loop bench prints the deterministic jitter at tracking's two codes and the reference step against the
model in every run. The model's rows, phase spacing and the reference stop are not printed by signoff's
runs yet: their benches take more CPU than the architecture's table holds (see `signoff/pending`), and
they run from make. `signoff/pending` lists each unmet or unbuilt item with its reason and its best figure.

## Running it

Two commands do all set-up on a fresh machine with the ASAP7 PDK under `$PDK_ROOT`, ngspice,
Icarus Verilog, Verilator, Yosys and the `signoff` command (the Python packages, cocotb among them,
are installed from `requirements.txt` by the first make step):

| Command | What it does |
|---|---|
| `make loop` | the main job: builds the logic and runs the closed loop on transistors at the typical corner, printing its figures (`CORNER=ss` or `ff` for the others); it exits 0 when the loop locked and non-zero when it did not lock or the bench stopped before its last figure, whatever rows the bench does not print yet |
| `make test` | the tests: unit tests of the measurements and the logic, then `signoff run -j 8 signoff/sumilo.toml` whole (eight bench runs at once, and no more than 8 ngspice processes over the whole run), then prints `signoff/pending` |

`make ring CORNER=tt` runs the ring bench alone, `make bias CORNER=tt` the trim DAC's bias bench, and `make logic` the logic bench. `make loop
REFERENCE=400e6` runs the loop at another reference frequency. The benches take the injection strength
and the sample delay code that the logic applies after reset (3 and 8), read from the RTL. `make model`, `make spacing` and `make refstop` (with `CORNER`) run the model bench,
the phase-spacing bench and the reference-stop bench from `signoff/sweeps.toml`, a configuration that adds
them to `signoff/sumilo.toml`, because each takes more CPU a corner than the table of signoff's own runs
holds. `make params` runs the model bench at tt and
writes the typical parameter file of the logic bench, `tests/cases/model_params_tt.json`. CI runs `.ci/run`, which installs the packages
it uses and then runs `make test`.

`signoff` is a tool the project needs. It judges the benches against the specification's rows,
which live in `signoff/sumilo.limits.toml`, an exact copy of the locked limits. Only a run whose
last line is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has failed only items that
are listed in `signoff/pending`, each with its reason, and that list is the one record of what is
not met yet.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit per block, and `sumilo.sp`, the analog top level |
| `rtl/` | the logic in SystemVerilog, its co-simulation shell and its register map (`rtl/README.md`) |
| `model/` | the edge-by-edge model of the loop in Python (`doc/model.md`) |
| `benches/` | the command benches that signoff runs: `ring.py`, `loop.py`, `bias.py`, `logic.py`, the model bench `model_bench.py`, `spacing.py`, `refstop.py`, and `window.py`, which the model bench runs |
| `benches/lib/` | the measurement code that the benches share (`benchlib.py`, `measure.py`, `injection.py`, `lockstate.py`, `noise.py`, `settings.py`, `logic_loop.py`, the model bench's parts `model_*.py`, and the figure choices of the loop and reference-stop benches), the bench fixtures, and the datasheet's plots (`plots.py`) |
| `dev/` | each block's development decks (`injector/`, `phase_buffer/`, `monitor/`, `div8_sampler/`), run by `dev/run_dev.sh` at one corner, and the co-simulation check of the tracking accumulator in ngspice (`accumulator/run_cosim.sh`) |
| `tests/` | unit tests of the measurements, the model and the logic; `tests/rtl/` the Icarus benches, `tests/cocotb/` the logic's cases around the model, `tests/faults/` the planted faults, `tests/cases/` inputs written here |
| `doc/` | the datasheet, the review table, one note for every design failure, and the record of the benches run from make (`sweeps.md`) |
| `signoff/` | the configuration, the locked limits, the pending list, and `sweeps.toml` for the benches run from make |
