* monitor_counter: gated 11-bit ripple counter of the frequency monitor

* SYNCHRONISER FLIP-FLOP
* TSPC, refreshed on every clock cycle; 2 fins settle the enable within 60 ps of sclk at ss
.subckt monitor_sync d clock q vdd vss
Nstage1_d pull1 d vdd vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Nstage1_clock x clock pull1 vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Nstage1_n x d vss vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Nstage2_p y clock vdd vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Nstage2_x y x pull2 vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Nstage2_clock pull2 clock vss vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Nstage3_p z y vdd vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Nstage3_clock z clock pull3 vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Nstage3_y pull3 y vss vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Noutput_n q z vss vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Noutput_p q z vdd vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Cpull1 pull1 vss {cwire}
Cx x vss {cwire}
Cy y vss {cwire}
Cpull2 pull2 vss {cwire}
Cz z vss {cwire}
Cpull3 pull3 vss {cwire}
.ends

* HOLDING FLIP-FLOP
* TSPC on the reference, whose nodes must hold for a whole reference cycle: weak keepers on y and m
.subckt monitor_hold d clock q vdd vss
Nstage1_d pull1 d vdd vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Nstage1_clock x clock pull1 vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Nstage1_n x d vss vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Nstage2_p y clock vdd vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
* 3 fins in the clocked stacks overpower the keepers
Nstage2_x y x pull2 vss nmos_lvt nfin=3 l=21n asej={3*27n*44n} adej={3*27n*44n} psej={2*(3*27n+44n)} pdej={2*(3*27n+44n)}
Nstage2_clock pull2 clock vss vss nmos_lvt nfin=3 l=21n asej={3*27n*44n} adej={3*27n*44n} psej={2*(3*27n+44n)} pdej={2*(3*27n+44n)}
Nstage3_p z y vdd vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Nstage3_clock z clock pull3 vss nmos_lvt nfin=3 l=21n asej={3*27n*44n} adej={3*27n*44n} psej={2*(3*27n+44n)} pdej={2*(3*27n+44n)}
Nstage3_y pull3 y vss vss nmos_lvt nfin=3 l=21n asej={3*27n*44n} adej={3*27n*44n} psej={2*(3*27n+44n)} pdej={2*(3*27n+44n)}
Noutput_n q z vss vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Noutput_p q z vdd vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
* one fin at 42 nm for each keeper
Nkeeper_y y z vdd vdd pmos_lvt nfin=1 l=42n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)}
Nkeeper_n z q vss vss nmos_lvt nfin=1 l=42n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)}
Nkeeper_p z q vdd vdd pmos_lvt nfin=1 l=42n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)}
Cpull1 pull1 vss {cwire}
Cx x vss {cwire}
Cy y vss {cwire}
Cpull2 pull2 vss {cwire}
Cz z vss {cwire}
Cpull3 pull3 vss {cwire}
.ends

* FIRST BIT
* TSPC toggle on the gated clock, which rests low while gated. Only z is then dynamic, so a weak keeper
* from q holds it and the clear pulls it high. The clear must only be asserted while the clock is gated.
.subckt monitor_first clock clear_b next cnt vdd vss
* 2 fins toggle at 4 GHz at ss with the keeper fighting stage 3
Nstage1_d pull1 z vdd vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Nstage1_clock x clock pull1 vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Nstage1_n x z vss vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Nstage2_p y clock vdd vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Nstage2_x y x pull2 vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Nstage2_clock pull2 clock vss vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Nstage3_p z y vdd vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Nstage3_clock z clock pull3 vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Nstage3_y pull3 y vss vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
* one fin at 30 nm keeps the keeper well under stage 3 and the clear device
Nkeeper_n z q vss vss nmos_lvt nfin=1 l=30n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)}
Nkeeper_p z q vdd vdd pmos_lvt nfin=1 l=30n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)}
* clear device and output inverters, 2 fins like the stages
Nclear z clear_b vdd vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Nstate_n q z vss vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Nstate_p q z vdd vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Nnext_n next q vss vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Nnext_p next q vdd vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Ncnt_n cnt next vss vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Ncnt_p cnt next vdd vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Cpull1 pull1 vss {cwire}
Cx x vss {cwire}
Cy y vss {cwire}
Cpull2 pull2 vss {cwire}
Cz z vss {cwire}
Cpull3 pull3 vss {cwire}
Cq q vss {cwire}
.ends

