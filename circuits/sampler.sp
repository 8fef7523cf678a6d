* sampler: four TSPC flip-flops on the reference's falling edge, clocked through a replica of the ring's path

* FLIP-FLOP WITH KEEPERS
* The outputs must hold for a whole reference cycle, so y and m carry weak keepers that the clocked
* stacks overpower. Sizes are minimum except where the keepers must lose.
.subckt sampler_flop d clk q vdd vss
Npd u d vdd vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ minimum
Npc x clk u vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ minimum
Nnd x d vss vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ minimum
Nyp y clk vdd vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ minimum
Nyx y x sy vss nmos_lvt nfin=3 l=21n asej={3*27n*44n} adej={3*27n*44n} psej={2*(3*27n+44n)} pdej={2*(3*27n+44n)} $ beats the y keeper
Nyc sy clk vss vss nmos_lvt nfin=3 l=21n asej={3*27n*44n} adej={3*27n*44n} psej={2*(3*27n+44n)} pdej={2*(3*27n+44n)} $ beats the y keeper, at the rail so y shares no charge
Nykp y m vdd vdd pmos_lvt nfin=1 l=42n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)} $ weak keeper
Nmp m y vdd vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ beats the m keeper
Nmc m clk sm vss nmos_lvt nfin=3 l=21n asej={3*27n*44n} adej={3*27n*44n} psej={2*(3*27n+44n)} pdej={2*(3*27n+44n)} $ beats the m keeper
Nmy sm y vss vss nmos_lvt nfin=3 l=21n asej={3*27n*44n} adej={3*27n*44n} psej={2*(3*27n+44n)} pdej={2*(3*27n+44n)} $ beats the m keeper
Nqn q m vss vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ drives a 2-fin logic input
Nqp q m vdd vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ drives a 2-fin logic input
Nkn m q vss vss nmos_lvt nfin=1 l=42n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)} $ weak keeper
Nkp m q vdd vdd pmos_lvt nfin=1 l=42n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)} $ weak keeper
Cwu u vss {cwire}
Cwx x vss {cwire}
Cwy y vss {cwire}
Cwsy sy vss {cwire}
Cwm m vss {cwire}
Cwsm sm vss {cwire}
.ends

.subckt sampler refb d0 d1 d2 d3 q0 q1 q2 q3 vdd vss

* INJECTOR PATH REPLICA
* The falling edge of refb is inverted first, so every later stage switches in the injector's own direction.
* Sizes and loads are copied from the injector, stage by stage.
Nr0n r0 refb vss vss nmos_lvt nfin=8 l=21n asej={8*27n*44n} adej={8*27n*44n} psej={2*(8*27n+44n)} pdej={2*(8*27n+44n)} $ as the pulse clock driver
Nr0p r0 refb vdd vdd pmos_lvt nfin=8 l=21n asej={8*27n*44n} adej={8*27n*44n} psej={2*(8*27n+44n)} pdej={2*(8*27n+44n)} $ as the pulse clock driver
Nr0dn vss r0 vss vss nmos_lvt nfin=6 l=21n asej={6*27n*44n} adej={6*27n*44n} psej={2*(6*27n+44n)} pdej={2*(6*27n+44n)} $ clock inputs of the three control latches
Nr0dp vdd r0 vdd vdd pmos_lvt nfin=6 l=21n asej={6*27n*44n} adej={6*27n*44n} psej={2*(6*27n+44n)} pdej={2*(6*27n+44n)} $ clock inputs of the three control latches
Nr1a r1 r0 r1x vss nmos_lvt nfin=4 l=21n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)} $ pulse gate copy, clock input on top
Nr1b r1x vdd r1y vss nmos_lvt nfin=4 l=21n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)} $ pulse gate copy
Nr1c r1y vdd vss vss nmos_lvt nfin=4 l=21n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)} $ pulse gate copy
Nr1p r1 r0 vdd vdd pmos_lvt nfin=4 l=21n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)} $ pulse gate copy
Nr1q r1 vdd vdd vdd pmos_lvt nfin=8 l=21n asej={8*27n*44n} adej={8*27n*44n} psej={2*(8*27n+44n)} pdej={2*(8*27n+44n)} $ pulse gate copy, the two idle pull-ups
Nr2n r2 r1 vss vss nmos_lvt nfin=4 l=21n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)} $ pulse inverter copy
Nr2p r2 r1 vdd vdd pmos_lvt nfin=4 l=21n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)} $ pulse inverter copy
Nr3a r3 r2 r3x vss nmos_lvt nfin=4 l=21n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)} $ segment driver copy
Nr3b r3x vdd vss vss nmos_lvt nfin=4 l=21n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)} $ segment driver copy
Nr3p r3 r2 vdd vdd pmos_lvt nfin=4 l=21n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)} $ segment driver copy
Nr3q r3 vdd vdd vdd pmos_lvt nfin=4 l=21n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)} $ segment driver copy, idle pull-up
Nr2dn vss r2 vss vss nmos_lvt nfin=4 l=21n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)} $ the two strength segment drivers
Nr2dp vdd r2 vdd vdd pmos_lvt nfin=4 l=21n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)} $ the two strength segment drivers
Nr3dn vss r3 vss vss nmos_lvt nfin=4 l=21n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)} $ the pull-down gate inverter
Nr3dp vdd r3 vdd vdd pmos_lvt nfin=4 l=21n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)} $ the pull-down gate inverter

