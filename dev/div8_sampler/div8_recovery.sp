* div8 recovery from every power-up state, with rst held low

.include 7nm_TT.pm
.temp 25
.param vdd=0.7 cwire=0.15f cap_scale=1 res_scale=1
.param edge_fins=6 period=250p state=0
.include ../../circuits/phase_buffer.sp
.include ../../circuits/div8.sp

* SOURCE BUFFERS
.subckt source_buffer in out vdd vss
Nfirst_n mid in vss vss nmos_lvt nfin=4 l=21n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)}
Nfirst_p mid in vdd vdd pmos_lvt nfin=4 l=21n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)}
Nsecond_n out mid vss vss nmos_lvt nfin=12 l=21n asej={12*27n*44n} adej={12*27n*44n} psej={2*(12*27n+44n)} pdej={2*(12*27n+44n)}
Nsecond_p out mid vdd vdd pmos_lvt nfin=12 l=21n asej={12*27n*44n} adej={12*27n*44n} psej={2*(12*27n+44n)} pdej={2*(12*27n+44n)}
Cmid mid vss {cwire}
.ends

* edge_fins at 30 nm into 4 fF set the ring node's rise to 17 ps (20 to 80 %): 6 at tt, 11 at ss, 3 at ff
.subckt ring_edge in out vdd vss
Nfirst_n mid in vss vss nmos_lvt nfin=4 l=21n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)}
Nfirst_p mid in vdd vdd pmos_lvt nfin=4 l=21n asej={4*27n*44n} adej={4*27n*44n} psej={2*(4*27n+44n)} pdej={2*(4*27n+44n)}
Nsecond_n out mid vss vss nmos_lvt nfin={edge_fins} l=30n asej={edge_fins*27n*44n} adej={edge_fins*27n*44n} psej={2*(edge_fins*27n+44n)} pdej={2*(edge_fins*27n+44n)}
Nsecond_p out mid vdd vdd pmos_lvt nfin={edge_fins} l=30n asej={edge_fins*27n*44n} adej={edge_fins*27n*44n} psej={2*(edge_fins*27n+44n)} pdej={2*(edge_fins*27n+44n)}
Cmid mid vss {cwire}
Cout out vss {4f*cap_scale}
.ends

* SAMPLER DATA PIN
* d0 goes through an inverter in the sampler and d1 to d3 into a flop's first stage; both are 2 + 2 fins.
.subckt data_pin in vdd vss
Nn out in vss vss nmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Np out in vdd vdd pmos_lvt nfin=2 l=21n asej={2*27n*44n} adej={2*27n*44n} psej={2*(2*27n+44n)} pdej={2*(2*27n+44n)}
Cout out vss {cwire}
.ends

Vsupply vdd 0 {vdd}
Vdivider vdivider 0 {vdd}

* RING PHASE 0
Vph0 ph0_source 0 pulse(0 {vdd} 100p 20p 20p {period/2-20p} {period})
Rph0 ph0_source ph0_drive {50*res_scale}
Xph0_edge ph0_drive n0 vdd 0 ring_edge
Xbuffer0 n0 ph0 clk vdd 0 phase_buffer

* DIVIDER FROM A GIVEN STATE
* state holds q1 q2 q3 q0 as a binary number, q1 first, in shift order. The precharged nodes start
* high, as they are while clk is low, so that the held state survives until the first edge.
* refb rests high and rst low, with the retiming flops clear.
Vreset rst 0 0
Vrefb refb 0 {vdd}
Xdivider clk refb rst q0 c0 c1 c2 c3 vdivider 0 div8
Xpin0 q0 vdd 0 data_pin
Xpin1 c0 vdd 0 data_pin
Xpin2 c1 vdd 0 data_pin
Xpin3 c2 vdd 0 data_pin
Xpin4 c3 vdd 0 data_pin
Cwq0 q0 0 {cwire}
Cwc0 c0 0 {cwire}
Cwc1 c1 0 {cwire}
Cwc2 c2 0 {cwire}
Cwc3 c3 0 {cwire}
.ic v(xdivider.q1)={vdd*(floor(state/8)-2*floor(state/16))} v(xdivider.m1)={vdd*(1-floor(state/8)+2*floor(state/16))}
+ v(xdivider.q2)={vdd*(floor(state/4)-2*floor(state/8))} v(xdivider.m2)={vdd*(1-floor(state/4)+2*floor(state/8))}
+ v(xdivider.q3)={vdd*(floor(state/2)-2*floor(state/4))} v(xdivider.m3)={vdd*(1-floor(state/2)+2*floor(state/4))}
+ v(q0)={vdd*(state-2*floor(state/2))} v(xdivider.m0)={vdd*(1-state+2*floor(state/2))}
+ v(xdivider.x1.y)={vdd} v(xdivider.x2.y)={vdd} v(xdivider.x3.y)={vdd} v(xdivider.x4.y)={vdd}
+ v(xdivider.rref)=0 v(xdivider.xretime_ref.m)={vdd} v(xdivider.reset)=0 v(xdivider.rm)={vdd}
.tran 1p {17*period} uic

* LEGAL STATES
* A Johnson state is legal when q1 q2 q3 q0 change value at most once along the chain. Every state is
* read 5 ps before each tap edge from the second on, which leads the divider's own clock by its clock
* buffer. The first tap edge comes as the supply settles. Once legal, it must stay legal.
.control
let failures = 0
foreach s 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam state = $s
  reset
  run
  let half = v(vdd)[length(v(vdd))-1] / 2
  let first = 0
  let broken = 0
  foreach e 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran tedge when v(clk)=$&half rise=$e
    let tread = tedge - 5e-12
    meas tran b1 find v(xdivider.q1) at=$&tread
    meas tran b2 find v(xdivider.q2) at=$&tread
    meas tran b3 find v(xdivider.q3) at=$&tread
    meas tran b0 find v(q0) at=$&tread
    let changes = abs((b1 gt half) - (b2 gt half)) + abs((b2 gt half) - (b3 gt half)) + abs((b3 gt half) - (b0 gt half))
    if changes < 2
      if first = 0
        let first = $e
      end
    else
      if first > 0
        let broken = 1
      end
    end
  end
  if first = 0
    let broken = 1
  end
  let failures = failures + broken
  echo "RESULT state $s first_legal_edge $&first broken $&broken"
end
echo "RESULT recovery_failures $&failures"
.endc
.end