* RIPPLE BIT
* Static master-slave toggle, clocked by the bit below. These clocks rest at either level while gated,
* and a TSPC stage resting with its clock high holds its state only on floating nodes.
.subckt monitor_stage clock clear clear_b next cnt vdd vss

* local clock pair, 1 fin: the fastest ripple bit is clocked at 2 GHz
Nclock_b_n clock_b clock vss vss nmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)}
Nclock_b_p clock_b clock vdd vdd pmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)}
Nclock_i_n clock_i clock_b vss vss nmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)}
Nclock_i_p clock_i clock_b vdd vdd pmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)}

* master, open while the clock is low
* 1-fin pass and hold devices; the NAND stack gets 2 fins to match its parallel pull-up
Nmaster_pass_n master clock_b next vss nmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)}
Nmaster_pass_p master clock_i next vdd pmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)}
Nmaster_nand_a master_out master vdd vdd pmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)}
Nmaster_nand_b master_out clear_b vdd vdd pmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)}
Nmaster_nand_c master_out master master_stack vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Nmaster_nand_d master_stack clear_b vss vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Nmaster_hold_p1 master_hold_p master_out vdd vdd pmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)}
Nmaster_hold_p2 master clock_b master_hold_p vdd pmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)}
Nmaster_hold_n2 master clock_i master_hold_n vss nmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)}
Nmaster_hold_n1 master_hold_n master_out vss vss nmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)}

* slave, open while the clock is high
* 1-fin pass and hold devices; the NOR stack gets 2 fins to match its parallel pull-down
Nslave_pass_n slave clock_i master_out vss nmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)}
Nslave_pass_p slave clock_b master_out vdd pmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)}
Nslave_nor_a slave_stack slave vdd vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Nslave_nor_b state clear slave_stack vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Nslave_nor_c state slave vss vss nmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)}
Nslave_nor_d state clear vss vss nmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)}
Nslave_hold_p1 slave_hold_p state vdd vdd pmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)}
Nslave_hold_p2 slave clock_i slave_hold_p vdd pmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)}
Nslave_hold_n2 slave clock_b slave_hold_n vss nmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)}
Nslave_hold_n1 slave_hold_n state vss vss nmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)}

* outputs, 2 fins: next is the toggle input and the clock of the bit above, cnt goes to the logic
Nnext_n next state vss vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Nnext_p next state vdd vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Ncnt_n cnt slave vss vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Ncnt_p cnt slave vdd vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}

Cclock_b clock_b vss {cwire}
Cclock_i clock_i vss {cwire}
Cmaster master vss {cwire}
Cmaster_out master_out vss {cwire}
Cmaster_stack master_stack vss {cwire}
Cmaster_hold_p master_hold_p vss {cwire}
Cmaster_hold_n master_hold_n vss {cwire}
Cslave slave vss {cwire}
Cslave_stack slave_stack vss {cwire}
Cstate state vss {cwire}
Cslave_hold_p slave_hold_p vss {cwire}
Cslave_hold_n slave_hold_n vss {cwire}
.ends

* MONITOR COUNTER
.subckt monitor_counter clk sclk refb en clr cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9 cnt10 vdd vss

* sync clock buffer, 4 fins on the tap clock buffer's output
Nsclk_b_n sclk_b sclk vss vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Nsclk_b_p sclk_b sclk vdd vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
* 3 fins drive the clock inputs of both synchroniser flip-flops
Nsclk_i_n sclk_i sclk_b vss vss nmos_lvt nfin=3 l=21n asej={3*27n*44n} adej={3*27n*44n} psej={2*(3*27n+44n)} pdej={2*(3*27n+44n)}
Nsclk_i_p sclk_i sclk_b vdd vdd pmos_lvt nfin=3 l=21n asej={3*27n*44n} adej={3*27n*44n} psej={2*(3*27n+44n)} pdej={2*(3*27n+44n)}

