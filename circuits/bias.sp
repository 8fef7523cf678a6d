* bias: starving bias for the ring's trim devices, set by a 9-bit current DAC

.subckt bias bias_en bypass trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 vtn vtp vdd vss

* ENABLE
Nenable_bn en_b bias_en vss vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ enable inverter, it only drives gates
Nenable_bp en_b bias_en vdd vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ enable inverter, it only drives gates
Nenable_n en en_b vss vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ enable inverter, it only drives gates
Nenable_p en en_b vdd vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ enable inverter, it only drives gates

* BYPASS COMPLEMENT
Nbypass_inv_n bypass_b bypass vss vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ bypass complement for the filter switches
Nbypass_inv_p bypass_b bypass vdd vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ bypass complement for the filter switches

* TRIM BIT COMPLEMENTS
Ntrim_bn0 trimb0 trim0 vss vss nmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)} $ bit complement, its load is two switch gates
Ntrim_bp0 trimb0 trim0 vdd vdd pmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)} $ bit complement, its load is two switch gates
Ntrim_bn1 trimb1 trim1 vss vss nmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)} $ bit complement, its load is two switch gates
Ntrim_bp1 trimb1 trim1 vdd vdd pmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)} $ bit complement, its load is two switch gates
Ntrim_bn2 trimb2 trim2 vss vss nmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)} $ bit complement, its load is two switch gates
Ntrim_bp2 trimb2 trim2 vdd vdd pmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)} $ bit complement, its load is two switch gates
Ntrim_bn3 trimb3 trim3 vss vss nmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)} $ bit complement, its load is two switch gates
Ntrim_bp3 trimb3 trim3 vdd vdd pmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)} $ bit complement, its load is two switch gates
Ntrim_bn4 trimb4 trim4 vss vss nmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)} $ bit complement, its load is two switch gates
Ntrim_bp4 trimb4 trim4 vdd vdd pmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)} $ bit complement, its load is two switch gates
Ntrim_bn5 trimb5 trim5 vss vss nmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)} $ bit complement, its load is two switch gates
Ntrim_bp5 trimb5 trim5 vdd vdd pmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)} $ bit complement, its load is two switch gates
Ntrim_bn6 trimb6 trim6 vss vss nmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)} $ bit complement, its load is two switch gates
Ntrim_bp6 trimb6 trim6 vdd vdd pmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)} $ bit complement, its load is two switch gates
Ntrim_bn7 trimb7 trim7 vss vss nmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)} $ bit complement, its load is two switch gates
Ntrim_bp7 trimb7 trim7 vdd vdd pmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)} $ bit complement, its load is two switch gates
Ntrim_bn8 trimb8 trim8 vss vss nmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)} $ bit complement, its load is two switch gates
Ntrim_bp8 trimb8 trim8 vdd vdd pmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)} $ bit complement, its load is two switch gates

* BETA MULTIPLIER REFERENCE
* The one-fin diode keeps the loop in moderate inversion, so its current moves less over the corners
* than the footer replica's. It supplies part of the DAC unit current.
Nref_mirror pa pb vdd vdd pmos_lvt nfin=4 l=30n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)} $ PMOS mirror, 1:1
Nref_diode pa pa vss vss nmos_lvt nfin=1 l=30n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)} $ one fin keeps pa near 0.28 V, well above the start-up threshold
Nref_load pb pb vdd vdd pmos_lvt nfin=4 l=30n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)} $ PMOS mirror, 1:1
Nref_wide pb pa ps vss nmos_lvt nfin=8 l=30n asej={8*27n*44n} adej={8*27n*44n} psej={2*(8*27n+44n)} pdej={2*(8*27n+44n)} $ 8 times the diode, about 0.3 uA with Rref
Rref ps vss {240k*res_scale} $ sets the PTAT current
Nref_off_p pb en vdd vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ holds the mirror off while disabled
Nref_off_n pa en_b vss vss nmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)} $ holds the diode off while disabled

