# sampler and div8: charge sharing in stage two

## Symptom
With d0 high well before the sample clock, the flip-flop still captured a 0. On the clock edge y fell from 0.70 V to 0.38 V within 10 ps instead of staying high, and m then stalled near mid-rail.

## Cause
Stage two had its clocked device on top, next to y. While the clock was low the node under it sat at 0 V, so the rising clock shared y's charge with it even when x was low. A weak keeper that held that node low (gated by the previous m) then discharged y outright.

## Fix
The clocked device now sits at the rail and the x device next to y, so a low x isolates y from the stack. The low-side keeper on y was removed. A high-side keeper alone holds y for the long clock-high phase, and a 1-fin keeper inverter on m holds the output. The divider core got the same order, which also made clk to q0 faster by 1 ps.
