* sampler decision point, replica delay and clock-to-q against the divider and injector

.include 7nm_TT.pm
.temp 25
.param vdd=0.7 cwire=0.15f cap_scale=1 res_scale=1
.param edge_fins=6 period=250p reference=2n start=0.8n ring_start=1.05n code=8
.include ../../circuits/ring.sp
.include ../../circuits/injector.sp
.include ../../circuits/phase_buffer.sp
.include ../../circuits/div8.sp
.include ../../circuits/sampler.sp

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

* LOGIC INPUT
.subckt logic_input in vdd vss
Nn out in vss vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Np out in vdd vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Cout out vss {cwire}
.ends

Vsupply vdd 0 {vdd}
Vsampler vsampler 0 {vdd}

* REFERENCE THROUGH THE INJECTOR
* The ring nodes are plain capacitors here: only the injector's gate path and refb matter.
Vref ref_source 0 pulse(0 {vdd} {start} 20p 20p {reference/2-20p} {reference})
Rref ref_source ref {50*res_scale}
Vbias_n vtn 0 {vdd/2}
Vbias_p vtp 0 {vdd/2}
Xinjector ref vdd vdd vdd 0 0 vdd 0 0 vtn vtp s0 s1 s2 s3 s4 s5 s6 s7 t0 t1 t2 t3 t4 t5 t6 t7 refb vdd 0 injector
Cs0 s0 0 5f
Cs1 s1 0 5f
Cs2 s2 0 5f
Cs3 s3 0 5f
Cs4 s4 0 5f
Cs5 s5 0 5f
Cs6 s6 0 5f
Cs7 s7 0 5f
Ct0 t0 0 5f
Ct1 t1 0 5f
Ct2 t2 0 5f
Ct3 t3 0 5f
Ct4 t4 0 5f
Ct5 t5 0 5f
Ct6 t6 0 5f
Ct7 t7 0 5f
Xlogic_clock refb vdd 0 logic_input
* divider and monitor reset retiming inverters
Xretime_loads refb vdd 0 logic_input
Xretime_loadm refb vdd 0 logic_input
Cwrefb refb 0 {cwire}

* RING PHASE 0
* The ring starts at ring_start, so that q0 first rises near 1.9 ns where the second falling reference
* edge can sample it.
Vph0 ph0_source 0 pulse(0 {vdd} {ring_start} 20p 20p {period/2-20p} {period})
Rph0 ph0_source ph0_drive {50*res_scale}
Xph0_edge ph0_drive n0 vdd 0 ring_edge
Xbuffer0 n0 ph0 aux0 vdd 0 phase_buffer
Cph0 ph0 0 {3f*cap_scale+cwire}
Cwaux0 aux0 0 {cwire}

* DIVIDER
* div_rst stays low. The divider starts from 0000 with its retiming flops clear, so q0 first rises on
* the fourth clk edge.
Vreset reset_source 0 0
Rreset reset_source reset_drive {50*res_scale}
Xreset reset_drive div_rst vdd 0 source_buffer
Xdivider aux0 refb div_rst div0 copy0 copy1 copy2 copy3 vdd 0 div8
.ic v(xdivider.m0)={vdd} v(xdivider.m1)={vdd} v(xdivider.m2)={vdd} v(xdivider.m3)={vdd}
+ v(xdivider.rm)={vdd} v(xdivider.xretime_ref.m)={vdd}
Cwdiv0 div0 0 {cwire}
Cwcopy0 copy0 0 {cwire}
Cwcopy1 copy1 0 {cwire}
Cwcopy2 copy2 0 {cwire}
Cwcopy3 copy3 0 {cwire}

* SAMPLER AND LOGIC INPUTS
Vdly0 dly0 0 {vdd*(code-2*floor(code/2))}
Vdly1 dly1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vdly2 dly2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vdly3 dly3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Xsampler refb div0 copy1 copy2 copy3 copy0 dly0 dly1 dly2 dly3 bb_sample state0 state1 state2 state3 vsampler 0 sampler
Xload0 bb_sample vdd 0 logic_input
Xload1 state0 vdd 0 logic_input
Xload2 state1 vdd 0 logic_input
Xload3 state2 vdd 0 logic_input
Xload4 state3 vdd 0 logic_input
Cwbb bb_sample 0 {cwire}
Cwstate0 state0 0 {cwire}
Cwstate1 state1 0 {cwire}
Cwstate2 state2 0 {cwire}
Cwstate3 state3 0 {cwire}

* BINARY SEARCH OF THE DECISION POINT
* The reference start moves the sampling edge against q0's rising edge. Thirteen halvings of 400 ps
* leave 0.05 ps. The sample is read 0.35 ns after the edge, and a trial still resolving is reported.
.control
let lower = 0.7e-9
let upper = 1.1e-9
repeat 13
  let middle = (lower + upper) / 2
  alterparam start = $&middle
  reset
  tran 1p 2.3n uic
  let half = v(vdd)[length(v(vdd))-1] / 2
  meas tran sample find v(bb_sample) at=2.25n
  if sample > half
    let upper = middle
  else
    let lower = middle
  end
  if abs(sample - half) < 0.8*half
    echo "NOTE trial at start $&middle still resolving, bb_sample $&sample"
  end
end

* DELAYS AT THE DECISION POINT
alterparam start = $&upper
reset
tran 1p 2.3n uic
let half = v(vdd)[length(v(vdd))-1] / 2
meas tran tref_rise when v(ref)=$&half rise=1
meas tran tref_fall when v(ref)=$&half fall=1
meas tran tgate when v(xinjector.gpa)=$&half fall=1 td=0.5n
meas tran trefb when v(refb)=$&half fall=1 td=1.5n
meas tran tclock when v(xsampler.sclk)=$&half rise=1 td=1.5n
meas tran tdata when v(div0)=$&half rise=1 td=1.5n
meas tran tphase when v(n0)=$&half rise=1 td=1.7n
meas tran taux when v(xdivider.clk)=$&half rise=1 td=1.7n
meas tran energy integ i(vsampler) from=0.3n to=2.3n
let aperture = (tdata - tclock) * 1e12
let replica = (tclock - trefb) * 1e12
let reference_path = (trefb - tref_fall) * 1e12
let injection_path = (tgate - tref_rise) * 1e12
let buffer_path = (taux - tphase) * 1e12
let divider_path = (tdata - taux) * 1e12
let offset = reference_path + replica + aperture - (injection_path + buffer_path + divider_path)
let power = -energy * 2 * half / 2e-9 * 1e6
echo "RESULT decision_start_ns $&upper"
echo "RESULT aperture_ps $&aperture"
echo "RESULT replica_delay_ps $&replica"
echo "RESULT reference_to_refb_ps $&reference_path"
echo "RESULT reference_to_injection_gate_ps $&injection_path"
echo "RESULT phase_buffer_and_clock_buffer_ps $&buffer_path"
echo "RESULT divider_clock_to_q0_ps $&divider_path"
echo "RESULT offset_to_gate_switching_ps $&offset"
echo "RESULT sampler_power_uw $&power"

* CLOCK-TO-Q WITH 30 PS OF SETUP
let early = upper + 30e-12
alterparam start = $&early
reset
tran 1p 2.3n uic
let half = v(vdd)[length(v(vdd))-1] / 2
meas tran tclock when v(xsampler.sclk)=$&half rise=1 td=1.5n
meas tran tsample when v(bb_sample)=$&half rise=1 td=1.5n
let clock_to_q = (tsample - tclock) * 1e12
echo "RESULT sampler_clock_to_q_ps $&clock_to_q"
.endc
.end