* INJECTION EDGE
* The pull-up copies the injection device and drives a phase buffer input, in place of the ring node.
Nr4p r4 r3 vdd vdd pmos_lvt nfin=4 l=21n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)} $ injection device copy, base strength
Nr4n r4 r3 vss vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ restores the node, off the timed edge

* PHASE BUFFER REPLICA
Nr5n r5 r4 vss vss nmos_lvt nfin=8 l=21n asej={8*27n*44n} adej={8*27n*44n} psej={2*(8*27n+44n)} pdej={2*(8*27n+44n)} $ phase buffer input stage copy
Nr5p r5 r4 vdd vdd pmos_lvt nfin=8 l=21n asej={8*27n*44n} adej={8*27n*44n} psej={2*(8*27n+44n)} pdej={2*(8*27n+44n)} $ phase buffer input stage copy
Nr6n r6 r5 vss vss nmos_lvt nfin=8 l=21n asej={8*27n*44n} adej={8*27n*44n} psej={2*(8*27n+44n)} pdej={2*(8*27n+44n)} $ phase buffer output driver copy
Nr6p r6 r5 vdd vdd pmos_lvt nfin=9 l=21n asej={9*27n*44n} adej={9*27n*44n} psej={2*(9*27n+44n)} pdej={2*(9*27n+44n)} $ phase buffer output driver copy
Cr6 r6 vss {3f*cap_scale} $ lane sampler load of a phase output
Nr7n r7 r5 vss vss nmos_lvt nfin=8 l=21n asej={8*27n*44n} adej={8*27n*44n} psej={2*(8*27n+44n)} pdej={2*(8*27n+44n)} $ phase buffer tap driver copy
Nr7p r7 r5 vdd vdd pmos_lvt nfin=9 l=21n asej={9*27n*44n} adej={9*27n*44n} psej={2*(9*27n+44n)} pdej={2*(9*27n+44n)} $ phase buffer tap driver copy

* DIVIDER CLOCK-TO-OUTPUT REPLICA, 3 TIMES THE DIVIDER'S OUTPUT STAGE
* Stage three of a divider flop with its y input held high, scaled with every load so that the delay
* stays the divider's. The restore device is gated from the node two stages earlier, so it is off
* before the clocked stack turns on, as in the divider.
Nr7dn vss r7 vss vss nmos_lvt nfin=19 l=21n asej={19*27n*44n} adej={19*27n*44n} psej={2*(19*27n+44n)} pdej={2*(19*27n+44n)} $ rest of the divider clock load
Nr7dp vdd r7 vdd vdd pmos_lvt nfin=16 l=21n asej={16*27n*44n} adej={16*27n*44n} psej={2*(16*27n+44n)} pdej={2*(16*27n+44n)} $ rest of the divider clock load
Nr8c r8 r7 r8s vss nmos_lvt nfin=9 l=21n asej={9*27n*44n} adej={9*27n*44n} psej={2*(9*27n+44n)} pdej={2*(9*27n+44n)} $ divider clocked device times 3
Nr8y r8s vdd vss vss nmos_lvt nfin=9 l=21n asej={9*27n*44n} adej={9*27n*44n} psej={2*(9*27n+44n)} pdej={2*(9*27n+44n)} $ divider y device times 3
Nr8p r8 r4 vdd vdd pmos_lvt nfin=6 l=21n asej={6*27n*44n} adej={6*27n*44n} psej={2*(6*27n+44n)} pdej={2*(6*27n+44n)} $ divider restore device times 3
Nr8dn vss r8 vss vss nmos_lvt nfin=12 l=21n asej={12*27n*44n} adej={12*27n*44n} psej={2*(12*27n+44n)} pdej={2*(12*27n+44n)} $ divider first-stage gates on m times 3
Nr8dp vdd r8 vdd vdd pmos_lvt nfin=6 l=21n asej={6*27n*44n} adej={6*27n*44n} psej={2*(6*27n+44n)} pdej={2*(6*27n+44n)} $ divider first-stage gates on m times 3
Nsclkn sclk r8 vss vss nmos_lvt nfin=6 l=21n asej={6*27n*44n} adej={6*27n*44n} psej={2*(6*27n+44n)} pdej={2*(6*27n+44n)} $ divider output inverter times 3; sample clock plus the state-bit buffer weigh three data pins
Nsclkp sclk r8 vdd vdd pmos_lvt nfin=9 l=21n asej={9*27n*44n} adej={9*27n*44n} psej={2*(9*27n+44n)} pdej={2*(9*27n+44n)} $ divider output inverter times 3; sample clock plus the state-bit buffer weigh three data pins

