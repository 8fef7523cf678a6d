# sampler: setup through the clocked pull-up

## Symptom
A first version put an inverter in front of the d0 flip-flop, and its decision point lay 16 ps before the sample clock, four times the delay of that inverter.

## Cause
With d falling at the flop, x has to rise through the series data and clock pull-ups of stage one, and that path closes when the clock rises. A rising d instead pulls x down through an unclocked device that keeps working after the edge, so the flop decides about 5 ps after its clock.

## Fix
The d0 flop sees a rising d0 through two inverters, never one. Their loads are the offset trim of the sampler.
