* div8: TSPC Johnson counter with a retimed synchronous reset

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

* DIVIDER
.subckt div8 clk rclk rst q0 q1 q2 q3 vdd vss

* RESET RETIMING ON RCLK
Nrpd ru rst vdd vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ retiming flop at minimum size
Nrpc rx rclk ru vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ minimum
Nrnd rx rst vss vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ minimum
Nryp ry rclk vdd vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ minimum
Nryx ry rx rsy vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ minimum
Nryc rsy rclk vss vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ minimum
Nrmp rstb ry vdd vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ minimum
Nrmc rstb rclk rsm vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ minimum
Nrmy rsm ry vss vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ minimum

* STAGE 1: NEXT = NOT Q0 AND NOT RESET
* Only this stage is reset. Zeros shift through the others, so four clk edges reach 0000 from any state.
N1pm u1 m0 vdd vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ as the plain input stage
N1pr u1 rstb vdd vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ as the plain input stage
N1pc x1 clk u1 vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ as the plain input stage
N1nm x1 m0 v1 vss nmos_lvt nfin=4 l=21n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)} $ two in series
N1nr v1 rstb vss vss nmos_lvt nfin=4 l=21n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)} $ two in series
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

* LOCAL WIRES
Cwru ru vss {cwire}
Cwrx rx vss {cwire}
Cwry ry vss {cwire}
Cwrsy rsy vss {cwire}
Cwrsm rsm vss {cwire}
Cwrstb rstb vss {cwire}
Cwu1 u1 vss {cwire}
Cwv1 v1 vss {cwire}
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
.ends
