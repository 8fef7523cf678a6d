* LOGIC OUTPUT CELL
* Two inverters sized like a x2 standard-cell buffer drive every control bit into the circuits, so no
* bench source touches a block pin directly.
.subckt logic_out in out vdd vss
Nn1 mid in vss vss nmos_lvt nfin=2 l=20n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Np1 mid in vdd vdd pmos_lvt nfin=2 l=20n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Nn2 out mid vss vss nmos_lvt nfin=4 l=20n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)}
Np2 out mid vdd vdd pmos_lvt nfin=4 l=20n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)}
Cmid mid vss {cwire}
.ends

* LOGIC INPUT PIN
* A 2-fin inverter stands for the logic cell that reads a circuit output.
.subckt logic_in in vdd vss
Nn out in vss vss nmos_lvt nfin=2 l=20n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Np out in vdd vdd pmos_lvt nfin=2 l=20n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Cout out vss {cwire}
.ends

* LANE SAMPLER LOAD
.subckt lane_load in vss
Clane in vss 3f
Cwire in vss {cwire}
.ends
