# Logic bench: a register case that asked the model for an unmeasured strength

## Symptom
Once the model took its phase response only at the strength that the logic applies (model commit b12039d), the logic bench's `registers` case failed under both simulators with "no phase response was measured at injection strength 2" (`make logic` on the merge of the model, a00a43a).

## Cause
The case wrote 0x21 to the control register while the loop ran locked, so the model injected at strength 2 for some cycles. The earlier model scaled the response of strength 1 to every other strength by fin ratios, so the case had passed on a response that nobody had measured.

## Fix
The case writes the strength field (0x20) only after enable is cleared, where the injection is off, and checks the output there. Its earlier write now sets the bypass override instead and checks the bypass output (commit fcd0457). The register block is unchanged.
