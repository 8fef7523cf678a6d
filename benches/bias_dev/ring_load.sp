* RING WITH ITS PHASE BUFFER INPUTS
* ring netlist is included by the deck

.subckt ring_node_load a vdd vss
Nn y a vss vss nmos_lvt nfin=8 l=21n asej={8*27n*44n} adej={8*27n*44n} psej={2*(8*27n+44n)} pdej={2*(8*27n+44n)} $ phase buffer input stage
Np y a vdd vdd pmos_lvt nfin=8 l=21n asej={8*27n*44n} adej={8*27n*44n} psej={2*(8*27n+44n)} pdej={2*(8*27n+44n)} $ phase buffer input stage
Cy y vss {cwire}
.ends

.subckt loaded_ring band0 band1 band2 band3 band4 vtn vtp vdd vss
Xring p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 band0 band1 band2 band3 band4 vtn vtp vdd vss ring
Xlp0 p0 vdd vss ring_node_load
Xlp1 p1 vdd vss ring_node_load
Xlp2 p2 vdd vss ring_node_load
Xlp3 p3 vdd vss ring_node_load
Xlp4 p4 vdd vss ring_node_load
Xlp5 p5 vdd vss ring_node_load
Xlp6 p6 vdd vss ring_node_load
Xlp7 p7 vdd vss ring_node_load
Xln0 n0 vdd vss ring_node_load
Xln1 n1 vdd vss ring_node_load
Xln2 n2 vdd vss ring_node_load
Xln3 n3 vdd vss ring_node_load
Xln4 n4 vdd vss ring_node_load
Xln5 n5 vdd vss ring_node_load
Xln6 n6 vdd vss ring_node_load
Xln7 n7 vdd vss ring_node_load
.ends
