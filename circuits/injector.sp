* injector: reference buffer and pulse injection into ring stage 0

* INVERTER
.subckt injector_inv a y vdd vss nfin=2
Nn y a vss vss nmos_lvt nfin={nfin} l=21n asej={nfin*27n*44n} adej={nfin*27n*44n} psej={2*(nfin*27n+44n)} pdej={2*(nfin*27n+44n)}
Np y a vdd vdd pmos_lvt nfin={nfin} l=21n asej={nfin*27n*44n} adej={nfin*27n*44n} psej={2*(nfin*27n+44n)} pdej={2*(nfin*27n+44n)}
.ends

* TWO-INPUT NAND
.subckt injector_nand2 a b y vdd vss nfin=2
Nna y a x vss nmos_lvt nfin={nfin} l=21n asej={nfin*27n*44n} adej={nfin*27n*44n} psej={2*(nfin*27n+44n)} pdej={2*(nfin*27n+44n)}
Nnb x b vss vss nmos_lvt nfin={nfin} l=21n asej={nfin*27n*44n} adej={nfin*27n*44n} psej={2*(nfin*27n+44n)} pdej={2*(nfin*27n+44n)}
Npa y a vdd vdd pmos_lvt nfin={nfin} l=21n asej={nfin*27n*44n} adej={nfin*27n*44n} psej={2*(nfin*27n+44n)} pdej={2*(nfin*27n+44n)}
Npb y b vdd vdd pmos_lvt nfin={nfin} l=21n asej={nfin*27n*44n} adej={nfin*27n*44n} psej={2*(nfin*27n+44n)} pdej={2*(nfin*27n+44n)}
Cwx x vss {cwire}
.ends

* THREE-INPUT NAND
.subckt injector_nand3 a b c y vdd vss nfin=2
Nna y a x1 vss nmos_lvt nfin={nfin} l=21n asej={nfin*27n*44n} adej={nfin*27n*44n} psej={2*(nfin*27n+44n)} pdej={2*(nfin*27n+44n)}
Nnb x1 b x2 vss nmos_lvt nfin={nfin} l=21n asej={nfin*27n*44n} adej={nfin*27n*44n} psej={2*(nfin*27n+44n)} pdej={2*(nfin*27n+44n)}
Nnc x2 c vss vss nmos_lvt nfin={nfin} l=21n asej={nfin*27n*44n} adej={nfin*27n*44n} psej={2*(nfin*27n+44n)} pdej={2*(nfin*27n+44n)}
Npa y a vdd vdd pmos_lvt nfin={nfin} l=21n asej={nfin*27n*44n} adej={nfin*27n*44n} psej={2*(nfin*27n+44n)} pdej={2*(nfin*27n+44n)}
Npb y b vdd vdd pmos_lvt nfin={nfin} l=21n asej={nfin*27n*44n} adej={nfin*27n*44n} psej={2*(nfin*27n+44n)} pdej={2*(nfin*27n+44n)}
Npc y c vdd vdd pmos_lvt nfin={nfin} l=21n asej={nfin*27n*44n} adej={nfin*27n*44n} psej={2*(nfin*27n+44n)} pdej={2*(nfin*27n+44n)}
Cwx1 x1 vss {cwire}
Cwx2 x2 vss {cwire}
.ends

* LATCH, TRANSPARENT WHILE CLK IS LOW
* minimum logic devices, 2 fins
.subckt injector_latch d q qb clk clkb vdd vss
Npi1 xp1 d vdd vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Npi2 qb clk xp1 vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Nni2 qb clkb xn1 vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Nni1 xn1 d vss vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Npo q qb vdd vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Nno q qb vss vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Npf1 xp2 q vdd vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Npf2 qb clkb xp2 vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Nnf2 qb clk xn2 vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Nnf1 xn2 q vss vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Cwxp1 xp1 vss {cwire}
Cwxn1 xn1 vss {cwire}
Cwxp2 xp2 vss {cwire}
Cwxn2 xn2 vss {cwire}
.ends

* PULL-UP AND PULL-DOWN SEGMENTS
* base 4 fins, str0 adds 1 and str1 adds 2, so the codes give 4 to 7 fins; beyond 7 the retard
* breaks the 0.08 UI cap while the advance hardly grows
.subckt injector_pull_up node gbase gstr0 gstr1 vdd
Nbase node gbase vdd vdd pmos_lvt nfin=4 l=21n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)}
Nstr0 node gstr0 vdd vdd pmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)}
Nstr1 node gstr1 vdd vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
.ends

.subckt injector_pull_down node gbase gstr0 gstr1 vss
Nbase node gbase vss vss nmos_lvt nfin=4 l=21n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)}
Nstr0 node gstr0 vss vss nmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)}
Nstr1 node gstr1 vss vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
.ends

