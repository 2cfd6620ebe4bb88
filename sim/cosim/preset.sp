joist logic preset test: counter mode from an override code through d_cosim
* ------------------------------------------------------------------
* preset.sp : start in counter mode by override and release
* ------------------------------------------------------------------
*
* run from the project root after sim/cosim/build.sh:
*   ngspice -b sim/cosim/preset.sp

.param vdd    = 1.8
.param tref8  = 20n
.param tbus   = 20n
.param trst   = 105n
.param target = 91.3

* ---------------------------------------------------------------- stimulus

vref8  ref8_a  0 pulse(0 {vdd} 0     50p 50p {tref8/2-50p} {tref8})
vbus   bus_a   0 pulse(0 {vdd} 7n    50p 50p {tbus/2-50p}  {tbus})
vrst   rst_a   0 pwl(0 0 {trst} 0 {trst+50p} {vdd})
vlow   low_a   0 0

* Three bus writes, each held across one rising bus edge:
* 87 to address 3 (edge 167 ns), 0x01 to address 4 (edge 187 ns),
* 0x00 to address 4 (edge 607 ns).
vwe    we_a    0 pwl(0 0 157n 0 157.05n {vdd} 197n {vdd} 197.05n 0
+                    597n 0 597.05n {vdd} 617n {vdd} 617.05n 0)
vw1    w1_a    0 pwl(0 0 157n 0 157.05n {vdd} 177n {vdd} 177.05n 0)
vw12   w12_a   0 pwl(0 0 157n 0 157.05n {vdd} 197n {vdd} 197.05n 0)
va2    a2_a    0 pwl(0 0 177n 0 177.05n {vdd} 197n {vdd} 197.05n 0
+                    597n 0 597.05n {vdd} 617n {vdd} 617.05n 0)

* ---------------------------------------------------------------- line and detector stand-in

bline  short_a 0 v = v(code_value) < target ? vdd : 0
bcode  code_value 0 v = (128*v(c7) + 64*v(c6) + 32*v(c5) + 16*v(c4)
+                       + 8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0)) / vdd
bslave slave_value 0 v = (128*v(s7) + 64*v(s6) + 32*v(s5) + 16*v(s4)
+                        + 8*v(s3) + 4*v(s2) + 2*v(s1) + v(s0)) / vdd

adet   short_d ref8_d NULL NULL decision_d decision_n sample_ff
aack   req_d ref8_d NULL NULL ack_d ack_n sample_ff

* ---------------------------------------------------------------- bridges

ain    [ref8_a bus_a rst_a short_a low_a we_a w1_a w12_a a2_a]
+      [ref8_d bus_d rst_d short_d low_d we_d w1_d w12_d a2_d] to_digital

aout   [c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d
+       s7_d s6_d s5_d s4_d s3_d s2_d s1_d s0_d
+       req_d lock_d rlow_d rhigh_d lost_d]
+      [c7 c6 c5 c4 c3 c2 c1 c0
+       s7 s6 s5 s4 s3 s2 s1 s0
+       req lock range_low range_high ref_lost] to_analog

* ---------------------------------------------------------------- logic

* wdata 87 = 0101 0111 in the first window and 0x01 in the second
alogic [low_d w1_d low_d w1_d low_d w1_d w1_d w12_d
+       a2_d w1_d w1_d
+       we_d ack_d decision_d rst_d bus_d ref8_d]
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
.tran 0.4n 1.5u

.meas tran override_code  find v(code_value)  at=590n
.meas tran override_slave find v(slave_value) at=590n
.meas tran release_min    min  v(code_value)  from=620n to=1.5u
.meas tran lock_time      when v(lock)=0.9 rise=1 from=620n
.meas tran final_code     find v(code_value)  at=1.5u
.meas tran final_slave    find v(slave_value) at=1.5u

.control
set num_threads=1
.endc

.end
