* standin_pair.sp : two RC stages through a SPICE level

.include $ROOT/tests/cases/standin_level.spice

vin in 0 pulse(0 {vdd} 1n 1p 1p 40n 80n)
x1 in out 0 rc_pair

.option method=trap
.tran 10p 20n

.meas tran pair_delay_s trig v(in) val='vdd/2' rise=1 targ v(out) val='vdd/2' rise=1
.end
