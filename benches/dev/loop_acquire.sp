* behavioural loop with the tracking accumulator in d_cosim: lock, then acquisition gear
.include 7nm_TT.pm
.param vdd=0.7 cwire=0.15e-15 cap_scale=1 res_scale=1
.param inj_level={vdd} ref_start=0.2n
.param div_release={ref_start+4.72n} count_start={ref_start+12n} count_stop={ref_start+28n}
.param enable_at={ref_start+31n}
.temp 25
.options method=trap
.include behavioural.sp
.include loop_core.sp

* PRESET AND STARTING PHASE
* written by the run script from the free-running frequency: preset bits pb0 to pb8, ring_x,
* ring_y, the matching starting bias and the auto_gear level
.include loop_start.inc
.ic v(xring.x)={ring_x} v(xring.y)={ring_y} v(vtn)={drive_start} v(vtp)={vdd-drive_start}

* SEQUENCER STAND-IN
* reset, load the preset on the first reference edge, accumulate from cycle 16 in acquisition gear
* or, with auto_gear, in acquisition until two reversals and then in tracking
Vrst_n rst_n 0 PWL(0 0 0.1n 0 0.12n {vdd})
Vload load 0 PWL(0 {vdd} 0.6n {vdd} 0.62n 0)
Venable enable 0 PWL(0 0 {enable_at} 0 {enable_at+20p} {vdd})
Vgear gear 0 0
Vauto_gear auto_gear 0 {auto_level}
Vhold hold 0 0
Vpb0 pb0 0 {pb0}
Vpb1 pb1 0 {pb1}
Vpb2 pb2 0 {pb2}
Vpb3 pb3 0 {pb3}
Vpb4 pb4 0 {pb4}
Vpb5 pb5 0 {pb5}
Vpb6 pb6 0 {pb6}
Vpb7 pb7 0 {pb7}
Vpb8 pb8 0 {pb8}

* TRACKING ACCUMULATOR
* accumulator.model is written by the co-simulation build into the run folder
.include accumulator.model
Ain [ref bb_sample rst_n enable gear auto_gear hold load pb8 pb7 pb6 pb5 pb4 pb3 pb2 pb1 pb0]
+ [d_clk d_sample d_rst_n d_enable d_gear d_auto_gear d_hold d_load
+ d_pb8 d_pb7 d_pb6 d_pb5 d_pb4 d_pb3 d_pb2 d_pb1 d_pb0] dev_to_logic
Aacc [d_clk d_rst_n d_sample d_enable d_gear d_auto_gear d_hold d_load
+ d_pb8 d_pb7 d_pb6 d_pb5 d_pb4 d_pb3 d_pb2 d_pb1 d_pb0]
+ [d_trim8 d_trim7 d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_at_end d_tracking] accumulator

* LOGIC OUTPUT CELLS
* inverted in the event domain so that the transistor inverter restores the polarity
Ainv0 d_trim0 d_trim_b0 dev_inv
Ainv1 d_trim1 d_trim_b1 dev_inv
Ainv2 d_trim2 d_trim_b2 dev_inv
Ainv3 d_trim3 d_trim_b3 dev_inv
Ainv4 d_trim4 d_trim_b4 dev_inv
Ainv5 d_trim5 d_trim_b5 dev_inv
Ainv6 d_trim6 d_trim_b6 dev_inv
Ainv7 d_trim7 d_trim_b7 dev_inv
Ainv8 d_trim8 d_trim_b8 dev_inv
Aout [d_trim_b0 d_trim_b1 d_trim_b2 d_trim_b3 d_trim_b4 d_trim_b5 d_trim_b6 d_trim_b7 d_trim_b8]
+ [trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 trim_b5 trim_b6 trim_b7 trim_b8] dev_to_analog
* 2 fins are the smallest output cell; the bias input is a gate
Xcell0 trim_b0 trim0 vdd vss dev_inverter nfin=2
Xcell1 trim_b1 trim1 vdd vss dev_inverter nfin=2
Xcell2 trim_b2 trim2 vdd vss dev_inverter nfin=2
Xcell3 trim_b3 trim3 vdd vss dev_inverter nfin=2
Xcell4 trim_b4 trim4 vdd vss dev_inverter nfin=2
Xcell5 trim_b5 trim5 vdd vss dev_inverter nfin=2
Xcell6 trim_b6 trim6 vdd vss dev_inverter nfin=2
Xcell7 trim_b7 trim7 vdd vss dev_inverter nfin=2
Xcell8 trim_b8 trim8 vdd vss dev_inverter nfin=2
* 0.3 fF of wire to the bias block
Ctrim0 trim0 vss {0.3f*cap_scale}
Ctrim1 trim1 vss {0.3f*cap_scale}
Ctrim2 trim2 vss {0.3f*cap_scale}
Ctrim3 trim3 vss {0.3f*cap_scale}
Ctrim4 trim4 vss {0.3f*cap_scale}
Ctrim5 trim5 vss {0.3f*cap_scale}
Ctrim6 trim6 vss {0.3f*cap_scale}
Ctrim7 trim7 vss {0.3f*cap_scale}
Ctrim8 trim8 vss {0.3f*cap_scale}

* READOUTS
Aflags [d_tracking d_at_end] [tracking at_end] dev_to_analog
Btrim_code trim_code 0 V={u(v(trim0)-0.35)+2*u(v(trim1)-0.35)+4*u(v(trim2)-0.35)+8*u(v(trim3)-0.35)
+ +16*u(v(trim4)-0.35)+32*u(v(trim5)-0.35)+64*u(v(trim6)-0.35)+128*u(v(trim7)-0.35)+256*u(v(trim8)-0.35)}
Bcount count_code 0 V={u(v(cnt0)-0.35)+2*u(v(cnt1)-0.35)+4*u(v(cnt2)-0.35)+8*u(v(cnt3)-0.35)
+ +16*u(v(cnt4)-0.35)+32*u(v(cnt5)-0.35)+64*u(v(cnt6)-0.35)+128*u(v(cnt7)-0.35)+256*u(v(cnt8)-0.35)
+ +512*u(v(cnt9)-0.35)+1024*u(v(cnt10)-0.35)}

.control
save v(ref) v(ph0) v(bb_sample) v(trim_code) v(count_code) v(div_q0) v(refb) v(vtn) v(xring.freq) v(tracking) v(at_end)
tran 1p 1300n 0 1p
write loop_acquire.raw v(ref) v(ph0) v(bb_sample) v(trim_code) v(count_code) v(div_q0) v(refb) v(vtn) v(xring.freq) v(tracking) v(at_end)
.endc
.end
