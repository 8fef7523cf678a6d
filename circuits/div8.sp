* div8: TSPC Johnson counter behind a local clock buffer, reset retimed on the reference

* CLOCKED STAGES
* Stage two precharges y while clk is low and evaluates the held x on the rising edge. Stage three
* drives m low through the clocked stack, so the output's rising edge is two gates from clk.
.subckt div8_core x clk m q vdd vss
Nyp y clk vdd vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ precharge, off the critical edge
Nyx y x sy vss nmos_lvt nfin=4 l=21n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)} $ fast y discharge keeps the m glitch small
Nyc sy clk vss vss nmos_lvt nfin=4 l=21n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)} $ clocked device at the rail, so y shares no charge
Nmp m y vdd vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ falling output edge only
Nmc m clk sm vss nmos_lvt nfin=3 l=21n asej={3*27n*44n} adej={3*27n*44n} psej={2*(3*27n+44n)} pdej={2*(3*27n+44n)} $ clocked device on top for the output edge
Nmy sm y vss vss nmos_lvt nfin=3 l=21n asej={3*27n*44n} adej={3*27n*44n} psej={2*(3*27n+44n)} pdej={2*(3*27n+44n)} $ same as the clocked device
Nqn q m vss vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ falling output edge
Nqp q m vdd vdd pmos_lvt nfin=3 l=21n asej={3*27n*44n} adej={3*27n*44n} psej={2*(3*27n+44n)} pdej={2*(3*27n+44n)} $ rising output edge, the sampled one
Cwy y vss {cwire}
Cwsy sy vss {cwire}
Cwsm sm vss {cwire}
.ends

* PLAIN INPUT STAGE
.subckt div8_input d clk x vdd vss
Npd u d vdd vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ minimum, setup is a small part of the period
Npc x clk u vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ minimum
Nnd x d vss vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ minimum
Cwu u vss {cwire}
.ends

* HOLDING FLIP-FLOP
* Clocked by the reference, so its nodes must hold for a whole reference cycle. The keepers on y and m
* are weak enough that the clocked stacks overpower them.
.subckt div8_hold_flop d clk q vdd vss
Npd u d vdd vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ minimum
Npc x clk u vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ minimum
Nnd x d vss vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ minimum
Nyp y clk vdd vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ minimum
Nyx y x sy vss nmos_lvt nfin=3 l=21n asej={3*27n*44n} adej={3*27n*44n} psej={2*(3*27n+44n)} pdej={2*(3*27n+44n)} $ beats the y keeper
Nyc sy clk vss vss nmos_lvt nfin=3 l=21n asej={3*27n*44n} adej={3*27n*44n} psej={2*(3*27n+44n)} pdej={2*(3*27n+44n)} $ beats the y keeper
Nykp y m vdd vdd pmos_lvt nfin=1 l=42n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)} $ weak keeper
Nmp m y vdd vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ beats the m keeper
Nmc m clk sm vss nmos_lvt nfin=3 l=21n asej={3*27n*44n} adej={3*27n*44n} psej={2*(3*27n+44n)} pdej={2*(3*27n+44n)} $ beats the m keeper
Nmy sm y vss vss nmos_lvt nfin=3 l=21n asej={3*27n*44n} adej={3*27n*44n} psej={2*(3*27n+44n)} pdej={2*(3*27n+44n)} $ beats the m keeper
Nqn q m vss vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ minimum
Nqp q m vdd vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ minimum
Nkn m q vss vss nmos_lvt nfin=1 l=42n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)} $ weak keeper
Nkp m q vdd vdd pmos_lvt nfin=1 l=42n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)} $ weak keeper
Cwu u vss {cwire}
Cwx x vss {cwire}
Cwy y vss {cwire}
Cwsy sy vss {cwire}
Cwm m vss {cwire}
Cwsm sm vss {cwire}
.ends

* TAP CLOCK BUFFER
* Every auxiliary tap drives one of these, used or not, so every tap and ring node carries the same load.
.subckt div8_clock_buffer in out vdd vss
Nan mid in vss vss nmos_lvt nfin=6 l=21n asej={6*27n*44n} adej={6*27n*44n} psej={2*(6*27n+44n)} pdej={2*(6*27n+44n)} $ tap load of 12 fins
Nap mid in vdd vdd pmos_lvt nfin=6 l=21n asej={6*27n*44n} adej={6*27n*44n} psej={2*(6*27n+44n)} pdej={2*(6*27n+44n)} $ tap load of 12 fins
Nbn out mid vss vss nmos_lvt nfin=16 l=21n asej={16*27n*44n} adej={16*27n*44n} psej={2*(16*27n+44n)} pdej={2*(16*27n+44n)} $ the divider clock, about 60 fins
Nbp out mid vdd vdd pmos_lvt nfin=16 l=21n asej={16*27n*44n} adej={16*27n*44n} psej={2*(16*27n+44n)} pdej={2*(16*27n+44n)} $ the divider clock, about 60 fins
Cwmid mid vss {cwire}
.ends

