# bias: start-up sense held the kick on

## Symptom
With the reference running, the start-up inverter's output sat at 0.22 V. The kick device stayed half on, added current to the mirror gate and dragged en down by 15 mV.

## Cause
A four-fin reference diode ran at 0.24 V, too close to the threshold of a sense inverter whose two stacked PMOS were as strong as its NMOS.

## Fix
The reference diode is one fin (pa near 0.28 V), and the sense inverter has three stacked 30 nm PMOS against eight NMOS fins. The output now rests at 7 to 12 mV at every corner.
