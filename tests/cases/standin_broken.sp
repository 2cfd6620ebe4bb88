* standin_broken.sp : instantiates a subcircuit that no netlist defines

vin in 0 pulse(0 {vdd} 1n 1p 1p 20n 40n)
x1 in out 0 no_such_stage

.tran 10p 12n

.meas tran rc_delay_s trig v(in) val='vdd/2' rise=1 targ v(out) val='vdd/2' rise=1
.end
