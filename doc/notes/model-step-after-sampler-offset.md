# Model: the reference step slips after the sampler offset

## Symptom
With the tt parameters (`tests/cases/model_params_tt.json`), the model's +0.5 % reference step from the tracked lock did not settle. The injection-instant phase reached -0.29 UI after 10 reference cycles, was still moving, and the ring slipped a cycle within 80 cycles. The 0.5 % step is inside the 0.64 % lock range that Pmax gives, so it should hold.

## Cause
The tracking loop holds the sampled error at delta, so the ring settles delta / G slow when delta is negative. With delta = -17.2 ps and G = 22.7 that is 0.30 % slow, and the step then asks for 0.80 % of correction on the advance side, past 0.051 UI over 8. The runs that isolate it are `model.rows.step_response` on the same parameter set with only delta changed, tt, noiseless, 80 cycles after the step (model, estimated parameters):

| delta (ps) | Ring before the step | Phase 10 / 40 / 80 cycles after (UI) | Slipped |
|---|---|---|---|
| -17.2 | 0.28 % slow | -0.286 / -0.343 / -0.174 | yes |
| -8.2 (sample_delay 15) | 0.14 % slow | -0.208 / -0.281 / -0.294 | no |
| -5.0 | 0.09 % slow | -0.183 / -0.227 / -0.229 | no |
| 0 | on frequency | -0.146 / -0.166 / -0.165 | no |

The same offset sets the frequency hold at 0.30 % against the specification's 0.1 %.

## Fix
None in the model, because delta belongs to the sampler. For the step to hold, the ring may sit at most 0.14 % slow, so delta must stay above about -7.8 ps at this G, and the frequency hold of 0.1 % asks for delta within about 5.7 ps of zero. The full sample_delay trim (about 9 ps) brings delta to -8.2 ps, just short of both. The -17.2 ps rests on the loop bench's own beta, while the model takes 0.3, so both figures must be taken again once the sampler's replica and the phase response measured in the loop are in.
