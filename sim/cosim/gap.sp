joist logic reference gap: hold and relock through d_cosim
* ------------------------------------------------------------------
* gap.sp : ref8 stopped for 400 ns after lock
* ------------------------------------------------------------------
*
* run from the project root after sim/cosim/build.sh:
*   ngspice -b sim/cosim/gap.sp

.param vdd    = 1.8
.param tref8  = 20n
.param tbus   = 20n
.param trst   = 105n
.param target = 91.3
.param tstop  = 511n
.param tback  = 911n

* ---------------------------------------------------------------- stimulus

* the gate opens and closes while ref8 is low, so no short pulse is made
vclock ref8_c  0 pulse(0 {vdd} 0     50p 50p {tref8/2-50p} {tref8})
vgate  gate_a  0 pwl(0 {vdd} {tstop} {vdd} {tstop+10p} 0 {tback} 0 {tback+10p} {vdd})
bref8  ref8_a  0 v = v(ref8_c) * v(gate_a) / vdd
vbus   bus_a   0 pulse(0 {vdd} 7n    50p 50p {tbus/2-50p}  {tbus})
vrst   rst_a   0 pwl(0 0 {trst} 0 {trst+50p} {vdd})
vlow   low_a   0 0
vhigh  high_a  0 {vdd}

* ---------------------------------------------------------------- line and detector stand-in

* The line is shorter than the period while the code is below target. The
* comparison is sampled on ref8 rising (the detector samples one reference
* edge later) and held for one controller cycle.
bline  short_a 0 v = v(code_value) < target ? vdd : 0
bcode  code_value 0 v = (128*v(c7) + 64*v(c6) + 32*v(c5) + 16*v(c4)
+                       + 8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0)) / vdd
bslave slave_value 0 v = (128*v(s7) + 64*v(s6) + 32*v(s5) + 16*v(s4)
+                        + 8*v(s3) + 4*v(s2) + 2*v(s1) + v(s0)) / vdd
brd    rdata_value 0 v = (128*v(r7) + 64*v(r6) + 32*v(r5) + 16*v(r4)
+                        + 8*v(r3) + 4*v(r2) + 2*v(r1) + v(r0)) / vdd

adet   short_d ref8_d NULL NULL decision_d decision_n sample_ff

* SoC answers phyupd_req one ref8 cycle later
aack   req_d ref8_d NULL NULL ack_d ack_n sample_ff

* ---------------------------------------------------------------- bridges

ain    [ref8_a bus_a rst_a short_a low_a high_a]
+      [ref8_d bus_d rst_d short_d low_d high_d] to_digital

aout   [c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d
+       s7_d s6_d s5_d s4_d s3_d s2_d s1_d s0_d
+       r7_d r6_d r5_d r4_d r3_d r2_d r1_d r0_d
+       req_d lock_d rlow_d rhigh_d lost_d]
+      [c7 c6 c5 c4 c3 c2 c1 c0
+       s7 s6 s5 s4 s3 s2 s1 s0
+       r7 r6 r5 r4 r3 r2 r1 r0
+       req lock range_low range_high ref_lost] to_analog

* ---------------------------------------------------------------- logic

* din[16:0] = wdata[7:0] addr[2:0] we ack decision rst_n bus_clk ref8,
* listed from bit 16 down. Address 1 reads the master code back.
alogic [low_d low_d low_d low_d low_d low_d low_d low_d
+       low_d low_d high_d
+       low_d ack_d decision_d rst_d bus_d ref8_d]
+      [r7_d r6_d r5_d r4_d r3_d r2_d r1_d r0_d
+       lost_d rhigh_d rlow_d lock_d req_d
+       s7_d s6_d s5_d s4_d s3_d s2_d s1_d s0_d
+       c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d] joist

* ---------------------------------------------------------------- models

.model joist      d_cosim     simulation="build/cosim/joist_logic.so" delay=10p
.model to_digital adc_bridge  in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p
.model to_analog  dac_bridge  out_low=0 out_high={vdd} t_rise=10p t_fall=10p
.model sample_ff  d_dff       clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p

* ---------------------------------------------------------------- analysis

.option method=trap
.tran 0.4n 1.6u

.meas tran lock_time      when v(lock)=0.9 rise=1
.meas tran code_before    find v(code_value)  at=500n
.meas tran lost_time      when v(ref_lost)=0.9 rise=1
.meas tran hold_time      when v(lock)=0.9 fall=1
.meas tran relock_time    when v(lock)=0.9 rise=2
.meas tran relock_cycles  param='(relock_time-tback)/(tref8/8)'
.meas tran code_after     find v(code_value)  at=1.6u
.meas tran slave_after    find v(slave_value) at=1.6u

.control
set num_threads=1
.endc

.end
