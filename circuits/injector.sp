* injector: reference buffer and pulse injection into ring stages 7 and 0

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
* A switch from the rail holds the node there, which retards an edge, while a follower from the same
* rail pre-charges the node from the far rail and fades near mid-swing, which advances one. The switch
* alone gave 1.5 times more retard than advance, and the mix brings the two close. The base segment
* has a 2-fin switch and a 6-fin follower, str0 adds a 1-fin follower and str1 one fin of each. The
* followers grew with the 28-fin ring stage and the switch did not, because a 4-fin switch at strength 3
* retarded by 0.09 UI against 0.068 UI of advance.
.subckt injector_pull_up node gpbase gpstr1 gnbase gnstr0 gnstr1 vdd vss
Npbase node gpbase vdd vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Npstr1 node gpstr1 vdd vdd pmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)}
Nnbase vdd gnbase node vss nmos_lvt nfin=6 l=21n asej={6*27n*44n} adej={6*27n*44n} psej={2*(6*27n+44n)} pdej={2*(6*27n+44n)}
Nnstr0 vdd gnstr0 node vss nmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)}
Nnstr1 vdd gnstr1 node vss nmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)}
.ends

.subckt injector_pull_down node gnbase gnstr1 gpbase gpstr0 gpstr1 vdd vss
Nnbase node gnbase vss vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Nnstr1 node gnstr1 vss vss nmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)}
Npbase vss gpbase node vdd pmos_lvt nfin=6 l=21n asej={6*27n*44n} adej={6*27n*44n} psej={2*(6*27n+44n)} pdej={2*(6*27n+44n)}
Npstr0 vss gpstr0 node vdd pmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)}
Npstr1 vss gpstr1 node vdd pmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)}
.ends

* DUMMY SEGMENTS
* One switch and one follower, held off, stand for the segments of each kind: the same fins and
* the junction perimeter of the devices they replace, so the node load matches with fewer devices.
.subckt injector_up_dummy node vdd vss
Nswitch node vdd vdd vdd pmos_lvt nfin=3 l=21n asej={3*27n*44n} adej={3*27n*44n} psej={2*(3*27n+2*44n)} pdej={2*(3*27n+2*44n)}
Nfollow vdd vss node vss nmos_lvt nfin=8 l=21n asej={8*27n*44n} adej={8*27n*44n} psej={2*(8*27n+3*44n)} pdej={2*(8*27n+3*44n)}
.ends

.subckt injector_down_dummy node vdd vss
Nswitch node vss vss vss nmos_lvt nfin=3 l=21n asej={3*27n*44n} adej={3*27n*44n} psej={2*(3*27n+2*44n)} pdej={2*(3*27n+2*44n)}
Nfollow vss vdd node vdd pmos_lvt nfin=8 l=21n asej={8*27n*44n} adej={8*27n*44n} psej={2*(8*27n+3*44n)} pdej={2*(8*27n+3*44n)}
.ends

* RING-NODE LOAD
* What a ring node carries besides its own stage: the phase buffer input and the dummy segments.
.subckt injector_node_load node vdd vss
Xbuffer node sink vdd vss injector_inv nfin=20 $ phase buffer input stage
Xup node vdd vss injector_up_dummy
Xdown node vdd vss injector_down_dummy
Cwsink sink vss {cwire}
Cwnode node vss {cwire}
.ends

* TAP LOAD
* A tapped replica node, where the 20-fin squaring inverter stands in for the phase buffer input.
.subckt injector_tap_load node vdd vss
Xup node vdd vss injector_up_dummy
Xdown node vdd vss injector_down_dummy
Cwnode node vss {cwire}
.ends

