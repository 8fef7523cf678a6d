# Sampler: the clock lagged the lock point of the half-period pulse

## Symptom
With the pulse of eight replica stages and the sample clock on refb (commit 90dbd22), the loop bench at tt read `locked = 0`.
The loop settled in 11 cycles (0.07 ps still to come), but every sample read slow although the preset ran 0.196 % fast, and delta was +13.7 ps in each of the four measured cycles (sampler margin -4.96 ps).

## Cause
The half-period pulse puts the ring's edge just after the pull-up gate's edge, 11.2 / 13.2 / 9.7 ps after it at tt / ss / ff (injection bench, in lock).
With the old pulse of 0.44 to 0.48 T the loop locked on the edge of the dead zone, where the edge led the gate by 6 to 8 ps (loop bench at ss and ff on bced99a, `node_after_gate_ps` -5.9 and -8.1), and the sampler's fixed offset had been cut for that.
The sampler's replica starts from refb and copies the gate path, so it follows the gate and not the ring's lag behind it, which is the 13.7 ps that the loop read.
The same bench on commit acecaf6, which changes only the sample clock's source, read delta +0.37 ps at tt (spread 0.05 ps over the four cycles) and `locked = 1`.

## Fix
The sample clock leaves the pulse replica one stage after the pulse start (acecaf6), through the same 20-fin and 8-fin inverters as refb.
One stage of the ring's own delay takes the place of the lag, at the ring's own band and bias, with no register setting.
In the `.ci/run` of 94c7002 delta read +0.16 / -0.77 / +2.38 ps at tt / ss / ff at 500 MHz, and the loop bench at tt at 400 MHz on 7767e48 read -0.94 ps (band 14). ff is 0.9 ps over the 1.5 ps of the hold budget.
