* standin_delay.sp : RC delay against its known answer

.param vdd=1.0

* ------------------------------------------------------------------
* stimulus and stage
* ------------------------------------------------------------------

vin in 0 pulse(0 {vdd} 1n 1p 1p 20n 40n)
x1 in out 0 rc_stage

.option method=trap
.tran 10p 12n

* ------------------------------------------------------------------
* figures
* ------------------------------------------------------------------

.meas tran rc_delay_s trig v(in) val='vdd/2' rise=1 targ v(out) val='vdd/2' rise=1
.meas tran rc_delay_ps param='rc_delay_s*1e12'
.meas tran supply_v max v(in)

.end
