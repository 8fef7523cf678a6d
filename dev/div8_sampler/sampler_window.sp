* sampler window taps: delay of the plain and the pass-device copies of sclk and db

.include 7nm_TT.pm
.temp 25
.param vdd=0.7 cwire=0.15f cap_scale=1 res_scale=1
.param code=8
.include ../../circuits/sampler.sp
.include ../../benches/lib/fixtures.sp

Vsupply vdd 0 {vdd}

* REFERENCE AND DIVIDER EDGES THROUGH LOGIC OUTPUT CELLS
* d0 rises with the reference's fall, so both sides switch in the same run.
Vref refsrc 0 PWL(0 {vdd} 0.99n {vdd} 1.01n 0)
Xref refsrc refb vdd 0 logic_out
Vd0 d0src 0 PWL(0 0 1.0n 0 1.02n {vdd})
Xd0 d0src d0 vdd 0 logic_out

* SAMPLER AND LOGIC INPUTS
Vdly0 dly0 0 {vdd*(code-2*floor(code/2))}
Vdly1 dly1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vdly2 dly2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vdly3 dly3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Xsampler refb d0 0 0 0 0 dly0 dly1 dly2 dly3 q0 q1 q2 q3 q4 qe ql vdd 0 sampler
Xread0 q0 vdd 0 logic_in
Xread1 q1 vdd 0 logic_in
Xread2 q2 vdd 0 logic_in
Xread3 q3 vdd 0 logic_in
Xread4 q4 vdd 0 logic_in
Xreade qe vdd 0 logic_in
Xreadl ql vdd 0 logic_in

.options method=trap
.control
tran 0.5p 1.6n 0 0.5p uic
meas tran sclk when v(xsampler.sclk)={vdd/2} rise=1 td=0.9n
meas tran db when v(xsampler.db)={vdd/2} rise=1 td=0.9n
meas tran wce when v(xsampler.wce)={vdd/2} rise=1 td=0.9n
meas tran wcl when v(xsampler.wcl)={vdd/2} rise=1 td=0.9n
meas tran wdl when v(xsampler.wdl)={vdd/2} rise=1 td=0.9n
meas tran wde when v(xsampler.wde)={vdd/2} rise=1 td=0.9n
let clock_copy = (wce - sclk) * 1e12
let clock_delay = (wcl - wce) * 1e12
let data_copy = (wdl - db) * 1e12
let data_delay = (wde - wdl) * 1e12
echo "RESULT plain_copy_of_sclk_ps $&clock_copy"
echo "RESULT pass_delay_of_sclk_ps $&clock_delay"
echo "RESULT plain_copy_of_db_ps $&data_copy"
echo "RESULT pass_delay_of_db_ps $&data_delay"
.endc
.end