* START-UP
* The kick pulls the mirror gate down while pa is still at ground. The sense inverter is skewed
* (three stacked PMOS against eight NMOS fins) so that it lets go well below the running pa.
Nstart_p1 st pa sx vdd pmos_lvt nfin=1 l=30n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)} $ weak pull-up, part of the stack
Nstart_p2 sx pa sy vdd pmos_lvt nfin=1 l=30n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)} $ weak pull-up, part of the stack
Nstart_p3 sy pa en vdd pmos_lvt nfin=1 l=30n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)} $ weak pull-up, powered from en so it is off while disabled
Nstart_n st pa vss vss nmos_lvt nfin=8 l=21n asej={8*27n*44n} adej={8*27n*44n} psej={2*(8*27n+44n)} pdej={2*(8*27n+44n)} $ strong pull-down once pa runs
Nstart_kick pb st vss vss nmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)} $ one fin is enough to start the loop

* FOOTER REPLICA
* One fin copy of the ring's fixed footer at full gate drive. The offset currents and part of the
* DAC unit follow its drive, which moves the trim window with the ring over the corners.
Nreplica ra en vss vss nmos_lvt nfin=1 l=30n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)} $ same device and length as Nfixn
Nreplica_load ra ra vdd vdd pmos_lvt nfin=32 l=30n asej={32*27n*44n} adej={32*27n*44n} psej={2*(32*27n+44n)} pdej={2*(32*27n+44n)} $ about 1 uA per fin at tt
Nreplica_off ra en vdd vdd pmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)} $ holds ra at vdd while disabled
Nsplit_leg n1 ra vdd vdd pmos_lvt nfin=1 l=30n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)} $ one fin of the replica current
Nsplit_diode n1 n1 vss vss nmos_lvt nfin=20 l=30n asej={20*27n*44n} adej={20*27n*44n} psej={2*(20*27n+44n)} pdej={2*(20*27n+44n)} $ divides the density for the unit share
Noffset_leg n3 ra vdd vdd pmos_lvt nfin=4 l=30n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)} $ replica current for the vtp offset
Noffset_diode n3 n3 vss vss nmos_lvt nfin=4 l=30n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)} $ same density as the replica load

* UNIT CURRENT
* The unit diode takes 7 fins of replica share and 2 fins of PTAT current. That mix follows
* the width of the ring's linear trim window from ss to ff.
Nunit_replica rb n1 vss vss nmos_lvt nfin=7 l=30n asej={7*27n*44n} adej={7*27n*44n} psej={2*(7*27n+44n)} pdej={2*(7*27n+44n)} $ replica share
Nunit_ptat rb pa vss vss nmos_lvt nfin=2 l=30n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ PTAT share
Nunit_diode rb rb vdd vdd pmos_lvt nfin=25 l=30n asej={25*27n*44n} adej={25*27n*44n} psej={2*(25*27n+44n)} pdej={2*(25*27n+44n)} $ each fin is one PMOS DAC unit; few fins give a large unit and so a low DAC load
Nunit_off rb en vdd vdd pmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)} $ holds the units off while disabled
Nunit_leg nb rb vdd vdd pmos_lvt nfin=100 l=30n asej={100*27n*44n} adej={100*27n*44n} psej={2*(100*27n+44n)} pdej={2*(100*27n+44n)} $ copies the unit current to the NMOS side, 100 units at once
Nunit_ndiode nb nb vss vss nmos_lvt nfin=100 l=30n asej={100*27n*44n} adej={100*27n*44n} psej={2*(100*27n+44n)} pdej={2*(100*27n+44n)} $ each fin is one NMOS DAC unit
Nunit_noff nb en_b vss vss nmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)} $ holds the NMOS units off while disabled

