* monitor_counter count, hold and clear with ring-like clocks at 4 GHz

.include 7nm_TT.pm
.temp 25
.param vdd=0.7 cwire=0.15f cap_scale=1 res_scale=1
.param period=250p window=16 second_window=2 hold=10n enable_delay=60p
.include ../../circuits/phase_buffer.sp
.include ../../circuits/div8.sp
.include ../../circuits/monitor_counter.sp

* TIMING
* Reference edges fall on multiples of eight ring periods from 2 ns. The enable opens at one and closes
* window reference cycles later, each time enable_delay after the rising edge. The monitor takes it on
* the next falling edge of refb.
.param reference=2n cycle={8*period}
.param open1={reference+enable_delay} close1={open1+window*cycle}
.param read1={close1+2*cycle} read2={close1+hold}
.param clear_start={read2+cycle} clear_end={clear_start+cycle} read3={clear_end+cycle}
.param open2={reference+ceil((read3-reference)/cycle+1)*cycle+enable_delay} close2={open2+second_window*cycle}
.param read4={close2+2*cycle} stop={read4+0.2n}

* SUPPLIES
* The supplies ramp up from zero, so the operating point is trivial; the bistable counter has no easy one at ff.
Vsupply vdd 0 pwl(0 0 0.5n {vdd})
Vmonitor vmonitor 0 pwl(0 0 0.5n {vdd})

* RING-LIKE CLOCKS
* Each phase runs through a ring-like edge, a phase buffer and its tap clock buffer; clk comes from ph2
* and sclk from ph10.
.subckt ring_phase source clock vdd vss
Redge source drive1 {50*res_scale}
Nedge1_n drive2 drive1 vss vss nmos_lvt nfin=16 l=30n asej={16*27n*44n} adej={16*27n*44n} psej={2*(16*27n+44n)} pdej={2*(16*27n+44n)}
Nedge1_p drive2 drive1 vdd vdd pmos_lvt nfin=16 l=30n asej={16*27n*44n} adej={16*27n*44n} psej={2*(16*27n+44n)} pdej={2*(16*27n+44n)}
Nedge2_n node drive2 vss vss nmos_lvt nfin=16 l=30n asej={16*27n*44n} adej={16*27n*44n} psej={2*(16*27n+44n)} pdej={2*(16*27n+44n)}
Nedge2_p node drive2 vdd vdd pmos_lvt nfin=16 l=30n asej={16*27n*44n} adej={16*27n*44n} psej={2*(16*27n+44n)} pdej={2*(16*27n+44n)}
Cdrive2 drive2 vss {cwire}
Cnode node vss {12f*cap_scale}
Xbuffer node out aux vdd vss phase_buffer
Cout out vss {3f*cap_scale+cwire}
Caux aux vss {cwire}
Xclock aux clock vdd vss div8_clock_buffer
Cclock clock vss {cwire}
.ends
Vclk_source clk_source 0 pulse(0 {vdd} {2*period/16} 20p 20p {period/2-20p} {period})
Vsclk_source sclk_source 0 pulse(0 {vdd} {10*period/16} 20p 20p {period/2-20p} {period})
Xclk_phase clk_source clk vdd 0 ring_phase
Xsclk_phase sclk_source sclk vdd 0 ring_phase

* LOGIC-DRIVEN CONTROLS
.subckt logic_output source out vdd vss
Rdrive source drive1 {50*res_scale}
Ndrive1_n drive2 drive1 vss vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Ndrive1_p drive2 drive1 vdd vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Ndrive2_n out drive2 vss vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Ndrive2_p out drive2 vdd vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Cdrive2 drive2 vss {cwire}
Cout out vss {cwire}
.ends
Ven_source en_source 0 pwl(0 0 {open1} 0 {open1+20p} {vdd} {close1} {vdd} {close1+20p} 0
+ {open2} 0 {open2+20p} {vdd} {close2} {vdd} {close2+20p} 0)
* clr is high from power-up to 1 ns, and again between clear_start and clear_end
Vclr_source clr_source 0 pwl(0 {vdd} 1n {vdd} {1n+20p} 0 {clear_start} 0 {clear_start+20p} {vdd}
+ {clear_end} {vdd} {clear_end+20p} 0)
Xen_driver en_source en vdd 0 logic_output
* reference, rising at multiples of eight ring periods and falling half a reference period later
Vrefb_source refb_source 0 pulse(0 {vdd} {reference-10p} 20p 20p {cycle/2-20p} {cycle})
Xrefb_driver refb_source refb vdd 0 logic_output
Xclr_driver clr_source clr vdd 0 logic_output

