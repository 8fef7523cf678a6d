* development netlist for the injection bench
.include ../../circuits/ring.sp
.include ../../circuits/injector.sp
.include ../../circuits/phase_buffer.sp
.include ../../circuits/bias.sp