* PULSE REPLICA
* Nine of the ring's own stages in a chain, each node loaded like a ring node. The pulse starts at the
* first stage's output and ends at the ninth's, so its width is eight stage delays, half a period at the
* ring's own band and bias. The first stage only reshapes the buffered reference edge.
* The second stage's p node carries the reference one stage later again for the sample clock.
.subckt injector_replica inp inn startn samplep endn band0 band1 band2 band3 band4 vtn vtp vdd vss
Xs1 inp inn ap startn band0 band1 band2 band3 band4 vtn vtp vdd vss ring_stage
Xs2 ap startn samplep bn band0 band1 band2 band3 band4 vtn vtp vdd vss ring_stage
Xs3 samplep bn cp cn band0 band1 band2 band3 band4 vtn vtp vdd vss ring_stage
Xs4 cp cn dp dn band0 band1 band2 band3 band4 vtn vtp vdd vss ring_stage
Xs5 dp dn ep en band0 band1 band2 band3 band4 vtn vtp vdd vss ring_stage
Xs6 ep en fp fn band0 band1 band2 band3 band4 vtn vtp vdd vss ring_stage
Xs7 fp fn gp gn band0 band1 band2 band3 band4 vtn vtp vdd vss ring_stage
Xs8 gp gn hp hn band0 band1 band2 band3 band4 vtn vtp vdd vss ring_stage
Xs9 hp hn endp endn band0 band1 band2 band3 band4 vtn vtp vdd vss ring_stage
Xlap ap vdd vss injector_node_load
Xlstartn startn vdd vss injector_tap_load
Xlsamplep samplep vdd vss injector_tap_load
Xlbn bn vdd vss injector_node_load
Xlcp cp vdd vss injector_node_load
Xlcn cn vdd vss injector_node_load
Xldp dp vdd vss injector_node_load
Xldn dn vdd vss injector_node_load
Xlep ep vdd vss injector_node_load
Xlen en vdd vss injector_node_load
Xlfp fp vdd vss injector_node_load
Xlfn fn vdd vss injector_node_load
Xlgp gp vdd vss injector_node_load
Xlgn gn vdd vss injector_node_load
Xlhp hp vdd vss injector_node_load
Xlhn hn vdd vss injector_node_load
Xlendp endp vdd vss injector_node_load
Xlendn endn vdd vss injector_tap_load

* NEXT-STAGE INPUTS
Xnextp endp nextp vdd vss injector_inv nfin=28 $ main inverter of a ring stage
Xnextn endn nextn vdd vss injector_inv nfin=28 $ main inverter of a ring stage
Cwnextp nextp vss {cwire}
Cwnextn nextn vss {cwire}
.ends

* INJECTOR
.subckt injector ref inj_en str0 str1 band0 band1 band2 band3 band4 vtn vtp p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 refb srefb vdd vss

* REFERENCE BUFFER
Xbin ref refn vdd vss injector_inv nfin=12 $ sharp edge into the replica drivers
Xbrp refn rrep vdd vss injector_inv nfin=8 $ first replica stage, 56 gate fins
Xbrx refn rrepx vdd vss injector_inv nfin=4 $ complement one gate later
Xbrn rrepx rrepn vdd vss injector_inv nfin=8 $ first replica stage, 56 gate fins

* PULSE REPLICA
* Same band code and trim bias as the ring, so the pulse stays at half a period.
Xrep rrep rrepn startn samplep endn band0 band1 band2 band3 band4 vtn vtp vdd vss injector_replica

* START AND END PATHS
* Both pulse edges leave the replica on a rising n node through a 20-fin inverter and pass 8-fin
* inverters into the pulse gate, so the width is set by the replica. The start path also clocks the
* sampler through refb: the reference's falling edge passes the same replica stage, so the sample
* clock follows the pulse start at every corner and reference frequency.
Xsqa startn clkb vdd vss injector_inv nfin=20 $ as a phase buffer input on the tap
Xsqb endn endb vdd vss injector_inv nfin=20 $ as a phase buffer input on the tap
Xbclk clkb rclk vdd vss injector_inv nfin=8 $ pulse gate and latch clocks
* The pulse gate starts the pulse through its NMOS stack and ends it through one PMOS, which cut the
* pulse by about 4 ps at tt. The end path takes one more inverter, which also sets its polarity.
Xdla endb ende vdd vss injector_inv nfin=8 $ loads endb as the clock driver loads clkb
Xbend ende ends vdd vss injector_inv nfin=8 $ same as the clock driver
Xbout clkb refb vdd vss injector_inv nfin=8 $ logic clock, divider and monitor retiming
* SAMPLE CLOCK
* The sample clock leaves the chain one stage after the pulse start. In lock the ring's injected node
* rises 10 to 13 ps after the pull-up gate falls (injection bench, every corner), and one more stage
* of the ring's own delay makes that up in the sampler's clock at every band and reference frequency.
Xsqs samplep sclkb vdd vss injector_inv nfin=20 $ as a phase buffer input on the tap
Xsout sclkb srefb vdd vss injector_inv nfin=8 $ as the refb driver
Xsdum sclkb sdum vdd vss injector_inv nfin=6 $ matches the latch clkb inputs on clkb
Xdrefb endb drefb vdd vss injector_inv nfin=8 $ matches the refb driver on clkb
Xdclkb endb dclkb vdd vss injector_inv nfin=6 $ matches the latch clkb inputs
Xdrclk ends drclk vdd vss injector_inv nfin=6 $ matches the latch clk inputs

* ENABLE AND STRENGTH LATCHES
* The control bits change just after refb rises, in the middle of the pulse.
* They are latched while rclk is low so that every pulse is whole.
Xlen inj_en enq enqb rclk clkb vdd vss injector_latch
Xls0 str0 s0q s0qb rclk clkb vdd vss injector_latch
Xls1 str1 s1q s1qb rclk clkb vdd vss injector_latch

