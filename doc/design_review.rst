Design review findings
======================

The architecture was reviewed before design work by reviewers who had no part in it. They worked
concrete cases through it by arithmetic; nothing was simulated at that stage. A second reading of the
architecture added four cases (R1 to R4). Every finding is listed with the test or run that covers it now, or
with the entry in ``signoff/pending`` that keeps it open.

.. list-table::
   :header-rows: 1
   :widths: 4 36 9 30 21

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - Lock range taken from beta instead of the peak of the phase response; the ring slips after
       hand-over and a 0.5 % reference step slips.
     - serious
     - Lock range is Pmax/8. Pmax is held between 0.055 and 0.08 UI by the strength bits, with the
       pulse width from a replica stage. The fine search hands over within 0.2 %.
     - loop bench prints ``pmax_ui`` and ``lock_range_pct`` (transistors, every corner); the 0.5 %
       step and the hand-over case are pending
   * - 2
     - Band search at mid trim leaves the target up to a whole band step away; calibration fails at
       ss with a 500 MHz reference.
     - serious
     - Count the neighbouring band and keep the nearer. A calibration failure needs a trim end, not
       an end band. Trim range at least 12 %.
     - ring bench ``trim_range_pct``; model cold start and the cocotb case are pending (``model``,
       ``logic``)
   * - 3
     - Tracking bandwidth of 1.5 MHz with a 0.05 % LSB and G = 96.
     - serious
     - G at most 19, LSB at most 0.03 %, g = 9: at most 0.6 MHz.
     - row ``tracking_bw`` (model, pending)
   * - 4
     - The sample clock left out the divider's clock path, so delta was near 20 ps.
     - serious
     - The sample clock passes through a replica of the injector path and of the divider's whole
       clock path.
     - loop bench prints ``delta_ps`` (transistors); row ``freq_hold`` (model, pending)
   * - 5
     - Sign-off simulation time near 470 CPU-minutes.
     - serious
     - Every bench starts near its end state and has a CPU budget.
     - CPU time per bench is listed in the datasheet
   * - 6
     - Phase spacing: 0.64 ps sigma per pair fails the 8-seed row 21 % of the time.
     - serious
     - 16-fin ring stages and an 8-fin buffer input stage, for 0.44 ps per pair.
     - ring stage and ``phase_buffer`` sizes; row ``phase_spacing`` (pending)
   * - 7
     - Tuning ratio at ff too small for 3.2 GHz once the band capacitors shrink by 0.8.
     - serious
     - Tuning ratio at least 2.5 at ff, largest band step at most 6.5 %, 9-bit trim.
     - ring bench rows ``range_low``, ``range_high``, ``band_overlap`` at every corner
   * - 8
     - A divider off by whole ring cycles goes unseen.
     - serious
     - The sampler also takes the divider's other three bits; any other pattern drops lock and
       re-aligns.
     - logic bench cases ``misalignment_k1`` to ``_k7`` (Icarus and Verilator, model at the typical
       parameters); the circuit reads the model's aligned pattern 1110 at 400 and 500 MHz (divider
       alignment testbench, tt, 3edd509); the seven other patterns were not run on the circuit
   * - 9
     - Lock asserted on a slowly slipping ring.
     - serious
     - Lock needs exactly 512 counts per window, with the monitor enable retimed far from the
       counted edge.
     - loop bench ``locked`` counts exactly 8 ring cycles in each of 4 reference cycles; logic bench
       case ``monitor_locked`` (no flag in 100 locked windows); row ``monitor_false`` (pending)
   * - 10
     - A 0.1 UI correction cap leaves 39.5 % pulses with buffer duty mismatch.
     - moderate
     - Cap at 0.08 UI at every phase.
     - loop bench ``pulse_cap_ui``; row ``refstop_pulse`` (pending)
   * - 11
     - Monitor latency counted in time can never be one window.
     - moderate
     - The figure counts whole windows read.
     - logic bench case ``monitor_latency`` (1 window); row ``monitor_latency`` (model bench, pending)
   * - 12
     - A trim held at its end after drift had no way out.
     - moderate
     - The search leaves 2.3 % of reach either way; a trim at its end is flagged.
     - accumulator ``at_end`` flag (RTL testbench); model temperature ramp pending
   * - R1
     - After a long reference stop with 1.5 % of drift, the ring slips faster than realignment can
       settle, so lock never returns although the trim could reach the frequency.
     - serious
     - The sequencer must return to the band search when lock is not regained within a set number
       of cycles, or when the trim reaches an end with lock lost.
     - logic bench cases ``long_stop_ring_drift`` and ``long_stop_reference_change``: both return to
       the band search and lock again (Icarus and Verilator)
   * - R2
     - The alignment check can pass a divider one ring cycle off when a sampler offset hides the
       revealing edge.
     - serious
     - Sample a copy of all four divider bits retimed half a ring cycle away from the measured edge.
     - the sampler takes ``div_state[3:0]`` from copies retimed half a ring cycle away; the circuit
       reads 1110 when aligned, the model's and the logic's pattern (divider alignment testbench, tt,
       3edd509); logic bench cases ``misalignment_k1`` to ``_k7`` on the model
   * - R3
     - The deterministic jitter row measured at the preset trim cannot see the duty error, the
       sampler offset or the trim dither.
     - serious
     - Measure at the trim where tracking settles, at both codes it toggles between, against one
       grid.
     - ``make dj`` (loop bench restarts at tracking's two codes): at tt on 8d199c1 bb_sample flips
       between codes 267 and 268 and dj reads 4.46 ps, a miss; not in signoff's runs for CPU
       (``review_r3``, row ``dj``)
   * - R4
     - The reference-stop bench returns the reference almost in phase, so the worst injection is
       never tested.
     - serious
     - Return the reference at eight or more phases over one ring period and report the shortest
       pulse of all runs.
     - reference-stop bench (``make refstop``), 45.48 % at tt on a1d74bd (``doc/sweeps.md``); not in
       signoff's runs
       (``review_r4``)

Review of the first loop
------------------------

The first closed loop was read at tt with short block runs (second section of the design review).
The repairs of findings 13 to 24 are in the tree. The ring figures below are from the ring bench in
the ``.ci/run`` of commit 9be08d0 (schematic). Where a repair still misses its figure, the item
stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 36 9 30 21

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 13
     - ``locked`` read 0 at tt because the bench measured cycles 6 to 10 while the phase still moved
       4.8 ps a cycle. The uic start left the bias's device-internal nodes at zero, the bias dipped
       and the ring ran slow for the first cycles.
     - serious
     - The loop bench restarts from a snapshot that a short warm-up writes, with the bias at its own
       operating point, and settles by count: it stops once the injection-instant phase has moved
       less than 1 ps in each of 4 cycles, with a cap of 20 cycles.
     - rows ``lock_tt`` and ``lock`` (loop bench); ``doc/notes/loop-phase-drift.md``
   * - 14
     - The stand-alone phase response used the first pulse after a DC rest (0.50 T); in the loop
       every later pulse is 0.41 T, which leaves a dead zone and a slope of 0.2 to 0.4.
     - serious
     - A replica of ``ring_stage`` instances, taps on stages 7 and 0, the response measured on a
       train of edges, and the in-loop slope printed by the loop bench (``beta_loop``). With the
       28-fin ring the steady pulse is 0.456 / 0.476 / 0.442 T and Pmax 0.038 / 0.031 / 0.035 UI at
       tt / ss / ff (loop bench, ``.ci/run`` of 9be08d0), so the pulse and Pmax still miss; branch
       ``injector-pulse`` meets both on the 20-fin ring but moves the lock point out of the
       sampler's reach.
     - ``injector_pulse_width``, ``injector_pmax``
   * - 15
     - The ring has a stable static state (pk = nk alternating) that 4-fin keepers cannot break.
     - serious
     - Keepers at half the stage inverter (14 of 28 fins); the ring bench starts from the latched
       and from the symmetric state, and both oscillate in order at tt, ss and ff.
     - ring bench ``start_latched``, ``start_symmetric``
   * - 16
     - The trim spans 3.3 to 3.8 % against 12 %, so adjacent bands do not overlap.
     - serious
     - A current-steered trim written by hand (``circuits/bias.sp``). Trim range 12.88 / 13.37 /
       12.95 % and band overlap 8.28 / 7.81 / 9.38 % at tt / ss / ff; the LSB reaches 0.0314 % at ss.
     - row ``band_overlap``, ``bias_lsb``
   * - 17
     - The starving bias is unfiltered (pole near 206 MHz), worth 0.7 to 3.2 ps rms of jitter.
     - serious
     - A 400 kOhm and 100 fF filter on each starving gate with a bypass pin for the searches; the
       model bench measured its pole at 2.80 MHz at tt (d486de3). About 0.2 pF in all.
     - ``bias_filter``, row ``rj``
   * - 18
     - Off band-capacitor plates float and pump, so the frequency creeps 0.10 % after a band change.
     - serious
     - A gated DC tie on every off plate, in the ring and in the injector's replica of its stage;
       creep between 2 and 4 ns after a band change 0.0021 / -0.0028 / -0.0002 % at tt / ss / ff.
     - ring bench ``creep_pct``
   * - 19
     - div_rst is retimed on aux4, so some logic delays misalign the divider by a ring cycle.
     - serious
     - div_rst and cnt_en are retimed on refb's falling edge inside the divider and the monitor.
     - ``dev/div8_sampler/div8_alignment.sp`` at tt: 400 and 500 MHz, div_rst at 0 to 0.95 of a
       reference period, q0 rises 47.95 ps after refb's falling edge at every point
   * - 20
     - The sampler's offset was sized for a tt lock point and measured while the phase moved.
     - serious
     - delta is taken cycle by cycle in lock (``delta_spread_ps``), the sampled bit has a 4-bit
       delay trim of 0.59 ps a step, and the fixed offset was cut to 2 fins for the repaired
       injector's lock point. It reads +14.5 / -8.4 / +1.4 ps at tt / ss / ff (``.ci/run`` of
       9be08d0) and still misses 2 ps at tt and ss.
     - ``sampler_delta``
   * - 21
     - Buffer delay sigma 0.33 ps and unequal tap loads fail the spacing row 7.5 % of the time at tt.
     - serious
     - 20-fin buffer inputs (0.21 ps at tt) and one equal clock buffer on every tap, copied into the
       sampler's replica.
     - ``phase_buffer_sigma`` (ss), row ``phase_spacing``
   * - 22
     - dj was printed out of lock and at the preset trim.
     - serious
     - The loop bench places tracking's point from the sampler's margin, restarts the settled loop
       at the codes on either side with the worse duty sign, and takes dj there. It runs under
       ``make dj``, not in signoff's runs.
     - row ``dj``, ``review_r3``
   * - 23
     - The ring bench's 64 runs cost 21 to 40 CPU-minutes a corner.
     - serious
     - Every bench prints ``cpu_min``. The ring bench runs eight chained transients from a pilot
       snapshot at about 125 steps a period, 19.4 / 18.0 / 23.9 CPU-minutes at tt / ss / ff, still
       over the table's 15.
     - ``ring_bench_cpu``, ``loop_bench_cpu``
   * - 24
     - The measurement tests let seven slips pass.
     - moderate
     - A known-answer case for each slip, with unequal values in both orders.
     - ``tests/test_slips.py``, ``tests/test_ring_figures.py``

