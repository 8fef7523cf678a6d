* ss corner
.include 7nm_SS.pm
.param vdd=0.665 cap_scale=1.2 res_scale=1.2 cwire=0.15e-15
.temp 105
