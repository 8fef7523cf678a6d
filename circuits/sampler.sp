* sampler: seven TSPC flip-flops on the reference's falling edge, clocked through a replica of the ring's path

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

* TRIM LOAD
* An NMOS whose channel ends sit on ctl: with ctl low it loads node with its whole gate capacitance,
* with ctl high the channel never forms over the swing and the load drops to the overlap.
.subckt sampler_trim_load node ctl vss nfin=1
Nn ctl node ctl vss nmos_lvt nfin={nfin} l=21n asej={nfin*27n*44n} adej={nfin*27n*44n} psej={2*(nfin*27n+44n)} pdej={2*(nfin*27n+44n)}
.ends

.subckt sampler refb d0 d1 d2 d3 d4 dly0 dly1 dly2 dly3 q0 q1 q2 q3 q4 qe ql vdd vss offset_fins=4

* INJECTOR PATH REPLICA
* refb leaves the injector through the first stage of its pulse replica, as the pulse clock does, so the
* ring-stage delay of the start path is already in it. The falling edge of refb is inverted first, so
* every later stage switches in the injector's own direction. Sizes and loads follow the injector, the
* pulse inverter and segment drivers at half size with half their loads.
Nr0n r0 refb vss vss nmos_lvt nfin=8 l=21n asej={8*27n*44n} adej={8*27n*44n} psej={2*(8*27n+44n)} pdej={2*(8*27n+44n)} $ as the pulse clock driver
Nr0p r0 refb vdd vdd pmos_lvt nfin=8 l=21n asej={8*27n*44n} adej={8*27n*44n} psej={2*(8*27n+44n)} pdej={2*(8*27n+44n)} $ as the pulse clock driver
Nr0dn vss r0 vss vss nmos_lvt nfin=6 l=21n asej={6*27n*44n} adej={6*27n*44n} psej={2*(6*27n+44n)} pdej={2*(6*27n+44n)} $ clock inputs of the three control latches
Nr0dp vdd r0 vdd vdd pmos_lvt nfin=6 l=21n asej={6*27n*44n} adej={6*27n*44n} psej={2*(6*27n+44n)} pdej={2*(6*27n+44n)} $ clock inputs of the three control latches
Nr1a r1 r0 r1x vss nmos_lvt nfin=5 l=21n asej={5*27n*44n} adej={5*27n*44n} psej={2*(5*27n+44n)} pdej={2*(5*27n+44n)} $ pulse gate copy, clock input on top
Nr1b r1x vdd r1y vss nmos_lvt nfin=5 l=21n asej={5*27n*44n} adej={5*27n*44n} psej={2*(5*27n+44n)} pdej={2*(5*27n+44n)} $ pulse gate copy
Nr1c r1y vdd vss vss nmos_lvt nfin=5 l=21n asej={5*27n*44n} adej={5*27n*44n} psej={2*(5*27n+44n)} pdej={2*(5*27n+44n)} $ pulse gate copy
Nr1p r1 r0 vdd vdd pmos_lvt nfin=5 l=21n asej={5*27n*44n} adej={5*27n*44n} psej={2*(5*27n+44n)} pdej={2*(5*27n+44n)} $ pulse gate copy
Nr1q r1 vdd vdd vdd pmos_lvt nfin=10 l=21n asej={10*27n*44n} adej={10*27n*44n} psej={2*(10*27n+44n)} pdej={2*(10*27n+44n)} $ pulse gate copy, the two idle pull-ups
Nr2n r2 r1 vss vss nmos_lvt nfin=5 l=21n asej={5*27n*44n} adej={5*27n*44n} psej={2*(5*27n+44n)} pdej={2*(5*27n+44n)} $ pulse inverter copy at half size
Nr2p r2 r1 vdd vdd pmos_lvt nfin=5 l=21n asej={5*27n*44n} adej={5*27n*44n} psej={2*(5*27n+44n)} pdej={2*(5*27n+44n)} $ pulse inverter copy at half size
Nr3a r3 r2 r3x vss nmos_lvt nfin=6 l=21n asej={6*27n*44n} adej={6*27n*44n} psej={2*(6*27n+44n)} pdej={2*(6*27n+44n)} $ segment driver copy at half size
Nr3b r3x vdd vss vss nmos_lvt nfin=6 l=21n asej={6*27n*44n} adej={6*27n*44n} psej={2*(6*27n+44n)} pdej={2*(6*27n+44n)} $ segment driver copy at half size
Nr3p r3 r2 vdd vdd pmos_lvt nfin=6 l=21n asej={6*27n*44n} adej={6*27n*44n} psej={2*(6*27n+44n)} pdej={2*(6*27n+44n)} $ segment driver copy at half size
Nr3q r3 vdd vdd vdd pmos_lvt nfin=6 l=21n asej={6*27n*44n} adej={6*27n*44n} psej={2*(6*27n+44n)} pdej={2*(6*27n+44n)} $ segment driver copy, idle pull-up
Nr2dn vss r2 vss vss nmos_lvt nfin=3 l=21n asej={3*27n*44n} adej={3*27n*44n} psej={2*(3*27n+44n)} pdej={2*(3*27n+44n)} $ the two strength segment drivers, half size
Nr2dp vdd r2 vdd vdd pmos_lvt nfin=3 l=21n asej={3*27n*44n} adej={3*27n*44n} psej={2*(3*27n+44n)} pdej={2*(3*27n+44n)} $ the two strength segment drivers, half size
Nr3dn vss r3 vss vss nmos_lvt nfin=7 l=21n asej={7*27n*44n} adej={7*27n*44n} psej={2*(7*27n+44n)} pdej={2*(7*27n+44n)} $ half the pull-down gate inverter and base segment gates
Nr3dp vdd r3 vdd vdd pmos_lvt nfin=8 l=21n asej={8*27n*44n} adej={8*27n*44n} psej={2*(8*27n+44n)} pdej={2*(8*27n+44n)} $ half the pull-down gate inverter and base segment gates