Review of the repairs
---------------------

The repairs, the logic and the model were read again after they landed, with a whole ``.ci/run`` in a
fresh clone (commit c96318d) and cases run against what had landed (third section of the design
review). The figures in the last column are from the runs named there.

.. list-table::
   :header-rows: 1
   :widths: 4 36 9 30 21

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 25
     - Nine rows and dj have figures only from make targets at tt, so ss and ff are never judged.
     - serious
     - Every bench that prints a row runs in ``signoff/sumilo.toml`` at every corner.
     - the loop bench prints ``dj`` and ``step_agreement`` in every run, from tracking's two codes and the
       0.5 % step side by side; rows ``rj``, ``cold_start``, ``tracking_bw``, ``freq_hold``,
       ``monitor_latency``, ``monitor_false``, ``phase_spacing`` and ``refstop_pulse`` stay in
       ``signoff/pending``, because the model, spacing and reference-stop benches still cost 71, 221 and 39
       CPU-minutes at tt against 14, 33 and 24 and run from make (``doc/sweeps.md``)
   * - 26
     - The loop bench judged the loop at a delay code and strength chosen per corner, which the logic
       never applies.
     - serious
     - Benches read the strength (3) and the sample delay code from the RTL's reset values through
       ``benches/lib/settings.py``; the delay code resets to mid-code 8. No bench keeps a per-corner
       register table.
     - ``tests/test_settings.py`` (known answer, garbled RTL fails); the loop bench prints ``strength`` and
       ``sample_delay`` at every corner
   * - 27
     - The sampler's offset follows the injector's lock point, not its replica, so delta reads +14.5,
       -8.4 and +1.4 ps over the corners and holds the ring 0.14 to 0.20 % off 8 fref; the model adds
       the delay code with the wrong sign.
     - serious
     - Both edges of the pulse come from one chain of the ring's own stage, eight stages apart, so the
       pulse is half a period at every corner (0.507 / 0.509 / 0.498 T at tt / ss / ff) and the lock
       point sits at the pull-up gate's edge (ring edge 11.2 / 13.2 / 9.7 ps after it). refb and the
       pulse start leave the chain after its first stage, and the sample clock one stage later, which
       makes up the injected node's lag in the ring's own stage delay. The model takes the delay code's
       effect with its measured sign (-0.59 ps a code at tt).
     - loop bench ``delta_ps`` -1.37 / -1.08 / -0.15 ps at tt / ss / ff with the reference 1 ps over half
       high, after the offset was centred on delta without duty error and G taken from the in-loop slope of
       the small settling moves (``.ci/run`` of 1a13a2d); tracking point within 0.05 % at the worse duty sign,
       an estimate from G; at tt at 400 MHz delta -1.90 ps and the tracking point -0.050 % (loop bench at a
       400 MHz reference on 62a39a3); model tests of the delay step's sign
   * - 28
     - The injector did not grow with the 28-fin ring: Pmax 0.031 to 0.038 UI and an in-loop slope of
       0.04 to 0.22 at a lock point on the edge of a flat stretch.
     - serious
     - Followers grown with the ring stage (6 fins, 8 at strength 3), switch 2 fins (3 at strength 3),
       because a 4-fin switch took the retard to 0.090 UI. Pmax 0.0605 / 0.0574 / 0.0596 UI at
       strength 3; the slope at lock, fitted over dense points 0.01 UI apart, is 0.544 / 0.507 / 0.518,
       over the 0.5 of the architecture.
     - loop bench at every corner (``.ci/run`` of 1a13a2d); the slope in the loop, read from its settling
       moves of 0.1 to 2 ps, is 0.504 / 0.448 / 0.425, over 0.5 at tt (``injector_slope``). The pull-in's
       large moves had read 0.368 / 0.364 / 0.303 in the run of 94c7002, far from the lock point.
   * - 29
     - delta and dj were taken while the loop was still pulling in (moves of 0.87 to 0.33 ps pass a
       rule of four moves under 1 ps).
     - serious
     - The loop settles until the movement still to come (last move times r/(1 - r), r the median ratio
       of the last moves) is under 0.1 ps, with a cap of 36 cycles, and measures the 4 cycles after.
     - ``measure.remaining_movement`` and ``settled`` (the 0.87 to 0.33 ps pull-in fails;
       ``tests/test_measure.py``); loop bench ``settle_left_ps``
   * - 30
     - The model's rows describe a loop that was never simulated (strength 3 scaled from 1, delay code
       0, a stand-alone delta, straight-line bands, a fixed sampler share of rj).
     - serious
     - The model bench measures the phase response at strength 3 with no scaling, the delay step from
       the sampler's runs at codes 0, 8 and 15 with its sign, delta from the settled transistor loop, the
       tuning table over bands 4 to 18 at five trims, and the sampler's share of rj from a model run with
       only the sampler's noise.
     - the model bench at tt, ss and ff on a9ac518, every model row met there (``doc/sweeps.md``); the rows
       stay pending while signoff's runs do not print them
   * - 31
     - With injection on a +1 % reference step is not flagged (510 or 511 counts), and nothing showed it.
     - moderate
     - Logic-bench cases for +1 %, -1 % and +1.5 % reference steps in lock with injection on print when
       lock drops and whether the flag rises; the latency row stays on an output 1 % off.
     - logic bench cases ``reference_step_up_1pct``, ``reference_step_down_1pct``,
       ``reference_step_up_1p5pct``
   * - 32
     - After a 1 % step in lock the relock timer falls back to a whole band search while the trim is
       still walking (4.3 us).
     - moderate
     - A ring beyond the lock range slips every few cycles, so no sample reached the accumulator. After a
       realignment the trim now walks at a quarter code a cycle, led by the window counts and then by the
       sample, with the relock timer held, and a window that misses 512 in lock restarts acquisition.
     - the three step cases above relock without a band search (``doc/notes/logic-relock-slip.md``)
   * - 33
     - The trim DAC is not monotonic under mismatch (single-fin binary units, about 4 LSB of sigma at
       the MSB carry).
     - serious
     - Not met after three attempts. Degenerated 32-fin binary units summed into one mirror left a
       -0.42 LSB step at tt under its seed 2. The measured unit mismatch (about 0.49 LSB rms a single-fin
       unit) puts unary segmentation at 40 to 170 fins a unit, which was not drawn. A current-fed
       two-level resistor string (branch dac3) is monotonic at tt over the nominal run and seeds 1 to 5
       (smallest step +0.70 LSB), but a step to mid-segment settles in 21.4 ns against 16 ns and the bias
       grows from 113 to 445 transistors. None is taken into the design.
     - bias bench in signoff's runs (rows ``trim_dnl`` and ``trim_monotonic``): nominal DNL 0.224 / 0.283 /
       0.263 LSB, smallest step -26.21 / -19.24 / -38.40 LSB at tt / ss / ff (bias bench on 9e48da2);
       ``trim_monotonic`` in ``signoff/pending``; ``doc/notes/bias-dac.md``
   * - 34
     - The spacing bench trims each seed to zero error rather than its tracking point and measures
       during its own pull-in.
     - moderate
     - Each seed is trimmed by lock runs to the code next to its bb_sample's turn-over and measured once
       settled, the 8 seeds side by side; at tt on 4e60cb0 four seeds failed (``doc/sweeps.md``).
     - ``spacing_bench``, row ``phase_spacing`` (pending)
   * - 35
     - The reference-stop bench stops for 10 ns, not 50 ns, and its returns still pull in.
     - serious
     - A 50 ns stop (at 4 ps, because 8 to 16 ps stop on 'timestep too small' in our runs, against the
       architecture's 16 ps) and eight returns side by side, each followed past the peak of its
       corrections: 43.68 % at tt on 1a02104; still run from make.
     - ``refstop_bench``, row ``refstop_pulse`` (pending)
   * - 36
     - The measurement tests let 14 of 16 planted slips pass; figure choices sit inline in bench code.
     - serious
     - Every figure choice of the benches is a small tested function (``benches/lib/loop_figures.py``,
       ``refstop_figures.py``, the model bench's ``model_*.py``, and the ring, bias, window and spacing
       benches' own), tested with unequal values in both orders, the worst on the wrap-around pair,
       settling inputs and garbled input; the tests of seconds no longer pass through pytest's absolute
       floor of 1e-12, and two noise tests that then fail are listed misses (``noise_interpolation``).
     - ``tests/test_*_figures.py``, ``tests/test_loop_choices.py``, ``tests/test_refstop.py``,
       ``tests/test_measure.py``, ``tests/test_model_*.py``

Review of the changed plan
--------------------------

The plan as changed by the review above was read once more by arithmetic (fourth section of the
design review).

.. list-table::
   :header-rows: 1
   :widths: 4 36 9 30 21

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 37
     - A copy of the ring's stage in the sample clock path follows only T, and a gated count at
       start-up is too slow to calibrate the offset.
     - serious
     - As finding 27: the pulse held at half a period by the replica chain, so the lock point sits at the
       gate's edge, and the sample clock taken from the same chain.
     - loop bench ``delta_ps`` and ``node_after_gate_ps`` at every corner
   * - 38
     - At Pmax 0.08 UI injection holds a +1 % reference step and every window counts 512.
     - moderate
     - None needed: the output then has no frequency error, and the flag is defined on the output's
       error.
     - logic bench case ``reference_step_up_1pct``
   * - 39
     - freq_hold had no budget: at beta 0.5 and delta 2 ps the hold is 0.097 to 0.103 %.
     - serious
     - The hold is budgeted as abs(delta)/(G T) + LSB (1 + DNL) with delta within 1.5 ps and a DNL of at
       most +0.5 LSB.
     - row ``freq_hold`` (model bench, make only): 0.058 / 0.063 / 0.072 % at tt / ss / ff on a9ac518;
       loop bench tracking point and hold budget 0.090 / 0.078 / 0.093 % (``.ci/run`` of 1a13a2d);
       ``trim_monotonic``
   * - 40
     - The CPU table was below its own costs (about 655 CPU-minutes from its cycle counts).
     - serious
     - A table of cycles times measured cost, coarser steps where a doubled-step run shows the figure
       unmoved, starts near the end state; measured against 90 minutes of CI before anything is added.
     - every bench prints ``cpu_min``; every ngspice run holds one of 8 slot locks, so the whole run
       never has more than 8 processes; the model, spacing and reference-stop benches stay out of
       signoff's runs until they fit the table (``model_bench_cpu`` and the pending rows of the benches)
   * - 41
     - A band chosen on 16-cycle counts can leave the trim only 1.97 % of reach against 2.3 %.
     - moderate
     - A trim range of at least 12.7 %.
     - ring bench ``trim_range_pct`` at every corner

Review of the tracking point
----------------------------

After the tracking point was put on target at the logic's own settings, the whole ``.ci/run`` of 0b88ee6
was repeated in a fresh clone, the settled loop's waveforms were read, and held-out cases were run
against the logic around the model and on the loop bench (section "Review of the tracking point" of the
design review).

.. list-table::
   :header-rows: 1
   :widths: 4 36 9 30 21

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 42
     - After a +1 % reference step the relock walk moves the trim through the unbypassed starving
       filter, so lock returns on a ring that then drifts 0.15 % off.
     - serious
     - The filter stays bypassed while the relock walk runs, and the reversal count is cleared when the
       walk ends.
     - logic bench cases ``reference_step_*_1pct_*`` and ``*_1p5pct_*`` at 400 and 500 MHz and the long stops print ``locked_error_after_relock_pct`` and fail over 0.1 %; the model bench's ``freq_hold_pct`` takes the 1 % steps' relock; ``doc/notes/logic-relock-filter.md``
   * - 43
     - The trim DAC's carries under mismatch jump the ring 0.6 to 1.1 %, inside or past the lock range.
     - serious
     - Three attempts are recorded (degenerated units, unary segmentation sized to the measured mismatch,
       the resistor string of branch dac3); the DAC comes back first once the whole specification
       stands.
     - ``trim_monotonic`` in ``signoff/pending`` with its three attempts; bias bench ``step_min_lsb``
   * - 44
     - The accumulator's fraction started at zero, so its first sample moved the code, and the settle
       rule's steady-drift clause hid the step still arriving through the filter.
     - moderate
     - The fraction starts at one half on reset and on every load; the steady-drift clause is gone, so
       settled means the movement still to come is under 0.1 ps.
     - ``tests/rtl/tracking_accumulator_tb.sv``; loop bench ``settle_cycles`` and its settle trace at every corner (``.ci/run``); ``doc/notes/loop-settle-drift.md``
   * - 45
     - The spacing and reference-stop benches placed their first edge from a lock delay typed from an
       old run, and opened their windows during the pull-in.
     - moderate
     - The lock point comes from the injection run of the same invocation, and every measured window
       opens only after the settle rule.
     - spacing and reference-stop benches (``make spacing``, ``make refstop``): the reference-stop bench at tt on 1174197 read 43.68 %; the spacing bench was stopped after two seeds; ``doc/notes/lockstate-placement.md``
   * - 46
     - The model's step response rested on an unmeasured stretch of the phase response between 0.059 and
       0.184 UI, and took the bench slope where the loop reads another.
     - moderate
     - Points no more than 0.03 UI apart out to at least 0.15 UI either side of the lock point; the loop
       bench prints the bench slope, the loop's slope and their ratio.
     - injection bench points (``injection.wide_offsets``); loop bench ``beta``, ``beta_loop``, ``beta_ratio``, ``beta_operating`` and ``beta_operating_ratio`` at every corner (``.ci/run``)
   * - 47
     - The simulation plan was set in seconds, which moved 2.2 times between two runs.
     - serious
     - Plans by counts; every bench prints ``cpu_cycle_min`` beside ``cpu_min``.
     - every bench prints ``cpu_min`` and ``cpu_cycle_min``; CI wall time
   * - 48
     - One name for two lock ranges: the injection and loop benches printed the smaller peak over 8, the
       logic bench the larger.
     - moderate
     - One definition, the smaller peak over 8 (``lock_range_pct``), and each sign's own range under its
       own name.
     - ``lock_range_pct``, ``lock_range_advance_pct`` and ``lock_range_retard_pct`` in the injection, loop and logic benches
   * - 49
     - A reference step inside the lock range never drops lock, and the ring stays over 0.1 % off for
       thousands of cycles.
     - serious
     - A one-sign run of 512 samples and a window of two sample flops drop lock and return the
       accumulator to the acquisition gear.
     - logic bench steps of 0.12 to 1.5 % at 400 and 500 MHz and the thermal ramp; ``tests/rtl/sumilo_logic_tb.sv``; ``doc/notes/logic-frequency-error-in-lock.md``
   * - 50
     - ``make loop`` exited 2 on a locked loop because ``signoff sim`` failed on rows the loop bench does
       not print yet.
     - moderate
     - The main job's exit status follows the lock figure alone, and a bench that did not run to its
       figures still fails it.
     - ``make loop`` in a fresh clone with an empty HOME (tt, exit 0); ``tests/test_loop_figures.py`` runs the target against a stand-in for a crash, a missing file and an unlocked loop
   * - 51
     - freq_hold was judged at 500 MHz alone, and the hold budget misses at 400 MHz at ss and ff and at the
       fast and hot crossing.
     - serious
     - The model's freq_hold takes its worst over 400 and 500 MHz with delta from its own settled loop at
       each. The design change that holds the offset over band and temperature is separate work.
     - model bench ``freq_hold_400_pct`` and ``freq_hold_500_pct`` (``make model``, not yet in signoff's runs): freq_hold 0.0931 / 0.0965 / 0.0712 % at tt / ss / ff on f1a24c6, set at tt and ss by the settled loop at 400 MHz; ``freq_hold`` in ``signoff/pending``. Our run disagrees with the review's 0.116 and 0.115 % at 400 MHz at ss and ff: the review added a whole LSB at a DNL of 0.5 to a tracking point from G, while the model dithers on its measured tuning table, and its settled loop at 400 MHz at ff read delta -0.67 ps, not +2.78 ps. We keep the model's figure, with 0.0035 % of margin at ss
   * - 52
     - No bench that starts the ring reaches an operating point at the slow and cold crossing.
     - serious
     - Mended with the crossings; open until then.
     - ``crossings_run`` in ``signoff/pending``

Review of the changed plan, second reading
------------------------------------------

The plan as changed by the review above was read once more, by arithmetic and a small stand-alone
bang-bang toy that is not the project's model.

.. list-table::
   :header-rows: 1
   :widths: 4 36 9 30 21

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 53
     - A window of sample flops centred on the tracking point either hides a 0.1 % error or trips on
       dither.
     - serious
     - The window only catches large steps and is sized never to trip; the one-sign run sets the 0.1 %
       boundary.
     - ``doc/notes/sampler-window.md`` (window widths at every corner and code); logic bench ``monitor_locked`` (no lock drop over the locked windows) and the steps inside the window
   * - 54
     - A one-sign run rule with N of 100 to 256 trips on its own relock, and no detector can drop lock at
       the instant of a step.
     - serious
     - N = 512, and the logic bench prints the cycles from the ring leaving 0.1 % until lock falls
       (at most 515) and the worst locked error after the relock.
     - logic bench ``lock_fall_cycles`` on every step case, at most 515
   * - 55
     - Delay-code calibrations by two samples k cycles apart or by two strengths are biased.
     - serious
     - No calibration is built yet; the offset held over band and temperature is separate work.
     - ``sampler_delta`` in ``signoff/pending``
   * - 56
     - The CPU table left out runs and started up to 72 ngspice processes on 8 cores.
     - serious
     - At most 8 ngspice processes at once over the whole signoff run (signoff's ``-j`` times each
       bench's pool).
     - ``make signoff`` runs ``signoff run -j 8`` and every bench of ``signoff/sumilo.toml`` runs one ngspice process at a time
   * - 57
     - A row on delta against the model's compares unlike readings.
     - moderate
     - No such row is added; the tracking point read without G between the two toggling codes comes with
       the loop bench's restarts in signoff's runs.
     - ``dj`` and ``step_agreement`` in ``signoff/pending``
