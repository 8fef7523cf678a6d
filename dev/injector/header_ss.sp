* ss corner header for development runs of the injection bench
.include 7nm_SS.pm
.temp 105
.param vdd=0.665 cwire=0.15e-15 cap_scale=1.2 res_scale=1.2