* VTN DAC
* Binary units steered to vtn or to ground, so every source keeps running and the switch
* drop is equal for all bits. Switches scale with the unit above four fins.
Nn_unit0 xn0 rb vdd vdd pmos_lvt nfin=1 l=30n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)} $ one unit
Nn_on0 vtn_set trimb0 xn0 vdd pmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)} $ steers the unit into the vtn load
Nn_dump0 vss trim0 xn0 vdd pmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)} $ dumps the unit to ground, so the source never stops
Nn_unit1 xn1 rb vdd vdd pmos_lvt nfin=2 l=30n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ 2 units
Nn_on1 vtn_set trimb1 xn1 vdd pmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)} $ steers the unit into the vtn load
Nn_dump1 vss trim1 xn1 vdd pmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)} $ dumps the unit to ground, so the source never stops
Nn_unit2 xn2 rb vdd vdd pmos_lvt nfin=4 l=30n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)} $ 4 units
Nn_on2 vtn_set trimb2 xn2 vdd pmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)} $ steers the unit into the vtn load
Nn_dump2 vss trim2 xn2 vdd pmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)} $ dumps the unit to ground, so the source never stops
Nn_unit3 xn3 rb vdd vdd pmos_lvt nfin=8 l=30n asej={8*27n*44n} adej={8*27n*44n} psej={2*(8*27n+44n)} pdej={2*(8*27n+44n)} $ 8 units
Nn_on3 vtn_set trimb3 xn3 vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ steers the unit into the vtn load
Nn_dump3 vss trim3 xn3 vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ dumps the unit to ground, so the source never stops
Nn_unit4 xn4 rb vdd vdd pmos_lvt nfin=16 l=30n asej={16*27n*44n} adej={16*27n*44n} psej={2*(16*27n+44n)} pdej={2*(16*27n+44n)} $ 16 units
Nn_on4 vtn_set trimb4 xn4 vdd pmos_lvt nfin=4 l=21n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)} $ steers the unit into the vtn load
Nn_dump4 vss trim4 xn4 vdd pmos_lvt nfin=4 l=21n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)} $ dumps the unit to ground, so the source never stops
Nn_unit5 xn5 rb vdd vdd pmos_lvt nfin=32 l=30n asej={32*27n*44n} adej={32*27n*44n} psej={2*(32*27n+44n)} pdej={2*(32*27n+44n)} $ 32 units
Nn_on5 vtn_set trimb5 xn5 vdd pmos_lvt nfin=8 l=21n asej={8*27n*44n} adej={8*27n*44n} psej={2*(8*27n+44n)} pdej={2*(8*27n+44n)} $ steers the unit into the vtn load
Nn_dump5 vss trim5 xn5 vdd pmos_lvt nfin=8 l=21n asej={8*27n*44n} adej={8*27n*44n} psej={2*(8*27n+44n)} pdej={2*(8*27n+44n)} $ dumps the unit to ground, so the source never stops
Nn_unit6 xn6 rb vdd vdd pmos_lvt nfin=64 l=30n asej={64*27n*44n} adej={64*27n*44n} psej={2*(64*27n+44n)} pdej={2*(64*27n+44n)} $ 64 units
Nn_on6 vtn_set trimb6 xn6 vdd pmos_lvt nfin=16 l=21n asej={16*27n*44n} adej={16*27n*44n} psej={2*(16*27n+44n)} pdej={2*(16*27n+44n)} $ steers the unit into the vtn load
Nn_dump6 vss trim6 xn6 vdd pmos_lvt nfin=16 l=21n asej={16*27n*44n} adej={16*27n*44n} psej={2*(16*27n+44n)} pdej={2*(16*27n+44n)} $ dumps the unit to ground, so the source never stops
Nn_unit7 xn7 rb vdd vdd pmos_lvt nfin=128 l=30n asej={128*27n*44n} adej={128*27n*44n} psej={2*(128*27n+44n)} pdej={2*(128*27n+44n)} $ 128 units
Nn_on7 vtn_set trimb7 xn7 vdd pmos_lvt nfin=32 l=21n asej={32*27n*44n} adej={32*27n*44n} psej={2*(32*27n+44n)} pdej={2*(32*27n+44n)} $ steers the unit into the vtn load
Nn_dump7 vss trim7 xn7 vdd pmos_lvt nfin=32 l=21n asej={32*27n*44n} adej={32*27n*44n} psej={2*(32*27n+44n)} pdej={2*(32*27n+44n)} $ dumps the unit to ground, so the source never stops
Nn_unit8 xn8 rb vdd vdd pmos_lvt nfin=256 l=30n asej={256*27n*44n} adej={256*27n*44n} psej={2*(256*27n+44n)} pdej={2*(256*27n+44n)} $ 256 units
Nn_on8 vtn_set trimb8 xn8 vdd pmos_lvt nfin=64 l=21n asej={64*27n*44n} adej={64*27n*44n} psej={2*(64*27n+44n)} pdej={2*(64*27n+44n)} $ steers the unit into the vtn load
Nn_dump8 vss trim8 xn8 vdd pmos_lvt nfin=64 l=21n asej={64*27n*44n} adej={64*27n*44n} psej={2*(64*27n+44n)} pdej={2*(64*27n+44n)} $ dumps the unit to ground, so the source never stops