* enable retiming
* cnt_en is taken on refb's falling edge, so the window is exactly 64 reference periods whatever the
* logic's delay, and then synchronised on sclk, a ring phase far from the counted edge. The inverted
* enable is taken, so a retiming flop that powers up with its output high, before the first reference
* edge, holds the window closed.
* 1 fin keeps the load on the logic output small
Nen_b_n en_b en vss vss nmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)}
Nen_b_p en_b en vdd vdd pmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)}
Nrefbn_n refbn refb vss vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Nrefbn_p refbn refb vdd vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Xretime en_b refbn en_ref vdd vss monitor_hold

* enable synchroniser
* The inverted enable is sampled, so the flip-flops hold a high input while gated and their
* dynamic nodes stop switching.
Xsync1 en_ref sclk_i sync1 vdd vss monitor_sync
Xsync2 sync1 sclk_i sync2 vdd vss monitor_sync
* 2 fins drive both enable inputs of the gate
Ngate_en_n gate_en sync2 vss vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Ngate_en_p gate_en sync2 vdd vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}

* clock gate
* The enable changes just after sclk rises, while clk is low, so the gated clock never glitches.
* clk sits at the foot of the stack so a gated clk moves no charge.
Ngate_p1 gclk_b clk vdd vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Ngate_p2 gclk_b gate_en vdd vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Ngate_n2 gclk_b gate_en gate_stack vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Ngate_n1 gate_stack clk vss vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
* 3 fins drive the four clock gates of the first bit
Ngclk_n gclk gclk_b vss vss nmos_lvt nfin=3 l=21n asej={3*27n*44n} adej={3*27n*44n} psej={2*(3*27n+44n)} pdej={2*(3*27n+44n)}
Ngclk_p gclk gclk_b vdd vdd pmos_lvt nfin=3 l=21n asej={3*27n*44n} adej={3*27n*44n} psej={2*(3*27n+44n)} pdej={2*(3*27n+44n)}

* clear buffers: 4 fins for the ten stages on each line
Nclear_b_n clear_b clr vss vss nmos_lvt nfin=4 l=21n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)}
Nclear_b_p clear_b clr vdd vdd pmos_lvt nfin=4 l=21n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)}
Nclear_n clear clear_b vss vss nmos_lvt nfin=4 l=21n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)}
Nclear_p clear clear_b vdd vdd pmos_lvt nfin=4 l=21n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)}

* counter
Xbit0 gclk clear_b next0 cnt0 vdd vss monitor_first
Xbit1 next0 clear clear_b next1 cnt1 vdd vss monitor_stage
Xbit2 next1 clear clear_b next2 cnt2 vdd vss monitor_stage
Xbit3 next2 clear clear_b next3 cnt3 vdd vss monitor_stage
Xbit4 next3 clear clear_b next4 cnt4 vdd vss monitor_stage
Xbit5 next4 clear clear_b next5 cnt5 vdd vss monitor_stage
Xbit6 next5 clear clear_b next6 cnt6 vdd vss monitor_stage
Xbit7 next6 clear clear_b next7 cnt7 vdd vss monitor_stage
Xbit8 next7 clear clear_b next8 cnt8 vdd vss monitor_stage
Xbit9 next8 clear clear_b next9 cnt9 vdd vss monitor_stage
Xbit10 next9 clear clear_b next10 cnt10 vdd vss monitor_stage

Crefbn refbn vss {cwire}
Cen_ref en_ref vss {cwire}
Csclk_b sclk_b vss {cwire}
Csclk_i sclk_i vss {cwire}
Cen_b en_b vss {cwire}
Csync1 sync1 vss {cwire}
Csync2 sync2 vss {cwire}
Cgate_en gate_en vss {cwire}
Cgclk_b gclk_b vss {cwire}
Cgate_stack gate_stack vss {cwire}
Cgclk gclk vss {cwire}
Cclear_b clear_b vss {cwire}
Cclear clear vss {cwire}
Cnext0 next0 vss {cwire}
Cnext1 next1 vss {cwire}
Cnext2 next2 vss {cwire}
Cnext3 next3 vss {cwire}
Cnext4 next4 vss {cwire}
Cnext5 next5 vss {cwire}
Cnext6 next6 vss {cwire}
Cnext7 next7 vss {cwire}
Cnext8 next8 vss {cwire}
Cnext9 next9 vss {cwire}
Cnext10 next10 vss {cwire}
.ends