* INJECTION EDGE
* The pull-up copies the injection device and drives a phase buffer input, in place of the ring node.
Nr4p r4 r3 vdd vdd pmos_lvt nfin=4 l=21n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)} $ injection device copy, base strength
Nr4n r4 r3 vss vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ restores the node, off the timed edge

* PHASE BUFFER REPLICA
Nr5n r5 r4 vss vss nmos_lvt nfin=20 l=21n asej={20*27n*44n} adej={20*27n*44n} psej={2*(20*27n+44n)} pdej={2*(20*27n+44n)} $ phase buffer input stage copy
Nr5p r5 r4 vdd vdd pmos_lvt nfin=20 l=21n asej={20*27n*44n} adej={20*27n*44n} psej={2*(20*27n+44n)} pdej={2*(20*27n+44n)} $ phase buffer input stage copy
Nr6n r6 r5 vss vss nmos_lvt nfin=12 l=21n asej={12*27n*44n} adej={12*27n*44n} psej={2*(12*27n+44n)} pdej={2*(12*27n+44n)} $ phase buffer output driver copy
Nr6p r6 r5 vdd vdd pmos_lvt nfin=13 l=21n asej={13*27n*44n} adej={13*27n*44n} psej={2*(13*27n+44n)} pdej={2*(13*27n+44n)} $ phase buffer output driver copy
Cr6 r6 vss {3f*cap_scale} $ lane sampler load of a phase output
Nr7n r7 r5 vss vss nmos_lvt nfin=12 l=21n asej={12*27n*44n} adej={12*27n*44n} psej={2*(12*27n+44n)} pdej={2*(12*27n+44n)} $ phase buffer tap driver copy
Nr7p r7 r5 vdd vdd pmos_lvt nfin=13 l=21n asej={13*27n*44n} adej={13*27n*44n} psej={2*(13*27n+44n)} pdej={2*(13*27n+44n)} $ phase buffer tap driver copy

* TAP CLOCK BUFFER REPLICA
Nrkn rk r7 vss vss nmos_lvt nfin=6 l=21n asej={6*27n*44n} adej={6*27n*44n} psej={2*(6*27n+44n)} pdej={2*(6*27n+44n)} $ tap clock buffer input copy
Nrkp rk r7 vdd vdd pmos_lvt nfin=6 l=21n asej={6*27n*44n} adej={6*27n*44n} psej={2*(6*27n+44n)} pdej={2*(6*27n+44n)} $ tap clock buffer input copy
Nrcn rc rk vss vss nmos_lvt nfin=16 l=21n asej={16*27n*44n} adej={16*27n*44n} psej={2*(16*27n+44n)} pdej={2*(16*27n+44n)} $ tap clock buffer output copy
Nrcp rc rk vdd vdd pmos_lvt nfin=16 l=21n asej={16*27n*44n} adej={16*27n*44n} psej={2*(16*27n+44n)} pdej={2*(16*27n+44n)} $ tap clock buffer output copy
Nrcdn vss rc vss vss nmos_lvt nfin=27 l=21n asej={27*27n*44n} adej={27*27n*44n} psej={2*(27*27n+44n)} pdej={2*(27*27n+44n)} $ rest of the divider clock load
Nrcdp vdd rc vdd vdd pmos_lvt nfin=26 l=21n asej={26*27n*44n} adej={26*27n*44n} psej={2*(26*27n+44n)} pdej={2*(26*27n+44n)} $ rest of the divider clock load

