# Sampler window flops

Two more TSPC flops sit beside flop 0 and give the logic a window around the bb_sample decision. The
early flop (qe, bb_early) sees d0 as it was w_early before the decision, and the late flop (ql, bb_late)
sees d0 as it is w_late after it. In lock bb_early is 0 and bb_late is 1, and the window trips on
bb_early = 1 or bb_late = 0. Both flops are the sampler's own flop with keepers, so their outputs hold
for a whole reference cycle, and each drives one 2-fin logic input.

| Port | Direction | Function |
|---|---|---|
| qe | out | bb_early, high when d0's edge came more than w_early ahead of the decision |
| ql | out | bb_late, low when d0's edge came more than w_late after the decision |

## Design

We take both flops from flop 0's own nodes after the delay trim, so the window follows the delay code.
sclk and db each drive one 2-fin inverter, and flop 0's clock and data paths therefore gain the same
load. Each of those inverters feeds two branches:

- a plain inverter, which gives a copy of sclk (the early flop's clock) and a copy of db (the late
  flop's data);
- a 10-fin PMOS pass device with its gate at vss and then a restoring inverter, which gives a delayed
  copy of db (the early flop's data) and a delayed copy of sclk (the late flop's clock).

The timed edge crosses both pass devices falling, where the PMOS runs with little overdrive near the
end of the swing. A pair of inverters slows by 1.33 at ss and speeds up by 0.78 at ff (the plain copy
paths below), which alone would spread a 7.5 ps window from about 6 to 10 ps. The pass delay instead
reads slightly less at ss than at tt and ff in these models. The dummy loads behind the restoring
inverters add a little ordinary gate delay back, and the two together hold the window within 7.0 to
8.9 ps over the corners. The late side has a 4-fin restoring inverter, which narrowed w_late by 3 ps
against 2 fins. The late flop still decides about 2.6 ps later against its clock than the pass delay
alone gives (5.8 ps of delay, w_late 8.45 ps at tt), and the early flop 0.4 ps earlier. We did not
isolate why, and the trim dummies are set on the measured windows.

The clock and data sides are built alike, so the window sits around flop 0's decision. Its two
halves are not equal, and each is measured against flop 0 rather than assumed.

## Measurement

`benches/window.py` finds the balance of q0, qe and ql, d0's edge against the reference's falling edge
(both through logic output cells, every output read by a logic input) at which the flop's decision
turns over. Each balance takes 14 transient runs, halving 500 ps to 0.03 ps, and a trial whose output
has not resolved to a full level fails the measurement. w_early is q0's balance less qe's, w_late is
ql's less q0's, and a window with either side at or below zero fails. These are the model's
`timing.window_early_s` and `timing.window_late_s`. One code costs about 3.3 CPU-minutes and three
codes about 9 to 10 at one corner.

## Figures

Schematic, `benches/window.py` on commit e8de6aa, run outside signoff with the development headers of
`dev/injector` (tt 25 C 0.70 V, ss 105 C 0.665 V, ff -40 C 0.735 V) and a netlist that includes
`circuits/sampler.sp`.

| Corner | Code | q0 balance (ps) | w_early (ps) | w_late (ps) |
|---|---|---|---|---|
| tt | 8 | 50.94 | 7.97 | 8.45 |
| tt | 0 | 46.00 | 7.94 | 8.42 |
| tt | 15 | 55.43 | 7.90 | 8.33 |
| ss | 8 | 70.84 | 7.02 | 7.26 |
| ss | 0 | 65.47 | 7.05 | 7.29 |
| ss | 15 | 75.54 | 6.99 | 7.26 |
| ff | 8 | 37.24 | 8.03 | 8.91 |
| ff | 0 | 32.75 | 7.90 | 8.73 |
| ff | 15 | 41.94 | 7.90 | 8.61 |

The window follows the code within 0.3 ps. w_late at ff with code 8 is 0.09 ps under the 9 ps of the
interface. One fin less on each side of the late trim dummy would move the late side by about -0.4 ps
at every corner and centre it (an estimate from the trim steps below, not run).

flop 0's balance before the change, the same measurement on the sampler of 0b88ee6 (its outputs qe and
ql stood in by resistors), against the figures above:

| Corner | Code | before (ps) | after (ps) | move (ps) |
|---|---|---|---|---|
| tt | 8 | 50.91 | 50.94 | +0.03 |
| tt | 0 | 46.03 | 46.00 | -0.03 |
| tt | 15 | 55.40 | 55.43 | +0.03 |
| ss | 8 | 70.72 | 70.84 | +0.12 |
| ss | 0 | 65.47 | 65.47 | 0.00 |
| ss | 15 | 75.42 | 75.54 | +0.12 |
| ff | 8 | 37.12 | 37.24 | +0.12 |
| ff | 0 | 32.69 | 32.75 | +0.06 |
| ff | 15 | 41.70 | 41.94 | +0.24 |

At the reset code 8 flop 0's decision moves by at most 0.12 ps. At ff with code 15 it moves by 0.24 ps,
over the 0.2 ps allowed. The move grows with the code at ff (+0.06, +0.12, +0.24 ps at codes 0, 8, 15),
because the added tap loads sclk behind the trim stage, whose edge slows with the code, while db's
compensating dummy sits behind a copy of the trim stage held at code 8. A fixed dummy on db cannot take
out a code-dependent move, and one more fin there would move tt at code 0 to about -0.2 ps. It is open.

The two copy paths and the two pass delays by themselves are printed by
`dev/div8_sampler/sampler_window.sp` (schematic, code 8, through `dev/run_dev.sh`, on e8de6aa
with the same circuits):

| Path (ps) | tt | ss | ff |
|---|---|---|---|
| sclk to its plain copy (early clock) | 22.30 | 29.58 | 17.35 |
| pass delay of sclk (late clock less early clock) | 5.81 | 4.95 | 5.93 |
| db to its plain copy (late data) | 21.63 | 28.85 | 16.64 |
| pass delay of db (early data less late data) | 8.39 | 7.84 | 8.31 |

## Failures on the way

- A 1-fin pass device gave windows of 27 and 32 ps at tt (window.py on a development copy), and the
  delay deck gave 25 ps for its path alone. A fin sweep of the delay deck on development copies (2, 3,
  4 and 6 fins) shortened the pass path from 14 to 7.6 ps at tt and kept its spread over the corners
  within 1.5 ps at every size, so the pass device is 10 fins wide.
- With a 2-fin restoring inverter on the clock side and 6-fin pass devices, w_late read 11.8 ps and
  w_early 9.8 ps at tt, although the delay deck gave the two pass paths within 0.7 ps of each other.
  The 4-fin inverter brought w_late to 8.7 ps at the same pass size (tt, development copy). The late
  flop's extra delay against its clock was not isolated further.
- With 8-fin pass devices and no trim dummies, w_late read 6.97 / 5.74 / 7.31 ps at tt / ss / ff
  (early 7.66 / 6.65 / 7.50), so ss fell under 6.5 ps because the pass delay shrinks at ss. Adding gate
  delay behind the pass devices (the trim dummies) and widening them to 10 fins lifted ss to 7.0 to
  7.3 ps.
- The two taps alone moved flop 0's balance by +0.21 / +0.32 / +0.20 ps at tt / ss / ff at code 8,
  because sclk slows a little more than db under the same added load. One more fin on db's existing
  nmos dummy (6 to 7) brought the moves to +0.03 / +0.12 / +0.12 ps.
