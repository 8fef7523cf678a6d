* whole loop around the block subcircuits, without the logic

* CMOS INVERTER
.subckt dev_inverter a y vdd vss nfin=4
Nn y a vss vss nmos_lvt nfin={nfin} l=21n asej={nfin*27n*44n} adej={nfin*27n*44n} psej={2*(nfin*27n+44n)} pdej={2*(nfin*27n+44n)}
Np y a vdd vdd pmos_lvt nfin={nfin} l=21n asej={nfin*27n*44n} adej={nfin*27n*44n} psej={2*(nfin*27n+44n)} pdej={2*(nfin*27n+44n)}
.ends

* SUPPLY
Vdd vdd 0 {vdd}
Vss vss 0 0

* REFERENCE
* 500 MHz with the high time 1 ps long and 20 ps edges, through 50 ohm into a two-inverter buffer
* A clipped sine is used rather than PULSE because PULSE corners that fall within femtoseconds of
* an XSPICE event stop the run with a timestep too small.
Bref ref_source 0 V={vdd*(0.5+0.5*tanh(35*(sin(3.14159265e9*(time-ref_start))+1.5708e-3)))}
Rref ref_source ref_in {50*res_scale}
* 4 fins take the 50 ohm source without loading its edge; 8 fins drive the reference net
Xref1 ref_in ref_b vdd vss dev_inverter nfin=4
Xref2 ref_b ref vdd vss dev_inverter nfin=8
Cref_b ref_b vss {cwire}
* 1 fF for the injector and logic clock inputs and their wire
Cref ref vss {1f*cap_scale}

* STATIC CONTROLS
* band 3 puts the middle of the trim near 4.0 GHz
Vband0 band0 0 {vdd}
Vband1 band1 0 {vdd}
Vband2 band2 0 0
Vband3 band3 0 0
Vband4 band4 0 0
Vstr0 str0 0 {vdd}
Vstr1 str1 0 {vdd}
Vbias_en bias_en 0 {vdd}
Vinj_en inj_en 0 {inj_level}

* ring edge 2.75 cycles after an injection, so the divider's rising edge lands on the reference's falling edge
Vdiv_rst div_rst 0 PWL(0 {vdd} {div_release} {vdd} {div_release+20p} 0)
Vcnt_clr cnt_clr 0 PWL(0 {vdd} 10n {vdd} 10.02n 0)
Vcnt_en cnt_en 0 PWL(0 0 {count_start} 0 {count_start+20p} {vdd} {count_stop} {vdd} {count_stop+20p} 0)

* ANALOG BLOCKS
Xinjector ref inj_en str0 str1 band0 band1 band2 band3 band4 vtn vtp
+ p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 refb vdd vss injector
Xring p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 band0 band1 band2 band3 band4 vtn vtp vdd vss ring
Xbias bias_en trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 vtn vtp vdd vss bias

* PHASE BUFFERS
Xbuf0 n0 ph0 aux0 vdd vss phase_buffer
Xbuf1 p1 ph1 aux1 vdd vss phase_buffer
Xbuf2 n2 ph2 aux2 vdd vss phase_buffer
Xbuf3 p3 ph3 aux3 vdd vss phase_buffer
Xbuf4 n4 ph4 aux4 vdd vss phase_buffer
Xbuf5 p5 ph5 aux5 vdd vss phase_buffer
Xbuf6 n6 ph6 aux6 vdd vss phase_buffer
Xbuf7 p7 ph7 aux7 vdd vss phase_buffer
Xbuf8 p0 ph8 aux8 vdd vss phase_buffer
Xbuf9 n1 ph9 aux9 vdd vss phase_buffer
Xbuf10 p2 ph10 aux10 vdd vss phase_buffer
Xbuf11 n3 ph11 aux11 vdd vss phase_buffer
Xbuf12 p4 ph12 aux12 vdd vss phase_buffer
Xbuf13 n5 ph13 aux13 vdd vss phase_buffer
Xbuf14 p6 ph14 aux14 vdd vss phase_buffer
Xbuf15 n7 ph15 aux15 vdd vss phase_buffer

* OUTPUT AND TAP LOADS
* 3 fF of lane samplers on every phase; 0.5 fF on every tap for one flip-flop input, used or not
Cph0 ph0 vss {3f*cap_scale+cwire}
Cph1 ph1 vss {3f*cap_scale+cwire}
Cph2 ph2 vss {3f*cap_scale+cwire}
Cph3 ph3 vss {3f*cap_scale+cwire}
Cph4 ph4 vss {3f*cap_scale+cwire}
Cph5 ph5 vss {3f*cap_scale+cwire}
Cph6 ph6 vss {3f*cap_scale+cwire}
Cph7 ph7 vss {3f*cap_scale+cwire}
Cph8 ph8 vss {3f*cap_scale+cwire}
Cph9 ph9 vss {3f*cap_scale+cwire}
Cph10 ph10 vss {3f*cap_scale+cwire}
Cph11 ph11 vss {3f*cap_scale+cwire}
Cph12 ph12 vss {3f*cap_scale+cwire}
Cph13 ph13 vss {3f*cap_scale+cwire}
Cph14 ph14 vss {3f*cap_scale+cwire}
Cph15 ph15 vss {3f*cap_scale+cwire}
Caux0 aux0 vss {0.5f*cap_scale+cwire}
Caux1 aux1 vss {0.5f*cap_scale+cwire}
Caux2 aux2 vss {0.5f*cap_scale+cwire}
Caux3 aux3 vss {0.5f*cap_scale+cwire}
Caux4 aux4 vss {0.5f*cap_scale+cwire}
Caux5 aux5 vss {0.5f*cap_scale+cwire}
Caux6 aux6 vss {0.5f*cap_scale+cwire}
Caux7 aux7 vss {0.5f*cap_scale+cwire}
Caux8 aux8 vss {0.5f*cap_scale+cwire}
Caux9 aux9 vss {0.5f*cap_scale+cwire}
Caux10 aux10 vss {0.5f*cap_scale+cwire}
Caux11 aux11 vss {0.5f*cap_scale+cwire}
Caux12 aux12 vss {0.5f*cap_scale+cwire}
Caux13 aux13 vss {0.5f*cap_scale+cwire}
Caux14 aux14 vss {0.5f*cap_scale+cwire}
Caux15 aux15 vss {0.5f*cap_scale+cwire}

* DIVIDER, SAMPLER, MONITOR
Xdiv8 aux0 aux4 div_rst div_q0 div_q1 div_q2 div_q3 vdd vss div8
Xsampler refb div_q0 div_q1 div_q2 div_q3 bb_sample div_state0 div_state1 div_state2 vdd vss sampler
Xmonitor aux2 aux10 cnt_en cnt_clr cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9 cnt10 vdd vss monitor_counter
