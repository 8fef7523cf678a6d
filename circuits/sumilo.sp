* sumilo: ring, injector, phase buffers, divider, sampler, bias and monitor front end

.subckt sumilo ref inj_en str0 str1 band0 band1 band2 band3 band4 bias_en bypass trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 div_rst cnt_en cnt_clr dly0 dly1 dly2 dly3 refb bb_sample div_state0 div_state1 div_state2 div_state3 bb_early bb_late cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9 cnt10 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 vdd vss

* BIAS AND RING
Xbias bias_en bypass trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 vtn vtp vdd vss bias
Xring p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 band0 band1 band2 band3 band4 vtn vtp vdd vss ring
Xinjector ref inj_en str0 str1 band0 band1 band2 band3 band4 vtn vtp p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 refb srefb vdd vss injector

* PHASE BUFFERS
* ph[k] rises at k/16 of the period; the ring's nodes alternate between the two rails
Xbuffer0 n0 ph0 aux0 vdd vss phase_buffer
Xbuffer1 p1 ph1 aux1 vdd vss phase_buffer
Xbuffer2 n2 ph2 aux2 vdd vss phase_buffer
Xbuffer3 p3 ph3 aux3 vdd vss phase_buffer
Xbuffer4 n4 ph4 aux4 vdd vss phase_buffer
Xbuffer5 p5 ph5 aux5 vdd vss phase_buffer
Xbuffer6 n6 ph6 aux6 vdd vss phase_buffer
Xbuffer7 p7 ph7 aux7 vdd vss phase_buffer
Xbuffer8 p0 ph8 aux8 vdd vss phase_buffer
Xbuffer9 n1 ph9 aux9 vdd vss phase_buffer
Xbuffer10 p2 ph10 aux10 vdd vss phase_buffer
Xbuffer11 n3 ph11 aux11 vdd vss phase_buffer
Xbuffer12 p4 ph12 aux12 vdd vss phase_buffer
Xbuffer13 n5 ph13 aux13 vdd vss phase_buffer
Xbuffer14 p6 ph14 aux14 vdd vss phase_buffer
Xbuffer15 n7 ph15 aux15 vdd vss phase_buffer

* DIVIDER, SAMPLER, MONITOR
* aux0 carries the injected phase; div_rst and cnt_en are retimed on refb inside the blocks
Xdiv8 aux0 refb div_rst div0 copy0 copy1 copy2 copy3 vdd vss div8
Xsampler srefb div0 copy0 copy1 copy2 copy3 dly0 dly1 dly2 dly3 bb_sample div_state0 div_state1 div_state2 div_state3 bb_early bb_late vdd vss sampler
* the monitor counts aux2 and synchronises its enable on aux10, half a period away
Xclock2 aux2 clock2 vdd vss div8_clock_buffer
Xclock10 aux10 clock10 vdd vss div8_clock_buffer
Xmonitor clock2 clock10 refb cnt_en cnt_clr cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9 cnt10 vdd vss monitor_counter

* DUMMY TAP LOADS
* every other tap drives the same clock buffer as the divider and the monitor
Xtap1 aux1 vdd vss tap_load
Xtap3 aux3 vdd vss tap_load
Xtap4 aux4 vdd vss tap_load
Xtap5 aux5 vdd vss tap_load
Xtap6 aux6 vdd vss tap_load
Xtap7 aux7 vdd vss tap_load
Xtap8 aux8 vdd vss tap_load
Xtap9 aux9 vdd vss tap_load
Xtap11 aux11 vdd vss tap_load
Xtap12 aux12 vdd vss tap_load
Xtap13 aux13 vdd vss tap_load
Xtap14 aux14 vdd vss tap_load
Xtap15 aux15 vdd vss tap_load

* LOCAL WIRES
Cwvtn vtn vss {cwire}
Cwvtp vtp vss {cwire}
Cwsrefb srefb vss {cwire}
Cwaux0 aux0 vss {cwire}
Cwaux1 aux1 vss {cwire}
Cwaux2 aux2 vss {cwire}
Cwaux3 aux3 vss {cwire}
Cwaux4 aux4 vss {cwire}
Cwaux5 aux5 vss {cwire}
Cwaux6 aux6 vss {cwire}
Cwaux7 aux7 vss {cwire}
Cwaux8 aux8 vss {cwire}
Cwaux9 aux9 vss {cwire}
Cwaux10 aux10 vss {cwire}
Cwaux11 aux11 vss {cwire}
Cwaux12 aux12 vss {cwire}
Cwaux13 aux13 vss {cwire}
Cwaux14 aux14 vss {cwire}
Cwaux15 aux15 vss {cwire}
Cwdiv0 div0 vss {cwire}
Cwcopy0 copy0 vss {cwire}
Cwcopy1 copy1 vss {cwire}
Cwcopy2 copy2 vss {cwire}
Cwcopy3 copy3 vss {cwire}
Cwclock2 clock2 vss {cwire}
Cwclock10 clock10 vss {cwire}
.ends

* TAP LOAD
.subckt tap_load in vdd vss
Xclock in out vdd vss div8_clock_buffer
Cwout out vss {cwire}
.ends
