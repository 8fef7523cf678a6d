* phase_buffer: non-inverting ring phase buffer with a separate auxiliary tap

.subckt phase_buffer in out aux vdd vss

* INPUT STAGE
* 20 fins each hold the delay sigma near 0.2 ps on the ring's edge; every instance keeps exactly these
* sizes, because this stage is the load that every ring node sees
Ninput_n mid in vss vss nmos_lvt nfin=20 l=21n asej={20*27n*44n} adej={20*27n*44n} psej={2*(20*27n+44n)} pdej={2*(20*27n+44n)}
Ninput_p mid in vdd vdd pmos_lvt nfin=20 l=21n asej={20*27n*44n} adej={20*27n*44n} psej={2*(20*27n+44n)} pdej={2*(20*27n+44n)}

* OUTPUT DRIVER
* 12 fins for 3 fF of lane samplers keep the driver's share of the spread small behind the 20-fin stage
* one more PMOS fin evens out the rise and fall delays over the corners
Ndrive_n out mid vss vss nmos_lvt nfin=12 l=21n asej={12*27n*44n} adej={12*27n*44n} psej={2*(12*27n+44n)} pdej={2*(12*27n+44n)}
Ndrive_p out mid vdd vdd pmos_lvt nfin=13 l=21n asej={13*27n*44n} adej={13*27n*44n} psej={2*(13*27n+44n)} pdej={2*(13*27n+44n)}

* AUXILIARY TAP
* copy of the output driver on the same node, so out never carries the tap load
Ntap_n aux mid vss vss nmos_lvt nfin=12 l=21n asej={12*27n*44n} adej={12*27n*44n} psej={2*(12*27n+44n)} pdej={2*(12*27n+44n)}
Ntap_p aux mid vdd vdd pmos_lvt nfin=13 l=21n asej={13*27n*44n} adej={13*27n*44n} psej={2*(13*27n+44n)} pdej={2*(13*27n+44n)}

Cmid mid vss {cwire}
.ends