* DUMMY SEGMENTS
* One device, held off, stands for the three segments: the same 7 fins and the junction perimeter of
* three devices, so the node load matches while the simulation carries a third of the devices.
.subckt injector_up_dummy node vdd
Nup node vdd vdd vdd pmos_lvt nfin=7 l=21n asej={7*27n*44n} adej={7*27n*44n} psej={2*(7*27n+3*44n)} pdej={2*(7*27n+3*44n)}
.ends

.subckt injector_down_dummy node vss
Ndown node vss vss vss nmos_lvt nfin=7 l=21n asej={7*27n*44n} adej={7*27n*44n} psej={2*(7*27n+3*44n)} pdej={2*(7*27n+3*44n)}
.ends

* REPLICA OF THE RING STAGE
* Device for device the ring's own stage, so the pulse width tracks the period; keep it equal to circuits/ring.sp.
.subckt injector_replica_inverter a y vsp vsn vdd vss nfin=16 l=30n
Nn y a vsn vss nmos_lvt nfin={nfin} l={l} asej={nfin*27n*44n} adej={nfin*27n*44n} psej={2*(nfin*27n+44n)} pdej={2*(nfin*27n+44n)}
Np y a vsp vdd pmos_lvt nfin={nfin} l={l} asej={nfin*27n*44n} adej={nfin*27n*44n} psej={2*(nfin*27n+44n)} pdej={2*(nfin*27n+44n)}
.ends

.subckt injector_replica_band node band0 band1 band2 band3 band4 vss
C0 node s0 {0.8f*cap_scale}
N0 s0 band0 vss vss nmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)}
C1 node s1 {1.6f*cap_scale}
N1 s1 band1 vss vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
C2 node s2 {3.2f*cap_scale}
N2 s2 band2 vss vss nmos_lvt nfin=4 l=21n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)}
C3 node s3 {6.4f*cap_scale}
N3 s3 band3 vss vss nmos_lvt nfin=8 l=21n asej={8*27n*44n} adej={8*27n*44n} psej={2*(8*27n+44n)} pdej={2*(8*27n+44n)}
C4 node s4 {12.8f*cap_scale}
N4 s4 band4 vss vss nmos_lvt nfin=16 l=21n asej={16*27n*44n} adej={16*27n*44n} psej={2*(16*27n+44n)} pdej={2*(16*27n+44n)}
Cw0 s0 vss {cwire}
Cw1 s1 vss {cwire}
Cw2 s2 vss {cwire}
Cw3 s3 vss {cwire}
Cw4 s4 vss {cwire}
.ends

.subckt injector_replica_stage inp inn outp outn band0 band1 band2 band3 band4 vtn vtp vdd vss
* 20 fins, above the 16 that 0.35 ps of stage-delay sigma needs, so the buffer and injector loads
* weigh less; near-minimum channel because 4.0 GHz at ss needs the speed
Xmainp inp outp vsp vsn vdd vss injector_replica_inverter nfin=20 l=21n
Xmainn inn outn vsp vsn vdd vss injector_replica_inverter nfin=20 l=21n
* keepers at a fifth of the main pair hold the rails complementary without stalling the edge
Xkeepp outn outp vsp vsn vdd vss injector_replica_inverter nfin=4 l=21n
Xkeepn outp outn vsp vsn vdd vss injector_replica_inverter nfin=4 l=21n

* fixed footer and header set the slowest trim; the trimmed pair adds about 13 % of frequency
* at full gate drive, and 30 nm keeps their flicker noise down
Nfixn vsn vdd vss vss nmos_lvt nfin=36 l=30n asej={36*27n*44n} adej={36*27n*44n} psej={2*(36*27n+44n)} pdej={2*(36*27n+44n)}
Ntrimn vsn vtn vss vss nmos_lvt nfin=22 l=30n asej={22*27n*44n} adej={22*27n*44n} psej={2*(22*27n+44n)} pdej={2*(22*27n+44n)}
Nfixp vsp vss vdd vdd pmos_lvt nfin=36 l=30n asej={36*27n*44n} adej={36*27n*44n} psej={2*(36*27n+44n)} pdej={2*(36*27n+44n)}
Ntrimp vsp vtp vdd vdd pmos_lvt nfin=22 l=30n asej={22*27n*44n} adej={22*27n*44n} psej={2*(22*27n+44n)} pdej={2*(22*27n+44n)}

Xbandp outp band0 band1 band2 band3 band4 vss injector_replica_band
Xbandn outn band0 band1 band2 band3 band4 vss injector_replica_band
Cwvsp vsp vss {cwire}
Cwvsn vsn vss {cwire}
.ends

