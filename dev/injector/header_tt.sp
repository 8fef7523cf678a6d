* tt corner header for development runs of the injection bench
.include 7nm_TT.pm
.temp 25
.param vdd=0.70 cwire=0.15e-15 cap_scale=1 res_scale=1
