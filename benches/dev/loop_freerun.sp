* free-running ring of the behavioural loop at two trim codes
.include 7nm_TT.pm
.param vdd=0.7 cwire=0.15e-15 cap_scale=1 res_scale=1
.param inj_level=0 ref_start=0.2n div_release=1n count_start=30n count_stop=31n code=256
.temp 25
.options method=trap
.include behavioural.sp
.include loop_core.sp

* TRIM
* both codes come from DC levels, since the bias reads its bits without loading them
Vtrim0 trim0 0 {vdd*(code-2*floor(code/2))}
Vtrim1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vtrim2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vtrim3 trim3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vtrim4 trim4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vtrim5 trim5 0 {vdd*(floor(code/32)-2*floor(code/64))}
Vtrim6 trim6 0 {vdd*(floor(code/64)-2*floor(code/128))}
Vtrim7 trim7 0 {vdd*(floor(code/128)-2*floor(code/256))}
Vtrim8 trim8 0 {vdd*(floor(code/256)-2*floor(code/512))}

.ic v(xring.x)=1 v(xring.y)=0

.control
save v(ph0)
tran 1p 14n 0 1p
meas tran first when v(ph0)=0.35 rise=8
meas tran last when v(ph0)=0.35 rise=48
let f_low = 40/(last-first)
echo "FREERUN code=256 f=$&f_low"
alterparam code=320
reset
tran 1p 14n 0 1p
meas tran first when v(ph0)=0.35 rise=8
meas tran last when v(ph0)=0.35 rise=48
let f_high = 40/(last-first)
echo "FREERUN code=320 f=$&f_high"
.endc
.end
