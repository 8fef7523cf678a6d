ring frequency against trim voltages
.include corner_tt.sp
.include ring_load.sp

Vdd vdd 0 {vdd}
Vtn vtn 0 0
Vtp vtp 0 {vdd}
Vb0 band0 0 0
Vb1 band1 0 0
Vb2 band2 0 0
Vb3 band3 0 0
Vb4 band4 0 0
Xdut band0 band1 band2 band3 band4 vtn vtp vdd 0 loaded_ring
.ic v(xdut.p0)=0 v(xdut.n0)={vdd}
.options method=trap

.control
let vd = 0.7
foreach step 1p 0.5p
  alter vtn dc=0
  alter vtp dc=0.7
  tran $step 6n
  meas tran ta when v(xdut.p0)=0.35 rise=8
  meas tran tb when v(xdut.p0)=0.35 rise=24
  let f = 16/(tb-ta)/1e9
  print f
  alter vtn dc=0.7
  alter vtp dc=0
  tran $step 6n
  meas tran ta when v(xdut.p0)=0.35 rise=8
  meas tran tb when v(xdut.p0)=0.35 rise=24
  let f = 16/(tb-ta)/1e9
  print f
end
.endc
.end
