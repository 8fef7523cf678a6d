* phase_buffer: non-inverting ring phase buffer with a separate auxiliary tap

.subckt phase_buffer in out aux vdd vss

* INPUT STAGE
* 8 fins each is the load every ring node sees, so every instance keeps exactly these sizes
Ninput_n mid in vss vss nmos_lvt nfin=8 l=21n asej={8*27n*44n} adej={8*27n*44n} psej={2*(8*27n+44n)} pdej={2*(8*27n+44n)}
Ninput_p mid in vdd vdd pmos_lvt nfin=8 l=21n asej={8*27n*44n} adej={8*27n*44n} psej={2*(8*27n+44n)} pdej={2*(8*27n+44n)}

* OUTPUT DRIVER
* 8 fins for 3 fF of lane samplers give the least delay spread behind an 8-fin input stage
* one more PMOS fin evens out the rise and fall delays over the corners
Ndrive_n out mid vss vss nmos_lvt nfin=8 l=21n asej={8*27n*44n} adej={8*27n*44n} psej={2*(8*27n+44n)} pdej={2*(8*27n+44n)}
Ndrive_p out mid vdd vdd pmos_lvt nfin=9 l=21n asej={9*27n*44n} adej={9*27n*44n} psej={2*(9*27n+44n)} pdej={2*(9*27n+44n)}

* AUXILIARY TAP
* copy of the output driver on the same node, so out never carries the tap load
Ntap_n aux mid vss vss nmos_lvt nfin=8 l=21n asej={8*27n*44n} adej={8*27n*44n} psej={2*(8*27n+44n)} pdej={2*(8*27n+44n)}
Ntap_p aux mid vdd vdd pmos_lvt nfin=9 l=21n asej={9*27n*44n} adej={9*27n*44n} psej={2*(9*27n+44n)} pdej={2*(9*27n+44n)}

Cmid mid vss {cwire}
.ends
