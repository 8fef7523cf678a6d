# div8: no DC operating point

## Symptom
A transient of the divider with the default operating point stopped before the first step: gmin and source stepping both failed and ngspice reported "timestep too small". Whether it failed depended on small changes of device size.

## Cause
The TSPC stages leave nodes with no DC path while the clock is low, for example the node between the two series devices of stage two when x is low, and the held output node m. The solver has nothing to fix their voltage.

## Fix
The divider and sampler testbenches start with `uic` from all nodes at zero, which is also the power-up case that the Johnson correction must handle. A deck that needs a settled start sets `.ic` on the ring and lets the divider correct itself within five clk edges.