* VTN OUTPUT
* vtn = Vgs of a copy of the trim device plus the DAC current across Rtrim_n. The offset current
* enters below the resistor so that only the DAC current sets the slope.
Nn_offset dn ra vdd vdd pmos_lvt nfin=40 l=30n asej={40*27n*44n} adej={40*27n*44n} psej={2*(40*27n+44n)} pdej={2*(40*27n+44n)} $ offset current, sets vtn at code 0
Rtrim_n vtn_set dn {13.4k*res_scale} $ sets the window, about 0.33 V over the codes at tt
Nn_replica dn dn vss vss nmos_lvt nfin=56 l=30n asej={56*27n*44n} adej={56*27n*44n} psej={2*(56*27n+44n)} pdej={2*(56*27n+44n)} $ trim device copy, its Vgs follows the trim threshold
Nn_disable vtn en_b vss vss nmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)} $ vtn to ground while disabled

* VTN FILTER
* The capacitor sits on the trim gates, which add about as much again. A pF-class capacitor would
* hold a bypassed search step for tens of ns behind the DAC load, so the pole comes from a large
* resistor instead, and the bypass switch shorts only the resistor.
Rfilter_n vtn_set vtn {400k*res_scale} $ with the trim gates, about 130 fF, a pole near 3 MHz
Cfilter_n vtn vss {100f*cap_scale} $ stands for a MOS capacitor of the same value
Nbypass_n_n vtn bypass vtn_set vss nmos_lvt nfin=4 l=21n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)} $ bypass switch, NMOS half
Nbypass_n_p vtn bypass_b vtn_set vdd pmos_lvt nfin=4 l=21n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)} $ bypass switch, PMOS half

