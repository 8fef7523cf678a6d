* div8 alignment and sampler state bits against the logic's div_rst delay, ring locked to the reference

.include 7nm_TT.pm
.temp 25
.param vdd=0.7 cwire=0.15f cap_scale=1 res_scale=1
.param edge_fins=6 reference=2.5n lock=16p fraction=0 code=8
.param period={reference/8}
.include ../../circuits/injector.sp
.include ../../circuits/phase_buffer.sp
.include ../../circuits/div8.sp
.include ../../circuits/sampler.sp
.include ../../benches/lib/fixtures.sp

* edge_fins at 30 nm into 4 fF set the ring node's rise to 17 ps (20 to 80 %): 6 at tt, 11 at ss, 3 at ff
.subckt ring_edge in out vdd vss
Nfirst_n mid in vss vss nmos_lvt nfin=4 l=21n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)}
Nfirst_p mid in vdd vdd pmos_lvt nfin=4 l=21n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)}
Nsecond_n out mid vss vss nmos_lvt nfin={edge_fins} l=30n asej={edge_fins*27n*44n} adej={edge_fins*27n*44n} psej={2*(edge_fins*27n+44n)} pdej={2*(edge_fins*27n+44n)}
Nsecond_p out mid vdd vdd pmos_lvt nfin={edge_fins} l=30n asej={edge_fins*27n*44n} adej={edge_fins*27n*44n} psej={2*(edge_fins*27n+44n)} pdej={2*(edge_fins*27n+44n)}
Cmid mid vss {cwire}
Cout out vss {4f*cap_scale}
.ends

Vsupply vdd 0 {vdd}

* REFERENCE AND ITS BUFFER
* The injector's two reference buffer stages with the other stages' loads, rising edges at k reference
Vref ref_source 0 pulse(0 {vdd} {reference-10p} 20p 20p {reference/2-20p} {reference})
Rref ref_source ref {50*res_scale}
Xbin ref refn vdd 0 injector_inv nfin=12
Xbout refn refb vdd 0 injector_inv nfin=8
Xbrest refn rest vdd 0 injector_inv nfin=28
Xlogic_clock refb vdd 0 logic_in
Xmonitor_load refb vdd 0 logic_in
Cwrefn refn 0 {cwire}
Cwrest rest 0 {cwire}
Cwrefb refb 0 {cwire}

* LOCKED RING PHASE 0
* n0 rises lock after every rising reference edge, as in the closed loop at tt
Vph0 ph0_source 0 pulse(0 {vdd} {reference+lock-2*period-20p} 20p 20p {period/2-20p} {period})
Rph0 ph0_source ph0_drive {50*res_scale}
Xph0_edge ph0_drive n0 vdd 0 ring_edge
Xbuffer0 n0 ph0 aux0 vdd 0 phase_buffer
Xlane0 ph0 0 lane_load
Cwaux0 aux0 0 {cwire}

* DIV_RST FROM THE LOGIC
* The divider runs from power-up, then div_rst is high for one reference period, from a fraction of a
* period after rising edge 2.
Vreset reset_source 0 pwl(0 0 {(2+fraction)*reference} 0 {(2+fraction)*reference+20p} {vdd} {(3+fraction)*reference} {vdd} {(3+fraction)*reference+20p} 0)
Xreset reset_source div_rst vdd 0 logic_out

* DIVIDER AND SAMPLER
Vdly0 dly0 0 {vdd*(code-2*floor(code/2))}
Vdly1 dly1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vdly2 dly2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vdly3 dly3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Xdivider aux0 refb div_rst div0 copy0 copy1 copy2 copy3 vdd 0 div8
Xsampler refb div0 copy0 copy1 copy2 copy3 dly0 dly1 dly2 dly3 bb state0 state1 state2 state3 vdd 0 sampler
Xread_bb bb vdd 0 logic_in
Xread0 state0 vdd 0 logic_in
Xread1 state1 vdd 0 logic_in
Xread2 state2 vdd 0 logic_in
Xread3 state3 vdd 0 logic_in
Cwdiv0 div0 0 {cwire}
Cwcopy0 copy0 0 {cwire}
Cwcopy1 copy1 0 {cwire}
Cwcopy2 copy2 0 {cwire}
Cwcopy3 copy3 0 {cwire}

.options method=trap
.control
set noaskquit
foreach fraction 0 0.3 0.5 0.7 0.95
  alterparam fraction = $fraction
  reset
  tran 2p 20n uic
  meas tran ref_a when v(ref)=0.3 rise=2
  meas tran ref_b when v(ref)=0.3 rise=3
  let tref = ref_b - ref_a
  let half = v(vdd)[length(v(vdd))-1] / 2
  * the first falling edge, before the reset, and the fifth and sixth, well after the release at the third or fourth
  let tfall1 = 1.4 * tref
  meas tran edge1 when v(refb)=$&half fall=1 td=$&tfall1
  let search1 = edge1 - tref / 16
  meas tran rise1 when v(div0)=$&half rise=1 td=$&search1
  let lag1 = (rise1 - edge1) * 1e12
  let tfall5 = 5.4 * tref
  let tfall6 = 6.4 * tref
  meas tran edge5 when v(refb)=$&half fall=1 td=$&tfall5
  meas tran edge6 when v(refb)=$&half fall=1 td=$&tfall6
  let search5 = edge5 - tref / 16
  let search6 = edge6 - tref / 16
  meas tran rise5 when v(div0)=$&half rise=1 td=$&search5
  meas tran rise6 when v(div0)=$&half rise=1 td=$&search6
  let lag5 = (rise5 - edge5) * 1e12
  let lag6 = (rise6 - edge6) * 1e12
  let read6 = edge6 + 0.45 * tref
  meas tran bb6 find v(bb) at=$&read6
  meas tran s0 find v(state0) at=$&read6
  meas tran s1 find v(state1) at=$&read6
  meas tran s2 find v(state2) at=$&read6
  meas tran s3 find v(state3) at=$&read6
  let state = (s0 gt half) + 2 * (s1 gt half) + 4 * (s2 gt half) + 8 * (s3 gt half)
  let bit = bb6 gt half
  echo "RESULT delay_fraction $fraction q0_rise_after_refb_fall_ps before $&lag1 after $&lag5 $&lag6 bb_sample $&bit div_state $&state"
end
.endc
.end
