# Loop bench: the locked phase keeps drifting

## Symptom
At tt the loop counts exactly 8 ring cycles in every reference cycle from the first injection on, but the
injected phase keeps moving by 4 to 9 ps a cycle (76 ps after the pull-in, 41 ps ten cycles later), so the
4-cycle lock test reads 0. The same happens at ff.

## Cause
The run starts with uic, because the TSPC blocks have no DC solution. The bottom plates of the switched-off
band capacitors then start at 0 V and pump up through their switches over tens of ring cycles, which moves
the free-running frequency all through the run. Starting the logic-driven pins at their levels did not
change the drift.

## Fix
Not done yet. The bench must start the ring's inner nodes, the band-capacitor plates among them, from a
settled free-running state (a saved snapshot of every node, as benches/injection.py does), and then re-run.