* DIVIDER CLOCK-TO-OUTPUT REPLICA, 3 TIMES THE DIVIDER'S OUTPUT STAGE
* Stage three of a divider flop with its y input held high, scaled with every load so that the delay
* stays the divider's. The restore device is gated from the node four stages earlier, so it is off
* before the clocked stack turns on, as in the divider.
Nr8c r8 rc r8s vss nmos_lvt nfin=9 l=21n asej={9*27n*44n} adej={9*27n*44n} psej={2*(9*27n+44n)} pdej={2*(9*27n+44n)} $ divider clocked device times 3
Nr8y r8s vdd vss vss nmos_lvt nfin=9 l=21n asej={9*27n*44n} adej={9*27n*44n} psej={2*(9*27n+44n)} pdej={2*(9*27n+44n)} $ divider y device times 3
Nr8p r8 r4 vdd vdd pmos_lvt nfin=6 l=21n asej={6*27n*44n} adej={6*27n*44n} psej={2*(6*27n+44n)} pdej={2*(6*27n+44n)} $ divider restore device times 3
Nr8dn vss r8 vss vss nmos_lvt nfin=6 l=21n asej={6*27n*44n} adej={6*27n*44n} psej={2*(6*27n+44n)} pdej={2*(6*27n+44n)} $ divider stage 1 gates on m times 3
Nr8dp vdd r8 vdd vdd pmos_lvt nfin=12 l=21n asej={12*27n*44n} adej={12*27n*44n} psej={2*(12*27n+44n)} pdej={2*(12*27n+44n)} $ divider stage 1 gates on m times 3
Nrqn rq r8 vss vss nmos_lvt nfin=6 l=21n asej={6*27n*44n} adej={6*27n*44n} psej={2*(6*27n+44n)} pdej={2*(6*27n+44n)} $ divider output inverter times 3
Nrqp rq r8 vdd vdd pmos_lvt nfin=9 l=21n asej={9*27n*44n} adej={9*27n*44n} psej={2*(9*27n+44n)} pdej={2*(9*27n+44n)} $ divider output inverter times 3
Nrqdn vss rq vss vss nmos_lvt nfin=10 l=21n asej={10*27n*44n} adej={10*27n*44n} psej={2*(10*27n+44n)} pdej={2*(10*27n+44n)} $ with the trim stage, three times the q0 load
Nrqdp vdd rq vdd vdd pmos_lvt nfin=10 l=21n asej={10*27n*44n} adej={10*27n*44n} psej={2*(10*27n+44n)} pdej={2*(10*27n+44n)} $ with the trim stage, three times the q0 load

* SAMPLE DELAY TRIM
* Binary gate loads on the node between two inverters, about 0.6 ps a step. Code 8 matches the copy
* in front of flop 0, so the trim moves delta both ways.
Ntan tm rq vss vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ sets the step with the unit load
Ntap tm rq vdd vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ sets the step with the unit load
Ntbn sclk tm vss vss nmos_lvt nfin=4 l=21n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)} $ drives flop 0 and the state clock buffer
Ntbp sclk tm vdd vdd pmos_lvt nfin=4 l=21n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)} $ drives flop 0 and the state clock buffer
Nti0n dlyb0 dly0 vss vss nmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)} $ minimum
Nti0p dlyb0 dly0 vdd vdd pmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)} $ minimum
Nti1n dlyb1 dly1 vss vss nmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)} $ minimum
Nti1p dlyb1 dly1 vdd vdd pmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)} $ minimum
Nti2n dlyb2 dly2 vss vss nmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)} $ minimum
Nti2p dlyb2 dly2 vdd vdd pmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)} $ minimum
Nti3n dlyb3 dly3 vss vss nmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)} $ minimum
Nti3p dlyb3 dly3 vdd vdd pmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)} $ minimum
Xtrim0 tm dlyb0 vss sampler_trim_load nfin=3
Xtrim1 tm dlyb1 vss sampler_trim_load nfin=6
Xtrim2 tm dlyb2 vss sampler_trim_load nfin=13
Xtrim3 tm dlyb3 vss sampler_trim_load nfin=31 $ the largest load gives less per fin

