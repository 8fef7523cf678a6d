* ring: eight pseudo-differential stages, crossed at the end

* INVERTER WITH STARVED RAILS
.subckt ring_inverter a y vsp vsn vdd vss nfin=16 l=30n
Nn y a vsn vss nmos_lvt nfin={nfin} l={l} asej={nfin*27n*44n} adej={nfin*27n*44n} psej={2*(nfin*27n+44n)} pdej={2*(nfin*27n+44n)}
Np y a vsp vdd pmos_lvt nfin={nfin} l={l} asej={nfin*27n*44n} adej={nfin*27n*44n} psej={2*(nfin*27n+44n)} pdej={2*(nfin*27n+44n)}
.ends

* SWITCHED-CAPACITOR BAND BANK
* Unit 0.8 fF keeps the first band step near 6.5 % at ss and still reaches 3.2 GHz at ff. Switch fins
* scale with the capacitor, so every bit sees the same RC; one fin a unit keeps the off-state load low.
.subckt ring_band node band0 band1 band2 band3 band4 vss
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

* ONE STAGE
.subckt ring_stage inp inn outp outn band0 band1 band2 band3 band4 vtn vtp vdd vss
* 20 fins, above the 16 that 0.35 ps of stage-delay sigma needs, so the buffer and injector loads
* weigh less; near-minimum channel because 4.0 GHz at ss needs the speed
Xmainp inp outp vsp vsn vdd vss ring_inverter nfin=20 l=21n
Xmainn inn outn vsp vsn vdd vss ring_inverter nfin=20 l=21n
* keepers at a fifth of the main pair hold the rails complementary without stalling the edge
Xkeepp outn outp vsp vsn vdd vss ring_inverter nfin=4 l=21n
Xkeepn outp outn vsp vsn vdd vss ring_inverter nfin=4 l=21n

* fixed footer and header set the slowest trim; the trimmed pair adds about 13 % of frequency
* at full gate drive, and 30 nm keeps their flicker noise down
Nfixn vsn vdd vss vss nmos_lvt nfin=36 l=30n asej={36*27n*44n} adej={36*27n*44n} psej={2*(36*27n+44n)} pdej={2*(36*27n+44n)}
Ntrimn vsn vtn vss vss nmos_lvt nfin=22 l=30n asej={22*27n*44n} adej={22*27n*44n} psej={2*(22*27n+44n)} pdej={2*(22*27n+44n)}
Nfixp vsp vss vdd vdd pmos_lvt nfin=36 l=30n asej={36*27n*44n} adej={36*27n*44n} psej={2*(36*27n+44n)} pdej={2*(36*27n+44n)}
Ntrimp vsp vtp vdd vdd pmos_lvt nfin=22 l=30n asej={22*27n*44n} adej={22*27n*44n} psej={2*(22*27n+44n)} pdej={2*(22*27n+44n)}

Xbandp outp band0 band1 band2 band3 band4 vss ring_band
Xbandn outn band0 band1 band2 band3 band4 vss ring_band
Cwvsp vsp vss {cwire}
Cwvsn vsn vss {cwire}
.ends

* RING
.subckt ring p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 band0 band1 band2 band3 band4 vtn vtp vdd vss
* crossing at stage 0 closes the differential loop with one inversion
Xstage0 n7 p7 p0 n0 band0 band1 band2 band3 band4 vtn vtp vdd vss ring_stage
Xstage1 p0 n0 p1 n1 band0 band1 band2 band3 band4 vtn vtp vdd vss ring_stage
Xstage2 p1 n1 p2 n2 band0 band1 band2 band3 band4 vtn vtp vdd vss ring_stage
Xstage3 p2 n2 p3 n3 band0 band1 band2 band3 band4 vtn vtp vdd vss ring_stage
Xstage4 p3 n3 p4 n4 band0 band1 band2 band3 band4 vtn vtp vdd vss ring_stage
Xstage5 p4 n4 p5 n5 band0 band1 band2 band3 band4 vtn vtp vdd vss ring_stage
Xstage6 p5 n5 p6 n6 band0 band1 band2 band3 band4 vtn vtp vdd vss ring_stage
Xstage7 p6 n6 p7 n7 band0 band1 band2 band3 band4 vtn vtp vdd vss ring_stage
Cwp0 p0 vss {cwire}
Cwp1 p1 vss {cwire}
Cwp2 p2 vss {cwire}
Cwp3 p3 vss {cwire}
Cwp4 p4 vss {cwire}
Cwp5 p5 vss {cwire}
Cwp6 p6 vss {cwire}
Cwp7 p7 vss {cwire}
Cwn0 n0 vss {cwire}
Cwn1 n1 vss {cwire}
Cwn2 n2 vss {cwire}
Cwn3 n3 vss {cwire}
Cwn4 n4 vss {cwire}
Cwn5 n5 vss {cwire}
Cwn6 n6 vss {cwire}
Cwn7 n7 vss {cwire}
.ends
