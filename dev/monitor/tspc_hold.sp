* plain TSPC toggle flip-flops resting with the clock high

.include 7nm_TT.pm
.temp 25
.param vdd=0.7 cwire=0.15f cap_scale=1 res_scale=1
.param rest=500n

* TSPC TOGGLE WITHOUT KEEPER
.subckt tspc_toggle clock q vdd vss
Nstage1_d pull1 z vdd vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Nstage1_clock x clock pull1 vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Nstage1_n x z vss vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Nstage2_p y clock vdd vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Nstage2_x y x pull2 vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Nstage2_clock pull2 clock vss vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Nstage3_p z y vdd vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Nstage3_clock z clock pull3 vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Nstage3_y pull3 y vss vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Nstate_n q z vss vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Nstate_p q z vdd vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Cpull1 pull1 vss {cwire}
Cx x vss {cwire}
Cy y vss {cwire}
Cpull2 pull2 vss {cwire}
Cz z vss {cwire}
Cpull3 pull3 vss {cwire}
.ends

Vsupply vdd 0 {vdd}

* CLOCKS
* Both clocks start low; the first gets three rising edges and the second four, then both rest high,
* so the two flip-flops rest in opposite states.
.subckt clock_driver source clock vdd vss
Rdrive source drive1 {50*res_scale}
Ndrive1_n drive2 drive1 vss vss nmos_lvt nfin=4 l=21n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)}
Ndrive1_p drive2 drive1 vdd vdd pmos_lvt nfin=4 l=21n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)}
Ndrive2_n clock drive2 vss vss nmos_lvt nfin=4 l=21n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)}
Ndrive2_p clock drive2 vdd vdd pmos_lvt nfin=4 l=21n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)}
Cdrive2 drive2 vss {cwire}
Cclock clock vss {cwire}
.ends
Vsource_a source_a 0 pwl(0 0 0.5n 0 0.52n {vdd} 0.75n {vdd} 0.77n 0 1n 0 1.02n {vdd} 1.25n {vdd} 1.27n 0
+ 1.5n 0 1.52n {vdd})
Vsource_b source_b 0 pwl(0 0 0.5n 0 0.52n {vdd} 0.75n {vdd} 0.77n 0 1n 0 1.02n {vdd} 1.25n {vdd} 1.27n 0
+ 1.5n 0 1.52n {vdd} 1.75n {vdd} 1.77n 0 2n 0 2.02n {vdd})
Xclock_a source_a clock_a vdd 0 clock_driver
Xclock_b source_b clock_b vdd 0 clock_driver
Xflop_a clock_a q_a vdd 0 tspc_toggle
Xflop_b clock_b q_b vdd 0 tspc_toggle

.tran 1p {rest} 0 10p
.ic v(xflop_a.z)=0 v(xflop_b.z)=0 v(xflop_a.x)=0 v(xflop_b.x)=0 v(xflop_a.y)={vdd} v(xflop_b.y)={vdd}

.control
set noaskquit
run
foreach flop a b
  foreach at 3n 10n 30n 100n 300n 500n
    meas tran level find v(q_$flop) at=$at
    echo RESULT flop_$flop q_at_$at $&level
  end
end
.endc
.end
