* sampler delay trim: refb to sample clock over the sixteen codes

.include 7nm_TT.pm
.temp 25
.param vdd=0.7 cwire=0.15f cap_scale=1 res_scale=1
.param code=0
.include ../../circuits/injector.sp
.include ../../circuits/div8.sp
.include ../../circuits/sampler.sp
.include ../../benches/lib/fixtures.sp

Vsupply vdd 0 {vdd}

* REFERENCE THROUGH THE INJECTOR'S TWO BUFFER STAGES
Vref ref_source 0 pulse(0 {vdd} 0.2n 20p 20p 0.48n 1n)
Rref ref_source ref {50*res_scale}
Xbin ref refn vdd 0 injector_inv nfin=12
Xbout refn refb vdd 0 injector_inv nfin=8
Xbrest refn rest vdd 0 injector_inv nfin=28
Xlogic_clock refb vdd 0 logic_in
Xretime_loads refb vdd 0 logic_in
Xretime_loadm refb vdd 0 logic_in
Cwrefn refn 0 {cwire}
Cwrest rest 0 {cwire}
Cwrefb refb 0 {cwire}

* SAMPLER WITH STATIC DATA
Vdly0 dly0 0 {vdd*(code-2*floor(code/2))}
Vdly1 dly1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vdly2 dly2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vdly3 dly3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vdata data 0 0
Xsampler refb data data data data data dly0 dly1 dly2 dly3 bb state0 state1 state2 state3 vdd 0 sampler
Xread_bb bb vdd 0 logic_in

.options method=trap
.control
set noaskquit
foreach code 0 1 2 3 4 7 8 15
  alterparam code = $code
  reset
  tran 0.5p 1.4n uic
  meas tran tfall when v(refb)=0.35 fall=1 td=0.5n
  meas tran tclock when v(xsampler.sclk)=0.35 rise=1 td=0.5n
  let delay = (tclock - tfall) * 1e12
  echo "RESULT code $code refb_to_sclk_ps $&delay"
end
.endc
.end
