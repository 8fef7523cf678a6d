# Model bench: the divider and the delay trim after the retimed reset

## Symptoms
On the divider and sampler that take their reset on refb's falling edge, two of the bench's decks stopped (hand runs of the bench's stages at tt on the signoff header and netlist of that corner, commit d486de3 plus the changes in this clone, schematic):

- `delays`: "the divider did not run in the delay run".
- `delay_trim`, the sampler alone at codes 0, 8 and 15 of its delay trim: "singular matrix".

## Causes
- The delay deck drives the reference through one rising and one falling edge. The reset is now retimed on refb's falling edge, so the pulse on div_rst at the start no longer reaches the divider, which runs from its start state. Its first q0 edge came at 0.798 ns, just before the 0.8 ns from which the bench took divider edges, and the next one falls after the end of the run (`delays.txt`, tt).
- The sampler's flip-flops have dynamic nodes with no DC operating point, so the operating point of the sampler alone fails in gmin stepping.

## Fixes
- Every logic input of the delay deck is held low, and divider edges are taken from two ring periods after the start.
- The trim deck starts from uic and places the falling edge 0.5 ns in, as the loop bench's balance deck does. At tt the clock delay from refb is 91.1, 95.6 and 100.0 ps at codes 0, 8 and 15, which is 0.59 ps a step.
