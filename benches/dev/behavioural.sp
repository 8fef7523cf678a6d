* behavioural stand-ins for the analog blocks, development decks only

* SHARED DIGITAL MODELS
* Every XSPICE delay is set, because the defaults are 1 ns. The delays are kept off the
* picosecond grid: an event that lands within femtoseconds of a source corner or a step
* boundary stops the run with a timestep too small.
.model dev_to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1.013p fall_delay=1.013p)
.model dev_to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=12.07p t_fall=12.07p input_load=0)
.model dev_ff d_dff(clk_delay=8.031p set_delay=8.031p reset_delay=8.031p rise_delay=1.013p fall_delay=1.013p
+ data_load=0 clk_load=0 set_load=0 reset_load=0)
.model dev_tff d_tff(clk_delay=8.031p set_delay=8.031p reset_delay=8.031p rise_delay=1.013p fall_delay=1.013p
+ t_load=0 clk_load=0 set_load=0 reset_load=0)
.model dev_and d_and(rise_delay=2.017p fall_delay=2.017p input_load=0)
.model dev_nor d_nor(rise_delay=2.017p fall_delay=2.017p input_load=0)
.model dev_inv d_inverter(rise_delay=2.017p fall_delay=2.017p input_load=0)
.model dev_one d_pullup(load=0)

* RING
* The phase is a unit vector (x, y) turning at 2 pi f, so the state stays bounded over long runs.
* Injection is sensed as the current pushed into n0 and pulled out of p0 through r_out, and it
* turns the phase by (a1 sin(phase) + a2 sin(2 phase)) * charge / q_ref. The sensed response
* carries a second harmonic of its own, so a2 is positive: with the dev injector at full strength
* injection_response.py measures 0.07 UI of peak and a slope of 0.40. r_out of 300 ohm stands for
* a stage's output resistance.
.subckt ring p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 band0 band1 band2 band3 band4 vtn vtp vdd vss
+ f_fast=4.6g band_slope=0.0503 trim_gain=0.32 drive_mid=0.35 r_out=300 q_ref=4.5f a1=0.0695 a2=0.004
+ edge_gain=6 settle=2.5g

* FREQUENCY FROM BAND AND STARVING DRIVE
Bfreq freq vss V={1e-9*f_fast*(1+trim_gain*((v(vtn,vss)+v(vdd,vtp))/2-drive_mid))
+ /(1+band_slope*((0.5+0.5*tanh(40*(v(band0,vss)/v(vdd,vss)-0.5)))+2*(0.5+0.5*tanh(40*(v(band1,vss)/v(vdd,vss)-0.5)))
+ +4*(0.5+0.5*tanh(40*(v(band2,vss)/v(vdd,vss)-0.5)))+8*(0.5+0.5*tanh(40*(v(band3,vss)/v(vdd,vss)-0.5)))
+ +16*(0.5+0.5*tanh(40*(v(band4,vss)/v(vdd,vss)-0.5)))))}
Cfreq freq vss {cwire}

* INJECTION SENSE
Binj inj vss V={1e3*((v(n0)-v(n0_drive))-(v(p0)-v(p0_drive)))/(2*r_out)}
Cinj inj vss {cwire}

* PHASE INTEGRATOR
* state capacitors are not scaled with the corners; turns per second are 2 pi f
Cx x vss 1p
Cy y vss 1p
Bx vss x I={1e-12*(-6.283185307*(1e9*v(freq)-(a1*v(y)+2*a2*v(x)*v(y))*1e-3*v(inj)/q_ref)*v(y)
+ +settle*(1-v(x)*v(x)-v(y)*v(y))*v(x))}
By vss y I={1e-12*(6.283185307*(1e9*v(freq)-(a1*v(y)+2*a2*v(x)*v(y))*1e-3*v(inj)/q_ref)*v(x)
+ +settle*(1-v(x)*v(x)-v(y)*v(y))*v(y))}

