* accumulator in d_cosim between transistor inverters
.include 7nm_TT.pm
.param vdd=0.7 cwire=0.15e-15 cap_scale=1 res_scale=1
.temp 25
.options method=trap

* CMOS INVERTER
.subckt dev_inverter a y vdd vss nfin=4
Nn y a vss vss nmos_lvt nfin={nfin} l=21n asej={nfin*27n*44n} adej={nfin*27n*44n} psej={2*(nfin*27n+44n)} pdej={2*(nfin*27n+44n)}
Np y a vdd vdd pmos_lvt nfin={nfin} l=21n asej={nfin*27n*44n} adej={nfin*27n*44n} psej={2*(nfin*27n+44n)} pdej={2*(nfin*27n+44n)}
.ends

* SUPPLY
Vdd vdd 0 {vdd}
Vss vss 0 0

* CLOCK AND SAMPLE
* both sources are inverted because each passes one inverter
Vclk clk_source 0 PULSE({vdd} 0 1n 20p 20p {1n-20p} 2n)
Rclk clk_source clk_in {50*res_scale}
* 4 fins drive the bridge and 0.5 fF of clock wire with edges near 15 ps
Xclk clk_in clk vdd vss dev_inverter nfin=4
Cclk clk vss {0.5f*cap_scale}

* fast for 20 cycles from the first enabled edge, then slow
Vsample sample_source 0 PWL(0 0 42n 0 42.02n {vdd})
Rsample sample_source sample_in {50*res_scale}
* same drive as the clock buffer
Xsample sample_in sample vdd vss dev_inverter nfin=4
Csample sample vss {0.5f*cap_scale}

* STATIC CONTROLS
Vrst rst_n 0 PWL(0 0 2n 0 2.02n {vdd})
Vhigh high 0 {vdd}
Vlow low 0 0

* ACCUMULATOR
* One threshold, so a clock edge never passes through the unknown state. Delays are kept off the
* picosecond grid: an event within femtoseconds of a source corner stops the run.
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=2.013p fall_delay=2.013p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=15.07p t_fall=15.07p input_load=0)
* accumulator.model is written by the co-simulation build into the run folder
.include accumulator.model

Aclk [clk sample rst_n] [d_clk d_sample d_rst_n] to_logic
Actl [high low low low low low] [d_enable d_gear d_auto_gear d_hold d_load d_preset] to_logic
Aacc [d_clk d_rst_n d_sample d_enable d_gear d_auto_gear d_hold d_load
+ d_preset d_preset d_preset d_preset d_preset d_preset d_preset d_preset d_preset]
+ [d_trim8 d_trim7 d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_at_end d_tracking] accumulator
Aout [d_trim8 d_trim7 d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0]
+ [trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0] to_analog

* LOGIC OUTPUT CELLS
* 2 fins stand in for the output cell's input; each drives 0.3 fF of wire
Xo0 trim0 trim_b0 vdd vss dev_inverter nfin=2
Xo1 trim1 trim_b1 vdd vss dev_inverter nfin=2
Xo2 trim2 trim_b2 vdd vss dev_inverter nfin=2
Xo3 trim3 trim_b3 vdd vss dev_inverter nfin=2
Xo4 trim4 trim_b4 vdd vss dev_inverter nfin=2
Xo5 trim5 trim_b5 vdd vss dev_inverter nfin=2
Xo6 trim6 trim_b6 vdd vss dev_inverter nfin=2
Xo7 trim7 trim_b7 vdd vss dev_inverter nfin=2
Xo8 trim8 trim_b8 vdd vss dev_inverter nfin=2
Co0 trim_b0 vss {0.3f*cap_scale}
Co1 trim_b1 vss {0.3f*cap_scale}
Co2 trim_b2 vss {0.3f*cap_scale}
Co3 trim_b3 vss {0.3f*cap_scale}
Co4 trim_b4 vss {0.3f*cap_scale}
Co5 trim_b5 vss {0.3f*cap_scale}
Co6 trim_b6 vss {0.3f*cap_scale}
Co7 trim_b7 vss {0.3f*cap_scale}
Co8 trim_b8 vss {0.3f*cap_scale}

* CODE READ FROM THE OUTPUT CELLS
Bcode code 0 V={u(0.35-v(trim_b0)) + 2*u(0.35-v(trim_b1)) + 4*u(0.35-v(trim_b2)) + 8*u(0.35-v(trim_b3))
+ + 16*u(0.35-v(trim_b4)) + 32*u(0.35-v(trim_b5)) + 64*u(0.35-v(trim_b6)) + 128*u(0.35-v(trim_b7))
+ + 256*u(0.35-v(trim_b8))}

.control
tran 1p 84n 0 2p
meas tran code_reset find v(code) at=2.5n
meas tran code_fast find v(code) at=4n
meas tran code_fast_end find v(code) at=42n
meas tran code_slow find v(code) at=80n
meas tran code_back find v(code) at=83n
meas tran clk_rise when v(clk)=0.35 rise=2
meas tran trim0_rise when v(trim0)=0.35 rise=1
let step_delay = trim0_rise - clk_rise
print step_delay
.endc
.end
