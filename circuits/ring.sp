* ring: eight pseudo-differential stages, crossed at the end

* INVERTER WITH STARVED RAILS
.subckt ring_inverter a y vsp vsn vdd vss nfin=16 l=30n
Nn y a vsn vss nmos_lvt nfin={nfin} l={l} asej={nfin*27n*44n} adej={nfin*27n*44n} psej={2*(nfin*27n+44n)} pdej={2*(nfin*27n+44n)}
Np y a vsp vdd pmos_lvt nfin={nfin} l={l} asej={nfin*27n*44n} adej={nfin*27n*44n} psej={2*(nfin*27n+44n)} pdej={2*(nfin*27n+44n)}
.ends

* SWITCHED-CAPACITOR BAND BANK
* The 0.95 fF unit brings band 31 at code 0 under 3.2 GHz at ff beside the 28-fin stage, which 0.7 fF
* left at 3.54 GHz. Switch fins scale with the capacitor, so every bit sees the same RC. An off plate is
* tied to vdd through 370 kOhm over its weight, which keeps its switch junction reverse-biased. That is
* about nine times the unit's reactance at 4 GHz, so the plate still floats at the ring frequency and
* settles in about 0.5 ns.
* An off plate keeps a share of its capacitance through its switch junction and wire, and that share
* is largest on the small bits, so bits 0 to 2 are enlarged by 28, 12 and 5 % and bit 4 trimmed by 2.5 %
* to keep the band steps even across the carries.
.subckt ring_band node band0 band1 band2 band3 band4 vdd vss unit_cap=0.95f unit_tie=370k
C0 node s0 {1*1.28*unit_cap*cap_scale}
N0 s0 band0 vss vss nmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)}
Rtie0 s0 t0 {unit_tie/1*res_scale}
Ntie0 t0 band0 vdd vdd pmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)} $ conducts only while the plate is off, so an on plate draws no current
C1 node s1 {2*1.12*unit_cap*cap_scale}
N1 s1 band1 vss vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Rtie1 s1 t1 {unit_tie/2*res_scale}
Ntie1 t1 band1 vdd vdd pmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)} $ conducts only while the plate is off, so an on plate draws no current
C2 node s2 {4*1.05*unit_cap*cap_scale}
N2 s2 band2 vss vss nmos_lvt nfin=4 l=21n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)}
Rtie2 s2 t2 {unit_tie/4*res_scale}
Ntie2 t2 band2 vdd vdd pmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)} $ conducts only while the plate is off, so an on plate draws no current
C3 node s3 {8*unit_cap*cap_scale}
N3 s3 band3 vss vss nmos_lvt nfin=8 l=21n asej={8*27n*44n} adej={8*27n*44n} psej={2*(8*27n+44n)} pdej={2*(8*27n+44n)}
Rtie3 s3 t3 {unit_tie/8*res_scale}
Ntie3 t3 band3 vdd vdd pmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)} $ conducts only while the plate is off, so an on plate draws no current
C4 node s4 {16*0.975*unit_cap*cap_scale}
N4 s4 band4 vss vss nmos_lvt nfin=16 l=21n asej={16*27n*44n} adej={16*27n*44n} psej={2*(16*27n+44n)} pdej={2*(16*27n+44n)}
Rtie4 s4 t4 {unit_tie/16*res_scale}
Ntie4 t4 band4 vdd vdd pmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)} $ conducts only while the plate is off, so an on plate draws no current
Cws0 s0 vss {cwire}
Cws1 s1 vss {cwire}
Cws2 s2 vss {cwire}
Cws3 s3 vss {cwire}
Cws4 s4 vss {cwire}
Cwt0 t0 vss {cwire}
Cwt1 t1 vss {cwire}
Cwt2 t2 vss {cwire}
Cwt3 t3 vss {cwire}
Cwt4 t4 vss {cwire}
.ends

* ONE STAGE
.subckt ring_stage inp inn outp outn band0 band1 band2 band3 band4 vtn vtp vdd vss
* 28 fins, because the 20-fin phase-buffer inputs and the tap buffers on every node left a 20-fin
* stage at 3.73 GHz at ss (band 0, code 511); near-minimum channel for the same reason
Xmainp inp outp vsp vsn vdd vss ring_inverter nfin=28 l=21n
Xmainn inn outn vsp vsn vdd vss ring_inverter nfin=28 l=21n
* Keepers at half of the main pair make the common-mode state of the 16-inverter loop unstable.
* At a fifth the ring stayed latched with pk = nk alternating from stage to stage.
Xkeepp outn outp vsp vsn vdd vss ring_inverter nfin=14 l=21n
Xkeepn outp outn vsp vsn vdd vss ring_inverter nfin=14 l=21n

* Fixed footer and header set the slowest trim. They and the trimmed pair scale with the main pair, so
* the ring is starved as before and the 42-fin trimmed pair gives 12.9 to 15.1 % of frequency at tt over the
* bias's gate window. 30 nm keeps their flicker noise down.
Nfixn vsn vdd vss vss nmos_lvt nfin=50 l=30n asej={50*27n*44n} adej={50*27n*44n} psej={2*(50*27n+44n)} pdej={2*(50*27n+44n)}
Ntrimn vsn vtn vss vss nmos_lvt nfin=42 l=30n asej={42*27n*44n} adej={42*27n*44n} psej={2*(42*27n+44n)} pdej={2*(42*27n+44n)}
Nfixp vsp vss vdd vdd pmos_lvt nfin=50 l=30n asej={50*27n*44n} adej={50*27n*44n} psej={2*(50*27n+44n)} pdej={2*(50*27n+44n)}
Ntrimp vsp vtp vdd vdd pmos_lvt nfin=42 l=30n asej={42*27n*44n} adej={42*27n*44n} psej={2*(42*27n+44n)} pdej={2*(42*27n+44n)}

Xbandp outp band0 band1 band2 band3 band4 vdd vss ring_band
Xbandn outn band0 band1 band2 band3 band4 vdd vss ring_band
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