* NODE DRIVERS
* ph[k] rises at phase k/16: n0 p1 n2 p3 n4 p5 n6 p7 carry ph0 to ph7, the others their complements
Bn0 n0_drive vss V={v(vdd,vss)*(0.5+0.5*tanh(edge_gain*(v(y))))}
Bp1 p1_drive vss V={v(vdd,vss)*(0.5+0.5*tanh(edge_gain*(v(y)*0.9238795-v(x)*0.3826834)))}
Bn2 n2_drive vss V={v(vdd,vss)*(0.5+0.5*tanh(edge_gain*(v(y)*0.7071068-v(x)*0.7071068)))}
Bp3 p3_drive vss V={v(vdd,vss)*(0.5+0.5*tanh(edge_gain*(v(y)*0.3826834-v(x)*0.9238795)))}
Bn4 n4_drive vss V={v(vdd,vss)*(0.5+0.5*tanh(edge_gain*(-v(x))))}
Bp5 p5_drive vss V={v(vdd,vss)*(0.5+0.5*tanh(edge_gain*(-v(y)*0.3826834-v(x)*0.9238795)))}
Bn6 n6_drive vss V={v(vdd,vss)*(0.5+0.5*tanh(edge_gain*(-v(y)*0.7071068-v(x)*0.7071068)))}
Bp7 p7_drive vss V={v(vdd,vss)*(0.5+0.5*tanh(edge_gain*(-v(y)*0.9238795-v(x)*0.3826834)))}
Bp0 p0_drive vss V={v(vdd,vss)*(0.5+0.5*tanh(edge_gain*(-v(y))))}
Bn1 n1_drive vss V={v(vdd,vss)*(0.5+0.5*tanh(edge_gain*(-v(y)*0.9238795+v(x)*0.3826834)))}
Bp2 p2_drive vss V={v(vdd,vss)*(0.5+0.5*tanh(edge_gain*(-v(y)*0.7071068+v(x)*0.7071068)))}
Bn3 n3_drive vss V={v(vdd,vss)*(0.5+0.5*tanh(edge_gain*(-v(y)*0.3826834+v(x)*0.9238795)))}
Bp4 p4_drive vss V={v(vdd,vss)*(0.5+0.5*tanh(edge_gain*(v(x))))}
Bn5 n5_drive vss V={v(vdd,vss)*(0.5+0.5*tanh(edge_gain*(v(y)*0.3826834+v(x)*0.9238795)))}
Bp6 p6_drive vss V={v(vdd,vss)*(0.5+0.5*tanh(edge_gain*(v(y)*0.7071068+v(x)*0.7071068)))}
Bn7 n7_drive vss V={v(vdd,vss)*(0.5+0.5*tanh(edge_gain*(v(y)*0.9238795+v(x)*0.3826834)))}
Rn0 n0_drive n0 {r_out}
Rp1 p1_drive p1 {r_out}
Rn2 n2_drive n2 {r_out}
Rp3 p3_drive p3 {r_out}
Rn4 n4_drive n4 {r_out}
Rp5 p5_drive p5 {r_out}
Rn6 n6_drive n6 {r_out}
Rp7 p7_drive p7 {r_out}
Rp0 p0_drive p0 {r_out}
Rn1 n1_drive n1 {r_out}
Rp2 p2_drive p2 {r_out}
Rn3 n3_drive n3 {r_out}
Rp4 p4_drive p4 {r_out}
Rn5 n5_drive n5 {r_out}
Rp6 p6_drive p6 {r_out}
Rn7 n7_drive n7 {r_out}
.ends

* INJECTOR
* The pulse starts on the reference's rising edge and its width is fixed here; the real block
* takes it from a replica stage. Only stage 0 is pulled, the dummies are left out.
.subckt injector ref inj_en str0 str1 band0 band1 band2 band3 band4 vtn vtp
+ p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 refb vdd vss
+ i_unit=37.5u
* 37.5 uA a strength step gives q_ref, 4.5 fC, in 30 ps at full strength

.model inj_width d_buffer(rise_delay=30.03p fall_delay=30.03p input_load=0 inertial_delay=false)
.model inj_path d_buffer(rise_delay=10.07p fall_delay=10.07p input_load=0)
.model inj_path_inv d_inverter(rise_delay=12.09p fall_delay=12.09p input_load=0)
.model inj_pulse_out dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=6.07p t_fall=6.07p input_load=0)

Ain [ref inj_en] [ref_d enable_d] dev_to_logic
Alate ref_d late_d inj_width
Alateb late_d late_b dev_inv
Aand [ref_d late_b enable_d] pulse_raw dev_and
Apath pulse_raw pulse_d inj_path
Apulse [pulse_d] [pulse] inj_pulse_out
Cpulse pulse vss {cwire}

* refb tracks the pulse start so the sampler clock follows the injection path
Arefb ref_d refb_d inj_path_inv
Arefb_out [refb_d] [refb] dev_to_analog

* STRENGTH
Bstrength strength vss V={1+(0.5+0.5*tanh(40*(v(str0,vss)/v(vdd,vss)-0.5)))+2*(0.5+0.5*tanh(40*(v(str1,vss)/v(vdd,vss)-0.5)))}
Cstrength strength vss {cwire}
Bpull_n vdd n0 I={i_unit*v(strength,vss)*v(pulse,vss)}
Bpull_p p0 vss I={i_unit*v(strength,vss)*v(pulse,vss)}
.ends

* PHASE BUFFER
.subckt phase_buffer in out aux vdd vss
+ r_drive=2k
* the limiter costs less than a B-source, and the loop runs 32 of them
.model buffer_stage limit(in_offset={-vdd/2} gain=6 out_lower_limit=0 out_upper_limit={vdd} limit_range=0.05 fraction=false)
* 0.5 fF stands for the 8-fin input stage
Cin in vss {0.5f*cap_scale}
Aout in out_drive buffer_stage
Aaux in aux_drive buffer_stage
Rout out_drive out {r_drive*res_scale}
Raux aux_drive aux {r_drive*res_scale}
.ends

