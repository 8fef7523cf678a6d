# Model bench: the phase response lost its points near lock

## Symptom
The typical parameter file written from the model bench's tt run on 849be48 holds eight points of P(e), 0.125 UI apart, and none within 0.05 UI of the lock point. Its source line says that the response holds two points at 0.04 UI either side of the stable point.

## Cause
The model bench reads the injection bench's report line by line. It took the sweep lines and the two `beta_low` and `beta_high` lines that the injection bench printed before its slope was taken from dense points. The injection bench now prints eleven `dense` lines, 0.01 UI apart within 0.05 UI of the stable point, and no `beta_` lines, so the reader kept the eight sweep points only and did not fail. The loop bench, which runs the same injection bench, logged the eleven dense lines at tt in the `.ci/run` of 9e027d5 (the circuits and the injection bench of 849be48, schematic), from phase +0.2578 to +0.3578 UI, and the file holds none of them.

The model's loop therefore saw the response near lock as a straight line between the sweep points on either side, about 0.50 in slope at tt, and not the measured shape, whose fitted slope is 0.543. beta itself came from the injection bench's figures and was right.

## Fix
The reader takes the sweep and the dense lines and fails when either is short (fewer than 8 sweep or 3 dense points), and the source line counts the points that it took. The test report has the injection bench's present format. The model's figures of 849be48 in this tree were made with the eight-point response, and each document that gives them says so until the model bench has run again.