* REPLICA RING STAGES
* Three ring stages, each output carrying two more ring-node loads (next stage input, phase buffer
* input, band bank, dummy segments and wire), give about half the ring period: 0.49 to 0.51 over
* bands 0 to 16 at tt, 0.52 at ss and 0.47 at ff near 4 GHz. Two stages with heavier loads drifted
* by 30 % over the bands. The next-stage load copies the ring's 20-fin main inverter.
.subckt injector_replica inp inn outp outn band0 band1 band2 band3 band4 vtn vtp vdd vss
Xs1 inp inn ap an band0 band1 band2 band3 band4 vtn vtp vdd vss injector_replica_stage
Xs2 ap an bp bn band0 band1 band2 band3 band4 vtn vtp vdd vss injector_replica_stage
Xs3 bp bn outp outn band0 band1 band2 band3 band4 vtn vtp vdd vss injector_replica_stage
Xnap ap nxap vdd vss vdd vss injector_replica_inverter nfin=20 l=21n m=2
Xbap ap bxap vdd vss vdd vss injector_replica_inverter nfin=8 l=21n m=2
Xcap ap band0 band1 band2 band3 band4 vss injector_replica_band m=2
Xuap ap vdd injector_up_dummy m=2
Xdap ap vss injector_down_dummy m=2
Xnan an nxan vdd vss vdd vss injector_replica_inverter nfin=20 l=21n m=2
Xban an bxan vdd vss vdd vss injector_replica_inverter nfin=8 l=21n m=2
Xcan an band0 band1 band2 band3 band4 vss injector_replica_band m=2
Xuan an vdd injector_up_dummy m=2
Xdan an vss injector_down_dummy m=2
Xnbp bp nxbp vdd vss vdd vss injector_replica_inverter nfin=20 l=21n m=2
Xbbp bp bxbp vdd vss vdd vss injector_replica_inverter nfin=8 l=21n m=2
Xcbp bp band0 band1 band2 band3 band4 vss injector_replica_band m=2
Xubp bp vdd injector_up_dummy m=2
Xdbp bp vss injector_down_dummy m=2
Xnbn bn nxbn vdd vss vdd vss injector_replica_inverter nfin=20 l=21n m=2
Xbbn bn bxbn vdd vss vdd vss injector_replica_inverter nfin=8 l=21n m=2
Xcbn bn band0 band1 band2 band3 band4 vss injector_replica_band m=2
Xubn bn vdd injector_up_dummy m=2
Xdbn bn vss injector_down_dummy m=2
Xnoutp outp nxoutp vdd vss vdd vss injector_replica_inverter nfin=20 l=21n m=2
Xboutp outp bxoutp vdd vss vdd vss injector_replica_inverter nfin=8 l=21n m=2
Xcoutp outp band0 band1 band2 band3 band4 vss injector_replica_band m=2
Xuoutp outp vdd injector_up_dummy m=2
Xdoutp outp vss injector_down_dummy m=2
Xnoutn outn nxoutn vdd vss vdd vss injector_replica_inverter nfin=20 l=21n m=2
Xboutn outn bxoutn vdd vss vdd vss injector_replica_inverter nfin=8 l=21n m=2
Xcoutn outn band0 band1 band2 band3 band4 vss injector_replica_band m=2
Xuoutn outn vdd injector_up_dummy m=2
Xdoutn outn vss injector_down_dummy m=2
Cxap ap vss {2*cwire}
Cxan an vss {2*cwire}
Cxbp bp vss {2*cwire}
Cxbn bn vss {2*cwire}
Cxoutp outp vss {2*cwire}
Cxoutn outn vss {2*cwire}
Cwap ap vss {cwire}
Cwan an vss {cwire}
Cwbp bp vss {cwire}
Cwbn bn vss {cwire}
Cwnxap nxap vss {cwire}
Cwbxap bxap vss {cwire}
Cwnxan nxan vss {cwire}
Cwbxan bxan vss {cwire}
Cwnxbp nxbp vss {cwire}
Cwbxbp bxbp vss {cwire}
Cwnxbn nxbn vss {cwire}
Cwbxbn bxbn vss {cwire}
Cwnxoutp nxoutp vss {cwire}
Cwbxoutp bxoutp vss {cwire}
Cwnxoutn nxoutn vss {cwire}
Cwbxoutn bxoutn vss {cwire}
.ends

* INJECTOR
.subckt injector ref inj_en str0 str1 band0 band1 band2 band3 band4 vtn vtp p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 refb vdd vss

* REFERENCE BUFFER
* input 12 fins for a sharp edge into a fanout of about 3
Xbin ref refn vdd vss injector_inv nfin=12
* refb drives the sampler clock and one logic clock input
Xbout refn refb vdd vss injector_inv nfin=8
Xbclk refn rclk vdd vss injector_inv nfin=8 $ pulse gate and latch clocks
Xbrp refn rrep vdd vss injector_inv nfin=8 $ replica input, 40 gate fins
Xbrx refn rrepx vdd vss injector_inv nfin=4 $ complement one gate later
Xbrn rrepx rrepn vdd vss injector_inv nfin=8 $ replica input, 40 gate fins