* DIVIDER
* Johnson counter on clk; rst is retimed on rclk and clears all four bits on the next clk edge.
.subckt div8 clk rclk rst q0 q1 q2 q3 vdd vss
Ain [clk rclk rst] [clk_d rclk_d rst_d] dev_to_logic
Aretime rst_d rclk_d null null rst_s null dev_ff
Arstb rst_s rst_b dev_inv
Ad0 [rst_s q3_d] d0_d dev_nor
Ad1 [rst_b q0_d] d1_d dev_and
Ad2 [rst_b q1_d] d2_d dev_and
Ad3 [rst_b q2_d] d3_d dev_and
Aq0 d0_d clk_d null null q0_d null dev_ff
Aq1 d1_d clk_d null null q1_d null dev_ff
Aq2 d2_d clk_d null null q2_d null dev_ff
Aq3 d3_d clk_d null null q3_d null dev_ff
Aout [q0_d q1_d q2_d q3_d] [q0 q1 q2 q3] dev_to_analog
.ends

* SAMPLER
* The clock delay stands for the replica of the divider's clock path and clock-to-output. It is
* set so that the divider's edge meets the sampling instant at zero frequency error, with the
* reference's 1 ps of duty error included.
.subckt sampler refb d0 d1 d2 d3 q0 q1 q2 q3 vdd vss
.model sampler_clock d_buffer(rise_delay=32.83p fall_delay=32.83p input_load=0)
Ain [refb d0 d1 d2 d3] [refb_d d0_d d1_d d2_d d3_d] dev_to_logic
Aclock refb_d clock_d sampler_clock
Aq0 d0_d clock_d null null q0_d null dev_ff
Aq1 d1_d clock_d null null q1_d null dev_ff
Aq2 d2_d clock_d null null q2_d null dev_ff
Aq3 d3_d clock_d null null q3_d null dev_ff
Aout [q0_d q1_d q2_d q3_d] [q0 q1 q2 q3] dev_to_analog
.ends

* BIAS
* code to starving drive, filtered to a 2 ns time constant so a trim step settles in 8 cycles
.subckt bias bias_en trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 vtn vtp vdd vss
+ drive_low=0.15 drive_span=0.4
Bdrive drive vss V={(0.5+0.5*tanh(40*(v(bias_en,vss)/v(vdd,vss)-0.5)))*(drive_low+drive_span/511*((0.5+0.5*tanh(40*(v(trim0,vss)/v(vdd,vss)-0.5)))
+ +2*(0.5+0.5*tanh(40*(v(trim1,vss)/v(vdd,vss)-0.5)))
+ +4*(0.5+0.5*tanh(40*(v(trim2,vss)/v(vdd,vss)-0.5)))
+ +8*(0.5+0.5*tanh(40*(v(trim3,vss)/v(vdd,vss)-0.5)))
+ +16*(0.5+0.5*tanh(40*(v(trim4,vss)/v(vdd,vss)-0.5)))
+ +32*(0.5+0.5*tanh(40*(v(trim5,vss)/v(vdd,vss)-0.5)))
+ +64*(0.5+0.5*tanh(40*(v(trim6,vss)/v(vdd,vss)-0.5)))
+ +128*(0.5+0.5*tanh(40*(v(trim7,vss)/v(vdd,vss)-0.5)))
+ +256*(0.5+0.5*tanh(40*(v(trim8,vss)/v(vdd,vss)-0.5)))))}
Bdrive_p drive_p vss V={v(vdd,vss)-v(drive,vss)}
Rn drive vtn {10k*res_scale}
Rp drive_p vtp {10k*res_scale}
Cn vtn vss {200f*cap_scale}
Cp vtp vdd {200f*cap_scale}
.ends

* MONITOR COUNTER
* ripple of toggle flip-flops; en is synchronised on sclk
.subckt monitor_counter clk sclk en clr cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9 cnt10 vdd vss
Ain [clk sclk en clr] [clk_d sclk_d en_d clr_d] dev_to_logic
Aone one dev_one
Async en_d sclk_d null null en_s null dev_ff
Agate [clk_d en_s] count_clk dev_and
At0 one count_clk null clr_d c0 c0b dev_tff
At1 one c0b null clr_d c1 c1b dev_tff
At2 one c1b null clr_d c2 c2b dev_tff
At3 one c2b null clr_d c3 c3b dev_tff
At4 one c3b null clr_d c4 c4b dev_tff
At5 one c4b null clr_d c5 c5b dev_tff
At6 one c5b null clr_d c6 c6b dev_tff
At7 one c6b null clr_d c7 c7b dev_tff
At8 one c7b null clr_d c8 c8b dev_tff
At9 one c8b null clr_d c9 c9b dev_tff
At10 one c9b null clr_d c10 c10b dev_tff
Aout [c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10] [cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9 cnt10] dev_to_analog
.ends