* PULSE
Xpg rclk ends enq plsb vdd vss injector_nand3 nfin=5 $ drives one 10-fin inverter
Xpi plsb pls vdd vss injector_inv nfin=10 $ fanout of three segment gates

* SEGMENT DRIVERS
* Each driver is sized to the gates it drives, so the three segments switch together. The NMOS gates
* follow the PMOS gates by one inverter, about 5 ps.
Xga pls vdd gpa vdd vss injector_nand2 nfin=12
Xg0 pls s0q gp0 vdd vss injector_nand2 nfin=2
Xg1 pls s1q gp1 vdd vss injector_nand2 nfin=4
Xha gpa gna vdd vss injector_inv nfin=12
Xh0 gp0 gn0 vdd vss injector_inv nfin=2
Xh1 gp1 gn1 vdd vss injector_inv nfin=4

* TAPS
* n7 and n0 are pulled up, p7 and p0 down, the natural direction of ph0's rising edge and of the edge
* one stage before it. The advance saturates near 0.05 UI in one stage, so two stages share the injection.
* Stage 7 is used rather than stage 1 because taps on p1 and n1 made the cold operating point of the
* ring bench report a singular matrix during gmin stepping, which the benches read as a failure.
Xupn0 n0 gpa gp1 gna gn0 gn1 vdd vss injector_pull_up
Xdnn0 n0 vdd vss injector_down_dummy
Xupp0 p0 vdd vss injector_up_dummy
Xdnp0 p0 gna gn1 gpa gp0 gp1 vdd vss injector_pull_down
Xupn1 n1 vdd vss injector_up_dummy
Xdnn1 n1 vdd vss injector_down_dummy
Xupp1 p1 vdd vss injector_up_dummy
Xdnp1 p1 vdd vss injector_down_dummy
Xupn2 n2 vdd vss injector_up_dummy
Xdnn2 n2 vdd vss injector_down_dummy
Xupp2 p2 vdd vss injector_up_dummy
Xdnp2 p2 vdd vss injector_down_dummy
Xupn3 n3 vdd vss injector_up_dummy
Xdnn3 n3 vdd vss injector_down_dummy
Xupp3 p3 vdd vss injector_up_dummy
Xdnp3 p3 vdd vss injector_down_dummy
Xupn4 n4 vdd vss injector_up_dummy
Xdnn4 n4 vdd vss injector_down_dummy
Xupp4 p4 vdd vss injector_up_dummy
Xdnp4 p4 vdd vss injector_down_dummy
Xupn5 n5 vdd vss injector_up_dummy
Xdnn5 n5 vdd vss injector_down_dummy
Xupp5 p5 vdd vss injector_up_dummy
Xdnp5 p5 vdd vss injector_down_dummy
Xupn6 n6 vdd vss injector_up_dummy
Xdnn6 n6 vdd vss injector_down_dummy
Xupp6 p6 vdd vss injector_up_dummy
Xdnp6 p6 vdd vss injector_down_dummy
Xupn7 n7 gpa gp1 gna gn0 gn1 vdd vss injector_pull_up
Xdnn7 n7 vdd vss injector_down_dummy
Xupp7 p7 vdd vss injector_up_dummy
Xdnp7 p7 gna gn1 gpa gp0 gp1 vdd vss injector_pull_down

Cwrefn refn vss {cwire}
Cwrrep rrep vss {cwire}
Cwrrepn rrepn vss {cwire}
Cwrrepx rrepx vss {cwire}
Cwstartn startn vss {cwire}
Cwendn endn vss {cwire}
Cwclkb clkb vss {cwire}
Cwendb endb vss {cwire}
Cwrclk rclk vss {cwire}
Cwsclkb sclkb vss {cwire}
Cwsdum sdum vss {cwire}
Cwende ende vss {cwire}
Cwends ends vss {cwire}
Cwdrefb drefb vss {cwire}
Cwdclkb dclkb vss {cwire}
Cwdrclk drclk vss {cwire}
Cwenq enq vss {cwire}
Cwenqb enqb vss {cwire}
Cws0q s0q vss {cwire}
Cws0qb s0qb vss {cwire}
Cws1q s1q vss {cwire}
Cws1qb s1qb vss {cwire}
Cwplsb plsb vss {cwire}
Cwpls pls vss {cwire}
Cwgpa gpa vss {cwire}
Cwgp0 gp0 vss {cwire}
Cwgp1 gp1 vss {cwire}
Cwgna gna vss {cwire}
Cwgn0 gn0 vss {cwire}
Cwgn1 gn1 vss {cwire}
.ends
