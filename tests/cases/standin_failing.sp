* standin_failing.sp : a measure whose window holds no edge

vin in 0 pulse(0 {vdd} 1n 1p 1p 20n 40n)
x1 in out 0 rc_stage

.tran 10p 12n

.meas tran rc_delay_s trig v(in) val='vdd/2' rise=3 targ v(out) val='vdd/2' rise=3
.end