* DIVIDER
.subckt div8 tap refb rst q0 c0 c1 c2 c3 vdd vss

* LOCAL CLOCK
Xclock tap clk vdd vss div8_clock_buffer
Nckn clkb clk vss vss nmos_lvt nfin=8 l=21n asej={8*27n*44n} adej={8*27n*44n} psej={2*(8*27n+44n)} pdej={2*(8*27n+44n)} $ five half-cycle flop clocks
Nckp clkb clk vdd vdd pmos_lvt nfin=8 l=21n asej={8*27n*44n} adej={8*27n*44n} psej={2*(8*27n+44n)} pdej={2*(8*27n+44n)} $ five half-cycle flop clocks

* RESET RETIMING
* rst is taken on refb's falling edge, then on the falling edge of clk, half a ring cycle from every
* clk rising edge. In lock that second edge lies a fixed number of ring cycles after the injection,
* so the logic's delay never moves the aligned edge.
Nrbn refbn refb vss vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ minimum, light load on refb
Nrbp refbn refb vdd vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ minimum, light load on refb
Xretime_ref rst refbn rref vdd vss div8_hold_flop
Xretime_ringi rref clkb rx vdd vss div8_input
Xretime_ring rx clkb rm reset vdd vss div8_core

* STAGE 1: NEXT = NOT Q0 OR RESET
* Only this stage is reset. Ones shift through the others, so four clk edges reach 1111 from any
* state, and q0 then first rises on the eighth clk edge after release.
N1pm u1 m0 vdd vdd pmos_lvt nfin=4 l=21n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)} $ two in series
N1pr w1 reset u1 vdd pmos_lvt nfin=4 l=21n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)} $ two in series
N1pc x1 clk w1 vdd pmos_lvt nfin=4 l=21n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)} $ clocked, at the output as in the plain stage
N1nm x1 m0 vss vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ as the plain input stage
N1nr x1 reset vss vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ as the plain input stage
X1 x1 clk m1 q1 vdd vss div8_core

* STAGE 2
X2i q1 clk x2 vdd vss div8_input
X2 x2 clk m2 q2 vdd vss div8_core

* STAGE 3: NEXT = Q2 AND (Q1 OR Q3)
* The extra term clears the illegal cycle of the Johnson counter within a few clk edges.
N3p2 u3 q2 vdd vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ as the plain input stage
N3p1 w3 q1 vdd vdd pmos_lvt nfin=4 l=21n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)} $ two in series
N3p3 u3 q3 w3 vdd pmos_lvt nfin=4 l=21n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)} $ two in series
N3pc x3 clk u3 vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ as the plain input stage
N3n2 x3 q2 v3 vss nmos_lvt nfin=4 l=21n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)} $ two in series
N3n1 v3 q1 vss vss nmos_lvt nfin=4 l=21n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)} $ two in series
N3n3 v3 q3 vss vss nmos_lvt nfin=4 l=21n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)} $ two in series
X3 x3 clk m3 q3 vdd vss div8_core

* STAGE 4: DIVIDER OUTPUT
X4i q3 clk x4 vdd vss div8_input
X4 x4 clk m0 q0 vdd vss div8_core

* STATE COPIES
* Taken on the falling edge of clk, so the sampler reads them half a ring cycle from any change.
Xc0i q0 clkb y0 vdd vss div8_input
Xc0 y0 clkb n0 c0 vdd vss div8_core
Xc1i q1 clkb y1 vdd vss div8_input
Xc1 y1 clkb n1 c1 vdd vss div8_core
Xc2i q2 clkb y2 vdd vss div8_input
Xc2 y2 clkb n2 c2 vdd vss div8_core
Xc3i q3 clkb y3 vdd vss div8_input
Xc3 y3 clkb n3 c3 vdd vss div8_core

* LOCAL WIRES
Cwclk clk vss {cwire}
Cwclkb clkb vss {cwire}
Cwrefbn refbn vss {cwire}
Cwrref rref vss {cwire}
Cwrx rx vss {cwire}
Cwrm rm vss {cwire}
Cwreset reset vss {cwire}
Cwu1 u1 vss {cwire}
Cww1 w1 vss {cwire}
Cwx1 x1 vss {cwire}
Cwm1 m1 vss {cwire}
Cwx2 x2 vss {cwire}
Cwm2 m2 vss {cwire}
Cwu3 u3 vss {cwire}
Cww3 w3 vss {cwire}
Cwv3 v3 vss {cwire}
Cwx3 x3 vss {cwire}
Cwm3 m3 vss {cwire}
Cwx4 x4 vss {cwire}
Cwm0 m0 vss {cwire}
Cwy0 y0 vss {cwire}
Cwn0 n0 vss {cwire}
Cwy1 y1 vss {cwire}
Cwn1 n1 vss {cwire}
Cwy2 y2 vss {cwire}
Cwn2 n2 vss {cwire}
Cwy3 y3 vss {cwire}
Cwn3 n3 vss {cwire}
.ends
