* ring with sixteen phase buffers, outputs and taps loaded

.include 7nm_TT.pm
.temp 25
.param vdd=0.7 cwire=0.15f cap_scale=1 res_scale=1
.param band=2 trim=0.5
.include ../../circuits/ring.sp
.include ../../circuits/phase_buffer.sp
.include ../../circuits/div8.sp

Vsupply vdd 0 {vdd}
Vbuffers vbuf 0 {vdd}
Vtrim_n vtn 0 {trim*vdd}
Vtrim_p vtp 0 {(1-trim)*vdd}
Vband0 band0 0 {vdd*(band-2*floor(band/2))}
Vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vband2 band2 0 {vdd*(floor(band/4)-2*floor(band/8))}
Vband3 band3 0 {vdd*(floor(band/8)-2*floor(band/16))}
Vband4 band4 0 {vdd*floor(band/16)}

Xring p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 band0 band1 band2 band3 band4 vtn vtp vdd 0 ring

* PHASE BUFFERS
.subckt loaded_buffer in out vdd vss
Xbuffer in out aux vdd vss phase_buffer
Cout out vss {3f*cap_scale+cwire}
Xtap aux sink vdd vss div8_clock_buffer
Caux aux vss {cwire}
Csink sink vss {cwire}
.ends
Xph0 n0 ph0 vbuf 0 loaded_buffer
Xph1 p1 ph1 vbuf 0 loaded_buffer
Xph2 n2 ph2 vbuf 0 loaded_buffer
Xph3 p3 ph3 vbuf 0 loaded_buffer
Xph4 n4 ph4 vbuf 0 loaded_buffer
Xph5 p5 ph5 vbuf 0 loaded_buffer
Xph6 n6 ph6 vbuf 0 loaded_buffer
Xph7 p7 ph7 vbuf 0 loaded_buffer
Xph8 p0 ph8 vbuf 0 loaded_buffer
Xph9 n1 ph9 vbuf 0 loaded_buffer
Xph10 p2 ph10 vbuf 0 loaded_buffer
Xph11 n3 ph11 vbuf 0 loaded_buffer
Xph12 p4 ph12 vbuf 0 loaded_buffer
Xph13 n5 ph13 vbuf 0 loaded_buffer
Xph14 p6 ph14 vbuf 0 loaded_buffer
Xph15 n7 ph15 vbuf 0 loaded_buffer

* START-UP
.ic v(p0)=0 v(n0)={vdd} v(p1)={vdd} v(n1)=0

.control
set noaskquit
tran 1p 3n
let half = mean(v(vdd))/2
let low = 0.4*half
let high = 1.6*half
meas tran node_rise1 when v(n0)=$&half rise=6
meas tran node_fall1 when v(n0)=$&half fall=7
meas tran node_rise2 when v(n0)=$&half rise=8
meas tran out_rise1 when v(ph0)=$&half rise=6
meas tran out_fall1 when v(ph0)=$&half fall=7
meas tran out_rise2 when v(ph0)=$&half rise=8
meas tran node_rise_time trig v(n0) val=$&low rise=6 targ v(n0) val=$&high rise=6
meas tran node_fall_time trig v(n0) val=$&high fall=7 targ v(n0) val=$&low fall=7
meas tran supply avg i(Vbuffers) from=node_rise1 to=node_rise2
let period = (node_rise2 - node_rise1)/2
let frequency = 1e-9/period
let delay_rise = (out_rise1 - node_rise1)*1e12
let delay_fall = (out_fall1 - node_fall1)*1e12
let duty_in = (node_fall1 - node_rise1)/period*100
let duty_out = (out_fall1 - out_rise1)/period*100
let duty_error = duty_out - duty_in
let edge_rise = node_rise_time*1e12
let edge_fall = node_fall_time*1e12
let power16 = -supply*2*half*1e3
echo RESULT frequency_ghz $&frequency
echo RESULT node_edge_20_80_rise_ps $&edge_rise fall_ps $&edge_fall
echo RESULT delay_rise_ps $&delay_rise delay_fall_ps $&delay_fall
echo RESULT duty_in_pct $&duty_in duty_out_pct $&duty_out duty_error_pct $&duty_error
echo RESULT sixteen_buffers_mw $&power16
.endc
.end
