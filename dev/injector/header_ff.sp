* ff corner header for development runs of the injection bench
.include 7nm_FF.pm
.temp -40
.param vdd=0.735 cwire=0.15e-15 cap_scale=0.8 res_scale=0.8