* DIVIDER OUTPUT BIT
* Two loaded inverters delay d0 by what the sample clock carries and the injection clock does not:
* the reference buffer stage, the injection edge stage and the flop's own late decision, and also by
* the lead of the locked ring edge on the injection gate. offset_fins is the retune knob for a new
* injector lock point, 0.6 to 0.7 ps per fin at tt. A copy of the trim stage at code 8 follows.
Ndan da d0 vss vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ same input load as a flop data pin
Ndap da d0 vdd vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ same input load as a flop data pin
Ndadn vss da vss vss nmos_lvt nfin={offset_fins} l=21n asej={offset_fins*27n*44n} adej={offset_fins*27n*44n} psej={2*(offset_fins*27n+44n)} pdej={2*(offset_fins*27n+44n)} $ offset trim, includes the injection lock point
Ndadp vdd da vdd vdd pmos_lvt nfin={offset_fins} l=21n asej={offset_fins*27n*44n} adej={offset_fins*27n*44n} psej={2*(offset_fins*27n+44n)} pdej={2*(offset_fins*27n+44n)} $ offset trim, includes the injection lock point
Ndmn dm da vss vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ minimum
Ndmp dm da vdd vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ minimum
Ndmdn vss dm vss vss nmos_lvt nfin=18 l=21n asej={18*27n*44n} adej={18*27n*44n} psej={2*(18*27n+44n)} pdej={2*(18*27n+44n)} $ second half of the delay, with the trim copy
Ndmdp vdd dm vdd vdd pmos_lvt nfin=18 l=21n asej={18*27n*44n} adej={18*27n*44n} psej={2*(18*27n+44n)} pdej={2*(18*27n+44n)} $ second half of the delay, with the trim copy
Ndtn dt dm vss vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ trim stage copy
Ndtp dt dm vdd vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ trim stage copy
Ndbn db dt vss vss nmos_lvt nfin=4 l=21n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)} $ trim stage copy
Ndbp db dt vdd vdd pmos_lvt nfin=4 l=21n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)} $ trim stage copy
Xcopy0 dt vdd vss sampler_trim_load nfin=3
Xcopy1 dt vdd vss sampler_trim_load nfin=6
Xcopy2 dt vdd vss sampler_trim_load nfin=13
Xcopy3 dt vss vss sampler_trim_load nfin=31
Ndbdn vss db vss vss nmos_lvt nfin=7 l=21n asej={7*27n*44n} adej={7*27n*44n} psej={2*(7*27n+44n)} pdej={2*(7*27n+44n)} $ the clock's extra load, state clock buffer and flop clock, one fin for the window taps
Ndbdp vdd db vdd vdd pmos_lvt nfin=4 l=21n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)} $ the clock's extra load, state clock buffer and flop clock
Xflop0 db sclk q0 vdd vss sampler_flop

* DIVIDER STATE BITS
* The divider's half-cycle copies change half a ring cycle from the sampled edge, so a plain buffer
* clocks them.
Nc1n c1 sclk vss vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ minimum
Nc1p c1 sclk vdd vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ minimum
Nc2n sclk2 c1 vss vss nmos_lvt nfin=6 l=21n asej={6*27n*44n} adej={6*27n*44n} psej={2*(6*27n+44n)} pdej={2*(6*27n+44n)} $ four clock inputs
Nc2p sclk2 c1 vdd vdd pmos_lvt nfin=6 l=21n asej={6*27n*44n} adej={6*27n*44n} psej={2*(6*27n+44n)} pdej={2*(6*27n+44n)} $ four clock inputs
Xflop1 d1 sclk2 q1 vdd vss sampler_flop
Xflop2 d2 sclk2 q2 vdd vss sampler_flop
Xflop3 d3 sclk2 q3 vdd vss sampler_flop
Xflop4 d4 sclk2 q4 vdd vss sampler_flop