* DIVIDER OUTPUT BIT
* Two loaded inverters delay d0 by what the sample clock carries and the injection clock does not:
* the reference buffer stage, the injection edge stage and the flop's own late decision. They also
* take the 6.7 ps by which the locked ring edge leads the injection gate at tt. The first inverter's
* dummy load trims the offset, about 0.66 ps per fin at tt.
Ndan da d0 vss vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ same input load as a flop data pin
Ndap da d0 vdd vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ same input load as a flop data pin
Ndadn vss da vss vss nmos_lvt nfin=14 l=21n asej={14*27n*44n} adej={14*27n*44n} psej={2*(14*27n+44n)} pdej={2*(14*27n+44n)} $ offset trim, includes the injection lock point
Ndadp vdd da vdd vdd pmos_lvt nfin=14 l=21n asej={14*27n*44n} adej={14*27n*44n} psej={2*(14*27n+44n)} pdej={2*(14*27n+44n)} $ offset trim, includes the injection lock point
Ndbn db da vss vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ minimum
Ndbp db da vdd vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ minimum
Ndbdn vss db vss vss nmos_lvt nfin=8 l=21n asej={8*27n*44n} adej={8*27n*44n} psej={2*(8*27n+44n)} pdej={2*(8*27n+44n)} $ second half of the delay
Ndbdp vdd db vdd vdd pmos_lvt nfin=8 l=21n asej={8*27n*44n} adej={8*27n*44n} psej={2*(8*27n+44n)} pdej={2*(8*27n+44n)} $ second half of the delay
Xflop0 db sclk q0 vdd vss sampler_flop

* DIVIDER STATE BITS
* These bits are a ring cycle away from any edge when aligned, so a plain buffer clocks them.
Nc1n c1 sclk vss vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ minimum
Nc1p c1 sclk vdd vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ minimum
Nc2n sclk2 c1 vss vss nmos_lvt nfin=4 l=21n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)} $ three clock inputs
Nc2p sclk2 c1 vdd vdd pmos_lvt nfin=4 l=21n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)} $ three clock inputs
Xflop1 d1 sclk2 q1 vdd vss sampler_flop
Xflop2 d2 sclk2 q2 vdd vss sampler_flop
Xflop3 d3 sclk2 q3 vdd vss sampler_flop

* LOCAL WIRES
Cwda da vss {cwire}
Cwdb db vss {cwire}
Cwr0 r0 vss {cwire}
Cwr1 r1 vss {cwire}
Cwr1x r1x vss {cwire}
Cwr1y r1y vss {cwire}
Cwr2 r2 vss {cwire}
Cwr3 r3 vss {cwire}
Cwr3x r3x vss {cwire}
Cwr4 r4 vss {cwire}
Cwr5 r5 vss {cwire}
Cwr6 r6 vss {cwire}
Cwr7 r7 vss {cwire}
Cwr8s r8s vss {cwire}
Cwc1 c1 vss {cwire}
Cwsclk2 sclk2 vss {cwire}
Cwr8 r8 vss {3*cwire} $ scaled with the stage
Cwsclk sclk vss {3*cwire} $ scaled with the stage
.ends