* ENABLE AND STRENGTH LATCHES
* The control bits change just after the reference's rising edge, in the middle of the pulse.
* They are latched while ref is low so that every pulse is whole.
Xlen inj_en enq enqb rclk refn vdd vss injector_latch
Xls0 str0 s0q s0qb rclk refn vdd vss injector_latch
Xls1 str1 s1q s1qb rclk refn vdd vss injector_latch

* PULSE WIDTH REPLICA
* same band code and trim bias as the ring, so the pulse stays near half a period
Xrep rrep rrepn dp dn band0 band1 band2 band3 band4 vtn vtp vdd vss injector_replica

* PULSE
* The replica output is slow, so it is squared up before it ends the pulse.
Xsq1 dp dpn vdd vss injector_inv nfin=2 $ light load on the replica node
Xsq2 dpn dps vdd vss injector_inv nfin=4 $ one pulse gate input
Xpg rclk dps enq plsb vdd vss injector_nand3 nfin=4 $ drives one 4-fin inverter
Xpi plsb pls vdd vss injector_inv nfin=4 $ fanout of three segment gates

* SEGMENT DRIVERS
* Each driver is sized to its segment, so the three segments switch together.
* The pull-down gates follow the pull-up gates by one inverter, about 5 ps, which only widens the pull-down's reach.
Xga pls vdd gpa vdd vss injector_nand2 nfin=4
Xg0 pls s0q gp0 vdd vss injector_nand2 nfin=2
Xg1 pls s1q gp1 vdd vss injector_nand2 nfin=2
Xha gpa gna vdd vss injector_inv nfin=4
Xh0 gp0 gn0 vdd vss injector_inv nfin=2
Xh1 gp1 gn1 vdd vss injector_inv nfin=2

* TAPS
* n0 is pulled up and p0 down, the natural direction of ph0's rising edge.
Xupn0 n0 gpa gp0 gp1 vdd injector_pull_up
Xdnn0 n0 vss injector_down_dummy
Xupp0 p0 vdd injector_up_dummy
Xdnp0 p0 gna gn0 gn1 vss injector_pull_down
Xupn1 n1 vdd injector_up_dummy
Xdnn1 n1 vss injector_down_dummy
Xupp1 p1 vdd injector_up_dummy
Xdnp1 p1 vss injector_down_dummy
Xupn2 n2 vdd injector_up_dummy
Xdnn2 n2 vss injector_down_dummy
Xupp2 p2 vdd injector_up_dummy
Xdnp2 p2 vss injector_down_dummy
Xupn3 n3 vdd injector_up_dummy
Xdnn3 n3 vss injector_down_dummy
Xupp3 p3 vdd injector_up_dummy
Xdnp3 p3 vss injector_down_dummy
Xupn4 n4 vdd injector_up_dummy
Xdnn4 n4 vss injector_down_dummy
Xupp4 p4 vdd injector_up_dummy
Xdnp4 p4 vss injector_down_dummy
Xupn5 n5 vdd injector_up_dummy
Xdnn5 n5 vss injector_down_dummy
Xupp5 p5 vdd injector_up_dummy
Xdnp5 p5 vss injector_down_dummy
Xupn6 n6 vdd injector_up_dummy
Xdnn6 n6 vss injector_down_dummy
Xupp6 p6 vdd injector_up_dummy
Xdnp6 p6 vss injector_down_dummy
Xupn7 n7 vdd injector_up_dummy
Xdnn7 n7 vss injector_down_dummy
Xupp7 p7 vdd injector_up_dummy
Xdnp7 p7 vss injector_down_dummy

Cwrefn refn vss {cwire}
Cwrclk rclk vss {cwire}
Cwrrep rrep vss {cwire}
Cwrrepn rrepn vss {cwire}
Cwrrepx rrepx vss {cwire}
Cwdpn dpn vss {cwire}
Cwdps dps vss {cwire}
Cwenq enq vss {cwire}
Cwenqb enqb vss {cwire}
Cws0q s0q vss {cwire}
Cws0qb s0qb vss {cwire}
Cws1q s1q vss {cwire}
Cws1qb s1qb vss {cwire}
Cwdp dp vss {cwire}
Cwdn dn vss {cwire}
Cwplsb plsb vss {cwire}
Cwpls pls vss {cwire}
Cwgpa gpa vss {cwire}
Cwgp0 gp0 vss {cwire}
Cwgp1 gp1 vss {cwire}
Cwgna gna vss {cwire}
Cwgn0 gn0 vss {cwire}
Cwgn1 gn1 vss {cwire}
.ends
