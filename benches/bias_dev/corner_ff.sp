* ff corner
.include 7nm_FF.pm
.param vdd=0.735 cap_scale=0.8 res_scale=0.8 cwire=0.15e-15
.temp -40
