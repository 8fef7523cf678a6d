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

All figures are from the schematic; the model is not built yet, so no figure comes from it. Each was
printed by `signoff sim signoff/sumilo.toml BENCH --corner CORNER` on commit 31fc964, one bench at one
corner, six such runs sharing the 8-core machine on 2026-12-20. "Target" marks a block figure of the
architecture rather than a row of the specification.

| Figure | Specification | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| lowest frequency, band 31 at trim 0 | at most 3.2 GHz | 1.79 GHz | 1.08 GHz | 3.01 GHz | ring |
| highest frequency, band 0 at trim 511 | at least 4.0 GHz | 6.43 GHz | 4.70 GHz | 8.72 GHz | ring |
| band overlap | at least 5 % | -4.1 % (not met) | -4.6 % (not met) | -2.5 % (not met) | ring |
| trim range over 512 codes | at least 12 % (target) | 3.3 % | 3.8 % | 3.7 % | ring |
| locked: 4 settled cycles of exactly 8, phase moving under 1 ps, right sample sign | 1 | 1 | 1 | 1 | loop |
| reference cycles run until settled, from a -0.2 UI start error | | 11 | 12 | 11 | loop |
| deterministic jitter over the settled cycles, preset trim 0.2 % fast | at most 4 ps | 5.4 ps (not met) | 5.2 ps (not met) | 5.1 ps (not met) | loop |
| power, sixteen buffers loaded | at most 7 mW | 0.97 mW | 0.69 mW | 1.39 mW | loop |
| Pmax of the phase response | 0.055 to 0.08 UI (target) | 0.051 | 0.043 | 0.050 | loop (injection.py) |
| lock range, Pmax/8 | 0.69 to 1.0 % (target) | 0.64 % | 0.54 % | 0.62 % | loop (injection.py) |
| sampler timing offset delta in lock | within 2 ps (target) | -17.2 ps | -30.6 ps | -7.8 ps | loop |

The deterministic jitter is that of a noiseless run taken at the preset trim, where the 8 dT sawtooth
alone is 4 ps; the tracking loop does not reach its toggling codes within the run. Random jitter,
phase spacing, the reference stop, cold start and the monitor rows have no bench yet.
`signoff/pending` lists each unmet or unbuilt item with its reason.

## Running it

Two commands do all set-up on a fresh machine with the ASAP7 PDK under `$PDK_ROOT`, ngspice,
Icarus Verilog, Verilator, Yosys and the `signoff` command (the Python packages, cocotb among them,
are installed from `requirements.txt` by the first make step):

| Command | What it does |
|---|---|
| `make loop` | the main job: builds the logic and runs the closed loop on transistors at the typical corner, printing its figures (`CORNER=ss` or `ff` for the others); it exits non-zero when the loop is not locked |
| `make test` | the tests: unit tests of the measurements and the logic, then `signoff run signoff/sumilo.toml` whole, then prints `signoff/pending` |

`make ring CORNER=tt` runs the ring bench alone, and `make logic` the logic bench. `make dj
CORNER=tt` runs the loop bench and then restarts the settled loop at the two trim codes that tracking
toggles between, for the deterministic jitter; it takes about 30 CPU-minutes more than `make loop`,
so signoff's own runs leave it out. CI runs `.ci/run`, which installs the packages it uses and then
runs `make test`.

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
| `benches/` | the command benches that signoff runs (`ring.py`, `loop.py` with `injection.py`, `logic.py` with `logic_loop.py`), their measurement code, bench fixtures, and each block's development decks |
| `benches/dev/` | the co-simulation check of the tracking accumulator in ngspice (`run_cosim.sh`) |
| `tests/` | unit tests of the measurements, the model and the logic; `tests/rtl/` the Icarus benches, `tests/cocotb/` the logic's cases around the model, `tests/faults/` the planted faults, `tests/cases/` inputs written here |
| `doc/` | the datasheet, the review table and one note for every design failure |
| `signoff/` | the configuration, the locked limits and the pending list |