* VTP DAC
* NMOS copy of the vtn DAC, pulling vtp down as the code rises
Np_unit0 xp0 nb vss vss nmos_lvt nfin=1 l=30n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)} $ one unit
Np_on0 vtp_set trim0 xp0 vss nmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)} $ steers the unit into the vtp load
Np_dump0 vdd trimb0 xp0 vss nmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)} $ dumps the unit to vdd, so the source never stops
Np_unit1 xp1 nb vss vss nmos_lvt nfin=2 l=30n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ 2 units
Np_on1 vtp_set trim1 xp1 vss nmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)} $ steers the unit into the vtp load
Np_dump1 vdd trimb1 xp1 vss nmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)} $ dumps the unit to vdd, so the source never stops
Np_unit2 xp2 nb vss vss nmos_lvt nfin=4 l=30n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)} $ 4 units
Np_on2 vtp_set trim2 xp2 vss nmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)} $ steers the unit into the vtp load
Np_dump2 vdd trimb2 xp2 vss nmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)} $ dumps the unit to vdd, so the source never stops
Np_unit3 xp3 nb vss vss nmos_lvt nfin=8 l=30n asej={8*27n*44n} adej={8*27n*44n} psej={2*(8*27n+44n)} pdej={2*(8*27n+44n)} $ 8 units
Np_on3 vtp_set trim3 xp3 vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ steers the unit into the vtp load
Np_dump3 vdd trimb3 xp3 vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)} $ dumps the unit to vdd, so the source never stops
Np_unit4 xp4 nb vss vss nmos_lvt nfin=16 l=30n asej={16*27n*44n} adej={16*27n*44n} psej={2*(16*27n+44n)} pdej={2*(16*27n+44n)} $ 16 units
Np_on4 vtp_set trim4 xp4 vss nmos_lvt nfin=4 l=21n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)} $ steers the unit into the vtp load
Np_dump4 vdd trimb4 xp4 vss nmos_lvt nfin=4 l=21n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)} $ dumps the unit to vdd, so the source never stops
Np_unit5 xp5 nb vss vss nmos_lvt nfin=32 l=30n asej={32*27n*44n} adej={32*27n*44n} psej={2*(32*27n+44n)} pdej={2*(32*27n+44n)} $ 32 units
Np_on5 vtp_set trim5 xp5 vss nmos_lvt nfin=8 l=21n asej={8*27n*44n} adej={8*27n*44n} psej={2*(8*27n+44n)} pdej={2*(8*27n+44n)} $ steers the unit into the vtp load
Np_dump5 vdd trimb5 xp5 vss nmos_lvt nfin=8 l=21n asej={8*27n*44n} adej={8*27n*44n} psej={2*(8*27n+44n)} pdej={2*(8*27n+44n)} $ dumps the unit to vdd, so the source never stops
Np_unit6 xp6 nb vss vss nmos_lvt nfin=64 l=30n asej={64*27n*44n} adej={64*27n*44n} psej={2*(64*27n+44n)} pdej={2*(64*27n+44n)} $ 64 units
Np_on6 vtp_set trim6 xp6 vss nmos_lvt nfin=16 l=21n asej={16*27n*44n} adej={16*27n*44n} psej={2*(16*27n+44n)} pdej={2*(16*27n+44n)} $ steers the unit into the vtp load
Np_dump6 vdd trimb6 xp6 vss nmos_lvt nfin=16 l=21n asej={16*27n*44n} adej={16*27n*44n} psej={2*(16*27n+44n)} pdej={2*(16*27n+44n)} $ dumps the unit to vdd, so the source never stops
Np_unit7 xp7 nb vss vss nmos_lvt nfin=128 l=30n asej={128*27n*44n} adej={128*27n*44n} psej={2*(128*27n+44n)} pdej={2*(128*27n+44n)} $ 128 units
Np_on7 vtp_set trim7 xp7 vss nmos_lvt nfin=32 l=21n asej={32*27n*44n} adej={32*27n*44n} psej={2*(32*27n+44n)} pdej={2*(32*27n+44n)} $ steers the unit into the vtp load
Np_dump7 vdd trimb7 xp7 vss nmos_lvt nfin=32 l=21n asej={32*27n*44n} adej={32*27n*44n} psej={2*(32*27n+44n)} pdej={2*(32*27n+44n)} $ dumps the unit to vdd, so the source never stops
Np_unit8 xp8 nb vss vss nmos_lvt nfin=256 l=30n asej={256*27n*44n} adej={256*27n*44n} psej={2*(256*27n+44n)} pdej={2*(256*27n+44n)} $ 256 units
Np_on8 vtp_set trim8 xp8 vss nmos_lvt nfin=64 l=21n asej={64*27n*44n} adej={64*27n*44n} psej={2*(64*27n+44n)} pdej={2*(64*27n+44n)} $ steers the unit into the vtp load
Np_dump8 vdd trimb8 xp8 vss nmos_lvt nfin=64 l=21n asej={64*27n*44n} adej={64*27n*44n} psej={2*(64*27n+44n)} pdej={2*(64*27n+44n)} $ dumps the unit to vdd, so the source never stops

