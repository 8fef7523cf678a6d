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

Every figure below is from the schematic. Each was printed by the whole `.ci/run` of commit f7cb42f in
a fresh clone on 2026-12-20 (`signoff run signoff/sumilo.toml`, every bench at every corner sharing
the 8-core machine). "Target" marks a block figure of the architecture rather than a row of the
specification.

| Figure | Specification | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| lowest frequency, band 31 at trim 0 | at most 3.2 GHz | 1.71 GHz | 1.04 GHz | bench stopped (see below) | ring |
| highest frequency, band 0 at trim 511 | at least 4.0 GHz | 5.56 GHz | 4.09 GHz | bench stopped (see below) | ring |
| band overlap | at least 5 % | -3.3 % (not met) | -3.9 % (not met) | bench stopped | ring |
| trim range over 512 codes | at least 12 % (target) | 3.4 % | 3.9 % | bench stopped | ring |
| locked: 4 settled cycles of exactly 8, phase moving under 1 ps, right sample sign | 1 | 1 | 1 | 1 | loop |
| reference cycles run until settled, from the preset phase error |  | 10 | 10 | 10 | loop |
| start phase error |  | -0.13 UI | -0.13 UI | -0.12 UI | loop |
| power, sixteen buffers loaded | at most 7 mW | 1.22 mW | 0.90 mW | 1.70 mW | loop |
| monitor count over 4 settled reference cycles | 32 | 32 | 32 | 32 | loop |
| Pmax of the phase response | 0.055 to 0.08 UI (target) | 0.050 | 0.041 | 0.049 | loop (injection.py) |
| lock range, Pmax/8 | 0.69 to 1.0 % (target) | 0.63 % | 0.52 % | 0.61 % | loop (injection.py) |
| sampler margin in lock, mean of 4 cycles |  | 17.3 ps | 29.9 ps | 9.0 ps | loop |
| timing offset delta in lock, mean of 4 cycles | within 2 ps (target) | -11.3 ps | -23.3 ps | 3.7 ps | loop |
| tracking point estimated from the margin | within the lock range | -0.39 % | -0.71 % | 0.09 % | loop |

The loop locks at every corner from preset codes 0.2 % fast and a phase error, at a power far under
its limit. In that run the ring bench stopped at ff on a singular-matrix warning that gmin stepping
had got past. The bench now passes such a warning (commit 4dae22c), but that commit has not been
through a whole CI run. The ring bench's start figure read 0 at ss (`start_ok`), although the
waveforms of that run show the ring oscillating in order from both starts: the check's window holds
too few edges of the slower ring, as `signoff/pending` explains.

The deterministic jitter is not printed by signoff's runs. It must be taken at the two trim codes
that tracking toggles between, and the timing offset puts that point 0.4 % and 0.7 % slow at tt and
ss, close to or beyond the lock range. `make dj` runs that search. The logic bench ran its 20 cases
under Icarus and Verilator against the model with the typical parameters (failures = 10, every one a
listed miss that comes from those parameters' sampler offset and trim span), and the reset test found
no unknown output after reset (`reset_unknown_outputs = 0`).

Work that ran at tt but is not in this tree yet is kept on branches of this repository:
`ring-bias-repair` (keepers, plate ties, the hand-written bias with a current-steered trim, 7.6 % of
band overlap at tt), `injector-repair` (Pmax 0.063 UI at tt), `model-bench` (the model's rows from
block runs) and `spacing-refstop` (the phase-spacing and reference-stop benches). `signoff/pending`
lists each unmet or unbuilt item with its reason and the figures of those runs.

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
