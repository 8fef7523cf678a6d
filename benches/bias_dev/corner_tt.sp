* tt corner
.include 7nm_TT.pm
.param vdd=0.70 cap_scale=1 res_scale=1 cwire=0.15e-15
.temp 25