* COUNTER UNDER TEST
Xmonitor clk sclk refb en clr cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9 cnt10 vmonitor 0 monitor_counter

* LOGIC INPUT LOADS
.subckt logic_input in vdd vss
Nload_n sink in vss vss nmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)}
Nload_p sink in vdd vdd pmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)}
Cin in vss {cwire}
Csink sink vss {cwire}
.ends
Xload0 cnt0 vdd 0 logic_input
Xload1 cnt1 vdd 0 logic_input
Xload2 cnt2 vdd 0 logic_input
Xload3 cnt3 vdd 0 logic_input
Xload4 cnt4 vdd 0 logic_input
Xload5 cnt5 vdd 0 logic_input
Xload6 cnt6 vdd 0 logic_input
Xload7 cnt7 vdd 0 logic_input
Xload8 cnt8 vdd 0 logic_input
Xload9 cnt9 vdd 0 logic_input
Xload10 cnt10 vdd 0 logic_input

* TIME MARKERS
* DC sources carry the derived times into the control script.
Vmark_open1 mark_open1 0 {open1}
Vmark_close1 mark_close1 0 {close1}
Vmark_gate_rise mark_gate_rise 0 {open1}
Vmark_gate_fall mark_gate_fall 0 {close1}
Vmark_read1 mark_read1 0 {read1}
Vmark_read2 mark_read2 0 {read2}
Vmark_read3 mark_read3 0 {read3}
Vmark_read4 mark_read4 0 {read4}
Vmark_period mark_period 0 {period}
Vmark_window mark_window 0 {window}
Vmark_second mark_second 0 {second_window}

.tran 1p {stop} 0 1.25p

.control
set noaskquit
run
let half = vecmax(v(vdd))/2
set half = $&half

* COUNTS
foreach read 1 2 3 4
  let at = v(mark_read$read)[0]
  set at = $&at
  set count = 0
  foreach bit 0 1 2 3 4 5 6 7 8 9 10
    meas tran level find v(cnt$bit) at=$at
    let count = $count + (level gt $half)*2^$bit
    set count = $&count
  end
  echo RESULT count_read$read $count
end
let expected1 = 8*v(mark_window)[0]
let expected4 = 8*v(mark_second)[0]
echo RESULT expected_read1 $&expected1 read2 $&expected1 read3 0 read4 $&expected4

* GATE TIMING
* The gated clock must stay low outside the windows, and the enable must change while clk is low.
let open1 = v(mark_open1)[0]
let close1 = v(mark_close1)[0]
let read2 = v(mark_read2)[0]
let settle = close1 + 1n
meas tran gated_peak max v(xmonitor.gclk) from=$&settle to=$&read2
echo RESULT gated_clock_peak_v $&gated_peak
foreach edge rise fall
  let start = v(mark_gate_$edge)[0]
  meas tran enable_edge when v(xmonitor.gate_en)=$half $edge=1 td=$&start
  meas tran clk_rise_after when v(clk)=$half rise=1 td=$&enable_edge
  let before = enable_edge - v(mark_period)[0]
  meas tran clk_fall_before when v(clk)=$half fall=1 td=$&before
  let after_fall = (enable_edge - clk_fall_before)*1e12
  let before_rise = (clk_rise_after - enable_edge)*1e12
  echo RESULT enable_$edge after_clk_fall_ps $&after_fall before_clk_rise_ps $&before_rise
end

* POWER
meas tran counting avg i(Vmonitor) from=$&open1 to=$&close1
meas tran gated avg i(Vmonitor) from=$&settle to=$&read2
let counting_uw = -counting*2*$half*1e6
let gated_uw = -gated*2*$half*1e6
echo RESULT power_counting_uw $&counting_uw power_gated_uw $&gated_uw
.endc
.end
