* phase_buffer delay, duty, power and delay spread at 4 GHz

.include 7nm_TT.pm
.temp 25
.param vdd=0.7 cwire=0.15f cap_scale=1 res_scale=1
.param period=250p node_load=12f
.include ../../circuits/phase_buffer.sp

Vsupply vdd 0 {vdd}
Vbuffer vbuf 0 {vdd}

* RING-LIKE EDGE
* node_load stands for the ring's own load; 12 fF gives the edge of a ring node at 4 GHz at tt (16 ps rise, 12 ps fall, 20 to 80 %)
Vsource source 0 pulse(0 {vdd} 50p 20p 20p {period/2-20p} {period})
Rsource source drive1 {50*res_scale}
Nedge1_n drive2 drive1 0 0 nmos_lvt nfin=16 l=30n asej={16*27n*44n} adej={16*27n*44n} psej={2*(16*27n+44n)} pdej={2*(16*27n+44n)}
Nedge1_p drive2 drive1 vdd vdd pmos_lvt nfin=16 l=30n asej={16*27n*44n} adej={16*27n*44n} psej={2*(16*27n+44n)} pdej={2*(16*27n+44n)}
Nedge2_n node drive2 0 0 nmos_lvt nfin=16 l=30n asej={16*27n*44n} adej={16*27n*44n} psej={2*(16*27n+44n)} pdej={2*(16*27n+44n)}
Nedge2_p node drive2 vdd vdd pmos_lvt nfin=16 l=30n asej={16*27n*44n} adej={16*27n*44n} psej={2*(16*27n+44n)} pdej={2*(16*27n+44n)}
Cdrive2 drive2 0 {cwire}
Cnode node 0 {node_load*cap_scale}

* BUFFER UNDER TEST
Xbuffer node out aux vbuf 0 phase_buffer

* LOADS
* lane samplers and wire on out
Cout out 0 {3f*cap_scale+cwire}
* tap clock buffer input on aux (6 + 6 fins)
Ntap_load_n tap_sink aux 0 0 nmos_lvt nfin=6 l=21n asej={6*27n*44n} adej={6*27n*44n} psej={2*(6*27n+44n)} pdej={2*(6*27n+44n)}
Ntap_load_p tap_sink aux vdd vdd pmos_lvt nfin=6 l=21n asej={6*27n*44n} adej={6*27n*44n} psej={2*(6*27n+44n)} pdej={2*(6*27n+44n)}
Caux aux 0 {cwire}
Ctap_sink tap_sink 0 {cwire}

.control
set noaskquit

* NOMINAL
tran 0.25p 2.3n
let half = mean(v(vdd))/2
let low = 0.4*half
let high = 1.6*half
meas tran in_rise1 when v(node)=$&half rise=5
meas tran in_fall1 when v(node)=$&half fall=5
meas tran in_rise2 when v(node)=$&half rise=6
meas tran out_rise1 when v(out)=$&half rise=5
meas tran out_fall1 when v(out)=$&half fall=5
meas tran out_rise2 when v(out)=$&half rise=6
meas tran aux_rise1 when v(aux)=$&half rise=5
meas tran aux_fall1 when v(aux)=$&half fall=5
meas tran in_rise_time trig v(node) val=$&low rise=5 targ v(node) val=$&high rise=5
meas tran in_fall_time trig v(node) val=$&high fall=5 targ v(node) val=$&low fall=5
meas tran out_rise_time trig v(out) val=$&low rise=5 targ v(out) val=$&high rise=5
meas tran supply avg i(Vbuffer) from=in_rise1 to=in_rise2
let delay_rise = (out_rise1 - in_rise1)*1e12
let delay_fall = (out_fall1 - in_fall1)*1e12
let aux_rise = (aux_rise1 - in_rise1)*1e12
let aux_fall = (aux_fall1 - in_fall1)*1e12
let duty_in = (in_fall1 - in_rise1)/(in_rise2 - in_rise1)*100
let duty_out = (out_fall1 - out_rise1)/(out_rise2 - out_rise1)*100
let duty_error = duty_out - duty_in
let frequency = 1e-9/(in_rise2 - in_rise1)
let power = -supply*2*half*1e6
let power16 = power*16e-3
let edge_in_rise = in_rise_time*1e12
let edge_in_fall = in_fall_time*1e12
let edge_out_rise = out_rise_time*1e12
echo RESULT frequency_ghz $&frequency
echo RESULT in_edge_20_80_rise_ps $&edge_in_rise in_fall_ps $&edge_in_fall out_rise_ps $&edge_out_rise
echo RESULT delay_rise_ps $&delay_rise delay_fall_ps $&delay_fall
echo RESULT aux_delay_rise_ps $&aux_rise aux_delay_fall_ps $&aux_fall
echo RESULT duty_in_pct $&duty_in duty_out_pct $&duty_out duty_error_pct $&duty_error
echo RESULT power_uw $&power sixteen_buffers_mw $&power16
set half = $&half
set nominal_rise = $&delay_rise
set nominal_fall = $&delay_fall
set sum_rise = 0
set sum_fall = 0

* DELAY SPREAD
* One device at a time is offset by its own threshold sigma (15 mV at 2 fins, over the root of fins/2), and the shifts add as a root sum of squares.
foreach device ninput_n ninput_p ndrive_n ndrive_p ntap_n ntap_p
  let fins = @n.xbuffer.{$device}[nfin]
  let sigma = 0.015/sqrt(fins/2)
  set sigma = $&sigma
  alter n.xbuffer.$device delvtrand = $sigma
  tran 0.25p 2.3n
  meas tran in_rise1 when v(node)=$half rise=5
  meas tran in_fall1 when v(node)=$half fall=5
  meas tran out_rise1 when v(out)=$half rise=5
  meas tran out_fall1 when v(out)=$half fall=5
  let shift_rise = (out_rise1 - in_rise1)*1e12 - $nominal_rise
  let shift_fall = (out_fall1 - in_fall1)*1e12 - $nominal_fall
  echo RESULT shift $device rise_ps $&shift_rise fall_ps $&shift_fall
  let sum_rise = $sum_rise + shift_rise^2
  let sum_fall = $sum_fall + shift_fall^2
  set sum_rise = $&sum_rise
  set sum_fall = $&sum_fall
  alter n.xbuffer.$device delvtrand = 0
end
let sigma_rise = sqrt($sum_rise)
let sigma_fall = sqrt($sum_fall)
echo RESULT sigma_delay_rise_ps $&sigma_rise sigma_delay_fall_ps $&sigma_fall
.endc
.end
