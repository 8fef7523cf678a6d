# Monitor counter: count at power-up before the first reference edge

**Symptom.** The loop bench at tt read a monitor count of 40 for a window of four reference cycles, where 32 is expected.

**Run.** Loop bench, tt, commit d47f656 plus the changes in this clone, with the enable retimed on `refb`. In the written waveforms the count starts rising at 0.36 ns, just after the bench releases `cnt_clr` at 0.32 ns, and reaches 8 by the first falling reference edge near 1.75 ns. It then holds until the window and adds exactly 32 in it.

**Cause.** The retiming flip-flop is a TSPC flop with keepers. From the bench's start (all nodes at zero in its warm-up run, and no reference edge) its output comes up high, so the counter saw an open window until the first falling edge of `refb` took `cnt_en` low.

**Fix.** The enable is inverted before the retiming flop, which now holds the inverted enable. A flop that comes up high then keeps the window closed until the first reference edge. The fix was made after the loop run and was not rerun in the loop. The monitor testbench with the fix reads 32, 32, 0 and 16 as expected (note on the monitor counter results), but its supply ramp does not force the power-up state, so it does not show the fix itself.
