# Monitor counter hold while gated

The counter must keep its count from the end of a window until the logic reads it, with every clock of the counter stopped. Bit 0 is a TSPC toggle on the gated clock, and bits 1 to 10 are static master-slave toggles, each clocked by the bit below.

**Symptom.** A plain TSPC toggle that rests with its clock high loses a stored 0 at ss (105 C) between 30 ns and 100 ns. It holds for the whole 500 ns of the testbench dev/monitor/tspc_hold.sp at tt and at ff (-40 C), which is why the fast corner alone would not show the fault.

**Cause.** With the clock high, the TSPC's second-stage node floats low and the first-stage node floats between two off devices. In a ripple counter every bit above bit 0 is clocked by the bit below, so it rests with its clock at either level. The off current of a one-fin low-threshold NMOS at 0.7 V is about 1.9 nA at ss and 105 C, 0.19 nA at tt and 0.03 nA at ff and -40 C. These models leak most at the hot slow corner, and a 0.3 fF node then moves by about 0.2 V in 30 ns.

**Fix.**
- Bits 1 to 10 are static master-slave flip-flops with a local clock pair. They run at 2 GHz and below, so TSPC speed is not needed there.
- Bit 0 stays TSPC for the 4 GHz clock. The gated clock rests low, so only its output node floats, and a one-fin 30 nm keeper holds it.
- The synchroniser samples the inverted enable, so while gated its flip-flops hold a high input and their precharged nodes do not switch.