* WINDOW FLOPS
* The early flop takes a delayed copy of db on a plain copy of sclk, and the late flop a plain copy of db
* on a delayed copy of sclk, so the window follows the delay code. sclk and db each feed one 2-fin
* inverter, so flop 0's two paths gain the same load. The delay is a PMOS pass device that carries the
* timed falling edge with little overdrive. Its delay moves far less over the corners than an
* inverter's, which scales by 1.3 at ss and 0.8 at ff.
Nwc1n wc1 sclk vss vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ same load on sclk as on db
Nwc1p wc1 sclk vdd vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ same load on sclk as on db
Nwd1n wd1 db vss vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ same load on db as on sclk
Nwd1p wd1 db vdd vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ same load on db as on sclk
Nwcen wce wc1 vss vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ matches the data side
Nwcep wce wc1 vdd vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ matches the data side
Nwdln wdl wd1 vss vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ matches the clock side
Nwdlp wdl wd1 vdd vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ matches the clock side
Nwdldn vss wdl vss vss nmos_lvt nfin=4 l=21n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)} $ with the data pin, a flop clock load
Nwdldp vdd wdl vdd vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ with the data pin, a flop clock load
Nwcp wcp vss wc1 vdd pmos_lvt nfin=10 l=21n asej={10*27n*44n} adej={10*27n*44n} psej={2*(10*27n+44n)} pdej={2*(10*27n+44n)} $ 10 fins set the window near 7.5 ps
Nwdp wdp vss wd1 vdd pmos_lvt nfin=10 l=21n asej={10*27n*44n} adej={10*27n*44n} psej={2*(10*27n+44n)} pdej={2*(10*27n+44n)} $ 10 fins set the window near 7.5 ps
Nwcln wcl wcp vss vss nmos_lvt nfin=4 l=21n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)} $ restores the low level, a sharp edge for the late clock
Nwclp wcl wcp vdd vdd pmos_lvt nfin=4 l=21n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)} $ restores the low level, a sharp edge for the late clock
Nwcldn vss wcl vss vss nmos_lvt nfin=3 l=21n asej={3*27n*44n} adej={3*27n*44n} psej={2*(3*27n+44n)} pdej={2*(3*27n+44n)} $ trims the late side
Nwcldp vdd wcl vdd vdd pmos_lvt nfin=3 l=21n asej={3*27n*44n} adej={3*27n*44n} psej={2*(3*27n+44n)} pdej={2*(3*27n+44n)} $ trims the late side
Nwden wde wdp vss vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ restores the pass device's low level
Nwdep wde wdp vdd vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ restores the pass device's low level
Nwdedn vss wde vss vss nmos_lvt nfin=5 l=21n asej={5*27n*44n} adej={5*27n*44n} psej={2*(5*27n+44n)} pdej={2*(5*27n+44n)} $ trims the early side
Nwdedp vdd wde vdd vdd pmos_lvt nfin=3 l=21n asej={3*27n*44n} adej={3*27n*44n} psej={2*(3*27n+44n)} pdej={2*(3*27n+44n)} $ trims the early side
Xflope wde wce qe vdd vss sampler_flop
Xflopl wdl wcl ql vdd vss sampler_flop

* LOCAL WIRES
Cwda da vss {cwire}
Cwdm dm vss {cwire}
Cwdt dt vss {cwire}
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
Cwrk rk vss {cwire}
Cwrc rc vss {cwire}
Cwr8s r8s vss {cwire}
Cwtm tm vss {cwire}
Cwsclk sclk vss {cwire}
Cwdlyb0 dlyb0 vss {cwire}
Cwdlyb1 dlyb1 vss {cwire}
Cwdlyb2 dlyb2 vss {cwire}
Cwdlyb3 dlyb3 vss {cwire}
Cwc1 c1 vss {cwire}
Cwsclk2 sclk2 vss {cwire}
Cwwc1 wc1 vss {cwire}
Cwwd1 wd1 vss {cwire}
Cwwce wce vss {cwire}
Cwwdl wdl vss {cwire}
Cwwcp wcp vss {cwire}
Cwwdp wdp vss {cwire}
Cwwcl wcl vss {cwire}
Cwwde wde vss {cwire}
Cwr8 r8 vss {3*cwire} $ scaled with the stage
Cwrq rq vss {3*cwire} $ scaled with the stage
.ends