* VTP OUTPUT
Np_offset dp n3 vss vss nmos_lvt nfin=40 l=30n asej={40*27n*44n} adej={40*27n*44n} psej={2*(40*27n+44n)} pdej={2*(40*27n+44n)} $ offset current, sets vtp at code 0
Rtrim_p dp vtp_set {11.2k*res_scale} $ the same window for the PMOS trim devices
Np_replica dp dp vdd vdd pmos_lvt nfin=76 l=30n asej={76*27n*44n} adej={76*27n*44n} psej={2*(76*27n+44n)} pdej={2*(76*27n+44n)} $ trim device copy, its Vgs follows the trim threshold
Np_disable vtp en vdd vdd pmos_lvt nfin=1 l=21n asej={1*27n*44n} adej={1*27n*44n} psej={2*(1*27n+44n)} pdej={2*(1*27n+44n)} $ vtp to vdd while disabled

* VTP FILTER
Rfilter_p vtp_set vtp {400k*res_scale} $ same pole as the vtn side
Cfilter_p vtp vdd {100f*cap_scale} $ referred to vdd, as the PMOS trim gates are
Nbypass_p_n vtp bypass vtp_set vss nmos_lvt nfin=4 l=21n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)} $ bypass switch, NMOS half
Nbypass_p_p vtp bypass_b vtp_set vdd pmos_lvt nfin=4 l=21n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)} $ bypass switch, PMOS half

* LOCAL WIRING
Cw_en_b en_b vss {cwire}
Cw_en en vss {cwire}
Cw_pa pa vss {cwire}
Cw_pb pb vss {cwire}
Cw_ps ps vss {cwire}
Cw_st st vss {cwire}
Cw_sx sx vss {cwire}
Cw_sy sy vss {cwire}
Cw_ra ra vss {cwire}
Cw_n1 n1 vss {cwire}
Cw_n3 n3 vss {cwire}
Cw_rb rb vss {cwire}
Cw_nb nb vss {cwire}
Cw_dn dn vss {cwire}
Cw_dp dp vss {cwire}
Cw_bypass_b bypass_b vss {cwire}
Cw_vtn_set vtn_set vss {cwire}
Cw_vtp_set vtp_set vss {cwire}
Cw_trimb0 trimb0 vss {cwire}
Cw_trimb1 trimb1 vss {cwire}
Cw_trimb2 trimb2 vss {cwire}
Cw_trimb3 trimb3 vss {cwire}
Cw_trimb4 trimb4 vss {cwire}
Cw_trimb5 trimb5 vss {cwire}
Cw_trimb6 trimb6 vss {cwire}
Cw_trimb7 trimb7 vss {cwire}
Cw_trimb8 trimb8 vss {cwire}
Cw_xn0 xn0 vss {cwire}
Cw_xn1 xn1 vss {cwire}
Cw_xn2 xn2 vss {cwire}
Cw_xn3 xn3 vss {cwire}
Cw_xn4 xn4 vss {cwire}
Cw_xn5 xn5 vss {cwire}
Cw_xn6 xn6 vss {cwire}
Cw_xn7 xn7 vss {cwire}
Cw_xn8 xn8 vss {cwire}
Cw_xp0 xp0 vss {cwire}
Cw_xp1 xp1 vss {cwire}
Cw_xp2 xp2 vss {cwire}
Cw_xp3 xp3 vss {cwire}
Cw_xp4 xp4 vss {cwire}
Cw_xp5 xp5 vss {cwire}
Cw_xp6 xp6 vss {cwire}
Cw_xp7 xp7 vss {cwire}
Cw_xp8 xp8 vss {cwire}
.ends
