* div8 division, reset rule, clock-to-output and power with ring-like clocks

.include 7nm_TT.pm
.temp 25
.param vdd=0.7 cwire=0.15f cap_scale=1 res_scale=1
.param edge_fins=6 period=250p release=2.3n
.include ../../circuits/phase_buffer.sp
.include ../../circuits/div8.sp

* SOURCE BUFFERS
.subckt source_buffer in out vdd vss
Nfirst_n mid in vss vss nmos_lvt nfin=4 l=21n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)}
Nfirst_p mid in vdd vdd pmos_lvt nfin=4 l=21n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)}
Nsecond_n out mid vss vss nmos_lvt nfin=12 l=21n asej={12*27n*44n} adej={12*27n*44n} psej={2*(12*27n+44n)} pdej={2*(12*27n+44n)}
Nsecond_p out mid vdd vdd pmos_lvt nfin=12 l=21n asej={12*27n*44n} adej={12*27n*44n} psej={2*(12*27n+44n)} pdej={2*(12*27n+44n)}
Cmid mid vss {cwire}
.ends

* edge_fins at 30 nm into 4 fF set the ring node's rise to 17 ps (20 to 80 %): 6 at tt, 11 at ss, 3 at ff
.subckt ring_edge in out vdd vss
Nfirst_n mid in vss vss nmos_lvt nfin=4 l=21n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)}
Nfirst_p mid in vdd vdd pmos_lvt nfin=4 l=21n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)}
Nsecond_n out mid vss vss nmos_lvt nfin={edge_fins} l=30n asej={edge_fins*27n*44n} adej={edge_fins*27n*44n} psej={2*(edge_fins*27n+44n)} pdej={2*(edge_fins*27n+44n)}
Nsecond_p out mid vdd vdd pmos_lvt nfin={edge_fins} l=30n asej={edge_fins*27n*44n} adej={edge_fins*27n*44n} psej={2*(edge_fins*27n+44n)} pdej={2*(edge_fins*27n+44n)}
Cmid mid vss {cwire}
Cout out vss {4f*cap_scale}
.ends

* SAMPLER DATA PIN
* d0 goes through an inverter in the sampler and d1 to d3 into a flop's first stage; both are 2 + 2 fins.
.subckt data_pin in vdd vss
Nn out in vss vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Np out in vdd vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Cout out vss {cwire}
.ends

Vsupply vdd 0 {vdd}
Vdivider vdivider 0 {vdd}

* RING PHASE 0
Vph0 ph0_source 0 pulse(0 {vdd} 100p 20p 20p {period/2-20p} {period})
Rph0 ph0_source ph0_drive {50*res_scale}
Xph0_edge ph0_drive n0 vdd 0 ring_edge
Xbuffer0 n0 ph0 tap vdd 0 phase_buffer
Cph0 ph0 0 {3f*cap_scale+cwire}
Cwtap tap 0 {cwire}

* RESET FROM A LOGIC OUTPUT
* The reference runs at an eighth of the ring; rst falls at release and is taken on a falling refb edge.
Vrefb refb_source 0 pulse(0 {vdd} {100p+8*period-10p} 20p 20p {4*period-20p} {8*period})
Xrefb refb_source refb vdd 0 source_buffer
Vreset reset_source 0 pwl(0 0 0.3n 0 0.32n {vdd} {release} {vdd} {release+20p} 0)
Rreset reset_source reset_drive {50*res_scale}
Xreset reset_drive rst vdd 0 source_buffer

* DIVIDER AND SAMPLER PINS
Xdivider tap refb rst q0 c0 c1 c2 c3 vdivider 0 div8
Xpin0 q0 vdd 0 data_pin
Xpin1 c0 vdd 0 data_pin
Xpin2 c1 vdd 0 data_pin
Xpin3 c2 vdd 0 data_pin
Xpin4 c3 vdd 0 data_pin
Cwq0 q0 0 {cwire}
Cwc0 c0 0 {cwire}
Cwc1 c1 0 {cwire}
Cwc2 c2 0 {cwire}
Cwc3 c3 0 {cwire}

.tran 1p {release+44*period} uic

.control
run
let half = v(vdd)[length(v(vdd))-1] / 2
meas tran tclock_a when v(xdivider.clk)=$&half rise=4
meas tran tclock_b when v(xdivider.clk)=$&half rise=5
let tperiod = tclock_b - tclock_a

* RESET RULE
* q0 must first rise on the eighth clk edge after the first one that follows the refb falling edge
* that takes rst low.
meas tran trelease when v(rst)=$&half fall=1 td=1n
meas tran tsampled when v(refb)=$&half fall=1 td=$&trelease
meas tran tclock_sampled when v(xdivider.clk)=$&half rise=1 td=$&tsampled
meas tran tfirst when v(q0)=$&half rise=1 td=$&trelease
let edges = floor((tfirst - tclock_sampled) / tperiod + 0.25)
let lead = (tsampled - trelease) * 1e12
echo "RESULT rst_fall_to_next_refb_fall_ps $&lead"
echo "RESULT q0_first_rise_clk_edge $&edges"

* DELAY, DIVISION AND DUTY
let tlate = tfirst + 16 * tperiod
meas tran tdata when v(q0)=$&half rise=1 td=$&tlate
let tbefore = tdata - tperiod / 2
meas tran tclock when v(xdivider.clk)=$&half rise=1 td=$&tbefore
meas tran tdata_next when v(q0)=$&half rise=2 td=$&tlate
meas tran tdata_fall when v(q0)=$&half fall=1 td=$&tdata
let tbefore_fall = tdata_fall - tperiod / 2
meas tran tclock_fall when v(xdivider.clk)=$&half rise=1 td=$&tbefore_fall
let rise_delay = (tdata - tclock) * 1e12
let fall_delay = (tdata_fall - tclock_fall) * 1e12
meas tran tclock_first when v(xdivider.clk)=$&half rise=1 td=$&tlate
meas tran tclock_ninth when v(xdivider.clk)=$&half rise=9 td=$&tlate
let division = (tdata_next - tdata) / ((tclock_ninth - tclock_first) / 8)
let duty = (tdata_fall - tdata) / (tdata_next - tdata) * 100
meas tran tphase when v(n0)=$&half rise=1 td=$&tbefore
let low_level = 0.4 * half
let high_level = 1.6 * half
meas tran tslope_low when v(n0)=$&low_level rise=1 td=$&tbefore
meas tran tslope_high when v(n0)=$&high_level rise=1 td=$&tbefore
let buffer_delay = (tclock - tphase) * 1e12
let slope = (tslope_high - tslope_low) * 1e12
echo "RESULT ring_node_rise_ps $&slope"
echo "RESULT phase_buffer_and_clock_buffer_ps $&buffer_delay"
echo "RESULT clk_to_q0_rise_ps $&rise_delay"
echo "RESULT clk_to_q0_fall_ps $&fall_delay"
echo "RESULT division $&division"
echo "RESULT duty_pct $&duty"

* OWN SUPPLY POWER OVER EIGHT CLK PERIODS
let tend = tlate + 8 * tperiod
meas tran charge integ i(vdivider) from=$&tlate to=$&tend
let power = -charge * 2 * half / (8 * tperiod) * 1e6
echo "RESULT divider_power_uw $&power"

* GLITCH ON A LOW OUTPUT
let tlow = tdata_fall + tperiod / 2
let tlow_end = tdata_next - tperiod / 2
meas tran glitch max v(q0) from=$&tlow to=$&tlow_end
echo "RESULT q0_low_glitch_v $&glitch"
.endc
.end
